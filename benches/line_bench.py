# ============================================================================
# line_bench.py               delay line sign-off bench on the full chain
# ============================================================================
"""Pass delays from CLK_IN to q_rep at code 0, every fine code of two units,
every unit boundary and the greatest code, and one-step writes within a pass.

A first short run takes both ends of the line, with every unit's forward
and merge chain nodes timed in the passes at the greatest code, and the
main run is laid out from its figures.
"""
import resource
import sys

import numpy as np

from galdutylock import chain, measure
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


def write_periods():
    """The old and the new codes alone, then a weight-bit step in pass 1 and a
    unit-boundary step in pass 2 at swept instants.

    The references run in the same periods as the writes, since a pass
    depends by up to 2.4 ps on how many code bits its pass switch moves. A
    first period at the old codes is not read, since pass 2 depends by a few
    tenths of a ps on the fall code of the period before it: after the fine
    period at 32, pass 2 at the old codes read 0.37 ps shorter at tt. Every
    period read here so follows one whose fall code was 10 or 11.
    """
    old = chain.Period(WEIGHT_STEP[0], BOUNDARY_STEP[0])
    new = chain.Period(WEIGHT_STEP[1], BOUNDARY_STEP[1])
    return [old, old, new] + [chain.Period(WEIGHT_STEP[0], BOUNDARY_STEP[0],
                                           (WEIGHT_STEP[1], x), (BOUNDARY_STEP[1], x))
                              for x in WRITE_INSTANTS]


# ----------------------------------------------------------------------------
# Unit nodes
# ----------------------------------------------------------------------------
# A pulse turned back at unit k crosses the forward chain up to the unit's
# turn node (tap k at even units, the forward node at odd ones), enters its
# merge chain at merge k and returns through the merge chain to ca or cb.
# In a pass at the greatest code the pulse crosses every forward node, and
# it runs down both merge chains from their top, so the turn node and the
# merge node of every unit are crossed once. A pass turned back at unit k
# then differs from one turned back at unit j of the same chain by the
# forward time from j to k and the return time from k to j, both read in
# that one pass. The turn gate itself and the head of each chain are the
# same devices for every unit from 1 up, and cancel.


def unit_nodes():
    """Turn node and merge node of every unit, and the chains' ends."""
    nodes = []
    for unit in range(chain.UNITS):
        if unit % 2 == 0:
            turn = f"xcoarse.tap{unit}"
            merge = "ca" if unit == 0 else f"xcoarse.merge_a{unit}"
        else:
            turn = f"xcoarse.fwd{unit}"
            merge = f"xcoarse.merge_b{unit}"
        nodes.append((turn, merge))
    return nodes, ("ca", "cb")


def unit_probes():
    nodes, ends = unit_nodes()
    return [node for pair in nodes for node in pair if node not in ends] + list(ends)


def leading_edge(time, signal, level, start, end, idle=None):
    """First crossing of level between start and end, leaving the level that
    the signal holds at idle (start where not given)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    idle = start if idle is None else idle
    if time.size < 2 or not time[0] <= idle <= start < end:
        raise MeasureError(f"no samples from {idle:.1f} ps")
    direction = -1 if np.interp(idle, time, signal) > level else 1
    found = measure.crossings(time, signal, level, direction)
    found = found[(found > start) & (found < end)]
    if len(found) == 0:
        raise MeasureError(f"no edge between {start:.1f} and {end:.1f} ps")
    return float(found[0])


def turn_back(turn, merge, ends):
    """Time of each unit's turn node plus the return time from its merge node
    to its chain's end, from one pass that crosses them all.

    turn and merge hold one arrival time per unit, ends the arrival at ca
    and at cb. Even units return to ca and odd ones to cb.
    """
    turn = np.asarray(turn, dtype=float)
    merge = np.asarray(merge, dtype=float)
    if turn.ndim != 1 or turn.shape != merge.shape or len(turn) != chain.UNITS or \
            len(ends) != 2 or not (np.all(np.isfinite(turn)) and np.all(np.isfinite(merge))
                                   and np.all(np.isfinite(ends))):
        raise MeasureError(f"turn-back times need {chain.UNITS} finite turn and merge "
                           "times and both chain ends")
    if np.any(np.diff(turn[1::2]) <= 0) or np.any(np.diff(turn[0::2]) <= 0):
        raise MeasureError("turn nodes are not crossed in order along the line")
    end = np.where(np.arange(chain.UNITS) % 2 == 0, ends[0], ends[1])
    if np.any(end < merge) or np.any(np.diff(merge[1::2]) >= 0) or \
            np.any(np.diff(merge[0::2]) >= 0):
        raise MeasureError("merge nodes are not crossed in order down the chains")
    return turn + end - merge


def boundary_passes(launch_at_32, relaunch_at_64, launch_turn, relaunch_turn):
    """Launch-path delays at the odd boundaries 96 to 672 and relaunch-path
    delays at the even boundaries 128 to 704.

    Each is the measured pass at the chain's first boundary from 1 up (32
    on pass 1, 64 on pass 2) moved by the difference of turn-back times of
    the same path.
    """
    unit = chain.CODES_PER_UNIT
    launch_turn = np.asarray(launch_turn, dtype=float)
    relaunch_turn = np.asarray(relaunch_turn, dtype=float)
    if launch_turn.shape != (chain.UNITS,) or relaunch_turn.shape != (chain.UNITS,):
        raise MeasureError(f"turn-back times need {chain.UNITS} units on each path")
    odd = range(3, chain.UNITS - 1, 2)
    even = range(4, chain.UNITS - 1, 2)
    launch = [launch_at_32 + launch_turn[k] - launch_turn[1] for k in odd]
    relaunch = [relaunch_at_64 + relaunch_turn[k] - relaunch_turn[2] for k in even]
    if any(unit * k > chain.CODE_MAX for k in even):
        raise MeasureError("a boundary lies above the greatest code")
    return np.array(launch), np.array(relaunch)


def pass_turn_back(waves, start, end, idle):
    """Turn-back times of one pass between start and end; each node's idle
    level is read at idle, before the first launch."""
    nodes, ends = unit_nodes()
    time = waves.columns["time"]

    def arrival(node):
        if node not in waves.columns:
            raise SpiceError(f"{node} was not probed")
        return leading_edge(time, waves.columns[node], waves.half, start, end, idle) - start

    turn = [arrival(pair[0]) for pair in nodes]
    merge = [arrival(pair[1]) for pair in nodes]
    return turn_back(turn, merge, [arrival(node) for node in ends])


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
    the odd boundaries from 96 up on the launch path and the even ones from
    128 up on the relaunch path, and 735 from pass 1 at the greatest code.
    A relaunch delay moves onto the launch path by the difference of the
    two paths, taken at 32 from the fine periods and at 735 from the passes
    at the greatest code and straight in code between them.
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
    step = chain.corner_step(corner)

    # first run, both ends of the line and every unit's nodes
    stimulus = chain.ends_stimulus()
    waves, _ = chain.simulate(corner, stimulus, PROBES + unit_probes(), "line_ends",
                              steps=(step,))
    timing, ends_first, ends_second = chain.ends_timing(stimulus, waves)
    figures["half_max_ps"] = ends_first[0]
    figures["rise_max_ps"] = ends_first[0] + ends_second[0]
    start = waves.edges("clk_in", 1)[0]
    middle = start + ends_first[0]
    launch_turn = pass_turn_back(waves, start, middle, start)
    relaunch_turn = pass_turn_back(waves, middle, middle + ends_second[0], start)
    simulated = stimulus.stop_ps

    # Main run, after a lead period that is not read. A start from the first
    # run's state after its last pass would save the start from zero, but its
    # first pass read 0.46 ps slow at tt and so needs the lead period too.
    fine, swept = fine_periods(), write_periods()
    lead = chain.LEAD_PERIODS
    periods = fine[:1] * lead + fine + swept
    stimulus = chain.layout(periods, timing, high=HIGH * timing.launch_zero)
    waves, _ = chain.simulate(corner, stimulus, PROBES, "line_cases", steps=(step,))
    first, second = chain.read_passes(waves, len(periods))
    first, second = first[lead:], second[lead:]
    cut = len(fine)
    fine_first, fine_second = first[:cut], second[:cut]
    simulated += stimulus.stop_ps

    # fine codes
    figures["half_min_ps"] = fine_first[0]
    fine_step = fine_steps(fine_first, fine_second)
    figures["fine_step_max_ps"] = float(np.max(np.abs(fine_step)))
    figures["fine_step_min_ps"] = float(np.min(fine_step))
    figures["fine_step_mean_ps"] = float(np.mean(fine_step))

    # unit boundaries, from the passes at the greatest code
    unit = chain.CODES_PER_UNIT
    launch, relaunch = boundary_passes(fine_first[unit], fine_second[unit], launch_turn,
                                       relaunch_turn)
    delays = boundary_delays(fine_first, fine_second, launch, relaunch, ends_first[0],
                             ends_second[0])
    units = steps(delays)
    figures["boundary_step_min_ps"] = float(np.min(units))
    figures["unit_mean_ps"] = float(np.mean(units[:-1]))
    figures["path_offset_zero_ps"] = ends_second[1] - ends_first[1]
    figures["path_offset_max_ps"] = ends_second[0] - ends_first[0]

    # swept writes, against the old and new codes run alone beside them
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
    figures["step_ps"] = step
    figures["simulated_ns"] = simulated / 1000.0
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
