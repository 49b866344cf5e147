import math
import os
import tempfile
import unittest

from scripts_under_test import CASES, figures, run_script

import settle  # noqa: E402, scripts_under_test puts scripts/ on the path

SEL = 2e-6
PERIOD = 4e-6
STEP = 20e-9
END = 100e-6
FINAL = 6e-9


def record(current_charge, spike_period=None):
    # charge of the current, with optional bipolar spikes of zero net charge (10 fC up for 20 ns, then down)
    times = [index * STEP for index in range(round(END / STEP) + 1)]
    charge = []
    for time in times:
        value = current_charge(time)
        if spike_period:
            since = (time - SEL) % spike_period if time > SEL else -1
            if 0 <= since < 20e-9:
                value += 10e-15 * since / 20e-9
            elif 20e-9 <= since < 40e-9:
                value += 10e-15 * (40e-9 - since) / 20e-9
        charge.append(value)
    voltage = [0.9 if time <= SEL else 0.9 - 0.2 * (1 - math.exp(-(time - SEL) / 5e-6)) for time in times]
    return SEL, PERIOD, times, charge, voltage


def exponential(tau):
    def charge(time):
        if time <= SEL:
            return 0.0
        since = time - SEL
        return FINAL * (since - tau * (1 - math.exp(-since / tau)))
    return charge


def expected_settle_us(tau):
    # a one-period window that starts t after selection reads FINAL (1 - c exp(-t/tau)), and the last
    # window of the record is the reference
    scale = tau / PERIOD * (1 - math.exp(-PERIOD / tau))
    last = math.exp(-(END - PERIOD - SEL) / tau)
    return 1e6 * tau * math.log(scale / (settle.BAND * (1 - scale * last) + scale * last))


class Settle(unittest.TestCase):
    def test_exponential(self):
        for tau in (5e-6, 10e-6):
            figures = settle.settle(*record(exponential(tau)))
            self.assertAlmostEqual(figures["settle_us"], expected_settle_us(tau), delta=0.05)
            self.assertAlmostEqual(figures["i_final_na"], 6.0, places=3)
        self.assertAlmostEqual(expected_settle_us(5e-6), 27.18, places=2)

    def test_pd_falling_is_a_positive_drop(self):
        figures = settle.settle(*record(exponential(5e-6)))
        self.assertAlmostEqual(figures["pd_drop_mv"], 200.0, delta=0.1)

    def test_short_glitches_are_ignored(self):
        clean = settle.settle(*record(exponential(5e-6)))
        spiky = settle.settle(*record(exponential(5e-6), spike_period=3.7e-6))
        self.assertAlmostEqual(spiky["settle_us"], clean["settle_us"], delta=0.05)

    def test_printed_figures(self):
        sel, period, times, charge, voltage = record(exponential(5e-6))
        with tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False) as handle:
            handle.write(f"# sel_s {sel:.6e}\n# period_s {period:.6e}\n")
            for row in zip(times, charge, voltage):
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
        try:
            result = run_script("settle.py", handle.name)
        finally:
            os.unlink(handle.name)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertEqual(sorted(lines), ["i_final_na", "pd_drop_mv", "settle_us"])
        self.assertAlmostEqual(float(lines["settle_us"]), expected_settle_us(5e-6), delta=0.05)

    def test_never_settles(self):
        def wobble(time):
            return FINAL * time + 0.01 * FINAL * 30e-6 / (2 * math.pi) * (1 - math.cos(2 * math.pi * time / 30e-6))

        def ramp(time):
            return FINAL * (time + time * time / 200e-6)

        for charge in (wobble, ramp):
            with self.assertRaisesRegex(ValueError, "does not stay within"):
                settle.settle(*record(charge))

    def test_bad_inputs_fail(self):
        for name, says in (("settle_garbled.dat", "not a number"),
                           ("settle_no_period.dat", "no '# period_s' line"),
                           ("settle_uneven.dat", "not evenly spaced"),
                           ("no_such_file.dat", "No such file")):
            result = run_script("settle.py", os.path.join(CASES, name))
            self.assertNotEqual(result.returncode, 0, name)
            self.assertNotIn("settle_us", result.stdout, name)
            self.assertIn(says, result.stderr, name)

    def test_empty_file_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".dat") as empty:
            self.assertNotEqual(run_script("settle.py", empty.name).returncode, 0)


if __name__ == "__main__":
    unittest.main()
