# ============================================================================
# test_flow_bench.py          report parsing of the flow bench
# ============================================================================

import shutil
from pathlib import Path

import pytest

from benches import flow_bench
from benches.flow_bench import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def finished_run(tmp_path, leave_out=()):
    """A WORK_HOME laid out as the flow leaves it, from the case excerpts."""
    folders = flow_bench.flow_folders(tmp_path / "orfs")
    files = {
        ("reports", "7_timing_slow.rpt"): "timing_slow.rpt",
        ("reports", "7_timing_fast.rpt"): "timing_fast.rpt",
        ("reports", "7_timing_slow_checks.rpt"): "checks_clean.rpt",
        ("reports", "7_timing_fast_checks.rpt"): "checks_clean.rpt",
        ("results", "6_final.sdc"): "final.sdc",
        ("logs", "5_2_route.log"): "route.log",
    }
    for (kind, name), case in files.items():
        folders[kind].mkdir(parents=True, exist_ok=True)
        if name not in leave_out:
            shutil.copy(CASES / case, folders[kind] / name)
    return folders


# ----------------------------------------------------------------------------
# Timing summaries
# ----------------------------------------------------------------------------

def test_timing_summary_read():
    assert flow_bench.read_timing(CASES / "timing_slow.rpt", "slow") \
        == {"period_ps": 1250.0, "setup_ps": 41.25, "hold_ps": 18.75, "clock_to_output_ps": 212.5}


def test_timing_summary_missing_fails(tmp_path):
    with pytest.raises(FlowError, match="no timing summary"):
        flow_bench.read_timing(tmp_path / "7_timing_slow.rpt", "slow")


# case, corner read, failure
UNREAD_SUMMARIES = {
    "without_slack_line":      ("timing_no_slack.rpt", "slow", "0 worst max slack lines"),
    "without_clock_to_output": ("timing_no_clock_to_output.rpt", "slow",
                                "0 clock to output lines"),
    "cut_short":               ("timing_unfinished.rpt", "slow", "stops before its end"),
    "other_corner":            ("timing_slow.rpt", "fast", "not the fast corner"),
}


@pytest.mark.parametrize("name", sorted(UNREAD_SUMMARIES))
def test_timing_summary_unread_fails(name):
    case, corner, failure = UNREAD_SUMMARIES[name]
    with pytest.raises(FlowError, match=failure):
        flow_bench.read_timing(CASES / case, corner)


def test_constraint_checks():
    flow_bench.read_checks(CASES / "checks_clean.rpt", "slow")
    with pytest.raises(FlowError, match="2 unconstrained endpoints"):
        flow_bench.read_checks(CASES / "checks_unconstrained.rpt", "slow")


# ----------------------------------------------------------------------------
# Derate and router
# ----------------------------------------------------------------------------

def test_derate_on_cells_and_nets():
    assert flow_bench.read_derate(CASES / "final.sdc") == pytest.approx(5.0)


def test_derate_split_takes_the_smallest():
    # nets 3 % early, cells 5 %, the cell check derate left out
    assert flow_bench.read_derate(CASES / "final_split_derate.sdc") == pytest.approx(3.0)


def test_derate_missing_on_nets_fails():
    with pytest.raises(FlowError, match="no early derate on net delays"):
        flow_bench.read_derate(CASES / "final_no_net_derate.sdc")


def test_route_violations_last_count():
    assert flow_bench.read_route_violations(CASES / "route.log") == 2


def test_route_log_without_count_fails(tmp_path):
    with pytest.raises(FlowError, match="no count of violations"):
        flow_bench.read_route_violations(CASES / "route_no_count.log")
    with pytest.raises(FlowError, match="no detailed route log"):
        flow_bench.read_route_violations(tmp_path / "5_2_route.log")


# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------

def test_figures_take_the_worst_corner(tmp_path):
    values = flow_bench.figures(finished_run(tmp_path))
    # setup is worst at slow, hold at fast
    assert values["setup_slack_ns"] == pytest.approx(0.04125)
    assert values["hold_slack_ns"] == pytest.approx(-0.0065)
    assert values["period_ns"] == pytest.approx(1.25)
    assert values["derate_pct"] == pytest.approx(5.0)
    assert values["route_violations"] == 2
    # clock-to-output at the slow corner alone
    assert values["clock_to_output_ns"] == pytest.approx(0.2125)
    assert values["setup_slack_fast_ns"] == pytest.approx(0.512)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.01875)


def test_figures_missing_report_fails(tmp_path):
    folders = finished_run(tmp_path, leave_out={"7_timing_fast.rpt"})
    with pytest.raises(FlowError, match="no timing summary of the fast corner"):
        flow_bench.figures(folders)


def test_figures_unconstrained_corner_fails(tmp_path):
    folders = finished_run(tmp_path)
    shutil.copy(CASES / "checks_unconstrained.rpt", folders["reports"] / "7_timing_fast_checks.rpt")
    with pytest.raises(FlowError, match="check_setup at the fast corner"):
        flow_bench.figures(folders)


def test_figure_lines():
    lines = flow_bench.report_lines({"setup_slack_ns": -0.0125, "route_violations": 0})
    assert lines == ["setup_slack_ns = -0.0125", "route_violations = 0"]


def test_cpu_time_read(tmp_path):
    timing = tmp_path / "flow.time"
    timing.write_text("431.20 12.85\n")
    assert flow_bench.read_cpu(timing) == pytest.approx(444.05)
    timing.write_text("Command exited with non-zero status 2\n")
    with pytest.raises(FlowError, match="no CPU time"):
        flow_bench.read_cpu(timing)
