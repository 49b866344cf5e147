import os
import shutil
import subprocess
import sys
import tempfile
import unittest

from scripts_under_test import CASES, ROOT

import cputime  # noqa: E402, scripts_under_test puts scripts/ on the path


def run_folders(*folders):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "cputime.py"), *folders],
                          capture_output=True, text=True)


def write_run(folder, bench, run, seconds):
    path = os.path.join(folder, "spec", bench, run)
    os.makedirs(path)
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(f"Total analysis time (seconds) = {seconds}\n")
    with open(os.path.join(path, "run.log.cmd"), "w") as handle:
        handle.write("ngspice -b run.sp\n")


class CpuTime(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.mkdtemp()
        self.run = os.path.join(CASES, "cputime_run")

    def tearDown(self):
        shutil.rmtree(self.scratch)

    def rows(self, folder):
        return {row[0]: row[1:] for row in cputime.summary(cputime.read_folder(folder))}

    def test_known_folder(self):
        rows = self.rows(self.run)
        self.assertEqual(sorted(rows), ["fault fault_circuit: trim", "pixel_lin", "whole"])
        runs, seconds, longest, unmeasured = rows["whole"]
        self.assertEqual((runs, unmeasured), (2, 0))
        self.assertAlmostEqual(seconds, 601.6, places=6)
        self.assertAlmostEqual(longest, 481, places=6)

    def test_last_time_line_is_the_run(self):
        runs, seconds, longest, unmeasured = self.rows(self.run)["pixel_lin"]
        self.assertEqual(runs, 1)
        self.assertAlmostEqual(seconds, 90.75, places=6)

    def test_fault_reruns_are_their_own_rows(self):
        runs, seconds, longest, unmeasured = self.rows(self.run)["fault fault_circuit: trim"]
        self.assertEqual(runs, 1)
        self.assertAlmostEqual(seconds, 12, places=6)

    def test_longest_in_both_orders(self):
        for first, second in ((100, 400), (400, 100)):
            folder = os.path.join(self.scratch, f"order_{first}")
            write_run(folder, "whole", "a_corner", first)
            write_run(folder, "whole", "b_corner", second)
            runs, seconds, longest, unmeasured = self.rows(folder)["whole"]
            self.assertAlmostEqual(longest, 400, places=6)
            self.assertAlmostEqual(seconds, 500, places=6)

    def test_printed_total(self):
        result = run_folders(self.run)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("total = 11.74 core-minutes", result.stdout)
        whole = [line.split() for line in result.stdout.splitlines() if line.split()[:1] == ["whole"]]
        self.assertEqual(whole, [["whole", "2", "10.03", "8.02", "0"]])
        self.assertNotIn("unmeasured:", result.stdout)

    def test_two_folders_add_up(self):
        other = os.path.join(self.scratch, "macula_pixel")
        write_run(other, "pixel_edge", "ss_1v08_0c", 300)
        result = run_folders(self.run, other)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("total = 16.74 core-minutes", result.stdout)

    def test_bad_inputs_fail(self):
        empty = os.path.join(self.scratch, "empty")
        os.makedirs(empty)
        for folder, says in ((os.path.join(CASES, "cputime_garbled"), "unreadable time"),
                             (os.path.join(self.scratch, "no_such_folder"), "no such run folder"),
                             (empty, "no bench runs")):
            result = run_folders(folder)
            self.assertNotEqual(result.returncode, 0, folder)
            self.assertNotIn("total", result.stdout, folder)
            self.assertIn(says, result.stderr, folder)

    def test_stopped_runs_are_listed_unmeasured(self):
        # a run that stopped early is the spec check's to judge; the report lists it and goes on
        for folder in (os.path.join(CASES, "cputime_no_log"), os.path.join(CASES, "cputime_no_time")):
            result = run_folders(folder)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertIn("unmeasured: 1 runs stopped", result.stdout)
            self.assertIn("total = 0.00 core-minutes", result.stdout)

    def test_command_time_line(self):
        folder = os.path.join(self.scratch, "command")
        path = os.path.join(folder, "spec", "model", "tt_1v20_27c_sample_1")
        os.makedirs(path)
        with open(os.path.join(path, "command.log"), "w") as handle:
            handle.write("mismatch_p95_pct = 1.2\nTotal command time (seconds) = 240\n")
        with open(os.path.join(path, "command.log.cmd"), "w") as handle:
            handle.write("python3 model/model_bench.py\n")
        runs, seconds, longest, unmeasured = self.rows(folder)["model"]
        self.assertEqual((runs, unmeasured), (1, 0))
        self.assertAlmostEqual(seconds, 240, places=6)

    def test_one_bad_folder_fails_the_lot(self):
        result = run_folders(self.run, os.path.join(self.scratch, "no_such_folder"))
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("total", result.stdout)

    def test_no_folder_given_fails(self):
        self.assertNotEqual(run_folders().returncode, 0)

    def test_negative_time_fails(self):
        folder = os.path.join(self.scratch, "negative")
        write_run(folder, "idle", "tt_1v20_27c", -3)
        with self.assertRaisesRegex(ValueError, "not a duration"):
            cputime.read_folder(folder)


if __name__ == "__main__":
    unittest.main()
