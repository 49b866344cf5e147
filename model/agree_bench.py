#!/usr/bin/env python3
"""The model_agree bench: the model pixel, characterised at the corner, against the extracted pixel on
the 1 nA rate at codes 0, 16 and 31."""
import os
import subprocess
import sys

import model_bench
import pixel_deck
import pixel_params
import row_statistics

TESTBENCH = os.path.join(pixel_deck.ROOT, "build", "model", "macula_pixel_tb.vvp")
CODES = (0, 16, 31)
LIGHT = 1e-9


def spice_period(folder, header, netlist, code):
    place = model_bench.simulate(os.path.join(folder, f"rate{code}"), header, netlist, 1, "firing", code=code,
                                 current=LIGHT)
    times, kick, _ = pixel_params.read_trace(os.path.join(place, "fire.dat"), 2)
    rises = pixel_params.crossings(times, kick, float(os.environ["SIGNOFF_VDD"]) / 2)
    if len(rises) < 3:
        raise ValueError(f"{place}: {len(rises)} spikes, 3 needed")
    return rises[2] - rises[1]


def model_periods(folder, pixel):
    # a settled pixel never uses its settling charge, so the file carries 1 fC there
    pixel = dict(pixel, q_pd_fc=1.0, i_pd_start_na=LIGHT * 1e9 + pixel["i_dark_na"],
                 t_fire_ns=row_statistics.fire_part(pixel["t_fire_k"], pixel["i_fire_na"]))
    values = [pixel[name] for name in row_statistics.ORDER] + pixel["gain"]
    with open(os.path.join(folder, "pixel.txt"), "w") as table:
        table.write(" ".join(f"{value:.9g}" for value in values) + "\n")
    returned, text = model_bench.run(["vvp", "-n", TESTBENCH, "+pixel=pixel.txt", f"+photo={LIGHT * 1e9:g}"],
                                     folder, "model.log", 600)
    if returned:
        raise RuntimeError(f"{folder}/model.log: exit code {returned}")
    periods = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "code" and fields[2] == "period_ns":
            periods[int(fields[1])] = float(fields[3]) * 1e-9
    if sorted(periods) != sorted(CODES):
        raise ValueError(f"{folder}/model.log: periods for codes {sorted(periods)}")
    return periods


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.exists(TESTBENCH):
        print(f"model_agree: {TESTBENCH} is missing, run make model", file=sys.stderr)
        return 1
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        pixel = model_bench.characterise(os.path.join(folder, "pixel"), header, netlist, 1, False, vdd)
        model_bench.extras(os.path.join(folder, "pixel"), header, netlist, 1, vdd, pixel)
        model = model_periods(folder, pixel)
        spice = {code: spice_period(folder, header, netlist, code) for code in CODES}
    except (RuntimeError, ValueError, OSError, subprocess.TimeoutExpired) as problem:
        print(f"model_agree: {problem}", file=sys.stderr)
        return 1
    worst = 0.0
    for code in CODES:
        error = 100 * abs(spice[code] / model[code] - 1)
        worst = max(worst, error)
        print(f"rate_{code}_khz = {1e-3 / spice[code]:.5f}")
        print(f"model_rate_{code}_khz = {1e-3 / model[code]:.5f}")
    print(f"q_code_fc = {pixel['q_code_fc']:.5g}")
    print(f"t_fire_k = {pixel['t_fire_k']:.5g}")
    print(f"error_pct = {worst:.4f}")
    return 0


def timed_main():
    # the CPU time of the simulations this run started, for the report after signoff
    try:
        return main()
    finally:
        print(f"Total command time (seconds) = {model_bench.cpu_seconds():.3f}")


if __name__ == "__main__":
    sys.exit(timed_main())
