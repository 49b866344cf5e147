#!/usr/bin/env python3
"""Largest distance of the pixel rate from a straight line through rate against current."""
import os
import sys

from columns import read_rows


def read_points(path):
    points = []
    for number, (current, rate) in read_rows(path, 2):
        if not (current > 0 and rate > 0):
            raise ValueError(f"{path}:{number}: current and rate must be positive")
        points.append((current, rate))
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
