# ============================================================================
# test_loop_bench.py          known-answer tests of the loop bench's measures
# ============================================================================
import json
import re
import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from benches import loop_bench
from benches.loop_bench import ROOT
from galdutylock import chain, measure, model, spice
from galdutylock.tables import BlockTables, TableError

VDD = 0.7
PERIOD = 312.5e-12
LOGIC = 4 * PERIOD
SIGNOFF_CLOCK = loop_bench.InputClock(3.2, 0.2)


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
# Alignment by clk_logic edges
# ----------------------------------------------------------------------------

def tracking_changes(start, moves, preset_at=3e-9, first_edge=2.95e-9):
    """Code changes of a preset-tracking start, then one move 40 ps after
    each clk_logic edge, and those edges."""
    fall, rise = start
    changes = [(0.0, 0, 0), (preset_at, fall, rise)]
    edges = first_edge + LOGIC * np.arange(len(moves) + 3)
    for edge, move in zip(edges[1:], moves):
        rise += move
        changes.append((edge + 40e-12, fall, rise))
    return changes, edges


def test_cycles_start_at_the_edge_before_the_start_codes():
    changes, edges = tracking_changes((100, 94), [1, 1, 1, -1, 1])
    starts, codes = loop_bench.tracking_cycles(changes, np.concatenate([[1.7e-9], edges]),
                                               (100, 94))
    assert starts == pytest.approx(list(edges))
    assert [rise for _, rise in codes] == [94, 95, 96, 97, 96, 97, 97, 97]


def test_cycles_need_the_start_codes():
    changes, edges = tracking_changes((100, 94), [1, 1])
    with pytest.raises(measure.MeasureError):
        loop_bench.tracking_cycles(changes, edges, (101, 94))


def test_cycles_need_a_clock_edge_before_the_start():
    changes, edges = tracking_changes((100, 94), [1, 1])
    with pytest.raises(measure.MeasureError):
        loop_bench.tracking_cycles(changes, edges[1:], (100, 94))


def test_cycles_need_regular_clock_edges():
    changes, edges = tracking_changes((100, 94), [1, 1, 1])
    with pytest.raises(measure.MeasureError):
        loop_bench.tracking_cycles(changes, np.delete(edges, 2), (100, 94))


@pytest.mark.parametrize("rise, end", [([94, 95, 96, 97, 98, 99, 100, 99, 100], 6),
                                       ([106, 105, 104, 103, 102, 103, 102], 4),
                                       ([94, 95, 96], 2)])
def test_correction_ends_where_the_rise_code_turns(rise, end):
    assert loop_bench.correction_end(np.asarray(rise)) == end


def test_lock_cycle_is_the_cycle_holding_the_flag():
    starts = [1e-9, 2.25e-9, 3.5e-9, 4.75e-9]
    assert loop_bench.lock_cycle(starts, 3.6e-9) == 2
    assert loop_bench.lock_cycle(starts, 2.25e-9) == 1
    with pytest.raises(measure.MeasureError):
        loop_bench.lock_cycle(starts, 0.9e-9)


def test_dither_centre_known_answer():
    values = [6.0, 4.0, 1.0, -1.0, 0.5, 1.5, -0.5]
    assert loop_bench.dither_centre(values, 2, 5) == pytest.approx(0.5)
    assert loop_bench.dither_centre(values, 3, 6) == pytest.approx(0.125)
    with pytest.raises(measure.MeasureError):
        loop_bench.dither_centre(values, 6, 6)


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


def test_cycle_with_a_dropped_port_edge_reads_as_a_gap():
    time, clk_in, clk_out, starts = phase_step_run([1e-12, 2e-12, 3e-12])
    clk_out[(time > starts[1] + 1.6 * PERIOD) & (time < starts[2] + 0.4 * PERIOD)] = 0.0
    found = loop_bench.cycle_phase_errors(measure.crossings(time, clk_in, VDD / 2, +1),
                                          measure.crossings(time, clk_out, VDD / 2, +1),
                                          starts, PERIOD, gaps=True)
    assert found[1] is None
    assert np.allclose([found[0], found[2]], [1e-12, 3e-12], atol=0.03e-12)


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
            "q_rep": clock(time, inputs + output_delay - 1e-12, 0.5 * PERIOD),
            "lock": lock(time), "power": np.full_like(time, 500e-6)}


def test_window_figures_of_a_held_lock():
    result = loop_bench.window_figures(window_run(lambda t: np.where(t > 1e-9, VDD, 0.0)), VDD)
    assert result["locked"] == 1
    assert result["port_corrected"] == 1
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


def test_port_in_bypass_is_read_from_the_falling_edges():
    columns = window_run(lambda t: np.where(t > 1e-9, VDD, 0.0))
    inputs = 20e-12 + PERIOD * np.arange(26)
    columns["q_rep"] = clock(columns["time"], inputs + 3e-12, 0.2 * PERIOD)
    assert loop_bench.port_corrected(columns, VDD, 2e-9, 7e-9) == 0
    assert loop_bench.window_figures(columns, VDD)["port_corrected"] == 0


def test_port_needs_output_edges():
    columns = window_run(lambda t: np.where(t > 1e-9, VDD, 0.0))
    columns["clk_out"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasureError):
        loop_bench.port_corrected(columns, VDD, 2e-9, 7e-9)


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


def deck_corner(folder, name):
    return SimpleNamespace(name=name, header=folder / "header.spice",
                           netlist=folder / "cells.spice", vdd=0.7)


def test_loop_deck_sets_the_cosim_delay(built_logic, tmp_path):
    deck = loop_bench.loop_deck("title", deck_corner(tmp_path, "ff"), SIGNOFF_CLOCK,
                                {"preset_enable": 1, "preset_offset": -6}, 1000.0, 1.25)
    assert untimed(deck + (ROOT / "benches" / "loop_harness.sp").read_text()) == []
    assert '"+preset_enable=1" "+preset_offset=-6"' in deck
    assert re.search(r"^tran 20p 1000p 0 1.25p uic$", deck, re.MULTILINE)
    assert re.search(r"^\.option klu method=trap abstol=1e-10 vntol=1e-5$", deck, re.MULTILINE)


@pytest.mark.parametrize("lock_ps, port_ps, end_ps", [(300.0, 700.0, 700.0 + 500.0),
                                                     (None, 700.0, 3000.0),
                                                     (300.0, None, 3000.0)])
def test_run_ends_after_the_port_switch_or_at_the_cap(tmp_path, lock_ps, port_ps, end_ps):
    assert shutil.which("ngspice"), "ngspice not found, the run's end cannot be checked"

    def flag(rise_ps):
        return "0" if rise_ps is None else f"pwl(0 0 {rise_ps}p 0 {rise_ps + 10}p 0.7)"

    deck = "\n".join(["run to lock", f"Vlock lock 0 {flag(lock_ps)}", "Rlock lock 0 1k",
                      f"Vport port 0 {flag(port_ps)}", "Rport port 0 1k", ".control",
                      "set num_threads=1", "save lock port",
                      *loop_bench.run_to_lock(0.7, 3000.0, 2.5, "port", after_ps=500.0),
                      "let ended = time[length(time) - 1]", 'echo "ended = $&ended"',
                      ".endc", ".end", ""])
    log = spice.run(deck, tmp_path, "run_to_lock")
    assert spice.figures(log)["ended"] * 1e12 == pytest.approx(end_ps, abs=20.0)


def test_loop_deck_saves_every_node_its_run_stops_on(built_logic, tmp_path):
    deck = loop_bench.loop_deck("title", deck_corner(tmp_path, "tt"), SIGNOFF_CLOCK, {}, 1000.0, 2.5)
    saved = re.search(r"^save (.*)$", deck, re.MULTILINE).group(1).split()
    stopped = re.findall(r"stop when v\(([^)]+)\)", deck)
    assert stopped and set(stopped) <= set(saved)


# ----------------------------------------------------------------------------
# Input clock
# ----------------------------------------------------------------------------

def test_input_clock_defaults_to_the_signoff_point():
    clock = loop_bench.input_clock({})
    assert (clock.frequency_ghz, clock.duty, clock.period_ps) == (3.2, 0.2, 312.5)


def test_input_clock_from_the_environment():
    clock = loop_bench.input_clock({"SIGNOFF_FREQUENCY_GHZ": "1.6", "SIGNOFF_DIN": "0.8"})
    assert clock.period_ps == pytest.approx(625.0)
    assert clock.duty == 0.8
    assert str(clock) == "1.6 GHz at 80 % duty"


def test_clock_source_follows_the_input_clock():
    line = loop_bench.clock_lines(loop_bench.InputClock(1.6, 0.8))[1]
    assert line.endswith("pulse(0 {vdd} 100p 10p 10p 490.0000p 625.0000p)")


@pytest.mark.parametrize("name, text", [("SIGNOFF_FREQUENCY_GHZ", "1.6GHz"),
                                        ("SIGNOFF_FREQUENCY_GHZ", ""),
                                        ("SIGNOFF_FREQUENCY_GHZ", "nan"),
                                        ("SIGNOFF_FREQUENCY_GHZ", "1600"),
                                        ("SIGNOFF_FREQUENCY_GHZ", "0.8"),
                                        ("SIGNOFF_DIN", "80"),
                                        ("SIGNOFF_DIN", "0.1"),
                                        ("SIGNOFF_DIN", "0,8")])
def test_garbled_or_out_of_range_clock_fails(name, text):
    with pytest.raises(loop_bench.LoopError, match=name):
        loop_bench.input_clock({name: text})


def test_garbled_clock_fails_the_bench(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIN", "half")
    monkeypatch.setattr(loop_bench, "corner_from_environment", lambda: None)
    assert loop_bench.main(["loop_bench", "loop"]) == 1
    assert "SIGNOFF_DIN 'half' is not a number" in capsys.readouterr().err


def test_missing_delay_is_caught():
    assert untimed(".model slow adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1p)\n") == \
        ["slow.fall_delay"]


# ----------------------------------------------------------------------------
# Transistor run's start
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("rise, offset", [(113, 6), (123, -6), (120, 6), (121, -6), (127, -6),
                                          (128, 6), (700, -6), (693, 6), (729, -6), (5, 6)])
def test_rise_offset_keeps_the_correction_inside_a_unit(rise, offset):
    assert loop_bench.RISE_OFFSET == 6
    assert loop_bench.rise_offset(rise) == offset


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


# ----------------------------------------------------------------------------
# Runs at the corner's one step
# ----------------------------------------------------------------------------

def test_stopped_run_fails_the_bench(built_logic, monkeypatch, tmp_path):
    def stopped(deck, folder, name, stop_on=()):
        (tmp_path / name).mkdir(exist_ok=True)
        (tmp_path / name / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
        raise loop_bench.SpiceError("aborted")
    monkeypatch.setattr(loop_bench, "run", stopped)
    corner = SimpleNamespace(folder=tmp_path, name="ff")
    with pytest.raises(loop_bench.LoopError, match="1.25 ps"):
        loop_bench.run_deck("deck", corner, "transistor")


def test_step_divider_divides_every_corner_step(monkeypatch):
    monkeypatch.delenv("SIGNOFF_STEP_DIVIDER", raising=False)
    assert [chain.corner_step(name) for name in ("tt", "ss", "ff")] == [2.5, 2.5, 1.25]
    monkeypatch.setenv("SIGNOFF_STEP_DIVIDER", "2.0")
    assert [chain.corner_step(name) for name in ("tt", "ss", "ff")] == [1.25, 1.25, 0.625]


@pytest.mark.parametrize("text", ["half", "0", "-2", "1.5", "nan", "inf"])
def test_step_divider_that_is_no_whole_number_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_STEP_DIVIDER", text)
    with pytest.raises(loop_bench.SpiceError):
        chain.corner_step("tt")


def test_other_simulator_errors_pass_through(built_logic, monkeypatch, tmp_path):
    def broken(deck, folder, name, stop_on=()):
        raise loop_bench.SpiceError("singular matrix")
    monkeypatch.setattr(loop_bench, "run", broken)
    with pytest.raises(loop_bench.SpiceError):
        loop_bench.run_deck("deck", SimpleNamespace(folder=tmp_path, name="tt"), "transistor")


# ----------------------------------------------------------------------------
# Model plant in the two port modes
# ----------------------------------------------------------------------------

LINEAR_TABLES = ROOT / "tests" / "cases" / "model_tables_linear.json"


def port_tables(shift=None, offset_80=None, lock_duty=0.2, flip=0.0):
    """The linear tables of make_model_cases, with a corrected-clock shift
    from a lock deck at lock_duty whose flip point is flip, in place of
    the 20 % offset."""
    text = "\n".join(line for line in LINEAR_TABLES.read_text().splitlines()
                     if not line.startswith("#"))
    data = json.loads(text)
    data["detector_offset_80_ps"] = offset_80
    if shift is not None:
        data.update(detector_offset_ps=flip, detector_offset_20_ps=None,
                    lock_shift_ps={"bypass": {"launch": -0.5, "relaunch": -0.75},
                                   "corrected": shift},
                    lock_codes=[100, 96], lock_duty=lock_duty)
    measured = [value for value in (data["detector_offset_20_ps"], offset_80) if value is not None]
    data["detector_offset_worst_ps"] = max(measured + ([] if shift is None else [flip]), key=abs)
    return BlockTables.from_json(json.dumps(data))


def test_phase_error_takes_the_port_mode_tables():
    tables = port_tables({"launch": 0.8, "relaunch": -2.0})
    rows = model.phase_error_ps(tables, 312.5, 0.2, 100, 96, 0)
    bypass = model.phase_error_ps(tables, 312.5, 0.2, 100, 96, 0, "bypass")
    corrected = model.phase_error_ps(tables, 312.5, 0.2, 100, 96, 0, "corrected")
    assert bypass - rows == pytest.approx(-1.25)
    assert corrected - rows == pytest.approx(-1.2)
    assert model.output_duty(tables, 312.5, 0.2, 96, "corrected") - \
        model.output_duty(tables, 312.5, 0.2, 96) == pytest.approx(2.0 / 312.5)


@pytest.mark.parametrize("lock_duty, other", [(0.2, 0.5), (0.8, 0.2)])
def test_lock_deck_flip_point_serves_its_own_duty_only(lock_duty, other):
    tables = port_tables({"launch": 0.0, "relaunch": 0.0}, lock_duty=lock_duty, flip=-1.5)
    assert model.detector_offset_ps(tables, lock_duty) == -1.5
    with pytest.raises(model.ModelError):
        model.detector_offset_ps(tables, other)
    with pytest.raises((model.ModelError, TableError)):
        model.Loop(tables, 625.0, other, ports=True).step()


def test_ports_need_the_corrected_tables():
    with pytest.raises(model.ModelError):
        model.Loop(port_tables(None, offset_80=0.5), 312.5, 0.2, ports=True)


@pytest.mark.parametrize("shift", [{"launch": 1.5, "relaunch": 0.5}, {"launch": -0.5, "relaunch": -1.5}])
def test_loop_errors_follow_the_port_flag(shift):
    tables = port_tables(shift)
    loop = model.Loop(tables, 312.5, 0.2, ports=True)
    assert loop.port() == "bypass"
    bypass = loop.error(loop.codes())
    loop.port_requests = [1] * len(loop.port_requests)
    assert loop.port() == "corrected"
    assert loop.error(loop.codes()) - bypass == \
        pytest.approx(shift["launch"] + shift["relaunch"] + 1.25)
    assert model.Loop(tables, 312.5, 0.2).port() is None


def test_port_follows_the_request_a_handshake_later(monkeypatch):
    loop = model.Loop(port_tables({"launch": 0.5, "relaunch": 0.5}), 312.5, 0.2, ports=True)
    requests = iter([0, 1, 1, 0, 0])
    ports = []
    for _ in range(5):
        monkeypatch.setattr(type(loop.logic), "port_corrected", property(lambda self, r=next(requests): r))
        loop.step()
        ports.append(loop.port())
    assert ports == ["bypass", "bypass", "corrected", "corrected", "bypass"]
    assert loop.trace.port == ports


# ----------------------------------------------------------------------------
# Model against a synthetic transistor run
# ----------------------------------------------------------------------------

def synthetic_run(tables, start, offset, bias_ps, cycles=24, stale=0):
    """Waves and code changes of a run that follows the model's trace, its
    output late by bias_ps in every cycle from cycle 1 on.

    With stale, the run first holds the start codes for that many cycles
    whose races meet no output edge, each stepping the rise code up, and
    the model's trace follows from there."""
    trace = model.run_from_preset(tables, 312.5, 0.2, start[0], start[1], offset + stale, cycles)
    inputs = 20e-12 + PERIOD * np.arange(4 * (cycles + stale) + 16)
    starts = inputs[8::4][:cycles + stale + 2] + 40e-12
    outputs = inputs.copy()
    for k in range(cycles + 1):
        late = (bias_ps if k else 0.0) + trace.phase_error_ps[k]
        chosen = (inputs > starts[stale + k] + 1.5 * PERIOD) & \
            (inputs <= starts[stale + k + 1] + 0.5 * PERIOD)
        outputs[chosen] += late * 1e-12
    raced = [8 + 4 * k + 2 for k in range(stale)]
    outputs = np.delete(outputs, raced)
    time = np.arange(0, inputs[-1], 0.25e-12)
    replica = clock(time, outputs, 0.5 * PERIOD)
    logic = clock(time, starts, 0.5 * LOGIC)
    held = [(starts[k] + 60e-12, start[0], start[1] + offset + k) for k in range(stale)]
    changes = [(0.0, 0, 0)] + held + [(s + 60e-12, f, r) for s, f, r in
                                      zip(starts[stale:], trace.fall, trace.rise)]
    columns = {"time": time, "clk_in": clock(time, inputs, 0.2 * PERIOD), "q_rep": replica,
               "clk_out": replica, "clk_logic": logic}
    locked = starts[stale + trace.lock.index(1)] + 100e-12
    return columns, changes, locked, trace


@pytest.mark.parametrize("bias_ps", [0.0, 0.4, -0.4])
def test_compare_reads_the_model_against_the_run(tmp_path, bias_ps):
    tables = port_tables({"launch": 0.3, "relaunch": 0.2})
    fall, rise, _ = model.lock_codes(tables, 312.5, 0.2, ports=True)
    offset = loop_bench.rise_offset(rise)
    columns, changes, locked, trace = synthetic_run(tables, (fall, rise), offset, bias_ps)
    corner = SimpleNamespace(vdd=VDD, folder=tmp_path)
    result = loop_bench.compare(corner, tables, SIGNOFF_CLOCK, (fall, rise), offset, columns,
                                changes, locked)
    initial = trace.phase_error_ps[1] - tables.detector_offset_ps
    assert result["initial_error_ps"] == pytest.approx(initial, abs=0.02)
    assert result["step_error_pct"] == pytest.approx(100 * abs(bias_ps) / abs(initial), abs=0.5)
    assert result["correction_cycles"] == result["model_correction_cycles"] >= abs(offset) - 1
    assert result["lock_code_gap"] == pytest.approx(0.0)
    assert result["lock_cycles"] == result["model_lock_cycles"] == trace.lock.index(1)
    assert result["port_gap_cycles"] == 0
    assert (tmp_path / "loop_cycles.txt").is_file()


@pytest.mark.parametrize("bias_ps", [0.0, 0.4])
def test_compare_skips_a_stale_first_decision(tmp_path, bias_ps):
    tables = port_tables({"launch": 0.3, "relaunch": 0.2})
    fall, rise, _ = model.lock_codes(tables, 312.5, 0.2, ports=True)
    offset = loop_bench.rise_offset(rise)
    columns, changes, locked, trace = synthetic_run(tables, (fall, rise), offset, bias_ps, stale=1)
    corner = SimpleNamespace(vdd=VDD, folder=tmp_path)
    result = loop_bench.compare(corner, tables, SIGNOFF_CLOCK, (fall, rise), offset, columns,
                                changes, locked)
    initial = trace.phase_error_ps[1] - tables.detector_offset_ps
    assert result["stale_decisions"] == 1
    assert result["compared_start_rise"] == rise + offset + 1
    assert result["step_error_pct"] == pytest.approx(100 * abs(bias_ps) / abs(initial), abs=0.5)
    assert result["lock_cycles"] == result["model_lock_cycles"] == trace.lock.index(1)


def test_first_read_decision_finds_the_first_race_met():
    inputs = 20e-12 + PERIOD * np.arange(24)
    starts = inputs[0::4] + 40e-12
    assert loop_bench.first_read_decision(inputs, inputs + 2e-12, starts, PERIOD) == 0
    missed = np.delete(inputs, [2, 6])
    assert loop_bench.first_read_decision(inputs, missed + 2e-12, starts, PERIOD) == 2


@pytest.mark.parametrize("outputs", [np.array([]), np.array([1e-6])])
def test_first_read_decision_with_no_race_met_raises(outputs):
    inputs = 20e-12 + PERIOD * np.arange(24)
    with pytest.raises(measure.MeasureError):
        loop_bench.first_read_decision(inputs, outputs, inputs[0::4] + 40e-12, PERIOD)


# ----------------------------------------------------------------------------
# Logic output delay
# ----------------------------------------------------------------------------

@pytest.fixture
def built_logic(tmp_path, monkeypatch):
    logic = tmp_path / "dcc_logic.vvp"
    logic.write_text("")
    monkeypatch.setattr(loop_bench, "LOGIC", logic)
    return logic


def test_logic_delay_defaults_to_the_routed_clock_to_output(built_logic, monkeypatch):
    monkeypatch.delenv("SIGNOFF_LOGIC_DELAY", raising=False)
    assert loop_bench.ROUTED_LOGIC_DELAY_S > 100e-12
    assert f"delay={loop_bench.ROUTED_LOGIC_DELAY_S:g}" in loop_bench.logic_model({})[0]


def test_logic_delay_from_the_environment(built_logic, monkeypatch):
    monkeypatch.setenv("SIGNOFF_LOGIC_DELAY", "1e-12")
    assert "delay=1e-12" in loop_bench.logic_model({})[0]


@pytest.mark.parametrize("text", ["abc", "0", "-1e-12", "nan"])
def test_logic_delay_that_is_no_delay_fails(built_logic, monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_LOGIC_DELAY", text)
    with pytest.raises(loop_bench.LoopError):
        loop_bench.logic_model({})


# ----------------------------------------------------------------------------
# Logic path in a checkout with capitals
# ----------------------------------------------------------------------------

def sim_args_path(lines):
    return re.search(r'sim_args=\["([^"]+)"', "\n".join(lines)).group(1)


def test_logic_path_survives_lowercasing(built_logic, monkeypatch):
    monkeypatch.setattr(loop_bench, "LOGIC", built_logic.parent / "Build" / "Logic.vvp")
    loop_bench.LOGIC.parent.mkdir()
    loop_bench.LOGIC.write_text("")
    path = sim_args_path(loop_bench.logic_model({"preset_fall": 3}))
    assert path == path.lower() and "/" not in path


def cosim_deck(path, stop_ns):
    """A clock into the logic through d_cosim, named by path, for stop_ns."""
    return "\n".join([
        "logic load check",
        "Vclock clock 0 pulse(0 0.7 100p 10p 10p 300p 625p)",
        "Aadc [clock clock clock clock] [clock_d reset_d early_d acknowledge_d] adc",
        ".model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)",
        "Alogic [clock_d reset_d early_d acknowledge_d] [out_a out_b] logic_model",
        ".model logic_model d_cosim simulation=\"ivlng\" delay=1e-12",
        f'+ sim_args=["{path}"]',
        ".control", "set num_threads=1", f"tran 1p {stop_ns}n", ".endc", ".end", ""])


def test_garbled_logic_path_fails_within_the_first_nanosecond(tmp_path, monkeypatch):
    assert shutil.which("ngspice"), "ngspice not found, the load check cannot run"
    logic = tmp_path / "dcc_logic.vvp"
    logic.write_text("")
    monkeypatch.setattr(loop_bench, "LOGIC", logic)
    corner = SimpleNamespace(name="tt", folder=tmp_path)
    with pytest.raises(loop_bench.LoopError, match="did not load"):
        loop_bench.run_deck(cosim_deck("Garbled/Dcc_Logic.vvp", 1000), corner, "garbled")
    log = (tmp_path / "garbled" / "garbled.log").read_text()
    reached = [float(value) for value in re.findall(r"Reference value :\s*(\S+)", log)]
    assert "No. of Data Rows" not in log and max(reached, default=0.0) < 1e-9
    assert (tmp_path / "garbled" / loop_bench.LOGIC_COPY).is_file()
