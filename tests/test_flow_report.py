# ------------------------------------------------------------------------------
#  test_flow_report.py   known answers for the flow's slack and violations
# ------------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

TOOLS = pathlib.Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))
import flow_report  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CLEAN = CASES / "flow_drc_clean.lyrdb"


def write_corner(path, corner, setup, hold, route_drc=0, antenna=0, constrained="yes"):
    path.write_text("[INFO ORD-0030] Using 1 thread(s).\n"
                    f"flow_report corner {corner}\n"
                    f"flow_report constrained {constrained}\n"
                    f"flow_report setup_slack {setup}\n"
                    f"flow_report hold_slack {hold}\n"
                    f"flow_report route_drc {route_drc}\n"
                    f"flow_report antenna {antenna}\n")
    return path


def run(*paths):
    done = subprocess.run([sys.executable, str(TOOLS / "flow_report.py"), *map(str, paths)],
                          capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return done.returncode, figures


# ------------------------------------------------------------------------------
#  Known answers
# ------------------------------------------------------------------------------

def test_corner_report_gives_its_slacks():
    figures = flow_report.read_corner(CASES / "flow_report_slow.log")
    assert figures == {"corner": "slow", "setup_slack": 37.4947, "hold_slack": 1.7493, "route_drc": 0, "antenna": 0}


def test_negative_slack_keeps_its_sign(tmp_path):
    figures = flow_report.read_corner(write_corner(tmp_path / "fast.log", "fast", 48.8771, -0.0625))
    assert figures["hold_slack"] == -0.0625


def test_drc_items_are_counted():
    assert flow_report.read_drc(CLEAN) == 0
    assert flow_report.read_drc(CASES / "flow_drc_two.lyrdb") == 2


def test_violations_add_drc_routing_and_antenna(tmp_path):
    slow = write_corner(tmp_path / "slow.log", "slow", 37.5, 1.75, route_drc=1, antenna=3)
    fast = write_corner(tmp_path / "fast.log", "fast", 48.9, 0.19, route_drc=1, antenna=3)
    status, figures = run(CASES / "flow_drc_two.lyrdb", slow, fast)
    assert status == 0
    assert figures["violations"] == 6


# ------------------------------------------------------------------------------
#  Worst over corners, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_of_each_slack_in_either_order(tmp_path, order):
    reports = {"slow": write_corner(tmp_path / "slow.log", "slow", 37.4947, 1.7493),
               "fast": write_corner(tmp_path / "fast.log", "fast", 48.8771, 0.1873)}
    status, figures = run(CLEAN, *(reports[name] for name in order))
    assert status == 0
    assert figures == {"violations": 0, "setup_slack": 37.4947, "hold_slack": 0.1873}


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_counts_in_either_order(tmp_path, order):
    reports = {"slow": write_corner(tmp_path / "slow.log", "slow", 37.5, 1.75, route_drc=2),
               "fast": write_corner(tmp_path / "fast.log", "fast", 48.9, 0.19, antenna=1)}
    status, figures = run(CLEAN, *(reports[name] for name in order))
    assert status == 0
    assert figures["violations"] == 3


# ------------------------------------------------------------------------------
#  Reports that must fail
# ------------------------------------------------------------------------------

def test_missing_corner_report_fails(tmp_path):
    status, figures = run(CLEAN, CASES / "flow_report_slow.log", tmp_path / "fast.log")
    assert status != 0
    assert figures == {}


def test_missing_drc_report_fails(tmp_path):
    status, figures = run(tmp_path / "6_drc.lyrdb", CASES / "flow_report_slow.log")
    assert status != 0
    assert figures == {}


def test_truncated_corner_report_fails():
    status, figures = run(CLEAN, CASES / "flow_report_slow.log", CASES / "flow_report_truncated.log")
    assert status != 0
    assert figures == {}


def test_truncated_drc_report_fails():
    status, figures = run(CASES / "flow_drc_truncated.lyrdb", CASES / "flow_report_slow.log")
    assert status != 0
    assert figures == {}


@pytest.mark.parametrize("setup, hold, constrained", [
    ("37.49ns", "1.75", "yes"),
    ("1e+30", "1.75", "yes"),
    ("37.49", "nan", "yes"),
    ("37.49", "1.75", "no"),
])
def test_garbled_or_untimed_corner_fails(tmp_path, setup, hold, constrained):
    report = write_corner(tmp_path / "slow.log", "slow", setup, hold, constrained=constrained)
    with pytest.raises(flow_report.FlowReportError):
        flow_report.read_corner(report)


def test_figure_given_twice_fails(tmp_path):
    report = write_corner(tmp_path / "slow.log", "slow", 37.49, 1.75)
    report.write_text(report.read_text() + "flow_report hold_slack 2.5\n")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.read_corner(report)


def test_unknown_figure_fails(tmp_path):
    report = write_corner(tmp_path / "slow.log", "slow", 37.49, 1.75)
    report.write_text(report.read_text() + "flow_report hold 2.5\n")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.read_corner(report)


def test_same_corner_twice_fails(tmp_path):
    first = write_corner(tmp_path / "first.log", "slow", 37.49, 1.75)
    second = write_corner(tmp_path / "second.log", "slow", 40.0, 2.0)
    status, figures = run(CLEAN, first, second)
    assert status != 0
    assert figures == {}


def test_other_xml_fails(tmp_path):
    other = tmp_path / "other.xml"
    other.write_text("<?xml version=\"1.0\"?>\n<layout><items></items></layout>\n")
    with pytest.raises(flow_report.FlowReportError):
        flow_report.read_drc(other)
