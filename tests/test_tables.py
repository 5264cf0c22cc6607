# ============================================================================
# test_tables.py              block tables, interpolation and measurement code
# ============================================================================
import json
import math

import numpy as np
import pytest

from galdutylock import chain, tables
from galdutylock.measure import MeasureError
from galdutylock.tables import BlockTables, TableError

CODES = list(range(0, chain.CODE_MAX, chain.CODES_PER_UNIT)) + [chain.CODE_MAX]


def linear_tables(**changes):
    """Tables with known straight-line rows: launch at 20 % is 100 + 0.5 code."""
    codes = np.array(CODES, dtype=float)
    fields = dict(
        corner="tt", codes=list(CODES),
        launch_ps={"20": list(100 + 0.5 * codes), "80": list(106 + 0.5 * codes)},
        relaunch_ps={"20": list(90 + 0.25 * codes), "80": list(93 + 0.25 * codes)},
        forward_ps=[40.0 + 8.0 * i for i in range(26)], lap_ps=260.0, strobe_ps=44.0,
        pulse_width_ps=50.0, detector_offset_ps=0.5, detector_offset_worst_ps=1.5,
        detector_offset_20_ps=-0.5, detector_offset_80_ps=1.5)
    fields.update(changes)
    return BlockTables(**fields)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------


def test_pass_linear_in_code_and_duty():
    table = linear_tables()
    assert table.pass_ps(0, "launch", 0.2) == pytest.approx(100.0)
    assert table.pass_ps(66, "launch", 0.8) == pytest.approx(139.0)
    assert table.pass_ps(16.5, "launch", 0.2) == pytest.approx(108.25)
    assert table.pass_ps(16.5, "launch", 0.5) == pytest.approx(111.25)
    assert table.pass_ps(735, "relaunch", 0.2) == pytest.approx(273.75)
    assert table.pass_ps(100, "relaunch", 0.8) == pytest.approx(118.0)


def test_paths_are_not_swapped():
    table = linear_tables()
    assert table.pass_ps(200, "launch", 0.5) - table.pass_ps(200, "relaunch", 0.5) \
        == pytest.approx(100 + 3 + 100 - 90 - 1.5 - 50)


def test_duty_extrapolates_linearly():
    table = linear_tables()
    assert table.pass_ps(0, "launch", 0.1) == pytest.approx(99.0)
    assert table.pass_ps(0, "launch", 0.9) == pytest.approx(107.0)
    assert table.pass_ps(0, "relaunch", 0.95) == pytest.approx(93.75)


def test_interpolation_between_unequal_slopes():
    launch = [100.0 + 0.5 * c for c in CODES]
    launch[1] = 130.0
    table = linear_tables(launch_ps={"20": launch, "80": launch})
    assert table.pass_ps(11, "launch", 0.5) == pytest.approx(100.0 + 30.0 * 11 / 32)
    assert table.pass_ps(44, "launch", 0.5) == pytest.approx(130.0 + 2.0 * 12 / 32)


@pytest.mark.parametrize("code, path, duty", [(-1, "launch", 0.5), (736, "launch", 0.5),
                                              (10, "relaunched", 0.5),
                                              (math.nan, "launch", 0.5),
                                              (10, "launch", math.inf)])
def test_pass_rejects_bad_queries(code, path, duty):
    with pytest.raises(TableError):
        linear_tables().pass_ps(code, path, duty)


# ----------------------------------------------------------------------------
# JSON
# ----------------------------------------------------------------------------


def test_json_round_trip():
    table = linear_tables()
    again = BlockTables.from_json(table.to_json())
    assert again == table
    assert again.pass_ps(123, "relaunch", 0.3) == table.pass_ps(123, "relaunch", 0.3)


def garbled(edit):
    data = json.loads(linear_tables().to_json())
    edit(data)
    return json.dumps(data)


@pytest.mark.parametrize("text", [
    "", "{", "[]", "null",
    garbled(lambda d: d.pop("lap_ps")),
    garbled(lambda d: d.update(extra=1)),
    garbled(lambda d: d["launch_ps"].pop("80")),
    garbled(lambda d: d["launch_ps"]["20"].pop()),
    garbled(lambda d: d["relaunch_ps"]["80"].__setitem__(3, None)),
    garbled(lambda d: d["codes"].remove(32)),
    garbled(lambda d: d["codes"].reverse()),
    garbled(lambda d: d["forward_ps"].pop()),
    garbled(lambda d: d["forward_ps"].__setitem__(5, 0.0)),
    garbled(lambda d: d.update(lap_ps=100.0)),
    garbled(lambda d: d.update(pulse_width_ps=-1.0)),
    garbled(lambda d: d.update(detector_offset_worst_ps=-0.5)),
    garbled(lambda d: d.update(strobe_ps="44")),
    garbled(lambda d: d.update(corner="")),
])
def test_garbled_or_incomplete_tables_raise(text):
    with pytest.raises(TableError):
        BlockTables.from_json(text)


def test_non_finite_delay_raises():
    launch = [100.0 + 0.5 * c for c in CODES]
    launch[4] = math.nan
    with pytest.raises(TableError):
        linear_tables(launch_ps={"20": launch, "80": launch})


def test_sibling_taps_may_swap_but_the_ring_rises():
    forward = [40.0 + 8.0 * i for i in range(26)]
    forward[24] = forward[23] - 0.2
    linear_tables(forward_ps=forward)
    forward[24] = forward[23] - 3.0
    with pytest.raises(TableError):
        linear_tables(forward_ps=forward)


# ----------------------------------------------------------------------------
# Pass decomposition
# ----------------------------------------------------------------------------


def test_pass_parts_known_answer():
    clock = [1000.0, 2000.0]
    pulse = [1020.0, 1140.0, 2021.0, 2151.0]
    evt = [1090.0, 1230.0, 2100.0, 2250.0]
    q_fall, q_rise = [1120.0, 2130.0], [1265.0, 2290.0]
    parts = tables.pass_parts(clock, q_fall, q_rise, pulse, evt, 2)
    expected = [[20, 21], [70, 79], [30, 30], [20, 21], [90, 99], [35, 40]]
    for found, answer in zip(parts, expected):
        assert found == pytest.approx(answer)


def test_pass_parts_skip_an_event_ahead_of_the_launch():
    clock = [1000.0, 2000.0]
    pulse = [1020.0, 1140.0, 2021.0, 2151.0]
    evt = [1090.0, 1230.0, 2005.0, 2100.0, 2250.0]
    q_fall, q_rise = [1120.0, 2130.0], [1265.0, 2290.0]
    strays = []
    parts = tables.pass_parts(clock, q_fall, q_rise, pulse, evt, 2, strays)
    assert parts[1] == pytest.approx([70, 79])
    assert strays == [(1, 1)]


@pytest.mark.parametrize("pulse, evt", [
    ([1020.0, 1140.0], [1090.0]),
    ([1020.0, 1140.0], [1090.0, 1230.0, 1240.0]),
    ([1020.0], [1090.0, 1230.0]),
    ([1100.0, 1140.0], [1090.0, 1230.0]),
])
def test_pass_parts_missing_or_extra_edges_raise(pulse, evt):
    with pytest.raises(MeasureError):
        tables.pass_parts([1000.0], [1120.0], [1265.0], pulse, evt, 1)


def test_line_parts_move_codes_onto_the_other_path():
    measured = {("launch", 33): 74.0, ("relaunch", 66): 91.0, ("launch", 99): 106.0}
    both = {0: (57.0, 56.0), 66: (90.0, 91.0), 758: (423.0, 424.0)}
    line = tables.line_parts(measured, both)
    assert line["launch"][33] == 74.0
    assert line["relaunch"][33] == pytest.approx(74.0 + (-1.0 + 2.0 * 33 / 66))
    assert line["launch"][66] == 90.0 and line["relaunch"][66] == 91.0
    assert line["relaunch"][99] == pytest.approx(107.0)
    assert line["launch"][0] == 57.0 and line["relaunch"][758] == 424.0


def test_line_parts_need_two_codes_on_both_paths():
    with pytest.raises(MeasureError):
        tables.line_parts({("launch", 33): 74.0}, {0: (57.0, 56.0)})


def test_assemble_adds_parts_per_path_and_duty():
    line = {"launch": {0: 50.0, 33: 66.0}, "relaunch": {0: 49.0, 33: 66.5}}
    start = {("launch", "20"): 20.0, ("launch", "80"): 21.0,
             ("relaunch", "20"): 19.0, ("relaunch", "80"): 19.5}
    end = {("launch", "20"): 37.0, ("launch", "80"): 40.5,
           ("relaunch", "20"): 36.0, ("relaunch", "80"): 36.0}
    launch, relaunch = tables.assemble([0, 33], line, start, end)
    assert launch["20"] == pytest.approx([107.0, 123.0])
    assert launch["80"] == pytest.approx([111.5, 127.5])
    assert relaunch["20"] == pytest.approx([104.0, 121.5])
    assert relaunch["80"] == pytest.approx([104.5, 122.0])


# ----------------------------------------------------------------------------
# Fine bow
# ----------------------------------------------------------------------------


def bowed(peak, start=100.0, span=16.0):
    """Delays at the measured fine codes of a unit with a parabolic bow."""
    fine = np.arange(0, chain.CODES_PER_UNIT + 1, tables.FINE_STRIDE)
    unit = chain.CODES_PER_UNIT
    return start + span * fine / unit + 4 * peak * fine * (unit - fine) / unit ** 2


def test_fine_bow_known_answer():
    bow = tables.fine_bow(bowed(2.0))
    assert len(bow) == chain.CODES_PER_UNIT + 1
    assert bow[0] == pytest.approx(0.0) and bow[-1] == pytest.approx(0.0)
    assert bow[16] == pytest.approx(2.0)
    assert bow[8] == pytest.approx(1.5)
    assert bow[10] == pytest.approx(0.5 * (4 * 2.0 * 8 * 24 + 4 * 2.0 * 12 * 20) / 32 ** 2)


@pytest.mark.parametrize("delays", [bowed(1.0)[:-1], np.append(bowed(1.0)[:-1], np.nan), []])
def test_fine_bow_short_or_garbled_raises(delays):
    with pytest.raises(MeasureError):
        tables.fine_bow(delays)


def test_with_bow_adds_the_parity_bow_between_boundaries():
    bows = {"even": tables.fine_bow(bowed(2.0)), "odd": tables.fine_bow(bowed(-1.0))}
    codes = [0, 32, 64, chain.CODE_MAX]
    row = [100.0, 116.0, 132.0, 100.0 + 0.5 * chain.CODE_MAX]
    filled = tables.with_bow(codes, row, bows)
    assert len(filled) == chain.CODE_MAX + 1
    assert filled[0] == pytest.approx(100.0) and filled[32] == pytest.approx(116.0)
    assert filled[16] == pytest.approx(108.0 + 2.0)
    assert filled[48] == pytest.approx(124.0 - 1.0)
    assert filled[chain.CODE_MAX] == pytest.approx(row[-1])


def test_with_bow_tilts_the_last_unit_to_the_greatest_code():
    flat = np.zeros(chain.CODES_PER_UNIT + 1)
    bow = tables.fine_bow(bowed(2.0))
    last = chain.CODES_PER_UNIT * (chain.CODE_MAX // chain.CODES_PER_UNIT)
    span = chain.CODE_MAX - last
    codes = [0, last, chain.CODE_MAX]
    filled = tables.with_bow(codes, [0.0, 0.0, 0.0], {"even": bow, "odd": flat})
    assert filled[chain.CODE_MAX] == pytest.approx(0.0)
    assert filled[last + 10] == pytest.approx(bow[10] - bow[span] * 10 / span)


# ----------------------------------------------------------------------------
# TDC ring and detector
# ----------------------------------------------------------------------------


def synthetic_waves(pulses, names, half=0.35, stop=2000.0):
    """Waves with rectangular pulses, (start, end) pairs in ps for each node."""
    time = np.arange(0.0, stop, 0.5)
    columns = {"time": time}
    for name, spans in zip(names, pulses):
        wave = np.zeros_like(time)
        for begin, end in spans:
            wave[(time >= begin) & (time < end)] = 2 * half
        columns[name] = wave
    return chain.Waves(columns, half)


def test_ring_times_known_answer():
    names = ["pulse", "a", "b"]
    waves = synthetic_waves([[(500, 550), (760, 810)], [(520, 572)], [(540, 590)]], names)
    leading, widths, lap = tables.ring_times(waves, names, 400.0)
    assert leading == pytest.approx([100.0, 120.0, 140.0], abs=0.5)
    assert widths == pytest.approx([50.0, 52.0, 50.0], abs=0.5)
    assert lap == pytest.approx(260.0, abs=0.5)


def test_ring_times_missing_pulse_or_lap_raise():
    names = ["pulse", "a"]
    with pytest.raises(MeasureError):
        tables.ring_times(synthetic_waves([[(500, 550), (760, 810)], []], names), names, 400.0)
    with pytest.raises(MeasureError):
        tables.ring_times(synthetic_waves([[(500, 550)], [(520, 570)]], names), names, 400.0)


def flip_decider(flips, driver=25.0):
    """Decisions of a detector that reads early below its flip, pin = source + driver."""
    def decide(cases):
        return [(int(skew + driver < flips[duty]), skew + driver) for duty, skew in cases]
    return decide


@pytest.mark.parametrize("flips", [{0.2: 1.3, 0.8: -0.7}, {0.2: -0.7, 0.8: 1.3}])
def test_bisection_finds_each_flip(flips):
    found = tables.bisect_offsets(flip_decider(flips), [0.2, 0.8], 8.0, 7)
    assert found[0] == pytest.approx(flips[0.2], abs=0.07)
    assert found[1] == pytest.approx(flips[0.8], abs=0.07)


def test_bisection_flip_outside_span_raises():
    with pytest.raises(MeasureError):
        tables.bisect_offsets(flip_decider({0.2: 9.0, 0.8: 0.0}), [0.2, 0.8], 8.0, 7)


# ----------------------------------------------------------------------------
# Timed span
# ----------------------------------------------------------------------------

TIMING = chain.Timing(launch_zero=96.25, launch_slope=0.5, relaunch_zero=97.0,
                      relaunch_slope=0.5, driver=10.0)


def test_window_keeps_the_pairs_near_the_pass():
    assert tables.window_codes(TIMING, 156.25) == (96, 192)
    assert tables.window_codes(TIMING, 100.0) == (0, 64)
    assert tables.window_codes(TIMING, 460.0) == (672, chain.CODE_MAX)


def test_window_over_a_pair_of_passes_spans_both():
    # 156.25 ps is code 120 and 312.5 ps code 432 on this line
    assert tables.window_codes(TIMING, (156.25, 312.5), reach=10) == (96, 448)
    assert tables.window_codes(TIMING, (312.5, 312.5), reach=10) == tables.window_codes(
        TIMING, 312.5, reach=10)


def test_window_periods_hold_only_its_pairs():
    periods, _ = tables.code_periods(TIMING, (96, 192))
    pairs = [(p.fall, p.rise) for p in periods if p.duty is None and p.fall % 32 == 0
             and p.rise == p.fall + 32 and p.fall >= 64]
    assert pairs == [(96, 128), (160, 192)]
    every, _ = tables.code_periods(TIMING)
    assert len(every) - len(periods) == 9


def test_codes_deck_halves_hold_every_period_once():
    periods, _ = tables.code_periods(TIMING, (96, 448))
    index = tables.split_index(periods, TIMING)
    assert periods[index].duty is None
    second = tables.second_half(periods, index)
    lead = chain.LEAD_PERIODS
    assert second[:lead] == [periods[index]] * lead
    assert periods[:index] + second[lead:] == periods
    lengths = [chain.layout(half, TIMING).stop_ps for half in (periods[:index], second)]
    whole = chain.layout(periods, TIMING).stop_ps
    assert max(lengths) < 0.7 * whole


def test_window_far_from_every_boundary_raises():
    with pytest.raises(MeasureError):
        tables.window_codes(TIMING, 900.0, reach=10)


def test_span_defaults_to_every_code_and_round_trips():
    table = linear_tables()
    assert table.measured_codes == [0, chain.CODE_MAX]
    data = json.loads(table.to_json())
    data.pop("measured_codes")
    assert BlockTables.from_json(json.dumps(data)).measured_codes == [0, chain.CODE_MAX]
    window = linear_tables(measured_codes=[96, 192])
    assert window.covers(96) and window.covers(192) and not window.covers(95)
    assert BlockTables.from_json(window.to_json()).measured_codes == [96, 192]


@pytest.mark.parametrize("span", [[192, 96], [0], [-1, 64], [0, 800], [0, math.nan]])
def test_garbled_span_raises(span):
    with pytest.raises(TableError):
        linear_tables(measured_codes=span)


# ----------------------------------------------------------------------------
# Corrected clock and the lock deck's flip point
# ----------------------------------------------------------------------------


def corrected_tables(**changes):
    fields = dict(detector_offset_ps=-0.5, detector_offset_worst_ps=-0.5,
                  detector_offset_20_ps=None, detector_offset_80_ps=None,
                  lock_shift_ps={"bypass": {"launch": -0.5, "relaunch": -1.0},
                                 "corrected": {"launch": 1.2, "relaunch": -2.0}},
                  lock_codes=[100, 96], lock_duty=0.2)
    fields.update(changes)
    return linear_tables(**fields)


def test_each_port_adds_its_own_path_shift():
    table = corrected_tables()
    assert table.pass_ps(100, "launch", 0.2, "corrected") == pytest.approx(151.2)
    assert table.pass_ps(100, "relaunch", 0.2, "corrected") == pytest.approx(113.0)
    assert table.pass_ps(100, "launch", 0.2, "bypass") == pytest.approx(149.5)
    assert table.pass_ps(100, "relaunch", 0.2, "bypass") == pytest.approx(114.0)
    assert table.pass_ps(100, "relaunch", 0.2) == pytest.approx(115.0)


@pytest.mark.parametrize("duty, port", [(0.5, "corrected"), (0.2, "locked")])
def test_port_shifts_hold_at_their_own_duty_only(duty, port):
    with pytest.raises(TableError):
        corrected_tables().pass_ps(100, "launch", duty, port)


def test_port_shifts_at_the_lock_deck_duty():
    table = corrected_tables(lock_duty=0.8)
    assert table.pass_ps(100, "launch", 0.8, "corrected") == pytest.approx(157.2)
    assert table.pass_ps(100, "relaunch", 0.8, "bypass") == pytest.approx(117.0)
    with pytest.raises(TableError):
        table.pass_ps(100, "launch", 0.2, "corrected")


@pytest.mark.parametrize("port", ["bypass", "corrected"])
def test_tables_without_the_lock_deck_have_no_port_shift(port):
    with pytest.raises(TableError):
        linear_tables().pass_ps(100, "launch", 0.2, port)


def test_corrected_tables_round_trip():
    table = corrected_tables(lock_duty=0.8)
    again = BlockTables.from_json(table.to_json())
    assert again == table
    assert again.detector_offset_80_ps is None
    assert again.lock_duty == 0.8


def test_lock_deck_written_before_its_duty_ran_at_20_percent():
    data = json.loads(corrected_tables(detector_offset_20_ps=-0.5).to_json())
    del data["lock_duty"]
    assert BlockTables.from_json(json.dumps(data)).lock_duty == 0.2


@pytest.mark.parametrize("changes", [
    {"lock_codes": None},
    {"lock_shift_ps": None},
    {"lock_shift_ps": {"corrected": {"launch": 1.0, "relaunch": 1.0}}},
    {"lock_shift_ps": {"bypass": {"launch": 1.0, "relaunch": 1.0}, "corrected": {"launch": 1.0}}},
    {"lock_shift_ps": {"bypass": {"launch": 1.0, "relaunch": 1.0},
                       "corrected": {"launch": 1.0, "relaunch": float("nan")}}},
    {"lock_codes": [100]},
    {"lock_codes": [100, 900]},
    {"lock_duty": None},
    {"lock_duty": 80},
    {"lock_duty": math.nan},
    {"lock_duty": "0.8"},
    {"detector_offset_worst_ps": 0.5},
    {"detector_offset_ps": math.nan},
])
def test_garbled_corrected_fields_raise(changes):
    with pytest.raises(TableError):
        corrected_tables(**changes)


# ----------------------------------------------------------------------------
# Lock deck
# ----------------------------------------------------------------------------


def race_edges(skews, launch=150.0, relaunch=160.0, period=312.5, first=2):
    """Input, q_rep and CLK_OUT edges of a run whose races from period first
    on end at the given skews, in ps."""
    clock = [500.0]
    for index in range(first + len(skews)):
        skew = skews[index - first] if index >= first else -20.0
        clock.append(clock[-1] + launch + relaunch - skew)
    clock = np.array(clock)
    falling = clock[:-1] + launch
    rising = falling + relaunch
    return clock, falling, rising, falling + 1.0


def test_race_reads_known_answer():
    skews = [-2.0, -1.0, 0.5, 1.5]
    clock, falling, rising, out = race_edges(skews)

    def captured(when):
        index = np.searchsorted(clock, when) - 1
        return 0.7 if skews[index - 3] < 0 else 0.0

    launch, relaunch, skew, early = tables.race_reads(clock, falling, rising, out, captured, 2,
                                                      312.5, 0.35)
    assert launch == pytest.approx([150.0] * 4)
    assert relaunch == pytest.approx([160.0] * 4)
    assert skew == pytest.approx(skews)
    assert early == [1, 1, 0, 0]


def test_race_reads_need_the_corrected_port():
    clock, falling, rising, out = race_edges([-1.0, 1.0])
    with pytest.raises(MeasureError):
        tables.race_reads(clock, falling, rising, falling - 90.0, lambda t: 0.7, 2, 312.5, 0.35)


def test_race_reads_refuse_a_capture_mid_rail():
    clock, falling, rising, out = race_edges([-1.0, 1.0])
    with pytest.raises(MeasureError):
        tables.race_reads(clock, falling, rising, out, lambda t: 0.33, 2, 312.5, 0.35)


def test_race_reads_need_one_fall_a_race():
    clock, falling, rising, out = race_edges([-1.0, 1.0])
    with pytest.raises(MeasureError):
        tables.race_reads(clock, np.delete(falling, 3), rising, out, lambda t: 0.7, 2, 312.5, 0.35)


@pytest.mark.parametrize("flip", [-1.3, 0.4, 2.2])
def test_flip_point_known_answer(flip):
    skews = np.linspace(-3.5, 3.5, 15)
    early = [int(skew < flip) for skew in skews]
    found = tables.flip_point(skews, early)
    assert found == pytest.approx(flip, abs=0.25)
    assert tables.flip_point(skews[::-1], early[::-1]) == pytest.approx(found)


def test_flip_point_allows_a_narrow_overlap():
    assert tables.flip_point([-1.0, -0.5, -0.25, 0.0, 0.5], [1, 1, 0, 1, 0]) == pytest.approx(-0.125)


@pytest.mark.parametrize("skews, early", [
    ([-1.0, -0.5, 0.0, 0.5], [1, 1, 1, 0]),
    ([-1.0, -0.5, 0.0, 0.5], [0, 0, 1, 1]),
    ([-2.0, -1.0, 0.0, 1.0, 2.0], [1, 0, 1, 1, 0]),
    ([-1.0, float("nan"), 0.0, 0.5], [1, 1, 0, 0]),
    ([-1.0, -0.5, 0.0], [1, 1, 0, 0]),
])
def test_flip_point_refuses_an_unsplit_or_garbled_sweep(skews, early):
    with pytest.raises(MeasureError):
        tables.flip_point(skews, early)


def test_lock_stimulus_writes_codes_then_switches_the_port():
    stimulus = tables.lock_stimulus(TIMING, (100, 96), 312.5, 0.2)
    stimulus.check()
    periods = np.diff(stimulus.rising)
    steady = tables.LOCK_BYPASS_PERIODS + tables.LOCK_LEAD_PERIODS
    assert len(periods) == steady + tables.RACE_COUNT
    assert periods[:steady] == pytest.approx([312.5] * steady)
    assert periods[steady:] == pytest.approx([312.5 - o for o in tables.race_offsets()])
    assert np.all(np.diff(periods[steady:]) < 0)
    highs = np.asarray(stimulus.falling) - np.asarray(stimulus.rising)
    assert highs[:steady] == pytest.approx([62.5] * steady)
    writes = dict((instant, levels) for instant, levels in stimulus.writes)
    codes = [instant for instant, levels in writes.items() if "fall_tb1" in levels]
    port = [instant for instant, levels in writes.items() if levels.get("byp_req") == 0]
    launches = [instant for instant, levels in writes.items() if levels.get("launch_en") == 1]
    assert len(codes) == 1 and len(port) == 1 and len(launches) == 1
    assert max(codes[0], launches[0]) < stimulus.rising[0]
    bypass = tables.LOCK_BYPASS_PERIODS
    assert stimulus.rising[bypass - 1] < port[0] < stimulus.rising[bypass]
    assert writes[codes[0]]["fall_tb1"] == 1 and writes[codes[0]]["fall_w4"] == 1


def test_lock_stimulus_at_the_input_period_and_duty():
    stimulus = tables.lock_stimulus(TIMING, (300, 296), 625.0, 0.8)
    stimulus.check()
    periods = np.diff(stimulus.rising)
    steady = tables.LOCK_BYPASS_PERIODS + tables.LOCK_LEAD_PERIODS
    assert periods[:steady] == pytest.approx([625.0] * steady)
    highs = np.asarray(stimulus.falling) - np.asarray(stimulus.rising)
    assert highs[:steady] == pytest.approx([500.0] * steady)
    assert highs[steady:-1] == pytest.approx([0.8 * (625.0 - o) for o in tables.race_offsets()])


def test_bypass_reads_need_the_port_in_bypass():
    clock, falling, rising, out = race_edges([-1.0, 1.0])
    launch, relaunch, skew = tables.period_reads(clock, falling, rising, falling - 40.0, [2, 3],
                                                 False, 312.5)
    assert launch == pytest.approx([150.0, 150.0])
    assert relaunch == pytest.approx([160.0, 160.0])
    assert skew == pytest.approx([-1.0, 1.0])
    with pytest.raises(MeasureError):
        tables.period_reads(clock, falling, rising, out, [2, 3], False, 312.5)


# ----------------------------------------------------------------------------
# Tables of each bench
# ----------------------------------------------------------------------------


def draft_corner(tmp_path, name="tt"):
    from galdutylock.spice import Corner
    return Corner(name, 0.7, 25.0, 1.0, 1.0, 1.5e-16, tmp_path / "header.spice",
                  tmp_path / "cells.spice", tmp_path)


def stub_draft(window=(0, chain.CODE_MAX)):
    """A draft as measure_draft returns it, with the rows of linear_tables."""
    known = linear_tables()
    every = list(range(chain.CODE_MAX + 1))
    return {"codes": every,
            "launch": {duty: list(np.interp(every, CODES, row)) for duty, row in known.launch_ps.items()},
            "relaunch": {duty: list(np.interp(every, CODES, row))
                         for duty, row in known.relaunch_ps.items()},
            "window": list(window), "timing": {}, "checks": {"stray_events": 0.0},
            "ring": {"forward": known.forward_ps, "lap": known.lap_ps,
                     "strobe": known.strobe_ps, "width": known.pulse_width_ps}}


@pytest.fixture
def counted_decks(monkeypatch):
    """Stands in for every table deck and counts the drafts measured."""
    drafts = []

    def draft(corner, around_ps=tables.SWEEP_PASSES_PS, reach=tables.SWEEP_REACH, split=False):
        drafts.append((corner.folder, around_ps, reach, split))
        return stub_draft((0, chain.CODE_MAX) if reach == tables.SWEEP_REACH else (64, 192))

    shift = {port: {"launch": 0.0, "relaunch": 0.0} for port in tables.PORTS}
    monkeypatch.setattr(tables, "measure_draft", draft)
    monkeypatch.setattr(tables, "measure_detector", lambda corner: [0.4, 0.9])
    monkeypatch.setattr(tables, "measure_lock",
                        lambda *args: tables.LockDeck(shift, 0.3, [0.0], [1]))
    monkeypatch.setattr(tables.chain, "Timing", lambda **timing: timing)
    return drafts


def test_each_run_of_each_bench_measures_its_own_draft(tmp_path, counted_decks):
    corner = draft_corner(tmp_path)
    for _ in range(2):
        model, _ = tables.measure_for_model(corner)
        loop, _, figures = tables.measure_for_loop(corner, 312.5, 0.2, lambda draft: (120, 121))
    assert counted_decks == [(tmp_path, tables.SWEEP_PASSES_PS, tables.SWEEP_REACH, False),
                             (tmp_path, 156.25, tables.WINDOW_REACH, True)] * 2
    assert model.detector_offset_80_ps == 0.9 and model.measured_codes == [0, chain.CODE_MAX]
    assert loop.detector_offset_ps == 0.3 and loop.lock_codes == [120, 121]
    assert loop.lock_duty == 0.2
    assert (figures["draft_low_code"], figures["draft_high_code"]) == (64, 192)


def test_centred_offsets_put_the_skews_about_zero():
    offsets = tables.race_offsets()
    skews = [offset + 3.72 for offset in offsets]
    centred = tables.centred_offsets(offsets, skews)
    moved = [c + 3.72 for c in centred]
    assert np.mean(moved) == pytest.approx(0.0, abs=1e-9)
    assert np.diff(centred) == pytest.approx(np.diff(offsets))


@pytest.mark.parametrize("early, sided", [([1] * 16, True), ([0] * 16, True),
                                          ([1] + [0] * 15, True), ([1, 1] + [0] * 14, False)])
def test_one_sided_reads(early, sided):
    assert tables.one_sided(early) is sided
