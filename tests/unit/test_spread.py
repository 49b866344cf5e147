import io
import os
import signal
import statistics
import sys
import tempfile
import threading
import time
import unittest
from unittest import mock

from scripts_under_test import CASES

import spread  # noqa: E402, scripts_under_test puts scripts/ on the path


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def device_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith(("X", "x"))}


class Statistics(unittest.TestCase):
    def test_known_spread(self):
        for values in ([40.0, 42.0, 44.0, 38.0], [44.0, 38.0, 42.0, 40.0]):
            result = spread.spread(values)
            self.assertAlmostEqual(result["mean"], 41.0, places=9)
            self.assertAlmostEqual(result["sigma_pct"], 100 * (20 / 3) ** 0.5 / 41, places=9)
            self.assertAlmostEqual(result["range_pct"], 100 * 6 / 41, places=9)

    def test_sample_sigma_of_two(self):
        result = spread.spread([41.2228, 42.9469])
        self.assertAlmostEqual(result["sigma_pct"], 100 * 1.7241 / 2 ** 0.5 / 42.08485, places=6)
        self.assertGreater(result["range_pct"], 0)

    def test_too_few_values(self):
        for values in ([], [41.2]):
            with self.assertRaises(ValueError):
                spread.spread(values)

    def test_summary_leaves_failed_runs_out_and_counts_them(self):
        results = {1: {"rate_khz": 40.0, "ratio_6n_1n": 5.3}, 2: "ngspice exited with 1",
                   3: {"rate_khz": 44.0, "ratio_6n_1n": 5.5}}
        summary = spread.summarize(results)
        self.assertEqual((summary["runs"], summary["of"]), (2, 3))
        self.assertAlmostEqual(summary["mean"], 42.0)
        self.assertAlmostEqual(summary["ratio_sigma_pct"], 100 * statistics.stdev([5.3, 5.5]) / 5.4)


class Groups(unittest.TestCase):
    def setUp(self):
        self.lines = device_lines(read_case("spread_cells.spice"))

    def test_parts(self):
        expected = {
            "X2": ("macula_pixel", "mirror"),
            "X3": ("macula_pixel", "mirror"),
            "X4": ("macula_pixel", "core"),
            "X0": ("macula_pixel", "core"),
            "X83": ("macula_pixel", "core"),
            "XN0": ("sg13g2_buf_1", None),
            "XMref": ("macula_bias", "bias"),
            "XCiref": ("macula_bias", None),
            "XCstarve_hold": ("macula_bias", "bias"),
            "XMsw0": ("macula_refsel", "bias"),
        }
        for name, (cell, group) in expected.items():
            self.assertEqual(spread.part(cell, self.lines[name]), group, name)

    def test_top_level_and_row_load_have_no_group(self):
        self.assertIsNone(spread.part(None, "XMx a b c d sg13_lv_nmos w=1u l=1u"))
        self.assertIsNone(spread.part("row_load", "XMstarve_load avss vbn_starve avss avss sg13_lv_nmos w=1u l=2u"))

    def test_gate_not_drain_decides(self):
        # pd on the drain of a switch is not a mirror unit
        self.assertEqual(spread.part("macula_pixel", "X9 pd sel avss avss sg13_lv_nmos w=1u l=1u"), "core")
        self.assertEqual(spread.part("macula_pixel", "X9 avdd pd out avdd sg13_lv_pmos w=1u l=1u"), "mirror")


class SwitchOff(unittest.TestCase):
    def setUp(self):
        self.cells = read_case("spread_cells.spice")

    def test_mirror_kept(self):
        text, counts = spread.switch_off(self.cells, {"mirror"})
        before, after = self.cells.split("\n"), text.split("\n")
        self.assertEqual(len(before), len(after))
        changed = {old.split()[0] for old, new in zip(before, after) if old != new}
        self.assertEqual(changed, {"X4", "X0", "X83", "XN0", "XP1", "XMref", "XCstarve_hold", "XMsw0", "XMtail"})
        for old, new in zip(before, after):
            if old != new:
                self.assertEqual(new.count("mm_ok"), 1, new)
                self.assertTrue(new.endswith("mm_ok=0"), new)
                if "mm_ok" not in old:
                    self.assertEqual(new, old + " mm_ok=0")
        self.assertEqual(counts, {"mirror": 2, "core": 3, None: 2, "bias": 4})

    def test_existing_mm_ok_is_set_not_repeated(self):
        text, _ = spread.switch_off(self.cells, {"core"})
        line = device_lines(text)["XMtail"]
        self.assertEqual(line, "XMtail tail vcn avss avss sg13_lv_nmos w=0.15u l=40u ng=1 mm_ok=0")

    def test_twice_is_once(self):
        once, _ = spread.switch_off(self.cells, {"bias"})
        twice, _ = spread.switch_off(once, {"bias"})
        self.assertEqual(once, twice)

    def test_kept_group_untouched(self):
        text, _ = spread.switch_off(self.cells, {"mirror", "core", "bias"})
        lines = device_lines(text)
        self.assertNotIn("mm_ok", lines["X2"] + lines["X83"] + lines["XMref"] + lines["XMsw0"])
        self.assertTrue(lines["XN0"].endswith(" m=1 mm_ok=0"))

    def test_deck_row_load_and_continuation(self):
        deck = read_case("spread_deck.sp")
        text, counts = spread.switch_off(deck, {"mirror", "core", "bias"})
        self.assertEqual(counts, {None: 2})
        lines = text.split("\n")
        self.assertIn("XMstarve_load avss vbn_starve avss avss sg13_lv_nmos w=1u l=2u m={27*pixels} mm_ok=0", lines)
        self.assertIn("+ m={10*pixels} mm_ok=0 $ seven pixels' reset gates", lines)
        self.assertEqual(text.count("mm_ok"), 2)
        self.assertEqual([line for line in lines if "mm_ok" not in line],
                         [line for line in deck.split("\n") if "XMstarve_load" not in line and "m={10" not in line])

    def test_seed(self):
        deck = read_case("spread_deck.sp")
        text = spread.set_seed(deck, 17)
        self.assertIn(".option seed=17 reltol=1e-4", text)
        self.assertEqual(text.replace("seed=17", "seed=1"), deck)
        with self.assertRaises(ValueError):
            spread.set_seed(deck.replace("seed=1 ", ""), 3)
        with self.assertRaises(ValueError):
            spread.set_seed(deck + ".option seed=4\n", 3)


class Logs(unittest.TestCase):
    def test_good_log(self):
        self.assertEqual(spread.parse_log(read_case("spread_run.log")), {"rate_khz": 41.2228, "ratio_6n_1n": 5.35018})

    def test_bad_logs_fail(self):
        for name, says in (("spread_missing.log", "no ratio_6n_1n"), ("spread_garbled.log", "not a number"),
                           ("spread_error.log", "ngspice reported")):
            with self.assertRaises(ValueError, msg=name) as caught:
                spread.parse_log(read_case(name), name)
            self.assertIn(says, str(caught.exception), name)

    def test_odd_values_fail(self):
        good = read_case("spread_run.log")
        for bad in ("nan", "-41.2", "0", "", "41.2228\nrate_khz = 41.3"):
            with self.assertRaises(ValueError, msg=bad):
                spread.parse_log(good.replace("rate_khz = 41.2228", f"rate_khz = {bad}"))

    def test_missing_run_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(spread.RunFailed):
                spread.read_run(folder)
            with open(os.path.join(folder, "run.log"), "w") as handle:
                handle.write(read_case("spread_run.log"))
            self.assertAlmostEqual(spread.read_run(folder)["rate_khz"], 41.2228)


class PlainRuns(unittest.TestCase):
    def run_fake(self, body, minutes=1):
        # a stand-in for ngspice on the path, so that no simulation runs
        with tempfile.TemporaryDirectory() as folder:
            fake = os.path.join(folder, "ngspice")
            with open(fake, "w") as handle:
                handle.write(f"#!/bin/sh\n{body}\n")
            os.chmod(fake, 0o755)
            with mock.patch.dict(os.environ, {"PATH": folder + os.pathsep + os.environ["PATH"]}):
                return spread.run_plain(folder, minutes)

    def test_good_run(self):
        figures = self.run_fake(f"cat '{os.path.join(CASES, 'spread_run.log')}'")
        self.assertEqual(figures["rate_khz"], 41.2228)

    def test_exit_code_fails(self):
        with self.assertRaisesRegex(spread.RunFailed, "exited with 3"):
            self.run_fake(f"cat '{os.path.join(CASES, 'spread_run.log')}'; exit 3")

    def test_time_out_fails(self):
        started = time.monotonic()
        with self.assertRaisesRegex(spread.RunFailed, "stopped after"):
            self.run_fake("sleep 30", minutes=0.01)
        self.assertLess(time.monotonic() - started, 10)

    def test_interrupt_stops_runs(self):
        outcome = []
        worker = threading.Thread(target=lambda: outcome.append(self.expect_failure("sleep 30")))
        started = time.monotonic()
        worker.start()
        while not spread.LIVE and time.monotonic() - started < 5:
            time.sleep(0.05)
        try:
            spread.stop_all()
            worker.join(10)
            self.assertFalse(worker.is_alive())
            self.assertEqual(len(outcome), 1)
            self.assertIn("exited with", outcome[0])
            self.assertFalse(spread.LIVE)
        finally:
            spread.HALT.clear()

    def test_time_out_reaches_other_sessions(self):
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(spread, "GRACE_SECONDS", 0.5):
            script = "trap '' TERM\nsetsid sleep 60 &\necho $! > child.pid\nwait\n"
            with open(os.path.join(folder, "log"), "w") as handle:
                process = spread.start(["sh", "-c", script], folder, handle)
                while not os.path.exists(os.path.join(folder, "child.pid")):
                    time.sleep(0.05)
                time.sleep(0.2)
                self.assertIsNone(spread.finish(process, 0.2))
            with open(os.path.join(folder, "child.pid")) as handle:
                child = int(handle.read())
        time.sleep(0.2)
        table = spread.process_table()
        if child in table:
            with open(f"/proc/{child}/stat") as handle:
                self.assertEqual(handle.read().rsplit(")", 1)[1].split()[0], "Z")

    def test_interrupt_while_waiting(self):
        def interrupt(number, frame):
            raise KeyboardInterrupt

        before = signal.signal(signal.SIGALRM, interrupt)
        try:
            with tempfile.TemporaryDirectory() as folder, open(os.path.join(folder, "log"), "w") as handle:
                process = spread.start(["sleep", "30"], folder, handle)
                signal.setitimer(signal.ITIMER_REAL, 0.3)
                with self.assertRaises(KeyboardInterrupt):
                    spread.finish(process, 30)
                spread.stop_all()
                self.assertIsNotNone(process.poll())
                self.assertFalse(spread.LIVE)
        finally:
            signal.setitimer(signal.ITIMER_REAL, 0)
            signal.signal(signal.SIGALRM, before)
            spread.HALT.clear()

    def expect_failure(self, body):
        try:
            self.run_fake(body)
        except spread.RunFailed as problem:
            return str(problem)
        return "no failure"


FAKE_SIGNOFF = """#!/bin/sh
while [ $# -gt 0 ]; do
    case $1 in --samples) samples=$2; shift;; --out) out=$2; shift;; esac
    shift
done
seed=1
while [ $seed -le $samples ]; do
    folder=$out/spec/pixel_rate/tt_1v20_27c_sample_$seed
    mkdir -p $folder
    sed "s/seed=1 /seed=$seed /" {cases}/spread_deck.sp > $folder/run.sp
    cp {cases}/spread_cells.spice $folder/cells.spice
    sed "s/^rate_khz = 41.2228/rate_khz = 4$seed.5/" {cases}/spread_run.log > $folder/run.log
    seed=$((seed + 1))
done
exit 1
"""

FAKE_NGSPICE = """#!/bin/sh
case $PWD in */{failing}) exit 1;; esac
seed=$(sed -n 's/^.option seed=\\([0-9]*\\) .*/\\1/p' run.sp)
sed "s/^rate_khz = 41.2228/rate_khz = 4$seed.5/" {cases}/spread_run.log
"""


class Pipeline(unittest.TestCase):
    def run_main(self, failing):
        with tempfile.TemporaryDirectory() as folder:
            tools = os.path.join(folder, "tools")
            os.makedirs(tools)
            for name, text in (("signoff", FAKE_SIGNOFF), ("ngspice", FAKE_NGSPICE)):
                with open(os.path.join(tools, name), "w") as handle:
                    handle.write(text.replace("{cases}", CASES).replace("{failing}", failing))
                os.chmod(os.path.join(tools, name), 0o755)
            environment = {"PATH": tools + os.pathsep + os.environ["PATH"], "PDK_ROOT": "/opt/pdk"}
            with mock.patch.object(spread, "ROOT", folder), mock.patch.dict(os.environ, environment), \
                    mock.patch.object(sys, "argv", ["spread.py", "--samples", "3", "--jobs", "2"]), \
                    mock.patch("sys.stdout", new=io.StringIO()), mock.patch("sys.stderr", new=io.StringIO()):
                code = spread.main()
            with open(os.path.join(folder, spread.DOC)) as handle:
                text = handle.read()
            cells = os.path.join(folder, spread.WORK, "core", "seed_2", "cells.spice")
            core = None
            if os.path.exists(cells):
                with open(cells) as handle:
                    core = handle.read()
        return code, text, core

    def test_every_run_good(self):
        code, text, core = self.run_main("none")
        self.assertEqual(code, 0)
        self.assertRegex(text, r"\npixel +3 of 3 +42\.500 +2\.35 +4\.71 +0\.000\n")
        self.assertRegex(text, r"\n3 +43\.500 +43\.500 +43\.500 +43\.500 +43\.500\n")
        self.assertIn("gave rate_khz = 41.5 against 41.5", text)
        self.assertIn("X4 avss vrefr reset_mid avss sg13_lv_nmos", core)
        self.assertNotIn("X2 avdd pd pd avdd sg13_lv_pmos ad=0.1005p pd=1.34u as=0.1005p ps=1.34u w=0.15u l=40u "
                         "pre_layout=0\n", core)

    def test_failed_group_run_fails_after_writing(self):
        code, text, _ = self.run_main("core/seed_2")
        self.assertEqual(code, 1)
        self.assertRegex(text, r"\ncore +2 of 3 +42\.500 +3\.33 +4\.71 ")
        self.assertIn("- core, seed 2: build/spread/core/seed_2: ngspice exited with 1", text)
        self.assertRegex(text, r"\n2 +42\.500 +42\.500 +42\.500 +failed +42\.500\n")

    def test_failed_reproduction_stops(self):
        code, text, _ = self.run_main("reproduce/seed_1")
        self.assertEqual(code, 1)
        self.assertIn("The groups were not run", text)
        self.assertRegex(text, r"\nall +3 of 3 +42\.500 ")
        self.assertRegex(text, r"\npixel +not run +none")
        self.assertRegex(text, r"\n1 +41\.500 +not run +not run +not run +not run\n")


class Reproduction(unittest.TestCase):
    def test_within(self):
        self.assertAlmostEqual(spread.check_reproduction(41.2228, 41.2228), 0.0)
        self.assertLess(spread.check_reproduction(41.2260, 41.2228), 0.01)
        self.assertLess(spread.check_reproduction(41.2196, 41.2228), 0.01)

    def test_mismatch_fails(self):
        for plain in (41.2270, 41.2186, 42.9469, 20.6114, float("nan")):
            with self.assertRaises(spread.RunFailed, msg=plain):
                spread.check_reproduction(plain, 41.2228)


class Aim(unittest.TestCase):
    def test_verdict_both_ways(self):
        self.assertIn("meets", spread.aim_sentence({"runs": 32, "of": 32, "sigma_pct": 2.4}))
        self.assertIn("misses", spread.aim_sentence({"runs": 32, "of": 32, "sigma_pct": 2.6}))
        self.assertIn("over 31 of 32 seeds", spread.aim_sentence({"runs": 31, "of": 32, "sigma_pct": 1.0}))
        self.assertIn("not judged", spread.aim_sentence({"runs": 1, "of": 32}))



class Document(unittest.TestCase):
    def test_failed_run_is_written_down(self):
        names = ["all"] + list(spread.GROUPS)
        results = {name: {1: {"rate_khz": 41.0, "ratio_6n_1n": 5.3}, 2: {"rate_khz": 43.0, "ratio_6n_1n": 5.4}}
                   for name in names}
        results["core"][2] = "no ratio_6n_1n"
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(spread, "ROOT", folder):
            spread.write_doc(2, 2, {"kind": "extracted"}, names, results, {"pixel": 251})
            with open(os.path.join(folder, spread.DOC)) as handle:
                text = handle.read()
        self.assertIn("1 run failed", text)
        self.assertIn("- core, seed 2: no ratio_6n_1n", text)
        self.assertRegex(text, r"\ncore +1 of 2 +none")
        self.assertRegex(text, r"\n2 +43.000 +43.000 +43.000 +failed +43.000\n")
        self.assertIn("pixel is its extracted netlist", " ".join(text.split()))

    def test_device_groups_over_fewer_seeds_are_said(self):
        names = ["all"] + list(spread.GROUPS)
        results = {name: {seed: {"rate_khz": 40.0 + seed, "ratio_6n_1n": 5.3} for seed in (1, 2, 3)}
                   for name in names}
        for name in ("mirror", "core", "bias"):
            del results[name][3]
        with tempfile.TemporaryDirectory() as folder, mock.patch.object(spread, "ROOT", folder):
            spread.write_doc(3, 2, {"kind": "extracted"}, names, results, {"pixel": 251})
            with open(os.path.join(folder, spread.DOC)) as handle:
                text = handle.read()
        self.assertIn("mirror, core, bias ran over seeds 1 to 2 only", " ".join(text.split()))
        self.assertRegex(text, r"\n3 +43.000 +43.000 +not run +not run +not run\n")


if __name__ == "__main__":
    unittest.main()
