import math
import os
import random
import sys
import unittest

from scripts_under_test import CASES, ROOT

sys.path.insert(0, os.path.join(ROOT, "model"))

import pixel_deck  # noqa: E402
import pixel_params  # noqa: E402
import row_statistics  # noqa: E402


def pulses(rises, width, end, step):
    times = [index * step for index in range(round(end / step) + 1)]
    return times, [1.2 if any(rise <= time < rise + width for rise in rises) else 0.0 for time in times]


class Mirror(unittest.TestCase):
    def test_slope_and_offset_in_either_order(self):
        points = [(1e-9, 2.2e-9 + 10e-12), (6e-9, 13.2e-9 + 10e-12)]
        for ordered in (points, points[::-1]):
            slope, offset = pixel_params.mirror(ordered)
            self.assertAlmostEqual(slope, 2.2, places=9)
            self.assertAlmostEqual(offset * 1e12, 10.0, places=6)

    def test_dark_scales_with_the_gain_and_leak_does_not(self):
        slopes = [1.4 + 0.05 * code for code in range(32)]
        for dark in (3e-12, 6e-12):
            offsets = [slope * dark - (-8e-12) for slope in slopes]
            found, leak, residual = pixel_params.dark_and_leak(slopes, offsets)
            self.assertAlmostEqual(found * 1e12, dark * 1e12, places=6)
            self.assertAlmostEqual(leak * 1e12, -8.0, places=6)
            self.assertLess(residual, 1e-18)

    def test_constant_gain_fails(self):
        with self.assertRaises(ValueError):
            pixel_params.dark_and_leak([2.2] * 32, [1e-12] * 32)

    def chain_record(self, order):
        base, bits = 1.2, [0.05, 0.1, 0.2, 0.4, 0.8]
        dark, leak = 5e-12, -8e-12
        truth = [base + sum(bits[bit] for bit in range(5) if code >> bit & 1) for code in range(32)]
        currents, membrane, indices = [], [], []
        for step, code in enumerate(pixel_deck.CHAIN):
            for current in order:
                currents.append(current)
                membrane.append(truth[code] * (current + dark) - leak)
                indices.append(float(step))
        return truth, currents, membrane, indices

    def test_chain_gives_every_code_in_either_current_order(self):
        for order in ((pixel_deck.HIGH, pixel_deck.LOW), (pixel_deck.LOW, pixel_deck.HIGH)):
            truth, currents, membrane, indices = self.chain_record(order)
            measured = pixel_params.chain_points(currents, membrane, indices)
            self.assertEqual(sorted(measured), [0, 16, 24, 28, 30, 31])
            gains = pixel_params.chain_gains({code: slope for code, (slope, _) in measured.items()})
            for code in range(32):
                self.assertAlmostEqual(gains[code], truth[code], places=9)
            dark, leak, _ = pixel_params.dark_and_leak(*zip(*measured.values()))
            self.assertAlmostEqual(dark * 1e12, 5.0, places=6)
            self.assertAlmostEqual(leak * 1e12, -8.0, places=6)

    def test_code_sums(self):
        self.assertEqual(pixel_params.code_sums(1.0, [1, 2, 4, 8, 16]), [1.0 + code for code in range(32)])
        self.assertEqual(pixel_params.code_sums(0.0, [0, 0, 0, 0, 3])[16:18], [3, 3])

    def test_garbled_chain_fails(self):
        _, currents, membrane, indices = self.chain_record((pixel_deck.HIGH, pixel_deck.LOW))
        with self.assertRaisesRegex(ValueError, "holds 11 points"):
            pixel_params.chain_points(currents[:-1], membrane[:-1], indices[:-1])
        swapped = indices[2:4] + indices[:2] + indices[4:]
        with self.assertRaisesRegex(ValueError, "does not hold step 0"):
            pixel_params.chain_points(currents, membrane, swapped)
        wrong = [2e-9 if current == pixel_deck.LOW else current for current in currents]
        with self.assertRaisesRegex(ValueError, "currents at step 0"):
            pixel_params.chain_points(wrong, membrane, indices)
        with self.assertRaisesRegex(ValueError, "not on the sweep's chain"):
            pixel_deck.sweep_index(17)

    def test_branches(self):
        base, bits = 1.4, [0.05, 0.1, 0.2, 0.4, 0.81]
        gains = [base + sum(bits[bit] for bit in range(5) if code >> bit & 1) for code in range(32)]
        solution, residual = pixel_params.branches(gains)
        for found, expected in zip(solution, [base] + bits):
            self.assertAlmostEqual(found, expected, places=9)
        self.assertLess(residual, 1e-12)
        total, shares, _ = row_statistics.branch_shares(gains)
        self.assertAlmostEqual(total, gains[31], places=9)
        self.assertAlmostEqual(shares[5], 0.81 / gains[31], places=9)


class Traces(unittest.TestCase):
    def test_crossings_by_direction(self):
        times = [0.0, 1.0, 2.0, 3.0, 4.0]
        values = [0.0, 1.0, 0.0, 1.0, 0.0]
        self.assertEqual(pixel_params.crossings(times, values, 0.25), [0.25, 2.25])
        self.assertEqual(pixel_params.crossings(times, values, 0.25, rising=False), [1.75, 3.75])

    def test_threshold(self):
        levels = [0.80 + 0.0005 * index for index in range(100)]
        outputs = [1.2 / (1 + math.exp(-(level - 0.8213) / 0.0001)) for level in levels]
        self.assertAlmostEqual(pixel_params.threshold(levels, outputs, 0.6), 0.8213, delta=0.0001)
        with self.assertRaisesRegex(ValueError, "never crosses"):
            pixel_params.threshold(levels, [0.0] * 100, 0.6)
        with self.assertRaisesRegex(ValueError, "does not rise"):
            pixel_params.threshold(levels[::-1], outputs[::-1], 0.6)

    def test_firing(self):
        rises = [1.0e-6, 5.4e-6, 9.8e-6]
        times, kick = pulses(rises, 0.1e-6, 11e-6, 1e-9)
        # the membrane crosses 0.8 V 0.5 us before each kick
        membrane = [0.8 + 0.05e6 * (time - max((rise - 0.5e-6 for rise in rises if rise - 0.5e-6 <= time),
                                               default=-1e-6)) if any(rise - 0.5e-6 <= time < rise for rise in rises)
                    else 0.6 for time in times]
        period, dead, first = pixel_params.firing(times, kick, membrane, 0.8, 0.6)
        self.assertAlmostEqual(period * 1e6, 4.4, places=3)
        self.assertAlmostEqual(first * 1e6, 4.4, places=3)
        self.assertAlmostEqual(dead * 1e9, 600.0, delta=2)

    def test_two_kicks_fail(self):
        times, kick = pulses([1e-6, 5e-6], 0.1e-6, 8e-6, 1e-8)
        with self.assertRaisesRegex(ValueError, "2 kicks"):
            pixel_params.firing(times, kick, [0.0] * len(times), 0.8, 0.6)

    def test_settling(self):
        start, tau, half = 2e-6, 13e-6, 33e-6
        times = [index * 0.5e-6 for index in range(481)]
        ratios = [0.0 if time <= start else 1 / (1 + math.exp(-(time - start - half) / tau)) for time in times]
        found_tau, found_half = pixel_params.logit_fit(times, ratios, start)
        self.assertAlmostEqual(found_tau * 1e6, 13.0, places=3)
        self.assertAlmostEqual(found_half * 1e6, 33.0, places=3)
        expected = half + tau * math.log(1 / pixel_params.BAND - 1)
        self.assertAlmostEqual(pixel_params.settle_time(times, ratios, start) * 1e6, expected * 1e6, delta=0.5)

    def test_unsettled_record_fails(self):
        times = [index * 1e-6 for index in range(100)]
        ratios = [0.5 + 0.004 * index for index in range(100)]
        with self.assertRaisesRegex(ValueError, "not within 0.3%"):
            pixel_params.settle_time(times, ratios, 0.0)

    def test_rate_law(self):
        points = [(current, 200 + 1500 / math.sqrt(current)) for current in (13.2, 8.5, 3.3)]
        self.assertAlmostEqual(pixel_params.rate_law(points), 1500, places=6)
        with self.assertRaises(ValueError):
            pixel_params.rate_law([(5.0, 300), (5.0, 310)])

    def test_bad_records_fail(self):
        for name, says in (("model_trace_garbled.dat", "not a number"), ("model_trace_not_finite.dat", "not finite"),
                           ("model_trace_short_row.dat", "columns")):
            with self.assertRaisesRegex(ValueError, says):
                pixel_params.read_trace(os.path.join(CASES, name), 2 if "short" in name else 1)
        with self.assertRaises(OSError):
            pixel_params.read_trace(os.path.join(CASES, "no_such_file.dat"), 1)


class Header(unittest.TestCase):
    def test_seed_replaced(self):
        text = pixel_deck.seeded_header(os.path.join(CASES, "model_header.spice"), 17)
        self.assertIn(".option seed=17 reltol=1e-4 abstol=1e-13 method=gear\n", text)
        self.assertNotIn("seed=1 ", text)
        self.assertIn("mos_tt_mismatch", text)

    def test_two_seeds_fail(self):
        with self.assertRaisesRegex(ValueError, "2 option lines"):
            pixel_deck.seeded_header(os.path.join(CASES, "model_header_two_seeds.spice"), 17)


class Statistics(unittest.TestCase):
    def test_percentile_in_any_order(self):
        values = list(range(200))
        shuffled = values[:]
        random.Random(3).shuffle(shuffled)
        for ordered in (values, values[::-1], shuffled):
            self.assertAlmostEqual(row_statistics.percentile(ordered, 0.95), 189.05, places=9)
            self.assertAlmostEqual(row_statistics.percentile(ordered, 0.5), 99.5, places=9)

    def test_spread_of_rates(self):
        # rates 1 and 1.02 (in 1/us): sample sigma 0.01414, mean 1.01
        periods = [1.0, 1 / 1.02]
        self.assertAlmostEqual(row_statistics.spread_pct(periods), 100 * 0.02 / math.sqrt(2) / 1.01, places=6)

    def entry(self, reference, done=1.2e6):
        periods = [24000.0] * 8
        return {"done_ns": done, "codes": [16] * 8, "trimmed": periods, "mid": periods,
                "reference": reference, "reference_mid": [4575.0] * 8}

    def test_worst_pixel_in_either_order(self):
        near = [4575.0] * 8
        far = near[:]
        far[5] = 4575.0 * 1.031
        for results in ([self.entry(near), self.entry(far)], [self.entry(far), self.entry(near)]):
            figures = row_statistics.figures(results, 183)
            self.assertAlmostEqual(figures["cal_error_pct"], 3.1, places=6)
            self.assertAlmostEqual(figures["untrimmed_error_pct"], 0.0, places=6)
            self.assertAlmostEqual(figures["cal_time_ms"], 1.2, places=9)
        short = near[:]
        short[0] = 4575.0 * 0.96
        self.assertAlmostEqual(row_statistics.figures([self.entry(short)], 183)["cal_error_pct"], 4.0, places=6)

    def test_unfinished_row_fails(self):
        with self.assertRaisesRegex(ValueError, "never finished"):
            row_statistics.figures([self.entry([4575.0] * 8), self.entry([4575.0] * 8, done=-1.0)], 183)

    def test_results(self):
        with open(os.path.join(CASES, "model_rows_two.log")) as log:
            results = row_statistics.read_results(log, 2)
        self.assertEqual(results[1]["codes"], [15] * 8)
        self.assertAlmostEqual(results[0]["reference_mid"][7], 24070.0, places=6)
        for name, says in (("model_rows_missing.log", "1 rows of results"),
                           ("model_rows_garbled.log", "unreadable")):
            with open(os.path.join(CASES, name)) as log, self.assertRaisesRegex(ValueError, says):
                row_statistics.read_results(log, 2)

    def test_drawn_rows(self):
        instances = []
        for index in range(4):
            gains = [(1.4 + 0.05 * code) * (1 + 0.01 * index) for code in range(32)]
            instances.append({"gain": gains, "q_fc": 50 + index, "t_dead_ns": 640 + 10 * index,
                              "i_dark_na": 0.003, "i_leak_na": -0.01, "i_ref_na": 6.0 + 0.01 * index,
                              "i_fire_na": 13.4, "q_pd_fc": 80.0, "i_pd_start_na": 0.4, "q_code_fc": 0.08,
                              "t_fire_k": 1500.0})
        spreads = row_statistics.summary(instances)
        self.assertAlmostEqual(spreads["t_dead_ns"][0], 655.0, places=9)
        self.assertAlmostEqual(spreads["t_dead_ns"][1], math.sqrt(500 / 3), places=9)
        first = row_statistics.draw_rows(spreads, 3, 11)
        self.assertEqual(first, row_statistics.draw_rows(spreads, 3, 11))
        self.assertNotEqual(first, row_statistics.draw_rows(spreads, 3, 12))
        for row in first:
            self.assertEqual(len({pixel["i_ref_na"] for pixel in row}), 1)
            for pixel in row:
                self.assertTrue(all(later > earlier for earlier, later in zip(pixel["gain"], pixel["gain"][1:])))
                line = row_statistics.pixel_line(0, 0, pixel).split()
                self.assertEqual(len(line), 2 + len(row_statistics.ORDER) + 32)


if __name__ == "__main__":
    unittest.main()
