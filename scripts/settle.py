#!/usr/bin/env python3
"""Settling of the current into pd after the reference is selected, from the charge that the deck records."""
import math
import os
import sys

from columns import read_rows

BAND = 0.003
LASTING_S = 100e-9
SETTLED_WINDOWS = 3


def read_record(path):
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if len(fields) < 2 or fields[0] != "#" or fields[1] not in ("sel_s", "period_s"):
                continue
            try:
                value = float(fields[2]) if len(fields) == 3 else math.nan
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or fields[1] in values:
                raise ValueError(f"{path}:{number}: bad '{fields[1]}' line {line.strip()!r}")
            values[fields[1]] = value
    for name in ("sel_s", "period_s"):
        if name not in values:
            raise ValueError(f"{path}: no '# {name}' line")
    if values["period_s"] <= 0:
        raise ValueError(f"{path}: period is not positive")

    rows = [row for _, row in read_rows(path, 3)]
    if len(rows) < 2:
        raise ValueError(f"{path}: {len(rows)} samples")
    times = [row[0] for row in rows]
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or any(abs(later - earlier - step) > 1e-3 * step for earlier, later in zip(times, times[1:])):
        raise ValueError(f"{path}: time is not evenly spaced")
    return values["sel_s"], values["period_s"], times, [row[1] for row in rows], [row[2] for row in rows]


def settle(sel, period, times, charge, voltage):
    step = times[1] - times[0]
    width = round(period / step)
    if width < 1:
        raise ValueError("period is shorter than one sample")
    count = len(times) - width
    if count < 1:
        raise ValueError("record is shorter than one period")
    if not times[0] < sel < times[count - 1]:
        raise ValueError("selection lies outside the record")

    # The current is averaged over one firing period that starts at the time it is assigned to, so the
    # spikes cancel. A window edge that lands on a spike leaves a short glitch, so a deviation must last
    # 100 ns to count.
    windows = [(charge[index + width] - charge[index]) / (width * step) for index in range(count)]
    final = windows[-1]
    if not final > 0:
        raise ValueError(f"final current {final:g} A is not positive")
    lasting = max(1, math.ceil(LASTING_S / step - 1e-9))
    first = next(index for index in range(count) if times[index] > sel)
    settled_from = first
    run = 0
    for index in range(first, count):
        if abs(windows[index] - final) > BAND * final:
            run += 1
            if run >= lasting:
                settled_from = index + 1
        else:
            run = 0
    if count - settled_from < SETTLED_WINDOWS * width:
        raise ValueError(f"current does not stay within {100 * BAND:g}% for {SETTLED_WINDOWS} periods "
                         "before the record ends")

    dark = [value for time, value in zip(times, voltage) if time < sel]
    if not dark:
        raise ValueError("no sample before the selection")
    final_voltage = sum(voltage[count:]) / len(voltage[count:])
    return {
        "settle_us": (times[settled_from] - sel) * 1e6,
        "pd_drop_mv": (dark[-1] - final_voltage) * 1e3,
        "i_final_na": final * 1e9,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "settle.dat")
    try:
        figures = settle(*read_record(path))
    except (OSError, ValueError) as problem:
        print(f"settle: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
