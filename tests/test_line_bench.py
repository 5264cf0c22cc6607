# ============================================================================
# test_line_bench.py          line bench measurement code and code encoder
# ============================================================================
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from benches import line_bench
from galdutylock import chain
from galdutylock.measure import MeasureError
from galdutylock.spice import SpiceError

ROOT = pathlib.Path(__file__).resolve().parent.parent
IVERILOG = shutil.which("iverilog")
VVP = shutil.which("vvp")

# ----------------------------------------------------------------------------
# Encoder against the RTL
# ----------------------------------------------------------------------------


def rtl_bits(tmp_path):
    """code -> (turn_a, turn_b, weight) strings from Icarus, msb first."""
    assert IVERILOG and VVP, "iverilog and vvp are needed to check the encoder"
    output = tmp_path / "code_bits.vvp"
    sources = [ROOT / "tests" / "logic" / "code_bits_tb.sv", ROOT / "rtl" / "dcc_code_encode.sv"]
    compiled = subprocess.run([IVERILOG, "-g2012", "-Wall", "-o", str(output)]
                              + [str(s) for s in sources], capture_output=True, text=True,
                              timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    result = subprocess.run([VVP, "-n", str(output)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    bits = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if words and words[0] == "code":
            bits[int(words[1])] = tuple(words[2:5])
    return bits


def python_bits(code):
    levels = chain.encode(code)
    turn_a = "".join(str(levels[f"ta{j}"]) for j in reversed(range(12)))
    turn_b = "".join(str(levels[f"tb{j}"]) for j in reversed(range(12)))
    weight = "".join(str(levels[f"w{i}"]) for i in reversed(range(32)))
    return turn_a, turn_b, weight


def test_encoder_matches_rtl(tmp_path):
    bits = rtl_bits(tmp_path)
    assert sorted(bits) == list(range(770))
    wrong = [code for code, expected in bits.items() if python_bits(code) != expected]
    assert not wrong, f"codes encoded differently from the RTL: {wrong[:10]}"


def test_encoder_unit_boundaries():
    assert python_bits(31) == ("000000000001", "000000000001", "0" + "1" * 31)
    assert python_bits(32) == ("000000000010", "000000000001", "1" * 32)
    assert python_bits(63) == ("000000000010", "000000000001", "1" + "0" * 31)
    assert python_bits(64) == ("000000000010", "000000000010", "0" * 32)
    assert python_bits(735) == python_bits(900)


@pytest.mark.parametrize("code", [-1, 1.5, "3", True])
def test_encoder_rejects_garbled_codes(code):
    with pytest.raises(ValueError):
        chain.encode(code)


# ----------------------------------------------------------------------------
# Edge reading
# ----------------------------------------------------------------------------


def test_pass_delays_known_answer():
    clock = [300.0, 700.0, 1200.0]
    falls = [427.5, 835.0, 1330.0]
    rises = [547.0, 970.5, 1460.0]
    first, second = chain.pass_delays(clock, falls, rises, 3)
    assert first == pytest.approx([127.5, 135.0, 130.0])
    assert second == pytest.approx([119.5, 135.5, 130.0])


@pytest.mark.parametrize("falls, rises", [
    ([427.5], [547.0]),                               # a period without edges
    ([427.5, 450.0, 835.0], [547.0, 970.5]),          # two falling edges
    ([427.5, 835.0], [410.0, 970.5]),                 # rising before falling
    ([427.5, 980.0], [547.0, 970.5]),                 # swapped in the second period
])
def test_pass_delays_bad_edges_raise(falls, rises):
    with pytest.raises(MeasureError):
        chain.pass_delays([300.0, 700.0], falls, rises, 2)


def test_pass_delays_wrong_count_raises():
    with pytest.raises(MeasureError):
        chain.pass_delays([300.0], [427.5], [547.0], 2)
    with pytest.raises(MeasureError):
        chain.pass_delays([700.0, 300.0], [427.5, 835.0], [547.0, 970.5], 2)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def test_fine_steps_known_answer():
    launch = 100.0 + 0.6 * np.arange(33)
    launch[10] += 0.3
    relaunch = 120.0 + 0.7 * np.arange(33)
    found = line_bench.fine_steps(launch, relaunch)
    assert len(found) == 64
    assert found.max() == pytest.approx(0.9)
    assert found.min() == pytest.approx(0.3)
    assert found[40] == pytest.approx(0.7)


def test_fine_steps_never_mix_paths():
    launch = 100.0 + 0.6 * np.arange(33)
    relaunch = 50.0 + 0.6 * np.arange(33)
    assert line_bench.fine_steps(launch, relaunch) == pytest.approx(0.6)


@pytest.mark.parametrize("launch, relaunch", [
    (np.arange(32.0), np.arange(33.0)),
    (np.arange(33.0), np.append(np.arange(32.0), np.nan)),
])
def test_fine_steps_garbled_raise(launch, relaunch):
    with pytest.raises(MeasureError):
        line_bench.fine_steps(launch, relaunch)


def test_boundary_delays_known_answer():
    unit = 16.0

    def launch_delay(code):
        return 120.0 + unit * code / 32

    def offset(code):
        return -8.0 + 5.0 * (code - 32) / (735 - 32)

    fine_launch = launch_delay(np.arange(33))
    fine_relaunch = launch_delay(np.arange(32, 65)) + offset(np.arange(32, 65))
    odd = [launch_delay(32 * k) for k in range(3, 23, 2)]
    even = [launch_delay(32 * k) + offset(32 * k) for k in range(4, 23, 2)]
    delays = line_bench.boundary_delays(fine_launch, fine_relaunch, odd, even,
                                        launch_delay(735), launch_delay(735) + offset(735))
    expected = [launch_delay(c) for c in list(range(0, 705, 32)) + [735]]
    assert delays == pytest.approx(expected)


def test_boundary_delays_wrong_count_raises():
    with pytest.raises(MeasureError):
        line_bench.boundary_delays(np.arange(33.0), np.arange(33.0), [1.0] * 9, [1.0] * 10,
                                   500.0, 498.0)


@pytest.mark.parametrize("old, new", [(100.0, 100.6), (100.6, 100.0)])
def test_write_excursion_both_orders(old, new):
    assert line_bench.write_excursion(100.3, old, new, 0.6) == 0.0
    assert line_bench.write_excursion(100.9, old, new, 0.6) == pytest.approx(0.5)
    assert line_bench.write_excursion(99.4, old, new, 0.6) == pytest.approx(1.0)


def test_write_excursion_across_an_equal_delay_boundary():
    assert line_bench.write_excursion(154.9, 154.84, 154.76, 0.56) == pytest.approx(0.06 / 0.56)


@pytest.mark.parametrize("step", [0.0, -0.5, float("nan")])
def test_write_excursion_without_step_raises(step):
    with pytest.raises(MeasureError):
        line_bench.write_excursion(100.0, 100.0, 100.6, step)


@pytest.mark.parametrize("order", [1, -1])
def test_write_disturbance_takes_the_worst(order):
    delays = [100.0, 100.2, 101.5, 100.6, 100.3, 99.9, 100.1, 100.6][::order]
    assert line_bench.write_disturbance(delays, 100.0, 100.6, 0.6) == pytest.approx(1.5)


def test_write_disturbance_needs_eight_instants():
    with pytest.raises(MeasureError):
        line_bench.write_disturbance([100.0] * 7, 100.0, 100.6, 0.6)


# ----------------------------------------------------------------------------
# Unit boundaries from the pass at the greatest code
# ----------------------------------------------------------------------------
# Known line: the turn node of unit k is crossed at 10 + 8k ps, each merge
# stage takes 7 ps, chain A is entered 5 ps after tap 22 and chain B 5 ps
# after forward node 23, and cb lies two stages below merge_b1. A pass turned
# at unit k is then 15 ps a unit longer than one turned at unit k - 2.

FORWARD, RETURN = 8.0, 7.0


def known_arrivals():
    units = np.arange(chain.UNITS)
    turn = 10.0 + FORWARD * units
    top_a, top_b = turn[22] + 5.0, turn[23] + 5.0
    merge = np.where(units % 2 == 0, top_a + RETURN * (22 - units), top_b + RETURN * (23 - units))
    ends = [top_a + RETURN * 22, top_b + RETURN * 24]
    return turn, merge, ends


def test_turn_back_known_answer():
    turn, merge, ends = known_arrivals()
    found = line_bench.turn_back(turn, merge, ends)
    units = np.arange(chain.UNITS)
    expected = np.where(units % 2 == 0, 10.0 + (FORWARD + RETURN) * units,
                        10.0 + FORWARD * units + RETURN * (units + 1))
    assert found == pytest.approx(expected)
    assert found[7] - found[5] == pytest.approx(2 * (FORWARD + RETURN))


def test_boundary_passes_known_answer():
    turn, merge, ends = known_arrivals()
    launch_turn = line_bench.turn_back(turn, merge, ends)
    relaunch_turn = launch_turn + 3.0
    launch, relaunch = line_bench.boundary_passes(120.0, 150.0, launch_turn, relaunch_turn)
    assert launch == pytest.approx([120.0 + 15.0 * (k - 1) for k in range(3, 23, 2)])
    assert relaunch == pytest.approx([150.0 + 15.0 * (k - 2) for k in range(4, 23, 2)])


def test_boundaries_of_a_straight_line():
    # 15 ps a unit on the launch path, relaunch 4 ps longer everywhere
    def launch_delay(code):
        return 100.0 + 15.0 * np.asarray(code) / 32

    turn, merge, ends = known_arrivals()
    turns = line_bench.turn_back(turn, merge, ends)
    fine_launch = launch_delay(np.arange(33))
    fine_relaunch = launch_delay(np.arange(32, 65)) + 4.0
    launch, relaunch = line_bench.boundary_passes(fine_launch[32], fine_relaunch[32], turns,
                                                  turns + 1.0)
    delays = line_bench.boundary_delays(fine_launch, fine_relaunch, launch, relaunch,
                                        launch_delay(735), launch_delay(735) + 4.0)
    assert np.diff(delays[:-1]) == pytest.approx(15.0)


@pytest.mark.parametrize("damage", ["short", "nan", "turn order", "merge order", "end early"])
def test_turn_back_garbled_raises(damage):
    turn, merge, ends = known_arrivals()
    if damage == "short":
        turn, merge = turn[:-1], merge[:-1]
    elif damage == "nan":
        merge[4] = np.nan
    elif damage == "turn order":
        turn[6], turn[8] = turn[8], turn[6]
    elif damage == "merge order":
        merge[3], merge[5] = merge[5], merge[3]
    else:
        ends = [ends[0], merge[1] - 1.0]
    with pytest.raises(MeasureError):
        line_bench.turn_back(turn, merge, ends)


def test_boundary_passes_wrong_count_raises():
    with pytest.raises(MeasureError):
        line_bench.boundary_passes(120.0, 150.0, np.arange(23.0), np.arange(24.0))


@pytest.mark.parametrize("polarity", [1, -1])
def test_leading_edge_either_polarity(polarity):
    time = np.arange(0.0, 400.0, 0.5)
    pulse = (time > 100.0) & (time < 150.0) | (time > 250.2) & (time < 300.0)
    signal = np.where(pulse, 0.7, 0.0) if polarity > 0 else np.where(pulse, 0.0, 0.7)
    assert line_bench.leading_edge(time, signal, 0.35, 20.0, 240.0) == \
        pytest.approx(100.25, abs=0.01)
    assert line_bench.leading_edge(time, signal, 0.35, 200.0, 390.0) == \
        pytest.approx(250.25, abs=0.3)


def test_leading_edge_reads_the_idle_level_before_the_pass():
    # the second window opens while the first pulse is still high there
    time = np.arange(0.0, 400.0, 0.5)
    signal = np.where((time > 100.0) & (time < 210.0) | (time > 250.2) & (time < 300.0),
                      0.7, 0.0)
    assert line_bench.leading_edge(time, signal, 0.35, 200.0, 390.0, idle=20.0) == \
        pytest.approx(250.25, abs=0.3)
    assert line_bench.leading_edge(time, signal, 0.35, 200.0, 390.0) == \
        pytest.approx(209.75, abs=0.3)


def test_leading_edge_missing_raises():
    time = np.arange(0.0, 400.0, 0.5)
    with pytest.raises(MeasureError):
        line_bench.leading_edge(time, 0.0 * time, 0.35, 20.0, 240.0)
    with pytest.raises(MeasureError):
        line_bench.leading_edge(time, 0.0 * time, 0.35, -5.0, 240.0)


def test_unit_probes_name_every_unit():
    probes = line_bench.unit_probes()
    assert len(probes) == len(set(probes)) == 2 * chain.UNITS + 1
    assert {"xcoarse.tap22", "xcoarse.merge_a22", "xcoarse.fwd23", "xcoarse.merge_b23",
            "xcoarse.merge_b1", "ca", "cb"} <= set(probes)
    assert not any(p.startswith("xcoarse.fwd") and int(p[11:]) % 2 == 0 for p in probes)


# ----------------------------------------------------------------------------
# Layout and deck
# ----------------------------------------------------------------------------

TIMING = chain.Timing(launch_zero=127.6, launch_slope=0.478, relaunch_zero=119.9,
                      relaunch_slope=0.485, driver=15.0)


def test_layout_holds_every_case_in_order():
    periods = line_bench.fine_periods() + line_bench.write_periods()
    stimulus = chain.layout(periods, TIMING)
    stimulus.check()
    assert len(stimulus.rising) == len(periods)
    assert min(instant for instant, _ in stimulus.writes) > 100.0
    gaps = np.diff(stimulus.rising)
    needed = [TIMING.launch(p.fall) + TIMING.relaunch(p.rise) for p in periods[:-1]]
    assert np.all(gaps > np.array(needed))


def test_layout_refuses_a_turn_ahead_of_a_pulse():
    with pytest.raises(SpiceError):
        chain.layout([chain.Period(0, 363)], TIMING)


def test_layout_refuses_a_steady_period_that_changes_codes():
    with pytest.raises(SpiceError):
        chain.layout([chain.Period(0, 0), chain.Period(33, 33, duty=0.2)], TIMING)


def test_deck_sets_every_bridge_timing():
    stimulus = chain.layout([chain.Period(0, 33)], TIMING)
    core = chain.read_core()
    text, vectors = chain.deck(chain_corner(), stimulus, ["clk_in", "q_rep"], "test", core=core)
    model = [line for line in text.splitlines() if "dac_bridge" in line or "t_rise" in line]
    assert any("t_rise=10.0e-12" in line and "t_fall=10.0e-12" in line for line in model)
    assert "input_load" in " ".join(model)
    rows = [line.split() for line in vectors.splitlines() if not line.startswith("*")]
    assert all(len(row) == len(core.inputs) + 1 for row in rows)
    assert max(len(line) for line in vectors.splitlines()) < 1000


def test_vector_file_refuses_early_or_unknown_writes():
    core = chain.read_core()
    for writes in ([(120.0, {"rst": 0})], [(200.0, {"clk_in": 1})], [(5000.0, {"rst": 0})]):
        stimulus = chain.Stimulus([320.0], [400.0], 1000.0, writes)
        with pytest.raises(SpiceError):
            chain.vector_file(core, stimulus)


def test_layout_short_high_time():
    stimulus = chain.layout([chain.Period(0, 33), chain.Period(1, 34)], TIMING, high=57.0)
    assert np.diff([stimulus.rising, stimulus.falling], axis=0) == pytest.approx(57.0)


def chain_corner():
    from galdutylock.spice import Corner
    return Corner(name="tt", vdd=0.7, temp=25.0, kr=1.0, kc=1.0, cwire=0.15e-15,
                  header=pathlib.Path("header.spice"), netlist=pathlib.Path("cells.spice"),
                  folder=pathlib.Path("."))
