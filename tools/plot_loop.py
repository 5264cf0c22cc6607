#!/usr/bin/env python3
# ============================================================================
# plot_loop.py                lock transient plot from a loop run
# ============================================================================
"""Plots codes and output phase error per logic cycle, model beside transistors.

Usage: plot_loop.py RUN VDD PNG TITLE

RUN is the loop bench's run folder, or any file in it (loop_waves.txt).
"""
import sys
from pathlib import Path

import numpy as np

from galdutylock import loop_bench, measure

CYCLE_COLUMNS = ("cycle", "start_ns", "fall", "rise", "replica_error_ps", "port_error_ps",
                 "model_fall", "model_rise", "model_error_ps", "compared")


def read_cycles(path):
    """Columns of the loop bench's loop_cycles.txt, keyed as its header names them."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} was not written")
    lines = path.read_text().splitlines()
    if not lines or lines[0].lstrip("# ").split() != list(CYCLE_COLUMNS):
        raise measure.MeasureError(f"{path}: header is not {' '.join(CYCLE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(CYCLE_COLUMNS):
            raise measure.MeasureError(f"{path}:{number}: {len(fields)} fields, "
                                       f"{len(CYCLE_COLUMNS)} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: fewer than two cycles")
    data = np.asarray(rows)
    if not np.all(np.isfinite(data)) or not np.array_equal(data[:, 0], np.arange(len(rows))):
        raise measure.MeasureError(f"{path}: cycles are not numbered 0, 1, 2 or a value is not finite")
    return {name: data[:, index] for index, name in enumerate(CYCLE_COLUMNS)}


def run_folder(argument):
    path = Path(argument)
    return path if path.is_dir() else path.parent


def main(argv):
    if len(argv) != 5:
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = run_folder(argv[1])
    vdd = float(argv[2])
    try:
        cycles = read_cycles(folder / "loop_cycles.txt")
        waves = loop_bench.read_table(folder / "loop_waves.txt", ["clk_in", "clk_out", "lock", "power"])
    except measure.MeasureError as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1

    cycle = cycles["cycle"]
    compared = cycle[cycles["compared"] > 0]
    figure, (codes, error, lock) = plt.subplots(3, 1, figsize=(7, 6),
                                                gridspec_kw={"height_ratios": [3, 3, 1]})

    # codes per logic cycle
    codes.step(cycle, cycles["rise"], where="post", color="C0", label="rise, transistors")
    codes.step(cycle, cycles["model_rise"], where="post", color="C0", linestyle=":",
               label="rise, model")
    codes.step(cycle, cycles["fall"], where="post", color="C1", label="fall, transistors")
    codes.step(cycle, cycles["model_fall"], where="post", color="C1", linestyle=":",
               label="fall, model")
    codes.set_ylabel("code")
    codes.legend(fontsize=7, ncol=2)

    # phase error per logic cycle
    error.axvspan(compared[0] - 0.5, compared[-1] + 0.5, color="0.92")
    error.plot(cycle, cycles["replica_error_ps"], "o-", markersize=4, label="transistors (q_rep)")
    error.plot(cycle, cycles["model_error_ps"], "s--", markersize=4, label="model")
    error.axhline(0, color="0.5", linewidth=0.5)
    error.set_ylabel("phase error (ps)")
    error.set_xlabel("logic cycle from the preset-tracking start (shaded: compared)")
    error.legend(fontsize=7)

    # lock flag of the transistor run
    lock.plot(waves["time"] * 1e9, waves["lock"] / vdd)
    lock.set_ylabel("lock")
    lock.set_xlabel("time (ns)")

    codes.set_title(argv[4], fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[3], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
