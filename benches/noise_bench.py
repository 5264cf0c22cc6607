# ============================================================================
# noise_bench.py              random jitter estimate from .noise sensitivities
# ============================================================================
"""Random jitter that the pass path adds to CLK_OUT at 3.2 GHz, an estimate.

ngspice's devices are silent in a transient and it has no periodic noise
analysis, so the jitter is estimated from .noise analyses and charge-kick
sensitivities at the lock codes of 3.2 GHz and 20 % input duty, taken
straight from the corner's timing (pass 2 half the period, pass 1 ending
the period one steady gap, about 10 ps, before q_rep's edge would meet the
next input edge):

1. A short run at codes 0 and 224 gives the straight-line timing and the
   lock codes. A run of one period at the lock codes, from that run's
   settled state, gives every stage's crossing of half supply in both
   passes (a pulse node's leading edge, a toggle node's change), the
   node's slew there, and the voltages of the whole chain at that instant,
   the stage's crossing bias.
2. A .noise analysis with every node held at a crossing bias (through a
   100 H inductor, open in the band) gives the noise voltage at the
   crossing node from every device of the chain. Its rms over the band
   over the node's slew is the stage's own timing noise. Nodes of one
   kind, the same cell with the same load, share one analysis, the flop
   state has one for each pass and the line's two ends one each.
3. A run of thirteen periods at the lock codes, from the one-period run's
   state, carries 21 Gaussian charge kicks, one in each pass of a period,
   each 2 ps before a crossing. The kicked node's own crossing shift and
   the shift of the period's q_rep edge give the stage's weight on the
   output edge, and the last kicked period repeats two kicks at twice the
   charge. A kind that is not kicked takes the weight of a stand-in of the
   same role.
4. The weighted stage noises add in power. The rising edge of CLK_OUT
   follows both passes and gives rj_rms_ps, and the falling edge, which
   follows pass 1 alone, gives rj_fall_ps. Each source's share of the
   rising edge is printed apart,
   and noise_stages.txt and noise_kicks.txt in the corner's folder hold
   every crossing and every kick.

The chain holds the port in bypass, so CLK_OUT's edges are read on q_rep,
whose replica stage is the port stage's copy. The kit's clock driver and
the bench's sources are not the corrector's and add nothing.

The estimate leaves out flicker noise below the band, where the loop's
tracking follows the phase, supply and substrate noise, the noise of the
logic's code writes, and the loop's own dither, which the loop bench
measures as deterministic period jitter. Each crossing's noise is the
frozen-bias noise of that instant, a cyclostationary source read at one
point of its cycle, and the stages' noises are taken as uncorrelated. The
weights carry about 0.15 ps of reading error on shifts of about 1 ps (the
deck's time points differ from period to period) and the memory of the
period before, so those of stages on the pulse's path read from about
0.75 to 1.45 where 1 is expected.
"""
import re
import resource
import sys
from dataclasses import dataclass

import numpy as np

from galdutylock import chain, measure
from galdutylock.measure import MeasureError
from galdutylock.spice import SpiceError, corner_from_environment, includes, run

PERIOD_PS = 312.5
DUTY = 0.2

# Noise band. The loop's tracking follows slower phase wander, so the band
# starts at 1 MHz. It ends at 1 THz, above every node's pole, since an
# edge samples the whole white noise of its node once a period: what lies
# above half the clock frequency folds below it and does not go away. The
# band to half the clock frequency alone is printed beside it.
BAND_HZ = (1e6, 1e12)
POINTS_PER_DECADE = 10
NYQUIST_HZ = 0.5e12 / PERIOD_PS

# Holds a node at its crossing bias for the operating point: 100 H is
# 628 Mohm at 1 MHz, far above any node's own impedance in the band.
HOLD_HENRY = 100.0

# Short code pair for the timing run: straight-line delays from code 0 to
# 224 cover the lock codes at every corner (about 40 at ss to 180 at ff).
TIMING_CODE = 224
TIMING_PASS_PS = 330.0

# Periods at the lock codes that are not read after a settled start, which
# runs the first pass up to 0.2 ps slow
LEAD_PERIODS = 1

# ----------------------------------------------------------------------------
# Stages of the pass path
# ----------------------------------------------------------------------------
# Each candidate node is a stage's output, grouped by kind: the same cell
# with the same load. A pulse node idles at one level and its leading edge
# leaves it; a toggle node changes level once a pass. The flop's state port
# and the pass select switch the codes between the passes and lie off the
# pulse's path; their kicks show what they add.

KINDS = {
    "receiver": ["xinbuf.ckb"],
    "launch_a": ["launch_a"],
    "launch_b": ["launch_b"],
    "section": ["xpulsegen.nxa", "xpulsegen.nxb"],
    "pulse": ["pulse"],
    "head": ["xcoarse.fwd0"],
    "forward": [f"xcoarse.fwd{k}" for k in range(1, chain.UNITS)],
    "tap": [f"xcoarse.tap{k}" for k in range(0, chain.UNITS, 2)],
    "enter": [f"xcoarse.enter{k}" for k in range(chain.UNITS)],
    "merge": [f"xcoarse.merge_a{k}" for k in range(1, chain.UNITS - 1)]
             + [f"xcoarse.merge_b{k}" for k in range(1, chain.UNITS)],
    "merge_tail": ["xcoarse.merge_b0"],
    "end": ["ca", "cb"],
    "sum": ["xfine.sum"],
    "evt": ["evt"],
    "evt_b": ["xoutflop.evt_b"],
    "state": ["xoutflop.state"],
    "port": ["xoutflop.q_b", "q"],
    "select": ["xselect.turn_selected", "xselect.turn_fall", "xselect.turn_rise",
               "xselect.rise_selected", "xselect.weight_fall", "xselect.weight_rise"],
    "leg": ["xoutflop.xrep.corr_leg"],
    "mux": ["xoutflop.xrep.mux"],
    "taper": ["xoutflop.xrep.drive_2"],
    "driver": ["q_rep"],
}
TOGGLE_KINDS = ("state", "port", "select", "leg", "mux", "taper", "driver")

# Sources reported apart, as groups of kinds
SOURCES = {
    "inbuf": ("receiver", "launch_a", "launch_b"),
    "pulsegen": ("section", "pulse"),
    "line": ("head", "forward", "tap", "enter", "merge", "merge_tail", "end"),
    "fine": ("sum", "evt"),
    "outflop": ("evt_b", "state", "leg", "mux", "taper", "driver"),
    "select": ("port", "select"),
}

# The line's two ends are different cells with the same load, a .noise
# analysis each
PER_NODE_NOISE = ("end",)

# Kinds with one .noise analysis for both passes. Pulse nodes cross in one
# direction in every pass. The state port, the select and the output stage
# cross in both, and take the analysis of their kicked crossing for both,
# within the bench's CPU time; the flop state has one for each pass.
SHARED_NOISE = ("receiver", "section", "pulse", "head", "forward", "tap", "enter", "merge",
                "merge_tail", "end", "sum", "evt", "evt_b", "port", "select", "leg", "mux", "taper",
                "driver")

# Kicks, a period each: (kind kicked in pass 1, kind kicked in pass 2). A
# pass-1 kick moves both q_rep edges alike, so the pass-2 kick is read on
# pass 2 alone. The select switches between the passes and moves the next
# pass, so it has a period of its own, read on both edges. The last kicked
# period repeats the forward kicks at twice the charge. A kind kicked
# nowhere takes the weight of its stand-in, the same role in the path.
KICK_PERIODS = (
    ("receiver", "launch_b"),
    ("launch_a", "section"),
    ("pulse", "forward"),
    ("forward", "enter"),
    ("merge", "end"),
    ("sum", "evt"),
    ("state", "evt_b"),
    ("mux", "leg"),
    ("driver", "taper"),
    ("select", None),
)
LINEAR_KIND = "forward"
STAND_IN = {"head": "forward", "tap": "enter", "merge_tail": "merge", "port": "select"}

# A kick must move its node's own crossing by more than this to be read
KICK_FLOOR_PS = 0.3

# Kick charge by kind, aC: about 75 mV on the node's capacitance, which
# moves its own crossing by about 1 ps. The deck's time points differ from
# period to period, and a crossing read between them moves by up to 0.15 ps
# with no kick at all, so a smaller kick reads mostly that. Twice the
# charge on a forward node of the line, 0.15 fC, still keeps the pulse.
KICK_AC = {"receiver": 120.0, "launch_a": 150.0, "launch_b": 150.0, "section": 120.0,
           "pulse": 150.0, "forward": 75.0, "enter": 75.0, "merge": 75.0, "end": 150.0,
           "sum": 300.0, "evt": 300.0, "evt_b": 150.0, "state": 225.0, "port": 90.0,
           "select": 150.0, "leg": 300.0, "mux": 600.0, "taper": 1200.0, "driver": 2250.0}

# Gaussian kick, 1 ps wide, centred 2 ps before the crossing. It has no
# corners, so it adds no breakpoint and every period keeps the same steps.
KICK_SIGMA_PS = 1.0
KICK_LEAD_PS = 2.0

# The weight at twice the charge must agree within this fraction
LINEARITY_TOLERANCE = 0.25


def kind_of(node):
    for name, nodes in KINDS.items():
        if node in nodes:
            return name
    raise SpiceError(f"{node} is of no stage kind")


def source_of(kind):
    for name, kinds in SOURCES.items():
        if kind in kinds:
            return name
    raise SpiceError(f"kind {kind} belongs to no source")


def line_paths(code):
    """Line nodes a pass at code crosses, each with its share of the output.

    The interpolator's output time is the weighted mean of its two inputs'
    times, so a node on chain A's path alone counts with A's share.
    """
    levels = chain.encode(code)
    weight = sum(levels[f"w{i}"] for i in range(chain.CODES_PER_UNIT)) / chain.CODES_PER_UNIT
    shares = {"a": 1.0 - weight, "b": weight}
    turns = {}
    for unit in chain.turn_units(code):
        if unit < chain.UNITS:
            turns["a" if unit % 2 == 0 else "b"] = unit
    paths = {}
    for side, unit in turns.items():
        nodes = [f"xcoarse.fwd{k}" for k in range(unit + 1)]
        if side == "a":
            nodes += [f"xcoarse.tap{unit}", f"xcoarse.enter{unit}"]
            nodes += [f"xcoarse.merge_a{k}" for k in range(unit, 0, -1)] + ["ca"]
        else:
            nodes += [f"xcoarse.enter{unit}"]
            nodes += [f"xcoarse.merge_b{k}" for k in range(unit, -1, -1)] + ["cb"]
        for node in nodes:
            paths[node] = paths.get(node, 0.0) + shares[side]
    return {node: share for node, share in paths.items() if share > 0}, shares


# ----------------------------------------------------------------------------
# Lock codes and stimulus
# ----------------------------------------------------------------------------


def lock_codes(timing, period_ps=PERIOD_PS):
    """Fall and rise codes of lock from the straight-line timing.

    In lock pass 2, CLK_OUT's low phase, takes half the period, and the two
    passes fill the period, so that q_rep rises on the next CLK_IN edge.
    The straight line misses the passes by up to 6 ps, and a q_rep edge
    past the next input edge is not read, so pass 1 ends one steady gap of
    the chain (a tenth of the code-0 pass) earlier.
    """
    gap = chain.STEADY_GAP * timing.launch_zero
    rise = int(round((0.5 * period_ps - timing.relaunch_zero) / timing.relaunch_slope))
    fall = int(round((period_ps - gap - timing.relaunch(rise) - timing.launch_zero)
                     / timing.launch_slope))
    if not all(0 <= code <= TIMING_CODE for code in (fall, rise)):
        raise MeasureError(f"lock codes {fall, rise} lie outside the timed codes 0 to "
                           f"{TIMING_CODE}")
    return fall, rise


def settled_stimulus(timing, codes, periods, step, period_ps=PERIOD_PS, duty=DUTY):
    """CLK_IN at the period and duty from a settled state, at fixed codes.

    The codes, the reset release and the launch enable are in the vector at
    time zero, and every edge lies on the corner's step. The run goes on for
    a settling gap after the last period, since the straight-line codes
    leave q_rep's last rising edge a few ps either side of the period's end.
    """
    levels = chain.code_inputs(*codes)
    levels.update({"rst": 0, "launch_en": 1})
    first = step * np.ceil(chain.SETTLE * timing.launch_zero / step)
    rising = [first + index * period_ps for index in range(periods)]
    falling = [edge + duty * period_ps for edge in rising]
    stop = rising[-1] + period_ps + timing.driver + chain.SETTLE * timing.launch_zero
    return chain.Stimulus(rising, falling, stop, [(0.0, levels)])


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------


@dataclass
class Crossing:
    """A stage's output crossing half supply within one pass, times in ps."""
    node: str
    kind: str
    pass_number: int
    instant: float
    direction: int
    slew: float
    share: float = 1.0


def crossing_slew(time, signal, instant):
    """Magnitude of the slope, V/ps, between the samples around instant."""
    time = np.asarray(time, dtype=float)
    index = int(np.searchsorted(time, instant))
    if index < 1 or index >= len(time):
        raise MeasureError(f"no samples around {instant:.1f} ps")
    slope = (signal[index] - signal[index - 1]) / (time[index] - time[index - 1])
    if not np.isfinite(slope) or slope == 0:
        raise MeasureError(f"no slope at {instant:.1f} ps")
    return abs(float(slope))


def first_crossing(time, signal, level, start, end, direction=None):
    """First crossing of level between start and end, in direction if given."""
    found = []
    for sense in ((direction,) if direction else (1, -1)):
        edges = measure.crossings(time, signal, level, sense)
        edges = edges[(edges > start) & (edges < end)]
        if len(edges):
            found.append((float(edges[0]), sense))
    if not found:
        return None
    return min(found)


def pass_crossings(columns, half, windows, idle, codes, after=None):
    """Crossings of every candidate stage in the two passes of one period.

    windows holds pass 1's and pass 2's start and end, codes their codes.
    A pulse node's edge leaves the level it holds at idle; line nodes count
    only on the pass's path, with their share. A toggle node that does not
    change in pass 1 is looked for in after, the start of the next period,
    where a run of one period from a settled state shows the pass switch
    that ends pass 2.
    """
    time = columns["time"]
    found = []
    for number, ((start, end), code) in enumerate(zip(windows, codes), 1):
        path, _ = line_paths(code)
        for kind, nodes in KINDS.items():
            for node in nodes:
                if node not in columns:
                    raise SpiceError(f"{node} was not written")
                share = 1.0
                if node.startswith("xcoarse.") or node in ("ca", "cb"):
                    if node not in path:
                        continue
                    share = path[node]
                signal = columns[node]
                direction = None
                if kind not in TOGGLE_KINDS:
                    direction = -1 if np.interp(idle, time, signal) > half else 1
                edge = first_crossing(time, signal, half, start, end, direction)
                if edge is None and number == 1 and after and kind in TOGGLE_KINDS:
                    edge = first_crossing(time, signal, half, *after)
                if edge is None:
                    continue
                found.append(Crossing(node, kind, number, edge[0], edge[1],
                                      crossing_slew(time, signal, edge[0]), share))
    return sorted(found, key=lambda c: (c.pass_number, c.instant))


def period_windows(clock_edge, q_falling, q_rising, period_ps=PERIOD_PS, margin=5.0):
    """Pass windows of the period starting at clock_edge: pass 2 from q_rep
    falling to q_rep rising, pass 1 from a period before that rising edge,
    or margin before the input edge if that is earlier, to q_rep falling.
    Each takes the q_rep edge ending it."""
    falls = q_falling[q_falling > clock_edge]
    if not len(falls):
        raise MeasureError(f"no q_rep falling edge after {clock_edge:.1f} ps")
    rises = q_rising[q_rising > falls[0]]
    if not len(rises):
        raise MeasureError(f"no q_rep rising edge after {falls[0]:.1f} ps")
    fall, rise = falls[0] + 0.01, rises[0] + 0.01
    return ((min(rise - period_ps, clock_edge - margin), fall), (fall, rise))


# ----------------------------------------------------------------------------
# Noise at a crossing bias
# ----------------------------------------------------------------------------

# Nodes driven by the deck's own sources, never held
DRIVEN = ("supply", "bench_supply", "clock_source")


def held_nodes(core, state):
    """Nodes to hold at the crossing bias: every node the transient wrote,
    less those the deck's sources drive."""
    inputs = [f"{name}_s" for name in core.inputs]
    missing = [node for node in ["clock_source"] + inputs if node not in state]
    if missing:
        raise SpiceError(f"the crossing state lacks the driven nodes {missing[:5]}")
    driven = set(DRIVEN) | set(inputs) | {"0", "gnd"}
    return sorted(node for node in state if node not in driven)


def noise_deck(corner, core, state, output, name):
    """Deck of one .noise analysis at the node voltages of state, with the
    noise voltage at output and a current injected there as its input."""
    lines = [f"galdutylock noise at the crossing of {output}, {name}",
             "* generated by benches/noise_bench.py",
             includes(corner),
             "",
             "* supplies and CLK_IN at the crossing instant",
             "Vcore supply 0 {vdd}",
             "Vbench bench_supply 0 {vdd}",
             f"Vclock clock_source 0 dc {state['clock_source']:.6e}",
             "Xdriver 0 bench_supply clock_source clk_in BUFx4_ASAP7_75t_R",
             "",
             "* logic inputs at their levels, through the kit x1 driver resistance"]
    lines += [f"Vin_{n} {n}_s 0 dc {state[n + '_s']:.6e}" for n in core.inputs]
    lines += [f"Rin_{n} {n}_s {n} {{5.9k*kr}}" for n in core.inputs]
    lines += ["", "* core blocks and wire loads as in dcc_core"]
    lines += [chain.top_level(line) for line in core.body]
    lines += ["", "* logic wires and port load"]
    lines += [f"Cw_{n} {n} 0 {{cwire*kc}}" for n in core.inputs + core.outputs]
    lines += ["Cport clk_out 0 {20f*kc}", "", "* every other node held at the crossing bias"]
    for index, node in enumerate(held_nodes(core, state)):
        lines += [f"Lhold{index} {node} hold{index} {HOLD_HENRY:g}",
                  f"Vhold{index} hold{index} 0 dc {state[node]:.6e}"]
    start, stop = BAND_HZ
    lines += ["",
              "* unit current into the crossing node, the analysis' input",
              f"Iprobe 0 {output} dc 0 ac 1",
              "",
              "* no klu: .noise does not run with it",
              ".option method=trap abstol=1e-10 vntol=1e-5",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              f"noise v({output}) Iprobe dec {POINTS_PER_DECADE} {start:g} {stop:g}",
              "setplot noise1",
              f"wrdata {name}_spectrum.txt onoise_spectrum inoise_spectrum",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Noise spectra
# ----------------------------------------------------------------------------


def read_spectrum(path):
    """Frequency, output noise (V/rtHz) and input noise (A/rtHz) columns of
    a wrdata file of one .noise analysis."""
    if not path.is_file():
        raise SpiceError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as bad:
        raise SpiceError(f"{path}: {bad}") from None
    if data.shape[1] != 3 or data.shape[0] < 2:
        raise SpiceError(f"{path} holds {data.shape} values, 3 columns expected")
    frequency, output, current = data.T
    if not (np.all(np.isfinite(data)) and np.all(np.diff(frequency) > 0)
            and np.all(output >= 0) and np.all(current >= 0)):
        raise SpiceError(f"{path}: frequencies not increasing or densities not finite")
    return frequency, output, current


def band_rms(frequency, density, low, high):
    """rms of a noise density over low to high, straight in log frequency
    between the points; the band must lie within the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if low < frequency[0] * (1 - 1e-9) or high > frequency[-1] * (1 + 1e-9) or low >= high:
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the sweep "
                           f"{frequency[0]:g} to {frequency[-1]:g} Hz")
    grid = np.logspace(np.log10(low), np.log10(high), 2001)
    power = np.interp(np.log(grid), np.log(frequency), density ** 2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def timing_noise_ps(noise_volts, slew):
    """Timing noise of a crossing, ps: rms voltage over slew (V/ps)."""
    if not np.isfinite(slew) or slew <= 0:
        raise MeasureError(f"slew {slew} V/ps gives no timing noise")
    if not np.isfinite(noise_volts) or noise_volts < 0:
        raise MeasureError(f"noise {noise_volts} V is not a magnitude")
    return noise_volts / slew


def crossing_noise(corner, core, state, node, name):
    """rms noise voltage at node over the band and to half the clock
    frequency, from one .noise analysis at state."""
    run(noise_deck(corner, core, state, node, name), corner.folder, name)
    frequency, output, _ = read_spectrum(corner.folder / name / f"{name}_spectrum.txt")
    return band_rms(frequency, output, *BAND_HZ), band_rms(frequency, output, BAND_HZ[0],
                                                           NYQUIST_HZ)


# ----------------------------------------------------------------------------
# Kicks
# ----------------------------------------------------------------------------


@dataclass
class Kick:
    """A charge kick at a stage's crossing in one period, charge in aC."""
    period: int
    crossing: Crossing
    charge: float

    @property
    def sign(self):
        """Current into the node that delays the crossing."""
        return -self.crossing.direction


def kick_source(index, kick, instant_ps):
    """B source of a Gaussian charge kick centred at instant_ps."""
    sigma = KICK_SIGMA_PS * 1e-12
    peak = kick.sign * kick.charge * 1e-18 / (sigma * np.sqrt(2 * np.pi))
    centre = instant_ps * 1e-12
    return (f"Bkick{index} 0 {kick.crossing.node} I={peak:.6e}*exp(-0.5*(time-{centre:.6e})"
            f"*(time-{centre:.6e})/{sigma * sigma:.6e})")


def kicked_node(crossings, kind, pass_number):
    """Crossing of kind to kick in a pass: the middle one of the line's nodes
    of largest share, else the kind's first crossing."""
    found = [c for c in crossings if c.kind == kind and c.pass_number == pass_number]
    if not found:
        raise MeasureError(f"no {kind} stage is crossed in pass {pass_number}")
    if kind not in SOURCES["line"]:
        return found[0]
    widest = [c for c in found if c.share == max(c.share for c in found)]
    return widest[len(widest) // 2]


def kick_plan(crossings, first_period):
    """Kicks of the kicked periods from first_period on, and the periods'
    count: one pair a period, then the linearity period at twice the
    charge."""
    kicks = []
    period = first_period
    for pair in KICK_PERIODS:
        for pass_number, kind in enumerate(pair, 1):
            if kind is not None:
                crossing = kicked_node(crossings, kind, pass_number)
                kicks.append(Kick(period, crossing, KICK_AC[kind]))
        period += 1
    for pass_number in (1, 2):
        crossing = kicked_node(crossings, LINEAR_KIND, pass_number)
        kicks.append(Kick(period, crossing, 2 * KICK_AC[LINEAR_KIND]))
    return kicks, period + 1 - first_period


def edge_shift(reference, kicked):
    """Mean shift of kicked edge times against reference ones, ps."""
    reference = np.asarray(reference, dtype=float)
    if reference.size < 1 or not np.all(np.isfinite(reference)) or not np.isfinite(kicked):
        raise MeasureError("an edge shift needs finite reference and kicked times")
    return float(kicked - np.mean(reference))


def kick_weight(output_shift, local_shift, floor):
    """Output edge shift over the kicked node's own crossing shift; a local
    shift within floor of zero reads nothing."""
    if not np.isfinite(local_shift) or abs(local_shift) <= floor:
        raise MeasureError(f"a local shift of {local_shift:.4g} ps is within the "
                           f"{floor:.3g} ps floor")
    return output_shift / local_shift


@dataclass
class Weight:
    """Weights of a kind on CLK_OUT's falling and rising edges."""
    fall: float
    rise: float
    sensitivity: float


def read_kicks(kicks, reference, columns, half, clock, first, second):
    """Weights of each kicked kind from one kicked run, the linearity
    repeats apart, and a table of the readings.

    clock holds each period's CLK_IN crossing, first and second its passes.
    reference is the unkicked period before the kicks. Every edge and
    crossing is read against it, relative to the periods' input edges. A
    pass-2 node's own shift is read from q_rep's falling edge, which
    launches pass 2.

    A pass that ends late moves the next period's pass 1 by about a tenth
    as much, through the line's recovery. This memory stays in the readings
    of the period after, about 0.1 ps, as large as the time points' own
    spread.
    """
    time = columns["time"]
    first = np.asarray(first, dtype=float)
    total = first + np.asarray(second, dtype=float)
    fall = first - first[reference]
    rise = total - total[reference]

    def node_shift(crossing, period):
        signal = columns[crossing.node]
        instants = []
        for index in (reference, period):
            expected = clock[index] + crossing.instant
            edge = first_crossing(time, signal, half, expected - 15.0, expected + 15.0,
                                  crossing.direction)
            if edge is None:
                raise MeasureError(f"{crossing.node} does not cross near {expected:.1f} ps "
                                   f"in period {index}")
            instants.append(edge[0] - clock[index])
        return edge_shift(instants[:1], instants[1])

    floor = KICK_FLOOR_PS
    by_period = {}
    for kick in kicks:
        by_period.setdefault(kick.period, []).append(kick)
    weights, linear, table = {}, [], []
    for period, group in sorted(by_period.items()):
        moved_fall, moved_rise = fall[period], rise[period]
        paired = len({k.crossing.pass_number for k in group}) == 2
        for kick in group:
            crossing = kick.crossing
            if crossing.pass_number == 1:
                local = node_shift(crossing, period)
                edges = (moved_fall, moved_fall if paired else moved_rise)
            else:
                local = node_shift(crossing, period) - fall[period]
                edges = (0.0, moved_rise - (moved_fall if paired else 0.0))
            weight = Weight(kick_weight(edges[0], local, floor) / crossing.share
                            if edges[0] else 0.0,
                            kick_weight(edges[1], local, floor) / crossing.share,
                            edges[1] * 1e3 / kick.charge / crossing.share)
            key = (crossing.kind, crossing.pass_number)
            table.append(f"{period} {crossing.pass_number} {crossing.kind} {crossing.node} "
                         f"{kick.charge:g} {local:.4f} {fall[period]:.4f} {rise[period]:.4f} "
                         f"{edges[0]:.4f} {edges[1]:.4f} {weight.fall:.4f} {weight.rise:.4f} "
                         f"{weight.sensitivity:.4f}")
            if kick.charge != KICK_AC[crossing.kind]:
                linear.append((key, weight))
            else:
                weights[key] = weight
    return weights, linear, table


# ----------------------------------------------------------------------------
# Jitter sum
# ----------------------------------------------------------------------------


def kind_weight(weights, kind, pass_number):
    """Weights on both edges of a kind's crossing in a pass, from the kind's
    kick in either pass, or its stand-in's. A kick in pass 2 reads the
    stage's weight on its own pass, which a pass-1 crossing carries onto
    both edges."""
    kind = STAND_IN.get(kind, kind)
    if (kind, 1) in weights:
        weight = weights[(kind, 1)]
        return weight.fall if pass_number == 1 else 0.0, weight.rise
    if (kind, 2) in weights:
        weight = weights[(kind, 2)]
        return weight.rise if pass_number == 1 else 0.0, weight.rise
    raise MeasureError(f"no kick weighs the {kind} stages")


def stage_jitter(crossings, noise, weights):
    """Output jitter of every crossing on CLK_OUT's falling and rising edges.

    noise maps each crossing's (node, pass) to its rms noise voltage. A
    pass-1 crossing moves both edges, a pass-2 crossing the rising edge
    alone. Returns (crossing, sigma_ps, fall_ps, rise_ps) rows.
    """
    rows = []
    for crossing in crossings:
        key = (crossing.node, crossing.pass_number)
        if key not in noise:
            raise MeasureError(f"no noise analysis covers {crossing.node} in pass "
                               f"{crossing.pass_number}")
        sigma = timing_noise_ps(noise[key], crossing.slew)
        fall, rise = kind_weight(weights, crossing.kind, crossing.pass_number)
        rows.append((crossing, sigma, abs(fall) * crossing.share * sigma,
                     abs(rise) * crossing.share * sigma))
    return rows


def jitter_sum(rows):
    """rms jitter of both edges and of the rising edge by source, ps.

    Stages are taken as uncorrelated, so their jitters add in power."""
    if not rows:
        raise MeasureError("no stage to sum")
    fall = float(np.sqrt(sum(row[2] ** 2 for row in rows)))
    rise = float(np.sqrt(sum(row[3] ** 2 for row in rows)))
    by_source = {name: 0.0 for name in SOURCES}
    for crossing, _, _, jitter in rows:
        by_source[source_of(crossing.kind)] += jitter ** 2
    return fall, rise, {name: float(np.sqrt(power)) for name, power in by_source.items()}


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def raw_columns(path, nodes):
    """Time in ps and the named node columns of a raw file, and the file's
    names, types and data."""
    names, types, values = chain.read_raw(path)
    index = {}
    for position, (name, kind) in enumerate(zip(names, types)):
        match = re.fullmatch(r"v\((.+)\)", name)
        index[(match.group(1) if match else name).lower()] = position
    columns = {"time": values[:, 0] * 1e12}
    for node in nodes:
        if node not in index:
            raise SpiceError(f"{path} holds no {node}")
        columns[node] = values[:, index[node]]
    return columns, (names, types, values)


def noise_label(crossing):
    """Crossings of one label share a .noise analysis."""
    if crossing.kind in PER_NODE_NOISE:
        return crossing.node
    if crossing.kind in SHARED_NOISE:
        return crossing.kind
    return (crossing.kind, crossing.pass_number)


def noise_runs(corner, core, crossings, kicks, raw):
    """rms band and half-clock noise voltages of every crossing by (node,
    pass), one .noise analysis a label. The analysis sits at the kicked
    crossing, else the label's first."""
    kicked = {(k.crossing.node, k.crossing.pass_number) for k in kicks}
    chosen = {}
    for crossing in sorted(crossings, key=lambda c: (c.node, c.pass_number) not in kicked):
        chosen.setdefault(noise_label(crossing), crossing)
    band, nyquist = {}, {}
    for label, crossing in chosen.items():
        name = f"noise_{crossing.node.split('.')[-1]}_{crossing.pass_number}"
        state = chain.node_voltages(*raw, crossing.instant)
        band[label], nyquist[label] = crossing_noise(corner, core, state, crossing.node, name)
    full, half_clock = {}, {}
    for crossing in crossings:
        key = (crossing.node, crossing.pass_number)
        full[key], half_clock[key] = band[noise_label(crossing)], nyquist[noise_label(crossing)]
    return full, half_clock, chosen


def relative(crossings, clock_edge):
    return [Crossing(c.node, c.kind, c.pass_number, c.instant - clock_edge, c.direction,
                     c.slew, c.share) for c in crossings]


def stage_table(path, rows, noise):
    """Every crossing's figures, one line each."""
    lines = ["# node kind pass instant_ps slew_v_per_ps share noise_mv sigma_fs "
             "fall_fs rise_fs"]
    for crossing, sigma, fall, rise in rows:
        key = (crossing.node, crossing.pass_number)
        lines.append(f"{crossing.node} {crossing.kind} {crossing.pass_number} "
                     f"{crossing.instant:.2f} {crossing.slew:.5f} {crossing.share:.4f} "
                     f"{noise[key] * 1e3:.4f} {sigma * 1e3:.3f} {fall * 1e3:.3f} "
                     f"{rise * 1e3:.3f}")
    path.write_text("\n".join(lines) + "\n")


def measure_noise(corner):
    """Every figure of the noise bench at one corner, by name."""
    figures = {}
    step = chain.corner_step(corner)
    core = chain.read_core()
    half = corner.vdd / 2
    nodes = [node for group in KINDS.values() for node in group]

    # straight-line timing from zero, and the lock codes
    stimulus = chain.ends_stimulus(TIMING_CODE, TIMING_PASS_PS)
    waves, _ = chain.simulate(corner, stimulus, ["clk_in", "q_rep"], "timing",
                              commands=["write timing.raw"], steps=(step,))
    timing, _, _ = chain.ends_timing(stimulus, waves, TIMING_CODE)
    conditions = chain.settled_state(corner, "timing", waves, timing)
    codes = lock_codes(timing)
    simulated = stimulus.stop_ps

    # Reference run, the lead period alone: its crossings and their biases.
    # The settled start runs this period up to 0.2 ps slow, which moves no
    # bias or kick instant by much.
    stimulus = settled_stimulus(timing, codes, 1, step)
    waves, _ = chain.simulate(corner, stimulus, ["clk_in", "q_rep"], "reference",
                              extra=conditions, commands=["write reference.raw"],
                              steps=(step,))
    waves = chain.SettledWaves(waves.columns, waves.half)
    clock = waves.edges("clk_in", 1)
    columns, raw = raw_columns(corner.folder / "reference" / "reference.raw", nodes)
    falling, rising = waves.edges("q_rep", -1), waves.edges("q_rep", 1)
    windows = period_windows(clock[0], falling, rising)
    after = (windows[1][1], windows[0][1] - windows[0][0] + windows[1][1])
    crossings = pass_crossings(columns, half, windows, clock[0] - 5.0, codes, after)
    simulated += stimulus.stop_ps
    kicks, kicked_periods = kick_plan(relative(crossings, clock[0]), LEAD_PERIODS + 1)
    full, half_clock, analysed = noise_runs(corner, core, crossings, kicks, raw)
    del raw, columns
    conditions = chain.settled_state(corner, "reference", waves, timing)
    offset = clock[0] - stimulus.rising[0]

    # kicked run: lead, reference, kicked periods
    reference = LEAD_PERIODS
    count = LEAD_PERIODS + kicked_periods + 1
    stimulus = settled_stimulus(timing, codes, count, step)
    extra = [kick_source(index, kick, stimulus.rising[kick.period] + offset
                         + kick.crossing.instant - KICK_LEAD_PS)
             for index, kick in enumerate(kicks)]
    probes = ["clk_in", "q_rep"] + sorted({kick.crossing.node for kick in kicks})
    waves, _ = chain.simulate(corner, stimulus, probes, "kicks",
                              extra=conditions + "\n\n* charge kicks\n" + "\n".join(extra),
                              steps=(step,))
    waves = chain.SettledWaves(waves.columns, waves.half)
    first, second = chain.read_passes(waves, count)
    clock = waves.edges("clk_in", 1)
    weights, linear, table = read_kicks(kicks, reference, waves.columns, half, clock, first,
                                        second)
    (corner.folder / "noise_kicks.txt").write_text(
        "# period pass kind node charge_ac local_ps fall_ps rise_ps fall_read_ps "
        "rise_read_ps weight_fall weight_rise ps_per_fc\n" + "\n".join(table) + "\n")
    simulated += stimulus.stop_ps

    # linearity of the repeated kicks
    ratios = []
    for key, weight in linear:
        if key not in weights or not weights[key].rise:
            raise MeasureError(f"the linearity kick {key} has no single-charge partner")
        ratios.append(weight.rise / weights[key].rise)
    worst = max(ratios, key=lambda ratio: abs(ratio - 1.0))
    if abs(worst - 1.0) > LINEARITY_TOLERANCE:
        raise MeasureError(f"twice the charge gave {worst:.3f} times the weight, beyond "
                           f"{LINEARITY_TOLERANCE:.0%}")

    # sum
    rows = stage_jitter(crossings, full, weights)
    fall, rise, sources = jitter_sum(rows)
    _, rise_nyquist, _ = jitter_sum(stage_jitter(crossings, half_clock, weights))
    stage_table(corner.folder / "noise_stages.txt", rows, full)

    figures["rj_rms_ps"] = rise
    figures["rj_fall_ps"] = fall
    figures["rj_nyquist_ps"] = rise_nyquist
    for name, value in sources.items():
        figures[f"rj_{name}_ps"] = value
    figures["fall_code"], figures["rise_code"] = codes
    figures["pass1_ps"] = float(first[reference])
    figures["pass2_ps"] = float(second[reference])
    figures["stages"] = len(crossings)
    figures["noise_runs"] = len(analysed)
    figures["kicks"] = len(kicks)
    figures["kick_linearity"] = worst
    for (kind, number), weight in sorted(weights.items()):
        figures[f"weight_{kind}_{number}"] = weight.rise
    figures["step_ps"] = step
    figures["simulated_ns"] = simulated / 1000.0
    return figures


def main():
    try:
        corner = corner_from_environment()
        figures = measure_noise(corner)
    except (SpiceError, MeasureError, ValueError) as failure:
        print(f"noise bench failed: {failure}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + \
        resource.getrusage(resource.RUSAGE_SELF).ru_utime
    figures["cpu_min"] = used / 60.0
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
