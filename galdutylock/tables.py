# ============================================================================
# tables.py                   block tables measured on the full chain
# ============================================================================
"""Pass delays against code, TDC ring times and detector offset at one corner.

The model bench calls measure_for_model and the loop bench measure_for_loop.
Each measures its own draft of the bypass rows and ring in its own run
folder, and adds the detector's offsets or the lock deck on the corrected
clock. Every deck runs at the corner's one maximum step. Run as a module,
it measures at the signoff corner, writes tables.json into SIGNOFF_DIR and
prints a few figures.
"""
import json
import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, fields, replace

import numpy as np

from galdutylock import chain
from galdutylock.measure import MeasureError
from galdutylock.spice import SpiceError, corner_from_environment, figures, includes

DUTIES = {"20": 0.2, "80": 0.8}
PORTS = ("bypass", "corrected")
RING_POINTS = 26
SIBLING_PS = 1.0


class TableError(Exception):
    pass


def one_step(corner):
    """The corner's one maximum step, as the only step to try: a deck that
    stops with "timestep too small" fails, since decks at different steps
    describe different lines."""
    return (chain.corner_step(corner),)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------


@dataclass
class BlockTables:
    corner: str
    codes: list
    launch_ps: dict
    relaunch_ps: dict
    forward_ps: list
    lap_ps: float
    strobe_ps: float
    pulse_width_ps: float
    detector_offset_ps: float
    detector_offset_worst_ps: float
    detector_offset_20_ps: float
    detector_offset_80_ps: float
    measured_codes: list = None
    lock_shift_ps: dict = None
    lock_codes: list = None
    lock_duty: float = None

    def __post_init__(self):
        if self.measured_codes is None:
            self.measured_codes = [0, chain.CODE_MAX]
        self.check()

    def check(self):
        """Raise on a missing, garbled or inconsistent table."""
        def finite(name, values):
            values = list(values)
            if not values or not all(isinstance(v, (int, float)) and not isinstance(v, bool)
                                     and math.isfinite(v) for v in values):
                raise TableError(f"{name} holds a missing or non-finite value")
            return values

        if not isinstance(self.corner, str) or not self.corner:
            raise TableError("corner is not named")
        codes = finite("codes", self.codes)
        if any(int(c) != c for c in codes) or any(b <= a for a, b in zip(codes, codes[1:])):
            raise TableError("codes must be whole numbers in ascending order")
        needed = set(range(0, chain.CODE_MAX + 1, chain.CODES_PER_UNIT)) | {chain.CODE_MAX}
        if codes[0] != 0 or codes[-1] != chain.CODE_MAX or not needed <= set(codes):
            raise TableError("codes must hold 0, every unit boundary and the greatest code")
        for name in ("launch_ps", "relaunch_ps"):
            rows = getattr(self, name)
            if not isinstance(rows, dict) or set(rows) != set(DUTIES):
                raise TableError(f"{name} needs the keys 20 and 80")
            for duty, row in rows.items():
                row = finite(f"{name}[{duty}]", row)
                if len(row) != len(codes) or min(row) <= 0:
                    raise TableError(f"{name}[{duty}] needs {len(codes)} positive delays")
        # The tap of each even unit and the next odd forward node are driven by
        # the same node, so neighbours in ring order may swap by a fraction of
        # a gate delay.
        forward = finite("forward_ps", self.forward_ps)
        if len(forward) != RING_POINTS or any(b <= a - SIBLING_PS for a, b in
                                              zip(forward, forward[1:])) \
                or any(b <= a for a, b in zip(forward[:-2], forward[2:])):
            raise TableError("forward_ps needs 26 times rising along the ring")
        offsets = self.measured_offsets()
        scalars = finite("lap, strobe, pulse width and detector offsets",
                         [self.lap_ps, self.strobe_ps, self.pulse_width_ps,
                          self.detector_offset_ps, self.detector_offset_worst_ps] + offsets)
        if scalars[0] <= forward[-1] - forward[0] or not 0 < self.pulse_width_ps < self.lap_ps:
            raise TableError("lap and pulse width do not fit the forward times")
        if self.strobe_ps <= 0:
            raise TableError("strobe delay must be positive")
        low, high = finite("measured_codes", self.measured_codes) \
            if len(self.measured_codes or []) == 2 else (None, None)
        if low is None or not 0 <= low < high <= chain.CODE_MAX:
            raise TableError("measured_codes must be the lowest and highest code of the "
                             "span whose unit boundaries were all timed")
        if self.detector_offset_worst_ps != max(offsets, key=abs):
            raise TableError("detector_offset_worst_ps is not the larger of the duties measured")

        # each port's shift at the lock codes, measured or not at all
        shift, lock, duty = self.lock_shift_ps, self.lock_codes, self.lock_duty
        if (shift is None) != (lock is None) or (shift is None) != (duty is None):
            raise TableError("lock_shift_ps, lock_codes and lock_duty come together")
        if shift is not None:
            if not isinstance(shift, dict) or set(shift) != set(PORTS):
                raise TableError("lock_shift_ps needs the keys bypass and corrected")
            for port, paths in shift.items():
                if not isinstance(paths, dict) or set(paths) != {"launch", "relaunch"}:
                    raise TableError(f"lock_shift_ps[{port}] needs the keys launch and relaunch")
                finite(f"lock_shift_ps[{port}]", paths.values())
            if not isinstance(lock, list) or len(lock) != 2 or \
                    not all(isinstance(c, int) and 0 <= c <= chain.CODE_MAX for c in lock):
                raise TableError("lock_codes must be the fall and rise codes of the lock deck")
            if isinstance(duty, bool) or not isinstance(duty, (int, float)) \
                    or not 0 < duty < 1:
                raise TableError("lock_duty must be the lock deck's input duty, a fraction")

    def measured_offsets(self):
        """Detector offsets measured: at 20 % and 80 % duty where the
        detector decks ran, and at the lock deck's duty where it ran."""
        offsets = [value for value in (self.detector_offset_20_ps, self.detector_offset_80_ps)
                   if value is not None]
        if self.lock_duty is not None:
            offsets.append(self.detector_offset_ps)
        if not offsets:
            raise TableError("the tables hold no measured detector offset")
        return offsets

    def covers(self, code):
        """True where the code lies in the span whose boundaries were all timed."""
        return self.measured_codes[0] <= code <= self.measured_codes[1]

    def pass_ps(self, code, path, duty, port=None):
        """path "launch" or "relaunch"; duty as a fraction (0.2 to 0.8, extrapolated
        linearly outside); code interpolated linearly between measured codes.

        port "bypass" or "corrected" adds the lock deck's shift of the path
        in that port mode, which holds near the lock codes and at the duty of
        that deck, lock_duty, only. With no port the rows stand alone.
        """
        rows = {"launch": self.launch_ps, "relaunch": self.relaunch_ps}.get(path)
        if rows is None:
            raise TableError(f"path {path!r} is neither launch nor relaunch")
        if not (math.isfinite(code) and 0 <= code <= chain.CODE_MAX and math.isfinite(duty)):
            raise TableError(f"code {code} or duty {duty} is out of range")
        low = float(np.interp(code, self.codes, rows["20"]))
        high = float(np.interp(code, self.codes, rows["80"]))
        delay = low + (high - low) * (duty - DUTIES["20"]) / (DUTIES["80"] - DUTIES["20"])
        if port is None:
            return delay
        if port not in PORTS:
            raise TableError(f"port {port!r} is neither bypass nor corrected")
        if self.lock_shift_ps is None:
            raise TableError("the tables hold no lock deck")
        if abs(duty - self.lock_duty) > 1e-9:
            raise TableError(f"the lock deck's shifts hold at {self.lock_duty:.0%} duty, "
                             f"not {duty:.0%}")
        return delay + self.lock_shift_ps[port][path]

    def to_json(self):
        return json.dumps(asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            data = json.loads(text)
        except (TypeError, ValueError) as error:
            raise TableError(f"tables are not JSON: {error}") from None
        names = {field.name for field in fields(cls)}
        # Tables written before the span was recorded timed every boundary,
        # tables before the lock deck hold no corrected clock, and lock decks
        # before their duty was recorded ran at 20 %.
        if isinstance(data, dict):
            data.setdefault("measured_codes", [0, chain.CODE_MAX])
            data.setdefault("lock_shift_ps", None)
            data.setdefault("lock_codes", None)
            data.setdefault("lock_duty", None if data["lock_codes"] is None else DUTIES["20"])
        if not isinstance(data, dict) or set(data) != names:
            found = set(data) if isinstance(data, dict) else set()
            raise TableError(f"tables lack {sorted(names - found)} or hold {sorted(found - names)}")
        return cls(**data)


# ----------------------------------------------------------------------------
# Pass decomposition
# ----------------------------------------------------------------------------
# Each pass splits at two analog nodes into its start (CLK_IN or q_rep to the
# line input), the line (line input to evt) and its end (evt to q_rep). The
# line part depends on the code and a little on the path, since the two
# pulse sections shape the pulse apart. The start and end parts depend on the
# path and the input duty: the launch's end reads about 3.5 ps shorter when
# CLK_IN is already low as evt fires, which at lock is the case at 20 % duty
# and not at 80 %.

PROBES = ["clk_in", "q_rep", "pulse", "evt"]


def pass_parts(clock_rising, q_falling, q_rising, pulse_rising, evt_rising, count,
               strays=None):
    """Start, line and end parts of both passes of each period.

    Returns six arrays (start, line and end of pass 1, then of pass 2). Each
    pass must hold exactly one rising edge of the line input and, after it,
    exactly one of evt. An evt edge ahead of the line input is the last
    pass's tail, not this pass's event: with the coarse line's wire loads
    doubled at ss, evt gave a 5 ps runt 18 ps after pass 2's event at code
    32, which the toggle flop ignored. Each such edge is skipped, and its
    (period, pass) appended to strays where a list is given.
    """
    first, second = chain.pass_delays(clock_rising, q_falling, q_rising, count)
    clock_rising = np.asarray(clock_rising, dtype=float)
    pulse_rising = np.asarray(pulse_rising, dtype=float)
    evt_rising = np.asarray(evt_rising, dtype=float)
    parts = [[] for _ in range(6)]
    for index, start in enumerate(clock_rising):
        middle = start + first[index]
        end = middle + second[index]
        for offset, (begin, finish) in enumerate(((start, middle), (middle, end))):
            launches = pulse_rising[(pulse_rising > begin) & (pulse_rising < finish)]
            events = evt_rising[(evt_rising > begin) & (evt_rising < finish)]
            if len(launches) == 1:
                early = events[events <= launches[0]]
                events = events[events > launches[0]]
                if strays is not None:
                    strays += [(index, offset + 1)] * len(early)
            if len(launches) != 1 or len(events) != 1:
                raise MeasureError(f"period {index} pass {offset + 1} holds {len(launches)} "
                                   f"line input and {len(events)} evt rising edges after it, "
                                   "one of each expected")
            parts[3 * offset].append(launches[0] - begin)
            parts[3 * offset + 1].append(events[0] - launches[0])
            parts[3 * offset + 2].append(finish - events[0])
    return [np.array(part) for part in parts]


def line_parts(measured, both):
    """Line part of every code on each path.

    measured maps (path, code) to the line part where the code ran on one
    path. both maps code to (launch, relaunch) line parts at codes run on
    both paths; their difference, straight in code between those codes,
    moves a code onto the path it did not run on.
    """
    anchors = sorted(both)
    if len(anchors) < 2:
        raise MeasureError("the path difference needs codes run on both paths")
    difference = [both[c][1] - both[c][0] for c in anchors]
    line = {"launch": {}, "relaunch": {}}
    for (path, code), value in measured.items():
        shift = float(np.interp(code, anchors, difference))
        line[path][code] = value
        other = "relaunch" if path == "launch" else "launch"
        line[other].setdefault(code, value + shift if path == "launch" else value - shift)
    for code, (launch, relaunch) in both.items():
        line["launch"][code], line["relaunch"][code] = launch, relaunch
    return line


def assemble(codes, line, start, end):
    """launch_ps and relaunch_ps rows: start, line and end parts added.

    line maps path to {code: line part}; start and end map (path, duty) to
    the parts measured at that duty.
    """
    rows = {"launch": {}, "relaunch": {}}
    for path in rows:
        for duty in DUTIES:
            rows[path][duty] = [start[(path, duty)] + line[path][code] + end[(path, duty)]
                                for code in codes]
    return rows["launch"], rows["relaunch"]


# ----------------------------------------------------------------------------
# Fine bow
# ----------------------------------------------------------------------------
# Within a unit the interpolator bows away from the straight line between the
# unit's boundaries, by up to 2.5 ps at the middle, and an even unit bows
# apart from an odd one, since their weights move between the two chains in
# opposite directions. Pass 1 of the fine periods times the even unit 0 and
# pass 2 the odd unit 1 at every FINE_STRIDE-th fine code, and the bow is
# taken straight between them; it is smooth enough that this costs well
# under 0.1 ps.

FINE_STRIDE = 4


def fine_periods():
    """Pass 1 at fine codes of unit 0 and pass 2 at the same fine codes of unit 1."""
    unit = chain.CODES_PER_UNIT
    return [chain.Period(fine, unit + fine) for fine in range(0, unit + 1, FINE_STRIDE)]


def fine_bow(delays):
    """Bow of one unit at each fine code 0 to CODES_PER_UNIT, zero at both ends.

    delays are one path's delays at fine codes 0, FINE_STRIDE, ... up to the
    next unit boundary.
    """
    unit = chain.CODES_PER_UNIT
    measured = np.arange(0, unit + 1, FINE_STRIDE)
    delays = np.asarray(delays, dtype=float)
    if delays.shape != measured.shape or not np.all(np.isfinite(delays)):
        raise MeasureError(f"the fine bow needs {len(measured)} finite delays")
    bow = delays - (delays[0] + (delays[-1] - delays[0]) * measured / unit)
    return np.interp(np.arange(unit + 1), measured, bow)


def with_bow(codes, row, bows):
    """A row at every code: straight between the measured codes, plus the bow
    of the unit's parity.

    bows maps "even" and "odd" to fine_bow arrays. In a unit cut short by the
    greatest code, the bow is tilted to zero at that code, which is measured.
    """
    unit = chain.CODES_PER_UNIT
    every = np.arange(chain.CODE_MAX + 1)
    straight = np.interp(every, codes, row)
    filled = []
    for code, delay in zip(every, straight):
        index, fine = divmod(int(code), unit)
        bow = bows["odd" if index % 2 else "even"]
        span = min(unit, chain.CODE_MAX - unit * index)
        filled.append(float(delay + bow[fine] - (bow[span] * fine / span if span else 0.0)))
    return filled


# ----------------------------------------------------------------------------
# Pass delays
# ----------------------------------------------------------------------------

STEADY_PERIODS = 2

# A loop bench at one input frequency times the boundaries within this many
# codes of its lock only. Its searches start 4 steps below lock with a step
# of 8, so they stay within about 20 codes of it.
WINDOW_REACH = 48

# The model's sweeps start from TDC seeds up to 1.2 half units off, about 20
# codes, and search with a first step of 8, so they stay within about 36
# codes of the half periods of 1.6 and 3.2 GHz. The margin leaves room for
# a detector offset of 10 ps.
SWEEP_REACH = 64
SWEEP_PASSES_PS = (156.25, 312.5)


def window_codes(timing, around_ps, reach=None):
    """Lowest and highest code of the boundary pairs that lie within reach
    codes of the codes whose straight-line launch passes are around_ps, a
    pass or a (shortest, longest) pair of passes."""
    unit = chain.CODES_PER_UNIT
    reach = WINDOW_REACH if reach is None else reach
    shortest, longest = (around_ps, around_ps) if np.isscalar(around_ps) else around_ps
    low = (shortest - timing.launch_zero) / timing.launch_slope - reach
    high = (longest - timing.launch_zero) / timing.launch_slope + reach
    pairs = [(unit * k, unit * (k + 1)) for k in range(1, chain.UNITS - 1, 2)]
    kept = [pair for pair in pairs if pair[1] >= low and pair[0] <= high]
    if not kept:
        raise MeasureError(f"no unit boundary lies within {reach} codes of a {around_ps} ps pass")
    low = 0 if kept[0] == pairs[0] else kept[0][0]
    high = chain.CODE_MAX if kept[-1] == pairs[-1] else kept[-1][1]
    return low, high


def code_periods(timing, window=None):
    """Lead periods that are not read, the fine periods, unit boundaries from
    the first in pairs of neighbours, then steady periods at 20 % and at 80 %
    duty at the boundary nearest the 3.2 GHz half period.

    window, the lowest and highest code to time, keeps only the boundary
    pairs within it.
    """
    unit = chain.CODES_PER_UNIT
    low, high = window or (0, chain.CODE_MAX)
    fine = fine_periods()
    periods = fine[:1] * chain.LEAD_PERIODS + fine
    periods += [chain.Period(unit * k, unit * (k + 1)) for k in range(1, chain.UNITS - 1, 2)
                if unit * k >= low and unit * (k + 1) <= high]
    target = (156.25 - timing.launch_zero) / (timing.launch_slope * unit)
    steady = unit * int(min(max(round(target), 0), chain.UNITS - 2))
    periods.append(chain.Period(steady, steady))
    for duty in DUTIES.values():
        periods += [chain.Period(steady, steady, duty=duty) for _ in range(STEADY_PERIODS)]
    return periods, steady


def measure_ends(corner):
    """Straight-line timing from the ends deck, its two periods' parts and
    their stray evt edges."""
    stimulus = chain.ends_stimulus()
    waves, _ = chain.simulate(corner, stimulus, PROBES, "tables_ends", steps=one_step(corner))
    timing, _, _ = chain.ends_timing(stimulus, waves)
    strays = []
    ends = parts_of(waves, 2, strays)
    return timing, ends, strays


def split_index(periods, timing):
    """Index of the first period of the codes deck's second half.

    The half starts at a period that sets its own codes, and splits the
    simulated time most evenly, its lead periods counted.
    """
    best, chosen = math.inf, None
    for index in range(chain.LEAD_PERIODS + 1, len(periods)):
        if periods[index].duty is not None:
            continue
        first = chain.layout(periods[:index], timing).stop_ps
        second = chain.layout(second_half(periods, index), timing).stop_ps
        if max(first, second) < best:
            best, chosen = max(first, second), index
    if chosen is None:
        raise MeasureError("the codes deck has no period at which to split it")
    return chosen


def second_half(periods, index):
    """Periods of the second deck: lead copies of its first, then the rest."""
    return periods[index:index + 1] * chain.LEAD_PERIODS + periods[index:]


def code_parts(corner, timing, periods, strays, pool, split):
    """Parts of every period, from one deck or, with split, from two decks
    run side by side.

    The loop bench splits the deck in two, since its chain of decks sets the
    whole sign-off's wall time at ff and then waits on half of it. Each half
    starts from zero, and the second half's lead periods are dropped. The
    split costs the second half's start, about 1 ns of simulated time, so
    the model bench, whose chain is shorter, runs one deck.
    """
    if not split:
        whole = chain.simulate(corner, chain.layout(periods, timing), PROBES, "tables_codes",
                               steps=one_step(corner))[0]
        return parts_of(whole, len(periods), strays)
    index = split_index(periods, timing)
    halves = [periods[:index], second_half(periods, index)]
    runs = [pool.submit(chain.simulate, corner, chain.layout(half, timing), PROBES,
                        f"tables_codes{number}", steps=one_step(corner))
            for number, half in enumerate(halves, start=1)]
    first = parts_of(runs[0].result()[0], len(halves[0]), strays)
    second = parts_of(runs[1].result()[0], len(halves[1]), strays)
    lead = chain.LEAD_PERIODS
    return [np.concatenate((a, b[lead:])) for a, b in zip(first, second)]


def passes_from(corner, timing, ends, strays, around_ps, reach, pool, split):
    """launch_ps and relaunch_ps rows, the codes, the span of timed
    boundaries, and checks of the split, after the ends deck, with the codes
    decks run on pool.

    around_ps, a half period or a (shortest, longest) pair, limits the
    boundaries timed to those within reach codes of those passes; None
    times every boundary.
    """
    window = (0, chain.CODE_MAX) if around_ps is None else window_codes(timing, around_ps, reach)
    periods, steady = code_periods(timing, window)
    parts = code_parts(corner, timing, periods, strays, pool, split)

    # fine bows, after the lead periods
    lead, count = chain.LEAD_PERIODS, len(fine_periods())
    bows = {"even": fine_bow(parts[1][lead:lead + count]),
            "odd": fine_bow(parts[4][lead:lead + count])}

    # line part at the boundaries, on each path
    sweep = len(periods) - 1 - STEADY_PERIODS * len(DUTIES)
    measured = {}
    for index in range(lead + count, sweep):
        measured[("launch", periods[index].fall)] = parts[1][index]
        measured[("relaunch", periods[index].rise)] = parts[4][index]
    steady_runs = slice(sweep, len(periods))
    both = {chain.CODE_MAX: (ends[1][0], ends[4][0]), 0: (ends[1][1], ends[4][1]),
            steady: (float(np.mean(parts[1][steady_runs])), float(np.mean(parts[4][steady_runs])))}
    line = line_parts(measured, both)

    # start and end parts at each duty, from all but the first steady period
    start, end = {}, {}
    for group, duty in enumerate(DUTIES):
        first = sweep + 1 + group * STEADY_PERIODS + 1
        chosen = slice(first, first + STEADY_PERIODS - 1)
        start[("launch", duty)] = float(np.mean(parts[0][chosen]))
        end[("launch", duty)] = float(np.mean(parts[2][chosen]))
        start[("relaunch", duty)] = float(np.mean(parts[3][chosen]))
        end[("relaunch", duty)] = float(np.mean(parts[5][chosen]))

    codes = sorted(line["launch"])
    launch, relaunch = assemble(codes, line, start, end)
    launch = {duty: with_bow(codes, row, bows) for duty, row in launch.items()}
    relaunch = {duty: with_bow(codes, row, bows) for duty, row in relaunch.items()}
    checks = {"steady_code": steady,
              "line_path_difference_ps": max(abs(b - a) for a, b in both.values()),
              "bow_even_ps": float(np.max(np.abs(bows["even"]))),
              "bow_odd_ps": float(np.max(np.abs(bows["odd"]))),
              "stray_events": len(strays)}
    return list(range(chain.CODE_MAX + 1)), launch, relaunch, list(window), timing, checks


def parts_of(waves, count, strays=None):
    return pass_parts(waves.edges("clk_in", 1), waves.edges("q_rep", -1),
                      waves.edges("q_rep", 1), waves.edges("pulse", 1),
                      waves.edges("evt", 1), count, strays)


# ----------------------------------------------------------------------------
# TDC ring
# ----------------------------------------------------------------------------


def ring_nodes():
    """Sampled nodes in the encoder's ring order, each rising with the pulse."""
    forward = [f"xcoarse.tap{unit}" if unit % 2 == 0 else f"xcoarse.fwd{unit}"
               for unit in range(chain.UNITS)]
    return ["pulse"] + forward + ["far"]


def tdc_stimulus(timing):
    """Arm, then one launching and one strobing CLK_IN edge past the second lap.

    The run starts from zero, and the settling wave runs down the forward
    chain; tdc_mode rises only once that wave has left it, or the far end
    relaunches it as a second pulse.
    """
    transit = (chain.UNITS + 2) * timing.forward + timing.launch_zero
    lap = transit + timing.launch_zero
    mode = max(200.0, 100.0 + 1.5 * transit)
    first = mode + 80.0
    second = first + 1.5 * lap
    writes = [(mode - 20.0, {"tdc_arm": 1}), (mode, {"tdc_mode": 1, "rst": 0})]
    return chain.Stimulus([first, second], [first + 0.5 * (second - first), second + 100.0],
                          second + timing.launch_zero + 100.0, writes)


def ring_times(waves, nodes, launch_edge):
    """First-lap leading edges and widths at each node, and the lap at the line input."""
    leading, widths = [], []
    for node in nodes:
        rising = waves.edges(node, 1)
        falling = waves.edges(node, -1)
        rising = rising[rising > launch_edge]
        if len(rising) == 0:
            raise MeasureError(f"the pulse never reaches {node}")
        trailing = falling[falling > rising[0]]
        if len(trailing) == 0:
            raise MeasureError(f"the pulse at {node} never ends")
        leading.append(rising[0] - launch_edge)
        widths.append(trailing[0] - rising[0])
    again = waves.edges(nodes[0], 1)
    again = again[again > launch_edge + leading[0]]
    if len(again) == 0:
        raise MeasureError("the pulse does not come round to the line input again")
    return np.array(leading), np.array(widths), again[0] - launch_edge - leading[0]


def measure_ring(corner, timing):
    stimulus = tdc_stimulus(timing)
    nodes = ring_nodes()
    waves, _ = chain.simulate(corner, stimulus, ["clk_in", "strobe"] + nodes, "tables_tdc",
                              steps=one_step(corner))
    clock = waves.edges("clk_in", 1)
    if len(clock) != 2:
        raise MeasureError(f"{len(clock)} CLK_IN rising edges in the TDC run, 2 expected")
    forward, widths, lap = ring_times(waves, nodes, clock[0])
    strobes = waves.edges("strobe", 1)
    strobes = strobes[strobes > clock[1]]
    if len(strobes) == 0:
        raise MeasureError("no strobe after the second CLK_IN edge")
    return forward, lap, strobes[0] - clock[1], float(np.mean(widths[1:chain.UNITS + 1]))


# ----------------------------------------------------------------------------
# Detector offset
# ----------------------------------------------------------------------------
# Each run races q_rep against CLK_IN once, a period after a first edge pair
# at the same duty, through the input buffer's own receivers with the core's
# loads on ck_ref and qrx. clk_logic comes from a source in the divider's
# phase, and pd_early is read after retiming.

PERIOD_PS = 312.5
START_PS = 150.0
# The span covers a detector far off balance, so that a broken receiver
# reads as a large offset rather than as no flip at all.
SKEW_SPAN_PS = 32.0
BISECTIONS = 9
LAG_PS = 30.0

# pd_early was still moving 250 ps after the raced edge at the slow corner
RETIMED_PS = 350.0


def detector_deck(corner, cases, step):
    """Deck racing each (duty, skew) case on its own input buffer and detector."""
    start, edge = START_PS, chain.EDGE_PS
    lines = ["galdutylock detector offset", "* generated by galdutylock/tables.py",
             includes(corner), "Vcore supply 0 {vdd}", "Vbench bench_supply 0 {vdd}",
             f"Vlogic clk_logic 0 pwl(0 0 {start + LAG_PS + 20:.2f}p 0 "
             f"{start + LAG_PS + 20 + edge:.2f}p {{vdd}} "
             f"{start + PERIOD_PS + LAG_PS + 20:.2f}p {{vdd}} "
             f"{start + PERIOD_PS + LAG_PS + 20 + edge:.2f}p 0)",
             "Vlow low 0 0", "Rhigh bench_supply high {5.9k*kr}",
             "Cw_high high 0 {cwire*kc}"]
    for index, (duty, skew) in enumerate(cases):
        high = duty * PERIOD_PS - edge
        clock = [0, 0]
        for time in (start, start + PERIOD_PS):
            clock += [time, 0, time + edge, "{vdd}", time + edge + high, "{vdd}",
                      time + 2 * edge + high, 0]
        replica = [0, 0]
        for time in (start + skew, start + PERIOD_PS + skew):
            replica += [time, 0, time + edge, "{vdd}", time + 0.5 * PERIOD_PS, "{vdd}",
                        time + edge + 0.5 * PERIOD_PS, 0]

        def pwl(values):
            return " ".join(f"{v:.3f}p {w}" for v, w in zip(values[0::2], values[1::2]))

        lines += [f"* case {index}: duty {duty}, skew {skew:.4f} ps",
                  f"Vclock{index} clock_source{index} 0 pwl({pwl(clock)})",
                  f"Vreplica{index} replica_source{index} 0 pwl({pwl(replica)})",
                  f"Xclock{index} 0 bench_supply clock_source{index} clk_in{index} "
                  "BUFx4_ASAP7_75t_R",
                  f"Xreplica{index} 0 bench_supply replica_source{index} state{index} "
                  "BUFx4_ASAP7_75t_R",
                  f"Xstage{index} low low state{index} supply q_rep{index} supply 0 "
                  "dcc_outflop_stage",
                  f"Crep{index} q_rep{index} 0 {{20f*kc}}",
                  f"Xinbuf{index} clk_in{index} q_rep{index} low low high high low "
                  f"ck_ref{index} qrx{index} launch_a{index} launch_b{index} hold{index} "
                  f"ck_byp{index} byp_en{index} corr_en{index} byp_ack{index} supply 0 dcc_inbuf",
                  f"Xbbpd{index} qrx{index} ck_ref{index} clk_logic early{index} supply 0 dcc_bbpd",
                  f"Xdiv{index} ck_ref{index} divided{index} supply 0 dcc_div4",
                  f"Xtdc_clock{index} ck_ref{index} tdc_clock{index} supply 0 dcc_pulsegen_inv",
                  f"Cearly{index} early{index} 0 {{1f*kc}}"]
        # wires of the core, also on nets whose far block is absent
        lines += [f"Cw_{net}{index} {net}{index} 0 {{cwire*kc}}"
                  for net in ("ck_ref", "qrx", "launch_a", "launch_b", "hold", "ck_byp",
                              "byp_en", "corr_en", "byp_ack", "divided", "tdc_clock")]
    stop = start + PERIOD_PS + LAG_PS + RETIMED_PS
    race_edge = start + PERIOD_PS - 2 * SKEW_SPAN_PS - LAG_PS
    lines += [chain.OPTION_LINE, ".control",
              "set num_threads=1", f"tran 1p {stop:.1f}p 0 {step}p uic",
              f"let half = {corner.vdd / 2}"]
    for index in range(len(cases)):
        lines += [f"let early_level{index} = v(early{index})[length(time) - 1]",
                  f'echo "early{index} = $&early_level{index}"',
                  f"meas tran clock_edge{index} when v(clk_in{index})=$&half rise=1 "
                  f"td={race_edge:.1f}p",
                  f"meas tran replica_edge{index} when v(q_rep{index})=$&half rise=1 "
                  f"td={race_edge:.1f}p",
                  f"let skew{index} = 1e12*(replica_edge{index} - clock_edge{index})",
                  f'echo "skew{index} = $&skew{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def race(corner, cases, name):
    """For each (duty, skew) case, 1 where q_rep read early, and the skew
    between the input buffer's pins, which the bisection reports."""
    log = chain.run_stepped(lambda step: detector_deck(corner, cases, step), corner.folder,
                            name, one_step(corner))
    levels = figures(log)
    decisions = []
    for index in range(len(cases)):
        level, skew = levels.get(f"early{index}"), levels.get(f"skew{index}")
        if level is None or skew is None:
            raise MeasureError(f"{name}: no pd_early level or pin skew for case {index}")
        if abs(level - corner.vdd / 2) < 0.25 * corner.vdd:
            raise MeasureError(f"{name}: pd_early of case {index} sits at {level:.3f} V")
        decisions.append((int(level > corner.vdd / 2), skew))
    return decisions


def bisect_offsets(decide, duties, span, rounds):
    """Pin skew at which each duty's decision flips from early to late.

    decide takes a list of (duty, source skew) cases and returns (1 for
    early, pin skew) for each. A first race at zero source skew gives the
    drivers' own skew, and the bisection runs over span either side of the
    source skew that cancels it. The answer is the middle of the last
    bracket in pin skew; one that never left an end of the span raises.
    """
    centre = [-pin for _, pin in decide([(duty, 0.0) for duty in duties])]
    low = [[c - span, None] for c in centre]
    high = [[c + span, None] for c in centre]
    for _ in range(rounds):
        middle = [(a[0] + b[0]) / 2 for a, b in zip(low, high)]
        for index, (early, pin) in enumerate(decide(list(zip(duties, middle)))):
            (low if early else high)[index] = [middle[index], pin]
    if any(a[1] is None or b[1] is None for a, b in zip(low, high)):
        raise MeasureError(f"the decision does not flip within {span} ps of zero skew")
    return [(a[1] + b[1]) / 2 for a, b in zip(low, high)]


def measure_detector(corner):
    count = [0]

    def decide(cases):
        count[0] += 1
        return race(corner, cases, f"tables_bbpd{count[0]}")

    return bisect_offsets(decide, list(DUTIES.values()), SKEW_SPAN_PS, BISECTIONS)


# ----------------------------------------------------------------------------
# Lock deck
# ----------------------------------------------------------------------------
# The whole core at the lock codes with the port on the corrected clock, as
# the loop runs after lock. Its passes give each path's shift from the bypass
# rows there. Its input periods are then stepped so that q_rep meets the next
# input edge at skews across the detector's flip point, and each race is read
# at the detector's capture flop, so the flip point comes through the loop's
# own receivers, detector and loads at the bench's own time step.

LOCK_BYPASS_PERIODS = 4       # at the lock codes in bypass, the first not read
LOCK_LEAD_PERIODS   = 4       # from the port's request: handshake, then settling
RACE_COUNT          = 12
RACE_SPAN_PS        = (-3.5, 2.0)  # period changes about the lock codes' own skew
CAPTURE_READ        = 0.6     # periods after the raced edge
RACE_OVERLAP_PS     = 0.5     # early and late reads that may interleave
PORT_MATCH_PS       = 5.0     # CLK_OUT against q_rep falling on the corrected clock
CAPTURED            = "xbbpd.captured"
LOCK_PROBES         = ["clk_in", "q_rep", "clk_out", CAPTURED]


@dataclass
class LockDeck:
    shift_ps:  dict
    flip_ps:   float
    skews_ps:  list
    early:     list


def race_offsets():
    """Period changes of the races, ps, from the shortest skew to the longest.

    The lock deck's codes meet the flip point on the bypass rows alone. In
    the clean-clone run of d4b6bc8 the flip lay at period changes of 0.77,
    0.60 and -0.76 ps at tt, ss and ff, so the span ends 1.2 ps beyond the
    latest of them and leaves at least three late reads. The races start
    where they always have, since a read near the flip depends on the races
    before it (galdutylock design failures and fixes, 4.7). A span missed on
    one side brings the centred second deck of measure_lock.
    """
    return list(np.linspace(RACE_SPAN_PS[0], RACE_SPAN_PS[1], RACE_COUNT))


def lock_stimulus(timing, codes, period_ps, duty, offsets=None):
    """Reset, the lock codes once the start-up pulse has passed their turns,
    launches, bypass periods, the port's switch to the corrected clock, lead
    periods, then races at stepped periods. Race k's period is period_ps
    less its offset (race_offsets() where none are given), so a longer skew
    comes from a shorter period."""
    fall, rise = codes
    first_write = chain.first_code_write(timing, fall, rise)
    settle = chain.SETTLE * timing.launch_zero
    first = max(chain.FIRST_EDGE_PS, first_write + settle - timing.driver)
    steady = LOCK_BYPASS_PERIODS + LOCK_LEAD_PERIODS
    offsets = race_offsets() if offsets is None else offsets
    periods = [period_ps] * steady + [period_ps - offset for offset in offsets]
    rising = [first]
    for period in periods:
        rising.append(rising[-1] + period)
    falling = [edge + duty * period for edge, period in zip(rising, periods + [period_ps])]
    writes = [(first_write, chain.code_inputs(fall, rise))] + chain.startup_writes(first)
    writes.append((rising[LOCK_BYPASS_PERIODS - 1] + 0.5 * period_ps, {"byp_req": 0}))
    return chain.Stimulus(rising, falling, rising[-1] + period_ps, writes)


def period_reads(clock_rising, q_falling, q_rising, out_falling, periods, corrected, period_ps):
    """Launch, relaunch and skew of each period in periods, in the port mode
    given by corrected.

    A period's q_rep edges follow its own input edge, and its skew is q_rep
    rising less the next input edge. On the corrected clock CLK_OUT falls
    with q_rep, and in bypass it does not.
    """
    clock_rising = np.asarray(clock_rising, dtype=float)
    launch, relaunch, skew = [], [], []
    if len(clock_rising) < max(periods) + 2:
        raise MeasureError(f"{len(clock_rising)} input edges, {max(periods) + 2} needed")
    for index in periods:
        start, following = clock_rising[index], clock_rising[index + 1]
        falls = q_falling[(q_falling > start) & (q_falling < following)]
        if len(falls) != 1:
            raise MeasureError(f"period {index} holds {len(falls)} q_rep falling edges, "
                               "one expected")
        rises = q_rising[q_rising > falls[0]]
        if len(rises) == 0 or abs(rises[0] - following) > 0.25 * period_ps:
            raise MeasureError(f"period {index}: q_rep does not rise near the next input edge")
        matched = np.any(np.abs(np.asarray(out_falling) - falls[0]) < PORT_MATCH_PS)
        if matched != corrected:
            raise MeasureError(f"period {index}: the port is not "
                               f"{'on the corrected clock' if corrected else 'in bypass'}")
        launch.append(falls[0] - start)
        relaunch.append(rises[0] - falls[0])
        skew.append(rises[0] - following)
    return np.array(launch), np.array(relaunch), np.array(skew)


def race_reads(clock_rising, q_falling, q_rising, out_falling, captured, first, period_ps, half):
    """Launch, relaunch, skew and early read of each race from period first
    to the last whole period, all on the corrected clock.

    captured(t) is the capture flop's level, read CAPTURE_READ periods after
    the raced input edge.
    """
    clock_rising = np.asarray(clock_rising, dtype=float)
    races = list(range(first, len(clock_rising) - 1))
    if not races:
        raise MeasureError(f"{len(clock_rising)} input edges, more than {first + 1} needed")
    launch, relaunch, skew = period_reads(clock_rising, q_falling, q_rising, out_falling, races,
                                          True, period_ps)
    early = []
    for index in races:
        level = captured(clock_rising[index + 1] + CAPTURE_READ * period_ps)
        if abs(level - half) < 0.5 * half:
            raise MeasureError(f"race {index}: the capture flop sits at {level:.3f} V")
        early.append(int(level > half))
    return launch, relaunch, skew, early


def flip_point(skews, early):
    """Skew at which the reads turn from early to late: the middle of the
    latest early read and the earliest late read.

    Reads may interleave by RACE_OVERLAP_PS about the flip; a wider overlap,
    a late read at the shortest skews or fewer than two reads of either kind
    raises.
    """
    skews = np.asarray(skews, dtype=float)
    early = np.asarray(early, dtype=int)
    if len(skews) != len(early) or not np.all(np.isfinite(skews)):
        raise MeasureError("skews and reads do not pair up")
    if np.sum(early) < 2 or np.sum(1 - early) < 2:
        raise MeasureError(f"{int(np.sum(early))} early and {int(np.sum(1 - early))} late reads "
                           f"over {skews.min():.2f} to {skews.max():.2f} ps, two of each needed")
    latest_early = float(np.max(skews[early == 1]))
    earliest_late = float(np.min(skews[early == 0]))
    if latest_early - earliest_late > RACE_OVERLAP_PS:
        raise MeasureError(f"early reads up to {latest_early:.2f} ps and late reads from "
                           f"{earliest_late:.2f} ps do not split at one skew")
    return (latest_early + earliest_late) / 2


def centred_offsets(offsets, skews):
    """Race offsets moved so that their skews centre on zero, from the
    skews that offsets gave."""
    offsets, skews = np.asarray(offsets, dtype=float), np.asarray(skews, dtype=float)
    if offsets.shape != skews.shape or not np.all(np.isfinite(skews)):
        raise MeasureError("race skews and offsets do not pair up")
    middle = float(np.mean(skews - offsets)) + float(np.mean(offsets))
    return list(offsets - middle)


def measure_lock(corner, timing, draft, codes, period_ps, duty):
    """The lock deck at codes (fall, rise), the input period and duty,
    against the rows of draft at that duty.

    The races span the skews that the bypass rows predict at the lock codes.
    Where every race reads the same way, the port's shift at these loads lies
    outside that span (with doubled wire loads, every race read late over
    0.22 to 7.49 ps at ss), and a second lock deck runs its races centred on
    the skews that the first one read.
    """
    deck = lock_deck(corner, timing, draft, codes, period_ps, duty, race_offsets(),
                     "tables_lock")
    if one_sided(deck.early):
        offsets = centred_offsets(race_offsets(), deck.skews_ps)
        deck = lock_deck(corner, timing, draft, codes, period_ps, duty, offsets,
                         "tables_lock_centred")
    return replace(deck, flip_ps=flip_point(deck.skews_ps, deck.early))


def one_sided(early):
    """True where fewer than two races read early or fewer than two late."""
    early = np.asarray(early, dtype=int)
    return bool(np.sum(early) < 2 or np.sum(1 - early) < 2)


def lock_deck(corner, timing, draft, codes, period_ps, duty, offsets, name):
    """One lock deck with the races at offsets, its flip point not yet read."""
    stimulus = lock_stimulus(timing, codes, period_ps, duty, offsets)
    waves, _ = chain.simulate(corner, stimulus, LOCK_PROBES, name, steps=one_step(corner))
    time, level = waves.columns["time"], waves.columns[CAPTURED]
    edges = (waves.edges("clk_in", 1), waves.edges("q_rep", -1), waves.edges("q_rep", 1),
             waves.edges("clk_out", -1))
    bypass = period_reads(*edges, range(1, LOCK_BYPASS_PERIODS), False, period_ps)
    launch, relaunch, skew, early = race_reads(
        *edges, lambda when: float(np.interp(when, time, level)),
        LOCK_BYPASS_PERIODS + LOCK_LEAD_PERIODS, period_ps, waves.half)
    rows = {"launch": draft.pass_ps(codes[0], "launch", duty),
            "relaunch": draft.pass_ps(codes[1], "relaunch", duty)}
    shift = {"bypass": {"launch": float(np.mean(bypass[0])) - rows["launch"],
                        "relaunch": float(np.mean(bypass[1])) - rows["relaunch"]},
             "corrected": {"launch": float(np.mean(launch)) - rows["launch"],
                           "relaunch": float(np.mean(relaunch)) - rows["relaunch"]}}
    return LockDeck(shift, None, [float(s) for s in skew], early)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------


def measure_with_checks(corner, around_ps=None, reach=None):
    """Block tables and the figures that check their split of the passes.

    With around_ps, a half period or a pair of them, only the unit
    boundaries within reach codes of those passes are timed; None times
    every boundary.
    """
    draft, (offset20, offset80) = beside_detector(
        corner, lambda: measure_draft(corner, around_ps, reach))
    return tables_from_draft(corner, draft, offset20, offset80), draft["checks"]


def beside_detector(corner, measure):
    """measure() and the detector's offsets at 20 % and 80 % duty, whose
    decks run beside measure's."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        detector = pool.submit(measure_detector, corner)
        return measure(), detector.result()


# ----------------------------------------------------------------------------
# Tables of each bench
# ----------------------------------------------------------------------------
# The model and loop benches each measure their own draft in their own run
# folder and read nothing that another bench or an earlier run wrote. The
# model bench times every boundary of its sweep window, and the loop bench
# only those near its own half period, where its run stays.


def measure_draft(corner, around_ps=SWEEP_PASSES_PS, reach=SWEEP_REACH, split=False):
    """Bypass rows, by default over the model's sweep window, the ring and
    the checks; with split, the codes deck runs as two halves."""
    timing, ends, strays = measure_ends(corner)
    with ThreadPoolExecutor(max_workers=3) as pool:
        ring = pool.submit(measure_ring, corner, timing)
        codes, launch, relaunch, window, timing, checks = passes_from(
            corner, timing, ends, strays, around_ps, reach, pool, split)
        forward, lap, strobe, width = ring.result()
    return {"codes": [int(c) for c in codes], "launch": launch, "relaunch": relaunch,
            "window": [int(c) for c in window], "timing": asdict(timing),
            "checks": {name: float(value) for name, value in checks.items()},
            "ring": {"forward": [float(v) for v in forward], "lap": float(lap),
                     "strobe": float(strobe), "width": float(width)}}


def tables_from_draft(corner, draft, offset20=0.0, offset80=None):
    """BlockTables from a draft and the detector offsets at 20 % and 80 %."""
    offsets = [offset20] + ([] if offset80 is None else [offset80])
    ring = draft["ring"]
    return BlockTables(corner=corner.name, codes=draft["codes"],
                       launch_ps=draft["launch"], relaunch_ps=draft["relaunch"],
                       forward_ps=ring["forward"], lap_ps=ring["lap"],
                       strobe_ps=ring["strobe"], pulse_width_ps=ring["width"],
                       detector_offset_ps=float(np.mean(offsets)),
                       detector_offset_worst_ps=max(offsets, key=abs),
                       detector_offset_20_ps=offset20, detector_offset_80_ps=offset80,
                       measured_codes=draft["window"])


def draft_figures(draft):
    """The draft's stray evt edges and its span of timed codes."""
    low, high = draft["window"]
    return {"draft_stray_events": int(draft["checks"]["stray_events"]),
            "draft_low_code": low, "draft_high_code": high}


def measure_for_model(corner):
    """Block tables of the model bench over its sweep window, with the
    detector's offsets at 20 % and 80 % duty, whose decks run beside the
    draft's. Returns the tables and the draft's figures."""
    draft, (offset20, offset80) = beside_detector(corner, lambda: measure_draft(corner))
    return tables_from_draft(corner, draft, offset20, offset80), draft_figures(draft)


def measure_for_loop(corner, period_ps, duty, lock_codes):
    """Block tables of the loop bench at the input period and duty, the lock
    deck, and the draft's figures.

    The draft times the boundaries within WINDOW_REACH codes of the bench's
    half period. lock_codes(draft) gives the lock codes on the draft tables,
    with a detector offset of zero, and the lock deck at those codes, period
    and duty then gives each port mode's shift from the rows there and the
    detector offset at that duty, detector_offset_ps. No offset at 20 % or
    80 % is measured apart from it.
    """
    measured = measure_draft(corner, period_ps / 2, WINDOW_REACH, split=True)
    draft = tables_from_draft(corner, measured, 0.0, 0.0)
    lock = [int(code) for code in lock_codes(draft)]
    deck = measure_lock(corner, chain.Timing(**measured["timing"]), draft, lock, period_ps, duty)
    tables = replace(draft, detector_offset_ps=deck.flip_ps, detector_offset_worst_ps=deck.flip_ps,
                     detector_offset_20_ps=None, detector_offset_80_ps=None,
                     lock_shift_ps=deck.shift_ps, lock_codes=lock, lock_duty=duty)
    return tables, deck, draft_figures(measured)


def main():
    try:
        corner = corner_from_environment()
        tables, checks = measure_with_checks(corner)
    except (SpiceError, MeasureError, TableError, ValueError) as failure:
        print(f"tables failed: {failure}", file=sys.stderr)
        return 1
    (corner.folder / "tables.json").write_text(tables.to_json())
    figures = {"pass_zero_ps": tables.pass_ps(0, "launch", 0.5),
               "pass_max_ps": tables.pass_ps(chain.CODE_MAX, "launch", 0.5),
               "relaunch_zero_ps": tables.pass_ps(0, "relaunch", 0.5),
               "detector_offset_ps": tables.detector_offset_ps,
               "detector_offset_worst_ps": tables.detector_offset_worst_ps,
               "lap_ps": tables.lap_ps, "strobe_ps": tables.strobe_ps,
               "pulse_width_ps": tables.pulse_width_ps, **checks,
               "cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
