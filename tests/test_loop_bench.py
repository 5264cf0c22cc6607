# ============================================================================
# test_loop_bench.py          known-answer tests of the loop bench's measures
# ============================================================================
import re
from types import SimpleNamespace

import numpy as np
import pytest

from galdutylock import chain, loop_bench, measure
from galdutylock.loop_bench import ROOT

VDD = 0.7
PERIOD = 312.5e-12
LOGIC = 4 * PERIOD


# ----------------------------------------------------------------------------
# Code outputs
# ----------------------------------------------------------------------------

def test_every_code_decodes_to_itself():
    for code in range(chain.CODE_MAX + 1):
        assert loop_bench.decode(chain.encode(code)) == code


@pytest.mark.parametrize("change", [{"tb3": 1}, {"ta4": 1}, {"w10": 0}, {"tb1": 0}])
def test_garbled_code_fails(change):
    levels = chain.encode(100)
    levels.update(change)
    with pytest.raises(measure.MeasureError):
        loop_bench.decode(levels)


def code_columns(samples, vdd=VDD):
    """Bridged code outputs for (time, fall, rise) samples, each bit at 0 or vdd."""
    columns = {"time": np.asarray([t for t, _, _ in samples])}
    for code, index in (("fall", 1), ("rise", 2)):
        levels = [chain.encode(sample[index]) for sample in samples]
        for bit in loop_bench.CODE_BITS:
            columns[f"{code}_{bit}"] = np.asarray([vdd * level[bit] for level in levels], float)
    return columns


def test_codes_mid_write_are_skipped():
    columns = code_columns([(0.0, 0, 0), (1e-9, 98, 92), (1.02e-9, 98, 92), (1.04e-9, 98, 93)])
    columns["fall_tb0"][0] = 0.0
    columns["rise_w0"][2] = VDD / 2
    fall, rise = loop_bench.decode_codes(columns, VDD)
    assert list(fall) == [-1, 98, 98, 98]
    assert list(rise) == [-1, 92, -1, 93]
    assert loop_bench.code_changes(columns["time"], fall, rise) == [(1e-9, 98, 92), (1.04e-9, 98, 93)]


def test_turns_off_is_no_code():
    levels = chain.encode(100)
    levels.update({name: 0 for name in levels if name.startswith("t")})
    assert loop_bench.decode(levels) is None
    columns = code_columns([(1e-9, 98, 92), (1.02e-9, 98, 92)])
    for bit in loop_bench.CODE_BITS[:24]:
        columns[f"fall_{bit}"][1] = 0.0
    fall, rise = loop_bench.decode_codes(columns, VDD)
    assert list(fall) == [98, -1]


def test_settled_garbage_fails():
    columns = code_columns([(1e-9, 98, 92), (1.02e-9, 98, 92)])
    columns["fall_tb5"][:] = VDD
    with pytest.raises(measure.MeasureError):
        loop_bench.decode_codes(columns, VDD)


# ----------------------------------------------------------------------------
# Alignment by code changes
# ----------------------------------------------------------------------------

def tracking_changes(start, moves, preset_at=3e-9, held_cycles=2):
    """Code changes of a preset-lock start held for held_cycles, then one move a cycle."""
    fall, rise = start
    changes = [(0.0, 0, 0), (preset_at, fall, rise)]
    time = preset_at + held_cycles * LOGIC
    for move in moves:
        rise += move
        changes.append((time, fall, rise))
        time += LOGIC
    return changes


def test_cycles_start_at_the_preset_and_follow_each_change():
    changes = tracking_changes((100, 94), [1, 1, 1, -1, 1])
    starts, codes = loop_bench.tracking_cycles(changes, (100, 94), LOGIC)
    first_move = 3e-9 + 2 * LOGIC
    assert starts[0] == pytest.approx(first_move - LOGIC)
    assert np.allclose(np.diff(starts), LOGIC)
    assert [rise for _, rise in codes] == [94, 95, 96, 97, 96, 97]


def test_cycles_need_the_start_codes():
    with pytest.raises(measure.MeasureError):
        loop_bench.tracking_cycles(tracking_changes((100, 94), [1, 1]), (101, 94), LOGIC)


def test_cycles_need_one_change_a_logic_cycle():
    changes = tracking_changes((100, 94), [1, 1, 1])
    del changes[3]
    with pytest.raises(measure.MeasureError):
        loop_bench.tracking_cycles(changes, (100, 94), LOGIC)


@pytest.mark.parametrize("rise, end", [([94, 95, 96, 97, 98, 99, 100, 99, 100], 6),
                                       ([106, 105, 104, 103, 102, 103, 102], 4),
                                       ([94, 95, 96], 2)])
def test_correction_ends_where_the_rise_code_turns(rise, end):
    assert loop_bench.correction_end(np.asarray(rise)) == end


# ----------------------------------------------------------------------------
# Phase error per logic cycle
# ----------------------------------------------------------------------------

def clock(time, rising, high):
    """Clock with 10 ps edges rising at the given times."""
    ramp = 10e-12 / 0.8
    wave = np.zeros_like(time)
    for edge in rising:
        wave += np.clip((time - edge) / ramp + 0.5, 0, 1) - np.clip((time - edge - high) / ramp + 0.5, 0, 1)
    return VDD * np.clip(wave, 0, 1)


def phase_step_run(errors):
    """Input and output clocks whose output phase error steps once a logic cycle.

    Cycle k starts 40 ps after input edge 4k. The output edge met by input
    edge 4k + 1 mixes old and new codes and is off by 5 ps more, so the
    extraction must leave it out.
    """
    time = np.arange(0, (4 * len(errors) + 6) * PERIOD, 0.2e-12)
    inputs = 20e-12 + PERIOD * np.arange(4 * len(errors) + 6)
    starts = [inputs[4 * k] + 40e-12 for k in range(len(errors) + 1)]
    outputs = inputs.copy()
    for n in range(len(inputs)):
        k = (n - 1) // 4
        if 0 <= k < len(errors):
            outputs[n] += errors[k] + (5e-12 if n % 4 == 1 else 0.0)
    return time, clock(time, inputs, 0.2 * PERIOD), clock(time, outputs, 0.5 * PERIOD), starts


def test_phase_error_per_cycle_known_answer():
    errors = [-4.0e-12, -3.3e-12, -2.6e-12, -1.9e-12, -1.2e-12, 0.3e-12, -0.4e-12]
    time, clk_in, clk_out, starts = phase_step_run(errors)
    input_rising = measure.crossings(time, clk_in, VDD / 2, +1)
    output_rising = measure.crossings(time, clk_out, VDD / 2, +1)
    found = loop_bench.cycle_phase_errors(input_rising, output_rising, starts, PERIOD)
    assert np.allclose(found, errors, atol=0.03e-12)


def test_phase_error_sign_is_output_minus_input():
    time, clk_in, clk_out, starts = phase_step_run([3e-12, 3e-12])
    found = loop_bench.cycle_phase_errors(measure.crossings(time, clk_in, VDD / 2, +1),
                                          measure.crossings(time, clk_out, VDD / 2, +1),
                                          starts, PERIOD)
    assert all(error > 2.9e-12 for error in found)


def test_cycle_without_output_edges_fails():
    time, clk_in, clk_out, starts = phase_step_run([1e-12, 1e-12, 1e-12])
    clk_out[(time > starts[1]) & (time < starts[2] + PERIOD)] = 0.0
    with pytest.raises(measure.MeasureError):
        loop_bench.cycle_phase_errors(measure.crossings(time, clk_in, VDD / 2, +1),
                                      measure.crossings(time, clk_out, VDD / 2, +1),
                                      starts, PERIOD)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def write_rows(path, rows):
    path.write_text("\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_table_reads_columns_and_keeps_the_later_repeat(tmp_path):
    path = tmp_path / "waves.txt"
    write_rows(path, [(0, 0.1, 0.2), (1e-12, 0.3, 0.4), (1e-12, 0.5, 0.6), (2e-12, 0.7, 0.8)])
    columns = loop_bench.read_table(path, ["a", "b"])
    assert list(columns["time"]) == [0, 1e-12, 2e-12]
    assert list(columns["b"]) == [0.2, 0.6, 0.8]


@pytest.mark.parametrize("rows", [
    [(0, 0.1, 0.2), (1e-12, "x", 0.4)],
    [(0, 0.1, 0.2), (1e-12, 0.3)],
    [(0, 0.1, 0.2), (1e-12, "nan", 0.4)],
    [(0, 0.1, 0.2), (2e-12, 0.3, 0.4), (1e-12, 0.5, 0.6)],
    [(0, 0.1, 0.2)],
])
def test_garbled_table_fails(tmp_path, rows):
    path = tmp_path / "waves.txt"
    write_rows(path, rows)
    with pytest.raises(measure.MeasureError):
        loop_bench.read_table(path, ["a", "b"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        loop_bench.read_table(tmp_path / "missing.txt", ["a"])


# ----------------------------------------------------------------------------
# Run figures
# ----------------------------------------------------------------------------

def window_run(lock, output_delay=3e-12):
    time = np.arange(0, 8e-9, 0.2e-12)
    inputs = 20e-12 + PERIOD * np.arange(26)
    return {"time": time, "clk_in": clock(time, inputs, 0.2 * PERIOD),
            "clk_out": clock(time, inputs + output_delay, 0.5 * PERIOD),
            "lock": lock(time), "power": np.full_like(time, 500e-6)}


def test_window_figures_of_a_held_lock():
    result = loop_bench.window_figures(window_run(lambda t: np.where(t > 1e-9, VDD, 0.0)), VDD)
    assert result["locked"] == 1
    assert result["lock_time_ns"] == pytest.approx(1.0, abs=0.01)
    assert result["duty_pct"] == pytest.approx(50, abs=0.05)
    assert result["spo_ps"] == pytest.approx(3, abs=0.05)
    assert result["pjitter_pp_ps"] == pytest.approx(0, abs=0.05)
    assert result["power_uw"] == pytest.approx(500, rel=1e-3)


def test_lost_lock_gives_no_in_lock_figures():
    dropped = lambda t: np.where((t > 1e-9) & (t < 6e-9), VDD, 0.0)
    result = loop_bench.window_figures(window_run(dropped), VDD)
    assert result == {"locked": 0, "lock_time_ns": pytest.approx(1.0, abs=0.01)}


def test_lock_rising_inside_the_window_is_no_lock():
    late = lambda t: np.where(t > 7e-9, VDD, 0.0)
    assert loop_bench.window_figures(window_run(late), VDD)["locked"] == 0


def test_pass_times_known_answer():
    time = np.arange(0, 3e-9, 0.2e-12)
    inputs = 20e-12 + PERIOD * np.arange(10)
    falling = inputs + 150e-12
    rising = falling + 160e-12
    replica = clock(time, rising - PERIOD, PERIOD - 160e-12)
    columns = {"time": time, "clk_in": clock(time, inputs, 0.2 * PERIOD), "q_rep": replica}
    passes = loop_bench.pass_times(columns, VDD, 1000.0)
    assert passes["launch"] == pytest.approx(150, abs=0.05)
    assert passes["relaunch"] == pytest.approx(160, abs=0.05)


# ----------------------------------------------------------------------------
# Event-model line fit
# ----------------------------------------------------------------------------

def linear_tables(base=100.0):
    codes = [32 * k for k in range(23)] + [735]

    def pass_ps(code, path, duty):
        return base + code * 0.5 + (0.3 if path == "relaunch" else 0.0) + 2.0 * (duty - 0.5)

    forward = [30.0] + [36.0 + 8.0 * k for k in range(24)] + [240.0]
    return SimpleNamespace(codes=codes, pass_ps=pass_ps, forward_ps=forward)


def fitted_points(lines, path):
    text = " ".join(lines)
    found = re.search(rf"pass_line_{path} pwl\(x_array=\[([^]]*)\]\s*\+ y_array=\[([^]]*)\]", text)
    xs = [float(value) for value in found.group(1).split()]
    ys = [float(value) for value in found.group(2).split()]
    return np.asarray(xs) * 1000, np.asarray(ys) * 1000


def test_fit_takes_out_each_path_insertion():
    tables = linear_tables()
    lines = loop_bench.line_fit(tables, {"launch": 60.0, "relaunch": 55.0})
    for path, insertion in (("launch", 60.0), ("relaunch", 55.0)):
        codes, delays = fitted_points(lines, path)
        expected = [tables.pass_ps(code, path, loop_bench.DUTY) - insertion for code in codes]
        assert list(codes) == tables.codes
        assert np.allclose(delays, expected, atol=1e-6)
    assert "forward_unit=8p" in " ".join(lines)


def test_fit_refuses_an_insertion_over_the_pass():
    with pytest.raises(loop_bench.LoopError):
        loop_bench.line_fit(linear_tables(base=50.0), {"launch": 60.0, "relaunch": 55.0})


# ----------------------------------------------------------------------------
# Bridge timing in the loop bench's netlists
# ----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def xspice_models(text):
    found = {}
    for line in logical_lines(text):
        match = re.match(r"\s*\.model\s+(\S+)\s+(\w+)\s*\(?(.*)", line, re.IGNORECASE)
        if match:
            found[match.group(1)] = (match.group(2).lower(), dict(
                re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\[[^\]]*\]|\S+)", match.group(3))))
    return found


TIMING = {"adc_bridge": ["rise_delay", "fall_delay"], "dac_bridge": ["t_rise", "t_fall"],
          "d_cosim": ["delay"]}


def untimed(text):
    missing = []
    for name, (kind, given) in xspice_models(text).items():
        if kind in TIMING or kind.startswith("d_"):
            missing += [f"{name}.{key}" for key in TIMING.get(kind, ["rise_delay", "fall_delay"])
                        if key not in given]
    return missing


def test_settling_netlists_set_every_bridge_delay():
    text = (ROOT / "spice" / "settling_core.sp").read_text() + \
        (ROOT / "spice" / "behavioural" / "dcc_pass_line_behavioural.sp").read_text()
    assert untimed(text) == []
    assert {"adc_bridge", "dac_bridge"} <= {kind for kind, _ in xspice_models(text).values()}


def test_loop_deck_sets_the_cosim_delay(monkeypatch, tmp_path):
    logic = tmp_path / "dcc_logic.vvp"
    logic.write_text("")
    monkeypatch.setattr(loop_bench, "LOGIC", logic)
    corner = SimpleNamespace(header=tmp_path / "header.spice", netlist=tmp_path / "cells.spice")
    deck = loop_bench.loop_deck("title", corner, [], "loop_harness", {"preset_enable": 1}, 1000.0)
    assert untimed(deck) == []
    assert '"+preset_enable=1"' in deck


def test_missing_delay_is_caught():
    assert untimed(".model slow adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p)\n") == \
        ["slow.fall_delay"]


# ----------------------------------------------------------------------------
# Transistor run's start
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise, offset", [(113, 6), (123, -6), (122, -6), (127, -6), (128, 6),
                                          (700, -6), (697, 6), (730, -6)])
def test_rise_offset_keeps_the_correction_inside_a_unit(rise, offset):
    assert loop_bench.RISE_OFFSET == 6
    assert loop_bench.rise_offset(rise) == offset


def test_settled_codes_take_the_last_cycles():
    period = 1.25e-9
    changes = [(0.0, 100, 90), (5e-9, 100, 95), (10e-9, 101, 96), (11.3e-9, 101, 97),
               (12.5e-9, 101, 96), (13.8e-9, 101, 97)]
    assert loop_bench.settled_codes(changes, 15e-9, period) == (101, 96)
    assert loop_bench.settled_codes(changes, 15e-9, period, cycles=1) == (101, 97)


def test_settled_codes_need_codes_over_the_last_cycles():
    with pytest.raises(measure.MeasureError):
        loop_bench.settled_codes([(14e-9, 100, 90)], 15e-9, 1.25e-9)


def test_codes_outside_the_timed_span_fail():
    tables = SimpleNamespace(measured_codes=[96, 192], covers=lambda code: 96 <= code <= 192)
    loop_bench.check_span(tables, [96, 150, 192, None], "codes")
    with pytest.raises(loop_bench.LoopError):
        loop_bench.check_span(tables, [150, 95], "codes")
    with pytest.raises(loop_bench.LoopError):
        loop_bench.check_span(tables, [193], "codes")


def test_visited_skips_the_reset_value_before_the_presets():
    changes = [(0.3e-9, 0, 0), (3e-9, 110, 104), (4e-9, 110, 105), (9e-9, 0, 0)]
    assert loop_bench.visited(changes) == [110, 104, 110, 105, 0, 0]
