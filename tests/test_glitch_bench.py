# ============================================================================
# test_glitch_bench.py        edge reading and layout of the glitch bench
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from benches import glitch_bench as glitch
from galdutylock import chain
from galdutylock.measure import MeasureError
from galdutylock.spice import Corner

PERIOD = glitch.PERIOD_PS


def corner(name="tt", scale=1.0):
    return Corner(name, 0.7, 25.0, scale, scale, 0.15e-15, Path("header.spice"),
                  Path("netlist.spice"), Path("folder"))


def square(edges, start_high, stop, step=0.5):
    """Sampled 0/1 waveform with 1 ps ramps starting at the given edges."""
    time = np.arange(0.0, stop, step)
    level = np.full(time.shape, float(start_high))
    high = start_high
    for edge in edges:
        high = not high
        ramp = np.clip(time - edge, 0.0, 1.0)
        level = np.where(time >= edge, ramp if high else 1.0 - ramp, level)
    return time, level


# ----------------------------------------------------------------------------
# Short-line code
# ----------------------------------------------------------------------------


def test_encode_even_unit():
    levels = glitch.encode(2 * glitch.PAIRS + 3)
    assert [name for name in glitch.TURNS_A + glitch.TURNS_B if levels[name]] == ["ta1", "tb1"]
    assert [levels[f"w{i}"] for i in range(glitch.PAIRS)] == [1, 1, 1, 0]


def test_encode_odd_unit_reflects_the_weights():
    levels = glitch.encode(glitch.PAIRS + 3)
    assert [name for name in glitch.TURNS_A + glitch.TURNS_B if levels[name]] == ["ta1", "tb0"]
    assert [levels[f"w{i}"] for i in range(glitch.PAIRS)] == [0, 0, 0, 1]


def test_encode_ends():
    zero = glitch.encode(0)
    assert zero["ta0"] == zero["tb0"] == 1 and sum(zero.values()) == 2
    top = glitch.encode(glitch.CODE_MAX)
    assert [name for name, level in top.items() if level] == [f"ta{(glitch.UNITS - 1) // 2}"]


@pytest.mark.parametrize("code", [-1, glitch.CODE_MAX + 1, 2.0, True, "3"])
def test_encode_rejects_garbled_codes(code):
    with pytest.raises(ValueError):
        glitch.encode(code)


def test_short_line_netlist():
    text = glitch.short_line()
    assert text.count("dcc_fine_line_pair") == glitch.PAIRS
    assert len(re.findall(r"^Xenter\d+ ", text, re.MULTILINE)) == glitch.UNITS
    devices = re.findall(r"^([A-Z]\w*) ", text, re.MULTILINE)
    assert all(name[0] in "XNC" for name in devices)

    # every local net carries a wire load
    nets = set()
    for line in text.splitlines():
        words = line.split()
        if line.startswith("X"):
            cell = next(i for i, word in enumerate(words) if word.startswith("dcc_"))
            nets.update(words[1:cell])
        elif line.startswith("N"):
            nets.update(words[1:4])
    ports = set(text.splitlines()[0].split()[2:]) | {"ca", "cb", "far", "evt", "vdd", "vss"}
    loaded = set(re.findall(r"^Cw_\w+ (\w+) vss", text, re.MULTILINE))
    assert nets - ports - {"sum"} <= loaded | {"vss"}
    assert "sum" in loaded


# ----------------------------------------------------------------------------
# Edge reading
# ----------------------------------------------------------------------------


def test_phases_known_answer():
    found = glitch.phases([10.0, 110.0], [40.0, 200.0])
    assert [(p.start, p.end, p.high) for p in found] == [
        (10.0, 40.0, True), (40.0, 110.0, False), (110.0, 200.0, True)]
    assert found[1].width == 70.0


def test_phases_starting_low():
    found = glitch.phases([50.0], [20.0, 90.0])
    assert [(p.width, p.high) for p in found] == [(30.0, False), (40.0, True)]


@pytest.mark.parametrize("rising, falling", [
    ([10.0, 20.0], [40.0]),
    ([10.0], [30.0, 35.0]),
    ([10.0, np.nan], [30.0]),
    ([], [30.0]),
])
def test_phases_garbled_raise(rising, falling):
    with pytest.raises(MeasureError):
        glitch.phases(rising, falling)


@pytest.mark.parametrize("duty", [0.2, 0.8])
def test_input_timing_skips_the_gap(duty):
    rising, falling = glitch.clock_edges(20, duty, 8)
    period, short = glitch.input_timing(rising, falling)
    assert period == pytest.approx(PERIOD)
    assert short == pytest.approx(0.2 * PERIOD)


def test_input_timing_needs_edges():
    with pytest.raises(MeasureError):
        glitch.input_timing([0.0, 300.0], [100.0])


def test_high_spans_known_answer():
    time, level = square([100.0, 300.0, 500.0], False, 800.0)
    spans = glitch.high_spans(time, level, 0.5)
    assert len(spans) == 2
    assert spans[0] == pytest.approx((100.5, 300.5))
    assert spans[1][0] == pytest.approx(500.5) and spans[1][1] == time[-1]


def test_high_spans_starting_high():
    time, level = square([200.0], True, 400.0)
    spans = glitch.high_spans(time, level, 0.5)
    assert spans == [(0.0, pytest.approx(200.5))]


def test_in_spans():
    spans = [(100.0, 200.0)]
    assert glitch.in_spans(150.0, 400.0, spans)
    assert glitch.in_spans(0.0, 101.0, spans)
    assert not glitch.in_spans(200.0, 300.0, spans)
    assert not glitch.in_spans(0.0, 100.0, spans)


# ----------------------------------------------------------------------------
# Shortest phase over the least allowed
# ----------------------------------------------------------------------------


def output_with(runt_first):
    widths = [62.0, 156.0, 156.0, 30.0] if runt_first else [30.0, 156.0, 156.0, 62.0]
    start, found = 0.0, []
    for index, width in enumerate(widths):
        found.append(glitch.Phase(start, start + width, index % 2 == 0))
        start += width
    return found


@pytest.mark.parametrize("runt_first", [True, False])
def test_shortest_takes_the_worst_in_both_orders(runt_first):
    output = output_with(runt_first)
    ratio, phase = glitch.shortest(output, (0.0, 500.0), [], PERIOD, 62.5)
    assert phase.width == 30.0
    assert ratio == pytest.approx(30.0 / (0.4 * PERIOD))


def test_shortest_bypass_allowance_only_where_byp_en_is_high():
    output = [glitch.Phase(0.0, 64.0, True), glitch.Phase(64.0, 200.0, False),
              glitch.Phase(200.0, 320.0, True)]
    ratio, phase = glitch.shortest(output, (0.0, 400.0), [(-10.0, 100.0)], PERIOD, 62.5)
    assert phase.start == 200.0
    assert ratio == pytest.approx(120.0 / 125.0)

    # the same short phase passes once byp_en covers it
    ratio, phase = glitch.shortest(output, (0.0, 400.0), [(-10.0, 250.0)], PERIOD, 62.5)
    assert phase.start == 0.0
    assert ratio == pytest.approx(64.0 / 62.5)


def test_shortest_judges_phases_overlapping_the_window():
    output = output_with(False)
    ratio, phase = glitch.shortest(output, (20.0, 25.0), [], PERIOD, 62.5)
    assert phase.width == 30.0
    ratio, phase = glitch.shortest(output, (31.0, 32.0), [], PERIOD, 62.5)
    assert phase.width == 156.0


@pytest.mark.parametrize("window, period, short", [
    ((100.0, 100.0), PERIOD, 62.5),
    ((900.0, 1000.0), PERIOD, 62.5),
    ((0.0, 500.0), 0.0, 62.5),
    ((0.0, 500.0), PERIOD, -1.0),
])
def test_shortest_bad_input_raises(window, period, short):
    with pytest.raises(MeasureError):
        glitch.shortest(output_with(True), window, [], period, short)


# ----------------------------------------------------------------------------
# Bypass lengthening
# ----------------------------------------------------------------------------


def bypass_pair(extra_high, delay=40.0, count=4, duty=0.2):
    rising, falling = glitch.clock_edges(count, duty, count + 10)
    inputs = glitch.phases(rising, falling)
    out_rising = [edge + delay - extra_high / 2 for edge in rising]
    out_falling = [edge + delay + extra_high / 2 for edge in falling]
    return inputs, glitch.phases(out_rising, out_falling)


@pytest.mark.parametrize("extra", [1.5, -1.5])
def test_lengthening_known_answer(extra):
    inputs, output = bypass_pair(extra)
    gain, count = glitch.lengthening(inputs, output, True, 0.0, 2000.0, 125.0)
    assert gain == pytest.approx(extra)
    # four periods and the one ahead of the first launch
    assert count == 5
    gain, _ = glitch.lengthening(inputs, output, False, 0.0, 2000.0, 125.0)
    assert gain == pytest.approx(-extra)


def test_lengthening_without_input_phase_raises():
    inputs, output = bypass_pair(1.5, delay=200.0)
    with pytest.raises(MeasureError):
        glitch.lengthening(inputs, output, True, 0.0, 2000.0, 125.0)


def test_lengthening_empty_window_raises():
    inputs, output = bypass_pair(1.5)
    with pytest.raises(MeasureError):
        glitch.lengthening(inputs, output, True, 5000.0, 6000.0, 125.0)


# ----------------------------------------------------------------------------
# Code and stimulus
# ----------------------------------------------------------------------------


def test_fill_code_known_answer():
    span = glitch.CODE_MAX - glitch.CODE_MIN
    # 150.5 ps to fill: 18.8 codes of 8 ps, 9.4 of 16 ps
    assert glitch.fill_code(160.0, 160.0 + 8.0 * span) == glitch.CODE_MIN + 18
    assert glitch.fill_code(160.0, 160.0 + 16.0 * span) == glitch.CODE_MIN + 9


@pytest.mark.parametrize("low, top", [(320.0, 600.0), (40.0, 60.0), (200.0, 150.0)])
def test_fill_code_out_of_reach_raises(low, top):
    with pytest.raises(MeasureError):
        glitch.fill_code(low, top)


@pytest.mark.parametrize("duty", [0.2, 0.8])
def test_main_plan_order_and_gap(duty):
    plan = glitch.main_plan(duty, corner(), 30)
    plan.stimulus.check()
    first, second = plan.to_corrected
    assert plan.short[0] < plan.short[1] < first < plan.to_bypass < second < plan.standby
    assert plan.standby < plan.stimulus.stop_ps
    found = glitch.phases(plan.stimulus.rising, plan.stimulus.falling)
    gaps = [p for p in found if p.width > PERIOD]
    assert len(gaps) == 1
    assert gaps[0].high == (duty > 0.5)
    assert gaps[0].width == pytest.approx((glitch.GAP_PERIODS + 0.8) * PERIOD)
    assert first < gaps[0].start < gaps[0].end < plan.to_bypass

    # standby raises byp_req and arms the logic's wait just after the second
    # switch to the corrected clock, within two logic cycles of it
    writes = dict(plan.stimulus.writes)
    assert writes[plan.standby] == {"byp_req": 1, "standby": 1}
    assert plan.standby - second == pytest.approx(glitch.STANDBY_AFTER * PERIOD)
    assert plan.standby - second < 2 * glitch.LOGIC_PERIODS * PERIOD
    assert plan.stimulus.stop_ps - plan.standby > glitch.STANDBY_PERIODS * PERIOD


def test_main_plan_starts_at_the_shortest_code_and_pauses_for_the_fill_code():
    plan = glitch.main_plan(0.2, corner(), 30)
    writes = sorted(plan.stimulus.writes, key=lambda item: item[0])
    codes = [(instant, levels) for instant, levels in writes if "ta0" in levels]
    assert codes[0] == (0.0, glitch.encode(glitch.CODE_MIN))
    assert codes[1][1] == glitch.encode(30)
    launch = [(instant, levels["launch_en"]) for instant, levels in writes
              if "launch_en" in levels]
    paused = [instant for instant, level in launch if level == 0]
    resumed = [instant for instant, level in launch if level == 1]
    assert len(paused) == 1 and paused[0] < codes[1][0] < resumed[-1] < plan.to_corrected[0]
    assert plan.short[1] <= paused[0]


@pytest.mark.parametrize("scale", [1.0, 1.6])
def test_main_plan_waits_for_the_average_after_the_gap(scale):
    plan = glitch.main_plan(0.2, corner("ss", scale), 30)
    found = glitch.phases(plan.stimulus.rising, plan.stimulus.falling)
    gap = [p for p in found if p.width > PERIOD][0]
    tau = glitch.AVERAGE_TAU_PS * scale * scale
    first_bypass = plan.to_bypass + (glitch.BYPASS_DELAY - 1 - glitch.REQUEST_LAG) * PERIOD
    assert first_bypass >= gap.end + glitch.GAP_SETTLE_TAUS * tau


def test_main_plan_waits_longer_for_a_slower_average():
    fast = glitch.main_plan(0.2, corner("ff", 0.85), 30)
    slow = glitch.main_plan(0.2, corner("ss", 1.6), 30)
    assert slow.to_bypass > fast.to_bypass


def test_clock_edges_start_one_period_ahead_of_the_first_launch():
    rising, falling = glitch.clock_edges(6, 0.2, 10)
    assert rising[0] == pytest.approx(glitch.FIRST_EDGE_PS - PERIOD)
    assert rising[1] == pytest.approx(glitch.FIRST_EDGE_PS)
    assert len(rising) == len(falling) == 7


@pytest.mark.parametrize("duty, start", [(0.2, "0 0"), (0.8, "0 {vdd}")])
def test_clock_source_starts_at_the_duty(duty, start):
    rising, falling = glitch.clock_edges(6, duty, 10)
    text = glitch.clock_source(chain.Stimulus(rising, falling, 5000.0), duty)
    points = text.replace("\n+", " ").split("pwl(")[1].rstrip(")").split()
    assert " ".join(points[:2]) == start
    levels = [float(word.rstrip("p")) for word in points[0::2]]
    assert levels == sorted(levels)
    if duty > 0.5:
        # the first fall lies one low phase ahead of the first rising edge
        assert float(points[2].rstrip("p")) == pytest.approx(rising[0] - 0.2 * PERIOD)


def test_clock_source_needs_room_ahead_of_the_first_edge():
    with pytest.raises(Exception):
        glitch.clock_source(chain.Stimulus([40.0], [290.0], 500.0), 0.8)


def test_calibration_stimulus_writes_both_codes():
    stimulus = glitch.calibration_stimulus(0.8)
    stimulus.check()
    codes = [levels for instant, levels in stimulus.writes if "ta0" in levels]
    assert codes == [glitch.encode(glitch.CODE_MIN), glitch.encode(glitch.CODE_MAX)]


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

TIMINGS = {
    "adc_bridge": ["rise_delay", "fall_delay"],
    "dac_bridge": ["t_rise", "t_fall"],
    "d_dff": ["clk_delay", "set_delay", "reset_delay", "rise_delay", "fall_delay"],
    "d_and": ["rise_delay", "fall_delay"],
}


def glitch_deck(duty=0.2):
    text, vectors = glitch.deck(corner(), glitch.main_plan(duty, corner(), 30).stimulus, "case",
                                duty)
    return chain.logical_lines(text), vectors


def test_deck_sets_every_xspice_timing():
    lines, _ = glitch_deck()
    models = {}
    for line in lines:
        match = re.match(r"\.model\s+(\S+)\s+(\w+)\s*\((.*)\)", line)
        if match:
            models[match.group(1)] = (match.group(2), match.group(3))
    kinds = {kind for kind, _ in models.values()}
    assert set(TIMINGS) <= kinds
    for name, (kind, body) in models.items():
        for key in TIMINGS.get(kind, []):
            assert re.search(rf"\b{key}=", body), f"{name} leaves {key} at its default"
    for line in lines:
        if line.startswith("A"):
            assert line.split()[-1] in models


def test_deck_drives_every_logic_input_through_the_driver_resistance():
    lines, vectors = glitch_deck()
    resistors = {line.split()[2]: line.split()[3] for line in lines if line.startswith("Rin_")}
    assert set(resistors) == set(glitch.BRIDGED)
    assert set(resistors.values()) == {"{5.9k*kr}"}
    assert "Cport clk_out 0 {20f*kc}" in lines
    assert len(vectors.splitlines()[1].split()) == 1 + len(glitch.INPUTS)


def test_deck_keeps_the_core_blocks():
    lines, _ = glitch_deck()
    names = {line.split()[0] for line in lines}
    assert set(glitch.BLOCKS) <= names
    assert "Xline" in names
    assert "Cw_ck_byp" in names and "Cw_q_rep" in names


def test_deck_runs_at_the_corner_step():
    lines, _ = glitch_deck()
    tran = [line for line in lines if line.startswith("tran ")]
    assert len(tran) == 1
    assert tran[0].split()[4] == f"{chain.corner_step(corner())}p"


def test_deck_rejects_a_corner_with_no_step():
    with pytest.raises(Exception, match="no time step"):
        glitch.deck(corner("nokit"), glitch.main_plan(0.2, corner(), 30).stimulus, "case", 0.2)


@pytest.mark.parametrize("duty", [0.2, 0.8])
def test_deck_starts_the_average_at_the_duty(duty):
    lines, _ = glitch_deck(duty)
    assert f".ic v(xinbuf.average)={duty * 0.7:.4f}" in lines


def test_deck_standby_wait_clears_its_synchroniser_at_the_request():
    lines, _ = glitch_deck()
    instances = {line.split()[0]: line.split() for line in lines if line.startswith("A")}
    # the request arms a flop on clk_logic, and until it is armed the
    # acknowledge flops are held clear
    assert instances["Aarm"][1:3] == ["standby_d", "logic_clock_d"]
    assert "standby_d" in " ".join(instances["Aclear"]) and "armed_b" in " ".join(instances["Aclear"])
    for name in ("Async1", "Async2"):
        assert instances[name][4] == "clear"
    assert instances["Await"][1:3] == ["[standby_d", "ack_sync2]"]
    assert instances["Alaunch"][1:3] == ["[launch_en_d", "stop_b]"]


# ----------------------------------------------------------------------------
# Standby order and a stopped output
# ----------------------------------------------------------------------------


def test_standby_order_passes_after_two_logic_cycles():
    glitch.standby_order(1000.0, 1000.0 + 2 * glitch.LOGIC_PERIODS * PERIOD + 1.0, PERIOD)


@pytest.mark.parametrize("acknowledged, stopped", [
    (5000.0, 4000.0),
    (4000.0, 4000.0),
    (4000.0, 4000.0 + 2 * glitch.LOGIC_PERIODS * PERIOD - 1.0),
])
def test_standby_order_fails_early_launch_stop(acknowledged, stopped):
    with pytest.raises(MeasureError):
        glitch.standby_order(acknowledged, stopped, PERIOD)


def test_toggles_after_counts_output_phases():
    output = output_with(False)
    glitch.toggles_after(output, -1.0, 1000.0, 4, "the start")
    with pytest.raises(MeasureError):
        glitch.toggles_after(output, 200.0, 1000.0, 2, "a stuck output")


# ----------------------------------------------------------------------------
# Bypass average
# ----------------------------------------------------------------------------


def average_columns(level_at):
    time = np.arange(0.0, 4000.0, 1.0)
    return {"time": time, "xinbuf.average": level_at(time)}


def test_average_drift_known_answer():
    columns = average_columns(lambda time: 0.14 + 0.01 * time / 4000.0)
    drift = glitch.average_drift(columns, 500.0, 3500.0, PERIOD)
    # means over the first period after the start and the last before the end
    assert drift == pytest.approx(0.01 * (3343.75 - 656.25) / 4000.0, rel=1e-3)


@pytest.mark.parametrize("drift, ratio", [(0.021, 1.0), (0.021, 1.3)])
def test_settled_refuses_a_passing_span_with_a_moving_average(drift, ratio):
    with pytest.raises(MeasureError):
        glitch.settled(drift, ratio, "a span")


@pytest.mark.parametrize("drift, ratio", [(0.019, 1.3), (0.05, 0.97), (0.0, 0.5)])
def test_settled_keeps_a_settled_or_failing_span(drift, ratio):
    glitch.settled(drift, ratio, "a span")


def test_average_drift_without_samples_raises():
    columns = average_columns(lambda time: 0.14 + 0.0 * time)
    with pytest.raises(MeasureError):
        glitch.average_drift(columns, 5000.0, 9000.0, PERIOD)
