"""Slack and route-violation readers of the flow bench, and its handling of a failed flow."""

import importlib.util
import json
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parents[1] / "benches"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("flow_bench", BENCHES / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

SLACK = """\
setup_slack_slow_ns = {setup_slow}
hold_slack_slow_ns = {hold_slow}
setup_slack_fast_ns = {setup_fast}
hold_slack_fast_ns = {hold_fast}
"""


def slack_text(setup_slow=1.0, hold_slow=0.5, setup_fast=2.0, hold_fast=0.25):
    return SLACK.format(setup_slow=setup_slow, hold_slow=hold_slow, setup_fast=setup_fast, hold_fast=hold_fast)


# slack

def test_known_slack_log():
    slack = flow.read_slack((CASES / "flow_slack.log").read_text())
    assert slack[("setup", "slow")] == pytest.approx(4.638323634239678, abs=1e-12)
    assert slack[("setup", "fast")] == pytest.approx(5.425897218436053, abs=1e-12)
    assert slack[("hold", "slow")] == pytest.approx(0.42845550542405025, abs=1e-12)
    assert slack[("hold", "fast")] == pytest.approx(-0.0625, abs=1e-12)
    assert flow.worst(slack, "setup") == (pytest.approx(4.638323634239678), "slow")
    assert flow.worst(slack, "hold") == (pytest.approx(-0.0625), "fast")


@pytest.mark.parametrize("slow, fast, expect", [
    (0.30, 0.70, (0.30, "slow")),
    (0.70, 0.30, (0.30, "fast")),
    (-0.20, 0.10, (-0.20, "slow")),
    (0.10, -0.20, (-0.20, "fast")),
])
def test_worst_setup_in_both_orders(slow, fast, expect):
    slack = flow.read_slack(slack_text(setup_slow=slow, setup_fast=fast))
    assert flow.worst(slack, "setup") == expect


@pytest.mark.parametrize("slow, fast, expect", [
    (0.05, 0.40, (0.05, "slow")),
    (0.40, 0.05, (0.05, "fast")),
])
def test_worst_hold_in_both_orders(slow, fast, expect):
    slack = flow.read_slack(slack_text(hold_slow=slow, hold_fast=fast))
    assert flow.worst(slack, "hold") == expect


def test_missing_corner_fails():
    text = "\n".join(line for line in slack_text().splitlines() if "fast" not in line)
    with pytest.raises(flow.FlowError, match="no slack for setup at fast, hold at fast"):
        flow.read_slack(text)


def test_empty_slack_log_fails():
    with pytest.raises(flow.FlowError, match="no slack"):
        flow.read_slack("")


@pytest.mark.parametrize("token", ["nan", "abc", "", "1.0.2", "inf"])
def test_garbled_slack_fails(token):
    with pytest.raises(flow.FlowError):
        flow.read_slack(slack_text(hold_fast=token))


def test_unconstrained_slack_fails():
    with pytest.raises(flow.FlowError, match="no path was timed"):
        flow.read_slack(slack_text(setup_slow="1e+30"))


def test_slack_given_twice_fails():
    with pytest.raises(flow.FlowError, match="twice"):
        flow.read_slack(slack_text() + "setup_slack_slow_ns = 3.0\n")


# route violations

def test_known_route_report():
    report = (CASES / "route_drc_3.rpt").read_text()
    metrics = (CASES / "route_3.json").read_text()
    assert flow.count_violations(report, metrics) == 3


def test_clean_route():
    assert flow.count_violations("", json.dumps({"detailedroute__route__drc_errors": 0})) == 0


def test_report_and_metric_disagree():
    report = (CASES / "route_drc_3.rpt").read_text()
    with pytest.raises(flow.FlowError, match="lists 3 violations and the route metrics give 0"):
        flow.count_violations(report, json.dumps({"detailedroute__route__drc_errors": 0}))


@pytest.mark.parametrize("metrics", [
    "",
    "{not json",
    json.dumps({"detailedroute__route__drc_errors__iter:0": 0}),
    json.dumps({"detailedroute__route__drc_errors": "0"}),
    json.dumps({"detailedroute__route__drc_errors": -1}),
    json.dumps([0]),
])
def test_missing_or_garbled_metric_fails(metrics):
    with pytest.raises(flow.FlowError):
        flow.count_violations("", metrics)


# the bench as a whole

def fake_flow(tmp_path, script):
    root = tmp_path / "root"
    (root / "flow").mkdir(parents=True)
    run = root / "flow/run.sh"
    run.write_text("#!/bin/sh\n" + script)
    run.chmod(0o755)
    return root


def test_failed_flow_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "ROOT", fake_flow(tmp_path, "exit 1\n"))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(flow.FlowError, match="flow/run.sh failed"):
        flow.main()


def test_missing_report_exits_1(tmp_path, monkeypatch):
    # the flow passes but writes no slack or route report
    monkeypatch.setattr(flow, "ROOT", fake_flow(tmp_path, "exit 0\n"))
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        flow.command.entry(flow.main, "flow")
    assert stop.value.code == 1
