# ============================================================================
# test_flow.py
# Report parsing of the sequencer's flow script
# ============================================================================

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
SPEC  = importlib.util.spec_from_file_location("haboc_flow", ROOT / "flow" / "flow.py")


@pytest.fixture(scope="module")
def flow():
    module = importlib.util.module_from_spec(SPEC)
    SPEC.loader.exec_module(module)
    return module


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Routing and antenna violations
# ----------------------------------------------------------------------------

def test_drc_report_count(flow):
    assert flow.drc_count(case("route_drc.rpt")) == 3


def test_empty_drc_report_is_clean(flow):
    assert flow.drc_count("") == 0


def test_garbled_drc_report_fails(flow):
    text = case("route_drc.rpt").replace("on Layer Metal2", "on Metal2", 1)
    with pytest.raises(flow.FlowError):
        flow.drc_count(text)


def test_drc_report_without_box_fails(flow):
    text = case("route_drc.rpt") + "violation type: Short\n"
    with pytest.raises(flow.FlowError):
        flow.drc_count(text)


def test_antenna_report_counts_violated_nets(flow):
    assert flow.antenna_count(case("antennas.log")) == 1


def test_garbled_antenna_report_fails(flow):
    text = case("antennas.log").replace("Partial area ratio:  412.50", "Partial area ratio: n/a")
    with pytest.raises(flow.FlowError):
        flow.antenna_count(text)


def test_antenna_report_without_net_fails(flow):
    text = case("antennas.log").split("\n", 1)[1]
    with pytest.raises(flow.FlowError):
        flow.antenna_count(text)


def test_last_count_takes_the_last_line(flow):
    pattern = r"Number of violations = (\d+)\."
    falling = "Number of violations = 34.\nNumber of violations = 0.\n"
    rising = "Number of violations = 0.\nNumber of violations = 2.\n"
    assert flow.last_count(falling, pattern, "drc") == 0
    assert flow.last_count(rising, pattern, "drc") == 2


def test_route_violations_known(flow):
    drc, antenna = flow.route_violations(case("route_drc.rpt"), case("antennas.log"),
                                         case("route.log"))
    assert (drc, antenna) == (3, 1)


def test_route_log_without_final_count_fails(flow):
    log = "\n".join(line for line in case("route.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_drc.rpt"), case("antennas.log"), log)


def test_report_and_log_disagree_fails(flow):
    log = case("route.log").replace("Number of violations = 3.", "Number of violations = 0.")
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_drc.rpt"), case("antennas.log"), log)


def test_missing_report_fails(flow, tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_worst_slacks_setup_then_hold(flow):
    assert flow.worst_slacks(case("timing.log")) == (0.8981, -0.0123)


def test_missing_hold_slack_fails(flow):
    text = case("timing.log").replace("worst slack min -0.0123\n", "")
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


@pytest.mark.parametrize("value", ["INF", "1e+30", "-", "0.12ns"])
def test_untimed_or_garbled_slack_fails(flow, value):
    text = case("timing.log").replace("-0.0123", value)
    with pytest.raises(flow.FlowError):
        flow.worst_slacks(text)


def figure(lines, name):
    found = [line.split(" = ")[1] for line in lines if line.split(" = ")[0] == name]
    assert len(found) == 1
    return float(found[0])


@pytest.mark.parametrize("slacks, worst", [
    ({"slow": (0.90, 0.24), "fast": (1.44, 0.07)}, 0.07),
    ({"slow": (0.90, 0.07), "fast": (1.44, 0.24)}, 0.07),
    ({"slow": (-0.20, 0.30), "fast": (0.50, 0.10)}, -0.20),
    ({"slow": (0.50, 0.10), "fast": (-0.20, 0.30)}, -0.20),
])
def test_summary_takes_the_worst_corner(flow, slacks, worst):
    lines = flow.summary(3, 1, slacks, {}, 2048)
    assert figure(lines, "slack_ns") == pytest.approx(worst)
    assert figure(lines, "hold_slack_fast_ns") == pytest.approx(slacks["fast"][1])
    assert figure(lines, "setup_slack_slow_ns") == pytest.approx(slacks["slow"][0])


def test_summary_adds_drc_and_antenna(flow):
    lines = flow.summary(3, 1, {"slow": (1.0, 0.1), "fast": (1.0, 0.1)}, {}, 409600)
    assert figure(lines, "violations") == 4
    assert figure(lines, "gds_kb") == 400


# ----------------------------------------------------------------------------
# Liberty and area
# ----------------------------------------------------------------------------

def test_corner_libraries(flow):
    libraries = flow.corner_libraries(case("report.log"))
    assert libraries["slow"][0].endswith("sg13g2_stdcell_slow_1p08V_125C.lib")
    assert libraries["fast"][0].endswith("sg13g2_stdcell_fast_1p32V_m40C.lib")


def test_missing_fast_library_fails(flow):
    text = "\n".join(line for line in case("report.log").splitlines() if "-corner fast" not in line)
    with pytest.raises(flow.FlowError):
        flow.corner_libraries(text)


def test_design_figures(flow):
    figures = flow.design_figures(case("metrics.json"))
    assert figures["core_area_um2"] == pytest.approx(7264.86)
    assert figures["die_area_um2"] == pytest.approx(15050.4)
    assert figures["cell_count"] == 185
    assert figures["cell_area_um2"] == pytest.approx(3104.44)


def test_missing_metric_fails(flow):
    text = case("metrics.json").replace('"finish__design__core__area": 7264.86,', "")
    with pytest.raises(flow.FlowError):
        flow.design_figures(text)


def test_garbled_metrics_fail(flow):
    with pytest.raises(flow.FlowError):
        flow.design_figures(case("metrics.json")[:-20])


# ----------------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("flow_home", ["nokit", ""])
def test_script_fails_without_the_flow(tmp_path, flow_home):
    if flow_home:
        flow_home = str(tmp_path / flow_home)
    env = dict(os.environ, FLOW_HOME=flow_home)
    result = subprocess.run([sys.executable, str(ROOT / "flow" / "flow.py"),
                             "--work", str(ROOT / "build" / "flow_test")],
                            env=env, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert result.stdout == ""
