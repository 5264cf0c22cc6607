# ============================================================================
# logic_bench.py              RTL against the model, cocotb on Icarus
# ============================================================================
"""Runs the cases of benches.logic_cases on dcc_logic in Icarus through
cocotb and prints the failed checks and the cases run.

The plant around the RTL is the phase-domain model on the block tables kept
in tests/cases/. The command exits non-zero only when the cases cannot run:
no Icarus, a compile error, a simulator crash, a case that raised or ran past
its cycle count, or a result file that is missing or garbled.
"""
import json
import math
import os
import resource
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from galdutylock import model
from galdutylock.tables import BlockTables, TableError

TABLES = Path("tests/cases/model_tables_tt.json")
RTL = Path("rtl")
TOP = "dcc_logic"
TEST_MODULE = "benches.logic_cases"
RESULTS_VARIABLE = "LOGIC_BENCH_RESULTS"

# cases in the order they run
CASES = (
    "reset",
    "cold_1g6",
    "cold_2g4",
    "cold_3g2",
    "duty_20",
    "duty_80",
    "too_fast",
    "too_fast_seed",
    "too_slow",
    "standby_relock",
    "frequency_change",
    "phase_jump",
    "input_loss",
    "reset_mid_search",
    "registers",
    "first_period_bias",
    "tracking_frequency_change",
    "standby_held_window",
    "standby_held_window_end",
    "standby_before_lock",
    "tdc_two_edges",
    "seed_below_zero",
    "standby_after_switch",
    "rerun_after_loss",
)

# outputs of dcc_logic, every one checked on every clock edge
OUTPUTS = ("fall_ta", "fall_tb", "fall_w", "rise_ta", "rise_tb", "rise_w", "duty_mode",
           "launch_en", "tdc_mode", "tdc_arm", "byp_req", "lock", "out_of_range")

TURNS = 12
WEIGHTS = 32

# A ring closed on a pass still in the line reads long. The tdc_rerun bench
# read 198 half units against 88 on an empty line at tt, 3.2 GHz and 20 %
# input duty, with the ring closed as launch_en fell (development run on the
# logic of 660e256). The plant adds that gap at every period, which no bench
# has measured elsewhere.
PASS_LEFT_HALF_UNITS = 110


class BenchError(Exception):
    pass


class CodeError(BenchError):
    pass


# ----------------------------------------------------------------------------
# Line code from the logic's bits
# ----------------------------------------------------------------------------

def one_hot(word, width, name):
    if not isinstance(word, int) or isinstance(word, bool) or not 0 <= word < 1 << width:
        raise CodeError(f"{name} {word!r} is not a {width}-bit word")
    if word == 0:
        return None
    if word & (word - 1):
        raise CodeError(f"{name} {word:#x} has more than one turn set")
    return word.bit_length() - 1


def decode_code(turn_a, turn_b, weight):
    """Code that the line's turn and weight bits time as, None with every turn off.

    Chain A turns at even units (turn_a bit j at unit 2j) and chain B at odd
    units (turn_b bit j at unit 2j + 1). The weight bits set are the share on
    chain B, filled from bit 0 when A is the lower unit and from bit 31 when
    B is. A unit crossing's middle state (every weight on one chain with the
    idle turn unmoved) decodes as the boundary code it times as.
    """
    pair_a = one_hot(turn_a, TURNS, "turn_a")
    pair_b = one_hot(turn_b, TURNS, "turn_b")
    if not isinstance(weight, int) or isinstance(weight, bool) or not 0 <= weight < 1 << WEIGHTS:
        raise CodeError(f"weight {weight!r} is not a {WEIGHTS}-bit word")
    on_b = bin(weight).count("1")
    filled = (1 << on_b) - 1
    if pair_a is None and pair_b is None:
        if weight not in (filled, filled << (WEIGHTS - on_b)):
            raise CodeError(f"weight {weight:#010x} is filled from neither end")
        return None
    if pair_a is None or pair_b is None:
        raise CodeError(f"one chain has no turn (turn_a {turn_a:#x}, turn_b {turn_b:#x})")
    unit_a = 2 * pair_a
    unit_b = 2 * pair_b + 1
    if abs(unit_a - unit_b) != 1:
        raise CodeError(f"turns at units {unit_a} and {unit_b} are not neighbours")
    if unit_a > unit_b:
        filled <<= WEIGHTS - on_b
    if weight != filled:
        raise CodeError(f"weight {weight:#010x} is not filled from the lower unit's end")
    low, high = min(unit_a, unit_b), max(unit_a, unit_b)
    share_high = on_b if unit_b == high else WEIGHTS - on_b
    return low * WEIGHTS + share_high


def ring_to_tq(ring):
    """tq[25:0] of ring samples, ring[0] the line input (tq[24]), ring[1] to
    ring[24] units 0 to 23 (tq[0] to tq[23]), ring[25] the far end (tq[25])."""
    if len(ring) != 26:
        raise BenchError(f"{len(ring)} ring samples, 26 needed")
    order = [24] + list(range(24)) + [25]
    return sum(int(bool(sample)) << bit for sample, bit in zip(ring, order))


# ----------------------------------------------------------------------------
# Unknown bits
# ----------------------------------------------------------------------------

def unknown_bits(text):
    """Count of bits that are neither 0 nor 1 in a value's binary string."""
    if not isinstance(text, str) or not text:
        raise BenchError(f"value {text!r} is not a binary string")
    return sum(1 for bit in text if bit not in "01")


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

def load_tables(path=None):
    """Block tables from a case file whose lines starting with # are not JSON."""
    path = model.ROOT / TABLES if path is None else path
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the block tables: {error}") from None
    body = "".join(line for line in text.splitlines(keepends=True) if not line.startswith("#"))
    try:
        return BlockTables.from_json(body)
    except TableError as error:
        raise BenchError(f"{path}: {error}") from None


def nearest_edge_error(error_ps, period_ps):
    """Output rising edge less the nearest input rising edge, in ps.

    The detector races the output against whichever input edge it meets, so
    codes whose two passes span two periods read as a small error. That is
    the half-rate lock that a held code must never reach after a frequency
    change.
    """
    if not (math.isfinite(error_ps) and period_ps > 0):
        raise BenchError(f"error {error_ps} ps or period {period_ps} ps cannot be wrapped")
    return error_ps - period_ps * math.floor(error_ps / period_ps + 0.5)


@dataclass
class Plant:
    """Line, detector and TDC of the model around the logic, one input clock.

    first_bias_ps moves the output of the first period after a write made
    with launches paused, later for a positive value. The launch path's
    memory of the last q_rep edge made that period 1.47 ps early at ss.
    """
    tables:        object
    period_ps:     float
    duty:          float
    pd_early:      int = 0
    first_bias_ps: float = 0.0

    def error_ps(self, fall, rise, duty_mode):
        raw = model.phase_error_ps(self.tables, self.period_ps, self.duty, fall, rise, duty_mode)
        return nearest_edge_error(raw, self.period_ps)

    def decide(self, fall, rise, duty_mode, launching, after_pause=False):
        """pd_early for the next logic edge; held while no pulse is launched."""
        if launching:
            error = self.error_ps(fall, rise, duty_mode)
            if after_pause:
                error += self.first_bias_ps
            self.pd_early = model.detector_early(self.tables, error, self.duty)
        return self.pd_early

    def output_duty(self, rise):
        return model.output_duty(self.tables, self.period_ps, self.duty, rise)

    def line_clear(self, cycles, fall, rise, duty_mode):
        """Whether the line is empty a number of logic cycles after launch_en fell.

        The launch gate passes launch_en while CLK_IN is low, so the last
        launch comes up to one period after launch_en falls, and its two
        passes follow.
        """
        second = fall if duty_mode else rise
        busy_ps = (self.period_ps + self.tables.pass_ps(fall, "launch", self.duty)
                   + self.tables.pass_ps(second, "relaunch", self.duty))
        return cycles * model.INPUT_PER_LOGIC * self.period_ps >= busy_ps

    def tdc(self, pass_left=False):
        """tq word and pass counts that the strobe takes at this period, read
        PASS_LEFT_HALF_UNITS long where the ring closed on a pass."""
        period = self.period_ps
        if pass_left:
            period += PASS_LEFT_HALF_UNITS * model.tdc_half_unit_ps(self.tables)
        ring, far, mid = model.tdc_samples(self.tables, period)
        return ring_to_tq(ring), far, mid


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def read_results(text, names=CASES):
    """Case records, one JSON line each, in the order of names.

    Each record is {"case": NAME, "checks": [[CHECK, PASSED, DETAIL], ...]}.
    A missing, repeated, unknown or garbled record raises.
    """
    records = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            record = json.loads(line)
        except ValueError:
            raise BenchError(f"result line {number} is not JSON") from None
        if not isinstance(record, dict) or set(record) != {"case", "checks"}:
            raise BenchError(f"result line {number} is not a case record")
        name, checks = record["case"], record["checks"]
        if name not in names:
            raise BenchError(f"result line {number} names an unknown case {name!r}")
        if name in records:
            raise BenchError(f"case {name} is reported twice")
        if not isinstance(checks, list) or not checks:
            raise BenchError(f"case {name} holds no checks")
        for check in checks:
            if (not isinstance(check, list) or len(check) != 3 or not isinstance(check[0], str)
                    or not isinstance(check[1], bool) or not isinstance(check[2], str)):
                raise BenchError(f"case {name} holds a garbled check {check!r}")
        records[name] = checks
    missing = [name for name in names if name not in records]
    if missing:
        raise BenchError(f"no result for {', '.join(missing)}")
    return [(name, records[name]) for name in names]


def report_lines(results):
    """A line for each case, then the figures failures and cases."""
    lines = []
    failures = 0
    for name, checks in results:
        missed = [check for check in checks if not check[1]]
        failures += len(missed)
        if missed:
            reasons = "; ".join(f"{check}: {detail}" for check, _, detail in missed)
            lines.append(f"case {name:<18} MISS  {reasons.replace('=', ' is ')}")
        else:
            lines.append(f"case {name:<18} pass  {len(checks)} checks")
    lines.append(f"failures = {failures}")
    lines.append(f"cases = {len(results)}")
    return lines


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def run_cases(folder):
    """Compile the RTL, run every case and return the results file's text."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found, the logic bench cannot run")
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"no RTL in {RTL}")
    load_tables()

    try:
        from cocotb_tools.runner import get_results, get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None

    results = folder / "cases.jsonl"
    if results.exists():
        results.unlink()
    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     always=True, log_file=folder / "compile.log")
        xml = runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                          test_dir=folder, results_xml=str((folder / "results.xml").resolve()),
                          extra_env={RESULTS_VARIABLE: str(results.resolve()),
                                     "COCOTB_RANDOM_SEED": "1"},
                          log_file=folder / "cases.log")
    except (RuntimeError, SystemExit, OSError) as error:
        raise BenchError(f"the simulation did not run: {error!r}, see {folder}") from None
    try:
        tests, failed = get_results(xml)
    except RuntimeError as error:
        raise BenchError(f"no cocotb results: {error}") from None
    if tests != len(CASES) or failed:
        raise BenchError(f"{failed} of {tests} cases raised or ran past their cycle count "
                         f"({len(CASES)} expected), see {folder / 'cases.log'}")
    if not results.is_file():
        raise BenchError("the cases wrote no results")
    return results.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = read_results(run_cases(folder))
    except BenchError as failure:
        print(f"logic bench failed: {failure}", file=sys.stderr)
        return 1
    for line in report_lines(results):
        print(line)
    cpu = sum(usage.ru_utime + usage.ru_stime for usage in (
        resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
