"""Spreads of the characterised pixels, rows drawn from them, and the figures of the calibrated rows."""
import math
import random

from pixel_params import branches, code_sums

CODES = 32
PIXELS = 8
SCALARS = ("q_fc", "t_dead_ns", "i_dark_na", "i_leak_na")
BRANCHES = ("base", "bit0", "bit1", "bit2", "bit3", "bit4")
# the order of macula_pixel_set.svh, before the 32 gains
ORDER = ("q_fc", "t_dead_ns", "i_dark_na", "i_leak_na", "i_ref_na", "q_pd_fc", "i_pd_start_na", "q_code_fc",
         "t_fire_ns", "i_fire_na")


def mean_sigma(values):
    values = list(values)
    if len(values) < 2:
        return values[0], 0.0
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def branch_shares(gains):
    """Gain at code 31 and the share of it that the base and each trim branch carry, from the 32 codes by
    least squares."""
    solution, residual = branches(gains)
    total = sum(solution)
    return total, [value / total for value in solution], residual


def summary(instances):
    """Mean and sigma of every drawn parameter over the characterised instances."""
    spreads = {name: mean_sigma(instance[name] for instance in instances) for name in SCALARS}
    totals, shares, residuals = zip(*(branch_shares(instance["gain"]) for instance in instances))
    spreads["gain31"] = mean_sigma(totals)
    for index, name in enumerate(BRANCHES):
        spreads[name] = mean_sigma(share[index] for share in shares)
    spreads["i_ref_na"] = mean_sigma(instance["i_ref_na"] for instance in instances)
    settled = [instance for instance in instances if "q_pd_fc" in instance]
    if not settled:
        raise ValueError("no instance carries the settling")
    for name in ("q_pd_fc", "i_pd_start_na", "q_code_fc", "t_fire_k"):
        spreads[name] = mean_sigma(instance[name] for instance in settled)
    spreads["fire_current_na"] = mean_sigma(instance["i_fire_na"] / instance["gain"][16] for instance in instances)
    spreads["branch_residual"] = (max(residuals), 0.0)
    return spreads


def draw_pixel(spreads, chance, i_ref_na):
    pixel = {name: chance.gauss(*spreads[name]) for name in SCALARS}
    shares = [chance.gauss(*spreads[name]) for name in BRANCHES]
    total = chance.gauss(*spreads["gain31"])
    scale = total / sum(shares)
    pixel["gain"] = [scale * gain for gain in code_sums(shares[0], shares[1:])]
    pixel["i_ref_na"] = i_ref_na
    pixel["q_pd_fc"] = spreads["q_pd_fc"][0]
    pixel["i_pd_start_na"] = spreads["i_pd_start_na"][0]
    pixel["q_code_fc"] = spreads["q_code_fc"][0]
    pixel["i_fire_na"] = pixel["gain"][16] * (spreads["fire_current_na"][0] + pixel["i_dark_na"]) - pixel["i_leak_na"]
    pixel["t_fire_ns"] = fire_part(spreads["t_fire_k"][0], pixel["i_fire_na"])
    return pixel


def fire_part(k, current_na):
    return k / math.sqrt(current_na)


def draw_rows(spreads, rows, seed):
    """Rows of eight pixels. The reference is drawn once a row, the pixels each on their own."""
    chance = random.Random(seed)
    drawn = []
    for _ in range(rows):
        i_ref_na = chance.gauss(*spreads["i_ref_na"])
        drawn.append([draw_pixel(spreads, chance, i_ref_na) for _ in range(PIXELS)])
    return drawn


def pixel_line(row, index, pixel):
    values = [pixel[name] for name in ORDER] + pixel["gain"]
    return f"{row} {index} " + " ".join(f"{value:.9g}" for value in values)


def read_results(lines, rows):
    """The testbench's lines, one a row: done time, codes and the three sets of periods."""
    results = {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0] != "row":
            continue
        try:
            words = [fields[index] for index in (2, 4, 13, 22, 31, 40)]
            if words != ["done_ns", "codes", "trimmed", "mid", "reference", "reference_mid"] or len(fields) != 49:
                raise ValueError
            row = int(fields[1])
            entry = {
                "done_ns": float(fields[3]),
                "codes": [int(value) for value in fields[5:13]],
                "trimmed": [float(value) for value in fields[14:22]],
                "mid": [float(value) for value in fields[23:31]],
                "reference": [float(value) for value in fields[32:40]],
                "reference_mid": [float(value) for value in fields[41:49]],
            }
        except (ValueError, IndexError):
            raise ValueError(f"unreadable result line {line.strip()[:80]!r}") from None
        if row in results or not 0 <= row < rows:
            raise ValueError(f"row {row} out of place")
        if not all(
                math.isfinite(value) and value > 0 for key in ("trimmed", "mid", "reference", "reference_mid")
                for value in entry[key]):
            raise ValueError(f"row {row} has a period that is not positive and finite")
        results[row] = entry
    if len(results) != rows:
        raise ValueError(f"{len(results)} rows of results, expected {rows}")
    return [results[row] for row in range(rows)]


def spread_pct(periods):
    rates = [1 / period for period in periods]
    mean, sigma = mean_sigma(rates)
    return 100 * sigma / mean


def percentile(values, share):
    # linear between order statistics, as numpy's default
    ordered = sorted(values)
    position = share * (len(ordered) - 1)
    low = math.floor(position)
    high = min(low + 1, len(ordered) - 1)
    return ordered[low] + (position - low) * (ordered[high] - ordered[low])


def figures(results, target):
    """The rows' figures. A row that did not finish makes cal_time unmeasurable."""
    unfinished = [index for index, entry in enumerate(results) if entry["done_ns"] < 0]
    if unfinished:
        raise ValueError(f"{len(unfinished)} rows never finished, the first row {unfinished[0]}")
    target_ns = target / 4 * 100.0
    trimmed = [spread_pct(entry["trimmed"]) for entry in results]
    mid = [spread_pct(entry["mid"]) for entry in results]
    return {
        "mismatch_p95_pct": percentile(trimmed, 0.95),
        "mismatch_median_pct": percentile(trimmed, 0.5),
        "untrimmed_p95_pct": percentile(mid, 0.95),
        "untrimmed_median_pct": percentile(mid, 0.5),
        "cal_time_ms": max(entry["done_ns"] for entry in results) * 1e-6,
        "cal_error_pct": 100 * max(abs(period - target_ns) / target_ns for entry in results
                                   for period in entry["reference"]),
        "untrimmed_error_pct": 100 * max(abs(period - target_ns) / target_ns for entry in results
                                         for period in entry["reference_mid"]),
    }
