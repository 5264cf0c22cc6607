# ============================================================================
# test_view.py                behavioural view against the phase-domain model
# ============================================================================
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path

import pytest

from galdutylock import model

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
VIEW = ROOT / "view" / "dcc_view.sv"
BENCH = ROOT / "tests" / "view" / "dcc_view_tb.sv"
TABLES = "tests/cases/model_tables_tt.json"
INCLUDE = "view/dcc_view_tables_tt.svh"
IVERILOG = shutil.which("iverilog")
VVP = shutil.which("vvp")

sys.path.insert(0, str(ROOT / "tools"))
import view_tables  # noqa: E402

# cases from reset, GHz and input duty
LOCK_CASES = [(frequency, duty) for frequency in (1.6, 2.4, 3.2) for duty in (0.2, 0.5, 0.8)]
# 1.0 GHz is longer than two passes at the greatest code and 5.2 GHz shorter
# than two at code 0, 921.8 and 194.7 ps at 50 % duty on these tables
RANGE_CASES = [(1.0, 0.5), (5.2, 0.5)]

# listed misses, case id and reason
MISSES = {}

# tolerances, view against model
CODE_TOLERANCE = 1             # codes at lock
CYCLE_TOLERANCE = 4            # logic cycles to lock or to out-of-range
DUTY_EQUATION_TOLERANCE = 0.01 # %, CLK_OUT against output_duty at the view's own codes
DUTY_MODEL_TOLERANCE = 0.2     # %, CLK_OUT against the model's window, about one code at 3.2 GHz
WINDOW_PERIODS = 64
WINDOW_CYCLES = WINDOW_PERIODS // model.INPUT_PER_LOGIC


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@dataclass
class ViewRun:
    cycles:        int = None
    lock:          int = None
    out_of_range:  int = None
    lock_drops:    int = None
    lock_cycle:    int = None
    fall:          int = None
    rise:          int = None
    range_cycle:   int = None
    window_cycle:  int = None
    periods:       list = field(default_factory=list)
    trace:         list = field(default_factory=list)


LINE_FORMS = {
    "end":     r"view: end cycles=(\d+) lock=(\d) out_of_range=(\d) lock_drops=(\d+)",
    "lock":    r"view: lock cycle=(\d+) fall=(\d+) rise=(\d+)",
    "range":   r"view: out_of_range cycle=(\d+)",
    "window":  r"view: window cycle=(\d+)",
    "period":  r"view: period \d+ high_ps=([-\d.]+) period_ps=([-\d.]+) rise=(\d+)",
    "cycle":   r"view: cycle (\d+) state=(\d+) fall=(\d+) rise=(\d+) pd_early=(\d)",
}


def parse(log):
    """Figures of one run; every line that starts with "view:" must parse."""
    run = ViewRun()
    for line in log.splitlines():
        if not line.startswith("view:"):
            continue
        for kind, form in LINE_FORMS.items():
            found = re.fullmatch(form, line.strip())
            if found:
                break
        else:
            raise AssertionError(f"unparsed line {line!r}")
        if kind == "end":
            run.cycles, run.lock, run.out_of_range, run.lock_drops = map(int, found.groups())
        elif kind == "lock":
            run.lock_cycle, run.fall, run.rise = map(int, found.groups())
        elif kind == "range":
            run.range_cycle = int(found.group(1))
        elif kind == "window":
            run.window_cycle = int(found.group(1))
        elif kind == "period":
            run.periods.append((float(found.group(1)), float(found.group(2)), int(found.group(3))))
        else:
            run.trace.append(tuple(map(int, found.groups()[1:])))
    assert run.cycles is not None, f"no end line:\n{log[-2000:]}"
    return run


@pytest.fixture(scope="module")
def tables():
    return view_tables.read_tables(ROOT / TABLES)


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    assert IVERILOG and VVP, "iverilog or vvp is not on the PATH"
    output = tmp_path_factory.mktemp("view") / "dcc_view.vvp"
    command = [IVERILOG, "-g2012", "-Wall", "-I", str(VIEW.parent), "-o", str(output),
               str(BENCH), str(VIEW)] + [str(source) for source in RTL]
    result = subprocess.run(command, capture_output=True, text=True)
    messages = (result.stdout + result.stderr).strip()
    assert result.returncode == 0, f"compile failed:\n{messages}"
    assert not messages, f"compiler warnings:\n{messages}"
    return output


def run_view(compiled, period, duty, insertion):
    command = [VVP, "-n", str(compiled), f"+period_ps={period:.9f}", f"+duty={duty}",
               f"+insertion={insertion}", f"+limit_cycles={model.RUN_LIMIT_CYCLES}",
               f"+window={WINDOW_PERIODS}"]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"vvp exit {result.returncode}:\n{log[-2000:]}"
    assert "error" not in log.lower(), f"the run reports an error:\n{log[-2000:]}"
    return parse(result.stdout)


def model_trace(loop):
    trace = loop.trace
    return [(model.STATE_NAMES.index(state), fall, rise, early)
            for state, fall, rise, early in zip(trace.state, trace.fall, trace.rise, trace.pd_early)]


def first_difference(view, reference):
    for cycle, (seen, expected) in enumerate(zip(view, reference), 1):
        if seen != expected:
            return f"cycle {cycle}: view {seen}, model {expected} (state, fall, rise, pd_early)"
    return None


def case_id(case):
    return f"{case[0]:g}GHz-{100 * case[1]:g}%"


def check_miss(identifier, check, capsys):
    """Run check; a listed miss must fail, and says so with its reason."""
    if identifier not in MISSES:
        check()
        return
    with capsys.disabled():
        print(f"\nview: listed miss {identifier}: {MISSES[identifier]}")
    try:
        check()
    except AssertionError:
        pytest.xfail(MISSES[identifier])
    raise AssertionError(f"listed miss {identifier} passes, take it off the list")


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", LOCK_CASES, ids=case_id)
def test_lock_against_model(case, compiled, tables, capsys):
    frequency, duty = case
    period = model.period_from_ghz(frequency)
    insertion = model.insertion_code(tables)

    def check():
        loop = model.Loop(tables, period, duty, insertion=insertion)
        cycles = loop.run_until_lock()
        assert cycles is not None, "the model does not lock"
        fall, rise = loop.logic.fall_code, loop.logic.rise_code
        view = run_view(compiled, period, duty, insertion)
        difference = first_difference(view.trace, model_trace(loop))

        # lock, codes and time
        assert view.lock_cycle is not None, f"the view does not lock, first difference {difference}"
        assert abs(view.fall - fall) <= CODE_TOLERANCE and \
            abs(view.rise - rise) <= CODE_TOLERANCE, \
            f"codes {view.fall}, {view.rise} against {fall}, {rise}, first difference {difference}"
        assert abs(view.lock_cycle - cycles) <= CYCLE_TOLERANCE, \
            f"lock at cycle {view.lock_cycle} against {cycles}, first difference {difference}"

        # CLK_OUT duty in lock
        assert view.lock == 1 and view.lock_drops == 0, "the view lost lock in the window"
        assert len(view.periods) == WINDOW_PERIODS and view.window_cycle is not None
        measured = 100 * sum(high for high, _, _ in view.periods) / \
            sum(length for _, length, _ in view.periods)
        equation = 100 * sum(model.output_duty(tables, period, duty, code)
                             for _, _, code in view.periods) / WINDOW_PERIODS
        while loop.cycle < view.window_cycle + WINDOW_CYCLES:
            loop.step()
        window = loop.trace.duty[view.window_cycle:view.window_cycle + WINDOW_CYCLES]
        reference = 100 * sum(window) / len(window)
        print(f"view: {case_id(case)} lock cycle {view.lock_cycle} (model {cycles}), codes "
              f"{view.fall}, {view.rise} (model {fall}, {rise}), duty {measured:.4f} % (output_duty {equation:.4f} %, "
              f"model window {reference:.4f} %), first difference {difference}")
        assert abs(measured - equation) <= DUTY_EQUATION_TOLERANCE, \
            f"CLK_OUT duty {measured:.4f} % against {equation:.4f} % at the view's codes"
        assert abs(measured - reference) <= DUTY_MODEL_TOLERANCE, \
            f"CLK_OUT duty {measured:.4f} % against the model's {reference:.4f} %"

    check_miss(case_id(case), check, capsys)


@pytest.mark.parametrize("case", RANGE_CASES, ids=case_id)
def test_out_of_range_against_model(case, compiled, tables, capsys):
    frequency, duty = case
    period = model.period_from_ghz(frequency)
    insertion = model.insertion_code(tables)

    def check():
        loop = model.Loop(tables, period, duty, insertion=insertion)
        assert loop.run_until_lock() is None and loop.logic.out_of_range, \
            "the model does not set out-of-range"
        view = run_view(compiled, period, duty, insertion)
        difference = first_difference(view.trace, model_trace(loop))
        print(f"view: {case_id(case)} out-of-range at cycle {view.range_cycle} "
              f"(model {loop.cycle}), first difference {difference}")
        assert view.lock_cycle is None and view.out_of_range == 1, \
            f"the view locks or sets no out-of-range, first difference {difference}"
        assert abs(view.range_cycle - loop.cycle) <= CYCLE_TOLERANCE, \
            f"out-of-range at cycle {view.range_cycle} against {loop.cycle}"

    check_miss(case_id(case), check, capsys)


# ----------------------------------------------------------------------------
# Table include
# ----------------------------------------------------------------------------

def test_include_is_current():
    text = view_tables.include(view_tables.read_tables(ROOT / TABLES), TABLES, INCLUDE)
    assert (ROOT / INCLUDE).read_text() == text, "the include differs from its generator's, " \
        "run make view"


def test_include_holds_the_tables(tables):
    text = (ROOT / INCLUDE).read_text()
    for path, rows in (("launch", tables.launch_ps), ("relaunch", tables.relaunch_ps)):
        for duty in ("20", "80"):
            for code in (0, 367, 735):
                found = re.search(rf"\b{path}_{duty}_ps\[{code}\] = ([\d.]+);", text)
                assert found and float(found.group(1)) == pytest.approx(rows[duty][code], abs=1e-6)
    assert f"TABLES_INSERTION      = {model.insertion_code(tables)};" in text


def test_generator_refuses_bad_tables(tmp_path, tables):
    with pytest.raises(view_tables.ViewTableError):
        view_tables.read_tables(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt"}\n')
    with pytest.raises(view_tables.ViewTableError):
        view_tables.read_tables(garbled)
    one_duty = replace(tables, detector_offset_80_ps=None,
                       detector_offset_worst_ps=tables.detector_offset_20_ps)
    with pytest.raises(view_tables.ViewTableError):
        view_tables.include(one_duty, TABLES, INCLUDE)
