#!/usr/bin/env python3
"""Link waveform plot"""

import argparse
import json
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_wave(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {name: data[:, index] for index, name in enumerate(names)}


def read_run(wave_path, stimulus_path):
    """A bench's waveform, its time in us, and the sent half-symbols with their length."""
    wave = read_wave(wave_path)
    with open(stimulus_path) as handle:
        stimulus = json.load(handle)
    return wave, wave["time"] * 1e6, np.array(stimulus["levels"]), stimulus["half_symbol_s"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("stimulus")
    parser.add_argument("out")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    wave, time_us, levels, half = read_run(args.wave, args.stimulus)

    # draw the rail and the decoded stream
    figure, (rail, data) = plt.subplots(2, 1, figsize=(7, 4.2), dpi=90)
    rail.plot(time_us, wave["v(vccd)"], linewidth=0.4, color="tab:blue")
    rail.set_ylabel("rail (V)")
    rail.set_xlim(0, time_us[-1])
    rail.axvspan(2.0, 14.7, color="0.9", zorder=0)
    rail.set_title(args.title, fontsize=9)

    # overlay the sent half-symbols on a 1 us window
    window = (time_us >= 6.0) & (time_us <= 7.0)
    data.plot(time_us[window], wave["v(rx_data)"][window], color="tab:red", linewidth=0.8, label="rx_data")
    edges = np.arange(len(levels) + 1) * half * 1e6
    sent = np.where(levels > 0, 1.0, 0.0)
    vccd = np.interp(edges[:-1], time_us, wave["v(vccd)"])
    data.step(edges[:-1], sent * vccd, where="post", color="0.4", linewidth=0.8, label="sent")
    data.set_xlim(6.0, 7.0)
    data.set_xlabel("time (us)")
    data.set_ylabel("V")
    data.legend(loc="upper right", fontsize=7)

    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_link: wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
