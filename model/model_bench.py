#!/usr/bin/env python3
"""The model bench: characterises pixels at the corner, draws 200 rows from them and calibrates each
row through the real macula_cal."""
import os
import resource
import subprocess
import sys
import time

import pixel_deck
import pixel_params
import row_statistics

ROOT = pixel_deck.ROOT
TESTBENCH = os.path.join(ROOT, "build", "model", "macula_row_tb.vvp")
TARGET = 183
ROWS = 200
INSTANCES = 16
ROW_SEED = 20260


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(command, folder, log_name, limit_s):
    before = cpu_seconds()
    with open(os.path.join(folder, log_name), "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=limit_s)
    spent = cpu_seconds() - before
    print(f"cpu {os.path.basename(folder)}/{log_name}: {spent:.1f} s", flush=True)
    with open(os.path.join(folder, log_name)) as log:
        text = log.read()
    return done.returncode, text


def spice_failure(text):
    # A transient fallback or any error makes the records worthless.
    for line in text.splitlines():
        words = line.strip()
        if words.startswith(("Error", "ERROR", "error:")) or "Timestep too small" in words \
                or "Transient op started" in words or "interrupted due to error" in words:
            return words[:160]
    return None


def seeded(folder, header, seed):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "header.spice")
    with open(path, "w") as copy:
        copy.write(pixel_deck.seeded_header(header, seed))
    return path


def simulate(folder, header, netlist, seed, part, **options):
    """Runs one deck. An operating point that converges only through the transient fallback voids the
    run, and the deck runs again from another starting guess of pd, at most three times."""
    header = seeded(folder, header, seed)
    for attempt in range(len(pixel_deck.PD_GUESSES)):
        text = pixel_deck.deck(header, netlist, part, attempt=attempt, **options)
        with open(os.path.join(folder, f"{part}.sp"), "w") as deck:
            deck.write(text)
        returned, log = run(["ngspice", "-b", f"{part}.sp"], folder, f"{part}.log", 1800)
        problem = spice_failure(log) or (f"exit code {returned}" if returned else None)
        if not problem:
            return folder
        print(f"{folder}/{part}.log: {problem}, attempt {attempt + 1}", flush=True)
    raise RuntimeError(f"{folder}/{part}.log: {problem} in every attempt")


def characterise(folder, header, netlist, seed, settle, vdd):
    points = simulate(os.path.join(folder, "points"), header, netlist, seed, "points", settle=settle)
    firing = simulate(os.path.join(folder, "firing"), header, netlist, seed, "firing")
    return pixel_params.instance(points, firing, vdd, settle)


# instance 0 fires again at another code and at a lower current, for the charge's change with the
# code and the dead time's change with the ramp
EXTRA = ((0, 6e-9), (16, 1.5e-9))


def extras(folder, header, netlist, seed, vdd, found):
    points = [(found["i_fire_na"], found["t_dead_ns"])]
    charges = {}
    for code, current in EXTRA:
        place = simulate(os.path.join(folder, f"firing_{code}_{current * 1e9:g}n"), header, netlist, seed,
                         "firing", code=code, current=current)
        vthr, period, dead = pixel_params.firing_only(place, vdd)
        if abs(vthr - found["vthr_mv"]) > 1.0:
            raise RuntimeError(f"{place}: threshold {vthr:.2f} mV against {found['vthr_mv']:.2f} mV of the main run")
        membrane = found["gain"][code] * (current * 1e9 + found["i_dark_na"]) - found["i_leak_na"]
        points.append((membrane, dead))
        charges[code] = 1e-3 * membrane * (period - dead)
    found["q_code_fc"] = (found["q_fc"] - charges[0]) / 16
    found["t_fire_k"] = pixel_params.rate_law(points)
    return found


def instances(folder, count):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    sample = int(os.environ.get("SIGNOFF_SEED") or 1)
    # Each instance draws its own mismatch from a seed of its own, fixed by the sample's.
    seeds = [INSTANCES * (sample - 1) + index + 1 for index in range(count)]
    found = [characterise(os.path.join(folder, f"pixel{index}"), header, netlist, seed, index == 0, vdd)
             for index, seed in enumerate(seeds)]
    extras(os.path.join(folder, "pixel0"), header, netlist, seeds[0], vdd, found[0])
    return found


def print_instances(found):
    for name in ("q_fc", "t_dead_ns", "period_ns", "i_dark_na", "i_leak_na", "i_ref_na", "vthr_mv"):
        mean, sigma = row_statistics.mean_sigma(instance[name] for instance in found)
        print(f"{name} = {mean:.5g}")
        print(f"{name}_sigma = {sigma:.4g}")
    gains, _ = row_statistics.mean_sigma(instance["gain"][16] for instance in found)
    print(f"gain_16 = {gains:.5g}")
    settled = found[0]
    for name in ("settle_us", "settle_tau_us", "settle_half_us", "q_pd_fc", "i_pd_start_na", "q_code_fc",
                 "t_fire_k"):
        print(f"{name} = {settled[name]:.5g}")
    model_settle = settled["settle_half_us"] + settled["settle_tau_us"] * pixel_params.math.log(
        1 / pixel_params.BAND - 1)
    print(f"model_settle_us = {model_settle:.5g}")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.exists(TESTBENCH):
        print(f"model: {TESTBENCH} is missing, run make model", file=sys.stderr)
        return 1
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)
    count = INSTANCES if sample else 1
    try:
        found = instances(folder, count)
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    print_instances(found)

    spreads = row_statistics.summary(found)
    rows = row_statistics.draw_rows(spreads, ROWS, ROW_SEED + sample)
    with open(os.path.join(folder, "pixels.txt"), "w") as table:
        for row, pixels in enumerate(rows):
            for index, pixel in enumerate(pixels):
                table.write(row_statistics.pixel_line(row, index, pixel) + "\n")

    start = time.time()
    code, text = run(["vvp", "-n", TESTBENCH, "+pixels=pixels.txt", f"+target={TARGET}"], folder, "rows.log", 1800)
    if code:
        print(f"model: the row testbench failed, see {folder}/rows.log", file=sys.stderr)
        return 1
    try:
        results = row_statistics.read_results(text.splitlines(), ROWS)
        figures = row_statistics.figures(results, TARGET)
    except ValueError as problem:
        print(f"model: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


def timed_main():
    # the CPU time of the simulations this run started, for the report after signoff
    try:
        return main()
    finally:
        print(f"Total command time (seconds) = {cpu_seconds():.3f}")


if __name__ == "__main__":
    sys.exit(timed_main())
