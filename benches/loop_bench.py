# ============================================================================
# loop_bench.py               model, loop and full-loop command benches
# ============================================================================
"""Block tables, the model's sweeps and the closed-loop runs at one corner.

    python3 -m benches.loop_bench model|loop|full

Run through signoff, which sets the corner's SIGNOFF_* variables. Every mode
measures its own block tables in its own run folder, saves them as
tables.json there and prints table_decks, the number of table decks it ran.
The loop and full runs take their input frequency and duty from
SIGNOFF_FREQUENCY_GHZ and SIGNOFF_DIN.
"""
import math
import os
import resource
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from galdutylock import chain, measure, model, spice, tables as block_tables
from galdutylock.spice import ROOT, SpiceError, corner_from_environment, includes, run

# ============================================================================
# Bench settings
# ============================================================================

FREQUENCY_GHZ    = 3.2        # sign-off input frequency
DUTY             = 0.2        # sign-off input duty at half supply
EDGE_PS          = 10.0       # source edges into the kit buffer
INPUT_PER_LOGIC  = 4          # input cycles a logic cycle
RESET_PS         = 350.0      # reset held from time 0
WINDOW_CYCLES    = 16         # input cycles of the in-lock window
RISE_OFFSET      = 6          # transistor run's rise code against the model's lock
LOCK_CAP         = 24         # logic cycles from the tracking start to lock, at most
LOCK_MARGIN      = 2          # logic cycles allowed past the model's lock
STALE_CYCLES     = 2          # a stale first decision and its undoing
PORT_CYCLES      = 1          # logic cycles for the port's switch after lock
PRESET_BELOW     = 4          # full run's presets, fine steps below lock
SEARCH_MARGIN    = 4          # logic cycles past the model's lock, full run
CODE_GRID_PS     = 20         # sampling of the code outputs
TABLE_DECK       = "tables_"  # name prefix of every table deck

# Input periods of run after the port's enable for the corrected clock
# rises: two for the switch-over, the in-lock window and half a period.
AFTER_PORT_PERIODS = WINDOW_CYCLES + 2.5
PORT_ENABLE = "xloop.xcore.corr_en"

LOGIC = ROOT / "build" / "logic" / "dcc_logic.vvp"
LOGIC_COPY = "dcc_logic.vvp"

# Worst clock-to-output of the routed logic at the slow corner, 0.2814 ns,
# from the flow bench's development run of bcfc60f.
ROUTED_LOGIC_DELAY_S = 281.4e-12

# vvp's and d_cosim's words when the logic does not load; the run would go
# on with every logic output low
COSIM_FAILURES = ("Unable to open input file", "mismatched XSPICE/co-simulator")
CORE = ROOT / "spice" / "dcc_core.sp"
HARNESS = ROOT / "benches" / "loop_harness.sp"

CODE_BITS = [f"ta{j}" for j in range(12)] + [f"tb{j}" for j in range(12)] + [f"w{i}" for i in range(32)]
CODE_NODES = [f"{code}_{bit}" for code in ("fall", "rise") for bit in CODE_BITS]
INTERNAL = ["q_rep", "clk_logic"]


class LoopError(Exception):
    pass


# ============================================================================
# Input clock
# ============================================================================

@dataclass(frozen=True)
class InputClock:
    frequency_ghz: float
    duty: float

    @property
    def period_ps(self):
        return model.period_from_ghz(self.frequency_ghz)

    def __str__(self):
        return f"{self.frequency_ghz:g} GHz at {100 * self.duty:g} % duty"


def setting(environ, name, default, bounds):
    """One number from the environment within bounds, or default where unset."""
    text = environ.get(name)
    if text is None:
        return default
    try:
        value = float(text)
    except ValueError:
        raise LoopError(f"{name} {text!r} is not a number") from None
    if not (math.isfinite(value) and bounds[0] <= value <= bounds[1]):
        raise LoopError(f"{name} {text!r} lies outside {bounds[0]:g} to {bounds[1]:g}")
    return value


def input_clock(environ=os.environ):
    """Input frequency and duty, from --at frequency_ghz=... and --at din=...,
    within the corrector's range."""
    return InputClock(setting(environ, "SIGNOFF_FREQUENCY_GHZ", FREQUENCY_GHZ, model.RANGE_GHZ),
                      setting(environ, "SIGNOFF_DIN", DUTY,
                              (min(model.RANGE_DUTIES), max(model.RANGE_DUTIES))))


# ============================================================================
# Waveform tables
# ============================================================================

def read_table(path, names):
    """Columns of a single-scale wrdata file, time first, keyed by names."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} was not written")
    rows = []
    with open(path) as table:
        for number, line in enumerate(table, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names) + 1:
                raise measure.MeasureError(f"{path}:{number}: {len(fields)} fields, "
                                           f"{len(names) + 1} expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise measure.MeasureError(f"{path}:{number}: a field is not a number") from None
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: fewer than two rows")
    data = np.asarray(rows)
    if not np.all(np.isfinite(data)):
        raise measure.MeasureError(f"{path}: a value is not finite")

    # ngspice can write a breakpoint twice; the later sample stands
    data = np.delete(data, np.nonzero(np.diff(data[:, 0]) == 0)[0], axis=0)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise measure.MeasureError(f"{path}: time goes back")
    columns = {"time": data[:, 0]}
    columns.update({name: data[:, index + 1] for index, name in enumerate(names)})
    return columns


# ============================================================================
# Codes from the logic's outputs
# ============================================================================

def decode(levels):
    """Code of one set of turn and weight levels, keyed as chain.encode keys them.

    None where every turn is off, as the logic sets them for a TDC run. Every
    weight on the chain shared with the next unit, with the other chain's
    turn not yet moved, is the state the code register passes through at a
    unit boundary, and reads as that boundary.
    """
    turn_a = [levels[f"ta{j}"] for j in range(12)]
    turn_b = [levels[f"tb{j}"] for j in range(12)]
    weight = [levels[f"w{i}"] for i in range(32)]
    if sum(turn_a) == 0 and sum(turn_b) == 0:
        return None
    if sum(turn_b) != 1:
        raise measure.MeasureError(f"{sum(turn_b)} B turns set, one expected")
    pair = turn_b.index(1)
    even = bool(turn_a[pair])
    expected_a = [0] * 12
    if even:
        expected_a[pair] = 1
    elif pair < 11:
        expected_a[pair + 1] = 1
    if turn_a != expected_a:
        raise measure.MeasureError(f"A turns {turn_a} do not fit B turn {pair}")
    fine = sum(weight) if even else 32 - sum(weight)
    if weight != [int((i < fine) == even) for i in range(32)]:
        raise measure.MeasureError(f"weights {weight} are not a reflected thermometer code")
    return chain.CODES_PER_UNIT * (2 * pair + (0 if even else 1)) + fine


def decode_codes(columns, vdd):
    """Fall and rise codes at each sample of the bridged code outputs.

    A sample with any bit between 20 and 80 % of the supply is mid-write and
    decodes as -1, as does every sample in reset, while the bridges come up
    from zero, and every sample with the turns off for a TDC run. A settled
    sample after reset that is no code raises.
    """
    count = len(columns["time"])
    running = columns["time"] > RESET_PS * 1e-12
    codes = {}
    for code in ("fall", "rise"):
        levels = np.vstack([columns[f"{code}_{bit}"] for bit in CODE_BITS]) / vdd
        settled = running & np.all((levels < 0.2) | (levels > 0.8), axis=0)
        values = np.full(count, -1, dtype=int)
        for index in np.nonzero(settled)[0]:
            bits = dict(zip(CODE_BITS, (levels[:, index] > 0.5).astype(int).tolist()))
            code_value = decode(bits)
            values[index] = -1 if code_value is None else code_value
        codes[code] = values
    return codes["fall"], codes["rise"]


def code_changes(time, fall, rise):
    """(time, fall, rise) at the start and at every change of the settled codes."""
    settled = (fall >= 0) & (rise >= 0)
    if not np.any(settled):
        raise measure.MeasureError("no settled code in the run")
    changes = []
    for t, f, r in zip(time[settled], fall[settled], rise[settled]):
        if not changes or (f, r) != changes[-1][1:]:
            changes.append((float(t), int(f), int(r)))
    return changes


def code_at(changes, when):
    """Codes in force at time when."""
    held = [entry for entry in changes if entry[0] <= when]
    if not held:
        raise measure.MeasureError(f"no code before {when:.4g} s")
    return held[-1][1:]


def tracking_cycles(changes, logic_rising, start_codes):
    """Start times and codes of the logic cycles from the preset-tracking start.

    Cycle 0 starts at the clk_logic rising edge after which the start codes
    first reach the line, and every later clk_logic rising edge starts a
    cycle. A cycle's codes are those held half a logic cycle after its start.
    """
    first = next((entry[0] for entry in changes if entry[1:] == tuple(start_codes)), None)
    if first is None:
        raise measure.MeasureError(f"the codes never take the start {start_codes}")
    logic_rising = np.asarray(logic_rising, dtype=float)
    before = logic_rising[logic_rising < first]
    if len(before) == 0:
        raise measure.MeasureError("no clk_logic edge before the start codes")
    starts = logic_rising[logic_rising >= before[-1]]
    if len(starts) < 3:
        raise measure.MeasureError(f"{len(starts)} logic cycles from the start, three needed")
    period = float(np.median(np.diff(starts)))
    if np.any(np.abs(np.diff(starts) - period) > 0.25 * period):
        raise measure.MeasureError("clk_logic edges are not one logic period apart")
    codes = [code_at(changes, start + 0.5 * period) for start in starts]
    return list(starts), codes


def cycle_phase_errors(input_rising, output_rising, starts, period, gaps=False):
    """Mean output-minus-input phase error of each logic cycle but the last start.

    A code written at a cycle's start can still mix into the period launched
    just before it, so only output edges from 1.5 input periods after the
    start up to half a period past the next start are taken. A cycle with
    fewer than two such edges raises, or with gaps reads None.
    """
    errors = []
    for begin, end in zip(starts[:-1], starts[1:]):
        edges = output_rising[(output_rising > begin + 1.5 * period) &
                              (output_rising <= end + 0.5 * period)]
        if len(edges) < 2 and gaps:
            errors.append(None)
            continue
        if len(edges) < 2:
            raise measure.MeasureError(f"{len(edges)} output edges in the cycle at {begin:.4g} s")
        nearest = input_rising[np.argmin(np.abs(input_rising[None, :] - edges[:, None]), axis=1)]
        if np.any(np.abs(edges - nearest) > period / 2):
            raise measure.MeasureError(f"an output edge in the cycle at {begin:.4g} s is over "
                                       "half a period from every input edge")
        errors.append(float(np.mean(edges - nearest)))
    return errors


def first_read_decision(input_rising, output_rising, starts, period):
    """Index of the first logic cycle whose decision read a race of its own
    codes.

    The decision taken at the start of cycle k + 1 reads the race at the
    input edge two input periods before that start. With the routed logic's
    clock-to-output, launch_en reaches the line after the first input edge
    of the run, no q_rep edge meets the raced edge, and the first decision
    is the detector's stale level.
    """
    input_rising = np.asarray(input_rising, dtype=float)
    output_rising = np.asarray(output_rising, dtype=float)
    if len(input_rising) == 0:
        raise measure.MeasureError("no input edge in the run")
    for k in range(len(starts) - 1):
        raced = input_rising[np.argmin(np.abs(input_rising - (starts[k + 1] - 2 * period)))]
        if np.any(np.abs(output_rising - raced) < period / 4):
            return k
    raise measure.MeasureError("no decision of the run read a race of its own codes")


def correction_end(rise):
    """Index of the cycle at which the rise code first turns back.

    The tracker's correction is its run of equal moves from the start; the
    cycle that holds the extreme code ends it. A run that never turns ends
    with its last cycle.
    """
    moves = np.sign(np.diff(rise))
    if len(moves) == 0 or moves[0] == 0:
        raise measure.MeasureError("the rise code does not move from the start")
    turned = np.nonzero(moves != moves[0])[0]
    return int(turned[0]) if len(turned) else len(rise) - 1


def lock_cycle(starts, lock_time):
    """Index of the logic cycle in which the lock flag rose."""
    held = [index for index, start in enumerate(starts) if start <= lock_time]
    if not held:
        raise measure.MeasureError("lock rose before the tracking start")
    return held[-1]


def dither_centre(values, begin, end):
    """Mean of values over cycles begin to end, the dither between the
    correction's turn and lock."""
    segment = list(values[begin:end + 1])
    if len(segment) < 2:
        raise measure.MeasureError(f"cycles {begin} to {end} hold {len(segment)} values, "
                                   "two or more needed")
    return float(np.mean(segment))


# ============================================================================
# Figures of a run
# ============================================================================

def lock_held(time, lock, level):
    """Time the lock flag first rose, and 1 if it never fell after."""
    rising = measure.crossings(time, lock, level, +1)
    falling = measure.crossings(time, lock, level, -1)
    if len(rising) == 0:
        return None, 0
    held = not np.any(falling > rising[0]) and lock[-1] > level
    return float(rising[0]), int(held)


def port_corrected(columns, vdd, start, end):
    """1 if every CLK_OUT falling edge from start to end falls with q_rep,
    as it does on the corrected clock, else 0."""
    level = vdd / 2
    time = columns["time"]
    output = measure.inside(measure.crossings(time, columns["clk_out"], level, -1), start, end)
    replica = measure.crossings(time, columns["q_rep"], level, -1)
    if len(output) == 0:
        raise measure.MeasureError("CLK_OUT does not fall in the window")
    near = [np.min(np.abs(replica - edge)) < block_tables.PORT_MATCH_PS * 1e-12
            for edge in output]
    return int(all(near))


def window_figures(columns, vdd, window_cycles=WINDOW_CYCLES):
    """locked and, only where locked through the window, the in-lock figures."""
    level = vdd / 2
    time = columns["time"]
    input_rising = measure.crossings(time, columns["clk_in"], level, +1)
    start, end = measure.window_edges(input_rising, window_cycles)
    lock_time, held = lock_held(time, columns["lock"], level)
    result = {"locked": int(held and lock_time < start)}
    if lock_time is not None:
        result["lock_time_ns"] = lock_time * 1e9
    if not result["locked"]:
        return result
    output_rising = measure.crossings(time, columns["clk_out"], level, +1)
    output_falling = measure.crossings(time, columns["clk_out"], level, -1)
    result["port_corrected"] = port_corrected(columns, vdd, start, end)
    result["duty_pct"] = measure.duty_pct(output_rising, output_falling, start, end)
    result["spo_ps"] = measure.static_phase_offset(input_rising, output_rising, start, end) * 1e12
    result["pjitter_pp_ps"] = measure.period_jitter_pp(output_rising, start, end) * 1e12
    result["power_uw"] = measure.mean_power(time, columns["power"], start, end) * 1e6
    return result


# ============================================================================
# Decks
# ============================================================================

def clock_lines(clock):
    high = clock.duty * clock.period_ps - EDGE_PS
    return ["* CLK_IN through the kit buffer, 10 ps source edges",
            f"Vsource source 0 pulse(0 {{vdd}} 100p {EDGE_PS:g}p {EDGE_PS:g}p {high:.4f}p "
            f"{clock.period_ps:.4f}p)",
            "Xdriver 0 vbench source clk_in BUFx4_ASAP7_75t_R"]


def logic_model(plusargs):
    """d_cosim model of the logic, with the routed clock-to-output as its
    output delay, or the seconds that SIGNOFF_LOGIC_DELAY gives
    (--at logic_delay=...).

    ngspice lowercases sim_args, so the compiled logic is named by a
    lowercase path relative to the run's own folder, where run_deck copies it.
    """
    if not LOGIC.is_file():
        raise LoopError(f"{LOGIC} is missing; build the logic first (make logic)")
    text = os.environ.get("SIGNOFF_LOGIC_DELAY", f"{ROUTED_LOGIC_DELAY_S:g}")
    try:
        delay = float(text)
    except ValueError:
        raise LoopError(f"logic_delay {text!r} is no number of seconds") from None
    if not math.isfinite(delay) or delay <= 0:
        raise LoopError(f"logic_delay {text!r} is no positive delay in seconds")
    words = " ".join(f'"+{name}={value}"' for name, value in plusargs.items())
    return [f".model logic_model d_cosim simulation=\"ivlng\" delay={delay:g}",
            f'+ sim_args=["{LOGIC_COPY}" {words}]']


def harness_lines(title, corner, clock, plusargs):
    """Deck lines ahead of the control: core, harness and logic, CLK_IN,
    reset and port load, and the options."""
    return [title, includes(corner), f".include {CORE}", f".include {HARNESS}",
            "",
            "* supplies, core apart from the bench",
            "Vcore vcore 0 {vdd}",
            "Vbench vbench 0 {vdd}",
            ""] + clock_lines(clock) + [
        "",
        "* reset, high from time 0",
        f"Vreset rst 0 pwl(0 {{vdd}} {RESET_PS:g}p {{vdd}} {RESET_PS + 10:g}p 0)",
        "",
        "* core, logic and port load",
        "Xloop clk_in rst clk_out lock out_of_range vcore 0 loop_harness",
        "Cload clk_out 0 {20f*kc}",
        ""] + logic_model(plusargs) + [
        "",
        chain.OPTION_LINE]


def loop_deck(title, corner, clock, plusargs, stop_ps, step_ps):
    """Closed-loop deck: core, harness and logic, CLK_IN, reset and port load.

    The run ends AFTER_PORT_PERIODS input periods after the port moves to
    the corrected clock following lock, or at stop_ps, the cap. It writes
    loop_waves.txt in the loop figures' four columns, internal.txt with q_rep
    and clk_logic, and codes.txt with the code outputs on a 20 ps grid.
    """
    stop_ps = CODE_GRID_PS * np.ceil(stop_ps / CODE_GRID_PS)
    code_nodes = [f"xloop.{node}_s" for node in CODE_NODES]
    internal = [f"xloop.xcore.{node}" if node == "q_rep" else f"xloop.{node}" for node in INTERNAL]
    lines = harness_lines(title, corner, clock, plusargs) + [
        "* The latches give no operating point, so the run starts from zero with",
        "* reset and hold setting every state. The code outputs are kept on a",
        "* 20 ps grid by linearize, so the print step is 20 ps, and the last",
        "* argument bounds the time step.",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        # stop when reads only saved nodes
        f"save clk_in clk_out lock {PORT_ENABLE} vcore vcore#branch " + " ".join(internal + code_nodes),
        *run_to_lock(corner.vdd, stop_ps, step_ps, PORT_ENABLE,
                     AFTER_PORT_PERIODS * clock.period_ps),
        "let power = -v(vcore)*i(vcore)",
        "wrdata loop_waves.txt v(clk_in) v(clk_out) v(lock) power",
        "wrdata internal.txt " + " ".join(f"v({node})" for node in internal),
        "linearize " + " ".join(code_nodes),
        "wrdata codes.txt " + " ".join(code_nodes),
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


def run_to_lock(vdd, stop_ps, step_ps, port, after_ps):
    """Control lines of a transient that ends after_ps past the rise of
    node port that follows the lock flag's rise, or at stop_ps."""
    return [f"stop when v(lock) > {vdd / 2:g}",
            f"tran {CODE_GRID_PS}p {stop_ps:.0f}p 0 {step_ps:g}p uic",
            "let lock_at = time[length(time) - 1]",
            f"if lock_at < {stop_ps - CODE_GRID_PS:.0f}e-12",
            "  delete all",
            f"  stop when v({port}) > {vdd / 2:g}",
            "  resume",
            "  let port_at = time[length(time) - 1]",
            f"  if port_at < {stop_ps - CODE_GRID_PS:.0f}e-12",
            "    delete all",
            f"    let until = port_at + {after_ps:.1f}e-12",
            "    stop when time > $&until",
            "    resume",
            "  end",
            "end"]


def read_loop(folder, vdd):
    """Waves, q_rep, clk_logic and codes of a closed-loop run."""
    columns = read_table(folder / "loop_waves.txt", ["clk_in", "clk_out", "lock", "power"])
    internal = read_table(folder / "internal.txt", INTERNAL)
    if not np.array_equal(internal["time"], columns["time"]):
        raise measure.MeasureError("internal.txt and loop_waves.txt have different time axes")
    columns.update({node: internal[node] for node in INTERNAL})
    code_columns = read_table(folder / "codes.txt", CODE_NODES)
    fall, rise = decode_codes(code_columns, vdd)
    changes = code_changes(code_columns["time"], fall, rise)
    return columns, changes


def run_deck(deck, corner, name):
    """One closed-loop run at the corner's one step, with its own copy of
    the logic; a run that stops, or whose logic does not load, fails."""
    work = corner.folder / name
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(LOGIC, work / LOGIC_COPY)
    try:
        run(deck, corner.folder, name, stop_on=COSIM_FAILURES)
    except SpiceError as error:
        log = work / f"{name}.log"
        if log.is_file() and "Timestep too small" in log.read_text():
            raise LoopError(f"{name} stopped with timestep too small at the corner's "
                            f"{chain.corner_step(corner):g} ps step") from None
        if log.is_file() and any(text in log.read_text() for text in COSIM_FAILURES):
            raise LoopError(f"{name}: d_cosim did not load the logic, see {log}") from None
        raise error


# ============================================================================
# CPU time
# ============================================================================

class CpuLog:
    """CPU seconds of this process and its simulator children, by phase."""

    def __init__(self):
        self.seconds = {}

    @staticmethod
    def total():
        own = resource.getrusage(resource.RUSAGE_SELF)
        children = resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def __call__(self, phase):
        log = self

        class Phase:
            def __enter__(self):
                self.start = log.total()

            def __exit__(self, *error):
                log.seconds[phase] = log.seconds.get(phase, 0.0) + log.total() - self.start

        return Phase()


# ============================================================================
# Tables and the model
# ============================================================================

def model_tables(corner, cpu):
    """Block tables of the model bench, and the draft's figures."""
    with cpu("tables"):
        tables, figures = block_tables.measure_for_model(corner)
    (corner.folder / "tables.json").write_text(tables.to_json())
    return tables, figures


def loop_tables(corner, clock, cpu):
    """Block tables near the bench's half period with the lock deck at the
    model's lock codes on the draft tables and at the input clock, the lock
    deck's races in races.txt, and its figures."""
    def lock_codes(draft):
        fall, rise, _ = model.lock_codes(draft, clock.period_ps, clock.duty)
        return fall, rise

    with cpu("tables"):
        tables, deck, figures = block_tables.measure_for_loop(corner, clock.period_ps, clock.duty,
                                                              lock_codes)
    (corner.folder / "tables.json").write_text(tables.to_json())
    rows = ["# skew_ps early"] + [f"{skew:.4f} {early}" for skew, early in zip(deck.skews_ps,
                                                                             deck.early)]
    (corner.folder / "races.txt").write_text("\n".join(rows) + "\n")
    figures.update({"detector_offset_ps": deck.flip_ps,
                    "lock_deck_fall": tables.lock_codes[0], "lock_deck_rise": tables.lock_codes[1]})
    for port, paths in deck.shift_ps.items():
        figures.update({f"{port}_shift_{path}_ps": shift for path, shift in paths.items()})
    return tables, figures


def search_cycles(tables, clock, fall, rise):
    """Logic cycles from reset to lock in the model, from preset codes."""
    parameters = model.Parameters.from_rtl()
    loop = model.Loop(tables, clock.period_ps, clock.duty, insertion=0, parameters=parameters,
                      ports=True)
    loop.logic.registers = model.Registers(preset_enable=1, preset_fall=fall, preset_rise=rise,
                                           start_step=parameters.start_step, insertion=0)
    cycles = loop.run_until_lock()
    if cycles is None:
        raise LoopError(f"the model does not lock from presets {fall} and {rise}")
    return cycles, parameters.start_step


def check_span(tables, codes, what):
    """Raise unless every code lies where the tables timed every boundary."""
    outside = sorted({code for code in codes if code is not None and not tables.covers(code)})
    if outside:
        low, high = tables.measured_codes
        raise LoopError(f"{what} reach codes {outside[:4]} outside the tables' timed span "
                        f"{low} to {high}")


def visited(changes):
    """Codes a run held, after the reset value that comes before the presets."""
    start = 0
    while start < len(changes) and changes[start][1:] == (0, 0):
        start += 1
    return [code for _, fall, rise in changes[start:] for code in (fall, rise)]


def rise_offset(rise):
    """RISE_OFFSET, or the same number of steps the other way where a unit
    boundary lies between the lock code and one step beyond the offset code.

    The code register crosses a boundary in two tracking decisions, so a
    cycle there holds no new code and the run's cycles would no longer
    follow its code changes one to one. The step beyond is the stale first
    decision's.
    """
    def span(offset):
        return sorted((rise, rise + offset + int(math.copysign(1, offset))))

    def crosses(offset):
        low, high = span(offset)
        return any(low < boundary <= high
                   for boundary in range(chain.CODES_PER_UNIT, chain.CODE_MAX + 1,
                                         chain.CODES_PER_UNIT))

    def fits(offset):
        low, high = span(offset)
        return 0 <= low and high <= chain.CODE_MAX and not crosses(offset)

    return -RISE_OFFSET if not fits(RISE_OFFSET) and fits(-RISE_OFFSET) else RISE_OFFSET


# ============================================================================
# Runs
# ============================================================================

def presets_below(lock):
    """Presets PRESET_BELOW fine steps under the lock codes, held at code 0."""
    presets = tuple(max(code - PRESET_BELOW, 0) for code in lock)
    if presets != tuple(code - PRESET_BELOW for code in lock):
        print(f"loop bench: lock codes {lock} leave less than {PRESET_BELOW} steps below them, "
              f"so the presets are {presets}", file=sys.stderr)
    return presets


def transistor_run(corner, tables, clock, lock, cpu):
    """Whole transistor deck from the preset-tracking start at the model's
    lock codes with the rise code RISE_OFFSET steps off.

    The run lasts to the model's lock, STALE_CYCLES and LOCK_MARGIN logic
    cycles more, the port's switch and the in-lock window, so a transistor
    loop that locks later than that fails the bench. A model that needs more
    than LOCK_CAP logic cycles fails it before the run.
    """
    fall, rise = lock
    offset = rise_offset(rise)
    check_span(tables, (fall, rise, rise + offset), "the transistor run's start")
    predicted = model.run_from_preset(tables, clock.period_ps, clock.duty, fall, rise, offset,
                                      LOCK_CAP)
    if 1 not in predicted.lock:
        raise LoopError(f"the model does not lock within {LOCK_CAP} logic cycles of its start")
    model_lock = predicted.lock.index(1)
    cycles = predicted.start_cycles + model_lock + STALE_CYCLES + LOCK_MARGIN + PORT_CYCLES
    stop = RESET_PS + (cycles * INPUT_PER_LOGIC + WINDOW_CYCLES) * clock.period_ps
    plusargs = {"preset_enable": 1, "preset_track": 1, "preset_fall": fall, "preset_rise": rise,
                "preset_offset": offset}
    deck = loop_deck(f"galdutylock transistor run from preset tracking, {clock}",
                     corner, clock, plusargs, stop, chain.corner_step(corner))
    with cpu("transistor"):
        run_deck(deck, corner, "transistor")

    folder = corner.folder / "transistor"
    columns, changes = read_loop(folder, corner.vdd)
    shutil.copy(folder / "loop_waves.txt", corner.folder / "loop_waves.txt")
    check_span(tables, visited(changes), "the transistor run's codes")
    result = window_figures(columns, corner.vdd)
    result.update({"transistor_step_ps": chain.corner_step(corner),
                   "transistor_start_fall": fall, "transistor_start_rise": rise + offset,
                   "transistor_stop_ns": stop * 1e-3,
                   "transistor_end_ns": float(columns["time"][-1]) * 1e9,
                   "model_lock_cycles": model_lock})
    return result, columns, changes, offset


def compare(corner, tables, clock, lock, offset, columns, changes, lock_time):
    """step_error_pct of the model against the transistor run, the lock and
    flip-point figures, and the cycle table.

    The two runs are aligned by logic cycle: the transistor run's cycles are
    its clk_logic edges from the one after which the start codes reach the
    line, less any first cycles whose decisions read no race of their own
    codes, and entry k of the model's trace is the k-th clk_logic edge from
    the codes that the transistors hold at the first decision read.
    """
    fall, rise = lock
    level = corner.vdd / 2
    time = columns["time"]
    period = clock.period_ps * 1e-12
    starts, codes = tracking_cycles(changes, measure.crossings(time, columns["clk_logic"], level, +1),
                                    (fall, rise + offset))
    input_rising = measure.crossings(time, columns["clk_in"], level, +1)
    replica_rising = measure.crossings(time, columns["q_rep"], level, +1)
    replica = cycle_phase_errors(input_rising, replica_rising, starts, period)
    # At 1.6 GHz and 80 % input duty the port's switch to the corrected
    # clock held CLK_OUT low through one whole period at ss, so the port's
    # column has gaps where the replica's has none.
    port = cycle_phase_errors(input_rising, measure.crossings(time, columns["clk_out"], level, +1),
                              starts, period, gaps=True)

    # Decisions on the detector's stale level are skipped, and the model
    # starts from the codes that the first decision read was taken on.
    first = first_read_decision(input_rising, replica_rising, starts, period)
    if codes[first][0] != fall:
        raise measure.MeasureError(f"the fall code left {fall} before the first decision read")
    starts, codes, replica, port = starts[first:], codes[first:], replica[first:], port[first:]
    count = len(replica)
    trace = model.run_from_preset(tables, clock.period_ps, clock.duty, fall, rise,
                                  codes[0][1] - rise, count - 1)
    transistor_rise = [entry[1] for entry in codes[:count]]
    transistor_end = correction_end(np.asarray(transistor_rise))
    model_end = correction_end(np.asarray(trace.rise))

    # The response compared is the correction, the cycles in which both runs
    # still step from the start on the same codes. Where one turns first,
    # the turn is the dither about its flip point, which the figures
    # flip_point_ps and lock_code_gap judge apart.
    end = min(transistor_end, model_end)

    # q_rep is the edge the tables time, so it stands for the output here.
    # Both sequences are taken from the detector's flip point, the tables'
    # offset at this duty, so that the initial error is the phase step the
    # tracker corrects and not the static offset; their differences are
    # unchanged. Cycle 0 holds the first launches after rest, which run up
    # to 9 ps slow at ss, so the comparison starts at cycle 1.
    flip = model.detector_offset_ps(tables, clock.duty)
    transistors = [error * 1e12 - flip for error in replica[1:end + 1]]
    references = [error - flip for error in trace.phase_error_ps[1:end + 1]]
    agreement = model.step_error_pct(references, transistors)

    # dither between the correction's turn and lock, in bypass
    locked = min(lock_cycle(starts, lock_time), count - 1)
    if 1 not in trace.lock:
        raise LoopError(f"the model does not lock within {count} logic cycles of its start")
    model_locked = trace.lock.index(1)
    centre = dither_centre([error * 1e12 for error in replica], transistor_end, locked)
    rise_centre = dither_centre(transistor_rise, transistor_end, locked)
    model_rise_centre = dither_centre(trace.rise, model_end, model_locked)

    rows = ["# cycle start_ns fall rise replica_error_ps port_error_ps "
            "model_fall model_rise model_error_ps compared"]
    for k in range(count):
        port_text = "-" if port[k] is None else f"{port[k] * 1e12:.4f}"
        rows.append(f"{k} {starts[k] * 1e9:.4f} {codes[k][0]} {codes[k][1]} {replica[k] * 1e12:.4f} "
                    f"{port_text} {trace.fall[k]} {trace.rise[k]} "
                    f"{trace.phase_error_ps[k]:.4f} {int(1 <= k <= end)}")
    (corner.folder / "loop_cycles.txt").write_text("\n".join(rows) + "\n")
    return {"step_error_pct": agreement, "stale_decisions": first,
            "compared_start_rise": codes[0][1], "correction_cycles": transistor_end,
            "model_correction_cycles": model_end,
            "initial_error_ps": references[0], "lock_cycles": locked,
            "model_lock_cycles": model_locked, "flip_point_ps": centre,
            "detector_offset_gap_ps": abs(centre - flip),
            "rise_centre": rise_centre, "model_rise_centre": model_rise_centre,
            "lock_code_gap": abs(rise_centre - model_rise_centre),
            "port_gap_cycles": port.count(None)}


def full_run(corner, tables, clock, lock, cpu):
    """Whole transistor deck from presets below lock through both searches."""
    fall, rise = presets_below(lock)
    cycles, step = search_cycles(tables, clock, fall, rise)
    stop = RESET_PS + ((cycles + SEARCH_MARGIN + PORT_CYCLES) * INPUT_PER_LOGIC
                       + WINDOW_CYCLES) * clock.period_ps
    plusargs = {"preset_enable": 1, "preset_fall": fall, "preset_rise": rise, "start_step": step}
    deck = loop_deck(f"galdutylock full transistor loop, {clock}", corner, clock, plusargs,
                     stop, chain.corner_step(corner))
    with cpu("full"):
        run_deck(deck, corner, "full")
    folder = corner.folder / "full"
    columns, changes = read_loop(folder, corner.vdd)
    shutil.copy(folder / "loop_waves.txt", corner.folder / "loop_waves.txt")
    result = window_figures(columns, corner.vdd)
    result.update({"full_step_ps": chain.corner_step(corner), "model_search_cycles": cycles,
                   "full_preset_fall": fall, "full_preset_rise": rise})
    if "lock_time_ns" in result:
        result["full_fall"], result["full_rise"] = code_at(changes, result["lock_time_ns"] * 1e-9)
    return result


# ============================================================================
# Modes
# ============================================================================

def mode_model(corner, cpu, result):
    tables, figures = model_tables(corner, cpu)
    result.update(figures)
    with cpu("sweeps"):
        result.update(model.sweep_figures(tables))


def mode_loop(corner, cpu, result):
    clock = input_clock()
    result.update({"frequency_ghz": clock.frequency_ghz, "din": clock.duty})
    tables, figures = loop_tables(corner, clock, cpu)
    result.update(figures)
    fall, rise, _ = model.lock_codes(tables, clock.period_ps, clock.duty, ports=True)
    result.update({"model_fall": fall, "model_rise": rise})
    figures_run, columns, changes, offset = transistor_run(corner, tables, clock, (fall, rise),
                                                           cpu)
    result.update(figures_run)
    if figures_run["locked"]:
        with cpu("compare"):
            result.update(compare(corner, tables, clock, (fall, rise), offset, columns, changes,
                                  figures_run["lock_time_ns"] * 1e-9))


def mode_full(corner, cpu, result):
    clock = input_clock()
    result.update({"frequency_ghz": clock.frequency_ghz, "din": clock.duty})
    tables, figures = loop_tables(corner, clock, cpu)
    result.update(figures)
    fall, rise, _ = model.lock_codes(tables, clock.period_ps, clock.duty, ports=True)
    check_span(tables, presets_below((fall, rise)) + (fall, rise), "the model's lock codes")
    result.update({"model_fall": fall, "model_rise": rise})
    result.update(full_run(corner, tables, clock, (fall, rise), cpu))


MODES = {"model": mode_model, "loop": mode_loop, "full": mode_full}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: python3 -m benches.loop_bench {'|'.join(MODES)}", file=sys.stderr)
        return 2
    cpu = CpuLog()
    result = {}
    status = 0
    try:
        MODES[argv[1]](corner_from_environment(), cpu, result)
    except (SpiceError, measure.MeasureError, LoopError, model.ModelError,
            block_tables.TableError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        status = 1

    # figures measured before a failure are printed, and the exit still fails
    result["table_decks"] = sum(name.startswith(TABLE_DECK) for name in spice.DECKS_RUN)
    for phase, seconds in cpu.seconds.items():
        result[f"cpu_{phase}_min"] = seconds / 60
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
