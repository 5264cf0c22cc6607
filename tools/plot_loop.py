#!/usr/bin/env python3
# ============================================================================
# plot_loop.py                lock transient plot from a loop run
# ============================================================================
"""Plots codes and output phase error per logic cycle, model beside transistors.

Usage: plot_loop.py RUN VDD PNG TITLE
       plot_loop.py --signoff SIGNOFF_RUN FOLDER LABEL

RUN is the loop bench's run folder, or any file in it (loop_waves.txt).
With --signoff, SIGNOFF_RUN is a sign-off run folder (build/signoff/dcc),
and FOLDER receives lock_transient_CORNER.png for tt, ss and ff from
spec/loop/CORNER, each at the supply that the corner's header sets. LABEL
names the run in each title.
"""
import re
import sys
from pathlib import Path

import numpy as np

from benches import loop_bench
from galdutylock import measure

CORNERS = ("tt", "ss", "ff")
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


def header_vdd(folder):
    """Supply of the corner, from the .param vdd line of the bench's header."""
    path = Path(folder) / "header.spice"
    if not path.is_file():
        raise measure.MeasureError(f"{path} was not written")
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: {len(found)} .param vdd lines, one expected")
    try:
        vdd = float(found[0])
    except ValueError:
        raise measure.MeasureError(f"{path}: vdd {found[0]} is not a number") from None
    if not 0 < vdd < 2:
        raise measure.MeasureError(f"{path}: vdd {vdd} V is out of range")
    return vdd


def lock_cycle(cycles, waves, vdd):
    """Logic cycle, fractional, at which the transistor run's lock flag rises,
    or None where it never rises within the cycles."""
    rising = measure.crossings(waves["time"], waves["lock"], vdd / 2, +1)
    if len(rising) == 0:
        return None
    when = rising[0] * 1e9
    starts = cycles["start_ns"]
    if not starts[0] <= when <= starts[-1]:
        return None
    return float(np.interp(when, starts, cycles["cycle"]))


def draw(cycles, locked, png, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator

    cycle = cycles["cycle"]
    compared = cycle[cycles["compared"] > 0]
    figure, (codes, error) = plt.subplots(2, 1, figsize=(6, 3.5), sharex=True)

    # codes per logic cycle
    codes.step(cycle, cycles["rise"], where="post", color="C0", label="rise, transistors")
    codes.step(cycle, cycles["model_rise"], where="post", color="C0", linestyle=":",
               label="rise, model")
    codes.step(cycle, cycles["fall"], where="post", color="C1", label="fall, transistors")
    codes.step(cycle, cycles["model_fall"], where="post", color="C1", linestyle=":",
               label="fall, model")
    codes.set_ylabel("code", fontsize=8)

    # phase error per logic cycle
    if len(compared):
        error.axvspan(compared[0] - 0.5, compared[-1] + 0.5, color="0.92")
    error.plot(cycle, cycles["replica_error_ps"], "o-", markersize=3, linewidth=1,
               label="transistors (q_rep)")
    error.plot(cycle, cycles["model_error_ps"], "s--", markersize=3, linewidth=1, label="model")
    error.axhline(0, color="0.5", linewidth=0.5)
    error.set_ylabel("phase error (ps)", fontsize=8)
    error.set_xlabel("logic cycle from the first decision read (shaded: compared)", fontsize=8)

    # lock declared on transistors
    if locked is not None:
        codes.axvline(locked, color="0.3", linewidth=0.8, linestyle="--")
        error.axvline(locked, color="0.3", linewidth=0.8, linestyle="--",
                      label="lock declared (transistors)")
    codes.yaxis.set_major_locator(MaxNLocator(integer=True))
    error.xaxis.set_major_locator(MaxNLocator(integer=True))
    codes.legend(fontsize=6, ncol=2)
    error.legend(fontsize=6)
    for axes in (codes, error):
        axes.tick_params(labelsize=7)

    codes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(png, dpi=100)
    plt.close(figure)


def read_run(folder, vdd):
    """Cycle table and lock cycle of one loop run folder; raises MeasureError."""
    folder = run_folder(folder)
    if not folder.is_dir():
        raise measure.MeasureError(f"{folder} is not a run folder")
    cycles = read_cycles(folder / "loop_cycles.txt")
    waves = loop_bench.read_table(folder / "loop_waves.txt", ["clk_in", "clk_out", "lock", "power"])
    return cycles, lock_cycle(cycles, waves, vdd)


def plot_signoff(run, folder, label):
    """lock_transient_CORNER.png in folder for every corner of a sign-off run,
    drawn only once every corner has been read."""
    run = Path(run)
    if not run.is_dir():
        raise measure.MeasureError(f"{run} is not a run folder")
    runs = {}
    for corner in CORNERS:
        path = run / "spec" / "loop" / corner
        runs[corner] = read_run(path, header_vdd(path))
    for corner, (cycles, locked) in runs.items():
        title = (f"Lock transient at {corner}, 3.2 GHz, 20 % duty, {label} "
                 "(schematic and model)")
        draw(cycles, locked, Path(folder) / f"lock_transient_{corner}.png", title)


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "--signoff":
            plot_signoff(argv[2], argv[3], argv[4])
        elif len(argv) == 5:
            cycles, locked = read_run(argv[1], float(argv[2]))
            draw(cycles, locked, argv[3], argv[4])
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (measure.MeasureError, ValueError) as error:
        print(f"plot_loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
