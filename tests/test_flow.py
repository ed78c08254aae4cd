# ------------------------------------------------------------------------------
# test_flow.py : report readers of the stock-flow bench
# ------------------------------------------------------------------------------

import pathlib
import sys

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402
from flow import ReportError  # noqa: E402


def corner(name):
    return (CASES / f"flow_timing_{name}.txt").read_text()


# ==============================================================================
# Slack
# ==============================================================================

def test_known_slack():
    text = corner("slow")
    assert flow.worst_slack(flow.section(text, "setup")) == pytest.approx(-0.123)
    assert flow.worst_slack(flow.section(text, "hold")) == pytest.approx(0.145)


def test_worst_path_named():
    paths = flow.worst_paths(flow.section(corner("slow"), "setup"))
    assert [path["slack"] for path in paths] == [-0.123, 2.5]
    assert paths[0]["Startpoint"].startswith("u_seq.count_hi_q[3]")
    assert paths[1]["Endpoint"].startswith("p_o[1]")
    assert paths[1]["Path Group"] == "clk_div_i"


def test_arrival_known_answer():
    assert flow.arrival_time(flow.section(corner("slow"), "setup")) == pytest.approx(20.623)


def test_arrival_missing_or_garbled_fails():
    with pytest.raises(ReportError):
        flow.arrival_time(flow.section(corner("fast"), "setup"))
    with pytest.raises(ReportError):
        flow.arrival_time(["  2.0.1   data arrival time"])


@pytest.mark.parametrize("order", [["slow", "fast"], ["fast", "slow"]])
def test_worst_of_two_corners(order):
    setup = {name: flow.worst_slack(flow.section(corner(name), "setup")) for name in order}
    hold = {name: flow.worst_slack(flow.section(corner(name), "hold")) for name in order}
    assert flow.worst_of_corners(setup) == (pytest.approx(-0.123), "slow")
    assert flow.worst_of_corners(hold) == (pytest.approx(0.020), "fast")


def test_no_corner_fails():
    with pytest.raises(ReportError):
        flow.worst_of_corners({})


def test_missing_slack_line_fails():
    with pytest.raises(ReportError):
        flow.worst_slack(flow.section(corner("no_slack"), "setup"))
    with pytest.raises(ReportError):
        flow.worst_slack(flow.section(corner("no_slack"), "hold"))


def test_garbled_slack_fails():
    with pytest.raises(ReportError):
        flow.worst_slack(flow.section(corner("garbled"), "setup"))


def test_missing_section_fails():
    with pytest.raises(ReportError):
        flow.section(corner("fast"), "setup endpoints")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ReportError):
        flow.read_report(tmp_path / "6_final.spef")


# ==============================================================================
# Routing, power and corners
# ==============================================================================

def test_drc_count():
    assert flow.count_drc((CASES / "flow_drc_3.rpt").read_text()) == 3
    assert flow.count_drc("") == 0


def test_drc_garbled_fails():
    with pytest.raises(ReportError):
        flow.count_drc("violation type: Short\n3 violations left\n")


def test_antenna_count():
    log = "[INFO ANT-0002] Found 2 net violations.\n[INFO ANT-0002] Found 0 net violations.\n"
    assert flow.count_antenna(log) == 0
    assert flow.count_antenna("[INFO ANT-0002] Found 4 net violations.\n") == 4


def test_antenna_missing_or_garbled_fails():
    with pytest.raises(ReportError):
        flow.count_antenna("[INFO DRT-0199]   Number of violations = 0.\n")
    with pytest.raises(ReportError):
        flow.count_antenna("[INFO ANT-0002] Found some net violations.\n")


def test_power_known_answer():
    lines = flow.section((CASES / "flow_power.txt").read_text(), "power")
    assert flow.total_power_mw(lines) == pytest.approx(0.62053)


def test_power_without_total_fails():
    with pytest.raises(ReportError):
        flow.total_power_mw(["Sequential 1e-4 1e-5 1e-9 1.1e-4 100.0%"])
    with pytest.raises(ReportError):
        flow.total_power_mw(["Total 1e-4 1e-5"])


def test_corner_libraries():
    log = ("read_liberty -corner slow /kit/lib/ss_100C_1v60.lib\n"
           "read_liberty -corner fast /kit/lib/ff_n40C_1v95.lib\n")
    assert flow.corner_libraries(log) == {"slow": ["/kit/lib/ss_100C_1v60.lib"],
                                          "fast": ["/kit/lib/ff_n40C_1v95.lib"]}
    with pytest.raises(ReportError):
        flow.corner_libraries("read_liberty -corner slow /kit/lib/ss_100C_1v60.lib\n")
