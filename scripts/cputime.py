#!/usr/bin/env python3
"""CPU time of each bench in signoff's run folders, from the time line that each run prints."""
import math
import os
import re
import sys

# ngspice's rusage time in a deck, or a command bench's own line for the CPU time of its children
TIME = re.compile(r"^Total (?:analysis|command) time \(seconds\) = (\S+)\s*$")
TIME_STARTS = ("Total analysis time", "Total command time")


class Step:
    def __init__(self, group, path, seconds):
        self.group = group
        self.path = path
        self.seconds = seconds


def run_seconds(log):
    # ngspice's rusage time counts the circuit's analyses so far, so the last line holds the run.
    # A run that stopped before its end has none, and is reported as unmeasured.
    seconds = None
    with open(log, errors="replace") as handle:
        for number, line in enumerate(handle, 1):
            if not line.startswith(TIME_STARTS):
                continue
            match = TIME.match(line)
            if not match:
                raise ValueError(f"{log}:{number}: unreadable time {line.strip()!r}")
            try:
                value = float(match.group(1))
            except ValueError:
                raise ValueError(f"{log}:{number}: unreadable time {line.strip()!r}") from None
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"{log}:{number}: time {value} is not a duration")
            seconds = value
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
        # a deck bench logs to run.log, a command bench to command.log
        started = [name for name in ("run.log.cmd", "command.log.cmd") if name in files]
        if len(parts) < 3 or parts[-3] != "spec" or not started:
            continue
        log = os.path.join(here, started[0][:-len(".cmd")])
        seconds = run_seconds(log) if os.path.isfile(log) else None
        steps.append(Step(group_of(parts), log, seconds))
    if not steps:
        raise ValueError(f"{folder}: no bench runs")
    return steps


def summary(steps):
    groups = {}
    for step in steps:
        groups.setdefault(step.group, []).append(step)
    rows = []
    for group in sorted(groups):
        measured = [step.seconds for step in groups[group] if step.seconds is not None]
        unmeasured = len(groups[group]) - len(measured)
        rows.append((group, len(groups[group]), sum(measured), max(measured, default=0.0), unmeasured))
    return rows


def main():
    folders = sys.argv[1:]
    if not folders:
        print("cputime: give one or more run folders", file=sys.stderr)
        return 1
    total = 0.0
    missing = 0
    try:
        for folder in folders:
            rows = summary(read_folder(folder))
            print(f"cpu time in {folder}")
            print(f"  {'bench':<32} {'runs':>5} {'minutes':>9} {'longest':>9} {'unmeasured':>11}")
            for group, runs, seconds, longest, unmeasured in rows:
                print(f"  {group:<32} {runs:>5} {seconds / 60:>9.2f} {longest / 60:>9.2f} {unmeasured:>11}")
                total += seconds
                missing += unmeasured
            print()
    except (OSError, ValueError) as problem:
        print(f"cputime: {problem}", file=sys.stderr)
        return 1
    if missing:
        print(f"unmeasured: {missing} runs stopped before printing their time line (or left no log), "
              "so the total leaves them out")
    print(f"total = {total / 60:.2f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
