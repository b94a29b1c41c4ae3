import importlib.util
import io
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lenif.measure import MeasureError

spec = importlib.util.spec_from_file_location("flow", ROOT / "benches" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

CASES = ROOT / "tests" / "cases" / "flow"


def work_tree(folder, route="route_clean", slack="slack_known", metrics="metrics_known", drop=()):
    """A flow folder laid out as ORFS writes it, from the hand-written cases."""
    logs = folder / "logs" / flow.STAGE
    reports = folder / "reports" / flow.STAGE
    results = folder / "results" / flow.STAGE
    for path in (logs, reports, results):
        path.mkdir(parents=True)
    files = {
        logs / "5_2_route.log": CASES / f"{route}.log",
        reports / "5_route_drc.rpt": CASES / f"{route}.rpt",
        reports / "6_corner_slack.rpt": CASES / f"{slack}.rpt",
        logs / "6_report.json": CASES / f"{metrics}.json",
    }
    for target, source in files.items():
        if target.name not in drop:
            shutil.copy(source, target)
    if "6_report.log" not in drop:
        (logs / "6_report.log").write_text("extract_parasitics -ext_model_file rcx_patterns.rules\n")
    if "6_final.spef" not in drop:
        (results / "6_final.spef").write_text("*SPEF \"IEEE 1481-1998\"\n")
    return folder


def test_known_answer(tmp_path):
    route, slacks = flow.results(work_tree(tmp_path))
    assert (route.drc, route.antenna_nets, route.violations) == (0, 0, 0)
    assert flow.worst(slacks, "setup") == pytest.approx(8.9376)
    assert flow.worst(slacks, "hold") == pytest.approx(0.1077)

    stream = io.StringIO()
    flow.report(route, slacks, stream)
    lines = stream.getvalue().splitlines()
    assert "violations = 0" in lines
    assert "setup_slack_ns = 8.9376" in lines
    assert "hold_slack_ns = 0.1077" in lines
    assert "hold_slack_slow_ns = 0.4950" in lines


def test_last_router_count_and_final_antenna_check():
    route = flow.route_violations(CASES / "route_left.log", CASES / "route_left.rpt")
    assert (route.drc, route.antenna_nets, route.violations) == (2, 1, 3)


def test_worst_corner_in_both_orders():
    known = flow.corner_slacks(CASES / "slack_known.rpt")
    assert flow.worst(known, "setup") == known["slow", "setup"] == pytest.approx(8.9376)
    assert flow.worst(known, "hold") == known["fast", "hold"] == pytest.approx(0.1077)

    reversed_order = flow.corner_slacks(CASES / "slack_reversed.rpt")
    assert flow.worst(reversed_order, "setup") == reversed_order["fast", "setup"] == pytest.approx(3.25)
    assert flow.worst(reversed_order, "hold") == reversed_order["slow", "hold"] == pytest.approx(-0.03)


@pytest.mark.parametrize("case, says", [
    ("slack_missing", "no slack for fast hold"),
    ("slack_garbled", "not a number"),
    ("slack_unconstrained", "times no path"),
    ("slack_twice", "given twice"),
])
def test_bad_corner_report_fails(case, says):
    with pytest.raises(MeasureError, match=says):
        flow.corner_slacks(CASES / f"{case}.rpt")


def test_unreadable_corner_line_fails(tmp_path):
    path = tmp_path / "6_corner_slack.rpt"
    path.write_text((CASES / "slack_known.rpt").read_text() + "typical setup 3.0\n")
    with pytest.raises(MeasureError, match="unreadable line"):
        flow.corner_slacks(path)


@pytest.mark.parametrize("route, says", [
    ("route_unfinished", "did not complete"),
    ("route_garbled", "unreadable line"),
    ("route_no_antenna", "no antenna check"),
])
def test_bad_route_log_fails(route, says):
    with pytest.raises(MeasureError, match=says):
        flow.route_violations(CASES / f"{route}.log", CASES / "route_clean.rpt")


def test_router_report_must_agree_with_log():
    with pytest.raises(MeasureError, match="lists 2 violations where"):
        flow.route_violations(CASES / "route_clean.log", CASES / "route_left.rpt")


@pytest.mark.parametrize("drop", ["5_2_route.log", "5_route_drc.rpt", "6_corner_slack.rpt", "6_report.json", "6_final.spef"])
def test_missing_report_fails(tmp_path, drop):
    with pytest.raises(MeasureError):
        flow.results(work_tree(tmp_path, drop=(drop,)))


@pytest.mark.parametrize("metrics, says", [
    ("metrics_disagree", "finish__timing__hold__ws is 0.495012 ns"),
    ("metrics_no_hold", "no number under finish__timing__hold__ws"),
])
def test_metrics_must_agree(tmp_path, metrics, says):
    with pytest.raises(MeasureError, match=says):
        flow.results(work_tree(tmp_path, metrics=metrics))


def test_estimated_parasitics_fail(tmp_path):
    folder = work_tree(tmp_path)
    (folder / "logs" / flow.STAGE / "6_report.log").write_text("OpenRCX is not enabled for this platform.\n")
    with pytest.raises(MeasureError, match="no extracted parasitics"):
        flow.results(folder)


def test_flow_error_fails(tmp_path, monkeypatch):
    (tmp_path / "fails.sh").write_text("echo '[ERROR GPL-0301] Utilization exceeds 100%.'\nexit 2\n")
    monkeypatch.setattr(flow, "SCRIPT", "fails.sh")
    with pytest.raises(MeasureError, match="exit code 2"):
        flow.run_flow(tmp_path, tmp_path / "flow.log")
    assert "GPL-0301" in (tmp_path / "flow.log").read_text()


def test_flow_time_out_fails(tmp_path, monkeypatch):
    (tmp_path / "hangs.sh").write_text("sleep 60 &\necho $! > child.pid\nwait\n")
    monkeypatch.setattr(flow, "SCRIPT", "hangs.sh")
    monkeypatch.setattr(flow, "TIMEOUT", 1)
    with pytest.raises(MeasureError, match="ran past 1 s"):
        flow.run_flow(tmp_path, tmp_path / "flow.log")
    child = int((tmp_path / "child.pid").read_text())
    assert not Path(f"/proc/{child}").exists() or "zombie" in Path(f"/proc/{child}/status").read_text()
