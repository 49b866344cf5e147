#!/usr/bin/env python3
"""Runs each block's shortest bench at the crossings and writes doc/crossings.rst."""
import argparse
import os
import re
import signal
import subprocess
import sys
import threading
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import pages  # noqa: E402

CONFIG = "crossings/crossings.toml"
WORK = "build/crossings"
DOC = "doc/crossings.rst"
COMMAND = "make crossings"

BENCHES = ["pixel_edge", "pixel_rate", "trim"]
OPTIONAL_BENCHES = {"reference": "bench/reference.spice"}
EXTRA_RUNS = [("ff_1v32_70c", "trim_1n")]
SAMPLES = {"pixel_rate": "0"}

TRIM_DECK = "bench/trim.spice"
TRIM_1N_DECK = f"{WORK}/trim_1n.spice"
TRIM_CURRENT = re.compile(r"^(Ipd pd 0 )6n$", re.MULTILINE)

SUMMARY = re.compile(r"^(\S+) (\S+): (.*)$")
ROW = re.compile(r"^row (\S+), ([^:]+?)(?: on the \S+)?: (.*)$")


def load(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def corners(path):
    # own corners first, then those of the included files
    config = load(path)
    found = list(config.get("corner", []))
    include = config.get("include")
    for included in [include] if isinstance(include, str) else include or []:
        found += corners(included)
    return found


def write_trim_1n():
    # the trim bench as it stands, at 1 nA in place of the 6 nA reference
    with open(os.path.join(ROOT, TRIM_DECK)) as handle:
        text = handle.read()
    text, count = TRIM_CURRENT.subn(r"\g<1>1n", text)
    if count != 1:
        raise RuntimeError(f"{TRIM_DECK}: expected one line 'Ipd pd 0 6n', found {count}")
    title, _, rest = text.partition("\n")
    title = title.replace("at 6 nA", "at 1 nA") if "at 6 nA" in title else f"{title} at 1 nA"
    os.makedirs(os.path.join(ROOT, WORK), exist_ok=True)
    with open(os.path.join(ROOT, TRIM_1N_DECK), "w") as handle:
        handle.write(f"{title}\n{rest}")


def plan(cases):
    benches = list(BENCHES)
    for bench, deck in OPTIONAL_BENCHES.items():
        if os.path.exists(os.path.join(ROOT, deck)):
            benches.append(bench)
    runs = [(case["name"], bench) for bench in benches for case in cases]
    return runs + EXTRA_RUNS, benches


def simulate(case, bench, limit_minutes=10):
    command = ["signoff", "sim", CONFIG, bench, "--corner", case]
    if bench in SAMPLES:
        command += ["--samples", SAMPLES[bench]]
    try:
        # A run whose operating point never converges can sit in ngspice's transient fallback for
        # longer than the bench's own time-out, so the whole process group is stopped at the limit.
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, start_new_session=True)
        try:
            output, _ = process.communicate(timeout=limit_minutes * 60)
            code = process.returncode
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            output, _ = process.communicate()
            output = f"stopped after {limit_minutes} minutes\n" + output
            code = 124
    except OSError as problem:
        output, code = f"{' '.join(command)}: {problem}\n", 127
    with open(os.path.join(ROOT, WORK, f"{case}.{bench}.log"), "w") as handle:
        handle.write(" ".join(command) + "\n" + output)
    return parse(case, bench, code, output)


def parse(case, bench, code, output):
    record = {"case": case, "bench": bench, "figures": [], "rows": [], "failure": None}
    for line in output.splitlines():
        summary = SUMMARY.match(line)
        if summary and summary.group(1) == bench and summary.group(2) == case:
            text = summary.group(3)
            pairs = [item.split("=", 1) for item in text.split(", ")]
            if all(len(pair) == 2 and pair[0] and " " not in pair[0] for pair in pairs):
                record["figures"] = [(name, value) for name, value in pairs]
            else:
                record["failure"] = text
            continue
        row = ROW.match(line)
        if row and re.search(rf"\b{re.escape(case)}\b", row.group(3)):
            text = re.sub(rf" at {re.escape(case)}$", "", row.group(3))
            record["rows"].append((row.group(1), row.group(2), text))
    # signoff sim exits non-zero on a missed row too, which is a result and not a failed run
    missed = any(verdict == "missed" for _, verdict, _ in record["rows"])
    if record["failure"] is None and code != 0 and not (code == 1 and record["figures"] and missed):
        record["failure"] = f"signoff sim exited with {code}: " + " ".join(output.split())[:300]
    if record["failure"] is None and not record["figures"]:
        record["failure"] = "no figures printed"
    return record


def status(record):
    if record["failure"]:
        return "failed"
    if any(verdict != "met" for _, verdict, _ in record["rows"]):
        return "miss"
    return "pass" if record["rows"] else "no limit"


def run_all(runs, jobs, minutes):
    # runs of one bench share its folder under build/signoff, so each bench stays on one worker
    queues = {}
    for case, bench in runs:
        queues.setdefault(bench, []).append(case)
    pending = list(queues.items())
    records = {}
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not pending:
                    return
                bench, cases = pending.pop(0)
            for case in cases:
                try:
                    record = simulate(case, bench, minutes)
                except Exception as problem:
                    record = parse(case, bench, 1, f"{type(problem).__name__}: {problem}")
                with lock:
                    records[(case, bench)] = record
                    print(f"{case} {bench}: {status(record)}", flush=True)

    threads = [threading.Thread(target=worker) for _ in range(max(1, jobs))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return [records[run] for run in runs]


def cell(text):
    return text.replace("|", "/").replace("*", "\\*").replace("`", "'")


def list_table(title, widths, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for entry in [header] + rows:
        first, *rest = entry
        lines.append(f"   * - {cell(first)}")
        lines += [f"     - {cell(value)}" for value in rest]
    return lines + [""]


def describe(corner):
    passives = {corner.get(key, "typ") for key in ("res", "cap", "hbt")}
    parts = passives.pop() if len(passives) == 1 else ", ".join(
        f"{key} {corner.get(key, 'typ')}" for key in ("res", "cap", "hbt"))
    dvdd = corner.get("params", {}).get("dvdd", corner["vdd"])
    return [corner["name"], corner["process"], f"{corner['vdd']:.2f}", f"{dvdd:.2f}", f"{corner['temp']}", parts]


def revision():
    found = pages.revision(ROOT, ["ip", "bench"])
    if found is None:
        return "netlists of an unknown revision"
    commit, changed = found
    return f"netlists of commit {commit}" + (" with local changes in ip/ or bench/" if changed else "")


def write_doc(cases, extra, records, benches):
    counts = {}
    for record in records:
        counts[status(record)] = counts.get(status(record), 0) + 1
    summary = ", ".join(f"{counts[name]} {name}" for name in ("pass", "miss", "failed", "no limit") if name in counts)

    lines = [
        "Crossings",
        "=========",
        "",
        "The three sign-off corners pair slow transistors with a low supply and cold, and fast transistors",
        "with a high supply and hot. The crossings below pair them the other way, set the passives",
        "against the transistors and part the analog and logic supplies. Each block's shortest bench",
        "runs once at each crossing without mismatch, on the drawn pixel's C-only extraction (the pixel",
        "has its layout key in signoff/macula.toml) with the bias, selector and kit cells as schematics.",
        "",
        f"This page is generated by ``{COMMAND}``, which runs ``signoff sim {CONFIG} BENCH --corner CASE``",
        "for every pair and collects what each run prints. It is not part of CI. Runs that crash or print",
        "no figures are listed as failed.",
        "",
        "Cases",
        "-----",
        "",
    ]
    lines += pages.simple_table(["Case", "Process", "avdd (V)", "dvdd (V)", "Temperature (C)", "Passives"],
                          [describe(corner) for corner in cases + extra])
    lines += [
        f"Every case runs {', '.join(benches[:-1])} and {benches[-1]}. pixel_rate runs one sample at nominal, without",
        "mismatch. trim_1n is the trim bench with its photodiode at 1 nA in place of the 6 nA reference,",
        f"written from {TRIM_DECK} at each run, and runs at ff_1v32_70c only.",
        "",
        "Limits",
        "------",
        "",
        "The limits are the specification's rows as signoff judges them at each case: untrimmed_rate",
        "(31.25 to 52.08 kHz), request_edge (at most 10 ns), reset_time (at most 50 ns), request_hold",
        "and the trim steps (1% to 3.5%). signoff judges the untrimmed rate only over mismatch samples,",
        "so the nominal run is held to the same limits by the row untrimmed_rate_nominal, and the trim",
        f"steps at 1 nA by trim_step_min_1n and trim_step_max_1n, all three in {CONFIG}.",
        "A run passes when every row it carries is met.",
        "",
        "Results",
        "-------",
        "",
        f"Status of this run: {summary}. Figures come from the extracted pixel and the schematic bias",
        f"and selector, from the {revision()}.",
        "",
    ]
    table = []
    for record in records:
        figures = record["failure"] or ", ".join(f"{name} = {value}" for name, value in record["figures"])
        rows = "; ".join(f"{name} {verdict}: {text}" for name, verdict, text in record["rows"]) or "none"
        table.append([record["case"], record["bench"], figures, rows, status(record)])
    lines += list_table("Crossing runs", [18, 10, 42, 22, 8], ["Case", "Bench", "Figures", "Rows", "Status"], table)
    with open(os.path.join(ROOT, DOC), "w") as handle:
        handle.write("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, help="benches run at once, one ngspice each")
    parser.add_argument("--minutes", type=int, default=10, help="limit on one run")
    args = parser.parse_args()

    config = load(CONFIG)
    cases = config.get("corner", [])
    if not cases:
        print(f"crossings: {CONFIG} defines no corner", file=sys.stderr)
        return 1
    known = {corner["name"]: corner for corner in corners(CONFIG)}
    extra = []
    for case, _ in EXTRA_RUNS:
        if case not in known:
            print(f"crossings: corner {case} is not defined", file=sys.stderr)
            return 1
        if known[case] not in extra:
            extra.append(known[case])

    os.makedirs(os.path.join(ROOT, WORK), exist_ok=True)
    runs, benches = plan(cases)
    try:
        write_trim_1n()
    except (OSError, RuntimeError) as problem:
        # the 1 nA run is then recorded as failed rather than left out
        print(f"crossings: {problem}", file=sys.stderr)
        deck = os.path.join(ROOT, TRIM_1N_DECK)
        if os.path.exists(deck):
            os.remove(deck)

    records = run_all(runs, args.jobs, args.minutes)
    write_doc(cases, extra, records, benches)
    failed = sum(status(record) == "failed" for record in records)
    missed = sum(status(record) == "miss" for record in records)
    print(f"crossings: {len(records)} runs, {missed} missed, {failed} failed; written to {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
