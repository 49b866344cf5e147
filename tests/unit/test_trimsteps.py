import os
import unittest

from scripts_under_test import CASES, figures, run_script

import trimsteps  # noqa: E402, scripts_under_test puts scripts/ on the path


class TrimSteps(unittest.TestCase):
    def test_ideal_mirror(self):
        values = figures(run_script("trimsteps.py", os.path.join(CASES, "trim_ideal.dat")).stdout)
        self.assertAlmostEqual(values["step_min_pct"], 100 / 44, places=3)
        self.assertAlmostEqual(values["step_max_pct"], 100 / 44, places=3)
        self.assertAlmostEqual(values["gain_range_low"], 28 / 44, places=3)
        self.assertAlmostEqual(values["gain_range_high"], 59 / 44, places=3)

    def test_msb_step_is_the_smallest(self):
        values = figures(run_script("trimsteps.py", os.path.join(CASES, "trim_msb_dnl.dat")).stdout)
        self.assertAlmostEqual(values["step_min_pct"], 100 * 0.12 / 43.12, places=3)
        self.assertAlmostEqual(values["step_max_pct"], 100 / 43.12, places=3)

    def test_backwards_mirror_is_negative(self):
        values = figures(run_script("trimsteps.py", os.path.join(CASES, "trim_reversed.dat")).stdout)
        self.assertAlmostEqual(values["step_max_pct"], -100 / 43, places=3)

    def test_worst_in_both_orders(self):
        currents = [(28 + code) * 1e-12 for code in range(32)]
        currents[3] += 0.5e-12
        steps = trimsteps.steps_pct(currents)
        low_first = min(steps), max(steps)
        currents = [(28 + code) * 1e-12 for code in range(32)]
        currents[28] += 0.5e-12
        steps = trimsteps.steps_pct(currents)
        self.assertAlmostEqual(min(steps), low_first[0], places=9)
        self.assertAlmostEqual(max(steps), low_first[1], places=9)
        self.assertAlmostEqual(max(steps), 100 * 1.5 / 44, places=9)

    def test_bad_inputs_fail(self):
        for name in ("trim_garbled.dat", "trim_missing_code.dat", "no_such_file.dat"):
            result = run_script("trimsteps.py", os.path.join(CASES, name))
            self.assertNotEqual(result.returncode, 0, name)
            self.assertNotIn("step_min_pct", result.stdout, name)


if __name__ == "__main__":
    unittest.main()
