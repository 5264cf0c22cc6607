# ============================================================================
# loop_figures.py             figures of the closed-loop bench
# ============================================================================
"""Reads the loop bench's waveform table and prints its figures.

The table is ngspice `wrdata` output of three or four vectors, in this order:
CLK_IN at the kit buffer's output, CLK_OUT, the logic's lock flag and, where
the bench has transistors, the analog supply power. Each row holds a time and
a value for every vector.
"""
import os
import sys

import numpy as np

from galdutylock import measure

WINDOW_CYCLES = 32
COLUMNS = ("clk_in", "clk_out", "lock", "power")


def read_table(path):
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) not in (2 * len(COLUMNS) - 2, 2 * len(COLUMNS)) or \
                    (rows and len(fields) != len(rows[0])):
                raise measure.MeasureError(f"{path}:{number}: {len(fields)} fields, 6 or 8 expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: fewer than two rows")
    data = np.asarray(rows)
    for column in range(2, data.shape[1], 2):
        if not np.array_equal(data[:, column], data[:, 0]):
            raise measure.MeasureError(f"{path}: vectors are not on one time axis")
    # ngspice can write a breakpoint twice; the later sample stands
    repeated = np.nonzero(np.diff(data[:, 0]) == 0)[0]
    data = np.delete(data, repeated, axis=0)
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS[:data.shape[1] // 2])}


def figures(time, wave, vdd):
    """Figures over the window; the in-lock figures only where the loop held lock."""
    level = vdd / 2
    input_rising = measure.crossings(time, wave["clk_in"], level, +1)
    start, end = measure.window_edges(input_rising, WINDOW_CYCLES)
    lock_rising = measure.crossings(time, wave["lock"], level, +1)
    result = {"locked": measure.held_high(time, wave["lock"], level, start, end)}
    if len(lock_rising):
        result["lock_time_ns"] = float(lock_rising[0] * 1e9)
    if not result["locked"]:
        return result
    output_rising = measure.crossings(time, wave["clk_out"], level, +1)
    output_falling = measure.crossings(time, wave["clk_out"], level, -1)
    result["duty_pct"] = measure.duty_pct(output_rising, output_falling, start, end)
    result["spo_ps"] = measure.static_phase_offset(input_rising, output_rising, start, end) * 1e12
    result["pjitter_pp_ps"] = measure.period_jitter_pp(output_rising, start, end) * 1e12
    if "power" in wave:
        result["power_uw"] = measure.mean_power(time, wave["power"], start, end) * 1e6
    return result


def main(argv):
    """loop_figures TABLE VDD, or with no arguments the sign-off run's own."""
    if len(argv) == 1 and "SIGNOFF_DIR" in os.environ and "SIGNOFF_VDD" in os.environ:
        argv = argv + [os.path.join(os.environ["SIGNOFF_DIR"], "loop_waves.txt"), os.environ["SIGNOFF_VDD"]]
    if len(argv) != 3:
        print("usage: loop_figures.py TABLE VDD", file=sys.stderr)
        return 2
    try:
        time, wave = read_table(argv[1])
        result = figures(time, wave, float(argv[2]))
    except (OSError, measure.MeasureError) as error:
        print(f"loop figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
