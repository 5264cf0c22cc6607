#!/usr/bin/env python3
# ============================================================================
# plot_loop.py                lock transient plot from a loop run
# ============================================================================
"""Plots per-cycle duty and phase offset of a loop bench's waveform table.

Usage: plot_loop.py TABLE VDD PNG TITLE
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from galdutylock import loop_figures, measure


def cycles(time, wave, vdd):
    level = vdd / 2
    reference = measure.crossings(time, wave["clk_in"], level, +1)
    rising = measure.crossings(time, wave["clk_out"], level, +1)
    falling = measure.crossings(time, wave["clk_out"], level, -1)
    period = np.median(np.diff(reference))
    start, duty, offset = [], [], []
    for first, second in zip(rising[:-1], rising[1:]):
        fall = falling[(falling > first) & (falling < second)]
        nearest = reference[np.argmin(np.abs(reference - first))]
        # a period dropped at the switch-over is not a duty sample
        whole = second - first < 1.5 * period
        if whole and len(fall) == 1 and abs(first - nearest) < period / 2:
            start.append(first)
            duty.append(100 * (fall[0] - first) / (second - first))
            offset.append(first - nearest)
    return np.asarray(start), np.asarray(duty), np.asarray(offset)


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    time, wave = loop_figures.read_table(argv[1])
    vdd = float(argv[2])
    start, duty, offset = cycles(time, wave, vdd)
    figure, (top, middle, bottom) = plt.subplots(3, 1, sharex=True, figsize=(7, 5.5))
    top.plot(start * 1e9, duty, ".", markersize=3)
    top.axhspan(48.5, 51.5, color="0.9")
    top.set_ylabel("CLK_OUT duty (%)")
    middle.plot(start * 1e9, offset * 1e12, ".", markersize=3)
    middle.axhspan(-5, 5, color="0.9")
    middle.set_ylabel("rising-edge offset (ps)")
    bottom.plot(time * 1e9, wave["lock"] / vdd)
    bottom.set_ylabel("lock")
    bottom.set_xlabel("time (ns)")
    top.set_title(argv[4], fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[3], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
