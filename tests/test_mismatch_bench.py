# ============================================================================
# test_mismatch_bench.py      mismatch draw, flattening and calibration
# ============================================================================
import numpy as np
import pytest

from benches import mismatch_bench
from benches.mismatch_bench import BracketError
from galdutylock import chain, netlist
from galdutylock.measure import MeasureError
from galdutylock.spice import Corner, SpiceError


def chain_corner(folder):
    return Corner("tt", 0.7, 25.0, 1.0, 1.0, 1.5e-16, folder / "header.spice",
                  folder / "cells.spice", folder)


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------

NAMES = [f"N.x{i}.nn" for i in range(20000)]


def test_draw_repeats_for_a_seed():
    first = mismatch_bench.draw(7, NAMES[:50])
    second = mismatch_bench.draw(7, NAMES[:50])
    assert first == second
    expected = np.random.default_rng(7).normal(0.0, 0.015, 50)
    assert [first[n] for n in NAMES[:50]] == pytest.approx(list(expected), abs=0)


def test_draw_differs_between_seeds():
    first = mismatch_bench.draw(1, NAMES[:50])
    second = mismatch_bench.draw(2, NAMES[:50])
    assert all(first[n] != second[n] for n in NAMES[:50])


def test_draw_sigma_is_15_mv():
    values = np.array(list(mismatch_bench.draw(3, NAMES).values()))
    assert np.std(values) == pytest.approx(0.015, rel=0.03)
    assert abs(np.mean(values)) < 0.0005


def test_draw_gives_each_transistor_its_own_value():
    offsets = mismatch_bench.draw(4, NAMES[:500])
    assert len(offsets) == 500
    assert len(set(offsets.values())) == 500


def test_draw_refuses_a_repeated_name():
    with pytest.raises(SpiceError):
        mismatch_bench.draw(1, ["N.x1.nn", "N.x1.nn"])


def test_seeds_are_twenty_distinct_numbers():
    assert len(set(mismatch_bench.SEEDS)) == 20
    assert all(isinstance(seed, int) for seed in mismatch_bench.SEEDS)


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------

NETLIST = """\
* two-level test netlist
.subckt cell_inv a y vdd vss nf=1 pf=2
Nn y a vss vss nmos_slvt nfin={nf} l=20n
Np y a vdd vdd pmos_slvt nfin={pf} l=20n
.ends cell_inv

.subckt cell_buffer in out vdd vss length=20n
X1 in mid vdd vss cell_inv nf=3
X2 mid out vdd vss cell_inv pf=4
Nk out in vss vss nmos_slvt nfin=1 l={length}
Cw_mid mid vss {cwire*kc}
Rs out
+ far {100*kr}
.ends cell_buffer

.subckt other a y vdd vss
Nn y a vss vss nmos_lvt nfin=1 l=20n
.ends other
"""

BODY = ["Xbuf clk_in clk_out supply ground cell_buffer length=46n",
        "Xkeep clk_out spare supply ground other",
        "Cw_top clk_out ground {cwire*kc}"]

FLAT = ["N.xbuf.x1.nn xbuf.mid clk_in ground ground nmos_slvt nfin=3 l=20n",
        "N.xbuf.x1.np xbuf.mid clk_in supply supply pmos_slvt nfin=2 l=20n",
        "N.xbuf.x2.nn clk_out xbuf.mid ground ground nmos_slvt nfin=1 l=20n",
        "N.xbuf.x2.np clk_out xbuf.mid supply supply pmos_slvt nfin=4 l=20n",
        "N.xbuf.nk clk_out clk_in ground ground nmos_slvt nfin=1 l=4.6e-08",
        "C.xbuf.cw_mid xbuf.mid ground {cwire*kc}",
        "R.xbuf.rs clk_out xbuf.far {100*kr}",
        "Xkeep clk_out spare supply ground other",
        "Cw_top clk_out ground {cwire*kc}"]


def test_flatten_two_levels():
    cells = mismatch_bench.read_subcircuits(NETLIST)
    lines, transistors = mismatch_bench.flatten(BODY, cells, ["cell_buffer"])
    assert lines == FLAT
    assert transistors == ["N.xbuf.x1.nn", "N.xbuf.x1.np", "N.xbuf.x2.nn", "N.xbuf.x2.np",
                           "N.xbuf.nk"]


def test_flatten_keeps_unlisted_blocks_whole():
    cells = mismatch_bench.read_subcircuits(NETLIST)
    lines, transistors = mismatch_bench.flatten(BODY, cells, ["cell_buffer"])
    assert "N.xkeep.nn" not in transistors
    assert BODY[1] in lines


def test_offsets_land_on_their_own_lines():
    cells = mismatch_bench.read_subcircuits(NETLIST)
    lines, transistors = mismatch_bench.flatten(BODY, cells, ["cell_buffer"])
    offsets = dict(zip(transistors, [0.001, -0.002, 0.003, -0.004, 0.005]))
    placed = mismatch_bench.with_offsets(lines, offsets)
    assert placed[0] == FLAT[0] + " delvtrand=1.000000e-03"
    assert placed[3] == FLAT[3] + " delvtrand=-4.000000e-03"
    assert placed[4] == FLAT[4] + " delvtrand=5.000000e-03"
    assert placed[5:] == FLAT[5:]


def test_offsets_for_a_missing_device_fail():
    with pytest.raises(SpiceError):
        mismatch_bench.with_offsets(FLAT, {"N.xbuf.x9.nn": 0.001})


def test_flatten_refuses_what_it_can_not_map():
    cells = mismatch_bench.read_subcircuits(NETLIST + ".subckt bad a\nVs a 0 1\n.ends bad\n")
    with pytest.raises(SpiceError):
        mismatch_bench.flatten(["Xb n1 bad"], cells, ["bad"])
    with pytest.raises(SpiceError):
        mismatch_bench.flatten(["Xb n1 n2 supply cell_inv"], cells, ["cell_inv"])
    with pytest.raises(SpiceError):
        mismatch_bench.flatten(["Xb n1 n2 supply ground cell_inv wide=3"], cells, ["cell_inv"])
    with pytest.raises(SpiceError):
        mismatch_bench.flatten(BODY, cells, ["cell_buffer", "missing_block"])


def test_garbled_netlists_fail():
    with pytest.raises(SpiceError):
        mismatch_bench.read_subcircuits(".subckt open a\nNn a a 0 0 nmos_slvt\n")
    with pytest.raises(SpiceError):
        mismatch_bench.read_subcircuits(".subckt a x\n.subckt b y\n.ends b\n.ends a\n")
    with pytest.raises(SpiceError):
        mismatch_bench.read_subcircuits(".subckt a x\nNn x x 0 0 nmos_slvt nfin={nf\n.ends\n")


def test_flatten_the_core_blocks():
    """The project's blocks, read from their schematics as signoff joins them,
    flatten to every transistor of the listed blocks, as the hierarchical
    count has them."""
    paths = [chain.ROOT / "spice" / f"{cell}.sp" for cell in netlist.BLOCKS]
    cells = mismatch_bench.read_subcircuits("\n".join(p.read_text() for p in paths))
    lines, transistors = mismatch_bench.flatten(chain.read_core().body, cells)
    counted = netlist.subcircuits(paths)
    expected = sum(netlist.transistors(counted, block) for block in mismatch_bench.BLOCKS)
    assert expected > 1000
    assert len(transistors) == len(set(transistors)) == expected
    assert "N.xinbuf.xrc1.nn" in transistors and "N.xoutflop.xrep.xd3.np" in transistors
    assert not any(name.startswith(("N.xbbpd", "N.xdiv4")) for name in transistors)
    assert sum(line.startswith("X") for line in lines) == 2


# ----------------------------------------------------------------------------
# Calibration
# ----------------------------------------------------------------------------
# Known line: pass 1 is 100 + 0.5 code and pass 2 is 101.5 + 0.5 code, so two
# passes fill 312.5 ps at code 111 exactly, and at 111.4 for 312.9 ps.


def passes(codes):
    codes = np.asarray(codes, dtype=float)
    return 100.0 + 0.5 * codes, 101.5 + 0.5 * codes


def test_crossing_on_a_known_line():
    launch, relaunch = passes([103, 119])
    assert mismatch_bench.crossing([103, 119], launch, relaunch) == pytest.approx(111.0)
    assert mismatch_bench.crossing([103, 119], launch, relaunch, 312.9) == pytest.approx(111.4)


def test_crossing_in_both_orders():
    launch, relaunch = passes([119, 103])
    assert mismatch_bench.crossing([119, 103], launch, relaunch, 312.9) == pytest.approx(111.4)


def test_crossing_outside_the_bracket_fails():
    launch, relaunch = passes([90, 106])
    with pytest.raises(BracketError) as codes_low:
        mismatch_bench.crossing([90, 106], launch, relaunch)
    assert codes_low.value.side == +1
    launch, relaunch = passes([120, 136])
    with pytest.raises(BracketError) as codes_high:
        mismatch_bench.crossing([136, 120], launch[::-1], relaunch[::-1])
    assert codes_high.value.side == -1


def test_calibrated_code_and_duty():
    launch, relaunch = passes([103, 119])
    code, duty, at = mismatch_bench.calibrated([103, 119], launch, relaunch, 312.9)
    assert at == pytest.approx(111.4)
    assert code == 111
    assert duty == pytest.approx(100.0 * 155.5 / 312.9)


def test_duty_reads_pass_one_not_pass_two():
    # pass 1 shorter than pass 2 by 3.4 ps gives a duty under 50 %
    codes = [103, 119]
    launch = np.array([150.0, 158.0])
    relaunch = launch + 3.4
    code, duty, _ = mismatch_bench.calibrated(codes, launch, relaunch, 312.5)
    assert code == 112
    assert duty == pytest.approx(100.0 * 154.5 / 312.5)
    assert duty < 50.0


def test_garbled_passes_fail():
    launch, relaunch = passes([103, 119])
    bad = [([103], launch[:1], relaunch[:1]),
           ([103, 119], launch, relaunch[:1]),
           ([103, 103], launch, relaunch),
           ([103.5, 119], launch, relaunch),
           ([103, 119], np.array([np.nan, 160.0]), relaunch),
           ([103, 119], launch[::-1], relaunch[::-1]),
           ([103, 119], np.array([-1.0, 160.0]), relaunch)]
    for codes, first, second in bad:
        with pytest.raises(MeasureError):
            mismatch_bench.calibrated(codes, first, second)


# ----------------------------------------------------------------------------
# Settled state
# ----------------------------------------------------------------------------


def raw_file(path, names, types, rows):
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{i}\t{name}\t{kind}" for i, (name, kind) in enumerate(zip(names, types))]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + data)


def test_state_at_an_instant(tmp_path):
    path = tmp_path / "state.raw"
    raw_file(path, ["time", "v(xinbuf.ckb)", "v(n.xinbuf.xrc1.nn#di)", "i(vcore)", "q_rep"],
             ["time", "voltage", "voltage", "current", "voltage"],
             [[0.0, 0.0, 0.1, 1e-3, 0.7], [10e-12, 0.7, 0.2, 2e-3, 0.5]])
    state = chain.node_voltages(*chain.read_raw(path), 2.5)
    assert state == pytest.approx({"xinbuf.ckb": 0.175, "q_rep": 0.65})
    text = chain.initial_conditions(state)
    assert text == ".ic v(q_rep)=6.500000e-01 v(xinbuf.ckb)=1.750000e-01"


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "state.raw"
    raw_file(path, ["time", "v(a)"], ["time", "voltage"], [[0.0, 0.0], [1e-12, 0.7]])
    path.write_bytes(path.read_bytes()[:-4])
    with pytest.raises(SpiceError):
        chain.read_raw(path)
    path.write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(SpiceError):
        chain.read_raw(path)
    with pytest.raises(SpiceError):
        chain.read_raw(tmp_path / "missing.raw")
    raw_file(path, ["time", "v(a)"], ["time", "voltage"], [[0.0, 0.0], [1e-12, 0.7]])
    with pytest.raises(SpiceError):
        chain.node_voltages(*chain.read_raw(path), 5.0)


# ----------------------------------------------------------------------------
# Run layout
# ----------------------------------------------------------------------------

TIMING = chain.Timing(launch_zero=96.0, launch_slope=0.49, relaunch_zero=97.0,
                      relaunch_slope=0.5, driver=27.0)


def test_settled_layout_starts_at_once_with_input_low_at_pass_end():
    periods = [chain.Period(106, 106), chain.Period(122, 122)]
    stimulus = chain.layout(periods, TIMING, high=62.5, settled=True)
    first = stimulus.writes[0]
    assert first[0] == 0.0
    assert first[1]["launch_en"] == 1 and first[1]["rst"] == 0
    assert first[1] == {**chain.code_inputs(106, 106), "rst": 0, "launch_en": 1}
    assert stimulus.rising[0] == pytest.approx(chain.SETTLE * 96.0)
    for rise, fall, code in zip(stimulus.rising, stimulus.falling, (106, 122)):
        assert fall - rise == pytest.approx(62.5)
        assert fall + chain.EDGE_PS < rise + TIMING.driver + TIMING.launch(code)
    chain.vector_file(chain.read_core(), stimulus)


def test_state_instant_follows_the_last_pass():
    time = np.arange(0.0, 400.0, 0.5)
    q_rep = np.where((time > 150.0) & (time < 300.0), 0.0, 0.7)
    waves = chain.Waves({"time": time, "q_rep": q_rep}, 0.35)
    instant = chain.state_instant(waves, TIMING)
    assert instant == pytest.approx(300.0 + chain.TAIL * 96.0, abs=0.5)
    cut = time < 303.0
    with pytest.raises(MeasureError):
        chain.state_instant(chain.Waves({"time": time[cut], "q_rep": q_rep[cut]}, 0.35), TIMING)
    with pytest.raises(MeasureError):
        chain.state_instant(chain.Waves({"time": time, "q_rep": 0.0 * time}, 0.35), TIMING)


def test_settled_waves_keep_early_edges():
    time = np.arange(0.0, 200.0, 0.5)
    clock = np.where((time > 40.0) & (time < 90.0), 0.7, 0.0)
    columns = {"time": time, "clk_in": clock}
    assert len(chain.Waves(columns, 0.35).edges("clk_in", 1)) == 0
    assert chain.SettledWaves(columns, 0.35).edges("clk_in", 1) == \
        pytest.approx([40.25], abs=0.3)


def test_timing_from_a_shorter_long_code():
    stimulus = chain.ends_stimulus(256, 400.0)
    assert stimulus.writes[-2] == (chain.ENDS_FIRST_EDGE_PS - 40.0, chain.code_inputs(256, 256))
    assert stimulus.rising[1] - stimulus.rising[0] == pytest.approx(860.0)
    launch, relaunch = np.array([226.0, 98.0]), np.array([230.0, 97.0])
    clock = np.array(stimulus.rising) + 27.0
    time = np.arange(0.0, stimulus.stop_ps, 0.25)
    clk_in = np.zeros_like(time)
    q_rep = np.full_like(time, 0.7)
    for start, first, second in zip(clock, launch, relaunch):
        clk_in[(time > start) & (time < start + 60.0)] = 0.7
        q_rep[(time > start + first) & (time < start + first + second)] = 0.0
    waves = chain.Waves({"time": time, "clk_in": clk_in, "q_rep": q_rep}, 0.35)
    timing, _, _ = chain.ends_timing(stimulus, waves, 256)
    assert timing.launch_slope == pytest.approx(128.0 / 256, abs=0.01)
    assert timing.relaunch_slope == pytest.approx(133.0 / 256, abs=0.01)
    assert timing.driver == pytest.approx(27.0, abs=0.3)


# ----------------------------------------------------------------------------
# One-period calibration of a sample
# ----------------------------------------------------------------------------

SLOPES = mismatch_bench.Slopes(launch=0.5, total=1.0)


def test_nominal_slopes_known_answer():
    launch, relaunch = passes([99, 123])
    found = mismatch_bench.nominal_slopes([123, 99], launch[::-1], relaunch[::-1])
    assert found.launch == pytest.approx(0.5)
    assert found.total == pytest.approx(1.0)


@pytest.mark.parametrize("code", [107, 115])
def test_calibrated_at_either_side(code):
    launch, relaunch = passes([code])
    found, duty, at = mismatch_bench.calibrated_at(code, launch[0], relaunch[0], SLOPES)
    assert at == pytest.approx(111.0)
    assert found == 111
    assert duty == pytest.approx(100.0 * 155.5 / 312.5)


def test_calibrated_at_agrees_with_the_bracket():
    launch, relaunch = passes([103, 119])
    bracket = mismatch_bench.calibrated([103, 119], launch, relaunch, 312.9)
    launch, relaunch = passes([110])
    single = mismatch_bench.calibrated_at(110, launch[0], relaunch[0], SLOPES, 312.9)
    assert single == pytest.approx(bracket)


def test_calibrated_at_catches_a_halved_slope():
    launch, relaunch = passes([107])
    _, _, at = mismatch_bench.calibrated_at(107, launch[0], relaunch[0],
                                            mismatch_bench.Slopes(0.25, 0.5))
    assert at == pytest.approx(115.0)


def test_calibrated_at_reads_pass_one():
    # pass 1 shorter than pass 2 by 3.4 ps gives a duty under 50 %
    found, duty, _ = mismatch_bench.calibrated_at(112, 154.55, 157.95, SLOPES)
    assert found == 112
    assert duty == pytest.approx(100.0 * 154.55 / 312.5)
    _, swapped, _ = mismatch_bench.calibrated_at(112, 157.95, 154.55, SLOPES)
    assert swapped > 50.0 > duty


@pytest.mark.parametrize("code, launch, relaunch", [
    (110.5, 155.0, 156.0), (-1, 155.0, 156.0), (True, 155.0, 156.0),
    (110, float("nan"), 156.0), (110, 155.0, 0.0)])
def test_calibrated_at_garbled_fails(code, launch, relaunch):
    with pytest.raises(MeasureError):
        mismatch_bench.calibrated_at(code, launch, relaunch, SLOPES)


@pytest.mark.parametrize("launch, total", [(0.5, 0.5), (0.0, 1.0), (float("nan"), 1.0),
                                           (0.5, float("inf"))])
def test_slopes_garbled_fail(launch, total):
    with pytest.raises(MeasureError):
        mismatch_bench.Slopes(launch, total)


def sample_runs(monkeypatch, crossings):
    """read_at_code stand-in on the known line shifted so that each run's
    crossing lies where crossings says; returns the codes timed."""
    timed = []
    queue = iter(crossings)

    def run(corner, timing, core, name, code, conditions, commands=()):
        timed.append(code)
        shift = next(queue) - 111.0
        launch, relaunch = passes([code - shift])
        return float(launch[0]), float(relaunch[0]), None, 400.0

    monkeypatch.setattr(mismatch_bench, "read_at_code", run)
    return timed


def test_sample_within_reach_runs_once(monkeypatch):
    timed = sample_runs(monkeypatch, [113.2])
    sample, simulated = mismatch_bench.calibrate_sample(None, TIMING, None, 7, 111, SLOPES, "")
    assert timed == [111]
    assert (sample.code, sample.runs, simulated) == (113, 1, 400.0)
    assert sample.crossing == pytest.approx(113.2)


def test_sample_far_off_is_timed_again_at_its_code(monkeypatch):
    timed = sample_runs(monkeypatch, [121.4, 121.4])
    sample, simulated = mismatch_bench.calibrate_sample(None, TIMING, None, 7, 111, SLOPES, "")
    assert timed == [111, 121]
    assert (sample.code, sample.runs, simulated) == (121, 2, 800.0)


def test_sample_never_within_reach_fails(monkeypatch):
    timed = sample_runs(monkeypatch, [130.0, 150.0, 170.0])
    with pytest.raises(MeasureError):
        mismatch_bench.calibrate_sample(None, TIMING, None, 7, 111, SLOPES, "")
    assert len(timed) == mismatch_bench.RERUNS + 1


@pytest.mark.parametrize("name, step", [("tt", 2.5), ("ss", 2.5), ("ff", 1.25)])
def test_runs_take_the_corner_step_alone(tmp_path, monkeypatch, name, step):
    corner = Corner(name, 0.7, 25.0, 1.0, 1.0, 1.5e-16, tmp_path / "header.spice",
                    tmp_path / "cells.spice", tmp_path)
    asked = []

    def simulate(corner, stimulus, probes, name, extra="", core=None, commands=(), steps=()):
        asked.append(tuple(steps))
        raise SpiceError("stop here")

    monkeypatch.setattr(chain, "simulate", simulate)
    with pytest.raises(SpiceError):
        mismatch_bench.read_at_code(corner, TIMING, None, "seed_1", 111, "")
    assert asked == [(step,)]


def test_read_at_code_skips_the_lead_period(tmp_path, monkeypatch):
    # the lead period's pass 2 runs 6 ps slow, as after a settled start at ss
    corner = chain_corner(tmp_path)
    passes = [(150.0, 158.0), (150.5, 152.0)]

    def simulate(corner, stimulus, probes, name, extra="", core=None, commands=(), steps=()):
        time = np.arange(0.0, stimulus.stop_ps, 0.25)
        clock = np.zeros_like(time)
        q_rep = np.full_like(time, 0.7)
        for rise, fall, (first, second) in zip(stimulus.rising, stimulus.falling, passes):
            clock[(time > rise) & (time < fall)] = 0.7
            q_rep[(time > rise + first) & (time < rise + first + second)] = 0.0
        return chain.Waves({"time": time, "clk_in": clock, "q_rep": q_rep}, 0.35), ""

    monkeypatch.setattr(chain, "simulate", simulate)
    launch, relaunch, _, _ = mismatch_bench.read_at_code(corner, TIMING, None, "seed_1", 111, "")
    assert launch == pytest.approx(150.5, abs=0.3)
    assert relaunch == pytest.approx(152.0, abs=0.3)


def test_nominal_skips_the_lead_period(tmp_path, monkeypatch):
    corner = chain_corner(tmp_path)
    low, high = 111 - mismatch_bench.NOMINAL_HALF_SPAN, 111 + mismatch_bench.NOMINAL_HALF_SPAN
    launch, relaunch = passes([low, low, high])
    relaunch[0] += 6.0

    def simulate(corner, stimulus, probes, name, extra="", core=None, commands=(), steps=()):
        time = np.arange(0.0, stimulus.stop_ps, 0.25)
        clock = np.zeros_like(time)
        q_rep = np.full_like(time, 0.7)
        for rise, fall, first, second in zip(stimulus.rising, stimulus.falling, launch, relaunch):
            clock[(time > rise) & (time < fall)] = 0.7
            q_rep[(time > rise + first) & (time < rise + first + second)] = 0.0
        return chain.Waves({"time": time, "clk_in": clock, "q_rep": q_rep}, 0.35), ""

    monkeypatch.setattr(chain, "simulate", simulate)
    sample, slopes, _, _, _ = mismatch_bench.calibrate_nominal(corner, TIMING, None, 111, "")
    assert sample.crossing == pytest.approx(111.0, abs=0.05)
    assert slopes.launch == pytest.approx(0.5, abs=0.01)
    assert slopes.total == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("centre, codes", [(111, (99, 123)), (10, (0, 24)), (0, (0, 24)),
                                           (730, (711, 735))])
def test_nominal_bracket_stays_on_the_line(centre, codes):
    assert mismatch_bench.nominal_bracket(centre) == codes


def test_nominal_bracket_off_the_line_fails():
    with pytest.raises(MeasureError):
        mismatch_bench.nominal_bracket(-3)
