#!/usr/bin/env python3
"""Plots of the datasheet, drawn from the run folders of one `signoff run signoff/macula.toml`."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "model"))
from columns import read_rows
from linfit import fit_line, read_points
from row_statistics import read_results, spread_pct

ROWS = 200

CORNERS = ["tt_1v20_27c", "ss_1v08_0c", "ff_1v32_70c"]
COLOURS = {"tt_1v20_27c": "tab:blue", "ss_1v08_0c": "tab:orange", "ff_1v32_70c": "tab:red"}
SIZE = (5.5, 3.6)


def run_file(spec, bench, corner, name):
    path = spec / bench / corner / name
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    return path


def rate_against_current(spec, out):
    figure, (rate_axis, error_axis) = plt.subplots(2, 1, figsize=(5.5, 5.2), sharex=True)
    for corner in CORNERS:
        points = sorted(read_points(run_file(spec, "pixel_lin", corner, "lin.dat")))
        slope, offset = fit_line(points)
        currents = [current for current, _ in points]
        rates = [rate for _, rate in points]
        errors = [100 * (rate - (slope * current + offset)) / (slope * current + offset) for current, rate in points]
        rate_axis.loglog([c * 1e9 for c in currents], [r / 1e3 for r in rates], "o-", color=COLOURS[corner], label=corner)
        error_axis.semilogx([c * 1e9 for c in currents], errors, "o-", color=COLOURS[corner])
    rate_axis.set_ylabel("rate (kHz)")
    rate_axis.legend(fontsize=8)
    rate_axis.grid(True, which="both", alpha=0.3)
    error_axis.axhline(5, color="grey", linestyle="--", linewidth=0.8)
    error_axis.axhline(-5, color="grey", linestyle="--", linewidth=0.8)
    error_axis.set_xlabel("photocurrent (nA)")
    error_axis.set_ylabel("from the fit (%)")
    error_axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def trim_transfer(spec, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = [values for _, values in read_rows(run_file(spec, "trim", corner, "trim.dat"), 2)]
        codes = [int(code) for code, _ in rows]
        if codes != list(range(32)):
            raise ValueError(f"trim.dat at {corner} does not hold codes 0 to 31 in order")
        mid = rows[16][1]
        axis.plot(codes, [current / mid for _, current in rows], ".-", color=COLOURS[corner], label=corner)
    axis.plot(range(32), [(28 + code) / 44 for code in range(32)], color="grey", linewidth=0.8, label="(28 + code) / 44")
    axis.set_xlabel("trim code")
    axis.set_ylabel("membrane current / code 16")
    axis.legend(fontsize=8)
    axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def mismatch_histograms(spec, out):
    figure, axes = plt.subplots(1, 3, figsize=(8.5, 3.0), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        with open(run_file(spec, "model", f"{corner}_sample_1", "rows.log")) as handle:
            results = read_results(handle.read().splitlines(), ROWS)
        trimmed = [spread_pct(entry["trimmed"]) for entry in results]
        untrimmed = [spread_pct(entry["mid"]) for entry in results]
        top = max(trimmed + untrimmed)
        bins = [top * index / 30 for index in range(31)]
        axis.hist(untrimmed, bins=bins, color="tab:grey", alpha=0.6, label="mid code")
        axis.hist(trimmed, bins=bins, color=COLOURS[corner], alpha=0.8, label="trimmed")
        axis.axvline(1.5, color="black", linestyle="--", linewidth=0.8)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("rate mismatch at 1 nA (%)")
    axes[0].set_ylabel(f"rows of {ROWS}")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def calibration_start(spec, out):
    rows = [values for _, values in read_rows(run_file(spec, "whole", "tt_1v20_27c", "whole.dat"), 14)]
    names = ["rst_n", "req_n0", "req_n1", "sel0", "sel1", "trim0_4", "trim0_3"]
    time_us = [row[0] * 1e6 for row in rows]
    supply = max(row[1] for row in rows)
    figure, axes = plt.subplots(len(names), 1, figsize=(6.5, 5.0), sharex=True)
    for index, (axis, name) in enumerate(zip(axes, names)):
        axis.plot(time_us, [row[2 * index + 1] for row in rows], linewidth=0.8)
        axis.set_ylabel(name, rotation=0, ha="right", fontsize=8)
        axis.set_ylim(-0.1 * supply, 1.1 * supply)
        axis.set_yticks([])
    axes[-1].set_xlabel("time (us)")
    figure.tight_layout(h_pad=0.2)
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the configuration's run folder, such as build/signoff/macula")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    arguments = parser.parse_args()
    spec = arguments.run / "spec"
    plots = {
        "datasheet_rate.png": rate_against_current,
        "datasheet_trim.png": trim_transfer,
        "datasheet_mismatch.png": mismatch_histograms,
        "datasheet_calibration.png": calibration_start,
    }
    for name, draw in plots.items():
        try:
            draw(spec, arguments.out / name)
        except (OSError, ValueError) as problem:
            print(f"datasheet_plots: {name}: {problem}", file=sys.stderr)
            return 1
        print(f"{arguments.out / name} written")
    return 0


if __name__ == "__main__":
    sys.exit(main())
