# ============================================================================
# test_tdc_rerun_bench.py     TDC rerun bench, waves, log and settings
# ============================================================================

import numpy as np
import pytest

from benches import tdc_rerun_bench
from benches.loop_bench import InputClock
from benches.tdc_rerun_bench import RerunError
from galdutylock import measure
from galdutylock.spice import Corner

VDD = 0.7
PERIOD = 312.5
NAMES = [node.split(".", 1)[1] for node in tdc_rerun_bench.NODES]


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_last_crossing_each_direction():
    time = np.array([0.0, 10.0, 20.0, 30.0, 40.0])
    wave = np.array([0.0, 0.7, 0.7, 0.0, 0.7])
    assert tdc_rerun_bench.last_crossing(time, wave, 0.35, True, 40.0) == pytest.approx(35.0)
    assert tdc_rerun_bench.last_crossing(time, wave, 0.35, True, 30.0) == pytest.approx(5.0)
    assert tdc_rerun_bench.last_crossing(time, wave, 0.35, False, 40.0) == pytest.approx(25.0)
    assert tdc_rerun_bench.last_crossing(time, wave, 0.35, False, 20.0) is None


# ----------------------------------------------------------------------------
# Waves
# ----------------------------------------------------------------------------

def write_waves(path, arm_ps=2000.0, end_ps=3000.0, ones=(8, 9, 10), far=1, mid=2,
                level=None):
    """Waves with launch_en falling at 1000 ps, tdc_mode rising at 1500 ps,
    tdc_arm at arm_ps, and the TDC outputs settled at the end."""
    time = np.arange(0.0, end_ps + 1.0, 5.0)

    def step(at, rising=True):
        up = np.clip((time - at) / 10.0, 0.0, 1.0) * VDD
        return up if rising else VDD - up

    columns = {"launch_en": step(1000.0, rising=False), "tdc_mode": step(1500.0),
               "tdc_arm": step(arm_ps)}
    for bit in range(26):
        columns[f"tq{bit}"] = step(2200.0) if bit in ones else np.zeros_like(time)
    columns.update({"pf0": step(2200.0) * (far & 1), "pf1": step(2200.0) * (far >> 1),
                    "pm0": step(2200.0) * (mid & 1), "pm1": step(2200.0) * (mid >> 1)})
    if level is not None:
        columns["tq3"][-1] = level
    rows = np.column_stack([time * 1e-12] + [columns[name] for name in NAMES])
    np.savetxt(path, rows, fmt="%.10e")
    return path


def test_read_run_known_waves(tmp_path):
    bits, far, mid, stopped, closed = tdc_rerun_bench.read_run(
        write_waves(tmp_path / "waves.txt"), VDD, PERIOD)
    assert bits == "0" * 8 + "111" + "0" * 15
    assert (far, mid) == (1, 2)
    assert stopped == pytest.approx(1005.0)
    assert closed == pytest.approx(1505.0)


@pytest.mark.parametrize("arguments", [
    {"arm_ps": 4000.0},
    {"end_ps": 2400.0},
    {"level": 0.35},
], ids=["tdc_arm never rose", "ended early", "bit between levels"])
def test_read_run_rejects(tmp_path, arguments):
    with pytest.raises(RerunError):
        tdc_rerun_bench.read_run(write_waves(tmp_path / "waves.txt", **arguments), VDD, PERIOD)


def test_read_run_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        tdc_rerun_bench.read_run(tmp_path / "absent.txt", VDD, PERIOD)


# ----------------------------------------------------------------------------
# Run log and settings
# ----------------------------------------------------------------------------

def test_script_codes(tmp_path):
    log = tmp_path / "rerun.log"
    log.write_text("chatter\ndcc_logic: lock lost after 15 scripted cycles, fall code 112, "
                   "rise code 113 at 32 ps\n")
    assert tdc_rerun_bench.script_codes(log) == (112, 113)
    log.write_text("dcc_logic: lock lost after 15 scripted cycles, fall code x\n")
    with pytest.raises(RerunError):
        tdc_rerun_bench.script_codes(log)
    log.write_text("dcc_logic: deck clock takes over at 2850 ps\n")
    with pytest.raises(RerunError):
        tdc_rerun_bench.script_codes(log)


def corner(name):
    return Corner(name, VDD, 25.0, 1.0, 1.0, 0.15e-15, None, None, None)


def test_lock_codes_from_the_tt_tables_or_settings():
    clock = InputClock(3.2, 0.2)
    fall, rise, insertion = tdc_rerun_bench.lock_codes(corner("tt"), clock, {})
    assert abs(fall - rise) <= 2 and 80 < fall < 160 and insertion > 0
    given = {"SIGNOFF_FALL_CODE": "40.0", "SIGNOFF_RISE_CODE": "41"}
    assert tdc_rerun_bench.lock_codes(corner("ss"), clock, given)[:2] == (40, 41)


@pytest.mark.parametrize("environ", [
    {},
    {"SIGNOFF_FALL_CODE": "40"},
    {"SIGNOFF_FALL_CODE": "40.5", "SIGNOFF_RISE_CODE": "41"},
    {"SIGNOFF_FALL_CODE": "40", "SIGNOFF_RISE_CODE": "735"},
    {"SIGNOFF_FALL_CODE": "forty", "SIGNOFF_RISE_CODE": "41"},
], ids=["none at ss", "one code", "half a code", "past the script's walk", "a word"])
def test_lock_codes_rejects(environ):
    with pytest.raises(RerunError):
        tdc_rerun_bench.lock_codes(corner("ss"), InputClock(3.2, 0.2), environ)
