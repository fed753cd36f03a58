# ------------------------------------------------------------------------------
# test_flow.py    report parsing of the flow bench
# ------------------------------------------------------------------------------
import json
import os
import subprocess
import sys

import pytest

import flow

CASES = flow.ROOT / "tests" / "cases"


def case(name):
    return flow.read_report(CASES / name)


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

def test_violations_come_from_the_last_pass():
    assert flow.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 4


def test_clean_route_has_an_empty_report():
    log = "[INFO DRT-0199]   Number of violations = 13.\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(log, "") == 0


def test_report_that_disagrees_with_the_log_fails():
    log = case("flow_route.log").replace("Number of violations = 4.", "Number of violations = 8.")
    with pytest.raises(flow.FlowError, match="lists 4 violations, its log 8"):
        flow.route_violations(log, case("flow_route_drc.rpt"))


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowError, match="route report: cannot parse"):
        flow.route_violations(case("flow_route.log"), case("flow_route_garbled.rpt"))


def test_garbled_violation_count_fails():
    log = case("flow_route.log").replace("Number of violations = 4.", "Number of violations = 4x.")
    with pytest.raises(flow.FlowError, match="route log: cannot parse"):
        flow.route_violations(log, case("flow_route_drc.rpt"))


def test_route_log_without_a_count_fails():
    with pytest.raises(flow.FlowError, match="no violation count"):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="missing"):
        flow.read_report(tmp_path / "5_route_drc.rpt")


# ------------------------------------------------------------------------------
# Slack of one corner
# ------------------------------------------------------------------------------

def test_worse_setup_is_picked():
    assert flow.corner_slack(case("flow_sta_setup_worse.log")) == pytest.approx(-1.25, abs=1e-9)


def test_worse_hold_is_picked_in_either_order():
    assert flow.corner_slack(case("flow_sta_hold_worse.log")) == pytest.approx(-0.042, abs=1e-9)


def test_exchanged_values_give_the_same_worst():
    text = case("flow_sta_setup_worse.log")
    exchanged = text.replace("setup_slack_ns -1.2500", "setup_slack_ns 0.3100").replace(
        "hold_slack_ns 0.3100", "hold_slack_ns -1.2500")
    assert flow.corner_slack(exchanged) == pytest.approx(-1.25, abs=1e-9)


def test_positive_setup_leaves_hold_as_the_worst():
    text = case("flow_sta_setup_worse.log").replace("setup_slack_ns -1.2500", "setup_slack_ns 1.2500")
    assert flow.corner_slack(text) == pytest.approx(0.31, abs=1e-9)


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowError, match="cannot parse"):
        flow.corner_slack(case("flow_sta_garbled.log"))


def test_missing_hold_slack_fails():
    with pytest.raises(flow.FlowError, match="no single hold slack"):
        flow.corner_slack(case("flow_sta_truncated.log"))


def test_unconstrained_endpoints_fail():
    with pytest.raises(flow.FlowError, match="unconstrained endpoints"):
        flow.corner_slack(case("flow_sta_unconstrained.log"))


def test_loaded_driver_without_parasitics_fails():
    with pytest.raises(flow.FlowError, match="1 loaded drivers unannotated, first _131_/Y"):
        flow.corner_slack(case("flow_sta_unannotated.log"))


def test_no_constrained_path_fails():
    with pytest.raises(flow.FlowError, match="no constrained setup path"):
        flow.corner_slack(case("flow_sta_no_path.log"))


def test_empty_session_log_fails():
    with pytest.raises(flow.FlowError, match="no check_setup"):
        flow.corner_slack("")


# ------------------------------------------------------------------------------
# Block summary and the bench itself
# ------------------------------------------------------------------------------

def test_summary_reads_area_and_cells():
    metrics = {"finish__design__die__area": 10900.4, "finish__design__instance__count__stdcell": 128}
    assert flow.block_summary(json.dumps(metrics)) == (10900.4, 128)


def test_summary_without_cell_count_fails():
    with pytest.raises(flow.FlowError, match="final metrics"):
        flow.block_summary(json.dumps({"finish__design__die__area": 10900.4}))


def run_bench(tmp_path, **env):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment.update(env)
    return subprocess.run([sys.executable, str(flow.ROOT / "benches" / "flow.py"), "--dir", str(tmp_path)],
                          env=environment, capture_output=True, text=True)


def test_bench_without_the_flow_fails(tmp_path):
    result = run_bench(tmp_path, FLOW_HOME=str(tmp_path / "nokit"))
    assert result.returncode != 0
    assert "FLOW_HOME" in result.stderr
    assert result.stdout == ""


def test_bench_without_a_work_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(flow.ROOT / "benches" / "flow.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "no work folder" in result.stderr
