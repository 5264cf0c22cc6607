#!/usr/bin/env python3
# ============================================================================
# wire_load_study.py          bench figures with doubled wire loads
# ============================================================================
"""Runs the line, glitch, mismatch, model and loop benches at tt, ss and ff,
first with the coarse line's wire loads doubled, then with every wire load
doubled (0.3 fF a local net), and writes each row's margin.

    python3 tools/wire_load_study.py run [-j JOBS] [BENCH ...]
    python3 tools/wire_load_study.py collect
    python3 tools/wire_load_study.py table REPORT

run leaves build/wire_load/figures.json, and collect rebuilds it from the
run folders after runs that were stopped. table reads it with the report.json
of a whole sign-off run at 0.15 fF and prints the datasheet's margin table.
"""
import argparse
import concurrent.futures
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "dcc.toml"
LIMITS = ROOT / "signoff" / "dcc.limits.toml"
STUDY = ROOT / "build" / "wire_load"
BENCHES = ["line", "glitch", "mismatch", "model", "loop"]
CORNERS = ["tt", "ss", "ff"]
DOUBLED_WIRE = "0.3e-15"
WIRE_LOAD = "{cwire*kc}"

# swept parameters of the rows a bench feeds
AT = {"glitch": {"din": "0.2,0.8"}}

# ----------------------------------------------------------------------------
# Variants
# ----------------------------------------------------------------------------


def coarse_cells():
    """Copies of every cell, the coarse line's wire loads doubled."""
    folder = STUDY / "spice"
    folder.mkdir(parents=True, exist_ok=True)
    for source in (ROOT / "spice").glob("dcc_*.sp"):
        text = source.read_text()
        if source.name == "dcc_coarse_line.sp":
            count = text.count(WIRE_LOAD)
            if count == 0 or "cwire" in text.replace(WIRE_LOAD, ""):
                raise SystemExit(f"{source}: wire loads are not all written {WIRE_LOAD}")
            text = text.replace(WIRE_LOAD, "{2*cwire*kc}")
            text = text.replace("* ====", f"* coarse line wire loads doubled ({count} nets) by "
                                "tools/wire_load_study.py\n* ====", 1)
        (folder / source.name).write_text(text)
    return folder


def configuration(variant, bench, corner):
    """A configuration copy a run, so that runs at once use their own folders."""
    text = CONFIG.read_text()
    if variant == "coarse":
        schematic = str((STUDY / "spice").relative_to(ROOT)) + "/{cell}.sp"
        text, count = re.subn(r'^schematic\s*=\s*"spice/\{cell\}\.sp"',
                              f'schematic = "{schematic}"', text, flags=re.M)
        if count != 1:
            raise SystemExit(f"{CONFIG} holds no single schematic path to replace")
    path = STUDY / "configs" / f"wire_{variant}_{bench}_{corner}.toml"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def run_one(variant, bench, corner):
    config = configuration(variant, bench, corner)
    command = ["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner]
    if variant == "every":
        command += ["--at", f"cwire={DOUBLED_WIRE}"]
    command += [item for name, values in AT.get(bench, {}).items()
                for item in ("--at", f"{name}={values}")]
    log = STUDY / "logs" / f"{config.stem}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as output:
        status = subprocess.run(command, cwd=ROOT, stdout=output, stderr=subprocess.STDOUT).returncode
    folder = ROOT / "build" / "signoff" / f"{config.stem}.sim.{bench}"
    return {"variant": variant, "bench": bench, "corner": corner, "status": status,
            "log": str(log.relative_to(ROOT)), "values": read_values(folder)}


def read_values(folder):
    """Figures of one signoff sim run from its spec/values.csv, by name."""
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        return {}
    with path.open() as handle:
        return [dict(row) for row in csv.DictReader(handle)]


def run(jobs, benches):
    """Runs the benches given, both variants at every corner, and merges
    their figures into figures.json over those of earlier runs."""
    coarse_cells()
    plan = [(variant, bench, corner) for bench in benches for variant in ("coarse", "every")
            for corner in CORNERS]
    store = STUDY / "figures.json"
    kept = json.loads(store.read_text()) if store.is_file() else []
    kept = [result for result in kept if result["bench"] not in benches]
    results = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for result in pool.map(lambda item: run_one(*item), plan):
            print(f"{result['variant']:7} {result['bench']:9} {result['corner']} "
                  f"exit {result['status']}", flush=True)
            results.append(result)
    store.write_text(json.dumps(kept + results, indent=1))
    # signoff sim exits 1 where a row is missed, which the study records;
    # a run that printed no figure fails
    return 0 if all(r["values"] for r in results) else 1


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------


def rows():
    """Rows read from the study's benches, in the order of the limits files."""
    found = []
    for path in (LIMITS, CONFIG):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row["figure"].split(".")[0] in BENCHES:
                found.append(row)
    return found


def margin(row, value):
    """Distance inside the limit, in the row's unit; negative where missed."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return (f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}") + unit


def values_by_row(records):
    """Figures keyed by row and place, the doubled wire load left out of the
    place so that it matches the sign-off run's."""
    found = {}
    for record in records:
        try:
            where = " ".join(word for word in record["where"].split()
                             if not word.startswith("cwire="))
            found[(record["row"], where)] = float(record["value"])
        except (KeyError, ValueError):
            raise SystemExit(f"unreadable figure record {record}") from None
    return found


def margin_table(report):
    """List-table of every row's margin at 0.15 fF and with each doubling."""
    if not report.is_file():
        raise SystemExit(f"{report} is missing")
    with report.open() as handle:
        nominal = values_by_row(csv.DictReader(handle))
    study = json.loads((STUDY / "figures.json").read_text())
    doubled = {variant: values_by_row([record for result in study
                                       if result["variant"] == variant
                                       for record in result["values"]])
               for variant in ("coarse", "every")}
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Where", "     - Limit",
             "     - 0.15 fF", "     - Coarse line at 0.3 fF", "     - Every net at 0.3 fF"]
    for row in rows():
        wheres = sorted({where for (name, where) in nominal if name == row["name"]})
        for where in wheres:
            cells = []
            for values in (nominal, doubled["coarse"], doubled["every"]):
                value = values.get((row["name"], where))
                cells.append("no figure" if value is None else f"{margin(row, value):.4g}")
            lines += [f"   * - {row['name']}", f"     - {where}", f"     - {limit_text(row)}"]
            lines += [f"     - {cell}" for cell in cells]
    print("\n".join(lines))
    return 0


def collect():
    """figures.json rebuilt from the run folders that exist, after runs that
    were stopped before the study wrote it."""
    results = []
    for variant in ("coarse", "every"):
        for bench in BENCHES:
            for corner in CORNERS:
                stem = f"wire_{variant}_{bench}_{corner}"
                folder = ROOT / "build" / "signoff" / f"{stem}.sim.{bench}"
                if folder.is_dir():
                    results.append({"variant": variant, "bench": bench, "corner": corner,
                                    "status": None, "log": f"build/wire_load/logs/{stem}.log",
                                    "values": read_values(folder)})
    (STUDY / "figures.json").write_text(json.dumps(results, indent=1))
    for result in results:
        print(f"{result['variant']:7} {result['bench']:9} {result['corner']} "
              f"{len(result['values'])} figures")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    runs = commands.add_parser("run")
    runs.add_argument("-j", "--jobs", type=int, default=4)
    runs.add_argument("benches", nargs="*", choices=BENCHES, default=BENCHES)
    commands.add_parser("collect")
    table = commands.add_parser("table")
    table.add_argument("report", type=Path)
    arguments = parser.parse_args(argv[1:])
    if arguments.command == "run":
        return run(arguments.jobs, arguments.benches)
    if arguments.command == "collect":
        return collect()
    return margin_table(arguments.report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
