#!/usr/bin/env python3
# ============================================================================
# plot_noise.py               random jitter by source from noise runs
# ============================================================================
"""Plots the noise bench's rms jitter by source at each corner.

Usage: plot_noise.py [--label TEXT] PNG RUN [RUN ...]

Each RUN is a sign-off run folder of the noise bench (signoff sim ... noise
--out RUN), or its corner folder spec/noise/CORNER. The figures are read
from the bench's printed lines in each corner's command.log, and the title
names the runs, or gives TEXT in their place, such as the sign-off run that
holds them.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import noise_bench  # noqa: E402
from galdutylock.spice import figures as read_figures  # noqa: E402

CORNER_ORDER = ("tt", "ss", "ff")
COLOURS = {"tt": "#4c72b0", "ss": "#c44e52", "ff": "#55a868"}


class PlotError(Exception):
    pass


def corner_logs(run):
    """(corner, command.log) pairs of one run folder or corner folder."""
    run = Path(run)
    if (run / "command.log").is_file():
        return [(run.name, run / "command.log")]
    found = sorted((run / "spec" / "noise").glob("*/command.log"))
    if not found:
        raise PlotError(f"{run} holds no noise bench run")
    return [(log.parent.name, log) for log in found]


def read_run(log):
    """Total and per-source jitter, ps, from one corner's printed figures."""
    values = read_figures(log.read_text())
    names = ["rj_rms_ps"] + [f"rj_{source}_ps" for source in noise_bench.SOURCES]
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"{log} prints no {', '.join(missing)}: the bench did not finish")
    return {name: values[name] for name in names}


def collect(runs):
    """Figures by corner, each corner from one run only."""
    by_corner, labels = {}, []
    for run in runs:
        for corner, log in corner_logs(run):
            if corner in by_corner:
                raise PlotError(f"corner {corner} appears in more than one run")
            by_corner[corner] = read_run(log)
            labels.append(f"{corner} {run}")
    if not by_corner:
        raise PlotError("no runs given")
    return by_corner, labels


def plot(by_corner, labels, png, label=None):
    corners = [c for c in CORNER_ORDER if c in by_corner] + \
        sorted(c for c in by_corner if c not in CORNER_ORDER)
    names = ["rj_rms_ps"] + [f"rj_{source}_ps" for source in noise_bench.SOURCES]
    ticks = ["total"] + list(noise_bench.SOURCES)
    width = 0.8 / len(corners)
    figure, axes = plt.subplots(figsize=(7.0, 3.6), dpi=100)
    for index, corner in enumerate(corners):
        offsets = [position + (index - (len(corners) - 1) / 2) * width
                   for position in range(len(names))]
        axes.bar(offsets, [by_corner[corner][name] for name in names], width,
                 label=corner, color=COLOURS.get(corner, "grey"))
    axes.axhline(1.2, color="black", linewidth=0.8, linestyle="--")
    axes.text(len(names) - 0.5, 1.2, "limit 1.2 ps", ha="right", va="bottom", fontsize=8)
    axes.set_xticks(range(len(names)), ticks)
    axes.set_ylabel("rms jitter on CLK_OUT rising edge (ps)")
    axes.set_title("Added random jitter at 3.2 GHz by source, schematic estimate\n"
                   + (f"noise bench, {label}" if label else "noise bench runs " + ", ".join(labels)),
                   fontsize=8)
    axes.legend(fontsize=8)
    axes.grid(axis="y", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main(argv):
    label = None
    if len(argv) > 2 and argv[1] == "--label":
        label, argv = argv[2], argv[:1] + argv[3:]
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        by_corner, labels = collect(argv[2:])
        plot(by_corner, labels, argv[1], label)
    except (PlotError, OSError) as failure:
        print(f"plot_noise: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
