# ============================================================================
# test_netlists.py            size and form of the core's netlists
# ============================================================================
from pathlib import Path

import pytest

from galdutylock import netlist

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = netlist.BLOCKS
LOOP_TRANSISTOR_LIMIT = 2200


@pytest.fixture(scope="module")
def cells():
    return netlist.subcircuits(sorted((ROOT / "spice").glob("dcc_*.sp")))


def test_every_block_has_its_file(cells):
    for block in BLOCKS:
        assert (ROOT / "spice" / f"{block}.sp").exists()
        assert block in cells


def test_core_under_transistor_limit(cells):
    count = netlist.transistors(cells, "dcc_core")
    assert 0 < count < LOOP_TRANSISTOR_LIMIT


def test_no_multiplier_on_own_subcircuits(cells):
    assert netlist.multiplied_instances(cells) == []


def test_counter_counts_hierarchy(tmp_path):
    deck = tmp_path / "cells.sp"
    deck.write_text(".subckt leaf a b\nN1 a b b b nmos_slvt nfin=2 l=20n\n.ends\n"
                    ".subckt top a b\nX1 a b leaf\nX2 a b leaf\nN9 a a b b nmos_slvt nfin=1 l=20n\n.ends\n"
                    ".subckt bad a b\nX1 a b leaf m=2\n.ends\n")
    cells = netlist.subcircuits([deck])
    assert netlist.transistors(cells, "top") == 3
    assert len(netlist.multiplied_instances(cells)) == 1


def stage_gates(cells):
    """Input pins of each gate instance in the output multiplexer stage."""
    _, _, lines = cells["dcc_outflop_stage"]
    gates = {}
    for line in lines:
        words = [w for w in line.split() if "=" not in w]
        # instance, input pins, output, vdd, vss, cell
        gates[words[0]] = (words[-1], words[1:-4])
    return gates


def test_flop_state_is_gated_off_the_bypass_leg(cells):
    # the state (pin q) and ck each enter a nand of their own enable, and
    # only those two nands meet in the multiplexer
    gates = stage_gates(cells)
    inputs = {name: pins for name, (cell, pins) in gates.items() if cell.endswith("nand2")}
    legs = {tuple(sorted(pins)) for pins in inputs.values()}
    assert ("byp_en", "ck") in legs
    assert ("corr_en", "q") in legs
    assert not any(cell.endswith("aoi22") for cell, _ in gates.values())
    users_of_state = [name for name, pins in inputs.items() if "q" in pins]
    assert len(users_of_state) == 1
