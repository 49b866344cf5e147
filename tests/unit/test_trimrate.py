import os
import unittest

from scripts_under_test import CASES, figures, run_script

import trimrate  # noqa: E402, scripts_under_test puts scripts/ on the path


class TrimRate(unittest.TestCase):
    def test_ideal_mirror(self):
        result = run_script("trimrate.py", os.path.join(CASES, "trim_rate_ideal.dat"))
        self.assertEqual(result.returncode, 0, result.stderr)
        values = figures(result.stdout)
        self.assertEqual(sorted(values), ["mean_step_pct", "range_high", "range_low",
                                          "step_15_16_pct", "step_16_17_pct"])
        for name in ("step_15_16_pct", "step_16_17_pct", "mean_step_pct"):
            self.assertAlmostEqual(values[name], 100 / 44, places=3, msg=name)
        self.assertAlmostEqual(values["range_low"], 28 / 44, places=3)
        self.assertAlmostEqual(values["range_high"], 59 / 44, places=3)

    def test_msb_step_apart_from_its_neighbour(self):
        values = figures(run_script("trimrate.py", os.path.join(CASES, "trim_rate_uneven.dat")).stdout)
        self.assertAlmostEqual(values["step_15_16_pct"], 100 * 2 / 45, places=3)
        self.assertAlmostEqual(values["step_16_17_pct"], 100 * 1 / 45, places=3)
        self.assertAlmostEqual(values["range_low"], 28 / 45, places=3)
        self.assertAlmostEqual(values["range_high"], 60 / 45, places=3)
        self.assertAlmostEqual(values["mean_step_pct"], 100 * 32 / (31 * 45), places=3)

    def test_falling_rate_is_a_negative_step(self):
        rates = {0: 59e3, 15: 45e3, 16: 44e3, 17: 43e3, 31: 28e3}
        values = trimrate.figures(rates)
        self.assertAlmostEqual(values["step_16_17_pct"], -100 / 44, places=6)
        self.assertAlmostEqual(values["mean_step_pct"], -100 / 44, places=6)

    def test_bad_inputs_fail(self):
        for name, says in (("trim_rate_missing_code.dat", "codes missing: [17]"),
                           ("trim_rate_garbled.dat", "not a number"),
                           ("trim_rate_other_code.dat", "code 8 is not one of"),
                           ("no_such_file.dat", "No such file")):
            result = run_script("trimrate.py", os.path.join(CASES, name))
            self.assertNotEqual(result.returncode, 0, name)
            self.assertNotIn("step_15_16_pct", result.stdout, name)
            self.assertIn(says, result.stderr, name)


if __name__ == "__main__":
    unittest.main()
