# ============================================================================
# test_logic_bench.py         code decode, plant and figures of the logic bench
# ============================================================================

import json
import math
import re
from pathlib import Path

import pytest

from benches import logic_bench
from benches.logic_bench import BenchError, CodeError
from galdutylock import chain, model

ROOT = Path(__file__).resolve().parent.parent
LINEAR = ROOT / "tests" / "cases" / "model_tables_linear.json"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def words(code):
    levels = chain.encode(code)
    turn_a = sum(levels[f"ta{j}"] << j for j in range(12))
    turn_b = sum(levels[f"tb{j}"] << j for j in range(12))
    weight = sum(levels[f"w{i}"] << i for i in range(32))
    return turn_a, turn_b, weight


# ----------------------------------------------------------------------------
# Code decode
# ----------------------------------------------------------------------------

def test_decode_every_code():
    assert [logic_bench.decode_code(*words(code)) for code in range(chain.CODE_MAX + 1)] \
        == list(range(chain.CODE_MAX + 1))


def test_decode_known_words():
    # code 0, A and B at units 0 and 1, no weight on B
    assert logic_bench.decode_code(0x001, 0x001, 0) == 0
    # code 37, odd unit 1, B at 1 and A at 2, 27 weights on B from bit 5
    assert logic_bench.decode_code(0x002, 0x001, 0xFFFFFFE0) == 37
    # code 70, even unit 2, 6 weights on B from bit 0
    assert logic_bench.decode_code(0x002, 0x002, 0x3F) == 70
    # code 735, the greatest
    assert logic_bench.decode_code(1 << 11, 1 << 11, 0x7FFFFFFF) == 735


def test_decode_crossing_states_time_as_the_boundary():
    for boundary in range(32, chain.CODE_MAX, 32):
        turn_a, turn_b, _ = words(boundary - 1)
        _, _, weight = words(boundary)
        assert logic_bench.decode_code(turn_a, turn_b, weight) == boundary


def test_decode_turns_off():
    assert logic_bench.decode_code(0, 0, 0x0000FFFF) is None
    assert logic_bench.decode_code(0, 0, 0xFFFF0000) is None


@pytest.mark.parametrize("turn_a, turn_b, weight", [
    (0x003, 0x001, 0),               # two turns on chain A
    (0x001, 0x006, 0),               # two turns on chain B
    (0x004, 0x001, 0),               # units 4 and 1 are not neighbours
    (0x001, 0x000, 0),               # chain B has no turn
    (0x001, 0x001, 0x2),             # weight not filled from bit 0
    (0x002, 0x001, 0x1),             # odd unit filled from bit 0
    (0, 0, 0x00FF00FF),              # turns off, weight filled from neither end
    (1 << 12, 0x001, 0),             # turn_a wider than 12 bits
    (0x001, 0x001, 1 << 32),         # weight wider than 32 bits
    (None, 0x001, 0),
    (True, 0x001, 0),
    (0x001, 0x001, "0"),
])
def test_decode_garbled_words_raise(turn_a, turn_b, weight):
    with pytest.raises(CodeError):
        logic_bench.decode_code(turn_a, turn_b, weight)


def test_decode_one_step_from_neighbours():
    # code 100 is odd unit 3 with weights from bit 4 up; the edge bit flipped
    # moves the code by one, never by a unit
    turn_a, turn_b, weight = words(100)
    assert weight == 0xFFFFFFF0
    assert logic_bench.decode_code(turn_a, turn_b, weight & ~(1 << 4)) == 101
    assert logic_bench.decode_code(turn_a, turn_b, weight | (1 << 3)) == 99
    turn_a, turn_b, weight = words(70)
    assert logic_bench.decode_code(turn_a, turn_b, weight | (1 << 6)) == 71
    assert logic_bench.decode_code(turn_a, turn_b, weight & ~(1 << 5)) == 69


# ----------------------------------------------------------------------------
# TDC word
# ----------------------------------------------------------------------------

def test_ring_to_tq_order():
    ring = [0] * 26
    ring[0] = 1
    assert logic_bench.ring_to_tq(ring) == 1 << 24
    ring = [0] * 26
    ring[1] = 1
    assert logic_bench.ring_to_tq(ring) == 1
    ring = [0] * 26
    ring[24] = ring[25] = 1
    assert logic_bench.ring_to_tq(ring) == (1 << 23) | (1 << 25)


def test_ring_to_tq_decodes_as_the_encoder_reads_it():
    tables = logic_bench.load_tables(LINEAR)
    ring, far, mid = model.tdc_samples(tables, 1000.0 / 2.4)
    tq = logic_bench.ring_to_tq(ring)
    # the RTL's ring order, {tq[25], tq[23:0], tq[24]}
    back = [(tq >> 24) & 1] + [(tq >> unit) & 1 for unit in range(24)] + [(tq >> 25) & 1]
    assert back == [int(bool(sample)) for sample in ring]


def test_ring_to_tq_wrong_length_raises():
    with pytest.raises(BenchError):
        logic_bench.ring_to_tq([0] * 25)


# ----------------------------------------------------------------------------
# Unknown bits
# ----------------------------------------------------------------------------

def test_unknown_bits_counts():
    assert logic_bench.unknown_bits("0101") == 0
    assert logic_bench.unknown_bits("1") == 0
    assert logic_bench.unknown_bits("01x1z") == 2
    assert logic_bench.unknown_bits("X") == 1
    assert logic_bench.unknown_bits("ZZZZ") == 4
    assert logic_bench.unknown_bits("0U1W") == 2


@pytest.mark.parametrize("garbled", ["", None, 5, b"01"])
def test_unknown_bits_garbled_raises(garbled):
    with pytest.raises(BenchError):
        logic_bench.unknown_bits(garbled)


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

def test_nearest_edge_error():
    assert logic_bench.nearest_edge_error(10.0, 312.5) == 10.0
    assert logic_bench.nearest_edge_error(-10.0, 312.5) == -10.0
    assert logic_bench.nearest_edge_error(312.5 + 3.0, 312.5) == pytest.approx(3.0)
    assert logic_bench.nearest_edge_error(200.0, 312.5) == pytest.approx(-112.5)
    assert logic_bench.nearest_edge_error(-200.0, 312.5) == pytest.approx(112.5)
    with pytest.raises(BenchError):
        logic_bench.nearest_edge_error(math.nan, 312.5)
    with pytest.raises(BenchError):
        logic_bench.nearest_edge_error(1.0, 0.0)


def test_plant_decides_by_sign_and_holds_without_launches():
    tables = logic_bench.load_tables(LINEAR)
    period = 1000.0 / 2.4
    plant = logic_bench.Plant(tables, period, 0.5)
    balance = model.balance_code(tables, period, 0.5)

    # short passes: the output rises early
    assert plant.decide(int(balance) - 4, int(balance) - 4, 1, True) == 1
    # long passes: late
    assert plant.decide(int(balance) + 4, int(balance) + 4, 1, True) == 0
    # no launch, the decision holds
    assert plant.decide(int(balance) - 4, int(balance) - 4, 1, False) == 0

    # both passes at the fall code in the duty search, 17/32 ps a step each
    step = tables.pass_ps(101, "launch", 0.5) - tables.pass_ps(100, "launch", 0.5)
    assert step == pytest.approx(17.0 / 32, abs=1e-3)
    error = plant.error_ps(int(balance) + 4, 0, 1)
    expected = 2 * step * (int(balance) + 4 - balance)
    assert error == pytest.approx(expected, abs=0.01)


def test_plant_first_period_bias_acts_after_a_pause_only():
    tables = logic_bench.load_tables(LINEAR)
    period = 1000.0 / 2.4
    plant = logic_bench.Plant(tables, period, 0.5, first_bias_ps=-1.47)
    code = int(model.balance_code(tables, period, 0.5)) + 1
    error = plant.error_ps(code, code, 1) - model.detector_offset_ps(tables, 0.5)
    assert 0.0 < error < 1.47

    # late as it stands, early in the first period after a paused write
    assert plant.decide(code, code, 1, True) == 0
    assert plant.decide(code, code, 1, True, after_pause=True) == 1
    assert plant.decide(code, code, 1, True, after_pause=False) == 0

    # a late bias pushes the other way
    plant.first_bias_ps = +1.47
    offset = model.detector_offset_ps(tables, 0.5)
    early = next(code for code in range(code, code - 8, -1)
                 if -1.47 < plant.error_ps(code, code, 1) - offset < 0)
    assert plant.decide(early, early, 1, True, after_pause=True) == 0
    assert plant.decide(early, early, 1, True) == 1


def test_plant_sees_two_periods_as_a_small_error():
    tables = logic_bench.load_tables(LINEAR)
    period = 1000.0 / 3.2
    plant = logic_bench.Plant(tables, period, 0.5)
    double = model.balance_code(tables, 2 * period, 0.5)
    assert abs(plant.error_ps(double, double, 1)) < 0.1
    assert abs(plant.error_ps(double + 4, double + 4, 1)) == pytest.approx(4 * 17.0 / 16, abs=0.01)


def test_plant_tdc_word():
    tables = logic_bench.load_tables(LINEAR)
    plant = logic_bench.Plant(tables, 1000.0 / 2.4, 0.5)
    tq, far, mid = plant.tdc()
    ring, far_model, mid_model = model.tdc_samples(tables, 1000.0 / 2.4)
    assert (tq, far, mid) == (logic_bench.ring_to_tq(ring), far_model, mid_model)


def test_load_tables_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.load_tables(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("# header\n{\"corner\": \"tt\"}\n")
    with pytest.raises(BenchError):
        logic_bench.load_tables(garbled)


# ----------------------------------------------------------------------------
# Results and figures
# ----------------------------------------------------------------------------

NAMES = ("first", "second")


def record(name, *checks):
    return json.dumps({"case": name, "checks": [list(check) for check in checks]})


def test_results_and_figures():
    text = "\n".join([record("second", ("lock_time", False, "no lock, limit=150"),
                                ("duty", False, "47.0 %")),
                      record("first", ("lock_time", True, "120 input cycles"))])
    results = logic_bench.read_results(text, NAMES)
    assert [name for name, _ in results] == list(NAMES)
    lines = logic_bench.report_lines(results)
    assert lines[0].split()[:3] == ["case", "first", "pass"]
    assert lines[1].split()[:3] == ["case", "second", "MISS"]
    assert "no lock" in lines[1] and "47.0 %" in lines[1]
    figures = {match.group(1): float(match.group(2))
               for match in map(FIGURE.match, lines) if match}
    assert figures == {"failures": 2.0, "cases": 2.0}


def test_failures_counted_in_either_case():
    for failing in NAMES:
        text = "\n".join(record(name, ("check", name != failing, "detail")) for name in NAMES)
        lines = logic_bench.report_lines(logic_bench.read_results(text, NAMES))
        assert "failures = 1" in lines and "cases = 2" in lines
        assert [line.split()[2] for line in lines[:2]] == \
            ["MISS" if name == failing else "pass" for name in NAMES]


def test_case_lines_are_not_figures():
    text = "\n".join(record(name, ("value", False, "x = 3")) for name in NAMES)
    lines = logic_bench.report_lines(logic_bench.read_results(text, NAMES))
    assert [line for line in lines if FIGURE.match(line)] == ["failures = 2", "cases = 2"]
    assert all("=" not in line for line in lines[:2])


@pytest.mark.parametrize("text", [
    record("first", ("check", True, "")),                                     # second missing
    record("first", ("check", True, "")) + "\n" + record("first", ("check", True, "")),
    record("first", ("check", True, "")) + "\n" + record("third", ("check", True, "")),
    record("first", ("check", True, "")) + "\n" + record("second"),          # no checks
    record("first", ("check", True, "")) + "\n" + record("second", ("check", 1, "")),
    record("first", ("check", True, "")) + "\n" + record("second", ("check", True)),
    record("first", ("check", True, "")) + "\nnot json",
    record("first", ("check", True, "")) + "\n" + json.dumps({"case": "second"}),
    "",
])
def test_garbled_results_raise(text):
    with pytest.raises(BenchError):
        logic_bench.read_results(text, NAMES)


# ----------------------------------------------------------------------------
# Cases and the command
# ----------------------------------------------------------------------------

def test_case_module_runs_the_listed_cases_in_order():
    source = (ROOT / "benches" / "logic_cases.py").read_text()
    tests = re.findall(r"@cocotb\.test\(\)\s*\nasync def (\w+)\(dut\)", source)
    assert tuple(tests) == logic_bench.CASES
    assert len(tests) >= 8


def test_run_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog"):
        logic_bench.run_cases(tmp_path)


def test_plant_line_clear_by_the_last_launch_and_its_two_passes():
    tables = logic_bench.load_tables(LINEAR)
    plant = logic_bench.Plant(tables, 1000.0 / 3.2, 0.5)
    # 312.5 + 153.125 + 153.425 ps at code 100, 1250 ps a logic cycle
    assert not plant.line_clear(0, 100, 100, 0)
    assert plant.line_clear(1, 100, 100, 0)
    # 312.5 + 490.47 + 490.77 ps at code 735
    assert not plant.line_clear(1, 735, 735, 0)
    assert plant.line_clear(2, 735, 735, 0)
    # pass 2 runs at the fall code in the duty search
    assert not plant.line_clear(1, 735, 100, 1)
    assert plant.line_clear(1, 735, 100, 0)


def test_plant_tdc_word_with_a_pass_left():
    tables = logic_bench.load_tables(LINEAR)
    plant = logic_bench.Plant(tables, 1000.0 / 3.2, 0.5)
    long_period = 1000.0 / 3.2 + logic_bench.PASS_LEFT_HALF_UNITS * 4.25
    ring, far, mid = model.tdc_samples(tables, long_period)
    assert plant.tdc(pass_left=True) == (logic_bench.ring_to_tq(ring), far, mid)
    assert plant.tdc(pass_left=True) != plant.tdc()
