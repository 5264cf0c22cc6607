# ============================================================================
# loop_bench.py               model, loop and full-loop command benches
# ============================================================================
"""Block tables, the model's sweeps and the closed-loop runs at one corner.

    python3 -m galdutylock.loop_bench model|loop|full

Run through signoff, which sets the corner's SIGNOFF_* variables. Every mode
measures the block tables itself and saves them as tables.json in the run
folder.
"""
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

from galdutylock import chain, measure, model, tables as block_tables
from galdutylock.spice import ROOT, SpiceError, corner_from_environment, includes, run

# ============================================================================
# Bench settings
# ============================================================================

PERIOD_PS        = 312.5      # 3.2 GHz
DUTY             = 0.2        # input duty at half supply
EDGE_PS          = 10.0       # source edges into the kit buffer
INPUT_PER_LOGIC  = 4          # input cycles a logic cycle
RESET_PS         = 350.0      # reset held from time 0
WINDOW_CYCLES    = 16         # input cycles of the in-lock window
SETTLE_BELOW     = 4          # settling and full-run presets, fine steps below lock
RISE_OFFSET      = 6          # transistor run's rise code against the settled codes
SEARCH_MARGIN    = 4          # logic cycles past the model's lock, full run
SETTLE_TAIL      = 12         # logic cycles past the model's lock, settling run
SETTLED_CYCLES   = 4          # last logic cycles that give the settled codes
START_CYCLES     = 3          # clk_logic edges from reset to the preset-lock start
CORRECTION_SLACK = 0          # logic cycles past the model's correction, transistor run
CALIBRATION_PS   = 3000.0     # insertion calibration run
GUESS_INSERTION  = 60.0       # insertion assumed while calibrating, ps
CODE_GRID_PS     = 20         # sampling of the code outputs
STEP_PS          = chain.STEPS_PS[0]  # largest time step, as in the block tables
EVENT_STEP_PS    = 1.0        # largest time step with the event-model line

# The event line's timers read up to 0.7 ps apart from pass to pass at a
# 2.5 ps step, about 1 ps long on average, which moved the settling run's
# lock 5 codes from the model's, so decks with the event line keep 1 ps.

# KLU stalled on the event line's state nodes, at the start of a run and
# again after 33 ns, so decks with the event line take the sparse solver
# and a 1e12 ohm shunt on every node, which moves no edge measurably.
TRANSISTOR_OPTIONS = "method=trap klu abstol=1e-10 vntol=1e-5"
LINE_OPTIONS       = "method=trap abstol=1e-10 vntol=1e-5 rshunt=1e12"

LOGIC = ROOT / "build" / "logic" / "dcc_logic.vvp"
SETTLING_CORE = ROOT / "spice" / "settling_core.sp"
LINE_MODEL = ROOT / "spice" / "behavioural" / "dcc_pass_line_behavioural.sp"
CORE = ROOT / "spice" / "dcc_core.sp"
HARNESS = ROOT / "benches" / "loop_harness.sp"

CODE_BITS = [f"ta{j}" for j in range(12)] + [f"tb{j}" for j in range(12)] + [f"w{i}" for i in range(32)]
CODE_NODES = [f"{code}_{bit}" for code in ("fall", "rise") for bit in CODE_BITS]


class LoopError(Exception):
    pass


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


def tracking_cycles(changes, start_codes, logic_period):
    """Start times of logic cycles from the preset-lock start, by code changes.

    The preset codes' first appearance marks the start of tracking. From
    there the tracker moves the rise code on every logic edge, so each later
    change of the codes starts a cycle. Cycle 0 is the logic period before
    the first move, however long the preset held before it.
    """
    first = next((index for index, entry in enumerate(changes) if entry[1:] == tuple(start_codes)),
                 None)
    if first is None:
        raise measure.MeasureError(f"the codes never take the start {start_codes}")
    starts = [entry[0] for entry in changes[first + 1:]]
    if not starts:
        raise measure.MeasureError("the codes never move from the start")
    spacing = np.diff(starts)
    if np.any(np.abs(spacing - logic_period) > 0.25 * logic_period):
        raise measure.MeasureError("code changes are not one logic cycle apart: "
                                   f"{np.round(spacing * 1e9, 3).tolist()} ns")
    codes = [entry[1:] for entry in changes[first:]]
    return [starts[0] - logic_period] + starts, codes


def cycle_phase_errors(input_rising, output_rising, starts, period):
    """Mean output-minus-input phase error of each logic cycle but the last start.

    A code written at a cycle's start can still mix into the period launched
    just before it, so only output edges from 1.5 input periods after the
    start up to half a period past the next start are taken.
    """
    errors = []
    for begin, end in zip(starts[:-1], starts[1:]):
        edges = output_rising[(output_rising > begin + 1.5 * period) &
                              (output_rising <= end + 0.5 * period)]
        if len(edges) < 2:
            raise measure.MeasureError(f"{len(edges)} output edges in the cycle at {begin:.4g} s")
        nearest = input_rising[np.argmin(np.abs(input_rising[None, :] - edges[:, None]), axis=1)]
        if np.any(np.abs(edges - nearest) > period / 2):
            raise measure.MeasureError(f"an output edge in the cycle at {begin:.4g} s is over "
                                       "half a period from every input edge")
        errors.append(float(np.mean(edges - nearest)))
    return errors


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
    result["duty_pct"] = measure.duty_pct(output_rising, output_falling, start, end)
    result["spo_ps"] = measure.static_phase_offset(input_rising, output_rising, start, end) * 1e12
    result["pjitter_pp_ps"] = measure.period_jitter_pp(output_rising, start, end) * 1e12
    result["power_uw"] = measure.mean_power(time, columns["power"], start, end) * 1e6
    return result


# ============================================================================
# Decks
# ============================================================================

def clock_lines():
    high = DUTY * PERIOD_PS - EDGE_PS
    return ["* CLK_IN through the kit buffer, 10 ps source edges",
            f"Vsource source 0 pulse(0 {{vdd}} 100p {EDGE_PS:g}p {EDGE_PS:g}p {high:g}p {PERIOD_PS:g}p)",
            "Xdriver 0 vbench source clk_in BUFx4_ASAP7_75t_R"]


def logic_model(plusargs):
    if not LOGIC.is_file():
        raise LoopError(f"{LOGIC} is missing; build the logic first (make logic)")
    words = " ".join(f'"+{name}={value}"' for name, value in plusargs.items())
    return [".model logic_model d_cosim simulation=\"ivlng\" delay=1e-12",
            f'+ sim_args=["{LOGIC}" {words}]']


def loop_deck(title, corner, body, harness, plusargs, stop_ps, options=None, step_ps=STEP_PS):
    """Closed-loop deck: core, harness and logic, CLK_IN, reset and port load.

    The run writes loop_waves.txt in the loop figures' four columns,
    replica.txt with q_rep and codes.txt with the code outputs on a 20 ps grid.
    """
    stop_ps = CODE_GRID_PS * np.ceil(stop_ps / CODE_GRID_PS)
    code_nodes = [f"xloop.{node}_s" for node in CODE_NODES]
    lines = [title, includes(corner)] + body + [
        "",
        "* supplies, core apart from the bench",
        "Vcore vcore 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        ""] + clock_lines() + [
        "",
        "* reset, high from time 0",
        f"Vreset rst 0 pwl(0 {{vdd}} {RESET_PS:g}p {{vdd}} {RESET_PS + 10:g}p 0)",
        "",
        "* core, logic and port load",
        f"Xloop clk_in rst clk_out lock out_of_range vcore 0 {harness}",
        "Cload clk_out 0 {20f*kc}",
        ""] + logic_model(plusargs) + [
        "",
        ".option " + (options or TRANSISTOR_OPTIONS),
        "* The latches give no operating point, so the run starts from zero with",
        "* reset and hold setting every state. The code outputs are kept on a",
        "* 20 ps grid by linearize, so the print step is 20 ps, and the last",
        "* argument bounds the time step.",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save clk_in clk_out lock vcore vcore#branch xloop.xcore.q_rep " + " ".join(code_nodes),
        f"tran {CODE_GRID_PS}p {stop_ps:.0f}p 0 {step_ps:g}p uic",
        "let power = -v(vcore)*i(vcore)",
        "wrdata loop_waves.txt v(clk_in) v(clk_out) v(lock) power",
        "wrdata replica.txt v(xloop.xcore.q_rep)",
        "linearize " + " ".join(code_nodes),
        "wrdata codes.txt " + " ".join(code_nodes),
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


def transistor_body():
    return [f".include {CORE}", f".include {HARNESS}"]


def settling_body(fit):
    return [f".include {LINE_MODEL}", f".include {SETTLING_CORE}", ""] + fit


def read_loop(folder, vdd):
    """Waves, q_rep and codes of a closed-loop run."""
    columns = read_table(folder / "loop_waves.txt", ["clk_in", "clk_out", "lock", "power"])
    replica = read_table(folder / "replica.txt", ["q_rep"])
    if not np.array_equal(replica["time"], columns["time"]):
        raise measure.MeasureError("replica.txt and loop_waves.txt have different time axes")
    columns["q_rep"] = replica["q_rep"]
    code_columns = read_table(folder / "codes.txt", CODE_NODES)
    fall, rise = decode_codes(code_columns, vdd)
    changes = code_changes(code_columns["time"], fall, rise)
    return columns, changes


# ============================================================================
# Event-model line fitted to the tables
# ============================================================================

def line_fit(tables, insertion):
    """Deck lines that fit the event-model line to the tables.

    insertion holds the transistor blocks' own part of each pass, keyed by
    path, so that event line plus insertion gives tables.pass_ps at every
    measured code and its straight lines between them.
    """
    codes = [int(code) for code in tables.codes]
    lines = ["* event-model line fitted to the corner's tables"]
    for path in ("launch", "relaunch"):
        delays = [tables.pass_ps(code, path, DUTY) - insertion[path] for code in codes]
        if min(delays) <= 0:
            raise LoopError(f"the {path} insertion {insertion[path]:.1f} ps exceeds the table's "
                            f"pass at code {codes[int(np.argmin(delays))]}")
        xs = " ".join(f"{code / 1000:.6g}" for code in codes)
        ys = " ".join(f"{delay / 1000:.9g}" for delay in delays)
        lines += [f".model pass_line_{path} pwl(x_array=[{xs}]",
                  f"+ y_array=[{ys}] input_domain=1e-5 fraction=FALSE)"]
    forward = np.asarray(tables.forward_ps, dtype=float)
    if len(forward) != 26:
        raise LoopError(f"{len(forward)} TDC sample times, 26 expected")
    unit = float(np.mean(np.diff(forward[1:25])))
    entry = max(float(forward[1] - forward[0]), 1.0)
    lines += [f".param forward_entry={entry:.4g}p forward_unit={unit:.4g}p"]
    return lines


def calibration_deck(corner, fit, codes, step_ps=EVENT_STEP_PS):
    """Settling core at fixed fall and rise codes in tracking mode, launches on."""
    ports = settling_ports()
    levels = chain.code_inputs(fall=codes[0], rise=codes[1])
    levels.update({"duty_mode": 0, "tdc_mode": 0, "tdc_arm": 0, "byp_req": 0})
    lines = ["galdutylock settling core, insertion calibration", includes(corner),
             f".include {LINE_MODEL}", f".include {SETTLING_CORE}", ""] + fit + [
        "",
        "Vcore vcore 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        ""] + clock_lines() + [
        "",
        "* logic levels held, reset then launches",
        f"Vrst rst 0 pwl(0 {{vdd}} {RESET_PS:g}p {{vdd}} {RESET_PS + 10:g}p 0)",
        f"Vlaunch launch_en 0 pwl(0 0 {RESET_PS + 150:g}p 0 {RESET_PS + 160:g}p {{vdd}})"]
    lines += [f"V{name} {name} 0 {'{vdd}' if level else 0}" for name, level in sorted(levels.items())]
    lines += ["",
              "Xcore " + " ".join("vcore" if p == "supply" else "0" if p == "ground" else p
                                  for p in ports) + " dcc_core_settling",
              "Cload clk_out 0 {20f*kc}",
              "",
              ".option " + LINE_OPTIONS,
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "save clk_in xcore.q_rep",
              f"tran 1p {CALIBRATION_PS:g}p 0 {step_ps:g}p uic",
              "wrdata calibration.txt v(clk_in) v(xcore.q_rep)",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def settling_ports():
    if not SETTLING_CORE.is_file():
        raise LoopError(f"{SETTLING_CORE} is missing; run make netlists")
    for line in chain.logical_lines(SETTLING_CORE.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == "dcc_core_settling":
            return words[2:]
    raise LoopError(f"{SETTLING_CORE} holds no dcc_core_settling")


def pass_times(columns, vdd, settle_ps):
    """Mean launch and relaunch pass, ps, over whole periods after settle_ps."""
    level = vdd / 2
    time = columns["time"]
    input_rising = measure.crossings(time, columns["clk_in"], level, +1)
    falling = measure.crossings(time, columns["q_rep"], level, -1)
    rising = measure.crossings(time, columns["q_rep"], level, +1)
    launch, relaunch = [], []
    for edge in input_rising[input_rising > settle_ps * 1e-12]:
        fall = falling[(falling > edge) & (falling < edge + PERIOD_PS * 1e-12)]
        if len(fall) == 0:
            continue
        rise = rising[rising > fall[0]]
        if len(rise) == 0:
            continue
        launch.append(fall[0] - edge)
        relaunch.append(rise[0] - fall[0])
    if len(launch) < 3:
        raise measure.MeasureError(f"{len(launch)} whole passes in the calibration run, 3 needed")
    return {"launch": float(np.mean(launch)) * 1e12, "relaunch": float(np.mean(relaunch)) * 1e12}


def calibrate(corner, tables, codes, cpu):
    """Insertion of the transistor blocks in each pass, ps, at the fall and
    rise codes.

    The calibration runs in tracking mode with the port on the corrected
    clock, as the loop does in lock.
    """
    guess = {"launch": GUESS_INSERTION, "relaunch": GUESS_INSERTION}
    with cpu("calibration"):
        run(calibration_deck(corner, line_fit(tables, guess), codes), corner.folder, "calibration")
    columns = read_table(corner.folder / "calibration" / "calibration.txt", ["clk_in", "q_rep"])
    measured = pass_times(columns, corner.vdd, CALIBRATION_PS / 2)
    return {path: measured[path] - (tables.pass_ps(code, path, DUTY) - guess[path])
            for path, code in zip(("launch", "relaunch"), codes)}


def settled_codes(changes, stop_s, logic_period_s, cycles=SETTLED_CYCLES):
    """Fall and rise codes the tracker holds over the run's last cycles: the
    last fall code and the rise code's median, rounded down."""
    samples = [code_at(changes, stop_s - (k + 0.5) * logic_period_s) for k in range(cycles)]
    if any(sample is None or None in sample for sample in samples):
        raise measure.MeasureError("the run holds no codes over its last cycles")
    return samples[0][0], int(np.floor(np.median([rise for _, rise in samples])))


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
# Model
# ============================================================================

def search_cycles(tables, fall, rise):
    """Logic cycles from reset to lock in the model, from preset codes."""
    parameters = model.Parameters.from_rtl()
    loop = model.Loop(tables, PERIOD_PS, DUTY, insertion=0, parameters=parameters)
    loop.logic.registers = model.Registers(preset_enable=1, preset_fall=fall, preset_rise=rise,
                                           start_step=parameters.start_step, insertion=0)
    cycles = loop.run_until_lock()
    if cycles is None:
        raise LoopError(f"the model does not lock from presets {fall} and {rise}")
    return cycles, parameters.start_step


def measure_tables(corner, cpu, around_ps=None, reach=None):
    with cpu("tables"):
        measured = block_tables.measure(corner, around_ps, reach)
    (corner.folder / "tables.json").write_text(measured.to_json())
    return measured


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


# ============================================================================
# Runs
# ============================================================================

def presets_below(lock):
    """Presets SETTLE_BELOW fine steps under the lock codes, held at code 0."""
    presets = tuple(max(code - SETTLE_BELOW, 0) for code in lock)
    if presets != tuple(code - SETTLE_BELOW for code in lock):
        print(f"loop bench: lock codes {lock} leave less than {SETTLE_BELOW} steps below them, "
              f"so the presets are {presets}", file=sys.stderr)
    return presets


def settling_run(corner, tables, lock, cpu):
    """Event-model line from presets below lock through both searches."""
    fall, rise = presets_below(lock)
    insertion = calibrate(corner, tables, lock, cpu)
    cycles, step = search_cycles(tables, fall, rise)
    stop = RESET_PS + (cycles + SETTLE_TAIL) * INPUT_PER_LOGIC * PERIOD_PS
    plusargs = {"preset_enable": 1, "preset_fall": fall, "preset_rise": rise, "start_step": step}
    fit = line_fit(tables, insertion)

    deck = loop_deck("galdutylock settling run, event-model line, 3.2 GHz at 20 % duty", corner,
                     settling_body(fit), "settling_harness", plusargs, stop, LINE_OPTIONS,
                     EVENT_STEP_PS)
    with cpu("settling"):
        run(deck, corner.folder, "settling")
    columns, changes = read_loop(corner.folder / "settling", corner.vdd)
    check_span(tables, visited(changes), "the settling run's codes")
    lock_time, held = lock_held(columns["time"], columns["lock"], corner.vdd / 2)
    result = {"settle_locked": held, "settle_insertion_launch_ps": insertion["launch"],
              "settle_insertion_relaunch_ps": insertion["relaunch"]}
    if lock_time is not None:
        codes = code_at(changes, lock_time)
        settled = settled_codes(changes, columns["time"][-1], INPUT_PER_LOGIC * PERIOD_PS * 1e-12)
        result.update({"settle_lock_ns": lock_time * 1e9, "settle_fall": codes[0],
                       "settle_rise": codes[1], "settle_end_fall": settled[0],
                       "settle_end_rise": settled[1]})
    return result


def rise_offset(rise):
    """RISE_OFFSET, or the same number of steps the other way where a unit
    boundary lies between the offset code and the lock code.

    The code register crosses a boundary in two tracking decisions, so a
    correction across one takes a decision more, and six steps then reach
    the loss-of-lock count with the first equal decision at lock. The offset
    is upward because the settling run's settled rise code lies 1 to 4 codes
    below the transistor loop's lock at tt and ss, and six steps and that
    gap together would reach the count from below.
    """
    def crosses(offset):
        low, high = sorted((rise, rise + offset))
        return any(low < boundary <= high
                   for boundary in range(chain.CODES_PER_UNIT, chain.CODE_MAX + 1,
                                         chain.CODES_PER_UNIT))

    def fits(offset):
        return 0 <= rise + offset <= chain.CODE_MAX and not crosses(offset)

    return -RISE_OFFSET if not fits(RISE_OFFSET) and fits(-RISE_OFFSET) else RISE_OFFSET


def transistor_run(corner, tables, start, cpu):
    """Whole transistor deck from preset lock with the rise code off."""
    fall, rise = start
    offset = rise_offset(rise)
    predicted = model.run_from_lock(tables, PERIOD_PS, DUTY, fall, rise, offset,
                                    2 * abs(offset) + 4)
    correction = correction_end(np.asarray(predicted.rise))
    stop = RESET_PS + (START_CYCLES + correction + CORRECTION_SLACK) * INPUT_PER_LOGIC * PERIOD_PS \
        + WINDOW_CYCLES * PERIOD_PS
    plusargs = {"preset_enable": 1, "preset_lock": 1, "preset_fall": fall, "preset_rise": rise,
                "preset_offset": offset}

    def deck(step):
        return loop_deck("galdutylock transistor run from lock, 3.2 GHz at 20 % duty", corner,
                         transistor_body(), "loop_harness", plusargs, stop, step_ps=step)
    with cpu("transistor"):
        chain.run_stepped(deck, corner.folder, "transistor")
    folder = corner.folder / "transistor"
    columns, changes = read_loop(folder, corner.vdd)
    shutil.copy(folder / "loop_waves.txt", corner.folder / "loop_waves.txt")
    result = window_figures(columns, corner.vdd)
    result.pop("lock_time_ns", None)
    return result, columns, changes


def compare(corner, tables, start, columns, changes):
    """step_error_pct of the model against the transistor run, and the cycle table.

    The two runs are aligned by logic cycle from the start of tracking: the
    transistor run's cycles are found from its own code outputs (the preset
    codes' first appearance, then one cycle per code change), and entry k of
    the model's trace is the k-th clk_logic edge from its preset state.
    """
    fall, rise = start
    level = corner.vdd / 2
    time = columns["time"]
    period = PERIOD_PS * 1e-12
    offset = rise_offset(rise)
    starts, codes = tracking_cycles(changes, (fall, rise + offset), INPUT_PER_LOGIC * period)
    input_rising = measure.crossings(time, columns["clk_in"], level, +1)
    replica = cycle_phase_errors(input_rising, measure.crossings(time, columns["q_rep"], level, +1),
                                 starts, period)
    port = cycle_phase_errors(input_rising, measure.crossings(time, columns["clk_out"], level, +1),
                              starts, period)
    count = len(replica)
    window_start, _ = measure.window_edges(input_rising, WINDOW_CYCLES)
    trace = model.run_from_lock(tables, PERIOD_PS, DUTY, fall, rise, offset, count - 1)
    transistor_rise = [entry[1] for entry in codes[:count]]
    end = correction_end(np.asarray(transistor_rise))
    if starts[end] > window_start:
        print("loop bench: the transistor run's correction ends inside the in-lock window",
              file=sys.stderr)

    # q_rep is the edge the tables time, so it stands for the output here.
    # Both sequences are taken from the detector's flip point, the tables'
    # offset at this duty, so that the initial error is the phase step the
    # tracker corrects and not the static offset; their differences are
    # unchanged.
    offset = tables.detector_offset_20_ps
    transistors = [error * 1e12 - offset for error in replica[:end + 1]]
    references = [error - offset for error in trace.phase_error_ps[:end + 1]]
    agreement = model.step_error_pct(references, transistors)
    rows = ["# cycle start_ns fall rise replica_error_ps port_error_ps "
            "model_fall model_rise model_error_ps compared"]
    for k in range(count):
        rows.append(f"{k} {starts[k] * 1e9:.4f} {codes[k][0]} {codes[k][1]} {replica[k] * 1e12:.4f} "
                    f"{port[k] * 1e12:.4f} {trace.fall[k]} {trace.rise[k]} "
                    f"{trace.phase_error_ps[k]:.4f} {int(k <= end)}")
    (corner.folder / "loop_cycles.txt").write_text("\n".join(rows) + "\n")
    return {"step_error_pct": agreement, "correction_cycles": end,
            "initial_error_ps": references[0]}


def full_run(corner, tables, lock, cpu):
    """Whole transistor deck from presets below lock through both searches."""
    fall, rise = presets_below(lock)
    cycles, step = search_cycles(tables, fall, rise)
    stop = RESET_PS + (cycles + SEARCH_MARGIN) * INPUT_PER_LOGIC * PERIOD_PS \
        + WINDOW_CYCLES * PERIOD_PS
    plusargs = {"preset_enable": 1, "preset_fall": fall, "preset_rise": rise, "start_step": step}

    def deck(step):
        return loop_deck("galdutylock full transistor loop, 3.2 GHz at 20 % duty", corner,
                         transistor_body(), "loop_harness", plusargs, stop, step_ps=step)
    with cpu("full"):
        chain.run_stepped(deck, corner.folder, "full")
    folder = corner.folder / "full"
    columns, changes = read_loop(folder, corner.vdd)
    shutil.copy(folder / "loop_waves.txt", corner.folder / "loop_waves.txt")
    result = window_figures(columns, corner.vdd)
    if "lock_time_ns" in result:
        result["full_fall"], result["full_rise"] = code_at(changes, result["lock_time_ns"] * 1e-9)
    return result


# ============================================================================
# Modes
# ============================================================================

def mode_model(corner, cpu, result):
    tables = measure_tables(corner, cpu, block_tables.SWEEP_PASSES_PS, block_tables.SWEEP_REACH)
    with cpu("sweeps"):
        result.update(model.sweep_figures(tables))


def mode_loop(corner, cpu, result):
    tables = measure_tables(corner, cpu, PERIOD_PS / 2)
    fall, rise, _ = model.lock_codes(tables, PERIOD_PS, DUTY)
    check_span(tables, presets_below((fall, rise)) + (fall, rise), "the model's lock codes")
    result.update({"model_fall": fall, "model_rise": rise})
    result.update(settling_run(corner, tables, (fall, rise), cpu))
    if result["settle_locked"]:
        start = (int(result["settle_end_fall"]), int(result["settle_end_rise"]))
    else:
        print("loop bench: the settling run did not hold lock, so the transistor run "
              "starts at the model's lock codes", file=sys.stderr)
        start = (fall, rise)
    check_span(tables, (start[0], start[1], start[1] + rise_offset(start[1])),
               "the transistor run's start")
    figures_run, columns, changes = transistor_run(corner, tables, start, cpu)
    check_span(tables, visited(changes), "the transistor run's codes")
    result.update(figures_run)
    if figures_run["locked"]:
        result.update(compare(corner, tables, start, columns, changes))


def mode_full(corner, cpu, result):
    tables = measure_tables(corner, cpu, PERIOD_PS / 2)
    fall, rise, _ = model.lock_codes(tables, PERIOD_PS, DUTY)
    check_span(tables, presets_below((fall, rise)) + (fall, rise), "the model's lock codes")
    result.update({"model_fall": fall, "model_rise": rise})
    result.update(full_run(corner, tables, (fall, rise), cpu))


MODES = {"model": mode_model, "loop": mode_loop, "full": mode_full}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: python3 -m galdutylock.loop_bench {'|'.join(MODES)}", file=sys.stderr)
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
    for phase, seconds in cpu.seconds.items():
        result[f"cpu_{phase}_min"] = seconds / 60
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
