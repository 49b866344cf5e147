import os
import unittest

from scripts_under_test import CASES

import mutants  # noqa: E402, scripts_under_test puts scripts/ on the path


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


class ParseBench(unittest.TestCase):
    def test_clean_log(self):
        misses, failures = mutants.parse_bench(case("logic_clean.log"))
        self.assertEqual(failures, 2)
        self.assertEqual(misses, ["row 0: calibration took 1.539 ms",
                                  "row 0: pixel 2 ends -7.68% from the target period"])

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            mutants.parse_bench(case("logic_no_figure.log"))

    def test_count_against_misses_fails(self):
        with self.assertRaises(ValueError):
            mutants.parse_bench(case("logic_count_mismatch.log"))

    def test_figure_twice_fails(self):
        with self.assertRaises(ValueError):
            mutants.parse_bench(case("logic_figure_twice.log"))

    def test_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            mutants.parse_bench(case("logic_garbled_figure.log"))

    def test_empty_input_fails(self):
        with self.assertRaises(ValueError):
            mutants.parse_bench("")


class NewMisses(unittest.TestCase):
    def setUp(self):
        self.clean, _ = mutants.parse_bench(case("logic_clean.log"))
        self.mutant, _ = mutants.parse_bench(case("logic_mutant.log"))

    def test_shifted_figures_are_not_new(self):
        found = mutants.new_misses(self.clean, self.mutant)
        self.assertEqual(found, ["row 0: pixel 1 decided 43.5 ns after its request",
                                 "unselected lit: pixel 4 ends -31.20% from the target period"])

    def test_both_orders(self):
        self.assertEqual(mutants.new_misses(self.mutant, self.clean), [])
        self.assertEqual(len(mutants.new_misses(self.clean, list(reversed(self.mutant)))), 2)

    def test_repeated_miss_counts_twice(self):
        found = mutants.new_misses(self.clean, self.clean + ["row 0: calibration took 1.6 ms"])
        self.assertEqual(found, ["row 0: calibration took 1.6 ms"])

    def test_other_pixel_is_new(self):
        found = mutants.new_misses(self.clean, ["row 0: pixel 3 ends -7.68% from the target period"])
        self.assertEqual(len(found), 1)

    def test_same_run_catches_nothing(self):
        self.assertEqual(mutants.new_misses(self.clean, self.clean), [])


if __name__ == "__main__":
    unittest.main()
