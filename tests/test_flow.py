# ==============================================================================
# test_flow.py  known-answer cases of the flow report parser
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402

CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# Slack per corner
# ------------------------------------------------------------------------------

def test_slacks_known_answer():
    slacks = flow.worst_slacks(case("flow_corners.rpt"))
    assert slacks == {("setup", "slow"): -0.250, ("hold", "slow"): 0.120,
                      ("setup", "fast"): 2.000, ("hold", "fast"): -0.030}


def test_slacks_worst_in_both_orders():
    text = case("flow_corners.rpt")
    first = text.index("Startpoint: paddr[3]")
    second = text.index("Startpoint: counter.count[9]")
    end = text.index("===", second)
    swapped = text[:first] + text[second:end].rstrip("\n") + "\n\n\n" + text[first:second] + text[end:]
    assert flow.worst_slacks(swapped)[("setup", "slow")] == -0.250


def test_slacks_refuse_a_path_of_the_other_corner():
    text = case("flow_corners.rpt").replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(flow.FlowError, match="corner"):
        flow.worst_slacks(text)


def test_slacks_refuse_a_hold_path_under_setup():
    text = case("flow_corners.rpt").replace("Path Type: max", "Path Type: min", 1)
    with pytest.raises(flow.FlowError, match="type"):
        flow.worst_slacks(text)


def test_slacks_refuse_a_missing_section():
    text = case("flow_corners.rpt")
    cut = text[:text.index("finish hold fast")]
    with pytest.raises(flow.FlowError, match="hold fast"):
        flow.worst_slacks(cut)


@pytest.mark.parametrize("text", ["", "No paths found.\n", "finish setup slow\nNo paths found.\n"])
def test_slacks_refuse_empty_reports(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def test_slacks_refuse_a_garbled_slack_line():
    text = case("flow_corners.rpt").replace("0.120   slack (MET)", "0.1?0   slack (MET)")
    with pytest.raises(flow.FlowError, match="hold slow"):
        flow.worst_slacks(text)


def test_slacks_refuse_a_sign_against_the_verdict():
    text = case("flow_corners.rpt").replace("2.000   slack (MET)", "2.000   slack (VIOLATED)")
    with pytest.raises(flow.FlowError, match="marked"):
        flow.worst_slacks(text)


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_drc_known_count():
    assert flow.drc_count(case("flow_drc.rpt")) == 3


def test_drc_clean_report_is_empty():
    assert flow.drc_count("") == 0


def test_drc_refuses_garbled_text():
    with pytest.raises(flow.FlowError):
        flow.drc_count("[ERROR DRT-0073] no access point\n")


def test_drc_refuses_a_missing_report(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read(tmp_path / "5_route_drc.rpt")


@pytest.mark.parametrize("value", [None, "0", True])
def test_metric_refuses_non_numbers(value):
    with pytest.raises(flow.FlowError):
        flow.metric({"detailedroute__route__drc_errors": value}, "detailedroute__route__drc_errors")


def test_metric_refuses_a_missing_key():
    with pytest.raises(flow.FlowError, match="missing"):
        flow.metric({}, "detailedroute__route__drc_errors")


# ------------------------------------------------------------------------------
# Power and the bus clock buffer
# ------------------------------------------------------------------------------

def test_power_known_answer():
    assert flow.power_by_corner(case("flow_power.rpt")) == {"slow": 1.63e-03, "fast": 2.71e-03}


def test_power_refuses_a_missing_corner():
    text = case("flow_power.rpt")
    with pytest.raises(flow.FlowError, match="fast"):
        flow.power_by_corner(text[:text.index("Corner: fast")])


def test_power_refuses_a_garbled_total():
    text = case("flow_power.rpt").replace("2.71e-03 100.0%", "2.7le-03 100.0%")
    with pytest.raises(flow.FlowError, match="fast"):
        flow.power_by_corner(text)


def test_pclk_driver_known_answer():
    assert flow.port_driver(case("flow_netlist.v"), "pclk") == "sg13g2_buf_4"


def test_pclk_driver_refuses_a_bare_port():
    text = case("flow_netlist.v").replace(".X(pclk)", ".X(net38)")
    with pytest.raises(flow.FlowError, match="pclk"):
        flow.port_driver(text, "pclk")


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def test_bench_refuses_to_run_outside_signoff():
    env = {"PATH": "/usr/bin:/bin", "FLOW_HOME": "/nonexistent"}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")], env=env,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
