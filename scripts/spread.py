#!/usr/bin/env python3
"""Untrimmed spread of the 1 nA rate over fixed mismatch seeds, in total and by device group."""
import argparse
import math
import os
import re
import shutil
import signal
import statistics
import subprocess
import sys
import textwrap
import threading

import pages

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/macula.toml"
BENCH = "pixel_rate"
CORNER = "tt_1v20_27c"
WORK = "build/spread"
DOC = "doc/untrimmed_spread.rst"
COMMAND = "make spread"

AIM_PCT = 2.5
MATCH_PCT = 0.01
SIGNOFF_RUN_MINUTES = 30
GRACE_SECONDS = 10

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
CAP_MODELS = {"cap_cmim", "cap_rfcmim"}
PIXEL = "macula_pixel"
BIAS_CELLS = {"macula_bias", "macula_refsel"}

GROUPS = {
    "pixel": {"mirror", "core"},
    "mirror": {"mirror"},
    "core": {"core"},
    "bias": {"bias"},
}
ABOUT = {
    "all": "every device, with the bias, selector and kit buffers",
    "pixel": "every macula_pixel device",
    "mirror": "macula_pixel transistors gated by pd (input, base and trim units)",
    "core": "the other macula_pixel devices (switches, level shifters, firing core, cap_cmim)",
    "bias": "every macula_bias and macula_refsel device",
}

SEED = re.compile(r"^(\.options?\b.*?\bseed\s*=\s*)(\d+)", re.IGNORECASE | re.MULTILINE)
MM_OK = re.compile(r"\bmm_ok\s*=\s*\S+", re.IGNORECASE)
FIGURE = re.compile(r"^\s*(rate_khz|ratio_6n_1n)\s*=(.*)$", re.MULTILINE)
COMMENT = re.compile(r"\s[$;]\s|\s[$;]$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE | re.MULTILINE)
NEEDED = ("rate_khz", "ratio_6n_1n")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {osdi}/mosvar.osdi
osdi {osdi}/psp103.osdi
osdi {osdi}/psp103_nqs.osdi
osdi {osdi}/r3_cmc.osdi
setcs sourcepath = ( $sourcepath '{root}' )
"""


HALT = threading.Event()
LIVE = set()
LIVE_LOCK = threading.Lock()


class RunFailed(Exception):
    pass


# netlist rewriting

def strip_comment(line):
    return COMMENT.split(line, 1)[0]


def instance(line):
    tokens = strip_comment(line).split()
    if not tokens or tokens[0][0] not in "xX":
        return None
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)
    if len(positional) < 2:
        return None
    return tokens[0], positional[:-1], positional[-1].lower()


def has_mismatch(model):
    return model in MOS_MODELS or model in CAP_MODELS


def part(cell, line):
    found = instance(line)
    if found is None or not has_mismatch(found[2]):
        return None
    _, nodes, model = found
    cell = (cell or "").lower()
    if cell == PIXEL:
        if model in MOS_MODELS and len(nodes) == 4 and nodes[1].lower() == "pd":
            return "mirror"
        return "core"
    if cell in BIAS_CELLS:
        return "bias"
    return None


def logical_lines(text):
    # a device line with its + continuations, as indices into the physical lines
    lines = text.split("\n")
    groups = []
    for index, line in enumerate(lines):
        if line.startswith("+") and groups:
            groups[-1].append(index)
        else:
            groups.append([index])
    return lines, groups


def switch_off(text, keep):
    lines, groups = logical_lines(text)
    cell = None
    counts = {}
    for indices in groups:
        joined = " ".join(lines[index].lstrip("+") for index in indices)
        words = joined.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            cell = words[1]
            continue
        if words and words[0].lower() == ".ends":
            cell = None
            continue
        found = instance(joined)
        if found is None or not has_mismatch(found[2]):
            continue
        group = part(cell, joined)
        counts[group] = counts.get(group, 0) + 1
        if group in keep:
            continue

        # an instance that already names mm_ok gets it set, never a second copy
        changed = False
        for index in indices:
            line, number = MM_OK.subn("mm_ok=0", lines[index])
            if number:
                lines[index] = line
                changed = True
        if not changed:
            last = indices[-1]
            body = strip_comment(lines[last]).rstrip()
            lines[last] = f"{body} mm_ok=0{lines[last][len(body):]}"
    return "\n".join(lines), counts


def set_seed(text, seed):
    text, count = SEED.subn(lambda match: f"{match.group(1)}{seed}", text)
    if count != 1:
        raise ValueError(f"expected one .option line with seed=, found {count}")
    return text


# figures

def parse_log(text, where="run.log"):
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(value.strip())
    figures = {}
    for name in NEEDED:
        values = found.get(name)
        if not values:
            raise ValueError(f"{where}: no {name}")
        if len(set(values)) > 1:
            raise ValueError(f"{where}: {name} printed {len(values)} times with different values")
        try:
            number = float(values[0])
        except ValueError:
            raise ValueError(f"{where}: {name} = {values[0]!r} is not a number") from None
        if not math.isfinite(number) or number <= 0:
            raise ValueError(f"{where}: {name} = {values[0]} is not a positive finite number")
        figures[name] = number
    error = ERROR.search(text)
    if error:
        line = text[error.start():].split("\n", 1)[0].strip()
        raise ValueError(f"{where}: ngspice reported {line!r}")
    return figures


def read_run(folder):
    path = os.path.join(folder, "run.log")
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as problem:
        raise RunFailed(f"{path}: {problem.strerror or problem}") from None
    try:
        return parse_log(text, path)
    except ValueError as problem:
        raise RunFailed(str(problem)) from None


def spread(values):
    if len(values) < 2:
        raise ValueError(f"a spread needs two values or more, got {len(values)}")
    mean = statistics.fmean(values)
    if not mean > 0:
        raise ValueError(f"mean {mean} is not positive")
    return {
        "mean": mean,
        "sigma_pct": 100.0 * statistics.stdev(values) / mean,
        "range_pct": 100.0 * (max(values) - min(values)) / mean,
    }


def summarize(results):
    good = [figures for figures in results.values() if isinstance(figures, dict)]
    summary = {"runs": len(good), "of": len(results)}
    if len(good) >= 2:
        rate = spread([figures["rate_khz"] for figures in good])
        summary.update(rate)
        summary["ratio_sigma_pct"] = spread([figures["ratio_6n_1n"] for figures in good])["sigma_pct"]
    return summary


def check_reproduction(plain, recorded):
    difference = 100.0 * abs(plain - recorded) / recorded
    if not difference <= MATCH_PCT:
        raise RunFailed(f"the plain run of sample 1 gave rate_khz = {plain} against {recorded} from signoff "
                        f"({difference:.4f}%, more than {MATCH_PCT}%), so the plain runs are not the same "
                        "simulation")
    return difference


# runs

def spiceinit(pdk_root):
    return SPICEINIT.format(osdi=os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi"), root=ROOT)


def sample_folder(out, seed):
    return os.path.join(out, "spec", BENCH, f"{CORNER}_sample_{seed}")


def process_table():
    table = {}
    for entry in os.listdir("/proc"):
        if entry.isdigit():
            try:
                with open(f"/proc/{entry}/stat") as handle:
                    fields = handle.read().rsplit(")", 1)[1].split()
                table[int(entry)] = (int(fields[1]), fields[19])
            except (OSError, IndexError, ValueError):
                continue
    return table


def descendants(pid):
    table = process_table()
    children = {}
    for child, (parent, started) in table.items():
        children.setdefault(parent, []).append((child, started))
    found, queue = [], [pid]
    while queue:
        below = children.get(queue.pop(), [])
        found += below
        queue += [child for child, _ in below]
    return found


def stop(process):
    # signoff starts each ngspice in a session of its own, out of reach of its group, so its
    # descendants are listed first and each one that is still the same process is stopped
    children = descendants(process.pid)
    try:
        os.killpg(process.pid, signal.SIGTERM)
        process.wait(timeout=GRACE_SECONDS)
    except (ProcessLookupError, subprocess.TimeoutExpired):
        pass
    try:
        os.killpg(process.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    table = process_table()
    for pid, started in children:
        if pid in table and table[pid][1] == started:
            try:
                os.kill(pid, signal.SIGKILL)
            except ProcessLookupError:
                pass
    process.wait()


def start(command, folder, handle):
    # Each simulation runs in its own process group, so that a time-out or an interrupt stops
    # ngspice and everything under it. A run started after an interrupt is stopped at once.
    process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                               stdin=subprocess.DEVNULL, start_new_session=True)
    with LIVE_LOCK:
        LIVE.add(process)
        halted = HALT.is_set()
    if halted:
        stop(process)
    return process


def finish(process, seconds):
    # an interrupt leaves the process listed for stop_all
    try:
        code = process.wait(timeout=seconds)
    except subprocess.TimeoutExpired:
        stop(process)
        code = None
    with LIVE_LOCK:
        LIVE.discard(process)
    return code


def stop_all():
    HALT.set()
    with LIVE_LOCK:
        live = list(LIVE)
    for process in live:
        stop(process)
        with LIVE_LOCK:
            LIVE.discard(process)


def run_signoff(samples, jobs, out):
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", str(samples),
               "--out", out, "-j", str(jobs)]
    limit = (math.ceil(samples / jobs) + 1) * SIGNOFF_RUN_MINUTES * 60
    log = os.path.join(ROOT, WORK, "all.log")
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n")
        handle.flush()
        try:
            process = start(command, ROOT, handle)
        except OSError as problem:
            handle.write(f"{problem}\n")
            return None
        code = finish(process, limit)
        if code is None:
            handle.write(f"stopped after {limit // 60} minutes\n")
        return code


def prepare(source, folder, seed, keep, init):
    with open(os.path.join(source, "run.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(source, "cells.spice")) as handle:
        cells = handle.read()
    deck = set_seed(deck, seed)
    counts = {}
    if keep is not None:
        deck, _ = switch_off(deck, keep)
        cells, counts = switch_off(cells, keep)
    os.makedirs(folder, exist_ok=True)
    for name, text in (("run.sp", deck), ("cells.spice", cells), (".spiceinit", init)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)
    return counts


def run_plain(folder, minutes):
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        try:
            process = start(["ngspice", "-b", "run.sp"], folder, handle)
        except OSError as problem:
            handle.write(f"Error: {problem}\n")
            raise RunFailed(f"{folder}: {problem}") from None
        code = finish(process, minutes * 60)
        if code is None:
            handle.write(f"\nError: stopped after {minutes} minutes\n")
            raise RunFailed(f"{folder}: stopped after {minutes} minutes")
    if code != 0:
        raise RunFailed(f"{folder}: ngspice exited with {code}")
    return read_run(folder)


def run_groups(tasks, jobs, minutes):
    results = {}
    lock = threading.Lock()
    pending = list(tasks)

    def worker():
        while True:
            with lock:
                if not pending or HALT.is_set():
                    return
                group, seed, folder = pending.pop(0)
            try:
                outcome = run_plain(folder, minutes)
                said = f"rate_khz = {outcome['rate_khz']}"
            except RunFailed as problem:
                outcome = str(problem)
                said = f"failed: {problem}"
            except Exception as problem:
                outcome = f"{type(problem).__name__}: {problem}"
                said = f"failed: {outcome}"
            with lock:
                results[(group, seed)] = outcome
                print(f"{group} seed {seed}: {said}", flush=True)

    threads = [threading.Thread(target=worker) for _ in range(max(1, jobs))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return results


# document

def revision():
    found = pages.revision(ROOT, ["ip", "bench", "layout"])
    if found is None:
        return "an unknown commit"
    commit, changed = found
    return f"commit {commit}" + (" with local changes in ip/, bench/ or layout/" if changed else "")


def netlist_kind(cells):
    for line in cells.splitlines()[:5]:
        if line.lower().startswith(f"* {PIXEL},"):
            return "extracted" if "extracted" in line.lower() else "schematic"
    return "unknown"


def aim_sentence(summary):
    if "sigma_pct" not in summary:
        return "The pixel group gave no spread in this run, so the aim is not judged here."
    figure = summary["sigma_pct"]
    verdict = "meets" if figure <= AIM_PCT else "misses"
    partial = "" if summary["runs"] == summary["of"] else f" over {summary['runs']} of {summary['of']} seeds"
    return (f"The pixel group gives a sigma/mean of {figure:.2f}% for the 1 nA rate{partial}, so it "
            f"{verdict} the aim of {AIM_PCT}% or less.")


def paragraph(*sentences):
    # literals stay on one line
    text = re.sub(r"``.*?``", lambda match: match.group(0).replace(" ", "\0"), " ".join(sentences))
    lines = textwrap.wrap(text, width=100, break_on_hyphens=False, break_long_words=False)
    return [line.replace("\0", " ") for line in lines] + [""]


KINDS = {
    "extracted": "the pixel is its extracted netlist",
    "schematic": "the pixel is its schematic",
    "unknown": "the pixel's netlist could not be read",
}


def write_doc(samples, device_samples, state, names, results, counts):
    summaries = {name: summarize(results[name]) for name in names}
    failures = [(name, seed, outcome) for name in names for seed, outcome in sorted(results[name].items())
                if not isinstance(outcome, dict)]

    lines = ["Untrimmed spread", "================", ""]
    lines += paragraph(
        "Before trimming, the 1 nA rate of a pixel at mid code spreads with the mismatch of its devices.",
        "The pixel's own devices set the pixels of a row apart, while the bias and reference selector are",
        "shared by the whole row and move every pixel together. This page records the spread at the",
        "typical corner over fixed mismatch seeds, in total and for each group of devices.")
    lines += paragraph(
        f"The page is generated by ``{COMMAND}`` (scripts/spread.py), which is not part of CI, and this",
        f"copy by ``python3 scripts/spread.py {state.get('arguments', '')}``. The",
        f"netlists are those of {state.get('revision', 'an unknown commit')}, and",
        f"{KINDS[state.get('kind', 'unknown')]}.")

    lines += ["Runs", "----", ""]
    lines += paragraph(
        "The pixel_rate testbench measures the rate at 1 nA (rate_khz) and the ratio of the 6 nA rate to",
        "it (ratio_6n_1n) for one pixel at mid code, loaded as in the row. The total comes from signoff's",
        f"own mismatch run over seeds 1 to {samples}, with mismatch on every device::")
    lines += [f"   signoff sim {CONFIG} {BENCH} --corner {CORNER} --samples {samples}", ""]
    lines += paragraph(
        "Each group then runs the deck and cells of signoff's sample 1 in plain ngspice over the same",
        "seeds, with mm_ok=0 on every transistor and cap_cmim outside the group. The kit buffers and the",
        "testbench's row load carry no mismatch in the group runs.")
    if device_samples < samples:
        others = [name for name in names if name not in ("all", "pixel")]
        lines += paragraph(f"The groups {', '.join(others)} ran over seeds 1 to {device_samples} only, to",
                           "save run time.")
    lines += pages.simple_table(["Group", "Devices", "Mismatch on"],
                          [[name, str(counts.get(name, "every" if name == "all" else "none")), ABOUT[name]]
                           for name in names])
    lines += paragraph(
        "Note that in ngspice a device with mm_ok=0 draws no random number, so a seed gives the devices of",
        "a group other values in the group run than in the total. Each group's figures are a sample of its",
        "own spread, and the groups do not add up seed by seed.")
    check = state.get("check")
    if check:
        lines += paragraph(
            f"A plain run of sample 1 with nothing changed gave rate_khz = {check[0]} against {check[1]}",
            f"from signoff ({check[2]:.4f}%, within the {MATCH_PCT}% that the script requires), so the",
            "plain runs are the same simulation as signoff's.")
    if state.get("stopped"):
        lines += paragraph(f"The groups were not run, because {state['stopped'].replace(ROOT + os.sep, '')}.")

    lines += ["Results", "-------", ""]
    rows = []
    for name in names:
        summary = summaries[name]
        runs = f"{summary['runs']} of {summary['of']}" if summary["of"] else "not run"
        if "sigma_pct" in summary:
            rows.append([name, runs, f"{summary['mean']:.3f}", f"{summary['sigma_pct']:.2f}",
                         f"{summary['range_pct']:.2f}", f"{summary['ratio_sigma_pct']:.3f}"])
        else:
            rows.append([name, runs, "none", "none", "none", "none"])
    lines += pages.simple_table(["Group", "Runs", "Mean (kHz)", "Sigma/mean (%)", "Range/mean (%)",
                           "Ratio sigma/mean (%)"], rows)
    lines += paragraph(
        "Sigma is the sample standard deviation over the seeds, and the range is the largest rate less",
        "the smallest. The last column is the spread of ratio_6n_1n, through which a trim made at 6 nA",
        "carries over to 1 nA.")
    lines += paragraph(
        f"The aim for the untrimmed pixel spread without the bias is {AIM_PCT}% or less at tt, as one",
        "sigma (architecture, section Budgets). It is compared with the sigma/mean of rate_khz in the",
        "pixel group, which leaves the bias out.", aim_sentence(summaries.get("pixel", {})))
    if failures:
        lines += paragraph(f"{len(failures)} {'run' if len(failures) == 1 else 'runs'} failed and",
                           f"{'is' if len(failures) == 1 else 'are'} left out of the figures above:")
        for name, seed, outcome in failures:
            said = " ".join(str(outcome).replace(ROOT + os.sep, "").split())
            lines.append(f"- {name}, seed {seed}: {said[:200]}")
        lines += [""]

    lines += ["Samples", "-------", ""]
    lines += paragraph("The 1 nA rate of each run in kHz.")

    def cell(name, seed):
        outcome = results[name].get(seed)
        if outcome is None:
            return "not run"
        return f"{outcome['rate_khz']:.3f}" if isinstance(outcome, dict) else "failed"

    lines += pages.simple_table(["Seed"] + list(names), [[str(seed)] + [cell(name, seed) for name in names]
                                                   for seed in range(1, samples + 1)])
    os.makedirs(os.path.dirname(os.path.join(ROOT, DOC)), exist_ok=True)
    with open(os.path.join(ROOT, DOC), "w") as handle:
        handle.write("\n".join(lines).rstrip("\n") + "\n")


# main

def same_deck(source, other, seed):
    # every sample of signoff's run must differ from sample 1 in its seed alone
    with open(os.path.join(source, "run.sp")) as handle:
        deck = set_seed(handle.read(), seed)
    if not os.path.exists(os.path.join(other, "run.sp")):
        return
    with open(os.path.join(other, "run.sp")) as handle:
        if handle.read() != deck:
            raise RunFailed(f"signoff's deck of sample {seed} differs from sample 1 in more than its seed")
    with open(os.path.join(source, "cells.spice")) as first, open(os.path.join(other, "cells.spice")) as handle:
        if handle.read() != first.read():
            raise RunFailed(f"signoff's cells of sample {seed} differ from those of sample 1")


def interrupt(number, frame):
    raise KeyboardInterrupt


def main():
    # a terminate from make or the shell stops the runs as an interrupt does, and an interrupt
    # is taken even where the shell started the script with it ignored
    before = {number: signal.signal(number, interrupt) for number in (signal.SIGTERM, signal.SIGINT)}
    try:
        return record()
    except KeyboardInterrupt:
        stop_all()
        print("spread: interrupted, runs stopped", file=sys.stderr)
        return 130
    finally:
        for number, handler in before.items():
            signal.signal(number, handler)


def record():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=32, help="mismatch seeds 1 to N")
    parser.add_argument("--jobs", type=int, default=4, help="ngspice processes at once")
    parser.add_argument("--minutes", type=int, default=20, help="limit on one plain run")
    parser.add_argument("--device-samples", type=int, help="seeds 1 to N for the groups other than pixel")
    args = parser.parse_args()
    if args.device_samples is None:
        args.device_samples = args.samples
    if args.samples < 2 or args.jobs < 1 or args.minutes < 1 or not 2 <= args.device_samples <= args.samples:
        parser.error("--samples must be 2 or more, --device-samples from 2 to --samples, "
                     "--jobs and --minutes 1 or more")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("spread: PDK_ROOT is not set", file=sys.stderr)
        return 1

    work = os.path.join(ROOT, WORK)
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    names = ["all"] + list(GROUPS)
    results = {name: {} for name in names}
    state = {"revision": revision(), "arguments": " ".join(sys.argv[1:])}
    counts = {}

    # total, every device with mismatch
    out = os.path.join(WORK, "all")
    print(f"spread: signoff sim, {args.samples} samples into {out}", flush=True)
    code = run_signoff(args.samples, args.jobs, out)
    print(f"spread: signoff sim exited with {code}", flush=True)
    for seed in range(1, args.samples + 1):
        try:
            results["all"][seed] = read_run(os.path.join(ROOT, sample_folder(out, seed)))
            print(f"all seed {seed}: rate_khz = {results['all'][seed]['rate_khz']}", flush=True)
        except RunFailed as problem:
            results["all"][seed] = str(problem)
            print(f"all seed {seed}: failed: {problem}", flush=True)

    # plain runs from sample 1
    source = os.path.join(ROOT, sample_folder(out, 1))
    init = spiceinit(pdk_root)
    try:
        with open(os.path.join(source, "cells.spice")) as handle:
            state["kind"] = netlist_kind(handle.read())
        first = results["all"][1]
        if not isinstance(first, dict):
            raise RunFailed(f"signoff gave no sample 1 ({first})")
        for seed in range(2, args.samples + 1):
            same_deck(source, os.path.join(ROOT, sample_folder(out, seed)), seed)

        folder = os.path.join(work, "reproduce", "seed_1")
        prepare(source, folder, 1, None, init)
        print("spread: plain run of sample 1", flush=True)
        plain = run_plain(folder, args.minutes)["rate_khz"]
        difference = check_reproduction(plain, first["rate_khz"])
        state["check"] = (plain, first["rate_khz"], difference)
    except (OSError, ValueError, RunFailed) as problem:
        state["stopped"] = str(problem)
        write_doc(args.samples, args.device_samples, state, names, results, counts)
        print(f"spread: {problem}", file=sys.stderr)
        return 1

    # groups
    tasks = []
    for group, keep in GROUPS.items():
        seeds = args.samples if group == "pixel" else args.device_samples
        for seed in range(1, seeds + 1):
            folder = os.path.join(work, group, f"seed_{seed}")
            found = prepare(source, folder, seed, keep, init)
            counts[group] = sum(number for part_name, number in found.items() if part_name in keep)
            tasks.append((group, seed, folder))
    for (group, seed), outcome in run_groups(tasks, args.jobs, args.minutes).items():
        results[group][seed] = outcome

    write_doc(args.samples, args.device_samples, state, names, results, counts)
    failed = sum(not isinstance(outcome, dict) for name in names for outcome in results[name].values())
    for name in names:
        summary = summarize(results[name])
        if "sigma_pct" in summary:
            print(f"{name}: {summary['runs']} of {summary['of']} runs, mean {summary['mean']:.3f} kHz, "
                  f"sigma/mean {summary['sigma_pct']:.2f}%, range/mean {summary['range_pct']:.2f}%, "
                  f"ratio sigma/mean {summary['ratio_sigma_pct']:.3f}%")
        else:
            print(f"{name}: {summary['runs']} of {summary['of']} runs, no spread")
    print(f"spread: {failed} runs failed; written to {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
