# ============================================================================
# test_measure.py             known-answer tests of the clock measurements
# ============================================================================
import numpy as np
import pytest

from benches import loop_figures
from galdutylock import measure

VDD = 0.7
STEP = 0.1e-12


def clock(time, period, high, delay=0.0, edge=10e-12, jitter=None):
    """Trapezoid clock with 10-90 % edges of `edge`, optional per-period shifts."""
    wave = np.zeros_like(time)
    ramp = edge / 0.8
    count = int(time[-1] / period) + 2
    for n in range(-1, count):
        shift = 0.0 if jitter is None else jitter[n % len(jitter)]
        rise = n * period + delay + shift
        fall = rise + high
        up = np.clip((time - rise) / ramp + 0.5, 0, 1)
        down = np.clip((time - fall) / ramp + 0.5, 0, 1)
        wave += VDD * (up - down)
    return np.clip(wave, 0, VDD)


@pytest.fixture
def time():
    return np.arange(0, 12e-9, STEP)


def test_crossings_rising_and_falling(time):
    wave = clock(time, 312.5e-12, 62.5e-12, delay=20e-12)
    rising = measure.crossings(time, wave, VDD / 2, +1)
    falling = measure.crossings(time, wave, VDD / 2, -1)
    assert rising[0] == pytest.approx(20e-12, abs=0.05e-12)
    assert falling[0] == pytest.approx(82.5e-12, abs=0.05e-12)


@pytest.mark.parametrize("high_fraction", [0.2, 0.5, 0.8])
def test_duty(time, high_fraction):
    period = 312.5e-12
    wave = clock(time, period, high_fraction * period)
    rising = measure.crossings(time, wave, VDD / 2, +1)
    falling = measure.crossings(time, wave, VDD / 2, -1)
    duty = measure.duty_pct(rising, falling, 1e-9, 11e-9)
    assert duty == pytest.approx(100 * high_fraction, abs=0.02)


def test_duty_is_not_the_low_time(time):
    period = 312.5e-12
    wave = clock(time, period, 0.3 * period)
    rising = measure.crossings(time, wave, VDD / 2, +1)
    falling = measure.crossings(time, wave, VDD / 2, -1)
    assert measure.duty_pct(rising, falling, 1e-9, 11e-9) < 31


@pytest.mark.parametrize("offset", [-3e-12, 3e-12, 1.5e-12])
def test_static_phase_offset_magnitude(time, offset):
    period = 312.5e-12
    reference = measure.crossings(time, clock(time, period, 62.5e-12, delay=50e-12), VDD / 2, +1)
    output = measure.crossings(time, clock(time, period, 156e-12, delay=50e-12 + offset), VDD / 2, +1)
    spo = measure.static_phase_offset(reference, output, 1e-9, 11e-9)
    assert spo == pytest.approx(abs(offset), abs=0.02e-12)


def test_phase_offset_sign(time):
    period = 312.5e-12
    reference = measure.crossings(time, clock(time, period, 62.5e-12, delay=50e-12), VDD / 2, +1)
    late = measure.crossings(time, clock(time, period, 156e-12, delay=53e-12), VDD / 2, +1)
    assert np.all(measure.phase_offsets(reference, late, 1e-9, 11e-9) > 0)


@pytest.mark.parametrize("shifts", [[0, 2e-12, -1e-12, 0], [0, -1e-12, 2e-12, 0]])
def test_period_jitter_both_orders(time, shifts):
    period = 312.5e-12
    wave = clock(time, period, 156e-12, jitter=shifts)
    rising = measure.crossings(time, wave, VDD / 2, +1)
    periods = np.diff(shifts + shifts[:1])
    expected = np.max(periods) - np.min(periods)
    assert measure.period_jitter_pp(rising, 1e-9, 11e-9) == pytest.approx(expected, abs=0.05e-12)


def test_held_high(time):
    lock = np.where(time > 3e-9, VDD, 0.0)
    assert measure.held_high(time, lock, VDD / 2, 5e-9, 11e-9) == 1
    dropped = np.where((time > 3e-9) & (time < 8e-9), VDD, 0.0)
    assert measure.held_high(time, dropped, VDD / 2, 5e-9, 11e-9) == 0
    always = np.full_like(time, VDD)
    assert measure.held_high(time, always, VDD / 2, 5e-9, 11e-9) == 0


def test_mean_power(time):
    power = np.where(time < 6e-9, 1e-3, 3e-3)
    assert measure.mean_power(time, power, 4e-9, 8e-9) == pytest.approx(2e-3, rel=1e-3)


def test_missing_edges_fail(time):
    flat = np.zeros_like(time)
    rising = measure.crossings(time, flat, VDD / 2, +1)
    with pytest.raises(measure.MeasureError):
        measure.window_edges(rising, 32)
    with pytest.raises(measure.MeasureError):
        measure.duty_pct(rising, rising, 0, 1e-9)


def test_garbled_waveform_fails(time):
    wave = clock(time, 312.5e-12, 62.5e-12)
    wave[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, wave, VDD / 2, +1)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time[::-1], wave, VDD / 2, +1)


def write_table(path, time, columns):
    with open(path, "w") as table:
        for i, t in enumerate(time):
            table.write(" ".join(f"{t:.9e} {column[i]:.9e}" for column in columns) + "\n")


def loop_run(tmp_path, input_high, output_delay, lock, power=None):
    """Figures of a synthetic 3.2 GHz loop run, 14 ns long."""
    time = np.arange(0, 14e-9, 0.2e-12)
    period = 312.5e-12
    columns = [clock(time, period, input_high * period, delay=10e-12),
               clock(time, period, 0.5 * period, delay=output_delay), lock(time)]
    if power is not None:
        columns.append(np.full_like(time, power))
    path = tmp_path / "waves.txt"
    write_table(path, time, columns)
    return loop_figures.figures(*loop_figures.read_table(path), VDD)


def test_loop_figures_known_run(tmp_path):
    result = loop_run(tmp_path, 0.2, 12e-12, lambda t: np.where(t > 2e-9, VDD, 0.0), 600e-6)
    assert result["locked"] == 1
    assert result["duty_pct"] == pytest.approx(50, abs=0.05)
    assert result["spo_ps"] == pytest.approx(2, abs=0.05)
    assert result["pjitter_pp_ps"] == pytest.approx(0, abs=0.05)
    assert result["power_uw"] == pytest.approx(600, rel=1e-3)
    assert result["lock_time_ns"] == pytest.approx(2, abs=0.01)


def test_loop_figures_garbled_table_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0 0 0 0 0 0 0\n1e-12 0 1e-12 x 1e-12 0 1e-12 0\n")
    assert loop_figures.main(["loop_figures.py", str(path), "0.7"]) == 1
    path.write_text("0 0 0 0 0 0\n")
    assert loop_figures.main(["loop_figures.py", str(path), "0.7"]) == 1
    assert loop_figures.main(["loop_figures.py", str(tmp_path / "missing.txt"), "0.7"]) == 1


def test_loop_figures_without_power(tmp_path):
    result = loop_run(tmp_path, 0.8, 8e-12, lambda t: np.where(t > 2e-9, VDD, 0.0))
    assert "power_uw" not in result
    assert result["spo_ps"] == pytest.approx(2, abs=0.05)
    assert result["duty_pct"] == pytest.approx(50, abs=0.05)


def test_loop_figures_unlocked_run(tmp_path):
    dropped = lambda t: np.where((t > 2e-9) & (t < 9e-9), VDD, 0.0)
    result = loop_run(tmp_path, 0.2, 12e-12, dropped, 0.0)
    assert result["locked"] == 0
    # figures in lock are not given for a run that did not hold lock
    assert set(result) == {"locked", "lock_time_ns"}


def test_repeated_time_point_keeps_later_sample(tmp_path):
    path = tmp_path / "waves.txt"
    rows = ["0 0 0 0 0 0", "1e-12 0.1 1e-12 0.2 1e-12 0", "1e-12 0.3 1e-12 0.4 1e-12 0",
            "2e-12 0.5 2e-12 0.6 2e-12 0"]
    path.write_text("\n".join(rows) + "\n")
    time, wave = loop_figures.read_table(path)
    assert list(time) == [0, 1e-12, 2e-12]
    assert wave["clk_in"][1] == 0.3


def test_time_going_back_fails(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("0 0 0 0 0 0\n2e-12 0 2e-12 0 2e-12 0\n1e-12 0 1e-12 0 1e-12 0\n")
    time, wave = loop_figures.read_table(path)
    with pytest.raises(measure.MeasureError):
        measure.crossings(time, wave["clk_in"], 0.35, +1)


def load_plot_tool():
    import importlib.util
    from pathlib import Path
    path = Path(__file__).resolve().parent.parent / "tools" / "plot_loop.py"
    spec = importlib.util.spec_from_file_location("plot_loop", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CYCLE_HEADER = ("# cycle start_ns fall rise replica_error_ps port_error_ps "
                "model_fall model_rise model_error_ps compared")


def write_cycles(folder, rows):
    (folder / "loop_cycles.txt").write_text(CYCLE_HEADER + "\n" + "\n".join(rows) + "\n")


def test_plot_reads_the_cycle_table(tmp_path):
    plot_loop = load_plot_tool()
    write_cycles(tmp_path, ["0 5.0 100 88 -3.1 -2.9 100 88 -3.0 1",
                            "1 6.25 100 89 -2.4 -2.2 100 89 -2.5 1",
                            "2 7.5 101 90 -1.8 -1.6 100 90 -2.0 0"])
    cycles = plot_loop.read_cycles(tmp_path / "loop_cycles.txt")
    assert list(cycles["rise"]) == [88, 89, 90]
    assert list(cycles["model_fall"]) == [100, 100, 100]
    assert cycles["replica_error_ps"][1] == -2.4
    assert list(cycles["compared"]) == [1, 1, 0]


@pytest.mark.parametrize("rows", [["0 5.0 100 88 -3.1 -2.9 100 88 -3.0 1", "1 6.25 100 89 x -2.2 100 89 -2.5 1"],
                                  ["0 5.0 100 88 -3.1 -2.9 100 88 -3.0 1", "1 6.25 100 89 -2.4 100 89 -2.5 1"],
                                  ["0 5.0 100 88 -3.1 -2.9 100 88 -3.0 1", "2 6.25 100 89 -2.4 -2.2 100 89 -2.5 1"],
                                  ["0 5.0 100 88 -3.1 -2.9 100 88 -3.0 1"]])
def test_plot_refuses_a_garbled_cycle_table(tmp_path, rows):
    plot_loop = load_plot_tool()
    write_cycles(tmp_path, rows)
    with pytest.raises(measure.MeasureError):
        plot_loop.read_cycles(tmp_path / "loop_cycles.txt")


def test_plot_needs_both_files(tmp_path):
    plot_loop = load_plot_tool()
    write_cycles(tmp_path, ["0 5.0 100 88 -3.1 -2.9 100 88 -3.0 1",
                            "1 6.25 100 89 -2.4 -2.2 100 89 -2.5 1"])
    png = tmp_path / "plot.png"
    assert plot_loop.main(["plot_loop.py", str(tmp_path), "0.7", str(png), "title"]) == 1
    time = np.arange(0, 2e-9, 1e-12)
    lock = np.where(time > 1e-9, VDD, 0.0)
    (tmp_path / "loop_waves.txt").write_text(
        "".join(f"{t:.6e} 0 0 {flag:.3f} 0\n" for t, flag in zip(time, lock)))
    assert plot_loop.main(["plot_loop.py", str(tmp_path / "loop_waves.txt"), "0.7", str(png),
                           "title"]) == 0
    assert png.stat().st_size > 1000
