import shutil
from pathlib import Path

import pytest

from adc import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def text(name):
    return (CASES / name).read_text()


def reversed_paths(report):
    blocks = report.split("Startpoint:")[1:]
    return "".join("Startpoint:" + block for block in reversed(blocks))


def work_folder(root):
    layout = {
        flow.STAGES / "5_2_route.log": "route.log",
        flow.REPORTS / "5_route_drc.rpt": "route_drc.rpt",
        flow.TIMING / "slow_setup.rpt": "setup.rpt",
        flow.TIMING / "fast_hold.rpt": "hold.rpt",
        flow.TIMING / "slow_electrical.rpt": "slow_electrical.rpt",
        flow.TIMING / "fast_electrical.rpt": "fast_electrical.rpt",
    }
    for target, case in layout.items():
        (root / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, root / target)
    return root


def test_figures_known_answer(tmp_path):
    result = flow.figures(work_folder(tmp_path))
    # two routing entries, one antenna net, one slew violation at the slow corner
    assert result["violations"] == 4
    assert result["setup_slack_ns"] == pytest.approx(276.4474, abs=1e-6)
    assert result["hold_slack_ns"] == pytest.approx(-0.0421, abs=1e-6)


@pytest.mark.parametrize("order", [lambda report: report, reversed_paths])
def test_setup_worst_in_either_order(order):
    assert flow.worst_slack(order(text("setup.rpt")), "max") == pytest.approx(276.4474, abs=1e-6)


@pytest.mark.parametrize("order", [lambda report: report, reversed_paths])
def test_hold_worst_in_either_order(order):
    assert flow.worst_slack(order(text("hold.rpt")), "min") == pytest.approx(-0.0421, abs=1e-6)


def test_route_and_antenna_counts():
    assert flow.route_violations(text("route_drc.rpt"), text("route.log")) == 2
    assert flow.antenna_violations(text("route.log")) == 1


def test_clean_route_has_an_empty_report():
    log = text("route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert flow.route_violations("", log) == 0


@pytest.mark.parametrize(
    "report, path_type",
    [
        ("", "max"),
        ("No paths found.\n", "max"),
        (text("setup.rpt"), "min"),
        (text("hold.rpt").replace("-0.0421   slack (VIOLATED)", "-0.0421   slack (MET)"), "min"),
        (text("setup.rpt").replace("276.4474   slack (MET)", "INF   slack (MET)"), "max"),
        (text("setup.rpt").replace("Path Type: max\n", "", 1), "max"),
        (text("setup.rpt").replace("282.6978", "1e+30"), "max"),
    ],
)
def test_garbled_timing_report_raises(report, path_type):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(report, path_type)


@pytest.mark.parametrize(
    "report, log",
    [
        (text("route_drc.rpt"), ""),
        (text("route_drc.rpt"), text("route.log").replace("violations = 2.", "violations = 3.")),
        ("", text("route.log")),
        (text("route_drc.rpt") + "garbage\n", text("route.log")),
    ],
)
def test_garbled_route_report_raises(report, log):
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


def test_missing_antenna_check_raises():
    log = "\n".join(line for line in text("route.log").splitlines() if "ANT-0002" not in line)
    with pytest.raises(flow.FlowError):
        flow.antenna_violations(log)


@pytest.mark.parametrize(
    "report",
    [
        "",
        "max slew violations 0\nmax capacitance violations 0\n",
        "max slew violations 0\nmax capacitance violations x\nmax fanout violations 0\n",
        "max slew violations 0\nmax slew violations 1\nmax capacitance violations 0\n"
        "max fanout violations 0\n",
    ],
)
def test_garbled_electrical_report_raises(report):
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(report)


@pytest.mark.parametrize(
    "missing",
    [
        flow.STAGES / "5_2_route.log",
        flow.REPORTS / "5_route_drc.rpt",
        flow.TIMING / "slow_setup.rpt",
        flow.TIMING / "fast_hold.rpt",
        flow.TIMING / "fast_electrical.rpt",
    ],
)
def test_missing_report_raises(tmp_path, missing):
    work = work_folder(tmp_path)
    (work / missing).unlink()
    with pytest.raises(flow.FlowError):
        flow.figures(work)
