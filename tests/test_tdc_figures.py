# ============================================================================
# test_tdc_figures.py         TDC bench post script, parsing and errors
# ============================================================================

import pytest

from benches import tdc_figures
from benches.tdc_figures import Decode, Sample, TdcError


def bits(*ones):
    """tq0 to tq25 as the bench prints them, 1 at the listed indices."""
    return "".join("1" if index in ones else "0" for index in range(26))


LOG = f"""\
tdc_sample 0 625 {bits(10, 11, 12, 13, 14, 15)} 1 2
some ngspice chatter
tdc_sample 1 400 {bits(0, 1, 2, 3)} 2 1
tdc_unit_ps = 8
tdc_recirculation_units = 3.5
tdc_path_offset_units = 2.5
tdc_cases = 2
"""


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def test_parse_known_log():
    samples, bench = tdc_figures.parse_log(LOG)
    assert samples == [Sample(0, 625.0, bits(10, 11, 12, 13, 14, 15), 1, 2),
                       Sample(1, 400.0, bits(0, 1, 2, 3), 2, 1)]
    assert bench["tdc_unit_ps"] == 8.0
    assert bench["tdc_cases"] == 2


@pytest.mark.parametrize("broken", [
    LOG.replace(bits(0, 1, 2, 3), bits(0, 1, 2, 3)[:-1]),
    LOG.replace(" 2 1\n", " 2 x\n"),
    LOG.replace(" 2 1\n", " 4 1\n"),
    LOG.replace("tdc_sample 1", "tdc_sample 0"),
    LOG.replace("tdc_cases = 2", "tdc_cases = 3"),
    LOG.replace("tdc_unit_ps = 8\n", ""),
    LOG.replace("tdc_cases = 2\n", ""),
    LOG + "tdc: 1 runs lost the launch or the strobe, no figures\n",
    "",
], ids=["short bits", "garbled count", "count over 3", "index twice", "missing sample",
        "no unit", "no cases", "bench failure", "empty"])
def test_parse_rejects(broken):
    with pytest.raises(TdcError):
        tdc_figures.parse_log(broken)


# ----------------------------------------------------------------------------
# Error arithmetic
# ----------------------------------------------------------------------------

# true periods of 50, 40 and 30 units, decoded at 52, 39 and 30.5
SAMPLES = [Sample(0, 400.0, bits(), 0, 0), Sample(1, 320.0, bits(), 0, 0),
           Sample(2, 240.0, bits(), 0, 0)]
DECODES = [Decode(104, True), Decode(78, True), Decode(61, True)]


def test_errors_known_answer():
    errors = tdc_figures.decode_errors(SAMPLES, DECODES, 8.0)
    assert errors == pytest.approx([2.0, -1.0, 0.5])
    result = tdc_figures.error_figures(errors)
    assert result["tdc_error_raw_max_units"] == pytest.approx(2.0)
    assert result["tdc_offset_units"] == pytest.approx(0.5)
    assert result["tdc_error_max_units"] == pytest.approx(1.5)


def test_errors_either_order():
    errors = tdc_figures.decode_errors(SAMPLES[::-1], DECODES[::-1], 8.0)
    result = tdc_figures.error_figures(errors)
    assert result["tdc_error_raw_max_units"] == pytest.approx(2.0)
    assert result["tdc_offset_units"] == pytest.approx(0.5)
    assert result["tdc_error_max_units"] == pytest.approx(1.5)


def test_negative_worst_raw_error():
    errors = tdc_figures.decode_errors(SAMPLES, [Decode(96, True), Decode(78, True),
                                                 Decode(61, True)], 8.0)
    result = tdc_figures.error_figures(errors)
    assert result["tdc_error_raw_max_units"] == pytest.approx(2.0)
    assert result["tdc_offset_units"] == pytest.approx(-0.75)


def test_invalid_decode_left_out():
    decodes = [Decode(104, True), Decode(0, False), Decode(61, True)]
    errors = tdc_figures.decode_errors(SAMPLES, decodes, 8.0)
    assert errors == pytest.approx([2.0, 0.5])
    with pytest.raises(TdcError):
        tdc_figures.error_figures([])


def test_window_codes():
    # 1.5 units is 3 half units of period, 12.1875 fall codes at 130/32, and a
    # unit is 32 codes
    result = tdc_figures.window_figures(1.5, 130, 45)
    assert result["tdc_seed_error_max_codes"] == pytest.approx(12.1875)
    assert result["tdc_window_needed_codes"] == pytest.approx(44.1875)
    assert result["tdc_window_codes"] == 45.0


def test_read_decodes_rejects_short_output():
    output = "parameters 7 130 42\ndecode 0 88 1\nend 1\n"
    decodes, parameters = tdc_figures.read_decodes(output, 1)
    assert decodes == [Decode(88, True)] and parameters == (7, 130, 42)
    with pytest.raises(TdcError):
        tdc_figures.read_decodes(output, 2)
    with pytest.raises(TdcError):
        tdc_figures.read_decodes(output.replace("end 1\n", ""), 1)
    with pytest.raises(TdcError):
        tdc_figures.read_decodes(output + "warning: something\n", 1)


# ----------------------------------------------------------------------------
# The logic's encoder
# ----------------------------------------------------------------------------

def test_encoder_known_samples(tmp_path):
    samples, _ = tdc_figures.parse_log(LOG)
    decodes, parameters = tdc_figures.encode(samples, tmp_path)
    recirc = parameters[0]
    lap = 48 + recirc
    # leading edge at tq15 (ring 16, far counter) and at tq3 (ring 4, mid counter)
    assert decodes == [Decode(1 * lap + 33, True), Decode(1 * lap + 9, True)]


def test_encoder_fails_without_rtl(tmp_path):
    samples, _ = tdc_figures.parse_log(LOG)
    with pytest.raises(TdcError):
        tdc_figures.encode(samples, tmp_path / "work", rtl=tmp_path / "none")


def test_main_fails_on_garbled_log(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG.replace("tdc_cases = 2", "tdc_cases = 3"))
    assert tdc_figures.main(["tdc_figures", str(log)]) == 1
    log.write_text(LOG)
    assert tdc_figures.main(["tdc_figures", str(log)]) == 0
    printed = capsys.readouterr().out
    assert "tdc_error_max_units = " in printed and "tdc_error_raw_max_units = " in printed


def test_encoder_relative_rtl_path(tmp_path, monkeypatch):
    samples, _ = tdc_figures.parse_log(LOG)
    monkeypatch.chdir(tdc_figures.ROOT)
    decodes, _ = tdc_figures.encode(samples, tmp_path, rtl="rtl")
    assert len(decodes) == 2
