# ============================================================================
# netlist.py                  transistor counts of the core's netlists
# ============================================================================
"""Reads the project's SPICE subcircuits and counts transistors by hierarchy."""
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["dcc_inbuf", "dcc_pulsegen", "dcc_coarse_line", "dcc_fine_line",
          "dcc_pass_select", "dcc_outflop", "dcc_bbpd", "dcc_div4"]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(paths):
    """Name -> (direct transistor count, Counter of instanced subcircuits, instance lines)."""
    found = {}
    for path in paths:
        stack = []
        for line in logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                stack.append([words[1], 0, Counter(), []])
            elif keyword == ".ends":
                name, count, children, instances = stack.pop()
                found[name] = (count, children, instances)
            elif stack and keyword[0] == "n":
                stack[-1][1] += 1
            elif stack and keyword[0] == "x":
                cell = [w for w in words[1:] if "=" not in w][-1]
                stack[-1][2][cell] += 1
                stack[-1][3].append(line)
    return found


def transistors(cells, name):
    count, children, _ = cells[name]
    return count + sum(number * transistors(cells, child) for child, number in children.items())


def multiplied_instances(cells):
    """Instance lines that carry m=, which ngspice can drop on a subcircuit."""
    return [line for _, _, lines in cells.values() for line in lines
            if re.search(r"\bm\s*=", line, re.IGNORECASE)]


def main():
    paths = sorted((ROOT / "spice").glob("dcc_*.sp"))
    cells = subcircuits(paths)
    status = 0
    for name in BLOCKS + ["dcc_core"]:
        try:
            print(f"{name:20s} {transistors(cells, name):6d}")
        except KeyError as missing:
            print(f"{name:20s} missing {missing}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
