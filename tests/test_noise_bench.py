# ============================================================================
# test_noise_bench.py         noise bench readings, weights and sums
# ============================================================================
import pathlib

import numpy as np
import pytest

from benches import noise_bench
from benches.noise_bench import Crossing, Kick, Weight
from galdutylock.measure import MeasureError
from galdutylock.spice import SpiceError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "noise"

# ----------------------------------------------------------------------------
# .noise output
# ----------------------------------------------------------------------------


def single_pole_rms(low, high):
    """Exact rms of the single-pole case between low and high, V."""
    resistance, capacitance, current = 1e4, 1e-15, 2e-24
    pole = 1 / (2 * np.pi * resistance * capacitance)
    power = current * resistance ** 2 * pole * (np.arctan(high / pole) - np.arctan(low / pole))
    return np.sqrt(power)


def test_spectrum_read_and_band_rms():
    frequency, output, current = noise_bench.read_spectrum(CASES / "spectrum_single_pole.txt")
    assert len(frequency) == 61
    assert frequency[0] == pytest.approx(1e6) and frequency[-1] == pytest.approx(1e12)
    assert current[0] == pytest.approx(np.sqrt(2e-24))
    whole = noise_bench.band_rms(frequency, output, 1e6, 1e12)
    assert whole == pytest.approx(single_pole_rms(1e6, 1e12), rel=0.01)
    nyquist = noise_bench.band_rms(frequency, output, 1e6, noise_bench.NYQUIST_HZ)
    assert nyquist == pytest.approx(single_pole_rms(1e6, noise_bench.NYQUIST_HZ), rel=0.01)


@pytest.mark.parametrize("name", ["spectrum_short_line.txt", "spectrum_word.txt",
                                  "spectrum_backwards.txt", "no_such_spectrum.txt"])
def test_spectrum_broken_or_missing_fails(name):
    with pytest.raises(SpiceError):
        noise_bench.read_spectrum(CASES / name)


def test_band_outside_sweep_fails():
    frequency, output, _ = noise_bench.read_spectrum(CASES / "spectrum_single_pole.txt")
    with pytest.raises(MeasureError):
        noise_bench.band_rms(frequency, output, 1e5, 1e9)
    with pytest.raises(MeasureError):
        noise_bench.band_rms(frequency, output, 1e9, 1e13)


# ----------------------------------------------------------------------------
# Slew division
# ----------------------------------------------------------------------------


def test_timing_noise_is_voltage_over_slew():
    assert noise_bench.timing_noise_ps(5e-3, 0.1) == pytest.approx(0.05)
    for slew in (0.0, -0.1, np.nan):
        with pytest.raises(MeasureError):
            noise_bench.timing_noise_ps(5e-3, slew)
    with pytest.raises(MeasureError):
        noise_bench.timing_noise_ps(np.nan, 0.1)


def test_crossing_slew_and_first_crossing():
    time = np.arange(0.0, 40.0, 2.5)
    signal = np.clip((time - 10.0) * 0.07, 0.0, 0.7)
    edge, direction = noise_bench.first_crossing(time, signal, 0.35, 0.0, 40.0)
    assert edge == pytest.approx(15.0) and direction == 1
    assert noise_bench.crossing_slew(time, signal, edge) == pytest.approx(0.07)
    assert noise_bench.first_crossing(time, signal, 0.35, 0.0, 40.0, -1) is None
    with pytest.raises(MeasureError):
        noise_bench.crossing_slew(time, np.zeros_like(time), 15.0)


# ----------------------------------------------------------------------------
# Line paths and windows
# ----------------------------------------------------------------------------


def test_line_paths_shares():
    path, shares = noise_bench.line_paths(96)
    assert shares == {"a": 0.0, "b": 1.0}
    assert "xcoarse.tap4" not in path and path["cb"] == 1.0 and "ca" not in path
    assert [f"xcoarse.fwd{k}" in path for k in range(5)] == [True] * 4 + [False]

    path, shares = noise_bench.line_paths(113)
    assert shares["b"] == pytest.approx(15 / 32) and shares["a"] == pytest.approx(17 / 32)
    assert path["xcoarse.fwd2"] == pytest.approx(1.0)
    assert path["xcoarse.fwd4"] == pytest.approx(17 / 32)
    assert path["xcoarse.merge_b0"] == pytest.approx(15 / 32)


def test_period_windows_tile_the_period():
    falling = np.array([100.0, 400.0])
    rising = np.array([250.0, 560.0])
    first, second = noise_bench.period_windows(0.0, falling, rising, period_ps=312.5)
    assert first[1] == second[0]
    assert second[1] - first[0] == pytest.approx(312.5)
    with pytest.raises(MeasureError):
        noise_bench.period_windows(500.0, falling, rising)


# ----------------------------------------------------------------------------
# Kicks
# ----------------------------------------------------------------------------


def crossing(node, kind, pass_number, instant, direction=1, share=1.0):
    return Crossing(node, kind, pass_number, instant, direction, 0.07, share)


def ramp_columns(edges, period=312.5, count=4, step=0.25):
    """Columns with a rising edge at each period's input edge plus an offset.

    edges maps node to a list of offsets, one per period.
    """
    time = np.arange(0.0, period * count + 50.0, step)
    columns = {"time": time}
    for node, offsets in edges.items():
        signal = np.zeros_like(time)
        for index, offset in enumerate(offsets):
            start = index * period + offset
            rising = np.clip((time - start) / 10.0 + 0.5, 0.0, 1.0) * 0.7
            window = (time >= index * period - 20.0) & (time < (index + 1) * period - 20.0)
            signal[window] = rising[window]
        columns[node] = signal
    return columns


def test_kick_readings_pair_and_stand_alone():
    period = 312.5
    clock = np.arange(4) * period
    # period 1 is the reference, period 2 a pair, period 3 a pass-1 kick alone
    first = np.array([150.0, 150.0, 151.0, 150.2])
    second = np.array([160.0, 160.0, 160.8, 160.0])
    node_one = [40.0, 40.0, 41.0, 40.5]
    node_two = [200.0, 200.0, 201.5, 200.0]
    columns = ramp_columns({"pulse": node_one, "evt": node_two}, period=period)
    kicks = [Kick(2, crossing("pulse", "pulse", 1, 40.0), noise_bench.KICK_AC["pulse"]),
             Kick(2, crossing("evt", "evt", 2, 200.0), noise_bench.KICK_AC["evt"]),
             Kick(3, crossing("pulse", "select", 1, 40.0), noise_bench.KICK_AC["select"])]
    weights, linear, table = noise_bench.read_kicks(kicks, 1, columns, 0.35, clock, first,
                                                    second)
    assert not linear and len(table) == 3
    assert weights[("pulse", 1)].fall == pytest.approx(1.0, abs=0.01)
    assert weights[("pulse", 1)].rise == pytest.approx(1.0, abs=0.01)
    # pass 2 moved by 0.8 ps beyond pass 1's 1 ps, the node by 0.5 ps on its own
    assert weights[("evt", 2)].fall == 0.0
    assert weights[("evt", 2)].rise == pytest.approx(0.8 / 0.5, abs=0.01)
    # alone, the kick is read on both edges
    assert weights[("select", 1)].fall == pytest.approx(0.2 / 0.5, abs=0.01)
    assert weights[("select", 1)].rise == pytest.approx(0.2 / 0.5, abs=0.01)


def test_kick_below_floor_fails():
    with pytest.raises(MeasureError):
        noise_bench.kick_weight(0.1, 0.01, noise_bench.KICK_FLOOR_PS)
    with pytest.raises(MeasureError):
        noise_bench.kick_weight(0.1, np.nan, noise_bench.KICK_FLOOR_PS)
    assert noise_bench.kick_weight(0.9, 1.0, noise_bench.KICK_FLOOR_PS) == pytest.approx(0.9)


def test_kicked_node_missing_fails():
    with pytest.raises(MeasureError):
        noise_bench.kick_plan([crossing("pulse", "pulse", 1, 40.0)], 1)


def test_kick_node_that_never_crosses_fails():
    clock = np.arange(3) * 312.5
    columns = ramp_columns({"pulse": [40.0, 40.0, 41.0]}, count=3)
    columns["pulse"][:] = 0.0
    kicks = [Kick(2, crossing("pulse", "pulse", 1, 40.0), 150.0)]
    with pytest.raises(MeasureError):
        noise_bench.read_kicks(kicks, 1, columns, 0.35, clock, [150.0] * 3, [160.0] * 3)


def test_kick_source_delays_the_crossing():
    rising = Kick(2, crossing("xcoarse.fwd2", "forward", 1, 40.0, direction=1), 75.0)
    falling = Kick(2, crossing("xcoarse.fwd2", "forward", 1, 40.0, direction=-1), 75.0)
    line = noise_bench.kick_source(3, rising, 100.0)
    assert line.startswith("Bkick3 0 xcoarse.fwd2 I=-")
    assert noise_bench.kick_source(3, falling, 100.0).startswith("Bkick3 0 xcoarse.fwd2 I=2.99")
    assert "1.000000e-10" in line


# ----------------------------------------------------------------------------
# Sum over sources
# ----------------------------------------------------------------------------


def test_stage_jitter_and_sum():
    crossings = [crossing("xinbuf.ckb", "receiver", 1, 5.0),
                 crossing("xcoarse.fwd2", "forward", 1, 40.0),
                 crossing("xcoarse.fwd4", "forward", 2, 200.0, share=0.5),
                 crossing("evt", "evt", 2, 260.0)]
    noise = {("xinbuf.ckb", 1): 7e-3, ("xcoarse.fwd2", 1): 7e-3, ("xcoarse.fwd4", 2): 7e-3,
             ("evt", 2): 3.5e-3}
    weights = {("receiver", 1): Weight(1.0, 1.0, 10.0),
               ("forward", 1): Weight(1.0, 1.0, 10.0),
               ("evt", 2): Weight(0.0, 0.5, 1.0)}
    rows = noise_bench.stage_jitter(crossings, noise, weights)
    sigmas = [row[1] for row in rows]
    assert sigmas == pytest.approx([0.1, 0.1, 0.1, 0.05])
    assert [row[2] for row in rows] == pytest.approx([0.1, 0.1, 0.0, 0.0])
    assert [row[3] for row in rows] == pytest.approx([0.1, 0.1, 0.05, 0.025])
    fall, rise, sources = noise_bench.jitter_sum(rows)
    assert fall == pytest.approx(np.sqrt(0.02))
    assert rise == pytest.approx(np.sqrt(0.02 + 0.05 ** 2 + 0.025 ** 2))
    assert sources["inbuf"] == pytest.approx(0.1)
    assert sources["line"] == pytest.approx(np.sqrt(0.01 + 0.05 ** 2))
    assert sources["fine"] == pytest.approx(0.025)
    assert sources["pulsegen"] == 0.0
    assert sum(value ** 2 for value in sources.values()) == pytest.approx(rise ** 2)


def test_pass_two_kick_weighs_pass_one_crossing():
    weights = {("evt", 2): Weight(0.0, 0.9, 1.0)}
    assert noise_bench.kind_weight(weights, "evt", 1) == (0.9, 0.9)
    assert noise_bench.kind_weight(weights, "evt", 2) == (0.0, 0.9)
    stand_in = {("enter", 2): Weight(0.0, 1.1, 1.0)}
    assert noise_bench.kind_weight(stand_in, "tap", 2) == (0.0, 1.1)


def test_sum_without_noise_or_weight_fails():
    one = [crossing("evt", "evt", 2, 260.0)]
    with pytest.raises(MeasureError):
        noise_bench.stage_jitter(one, {}, {("evt", 2): Weight(0.0, 1.0, 1.0)})
    with pytest.raises(MeasureError):
        noise_bench.stage_jitter(one, {("evt", 2): 1e-3}, {})
    with pytest.raises(MeasureError):
        noise_bench.jitter_sum([])


def test_every_kind_has_a_source_and_a_weight():
    kicked = {kind for pair in noise_bench.KICK_PERIODS for kind in pair if kind}
    for kind in noise_bench.KINDS:
        noise_bench.source_of(kind)
        assert noise_bench.STAND_IN.get(kind, kind) in kicked, kind
        assert noise_bench.kind_of(noise_bench.KINDS[kind][0]) == kind


# ----------------------------------------------------------------------------
# Lock codes
# ----------------------------------------------------------------------------


def test_lock_codes_fill_the_period():
    from galdutylock.chain import Timing
    timing = Timing(launch_zero=98.0, launch_slope=0.5, relaunch_zero=98.0,
                    relaunch_slope=0.5, driver=27.0)
    fall, rise = noise_bench.lock_codes(timing)
    assert timing.relaunch(rise) == pytest.approx(156.25, abs=0.25)
    gap = 0.1 * 98.0
    assert timing.launch(fall) + timing.relaunch(rise) == pytest.approx(312.5 - gap, abs=0.25)
    slow = Timing(launch_zero=170.0, launch_slope=0.7, relaunch_zero=170.0,
                  relaunch_slope=0.7, driver=35.0)
    with pytest.raises(MeasureError):
        noise_bench.lock_codes(slow)


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------


def edge(time, at, rising):
    level = np.clip((time - at) / 10.0 + 0.5, 0.0, 1.0) * 0.7
    return level if rising else 0.7 - level


def crossing_columns():
    time = np.arange(0.0, 320.0, 1.0)
    columns = {"time": time}
    for group in noise_bench.KINDS.values():
        for node in group:
            columns[node] = np.zeros_like(time)
    columns["xinbuf.ckb"] = edge(time, 10.0, False)
    columns["pulse"] = np.minimum(edge(time, 20.0, True), edge(time, 40.0, False))
    columns["xcoarse.fwd2"] = edge(time, 50.0, False)
    columns["xcoarse.fwd10"] = edge(time, 60.0, True)
    columns["xoutflop.state"] = edge(time, 120.0, False) + edge(time, 250.0, True)
    return columns


def test_pass_crossings_keeps_leading_edges_on_the_path():
    columns = crossing_columns()
    found = noise_bench.pass_crossings(columns, 0.35, ((0.0, 150.0), (150.0, 300.0)), 0.0,
                                       (96, 96))
    seen = [(c.node, c.pass_number, c.direction) for c in found]
    assert seen == [("xinbuf.ckb", 1, -1), ("pulse", 1, 1), ("xcoarse.fwd2", 1, -1),
                    ("xoutflop.state", 1, -1), ("xoutflop.state", 2, 1)]
    assert [c.instant for c in found] == pytest.approx([10.0, 20.0, 50.0, 120.0, 250.0])
    assert found[1].slew == pytest.approx(0.07)


def test_pass_crossings_missing_node_fails():
    columns = crossing_columns()
    del columns["evt"]
    with pytest.raises(SpiceError):
        noise_bench.pass_crossings(columns, 0.35, ((0.0, 150.0), (150.0, 300.0)), 0.0,
                                   (96, 96))


def test_noise_labels():
    assert noise_bench.noise_label(crossing("ca", "end", 2, 1.0)) == "ca"
    assert noise_bench.noise_label(crossing("xcoarse.fwd2", "forward", 2, 1.0)) == "forward"
    assert noise_bench.noise_label(crossing("xoutflop.state", "state", 2, 1.0)) == ("state", 2)
