# ============================================================================
# test_logic.py               Icarus testbenches of the control logic
# ============================================================================

import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCHES = ROOT / "tests" / "logic"
PACKAGE = BENCHES / "dcc_bench.sv"
WRAPPER = ROOT / "benches" / "dcc_logic_cosim.sv"
IVERILOG = shutil.which("iverilog")
VVP = shutil.which("vvp")

# bench, extra sources ahead of the RTL
CASES = {
    "code_encode": [PACKAGE],
    "tdc_encode": [PACKAGE],
    "track": [],
    "search": [PACKAGE],
    "reset": [WRAPPER],
    "sequencer": [PACKAGE],
}


def compile_sources(sources, output):
    command = [IVERILOG, "-g2012", "-Wall", "-o", str(output)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    messages = (result.stdout + result.stderr).strip()
    assert result.returncode == 0, f"compile failed:\n{messages}"
    assert not messages, f"compiler warnings:\n{messages}"


@pytest.mark.parametrize("bench", sorted(CASES))
def test_bench(bench, tmp_path):
    bench_file = BENCHES / f"{bench}_tb.sv"
    output = tmp_path / f"{bench}.vvp"
    compile_sources(CASES[bench] + [bench_file] + RTL, output)

    result = subprocess.run([VVP, "-n", str(output)], capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    report = [line for line in lines if not line.endswith("(1ps)")]
    assert result.returncode == 0, f"vvp exit {result.returncode}:\n{log}"
    assert not any(line.startswith("FAIL") for line in lines), log
    assert report and report[-1] == "PASS", f"no final PASS line:\n{log}"


# ---------------------------------------------------------------------------
# Cosimulation wrapper
# ---------------------------------------------------------------------------
INPUT_NODES = (["clk", "rst", "pd_early", "byp_ack"] + [f"tq{i}" for i in range(26)]
               + ["pass_far0", "pass_far1", "pass_mid0", "pass_mid1"])
OUTPUT_NODES = ([f"fall_ta{i}" for i in range(12)] + [f"fall_tb{i}" for i in range(12)]
                + [f"fall_w{i}" for i in range(32)] + [f"rise_ta{i}" for i in range(12)]
                + [f"rise_tb{i}" for i in range(12)] + [f"rise_w{i}" for i in range(32)]
                + ["duty_mode", "launch_en", "tdc_mode", "tdc_arm", "byp_req", "lock",
                   "out_of_range"])



def encode(code):
    """Reflected code to turn and weight levels, by node name suffix."""
    unit, fine = divmod(code, 32)
    levels = {f"ta{j}": 0 for j in range(12)}
    levels.update({f"tb{j}": 0 for j in range(12)})
    if unit % 2 == 0:
        levels[f"ta{unit // 2}"] = 1
        levels[f"tb{unit // 2}"] = 1
    else:
        levels[f"tb{unit // 2}"] = 1
        if unit < 23:
            levels[f"ta{(unit + 1) // 2}"] = 1
    for i in range(32):
        below = i < fine
        levels[f"w{i}"] = int(below if unit % 2 == 0 else not below)
    return levels


def expected_levels(fall, rise, modes):
    levels = {f"fall_{name}": level for name, level in encode(fall).items()}
    levels.update({f"rise_{name}": level for name, level in encode(rise).items()})
    levels.update(modes)
    return levels


# every output after the presets load, fall 101 (unit 3) and rise 64 (unit 2)
SEARCH_START = (["+preset_enable=1", "+preset_fall=101", "+preset_rise=64"],
                expected_levels(101, 64, {"duty_mode": 1, "launch_en": 1, "tdc_mode": 0,
                                          "tdc_arm": 0, "byp_req": 1, "lock": 0,
                                          "out_of_range": 0}))

# tracking before lock in bypass, rise 3 codes below its reference of 64
TRACK_START = (["+preset_enable=1", "+preset_track=1", "+preset_fall=101", "+preset_rise=64",
                "+preset_offset=-3"],
               expected_levels(101, 61, {"duty_mode": 0, "launch_en": 1, "tdc_mode": 0,
                                         "tdc_arm": 0, "byp_req": 1, "lock": 0,
                                         "out_of_range": 0}))


def cosim_deck(vvp_file, plusargs, expected):
    # three clock edges after reset: two for the byp_ack synchroniser, one to
    # load the presets and start the duty search or the tracking
    levels = {"rst": "pwl(0 0.7 100p 0.7 110p 0)", "byp_ack": "dc 0.7"}
    clock = "pwl(0 0 500p 0 510p 0.7 1000p 0.7 1010p 0 1500p 0 1510p 0.7 2000p 0.7 2010p 0 " \
            "2500p 0 2510p 0.7 3200p 0.7 3210p 0)"
    lines = ["cosimulation bit order",
             f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp_file}" '
             + " ".join(f'"{argument}"' for argument in plusargs) + '] delay=1e-12',
             ".model adc adc_bridge(in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12)",
             ".model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10e-12 t_fall=10e-12)",
             f"Vclk clk 0 {clock}"]
    for node in INPUT_NODES[1:]:
        lines.append(f"V{node} {node} 0 {levels.get(node, 'dc 0')}")
    digital_in = " ".join(f"{node}_d" for node in INPUT_NODES)
    digital_out = " ".join(f"{node}_d" for node in OUTPUT_NODES)
    lines.append(f"Ain [{' '.join(INPUT_NODES)}] [{digital_in}] adc")
    lines.append(f"Alogic [{digital_in}] [{digital_out}] logic")
    lines.append(f"Aout [{digital_out}] [{' '.join(OUTPUT_NODES)}] dac")
    lines += [".control", "set num_threads=1", "tran 1p 3000p"]
    for node in expected:
        lines.append(f"meas tran {node} find v({node}) at=2900p")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("start", [SEARCH_START, TRACK_START], ids=["search", "preset_track"])
def test_cosim_bit_order(start, tmp_path):
    plusargs, expected = start
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found, the bit order check cannot run"
    vvp_file = tmp_path / "dcc_logic.vvp"
    compile_sources([WRAPPER] + RTL, vvp_file)
    deck = tmp_path / "bit_order.cir"
    deck.write_text(cosim_deck(vvp_file, plusargs, expected))
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True,
                            timeout=300, cwd=tmp_path)
    log = result.stdout + result.stderr
    measured = {}
    for line in result.stdout.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[0] in expected and parts[1] == "=":
            measured[parts[0]] = float(parts[2])
    missing = sorted(set(expected) - set(measured))
    assert not missing, f"not measured: {missing}\n{log}"
    wrong = {node: measured[node] for node in expected
             if abs(measured[node] - 0.7 * expected[node]) > 0.05}
    assert not wrong, f"wrong levels {wrong}\n{log}"


# ---------------------------------------------------------------------------
# Reset of every register
# ---------------------------------------------------------------------------
# d_cosim passes an unknown output to the analog side as the undefined level,
# and a register without a reset can hold one in states that no run reaches.
FLOP_BLOCK = re.compile(
    r"always_ff\s*@\((?:pos|neg)edge clk or posedge rst\)\s*begin(.*?)\n  end\n", re.S)
ASSIGNED = re.compile(r"(\w+)(?:\[[^\]]*\])?\s*<=")


def registers_without_reset(text):
    """Registers assigned in a flop block but not in its reset branch."""
    missing = []
    blocks = FLOP_BLOCK.findall(text)
    for block in blocks:
        parts = re.split(r"\n    (?:end )?else\b", block, maxsplit=1)
        if len(parts) != 2 or "if (rst)" not in parts[0]:
            missing.append("a flop block without a reset branch")
            continue
        reset, clocked = parts
        missing += sorted(set(ASSIGNED.findall(clocked)) - set(ASSIGNED.findall(reset)))
    return blocks, missing


@pytest.mark.parametrize("source", RTL, ids=[source.name for source in RTL])
def test_every_register_is_reset(source):
    text = source.read_text()
    blocks, missing = registers_without_reset(text)
    assert len(blocks) == text.count("always_ff"), f"{source.name}: a flop block was not parsed"
    assert not missing, f"{source.name}: no reset for {', '.join(missing)}"


def test_a_register_without_reset_is_found():
    text = (ROOT / "rtl" / "dcc_sequencer.sv").read_text()
    dropped = text.replace("      settle                <= 1'b0;\n", "", 1)
    assert dropped != text
    assert registers_without_reset(dropped)[1] == ["settle"]
