#!/usr/bin/env python3
"""Largest distance of the pixel rate from a straight line through rate against current."""
import math
import os
import sys

from columns import read_rows

HEADER = "currents"


def read_expected(path):
    # the deck writes its list of currents first, so a current whose run left no line is caught
    expected = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if fields[:2] != ["#", HEADER]:
                continue
            if expected is not None:
                raise ValueError(f"{path}:{number}: second '# {HEADER}' line")
            try:
                expected = [float(field) for field in fields[2:]]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if not expected or not all(math.isfinite(value) and value > 0 for value in expected):
                raise ValueError(f"{path}:{number}: currents must be positive numbers")
    if expected is None:
        raise ValueError(f"{path}: no '# {HEADER}' line")
    return expected


def same_current(first, second):
    return abs(first - second) <= 1e-6 * max(abs(first), abs(second))


def read_points(path):
    expected = read_expected(path)
    points = []
    for number, (current, rate) in read_rows(path, 2):
        if not (current > 0 and rate > 0):
            raise ValueError(f"{path}:{number}: current and rate must be positive")
        if not any(same_current(current, listed) for listed in expected):
            raise ValueError(f"{path}:{number}: current {current:g} is not in the '# {HEADER}' line")
        if any(same_current(current, seen) for seen, _ in points):
            raise ValueError(f"{path}:{number}: current {current:g} given twice")
        points.append((current, rate))
    missing = [listed for listed in expected if not any(same_current(listed, seen) for seen, _ in points)]
    if missing:
        raise ValueError(f"{path}: no rate for " + " ".join(f"{current:g}" for current in missing))
    if len(points) < 3:
        raise ValueError(f"{path}: {len(points)} points, a fit needs at least 3")
    return points


def fit_line(points):
    # least squares on the relative error, so 100 pA weighs as much as 10 nA
    s_xx = s_x = s_1 = s_xy = s_y = 0.0
    for current, rate in points:
        u, v = current / rate, 1.0 / rate
        s_xx += u * u
        s_x += u * v
        s_1 += v * v
        s_xy += u
        s_y += v
    det = s_xx * s_1 - s_x * s_x
    if det == 0:
        raise ValueError("currents do not span a line")
    slope = (s_xy * s_1 - s_y * s_x) / det
    offset = (s_xx * s_y - s_x * s_xy) / det
    return slope, offset


def lin_error_pct(points):
    slope, offset = fit_line(points)
    worst = 0.0
    for current, rate in points:
        line = slope * current + offset
        if line <= 0:
            raise ValueError("fitted rate is not positive")
        worst = max(worst, abs(rate - line) / line)
    return 100.0 * worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "lin.dat")
    try:
        error = lin_error_pct(read_points(path))
    except (OSError, ValueError) as problem:
        print(f"linfit: {problem}", file=sys.stderr)
        return 1
    print(f"lin_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
