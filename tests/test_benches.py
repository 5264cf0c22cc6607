# ============================================================================
# test_benches.py             static checks of the loop bench's netlist
# ============================================================================
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOOP = [ROOT / "benches" / "loop.sp", ROOT / "benches" / "loop_harness.sp"]

# every timing parameter that an XSPICE model of the loop must set
REQUIRED = {
    "adc_bridge": ["rise_delay", "fall_delay"],
    "dac_bridge": ["t_rise", "t_fall"],
    "d_cosim": ["delay"],
}


def logical_lines(path):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def models(paths):
    found = {}
    for path in paths:
        for line in logical_lines(path):
            match = re.match(r"\s*\.model\s+(\S+)\s+(\w+)\s*\(?(.*)", line, re.IGNORECASE)
            if match:
                found[match.group(1)] = (match.group(2).lower(), match.group(3))
    return found


def parameters(text):
    return dict(re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\[[^\]]*\]|\S+)", text))


def seconds(value):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+?)([fpnum]?)\)?", value)
    if not match:
        raise ValueError(value)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def test_loop_models_found():
    kinds = {kind for kind, _ in models(LOOP).values()}
    assert {"adc_bridge", "dac_bridge", "d_cosim"} <= kinds


def test_every_bridge_delay_is_set():
    for name, (kind, text) in models(LOOP).items():
        if kind not in REQUIRED and not kind.startswith("d_"):
            continue
        given = parameters(text)
        for key in REQUIRED.get(kind, ["rise_delay", "fall_delay"]):
            assert key in given, f"model {name} ({kind}) leaves {key} at its default"
            assert seconds(given[key]) <= 10e-12, f"model {name}: {key} = {given[key]}"


def test_every_xspice_instance_uses_a_checked_model():
    known = models(LOOP)
    for path in LOOP:
        for line in logical_lines(path):
            if re.match(r"\s*A", line):
                model = line.split()[-1]
                assert model in known, f"{path.name}: {line.split()[0]} uses an unchecked model {model}"


def test_missing_delay_is_caught(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.model slow adc_bridge(in_low=0.35 in_high=0.35)\n")
    with pytest.raises(AssertionError):
        for name, (kind, text) in models([deck]).items():
            for key in REQUIRED[kind]:
                assert key in parameters(text)
