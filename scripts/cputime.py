#!/usr/bin/env python3
"""CPU time of each bench in signoff's run folders, from the analysis time that each run prints."""
import math
import os
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$")
ANALYSIS_START = "Total analysis time"


class Step:
    def __init__(self, group, path, seconds):
        self.group = group
        self.path = path
        self.seconds = seconds


def analysis_seconds(log):
    # ngspice's rusage time counts the circuit's analyses so far, so the last line holds the run
    seconds = None
    with open(log, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if not line.startswith(ANALYSIS_START):
                continue
            match = ANALYSIS.match(line)
            if not match:
                raise ValueError(f"{log}:{number}: unreadable time {line.strip()!r}")
            try:
                value = float(match.group(1))
            except ValueError:
                raise ValueError(f"{log}:{number}: unreadable time {line.strip()!r}") from None
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{log}:{number}: time {value} is not a duration")
            seconds = value
    if seconds is None:
        raise ValueError(f"{log}: no '{ANALYSIS_START}' line")
    return seconds


def group_of(parts):
    # spec/BENCH/RUN, also under faults/NAME/run/ for the reruns of a fault
    group = parts[-2]
    if "faults" in parts[:-3]:
        at = parts.index("faults")
        group = f"fault {parts[at + 1]}: {group}"
    return group


def read_folder(folder):
    if not os.path.isdir(folder):
        raise ValueError(f"{folder}: no such run folder")
    steps = []
    for here, folders, files in os.walk(folder):
        folders.sort()
        parts = os.path.relpath(here, folder).split(os.sep)
        if len(parts) < 3 or parts[-3] != "spec" or "run.log.cmd" not in files:
            continue
        log = os.path.join(here, "run.log")
        if not os.path.isfile(log):
            raise ValueError(f"{log}: started, but left no log")
        steps.append(Step(group_of(parts), log, analysis_seconds(log)))
    if not steps:
        raise ValueError(f"{folder}: no bench runs")
    return steps


def summary(steps):
    groups = {}
    for step in steps:
        groups.setdefault(step.group, []).append(step)
    rows = []
    for group in sorted(groups):
        members = groups[group]
        longest = max(members, key=lambda step: step.seconds)
        rows.append((group, len(members), sum(step.seconds for step in members), longest.seconds))
    return rows


def main():
    folders = sys.argv[1:]
    if not folders:
        print("cputime: give one or more run folders", file=sys.stderr)
        return 1
    total = 0.0
    try:
        for folder in folders:
            rows = summary(read_folder(folder))
            print(f"cpu time in {folder}")
            print(f"  {'bench':<32} {'runs':>5} {'minutes':>9} {'longest':>9}")
            for group, runs, seconds, longest in rows:
                print(f"  {group:<32} {runs:>5} {seconds / 60:>9.2f} {longest / 60:>9.2f}")
                total += seconds
            print()
    except (OSError, ValueError) as problem:
        print(f"cputime: {problem}", file=sys.stderr)
        return 1
    print(f"total = {total / 60:.2f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
