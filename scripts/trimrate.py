#!/usr/bin/env python3
"""Pixel rate against trim code at the reference current, from transient runs at five codes."""
import os
import sys

from columns import read_rows

CODES = (0, 15, 16, 17, 31)
MID_CODE = 16


def read_rates(path):
    rates = {}
    for number, (code, rate) in read_rows(path, 2):
        if code != int(code) or int(code) not in CODES:
            raise ValueError(f"{path}:{number}: code {code:g} is not one of {list(CODES)}")
        if int(code) in rates:
            raise ValueError(f"{path}:{number}: code {int(code)} given twice")
        if not rate > 0:
            raise ValueError(f"{path}:{number}: rate must be positive")
        rates[int(code)] = rate
    missing = [code for code in CODES if code not in rates]
    if missing:
        raise ValueError(f"{path}: codes missing: {missing}")
    return rates


def figures(rates):
    mid = rates[MID_CODE]
    return {
        "step_15_16_pct": 100.0 * (rates[16] - rates[15]) / mid,
        "step_16_17_pct": 100.0 * (rates[17] - rates[16]) / mid,
        "range_low": rates[0] / mid,
        "range_high": rates[31] / mid,
        "mean_step_pct": 100.0 * (rates[31] - rates[0]) / (31 * mid),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "trim_rate.dat")
    try:
        values = figures(read_rates(path))
    except (OSError, ValueError) as problem:
        print(f"trimrate: {problem}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
