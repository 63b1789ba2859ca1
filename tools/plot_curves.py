#!/usr/bin/env python3
"""Datasheet curves of error rate against step and droop"""

import argparse
import csv
import json
import sys
from dataclasses import replace
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from kea_rail import model, stimulus  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
STEPS_MV = np.arange(20.0, 150.5, 0.5)
DROOPS_V = np.arange(0.0, 1.001, 0.01)
DROOP_STEPS_MV = (75.0, 150.0)
FLOOR = 1e-15


def read_offset(path):
    # Three-sigma offset of the mismatch run, the larger side about the mean
    with open(path) as handle:
        rows = [row for row in csv.DictReader(handle) if row["row"] == "offset_mv"]
    if len(rows) != 2:
        raise SystemExit(f"plot_curves: {path} holds {len(rows)} offset_mv values, two expected")
    return max(abs(float(row["value"])) for row in rows) * 1e-3


def rate(step_v, conditions, parameters):
    return max(model.error_rate(step_v, conditions, parameters), FLOOR)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True, type=Path, help="folder with CORNER/model.json")
    parser.add_argument("--offset", required=True, type=Path, help="values.csv of the mismatch run")
    parser.add_argument("--out", required=True, type=Path, help="folder for the plots and the table")
    parser.add_argument("--label", required=True, help="the run, for titles and the table")
    args = parser.parse_args()

    levels = tuple(stimulus.manchester(stimulus.prbs7(stimulus.BIT_COUNT)))
    offset_rail = read_offset(args.offset)
    print(f"plot_curves: three-sigma offset {offset_rail * 1e3:.2f} mV at the rail", file=sys.stderr)

    # Load each corner's parameters and transistor runs
    corners = {}
    for corner in CORNERS:
        record = json.loads((args.runs / corner / "model.json").read_text())
        measured = model.from_record(record["parameters"])
        spread = replace(measured, offset_v=offset_rail * measured.ls_gain)
        die = model.nominal(measured)  # the transistor runs' die: no offset, silent devices
        conditions = model.Conditions(levels, record["first_half"], record["count"])
        corners[corner] = (record, die, spread, conditions)

    # The counted window, the same at every corner
    windows = {(record["first_half"], record["count"]) for record, *_ in corners.values()}
    if len(windows) != 1:
        raise SystemExit(f"plot_curves: the corners count different windows: {sorted(windows)}")
    first, count = windows.pop()
    half_us = stimulus.HALF_SYMBOL_S * 1e6
    window = (f"half-symbols {first} to {first + count - 1} "
              f"({first * half_us:.1f} to {(first + count) * half_us:.1f} us)")

    # Error rate against step at the link's droop
    rows = []
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for corner, (record, die, spread, conditions) in corners.items():
        with_spread = [rate(step * 1e-3, conditions, spread) for step in STEPS_MV]
        silent = [rate(step * 1e-3, conditions, die) for step in STEPS_MV]
        axis.semilogy(STEPS_MV, with_spread, color=COLOURS[corner], label=f"model {corner}, 3-sigma offset and noise")
        axis.semilogy(STEPS_MV, silent, color=COLOURS[corner], linestyle=":", linewidth=1,
                      label=f"model {corner}, nominal die, no noise")
        points = [(run["step_mv"], max(run["errors"] / run["count"], FLOOR)) for run in record["runs"]]
        axis.plot(*zip(*points), linestyle="none", marker="o", markersize=4, color=COLOURS[corner],
                  markerfacecolor="none", label=f"transistors {corner}, extracted blocks")
        rows += [("step", corner, step, 220.0, a, b) for step, a, b in zip(STEPS_MV, with_spread, silent)]
    axis.set_ylim(FLOOR / 2, 2)
    axis.set_xlabel("rail step (mV)")
    axis.set_ylabel("half-symbol error rate")
    axis.set_title(f"error rate against step, 0.22 V droop, {window}\n{args.label}", fontsize=8)
    axis.text(21, FLOOR, "points at the floor had no error", fontsize=6, va="bottom")
    axis.legend(fontsize=5.5, loc="upper right")
    axis.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out / "error_vs_step.png")

    # Error rate against droop depth over the same 10 us
    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    for corner, (record, die, spread, conditions) in corners.items():
        for step, style in zip(DROOP_STEPS_MV, ("--", "-")):
            curve = []
            for depth in DROOPS_V:
                drooped = replace(conditions, droop_slope_v_s=-depth / 10e-6)
                curve.append(rate(step * 1e-3, drooped, spread))
            axis.semilogy(DROOPS_V, curve, color=COLOURS[corner], linestyle=style,
                          label=f"model {corner}, {step:.0f} mV step")
            rows += [("droop", corner, step, depth * 1e3, value, "") for depth, value in zip(DROOPS_V, curve)]
        points = [(0.22, max(run["errors"] / run["count"], FLOOR)) for run in record["runs"]
                  if run["step_mv"] in DROOP_STEPS_MV]
        axis.plot(*zip(*points), linestyle="none", marker="o", markersize=4, color=COLOURS[corner],
                  markerfacecolor="none", label=f"transistors {corner}, 75 and 150 mV")
    # Mark where the model runs past the transistor runs
    axis.axvspan(0.22, DROOPS_V[-1], color="0.93", zorder=0)
    axis.text(0.24, 1e-6, "past 0.22 V: model only,\nwith no headroom term", fontsize=6)
    axis.set_ylim(FLOOR / 2, 2)
    axis.set_xlabel("droop over 10 us (V)")
    axis.set_ylabel("half-symbol error rate")
    axis.set_title(f"error rate against droop, 3-sigma offset and noise, {window}\n{args.label}", fontsize=8)
    axis.legend(fontsize=5.5, loc="lower right")
    axis.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.out / "error_vs_droop.png")

    # Write the table of the curves
    table = args.out / "error_curves.csv"
    with open(table, "w", newline="") as handle:
        handle.write(f"# Generated by tools/plot_curves.py from {args.label}; model figures\n")
        writer = csv.writer(handle)
        writer.writerow(("sweep", "corner", "step_mv", "droop_mv", "rate_offset_noise", "rate_nominal_die"))
        for row in rows:
            writer.writerow([f"{value:.4g}" if isinstance(value, float) else value for value in row])
    print(f"plot_curves: wrote error_vs_step.png, error_vs_droop.png and {table.name} in {args.out}",
          file=sys.stderr)


if __name__ == "__main__":
    main()
