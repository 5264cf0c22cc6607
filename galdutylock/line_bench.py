# ============================================================================
# line_bench.py               delay line sign-off bench on the full chain
# ============================================================================
"""Pass delays from CLK_IN to q_rep at code 0, every fine code of two units,
every unit boundary and the greatest code, and one-step writes within a pass.

A first short run measures both ends of the line at the corner, and the
main run is laid out from those figures.
"""
import resource
import sys

import numpy as np

from galdutylock import chain
from galdutylock.measure import MeasureError
from galdutylock.spice import SpiceError, corner_from_environment

PROBES = ["clk_in", "q_rep"]

# ----------------------------------------------------------------------------
# Case layout
# ----------------------------------------------------------------------------

# CLK_IN falls early in pass 1, in units of the code-0 pass, so that it is
# low at the end of both passes in every period. Where it falls near the end
# of a pass, that pass moves by up to a few ps through the bypass port stage.
HIGH = 0.45

WEIGHT_STEP = (10, 11)
BOUNDARY_STEP = (63, 64)
WRITE_INSTANTS = np.linspace(-0.1, 1.0, 8)


def fine_periods():
    """Pass 1 runs codes 0 to 32 and pass 2 codes 32 to 64, one of each a period."""
    unit = chain.CODES_PER_UNIT
    return [chain.Period(code, code + unit) for code in range(unit + 1)]


def boundary_periods():
    """Pass 1 at the odd and pass 2 at the even unit boundaries from 96 to 704.

    Neighbouring boundaries share a period, so that neither pass switch sets
    a turn ahead of the pulse that just ended. Codes 0, 32 and 64 come from
    the fine periods and 735 from the first run.
    """
    unit = chain.CODES_PER_UNIT
    return [chain.Period(unit * k, unit * (k + 1)) for k in range(3, chain.UNITS - 1, 2)]


def write_periods():
    """The old and the new codes alone, then a weight-bit step in pass 1 and a
    unit-boundary step in pass 2 at swept instants.

    The references run in the same periods as the writes, since a pass
    depends by up to 2.4 ps on how many code bits its pass switch moves. A
    first period at the old codes is not read: after the long codes of the
    boundary periods, its pass 2 ran 3.9 ps slow at tt.
    """
    old = chain.Period(WEIGHT_STEP[0], BOUNDARY_STEP[0])
    new = chain.Period(WEIGHT_STEP[1], BOUNDARY_STEP[1])
    return [old, old, new] + [chain.Period(WEIGHT_STEP[0], BOUNDARY_STEP[0],
                                           (WEIGHT_STEP[1], x), (BOUNDARY_STEP[1], x))
                              for x in WRITE_INSTANTS]


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def steps(delays):
    """Differences of delays at consecutive codes, at least one needed."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or len(delays) < 2 or not np.all(np.isfinite(delays)):
        raise MeasureError("a step needs two or more finite delays")
    return np.diff(delays)


def fine_steps(launch, relaunch):
    """Steps of the launch path over codes 0 to 32 and of the relaunch path over
    32 to 64; the two paths are never differenced against each other."""
    unit = chain.CODES_PER_UNIT
    if len(launch) != unit + 1 or len(relaunch) != unit + 1:
        raise MeasureError(f"fine delays need {unit + 1} codes on each path")
    return np.concatenate([steps(launch), steps(relaunch)])


def boundary_delays(fine_launch, fine_relaunch, launch, relaunch, ends_launch, ends_relaunch):
    """Launch-path delays at 0, 32, ..., 704 and 735.

    Codes 0 and 32 come from pass 1 of the fine periods, 64 from their pass 2,
    the odd boundaries from 96 up from pass 1 and the even ones from 128 up
    from pass 2 of the boundary periods, and 735 from pass 1 of the first
    run. A relaunch delay moves onto the launch path by the difference of
    the two paths, taken at 32 from the fine periods and at 735 from the
    first run and straight in code between them.
    """
    unit = chain.CODES_PER_UNIT
    if len(fine_launch) != unit + 1 or len(fine_relaunch) != unit + 1:
        raise MeasureError(f"fine delays need {unit + 1} codes on each path")
    if len(launch) != len(relaunch) or len(launch) != (chain.UNITS - 4) // 2:
        raise MeasureError("boundary delays need 10 launch and 10 relaunch codes")
    low, high = fine_relaunch[0] - fine_launch[unit], ends_relaunch - ends_launch

    def offset(code):
        return low + (high - low) * (code - unit) / (chain.CODE_MAX - unit)

    delays = [fine_launch[0], fine_launch[unit], fine_relaunch[unit] - offset(2 * unit)]
    for index, (odd, even) in enumerate(zip(launch, relaunch)):
        code = unit * (2 * index + 4)
        delays += [odd, even - offset(code)]
    delays.append(ends_launch)
    return np.array(delays)


def write_excursion(delay, old, new, step):
    """Distance, in fine steps, of a pass delay outside the span of the old and
    new code's delays.

    step is the path's mean fine step. The local step would not serve: across
    a unit boundary the old and new codes give the same delay by design.
    """
    if not np.isfinite(step) or step <= 0:
        raise MeasureError(f"a mean fine step of {step} ps gives no scale")
    low, high = min(old, new), max(old, new)
    return max(0.0, delay - high, low - delay) / step


def write_disturbance(delays, old, new, step):
    """Largest excursion over the swept writes of one step."""
    if len(delays) < 8:
        raise MeasureError(f"{len(delays)} write instants, 8 at least expected")
    return max(write_excursion(d, old, new, step) for d in delays)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def measure_line(corner):
    """Every figure of the line bench at one corner, by name."""
    figures = {}

    # first run, both ends of the line
    stimulus = chain.ends_stimulus()
    waves, _ = chain.simulate(corner, stimulus, PROBES, "line_ends")
    timing, ends_first, ends_second = chain.ends_timing(stimulus, waves)
    figures["half_max_ps"] = ends_first[0]
    figures["rise_max_ps"] = ends_first[0] + ends_second[0]

    # main run, after lead periods that are not read
    fine, boundary, swept = fine_periods(), boundary_periods(), write_periods()
    lead = chain.LEAD_PERIODS
    periods = fine[:1] * lead + fine + boundary + swept
    stimulus = chain.layout(periods, timing, high=HIGH * timing.launch_zero)
    waves, _ = chain.simulate(corner, stimulus, PROBES, "line_cases")
    first, second = chain.read_passes(waves, len(periods))
    first, second = first[lead:], second[lead:]
    cut = len(fine) + len(boundary)
    fine_first, fine_second = first[:len(fine)], second[:len(fine)]

    # fine codes
    figures["half_min_ps"] = fine_first[0]
    fine_step = fine_steps(fine_first, fine_second)
    figures["fine_step_max_ps"] = float(np.max(np.abs(fine_step)))
    figures["fine_step_min_ps"] = float(np.min(fine_step))
    figures["fine_step_mean_ps"] = float(np.mean(fine_step))

    # unit boundaries
    delays = boundary_delays(fine_first, fine_second, first[len(fine):cut],
                             second[len(fine):cut], ends_first[0], ends_second[0])
    units = steps(delays)
    figures["boundary_step_min_ps"] = float(np.min(units))
    figures["unit_mean_ps"] = float(np.mean(units[:-1]))
    figures["path_offset_zero_ps"] = ends_second[1] - ends_first[1]
    figures["path_offset_max_ps"] = ends_second[0] - ends_first[0]

    # swept writes, against the old and new codes run alone beside them
    unit = chain.CODES_PER_UNIT
    weight = write_disturbance(first[cut + 3:], first[cut + 1], first[cut + 2],
                               float(np.mean(steps(fine_first))))
    across = write_disturbance(second[cut + 3:], second[cut + 1], second[cut + 2],
                               float(np.mean(steps(fine_second))))
    figures["write_weight_steps"] = weight
    figures["write_boundary_steps"] = across
    figures["write_disturbance_steps"] = max(weight, across)
    figures["write_instants"] = len(WRITE_INSTANTS)
    figures["passes"] = 2 * (len(periods) + 2)
    figures["unit_boundary_step_min_ps"] = float(min(fine_step[unit - 1], fine_step[-1]))
    return figures


def main():
    try:
        corner = corner_from_environment()
        figures = measure_line(corner)
    except (SpiceError, MeasureError, ValueError) as failure:
        print(f"line bench failed: {failure}", file=sys.stderr)
        return 1
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
