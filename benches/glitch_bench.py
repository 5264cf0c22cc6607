# ============================================================================
# glitch_bench.py             output phases at switch-over, loss and standby
# ============================================================================
"""Shortest CLK_OUT phases around bypass switch-over, loss of input and
standby entry, at 3.2 GHz and the input duty that signoff passes as din.

The deck holds the input buffer, pulse generator, a short line built from
the coarse and fine lines' own cells, the output flop with the port's 20 fF
and the divider. A first short run times the short line at the corner, and
the main run sets the code whose two passes fill the period.

Each figure is the shortest output high or low time over its windows,
divided by the least allowed for that phase. The least allowed is 40 % of
the input period, or the input's shorter phase where byp_en is high at any
instant of the output phase. The windows are:

  bypass   from one period before each byp_req edge of the read switch-overs
           to two periods after the handshake ends (byp_en rising, or
           corr_en rising), and the bypass spans with the toggle flop
           running at the shortest code and at the fill code
  loss     from one period before the last CLK_IN edge ahead of the gap to
           four periods after the first edge behind it
  standby  from one period before byp_req rises, just after a switch to
           the corrected clock, to two periods after launch_en falls

A phase that overlaps a window by any amount is judged in it.
"""
import os
import resource
import sys
from dataclasses import dataclass

import numpy as np

from galdutylock import chain
from galdutylock.measure import MeasureError, crossings
from galdutylock.spice import SpiceError, corner_from_environment, includes, run

PERIOD_PS = 312.5
EDGE_PS = chain.EDGE_PS

# ----------------------------------------------------------------------------
# Short line
# ----------------------------------------------------------------------------
# Nine units of the coarse line's lattice and four interpolator pairs give
# codes of a quarter unit up to eight units, which covers the extra delay
# that two passes need to fill 3.2 GHz at every corner (about 2 units at ss
# and 7 at ff). The TDC samplers are left out.

UNITS = 9
PAIRS = 4
CODE_MAX = (UNITS - 1) * PAIRS
# Below one unit the short line, lighter than the whole line at its input
# and interpolator, brings evt within 18 ps of the tag at ss, and the
# toggle flop missed the tag of pass 2.
CODE_MIN = PAIRS
TURNS_A = [f"ta{j}" for j in range((UNITS + 1) // 2)]
TURNS_B = [f"tb{j}" for j in range(UNITS // 2)]
WEIGHTS = [f"w{i}" for i in range(PAIRS)]


def encode(code):
    """Turn and weight levels of a short-line code, reflected as the line's.

    An even unit k turns chain A at k and chain B at k+1 and moves weight to
    cb; an odd unit turns B at k and A at k+1 and moves weight to ca.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) \
            or not 0 <= code <= CODE_MAX:
        raise ValueError(f"short-line code {code!r} is not a whole number from 0 to {CODE_MAX}")
    unit, fine = divmod(int(code), PAIRS)
    pair, odd = divmod(unit, 2)
    levels = {name: 0 for name in TURNS_A + TURNS_B}
    if not odd:
        levels[f"ta{pair}"] = 1
        if f"tb{pair}" in levels:
            levels[f"tb{pair}"] = 1
        levels.update({f"w{i}": int(i < fine) for i in range(PAIRS)})
    else:
        levels[f"tb{pair}"] = 1
        levels[f"ta{pair + 1}"] = 1
        levels.update({f"w{i}": int(not i < fine) for i in range(PAIRS)})
    return levels


def short_line():
    """Subcircuit text of the short line, pulse in and evt out."""
    ports = ["pulse"] + TURNS_A + TURNS_B + WEIGHTS + ["ca", "cb", "far", "evt", "vdd", "vss"]
    inv, nand = "dcc_coarse_line_inv", "dcc_coarse_line_nand2"
    unit_gate = "pfins=2 nfins=3 length=46n"
    lines = [chain.wrap(".subckt glitch_line", ports, "", width=88).replace("\n+", "\n+ "), ""]
    nets = ["stretch1", "stretch2", "sum", "far_pre"]

    # input and forward chain, as the coarse line's
    lines += ["* pulse stretch and forward chain",
              f"Xstretch1 pulse stretch1 vdd vss {inv} pfins=1 nfins=1 length=46n",
              f"Xstretch2 stretch1 stretch2 vdd vss {inv} pfins=1 nfins=1 length=46n",
              "Xfwd0 pulse stretch2 fwd0 vdd vss dcc_coarse_line_nor2"]
    lines += [f"Xfwd{k} fwd{k - 1} fwd{k} vdd vss {inv} pfins=3 nfins=2 length=46n"
              for k in range(1, UNITS)]
    nets += [f"fwd{k}" for k in range(UNITS)]

    # turn gates
    lines += ["", "* turn gates"]
    for k in range(UNITS):
        if k % 2 == 0:
            lines += [f"Xtap{k} fwd{k} tap{k} vdd vss {inv} pfins=2 nfins=2",
                      f"Xenter{k} ta{k // 2} tap{k} enter{k} vdd vss {nand} pfins=2 nfins=3"]
            nets += [f"tap{k}"]
        else:
            lines += [f"Xenter{k} tb{k // 2} fwd{k} enter{k} vdd vss {nand} pfins=2 nfins=3"]
        nets += [f"enter{k}"]

    # merge chains, heads as the coarse line's
    for chain_name, parity in (("a", 0), ("b", 1)):
        top = max(k for k in range(UNITS) if k % 2 == parity)
        lines += ["", f"* merge chain {chain_name.upper()}"]
        for k in range(top, 0, -1):
            upper = "vdd" if k == top else f"merge_{chain_name}{k + 1}"
            side = f"enter{k}" if k % 2 == parity else "vdd"
            lines.append(f"Xmerge_{chain_name}{k} {upper} {side} merge_{chain_name}{k} "
                         f"vdd vss {nand} {unit_gate}")
            nets.append(f"merge_{chain_name}{k}")
    lines += ["Xmerge_a0 merge_a1 enter0 ca vdd vss dcc_coarse_line_nand2 pfins=3 nfins=6",
              "Xmerge_b0 merge_b1 vdd merge_b0 vdd vss dcc_coarse_line_nand2 pfins=3 nfins=3",
              f"Xcb merge_b0 cb vdd vss {inv} pfins=3 nfins=3"]
    nets.append("merge_b0")

    # far tap, and the interpolator with fewer pairs
    lines += ["", "* far tap",
              f"Xfar_pre fwd{UNITS - 1} far_pre vdd vss {inv} pfins=2 nfins=2",
              f"Xfar far_pre far vdd vss {inv} pfins=4 nfins=4",
              "", "* interpolator pairs and output inverter, as the fine line's"]
    lines += [f"Xpair{i} ca cb w{i} sum vdd vss dcc_fine_line_pair" for i in range(PAIRS)]
    lines += ["* 5 fins: drives the toggle flop's clock pins",
              "Nop evt sum vdd vdd pmos_slvt nfin=5 l=20n",
              "Non evt sum vss vss nmos_slvt nfin=5 l=20n",
              "", "* local wire loads"]
    lines += [f"Cw_{net} {net} vss {{cwire*kc}}" for net in nets]
    lines += [".ends glitch_line"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

# core blocks kept from dcc_core, the rest replaced by the short line
BLOCKS = ("Xinbuf", "Xpulsegen", "Xoutflop", "Xdiv4")
MODES = ["rst", "launch_en", "byp_req", "tdc_mode", "tdc_arm"]
# standby has no pin on the core; it arms the stand-in for the logic's wait
INPUTS = MODES + ["standby"] + TURNS_A + TURNS_B + WEIGHTS
BRIDGED = [name for name in INPUTS if name != "standby"]
PROBES = ["clk_in", "clk_out", "byp_req", "byp_en", "corr_en", "byp_ack", "launch_en", "clk_logic",
          "q_rep", "ck_byp", "xinbuf.average"]


def core_lines(core):
    """Instance and wire-load lines of the kept blocks, from dcc_core."""
    kept = [chain.top_level(line) for line in core.body if line.split()[0] in BLOCKS]
    if len(kept) != len(BLOCKS):
        raise SpiceError(f"dcc_core lacks one of {BLOCKS}")
    nets = set()
    for line in kept:
        nets.update(line.split()[1:-1])
    wires = [chain.top_level(line) for line in core.body
             if line.startswith("Cw_") and line.split()[1] in nets]
    return kept, wires


def deck(corner, stimulus, name, duty, core=None):
    """Deck text and d_source vectors of one run called name."""
    core = core or chain.read_core()
    step = chain.corner_step(corner)
    stimulus.check()
    kept, wires = core_lines(core)
    turns = " ".join(TURNS_A + TURNS_B + WEIGHTS)
    driven = " ".join(f"{n}_d" for n in INPUTS)
    gated = " ".join("launch_gated" if n == "launch_en" else f"{n}_d" for n in BRIDGED)
    stepped = " ".join(f"{n}_s" for n in BRIDGED)
    lines = [f"galdutylock glitch bench, {name}",
             "* generated by benches/glitch_bench.py",
             includes(corner),
             "",
             short_line(),
             "",
             "* supplies, driver apart from the core",
             "Vcore supply 0 {vdd}",
             "Vbench bench_supply 0 {vdd}",
             "",
             "* CLK_IN through the kit buffer, 10 ps source edges",
             clock_source(stimulus, duty),
             "Xdriver 0 bench_supply clock_source clk_in BUFx4_ASAP7_75t_R",
             "",
             "* logic outputs from the vector file, every bridge timing set",
             f'.model glitch_vectors d_source(input_file="{name}_vectors.txt")',
             ".model glitch_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}",
             f"+ input_load=1e-15 t_rise={EDGE_PS}e-12 t_fall={EDGE_PS}e-12)",
             chain.wrap("Avectors [", driven.split(), "] glitch_vectors"),
             "",
             "* standby wait of the logic",
             "* The request clears the byp_ack synchroniser until the next clk_logic",
             "* edge, byp_ack then passes two flops on clk_logic, and launch_en drops",
             "* at the following edge, as in the sequencer.",
             ".model glitch_adc adc_bridge(in_low={vdd/2} in_high={vdd/2}",
             "+ rise_delay=1e-12 fall_delay=1e-12)",
             ".model glitch_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12",
             "+ rise_delay=1e-12 fall_delay=1e-12 ic=0)",
             ".model glitch_and d_and(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)",
             "Aread [byp_ack clk_logic] [ack_d logic_clock_d] glitch_adc",
             "Aarm standby_d logic_clock_d NULL NULL armed armed_b glitch_flop",
             "Aclear [standby_d armed_b] clear glitch_and",
             "Async1 ack_d logic_clock_d NULL clear ack_sync1 NULL glitch_flop",
             "Async2 ack_sync1 logic_clock_d NULL clear ack_sync2 NULL glitch_flop",
             "Await [standby_d ack_sync2] stop_next glitch_and",
             "Astop stop_next logic_clock_d NULL NULL stop stop_b glitch_flop",
             "Alaunch [launch_en_d stop_b] launch_gated glitch_and",
             "",
             chain.wrap("Adac [", gated.split(), "]"),
             chain.wrap("+ [", stepped.split(), "] glitch_dac"),
             "",
             "* kit x1 driver output resistance on every logic input"]
    lines += [f"Rin_{n} {n}_s {n} {{5.9k*kr}}" for n in BRIDGED]
    lines += ["", "* core blocks as in dcc_core"]
    lines += kept
    lines += ["", "* short line in place of the coarse line, pass select and interpolator",
              chain.wrap("Xline pulse", turns.split() + ["ca", "cb", "far", "evt", "supply", "0",
                                                         "glitch_line"], ""),
              "",
              "* loads in place of the blocks left out",
              "* 2 fins: the detector's input buffers on qrx and ck_ref",
              "Nqrx_n qrx_load qrx 0 0 nmos_slvt nfin=2 l=20n",
              "Nqrx_p qrx_load qrx supply supply pmos_slvt nfin=2 l=20n",
              "Nref_n ref_load ck_ref 0 0 nmos_slvt nfin=2 l=20n",
              "Nref_p ref_load ck_ref supply supply pmos_slvt nfin=2 l=20n",
              "* 6p/3n fins: the pass select's two select gates on q",
              "Nq_n q_load q 0 0 nmos_slvt nfin=3 l=20n",
              "Nq_p q_load q supply supply pmos_slvt nfin=6 l=20n",
              "* 3 fins: the coarse line's strobe buffer",
              "Nstrobe_n strobe_load strobe 0 0 nmos_slvt nfin=3 l=20n",
              "Nstrobe_p strobe_load strobe supply supply pmos_slvt nfin=3 l=20n",
              "",
              "* wire loads as in dcc_core, and on the logic's nets"]
    lines += wires
    lines += [f"Cw_{n} {n} 0 {{cwire*kc}}" for n in BRIDGED + ["byp_ack", "clk_logic"]]
    lines += [f"Cw_{n} {n} 0 {{cwire*kc}}" for n in ("qrx_load", "ref_load", "q_load",
                                                       "strobe_load")]
    lines += ["Cport clk_out 0 {20f*kc}",
              "",
              "* The bypass chain's RC average starts at the input's duty, so that the",
              "* run need not wait four time constants; the bench checks its drift.",
              f".ic v(xinbuf.average)={duty * corner.vdd:.4f}",
              "",
              chain.OPTION_LINE,
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              f"tran 1p {stimulus.stop_ps:.1f}p 0 {step}p uic",
              chain.wrap(f"wrdata {name}_waves.txt", [f"v({p})" for p in PROBES], ""),
              "echo glitch run finished",
              ".endc",
              ".end",
              ""]
    vectors = chain.vector_file(chain.Core(core.ports, core.body, INPUTS, []), stimulus)
    return "\n".join(lines), vectors


def simulate(corner, stimulus, name, duty):
    """Run one glitch deck at the corner's one step and return its waveform
    columns and log. A run that stops with "timestep too small" fails."""
    text, vectors = deck(corner, stimulus, name, duty)
    work = corner.folder / name
    work.mkdir(parents=True, exist_ok=True)
    (work / f"{name}_vectors.txt").write_text(vectors)
    log = run(text, corner.folder, name)
    columns = chain.read_waves(corner.folder / name / f"{name}_waves.txt", PROBES)
    if "glitch run finished" not in log or "No. of Data Rows" not in log or \
            columns["time"][-1] < stimulus.stop_ps - chain.corner_step(corner):
        raise SpiceError(f"{name}: the transient analysis did not reach its end")
    return columns, log


# ----------------------------------------------------------------------------
# Edge reading
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Phase:
    start: float
    end: float
    high: bool

    @property
    def width(self):
        return self.end - self.start


def phases(rising, falling):
    """Complete phases between alternating crossings, in time order.

    The crossings must alternate; two of one direction in a row, or any
    value that is not finite, is a garbled waveform.
    """
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.ndim != 1 or falling.ndim != 1 or len(rising) + len(falling) < 2:
        raise MeasureError("phases need two or more crossings")
    if not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise MeasureError("a crossing time is not finite")
    edges = sorted([(t, True) for t in rising] + [(t, False) for t in falling])
    for (t0, up0), (t1, up1) in zip(edges[:-1], edges[1:]):
        if up0 == up1:
            raise MeasureError(f"two {'rising' if up0 else 'falling'} crossings in a row "
                               f"at {t0:.1f} and {t1:.1f}")
        if t1 <= t0:
            raise MeasureError(f"crossings at {t0:.1f} and {t1:.1f} are not in order")
    return [Phase(t0, t1, up0) for (t0, up0), (t1, _) in zip(edges[:-1], edges[1:])]


def input_timing(rising, falling):
    """Period and shorter phase of the input, as medians over its steady cycles.

    Phases longer than one period, as across a gap, are left out.
    """
    rising = np.asarray(rising, dtype=float)
    if len(rising) < 3:
        raise MeasureError("the input needs three or more rising edges")
    intervals = np.diff(rising)
    period = float(np.median(intervals))
    steady = [p for p in phases(rising, falling) if p.width < period]
    highs = [p.width for p in steady if p.high]
    lows = [p.width for p in steady if not p.high]
    if not highs or not lows:
        raise MeasureError("the input has no steady high and low phase")
    return period, float(min(np.median(highs), np.median(lows)))


def in_spans(start, end, spans):
    """True if [start, end] overlaps any (on, off) span."""
    return any(on < end and off > start for on, off in spans)


def high_spans(time, signal, level):
    """(on, off) spans where a sampled signal lies above level."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    edges = sorted([(t, True) for t in crossings(time, signal, level, 1)] +
                   [(t, False) for t in crossings(time, signal, level, -1)])
    spans, on = [], (time[0] if signal[0] > level else None)
    for instant, rising in edges:
        if rising == (on is not None):
            raise MeasureError(f"crossings of one direction in a row at {instant:.1f}")
        if rising:
            on = instant
        else:
            spans.append((on, instant))
            on = None
    if on is not None:
        spans.append((on, time[-1]))
    return spans


def shortest(output, window, bypass, period, input_short):
    """Shortest output phase over its least allowed, in a window.

    output is a list of Phase, window a (start, end) pair and bypass the
    spans where byp_en is high. Returns the ratio and the phase.
    """
    start, end = window
    if not end > start:
        raise MeasureError(f"window ({start:.1f}, {end:.1f}) is empty")
    if not (period > 0 and input_short > 0):
        raise MeasureError("the input period and shorter phase must be positive")
    judged = [p for p in output if p.end > start and p.start < end]
    if not judged:
        raise MeasureError(f"no output phase in the window ({start:.1f}, {end:.1f})")
    worst, worst_phase = np.inf, None
    for phase in judged:
        allowed = 0.4 * period
        if in_spans(phase.start, phase.end, bypass):
            allowed = min(allowed, input_short)
        ratio = phase.width / allowed
        if ratio < worst:
            worst, worst_phase = ratio, phase
    return float(worst), worst_phase


def lengthening(input_phases, output_phases, high, start, end, latest):
    """Mean of each output phase of one level minus the input phase that made it.

    The input phase is the last one of the same level that starts no more
    than latest ps before the output phase, in a bypass window (start, end).
    """
    inputs = [p for p in input_phases if p.high == high]
    found = []
    for phase in output_phases:
        if phase.high != high or phase.start < start or phase.end > end:
            continue
        before = [p for p in inputs if 0 < phase.start - p.start <= latest]
        if not before:
            raise MeasureError(f"no input phase ahead of the output phase at {phase.start:.1f}")
        found.append(phase.width - before[-1].width)
    if not found:
        raise MeasureError(f"no output phase in the bypass window ({start:.1f}, {end:.1f})")
    return float(np.mean(found)), len(found)


# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

FIRST_EDGE_PS = 500.0

# byp_req moves 0.3 period after a CLK_IN rising edge, where the logic's
# flops on clk_logic move it.
REQUEST_LAG = 0.3

# Two passes end this far ahead of the next input edge, so that the passes
# never overlap and the output rises as it does near lock.
FILL_MARGIN_PS = 2.0

# The bypass chain's RC average (50 kohm, 10 fF) has a time constant of
# 0.5 ns at tt, 0.66 ns at ss and 0.36 ns at ff. It starts at the input's
# duty. After a 0.94 ns gap it has drifted by up to 0.12 V and takes 2.6
# time constants to return within 10 mV. The run checks that it has settled
# in every bypass span that it reads.
AVERAGE_TAU_PS = 500.0
GAP_SETTLE_TAUS = 2.6

# Periods, counted by CLK_IN rising edges from the first. The port starts in
# bypass with the line at its shortest code, as in calibration, so that the
# flop's state moves inside the input's shorter phase. Launches then pause
# for the fill code, the port switches to the corrected clock, the input
# stops, and after it returns the port switches to bypass and back, and
# standby is requested one logic cycle after that switch.
SHORT_READ = 2
PAUSE = 5
TO_CORRECTED_AFTER = 3
GAP_AFTER = 6
GAP_PERIODS = 3
RESUME_PERIODS = 4
BYPASS_PERIODS = 6
# The handshake to bypass takes up to three periods to give its first
# bypass phase.
BYPASS_DELAY = 3
LOGIC_PERIODS = 4
# The switch to the corrected clock ends 3.4 periods after byp_req falls at
# tt and 80 % duty, so standby follows one period after that, well inside
# the two logic cycles in which a synchroniser left uncleared still shows
# the last byp_ack.
STANDBY_AFTER = LOGIC_PERIODS + 1
# byp_ack within 5 periods of byp_req, read at the next clk_logic edge,
# launch_en two logic cycles later, then 3 periods watched
STANDBY_PERIODS = 5 + 3 * LOGIC_PERIODS + 3

# calibration run, periods long enough for two passes at the greatest code
# at the slow corner (557 ps, and about 650 ps with every wire load doubled)
CALIBRATION_PERIOD_PS = 800.0


@dataclass(frozen=True)
class Plan:
    """Scheduled instants of one main run, ps.

    short holds the (start, end) span in which the flop runs at CODE_MIN
    under bypass; to_corrected holds both switches to the corrected clock.
    """
    stimulus: chain.Stimulus
    short: tuple
    to_corrected: tuple
    to_bypass: float
    standby: float


def clock_edges(count, duty, gap_first):
    """CLK_IN source edges of count periods with GAP_PERIODS stopped, after
    one period ahead of the first launch.

    The stopped input holds its longer level, low at a duty under one half
    and high above, from the last edge of period gap_first - 1 to the
    first edge of period gap_first + GAP_PERIODS.
    """
    rising, falling = [], []
    for k in range(-1, count):
        if gap_first <= k < gap_first + GAP_PERIODS:
            continue
        rising.append(FIRST_EDGE_PS + k * PERIOD_PS)
        falling.append(rising[-1] + duty * PERIOD_PS)
        if k == gap_first - 1 and duty > 0.5:
            falling[-1] += GAP_PERIODS * PERIOD_PS
    return rising, falling


def clock_source(stimulus, duty):
    """CLK_IN source, at the input's duty from time zero.

    The run starts with the bypass average at the input's duty, so the
    input runs at that duty from the start too: above one half it starts
    high and falls one low phase ahead of its first rising edge. Launches
    are enabled only before the first launch, so the edges ahead of it
    launch nothing.
    """
    points = ["0 0"]
    if duty > 0.5:
        fall = stimulus.rising[0] - (1.0 - duty) * PERIOD_PS
        if fall < EDGE_PS + 1.0:
            raise SpiceError(f"CLK_IN's first rising edge at {stimulus.rising[0]:.1f} ps leaves "
                             "no room for the low phase ahead of it")
        points = ["0 {vdd}", f"{fall:.3f}p {{vdd}}", f"{fall + EDGE_PS:.3f}p 0"]
    for rise, fall in zip(stimulus.rising, stimulus.falling):
        points += [f"{rise:.3f}p 0", f"{rise + EDGE_PS:.3f}p {{vdd}}",
                   f"{fall:.3f}p {{vdd}}", f"{fall + EDGE_PS:.3f}p 0"]
    return chain.wrap("Vclock clock_source 0 pwl(", points, ")")


def main_plan(duty, corner, code):
    """Edges and writes of the main run."""
    tau = AVERAGE_TAU_PS * corner.kr * corner.kc

    def edge(k):
        return FIRST_EDGE_PS + k * PERIOD_PS

    def instant(k):
        return edge(k + REQUEST_LAG)

    # launches pause for one period around the code write, as in a search
    first_corrected = PAUSE + 3 + TO_CORRECTED_AFTER
    gap_first = first_corrected + GAP_AFTER
    resume = gap_first + GAP_PERIODS
    to_bypass = resume + RESUME_PERIODS
    while edge(to_bypass + BYPASS_DELAY - 1) < edge(resume) + GAP_SETTLE_TAUS * tau:
        to_bypass += 1
    second_corrected = to_bypass + BYPASS_PERIODS
    standby = second_corrected + STANDBY_AFTER
    count = standby + STANDBY_PERIODS + 1
    rising, falling = clock_edges(count, duty, gap_first)

    writes = chain.startup_writes(FIRST_EDGE_PS)
    writes += [(0.0, encode(CODE_MIN)),
               (instant(PAUSE), {"launch_en": 0}),
               (instant(PAUSE + 1), encode(code)),
               (instant(PAUSE + 2), {"launch_en": 1}),
               (instant(first_corrected), {"byp_req": 0}),
               (instant(to_bypass), {"byp_req": 1}),
               (instant(second_corrected), {"byp_req": 0}),
               (instant(standby), {"byp_req": 1, "standby": 1})]
    return Plan(chain.Stimulus(rising, falling, edge(count), writes),
                (edge(SHORT_READ), instant(PAUSE)),
                (instant(first_corrected), instant(second_corrected)),
                instant(to_bypass), instant(standby))


def calibration_stimulus(duty):
    """One period at CODE_MIN, then one at CODE_MAX.

    The first launch after reset runs about 1 ps slow, a quarter of a code.
    """
    rising = [FIRST_EDGE_PS + k * CALIBRATION_PERIOD_PS for k in range(2)]
    falling = [edge + duty * PERIOD_PS for edge in rising]
    writes = chain.startup_writes(FIRST_EDGE_PS)
    writes += [(0.0, encode(CODE_MIN)), (rising[1] - 100.0, encode(CODE_MAX))]
    return chain.Stimulus(rising, falling, rising[1] + CALIBRATION_PERIOD_PS, writes)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def edges(columns, node, direction, half):
    found = crossings(columns["time"], columns[node], half, direction)
    return found[found > chain.SETTLED_PS]


def fill_code(sum_min, sum_max, period=PERIOD_PS, margin=FILL_MARGIN_PS):
    """Greatest code whose two passes end at least margin ps ahead of the next
    input edge, straight in code between the sums of both passes at CODE_MIN
    and CODE_MAX."""
    slope = (sum_max - sum_min) / (CODE_MAX - CODE_MIN)
    if not np.isfinite(slope) or slope <= 0:
        raise MeasureError("two passes at CODE_MAX are not longer than at CODE_MIN")
    code = CODE_MIN + int(np.floor((period - margin - sum_min) / slope))
    if not CODE_MIN <= code <= CODE_MAX:
        raise MeasureError(f"two passes fill {period} ps at code {code}, outside "
                           f"{CODE_MIN} to {CODE_MAX}")
    return code


def first_after(times, instant, limit, what):
    later = times[(times > instant) & (times <= instant + limit)]
    if len(later) == 0:
        raise MeasureError(f"{what} within {limit:.0f} ps of {instant:.1f} ps")
    return float(later[0])


def nearest(times, instant, limit, what):
    if len(times) == 0 or np.min(np.abs(times - instant)) > limit:
        raise MeasureError(f"no {what} within {limit:.0f} ps of {instant:.1f} ps")
    return float(times[np.argmin(np.abs(times - instant))])


def period_mean(columns, node, end, period):
    time = columns["time"]
    span = (time > end - period) & (time <= end)
    if np.count_nonzero(span) < 2:
        raise MeasureError(f"no samples of {node} before {end:.1f} ps")
    t, v = time[span], columns[node][span]
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (t[-1] - t[0]))


def standby_order(acknowledged, stopped, period):
    """Raise unless launch_en fell two logic cycles or more after byp_ack rose."""
    if not acknowledged < stopped:
        raise MeasureError(f"launch_en fell at {stopped:.1f} ps before byp_ack rose at "
                           f"{acknowledged:.1f} ps")
    if stopped - acknowledged < 2 * LOGIC_PERIODS * period:
        raise MeasureError(f"launch_en fell {stopped - acknowledged:.1f} ps after byp_ack rose, "
                           "less than the logic's two synchroniser cycles")


def toggles_after(output, instant, end, count, what):
    found = [p for p in output if p.start > instant and p.start < end]
    if len(found) < count:
        raise MeasureError(f"CLK_OUT holds {len(found)} crossings after {what}, "
                           f"{count} expected")


# 20 mV of the bypass average moves the skew by about 0.15 ps.
AVERAGE_DRIFT_V = 0.02


def average_drift(columns, start, end, period):
    """Change of the bypass average over a read bypass span, V."""
    return abs(period_mean(columns, "xinbuf.average", start + period, period) -
               period_mean(columns, "xinbuf.average", end, period))


def settled(drift, ratio, where):
    """Raise where the average moved in a span whose shortest phase passes.

    An average still moving can lengthen the input's shorter phase and hide
    a runt, so such a span gives no passing figure. A span that fails keeps
    its figure whatever the average did.
    """
    if drift > AVERAGE_DRIFT_V and ratio >= 1.0:
        raise MeasureError(f"the bypass average moved {1e3 * drift:.1f} mV in {where}; "
                           "the bench waits too little")


def measure_glitch(corner, duty):
    figures = {"din": duty}
    half = corner.vdd / 2

    # calibration run: both passes at CODE_MIN and CODE_MAX
    stimulus = calibration_stimulus(duty)
    columns, _ = simulate(corner, stimulus, "glitch_calibration", duty)
    first, second = chain.pass_delays(edges(columns, "clk_in", 1, half),
                                      edges(columns, "q_rep", -1, half),
                                      edges(columns, "q_rep", 1, half), 2)
    code = fill_code(first[0] + second[0], first[1] + second[1])
    figures.update(code=code, pass_sum_min_ps=first[0] + second[0],
                   pass_sum_max_ps=first[1] + second[1])

    # main run
    plan = main_plan(duty, corner, code)
    columns, _ = simulate(corner, plan.stimulus, "glitch_cases", duty)
    period, input_short = input_timing(edges(columns, "clk_in", 1, half),
                                       edges(columns, "clk_in", -1, half))
    if abs(period - PERIOD_PS) > 1.0:
        raise MeasureError(f"CLK_IN period {period:.2f} ps, {PERIOD_PS} ps expected")
    inputs = phases(edges(columns, "clk_in", 1, half), edges(columns, "clk_in", -1, half))
    output = phases(edges(columns, "clk_out", 1, half), edges(columns, "clk_out", -1, half))
    bypass = high_spans(columns["time"], columns["byp_en"], half)
    stop = columns["time"][-1]
    request_rise = edges(columns, "byp_req", 1, half)
    request_fall = edges(columns, "byp_req", -1, half)
    byp_en_rise = edges(columns, "byp_en", 1, half)
    corr_en_rise = edges(columns, "corr_en", 1, half)
    state_edges = np.sort(np.concatenate([edges(columns, "q_rep", 1, half),
                                          edges(columns, "q_rep", -1, half)]))
    figures.update(period_ps=period, input_short_ps=input_short)
    limit = 8 * period
    short_high = duty < 0.5

    # flop toggling at the shortest code under bypass
    start, end = plan.short
    toggles = state_edges[(state_edges > start) & (state_edges < end)]
    if len(toggles) < 4:
        raise MeasureError(f"the toggle flop moved {len(toggles)} times under bypass at "
                           "the shortest code, 4 or more expected")
    if not any(on <= start and off >= end for on, off in bypass):
        raise MeasureError("the port left bypass during the shortest-code span")
    drift = average_drift(columns, start, end, period)
    short_ratio, short_phase = shortest(output, (start, end), bypass, period, input_short)
    settled(drift, short_ratio, "the shortest-code span")
    figures["short_average_drift_mv"] = 1e3 * drift
    figures["short_code_ratio"] = short_ratio
    gain, count = lengthening(inputs, output, short_high, start, end, 0.4 * period)
    figures["short_lengthening_ps"] = gain
    figures["short_lengthening_phases"] = count

    # switch-overs, to the corrected clock twice and to bypass between them
    switches = []
    for instant in plan.to_corrected:
        request = nearest(request_fall, instant, 0.5 * period, "byp_req falling")
        switches.append((request, first_after(corr_en_rise, request, limit, "no corr_en rising")))
    request = nearest(request_rise, plan.to_bypass, 0.5 * period, "byp_req rising")
    switches.append((request, first_after(byp_en_rise, request, limit, "no byp_en rising")))
    (first_request, first_done), (second_request, second_done), (to_bypass, in_bypass) = switches
    toggles_after(output, first_done, first_done + 2 * period, 2,
                  "the switch to the corrected clock")
    toggles_after(output, in_bypass, second_request, 2, "the switch to bypass")
    ratios = [shortest(output, (request - period, done + 2 * period), bypass, period,
                       input_short) for request, done in switches]
    figures["to_corrected_ratio"] = min(ratios[0][0], ratios[1][0])
    figures["to_bypass_ratio"] = ratios[2][0]

    # flop toggling at the fill code under bypass, after the average settled
    drift = average_drift(columns, in_bypass, second_request, period)
    settled(drift, ratios[2][0], "the bypass span after the gap")
    figures["average_drift_mv"] = 1e3 * drift
    gain, count = lengthening(inputs, output, short_high, in_bypass + period, second_request,
                              0.4 * period)
    figures["bypass_lengthening_ps"] = gain
    figures["bypass_lengthening_phases"] = count
    ratio, phase = min(ratios + [(short_ratio, short_phase)], key=lambda item: item[0])
    figures["bypass_ratio"] = ratio
    figures["shortest_bypass_ps"] = phase.width

    # loss of input on the corrected clock
    gap = [p for p in inputs if p.width > period]
    if len(gap) != 1:
        raise MeasureError(f"{len(gap)} input phases longer than a period, one gap expected")
    lost, resumed = gap[0].start, gap[0].end
    if not first_done < lost < resumed < to_bypass:
        raise MeasureError("the input gap does not lie between the first switch to the "
                           "corrected clock and the switch to bypass")
    steady = [p for p in output if p.start > first_done and p.end < lost]
    highs = [p.width for p in steady if p.high]
    if not highs:
        raise MeasureError("no corrected output phase between the switch and the loss")
    figures["corrected_duty_pct"] = 100.0 * float(np.mean(highs)) / period
    toggles_after(output, resumed, resumed + 4 * period, 4, "the input returned")
    ratio, phase = shortest(output, (lost - period, resumed + 4 * period), bypass, period,
                            input_short)
    figures["loss_ratio"] = ratio
    figures["shortest_loss_ps"] = phase.width

    # standby one logic cycle after the second switch to the corrected clock:
    # bypass acknowledged before the launches stop
    standby = nearest(request_rise, plan.standby, 0.5 * period, "byp_req rising")
    if not second_done < standby:
        raise MeasureError(f"standby at {standby:.1f} ps came before the switch to the "
                           f"corrected clock ended at {second_done:.1f} ps")
    figures["switch_to_standby_ps"] = standby - second_done
    acknowledged = first_after(edges(columns, "byp_ack", 1, half), standby, limit,
                               "no byp_ack rising")
    stopped = first_after(edges(columns, "launch_en", -1, half), standby,
                          (STANDBY_PERIODS - 3) * period, "no launch_en falling")
    standby_order(acknowledged, stopped, period)
    end = stopped + 2 * period
    if end > stop:
        raise MeasureError("the run ends less than two periods after launch_en falls")
    toggles_after(output, stopped, end, 3, "the launches stopped")
    ratio, phase = shortest(output, (standby - period, end), bypass, period, input_short)
    figures["standby_ratio"] = ratio
    figures["shortest_standby_ps"] = phase.width
    figures["ack_to_stop_ps"] = stopped - acknowledged

    # bypass lengthening again once the replica has stopped
    quiet = max(stopped, float(np.max(state_edges))) + 0.5 * period
    gain, _ = lengthening(inputs, output, short_high, quiet, stop, 0.4 * period)
    figures["idle_lengthening_ps"] = gain

    return figures


def duty_from_environment():
    try:
        duty = float(os.environ["SIGNOFF_DIN"])
    except KeyError:
        raise SpiceError("SIGNOFF_DIN is not set; the rows give din") from None
    if not 0.1 <= duty <= 0.9:
        raise SpiceError(f"input duty {duty} lies outside 0.1 to 0.9")
    return duty


def main():
    try:
        corner = corner_from_environment()
        figures = measure_glitch(corner, duty_from_environment())
    except (SpiceError, MeasureError, ValueError) as failure:
        print(f"glitch bench failed: {failure}", file=sys.stderr)
        return 1
    figures["cpu_s"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
