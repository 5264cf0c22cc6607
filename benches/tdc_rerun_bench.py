# ============================================================================
# tdc_rerun_bench.py          TDC rerun after a loss of lock
# ============================================================================
"""The TDC's reading after the sequencer's rerun, against an empty line.

    python3 -m benches.tdc_rerun_bench

Run through signoff at one corner. Two runs of the whole transistor core
with the logic through d_cosim, at the input clock of the loop bench:

- empty: the cold start, whose TDC runs on a line that has never launched;
- rerun: the logic's own loss of lock, scripted in the cosim wrapper, at the
  lock codes, with launches running until the sequencer's rerun of the TDC.

Each run ends three input periods after tdc_arm rises, by which time the
strobe has taken the samples, and the logic's encoder decodes them.
"""
import os
import sys
from pathlib import Path

from benches import loop_bench, tdc_figures
from benches.logic_bench import BenchError, load_tables
from benches.loop_bench import LoopError, harness_lines, read_table, run_deck
from galdutylock import chain, measure, model
from galdutylock.spice import SpiceError, corner_from_environment

RESET_PS        = loop_bench.RESET_PS
HANDOVER_CYCLES = 2          # logic cycles of launches after reset, ahead of the deck's clock
AFTER_ARM       = 3          # input periods run after tdc_arm rises
STOP_CYCLES     = 16         # logic cycles of run at most
PRINT_PS        = 20         # print step of the transient

# The script dithers the rise code about its preset and then walks it down
# by this many codes to the loss of lock.
SCRIPT_WALK = 7

NODES = (["xloop.launch_en", "xloop.tdc_mode", "xloop.tdc_arm"]
         + [f"xloop.tq{bit}" for bit in range(26)]
         + ["xloop.pf0", "xloop.pf1", "xloop.pm0", "xloop.pm1"])


class RerunError(Exception):
    pass


# ============================================================================
# Settings
# ============================================================================

def lock_codes(corner, clock, environ=os.environ):
    """Lock codes and insertion of the runs.

    At tt they come from the model on the committed tt block tables, which
    the logic bench also runs on. Elsewhere --at fall_code=... and
    --at rise_code=... must give them. The insertion is the tt tables' own.
    """
    tables = load_tables()
    insertion = model.insertion_code(tables, model.Parameters.from_rtl())
    given = [environ.get(f"SIGNOFF_{name}") for name in ("FALL_CODE", "RISE_CODE")]
    if all(text is None for text in given):
        if corner.name != "tt":
            raise RerunError(f"no lock codes at {corner.name}: give --at fall_code=N "
                             f"--at rise_code=N")
        fall, rise, _ = model.lock_codes(tables, clock.period_ps, clock.duty)
        return fall, rise, insertion
    codes = []
    for name, text in zip(("fall_code", "rise_code"), given):
        try:
            value = float(text)
        except (TypeError, ValueError):
            raise RerunError(f"{name} {text!r} is not a code") from None
        if not (value.is_integer() and 0 <= value <= chain.CODE_MAX - SCRIPT_WALK):
            raise RerunError(f"{name} {text!r} is not a code from 0 to "
                             f"{chain.CODE_MAX - SCRIPT_WALK}")
        codes.append(int(value))
    return codes[0], codes[1], insertion


# ============================================================================
# Deck
# ============================================================================

def deck(title, corner, clock, plusargs, step_ps):
    """Core, harness and logic, run to AFTER_ARM periods past tdc_arm's rise,
    with the mode pins and TDC outputs written to rerun_waves.txt."""
    logic_ps = loop_bench.INPUT_PER_LOGIC * clock.period_ps
    stop_ps = RESET_PS + STOP_CYCLES * logic_ps
    after_ps = AFTER_ARM * clock.period_ps
    half = corner.vdd / 2
    lines = harness_lines(title, corner, clock, plusargs) + [
        "* The latches give no operating point, so the run starts from zero.",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(NODES),
        f"stop when v(xloop.tdc_arm) > {half:g}",
        f"tran {PRINT_PS}p {stop_ps:.0f}p 0 {step_ps:g}p uic",
        "let armed = time[length(time) - 1]",
        f"if armed < {stop_ps - PRINT_PS:.0f}e-12",
        "  delete all",
        f"  let until = armed + {after_ps:.1f}e-12",
        "  stop when time > $&until",
        "  resume",
        "end",
        "wrdata rerun_waves.txt " + " ".join(f"v({node})" for node in NODES),
        ".endc",
        ".end",
        ""]
    return "\n".join(lines)


# ============================================================================
# Reading
# ============================================================================

def last_crossing(time, wave, level, rising, before):
    """Last crossing of level in one direction before the instant, None if none."""
    edges = measure.crossings(time, wave, level, 1 if rising else -1)
    edges = edges[edges <= before]
    return float(edges[-1]) if len(edges) else None


def read_run(path, vdd, period_ps):
    """TDC sample at the end of a run, and the launch_en fall and tdc_mode
    rise last before tdc_arm rose, in ps."""
    names = [node.split(".", 1)[1] for node in NODES]
    columns = read_table(path, names)
    time = columns["time"] * 1e12
    half = vdd / 2
    armed = last_crossing(time, columns["tdc_arm"], half, True, time[-1])
    if armed is None:
        raise RerunError(f"{path}: tdc_arm never rose")
    if time[-1] < armed + (AFTER_ARM - 0.5) * period_ps:
        raise RerunError(f"{path}: the run ended {time[-1] - armed:.0f} ps after tdc_arm rose")
    closed = last_crossing(time, columns["tdc_mode"], half, True, armed)
    stopped = last_crossing(time, columns["launch_en"], half, False, armed)
    if closed is None:
        raise RerunError(f"{path}: tdc_mode never rose before tdc_arm")

    levels = {name: columns[name][-1] for name in names}
    unsettled = [name for name, level in levels.items()
                 if abs(level - half) < 0.3 * vdd]
    if unsettled:
        raise RerunError(f"{path}: {' '.join(unsettled)} not at a logic level at the end")
    bits = "".join(str(int(levels[f"tq{bit}"] > half)) for bit in range(26))
    far = int(levels["pf0"] > half) + 2 * int(levels["pf1"] > half)
    mid = int(levels["pm0"] > half) + 2 * int(levels["pm1"] > half)
    return bits, far, mid, stopped, closed


def readings(samples, work):
    """Period in half units of each sample by the logic's encoder; an invalid
    decode raises."""
    try:
        decodes, _ = tdc_figures.encode(samples, work)
    except tdc_figures.TdcError as error:
        raise RerunError(f"encoder: {error}") from None
    invalid = [sample.index for sample, decode in zip(samples, decodes) if not decode.valid]
    if invalid:
        raise RerunError(f"encoder marks samples {invalid} invalid")
    return [decode.period_half for decode in decodes]


def script_codes(log_path):
    """Fall and rise codes at the scripted loss of lock, from the run log."""
    for line in Path(log_path).read_text().splitlines():
        if "lock lost after" in line:
            words = line.replace(",", " ").split()
            try:
                return int(words[words.index("fall") + 2]), int(words[words.index("rise") + 2])
            except (ValueError, IndexError):
                break
    raise RerunError(f"{log_path}: no scripted loss of lock in the log")


# ============================================================================
# Command
# ============================================================================

def main():
    result = {}
    try:
        corner = corner_from_environment()
        clock = loop_bench.input_clock()
        fall, rise, insertion = lock_codes(corner, clock)
        step_ps = chain.corner_step(corner)
        logic_ps = loop_bench.INPUT_PER_LOGIC * clock.period_ps
        runs = {
            "empty": {"insertion": insertion},
            "rerun": {"preset_enable": 1, "preset_track": 1, "preset_fall": fall,
                      "preset_rise": rise + SCRIPT_WALK, "preset_offset": 0,
                      "insertion": insertion,
                      "lose_lock_ps": round(RESET_PS + HANDOVER_CYCLES * logic_ps)},
        }
        samples = []
        timing = {}
        for index, (name, plusargs) in enumerate(runs.items()):
            title = f"galdutylock TDC {name} run at {clock}"
            run_deck(deck(title, corner, clock, plusargs, step_ps), corner, name)
            bits, far, mid, stopped, closed = read_run(corner.folder / name / "rerun_waves.txt",
                                                       corner.vdd, clock.period_ps)
            samples.append(tdc_figures.Sample(index, clock.period_ps, bits, far, mid))
            timing[name] = (stopped, closed)
            print(f"tdc rerun: {name} sample {bits} far {far} mid {mid}")

        held = script_codes(corner.folder / "rerun" / "rerun.log")
        if any(abs(code - want) > 1 for code, want in zip(held, (fall, rise))):
            raise RerunError(f"the script lost lock at codes {held}, not near {fall} and {rise}")
        empty, rerun = readings(samples, corner.folder / "decode")
        stopped, closed = timing["rerun"]
        if stopped is None:
            raise RerunError("launch_en never fell ahead of the rerun")
        result.update({
            "empty_period_half": empty,
            "rerun_period_half": rerun,
            "reading_gap_half_units": abs(rerun - empty),
            "rerun_fall_code": held[0],
            "rerun_rise_code": held[1],
            "drain_ps": closed - stopped,
        })
        print(f"tdc rerun: codes {held[0]} and {held[1]}, launch_en fell at {stopped:.1f} ps and "
              f"tdc_mode rose at {closed:.1f} ps; reading {rerun} half units against {empty} "
              f"on an empty line")
        status = 0
    except (SpiceError, measure.MeasureError, LoopError, BenchError, RerunError,
            model.ModelError, OSError) as error:
        print(f"tdc rerun bench: {error}", file=sys.stderr)
        status = 1
    result["cpu_min"] = loop_bench.CpuLog.total() / 60
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
