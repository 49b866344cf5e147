import os
import tempfile
import unittest

from scripts_under_test import CASES, run_script

import linfit  # noqa: E402, scripts_under_test puts scripts/ on the path


class LinFit(unittest.TestCase):
    def error(self, name):
        return linfit.lin_error_pct(linfit.read_points(os.path.join(CASES, name)))

    def test_dead_time_curve(self):
        # independent weighted polynomial fit of the same points gives 1.6024
        self.assertAlmostEqual(self.error("lin_dead_time.dat"), 1.6024, places=3)

    def test_straight_line_is_zero(self):
        points = [(current * 1e-10, 3.7e3 * current + 50.0) for current in (1, 2, 5, 10, 20, 50, 100)]
        self.assertLess(linfit.lin_error_pct(points), 1e-9)

    def test_worst_at_either_end(self):
        self.assertAlmostEqual(self.error("lin_low_outlier.dat"), 3.3028, places=3)
        self.assertAlmostEqual(self.error("lin_high_outlier.dat"), 7.8964, places=3)

    def test_order_of_points(self):
        points = linfit.read_points(os.path.join(CASES, "lin_high_outlier.dat"))
        self.assertAlmostEqual(linfit.lin_error_pct(points[::-1]), linfit.lin_error_pct(points), places=9)

    def test_scale_free(self):
        points = linfit.read_points(os.path.join(CASES, "lin_dead_time.dat"))
        doubled = [(current, 2 * rate) for current, rate in points]
        self.assertAlmostEqual(linfit.lin_error_pct(doubled), linfit.lin_error_pct(points), places=9)

    def test_printed_figure(self):
        result = run_script("linfit.py", os.path.join(CASES, "lin_dead_time.dat"))
        self.assertEqual(result.returncode, 0)
        self.assertEqual(result.stdout.strip(), "lin_error_pct = 1.6024")

    def test_larger_outlier_wins_in_either_order(self):
        # independent weighted least-squares fits of the same points
        for name, expected in (("lin_high_first.dat", 6.9239), ("lin_low_first.dat", 6.6205)):
            points = linfit.read_points(os.path.join(CASES, name))
            self.assertAlmostEqual(linfit.lin_error_pct(points), expected, places=3, msg=name)
            self.assertAlmostEqual(linfit.lin_error_pct(points[::-1]), expected, places=3, msg=name)

    def test_bad_inputs_fail(self):
        for name, says in (("lin_garbled.dat", "not a number"),
                           ("lin_garbled_header.dat", "not a number"),
                           ("lin_missing_current.dat", "no rate for 1e-09"),
                           ("lin_unlisted_current.dat", "not in the"),
                           ("lin_repeated_current.dat", "given twice"),
                           ("lin_no_header.dat", "no '# currents' line"),
                           ("lin_two_points.dat", "at least 3"),
                           ("lin_not_finite.dat", "not finite"),
                           ("no_such_file.dat", "No such file")):
            result = run_script("linfit.py", os.path.join(CASES, name))
            self.assertNotEqual(result.returncode, 0, name)
            self.assertNotIn("lin_error_pct", result.stdout, name)
            self.assertIn(says, result.stderr, name)

    def test_empty_file_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".dat") as empty:
            self.assertNotEqual(run_script("linfit.py", empty.name).returncode, 0)


if __name__ == "__main__":
    unittest.main()
