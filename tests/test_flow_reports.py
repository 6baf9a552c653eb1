# ---------------------------------------------------------------------------
# test_flow_reports.py  Flow bench readers of the timing session and routing
# ---------------------------------------------------------------------------
# None of these runs the flow: the timing session's output, the router's
# violation report and its metrics are typed-in excerpts.

import importlib.util
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_bench", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
sys.modules["flow_bench"] = flow
spec.loader.exec_module(flow)


def case(name):
    return (CASES / name).read_text()


def routed(tmp_path, report="route_drc.rpt", metrics="route_metrics.json"):
    """A run folder holding the router's report and metrics."""
    reports = flow.stage_folder(tmp_path, "reports")
    logs = flow.stage_folder(tmp_path, "logs")
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if report:
        shutil.copy(CASES / report, reports / "5_route_drc.rpt")
    if metrics:
        shutil.copy(CASES / metrics, logs / "5_2_route.json")
    return tmp_path


# ---------------------------------------------------------------------------
# Timing session
# ---------------------------------------------------------------------------

def test_slacks_in_ps_come_out_in_ns():
    figures = flow.parse_timing(case("timing_ps.txt"))
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.0406812)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0282663)
    assert figures["cells"] == 4395
    assert figures["utilisation"] == pytest.approx(517.619 / 1131.76)


def test_slacks_in_ns_read_alike():
    in_ps = flow.parse_timing(case("timing_ps.txt"))
    in_ns = flow.parse_timing(case("timing_ns.txt"))
    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
                 "hold_slack_fast_ns"):
        assert in_ns[name] == pytest.approx(in_ps[name])


def test_unit_is_required():
    text = case("timing_ps.txt").replace("flow: unit time 1ps\n", "")
    with pytest.raises(flow.BenchError, match="time unit"):
        flow.parse_timing(text)


@pytest.mark.parametrize("unit", ["1kps", "10ps", "ps"])
def test_odd_unit_is_refused(unit):
    text = case("timing_ps.txt").replace("1ps", unit)
    with pytest.raises(flow.BenchError, match="time unit"):
        flow.parse_timing(text)


def test_garbled_slack_is_refused():
    with pytest.raises(flow.BenchError, match="not a number"):
        flow.parse_timing(case("timing_garbled.txt"))


def test_stopped_session_is_refused():
    with pytest.raises(flow.BenchError, match="end line"):
        flow.parse_timing(case("timing_stopped.txt"))


def test_empty_session_is_refused():
    with pytest.raises(flow.BenchError, match="end line"):
        flow.parse_timing("")


def test_missing_corner_is_refused():
    text = case("timing_ps.txt").replace("flow: hold fast 28.2663\n", "")
    with pytest.raises(flow.BenchError, match="hold at fast"):
        flow.parse_timing(text)


@pytest.mark.parametrize("change, reason", [
    (("flow: max_fanout 0", "flow: max_fanout 0\nflow: max_fanout 1"), "twice"),
    (("flow: max_slew 0", "flow: max_slew 1.5"), "not a count"),
    (("flow: setup slow 40.6812", "flow: setup slow 1e+30"), "no path was timed"),
    (("flow: cells 4395", "flow: cells 4395 cells"), "cannot be parsed"),
    (("flow: end", "flow: end\nflow: cells 1"), "after the end"),
])
def test_inconsistent_session_is_refused(change, reason):
    text = case("timing_ps.txt").replace(*change)
    with pytest.raises(flow.BenchError, match=reason):
        flow.parse_timing(text)


def test_antenna_count_must_match_the_checker():
    text = case("timing_ps.txt").replace("flow: antenna_nets 0", "flow: antenna_nets 2")
    with pytest.raises(flow.BenchError, match="antenna checker reported"):
        flow.parse_timing(text)


def test_antenna_checker_line_is_required():
    text = case("timing_ps.txt").replace("[INFO ANT-0002] Found 0 net violations.\n", "")
    with pytest.raises(flow.BenchError, match="antenna checker reported"):
        flow.parse_timing(text)


# ---------------------------------------------------------------------------
# Worst corner and total
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("slow, fast", [(40.0, 90.0), (90.0, 40.0)])
def test_worst_corner_is_taken(slow, fast):
    text = case("timing_ps.txt")
    text = text.replace("setup slow 40.6812", f"setup slow {slow}")
    text = text.replace("setup fast 268.3", f"setup fast {fast}")
    text = text.replace("hold slow 96.2", f"hold slow {fast + 5}")
    text = text.replace("hold fast 28.2663", f"hold fast {slow + 5}")
    figures = flow.combine(flow.parse_timing(text), {"drc": 0})
    assert figures["setup_slack_ns"] == pytest.approx(0.040)
    assert figures["hold_slack_ns"] == pytest.approx(0.045)


def test_negative_slack_is_kept():
    text = case("timing_ps.txt").replace("hold fast 28.2663", "hold fast -12.5")
    figures = flow.combine(flow.parse_timing(text), {"drc": 0})
    assert figures["hold_slack_ns"] == pytest.approx(-0.0125)


def test_violations_add_every_count():
    figures = flow.combine(flow.parse_timing(case("timing_ns.txt")), {"drc": 2})
    assert figures["violations"] == 2 + 3 + 2 + 1 + 0
    assert figures["antenna"] == 3


# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------

def test_markers_are_counted(tmp_path):
    assert flow.routing_figures(routed(tmp_path)) == {"drc": 2}


def test_clean_route_has_empty_report(tmp_path):
    folder = routed(tmp_path, report=None)
    (flow.stage_folder(folder, "reports") / "5_route_drc.rpt").write_text("")
    metrics = json.loads(case("route_metrics.json"))
    metrics["detailedroute__route__drc_errors"] = 0
    (flow.stage_folder(folder, "logs") / "5_2_route.json").write_text(json.dumps(metrics))
    assert flow.routing_figures(folder) == {"drc": 0}


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(flow.BenchError, match="5_route_drc.rpt is missing"):
        flow.routing_figures(routed(tmp_path, report=None))


def test_missing_metrics_are_refused(tmp_path):
    with pytest.raises(flow.BenchError, match="5_2_route.json is missing"):
        flow.routing_figures(routed(tmp_path, metrics=None))


def test_garbled_marker_is_refused(tmp_path):
    with pytest.raises(flow.BenchError, match="line 3 cannot be parsed"):
        flow.routing_figures(routed(tmp_path, report="route_drc_garbled.rpt"))


def test_marker_without_box_is_refused(tmp_path):
    folder = routed(tmp_path)
    report = flow.stage_folder(folder, "reports") / "5_route_drc.rpt"
    lines = report.read_text().splitlines()
    report.write_text("\n".join(lines[:2] + lines[3:]) + "\n")
    with pytest.raises(flow.BenchError, match="has no box"):
        flow.routing_figures(folder)


def test_count_must_match_the_router(tmp_path):
    folder = routed(tmp_path)
    report = flow.stage_folder(folder, "reports") / "5_route_drc.rpt"
    report.write_text("\n".join(report.read_text().splitlines()[:3]) + "\n")
    with pytest.raises(flow.BenchError, match="holds 1 markers, the router counted 2"):
        flow.routing_figures(folder)


@pytest.mark.parametrize("value", ["2", 2.5, -1, None])
def test_metric_must_be_a_count(tmp_path, value):
    folder = routed(tmp_path)
    metrics = json.loads(case("route_metrics.json"))
    metrics["detailedroute__route__drc_errors"] = value
    (flow.stage_folder(folder, "logs") / "5_2_route.json").write_text(json.dumps(metrics))
    with pytest.raises(flow.BenchError, match="not a count"):
        flow.routing_figures(folder)


# ---------------------------------------------------------------------------
# Constraints
# ---------------------------------------------------------------------------

def test_committed_constraints_carry_the_derates():
    flow.check_derates()


def test_constraints_without_late_derate_are_refused(tmp_path):
    path = tmp_path / "constraint.sdc"
    path.write_text("set_timing_derate -early 0.95\n")
    with pytest.raises(flow.BenchError, match="derates"):
        flow.check_derates(path)
