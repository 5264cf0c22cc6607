# ============================================================================
# flow_bench.py               stock ORFS flow of the logic, routed and timed
# ============================================================================
"""Runs the stock OpenROAD flow scripts on rtl/ for ASAP7 at 1.25 ns, two
threads, through detailed routing and the final report, then times the routed
design in one openroad session for each library corner, slow and fast, with
only that corner's Liberty read.

It prints the worst setup and hold slack over both corners, each corner's
own, the clock period and the derate that the timing sessions read, the
detailed router's violations, the worst clock-to-output delay at the slow
corner, and the CPU time of all steps as measured by /usr/bin/time. It exits
non-zero when a step fails or a report or log is missing or holds no line
that it parses. The flow's make lvs fails as installed and is not run.
"""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path("flow")
CONFIG = FLOW / "config.mk"
TIMING_SCRIPT = FLOW / "timing.tcl"
PLATFORM = "asap7"
DESIGN = "dcc_logic"
VARIANT = "base"
CLOCK = "clk_logic"
CORNERS = ("slow", "fast")
TARGET = "finish"
TIME = "/usr/bin/time"
TOOLS = ("make", "yosys", "openroad", "klayout")

# make's own settings from a calling make would reach the flow's make
MAKE_VARIABLES = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
SLACK = {kind: re.compile(rf"^worst slack {kind} {NUMBER}\s*$", re.MULTILINE)
         for kind in ("max", "min")}
CLOCK_ROW = re.compile(rf"^(\S+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s*$", re.MULTILINE)
CLOCK_TO_OUTPUT = re.compile(rf"^clock to output {NUMBER}\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
DERATE = re.compile(r"^\s*set_timing_derate\b(.*)$", re.MULTILINE)
COMPLETE = "timing report complete"


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Flow folders
# ----------------------------------------------------------------------------

def flow_folders(work_home):
    """logs, reports and results folders of the design under WORK_HOME."""
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return {name: Path(work_home) / name / tail for name in ("logs", "reports", "results")}


def read_text(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"no {what}: {error}") from None


# ----------------------------------------------------------------------------
# Report parsing
# ----------------------------------------------------------------------------

def read_timing(path, corner):
    """Period, worst setup and hold slack and clock-to-output in ps from one
    corner's summary."""
    text = read_text(path, f"timing summary of the {corner} corner")
    if f"corner {corner}" not in text.splitlines():
        raise FlowError(f"{path} is not the {corner} corner's summary")
    if COMPLETE not in text.splitlines():
        raise FlowError(f"{path} stops before its end")
    if not re.search(r"^liberty \S+", text, re.MULTILINE):
        raise FlowError(f"{path} names no Liberty file")
    slack = {}
    for kind, pattern in SLACK.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise FlowError(f"{path} holds {len(found)} worst {kind} slack lines, one expected")
        slack[kind] = float(found[0])
    outputs = CLOCK_TO_OUTPUT.findall(text)
    if len(outputs) != 1:
        raise FlowError(f"{path} holds {len(outputs)} clock to output lines, one expected")
    clocks = [(name, float(period)) for name, period, _, _ in CLOCK_ROW.findall(text)]
    if len(clocks) != 1 or clocks[0][0] != CLOCK:
        raise FlowError(f"{path} lists clocks {clocks}, {CLOCK} alone expected")
    return {"period_ps": clocks[0][1], "setup_ps": slack["max"], "hold_ps": slack["min"],
            "clock_to_output_ps": float(outputs[0])}


def read_checks(path, corner):
    """check_setup's report, which is empty when every endpoint is constrained."""
    text = read_text(path, f"constraint check of the {corner} corner")
    lines = [line for line in text.splitlines() if line.strip()]
    if lines:
        raise FlowError(f"check_setup at the {corner} corner: {lines[0].strip()} "
                        f"({len(lines)} lines in {path})")


def read_derate(path):
    """Smallest early and late derate in % on cell and net delays of an SDC.

    A set_timing_derate line without -cell_delay or -net_delay covers both,
    and one without -data or -clock covers both kinds of path. The last line
    that covers a case sets it, and a case that no line covers raises.
    """
    text = read_text(path, "SDC of the routed design")
    factors = {}
    for options in DERATE.findall(text):
        words = options.split()
        if "-cell_check" in words:
            continue
        values = [word for word in words if not word.startswith("-")]
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        if len(values) != 1 or len(sides) != 1:
            raise FlowError(f"unread derate line: set_timing_derate{options}")
        try:
            factor = float(values[0])
        except ValueError:
            raise FlowError(f"unread derate line: set_timing_derate{options}") from None
        delays = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        paths = [kind for kind in ("data", "clock") if f"-{kind}" in words] or ["data", "clock"]
        for delay in delays:
            for kind in paths:
                factors[(sides[0], delay, kind)] = factor
    margins = []
    for side in ("early", "late"):
        for delay in ("cell", "net"):
            for kind in ("data", "clock"):
                if (side, delay, kind) not in factors:
                    raise FlowError(f"{path} sets no {side} derate on {delay} delays of {kind} paths")
                factor = factors[(side, delay, kind)]
                margins.append(100 * (1 - factor) if side == "early" else 100 * (factor - 1))
    return min(margins)


def read_route_violations(path):
    """Violations left by the detailed router, its last count in the log."""
    text = read_text(path, "detailed route log")
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError(f"{path} holds no count of violations")
    return int(counts[-1])


def figures(folders):
    """Figures of a finished run from the flow's reports, logs and results."""
    timings = {}
    for corner in CORNERS:
        read_checks(folders["reports"] / f"7_timing_{corner}_checks.rpt", corner)
        timings[corner] = read_timing(folders["reports"] / f"7_timing_{corner}.rpt", corner)
    periods = {timing["period_ps"] for timing in timings.values()}
    if len(periods) != 1:
        raise FlowError(f"the corners read different periods {sorted(periods)} ps")
    values = {
        "setup_slack_ns": min(timing["setup_ps"] for timing in timings.values()) / 1000,
        "hold_slack_ns": min(timing["hold_ps"] for timing in timings.values()) / 1000,
        "period_ns": periods.pop() / 1000,
        "derate_pct": read_derate(folders["results"] / "6_final.sdc"),
        "route_violations": read_route_violations(folders["logs"] / "5_2_route.log"),
        "clock_to_output_ns": timings["slow"]["clock_to_output_ps"] / 1000,
    }
    for corner, timing in timings.items():
        values[f"setup_slack_{corner}_ns"] = timing["setup_ps"] / 1000
        values[f"hold_slack_{corner}_ns"] = timing["hold_ps"] / 1000
    return values


def report_lines(values):
    lines = []
    for name, value in values.items():
        text = f"{value:d}" if isinstance(value, int) else f"{value:.4f}"
        lines.append(f"{name} = {text}")
    return lines


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def read_cpu(path):
    """User plus system seconds from /usr/bin/time -f '%U %S'."""
    words = read_text(path, "CPU time of a step").split()
    try:
        user, system = (float(word) for word in words[-2:])
    except ValueError:
        raise FlowError(f"{path} holds no CPU time") from None
    return user + system


def run_step(name, command, folder, environment):
    """Run one step under /usr/bin/time; its CPU seconds, or raise on failure."""
    log = folder / f"{name}.log"
    timing = folder / f"{name}.time"
    timing.unlink(missing_ok=True)
    with open(log, "w") as output:
        result = subprocess.run([TIME, "-o", str(timing), "-f", "%U %S", *command],
                                cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"step {name} exited with {result.returncode}, see {log}")
    return read_cpu(timing)


def run_flow(folder):
    """Run the flow and both timing sessions; folders and CPU seconds."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the stock flow")
    if not os.access(TIME, os.X_OK):
        raise FlowError(f"{TIME} not found")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found, the flow cannot run")
    for path in (CONFIG, TIMING_SCRIPT):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    # A fresh WORK_HOME, since make would take old results as up to date.
    work_home = folder / "orfs"
    if work_home.exists():
        shutil.rmtree(work_home)
    work_home.mkdir(parents=True)
    environment = {key: value for key, value in os.environ.items() if key not in MAKE_VARIABLES}
    make = ["make", "-f", str(Path(flow_home) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG.resolve()}", f"WORK_HOME={work_home.resolve()}", "NUM_CORES=2"]

    cpu = run_step("flow", [*make, TARGET], folder, environment)
    for corner in CORNERS:
        cpu += run_step(f"timing_{corner}",
                        [*make, "run", f"RUN_SCRIPT={TIMING_SCRIPT.resolve()}",
                         f"RUN_LOG_NAME_STEM=7_timing_{corner}"],
                        folder, {**environment, "FLOW_TIMING_CORNER": corner})
    return flow_folders(work_home), cpu


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/flow_bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        folders, cpu = run_flow(folder)
        values = figures(folders)
    except FlowError as failure:
        print(f"flow bench failed: {failure}", file=sys.stderr)
        return 1
    own = resource.getrusage(resource.RUSAGE_SELF)
    values["cpu_min"] = (cpu + own.ru_utime + own.ru_stime) / 60
    for line in report_lines(values):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
