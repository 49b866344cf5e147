#!/usr/bin/env python3
"""Smallest and largest rise of the rate from one trim code to the next."""
import os
import sys

from columns import read_rows

CODES = 32
MID_CODE = 16


def read_currents(path):
    currents = {}
    for number, (code, current) in read_rows(path, 2):
        if code != int(code) or not 0 <= code < CODES:
            raise ValueError(f"{path}:{number}: code {code} out of range")
        if int(code) in currents:
            raise ValueError(f"{path}:{number}: code {int(code)} given twice")
        currents[int(code)] = current
    missing = sorted(set(range(CODES)) - set(currents))
    if missing:
        raise ValueError(f"{path}: codes missing: {missing}")
    if currents[MID_CODE] <= 0:
        raise ValueError(f"{path}: mid-code current is not positive")
    return [currents[code] for code in range(CODES)]


def steps_pct(currents):
    # at a fixed charge per period the rate follows the mirror's output current
    mid = currents[MID_CODE]
    return [100.0 * (currents[code + 1] - currents[code]) / mid for code in range(CODES - 1)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "trim.dat")
    try:
        currents = read_currents(path)
    except (OSError, ValueError) as problem:
        print(f"trimsteps: {problem}", file=sys.stderr)
        return 1
    steps = steps_pct(currents)
    print(f"step_min_pct = {min(steps):.4f}")
    print(f"step_max_pct = {max(steps):.4f}")
    print(f"gain_range_low = {currents[0] / currents[MID_CODE]:.4f}")
    print(f"gain_range_high = {currents[CODES - 1] / currents[MID_CODE]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
