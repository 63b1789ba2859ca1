#!/usr/bin/env python3
"""Wake-up plot"""

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from plot_link import read_run


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("stimulus")
    parser.add_argument("out")
    parser.add_argument("--first-bit-us", type=float, required=True, help="enable to first valid bit")
    parser.add_argument("--title", required=True)
    args = parser.parse_args()

    wave, time_us, levels, half = read_run(args.wave, args.stimulus)
    vccd = wave["v(vccd)"]

    # Find enable and the first valid bit
    enable_at = time_us[np.argmax(wave["v(enable)"] > vccd / 2)]
    valid_at = enable_at + args.first_bit_us

    # Draw the rail, the controls and the decoded stream
    figure, (rail, logic) = plt.subplots(2, 1, figsize=(7, 4.6), dpi=90, sharex=True)
    rail.plot(time_us, vccd, linewidth=0.4, color="tab:blue")
    rail.set_ylabel("rail (V)")
    rail.set_title(args.title, fontsize=9)
    edges = np.arange(len(levels)) * half * 1e6
    sent = np.where(levels > 0, 1.0, 0.0) * np.interp(edges, time_us, vccd)
    logic.step(edges, sent + 4.2, where="post", color="0.4", linewidth=0.7, label="sent")
    logic.plot(time_us, wave["v(rx_data)"] + 2.1, color="tab:red", linewidth=0.7, label="rx_data")
    logic.plot(time_us, wave["v(ready)"], color="tab:green", linewidth=0.8, label="ready")
    logic.plot(time_us, wave["v(enable)"], color="tab:purple", linewidth=0.8, linestyle="--", label="enable")
    for axis in (rail, logic):
        axis.axvline(valid_at, color="0.5", linewidth=0.6)
    logic.text(valid_at + 0.03, 6.1, f"first valid bit, {args.first_bit_us:.2f} us after enable", fontsize=7)
    logic.set_yticks([])
    logic.set_xlim(0, time_us[-1])
    logic.set_xlabel("time (us)")
    logic.legend(loc="upper center", bbox_to_anchor=(0.5, -0.3), ncol=4, fontsize=7, frameon=False)

    figure.tight_layout()
    figure.savefig(args.out)
    print(f"plot_wake: wrote {args.out}", file=sys.stderr)


if __name__ == "__main__":
    main()
