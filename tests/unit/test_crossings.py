import os
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "crossings"))

import crossings  # noqa: E402


def parse(name, bench, code):
    with open(os.path.join(CASES, name)) as handle:
        return crossings.parse("ff_1v08_70c", bench, code, handle.read())


class Crossings(unittest.TestCase):
    def test_met_rows_pass(self):
        record = parse("crossings_met.log", "trim", 0)
        self.assertEqual(crossings.status(record), "pass")
        self.assertEqual(record["figures"][0], ("step_min_pct", "2.3035"))
        self.assertEqual(len(record["figures"]), 4)
        self.assertEqual([row[:2] for row in record["rows"]], [("trim_step_min", "met"), ("trim_step_max", "met")])

    def test_missed_row_is_a_miss(self):
        record = parse("crossings_missed.log", "pixel_rate", 1)
        self.assertEqual(crossings.status(record), "miss")
        self.assertIn(("rate_khz", "29.746"), record["figures"])

    def test_non_zero_exit_with_every_row_met_fails(self):
        self.assertEqual(crossings.status(parse("crossings_met.log", "trim", 1)), "failed")

    def test_crash_and_missing_bench_fail(self):
        for name, bench in (("crossings_crashed.log", "pixel_edge"), ("crossings_no_bench.log", "reference")):
            for code in (1, 2):
                record = parse(name, bench, code)
                self.assertEqual(crossings.status(record), "failed", name)
                self.assertFalse(record["figures"], name)

    def test_unmeasured_row_fails(self):
        with open(os.path.join(CASES, "crossings_not_measured.log")) as handle:
            record = crossings.parse("ss_1v32_0c", "pixel_rate", 1, handle.read())
        self.assertEqual(crossings.status(record), "failed")
        self.assertEqual([row[:2] for row in record["rows"]], [("untrimmed_rate_nominal", "not measured")])

    def test_no_figures_fails_even_on_exit_zero(self):
        self.assertEqual(crossings.status(crossings.parse("ff_1v08_70c", "trim", 0, "")), "failed")

    def test_other_case_is_not_taken(self):
        with open(os.path.join(CASES, "crossings_met.log")) as handle:
            record = crossings.parse("ss_1v32_0c", "trim", 0, handle.read())
        self.assertEqual(crossings.status(record), "failed")

    def test_missing_signoff_is_recorded(self):
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.object(crossings, "ROOT", folder), \
                mock.patch.object(crossings.subprocess, "run", side_effect=FileNotFoundError("signoff")):
            os.makedirs(os.path.join(folder, crossings.WORK))
            record = crossings.simulate("ff_1v08_70c", "trim")
        self.assertEqual(crossings.status(record), "failed")


if __name__ == "__main__":
    unittest.main()
