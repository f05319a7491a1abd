import shutil
from pathlib import Path

import pytest

from saar_sense import flowbench
from saar_sense.flowbench import FlowError, antenna_violations, drc_violations, unrouted_nets, worst_slack

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def test_route_log_known_answer():
    assert drc_violations(case("flow_route.log")) == 2
    assert antenna_violations(case("flow_route.log")) == 1
    assert unrouted_nets(case("flow_unrouted.log")) == 3


@pytest.mark.parametrize("name, slack", [
    ("flow_sta_hold_worse.log", 0.1218),
    ("flow_sta_setup_worse.log", -0.31),
])
def test_worst_of_setup_and_hold(name, slack):
    assert worst_slack(case(name)) == pytest.approx(slack)


@pytest.mark.parametrize("check, name", [
    (antenna_violations, "flow_route_no_antenna.log"),
    (drc_violations, "flow_unrouted.log"),
    (unrouted_nets, "flow_route.log"),
    (worst_slack, "flow_sta_garbled.log"),
    (worst_slack, "flow_sta_error.log"),
    (worst_slack, "flow_route.log"),
])
def test_missing_or_garbled_report_fails(check, name):
    with pytest.raises(FlowError):
        check(case(name))


def flow_folder(root):
    logs = root / flowbench.LOGS
    logs.mkdir(parents=True)
    shutil.copy(CASES / "flow_route.log", logs / "5_2_route.log")
    shutil.copy(CASES / "flow_unrouted.log", root / "unrouted.log")
    shutil.copy(CASES / "flow_sta_hold_worse.log", root / "sta_slow.log")
    shutil.copy(CASES / "flow_sta_setup_worse.log", root / "sta_fast.log")


def test_figures_of_a_flow_folder(tmp_path):
    flow_folder(tmp_path)

    assert flowbench.figures(tmp_path) == {
        "violations": 6, "slack_slow_ns": pytest.approx(0.1218), "slack_fast_ns": pytest.approx(-0.31)}


def test_missing_report_fails(tmp_path):
    flow_folder(tmp_path)
    (tmp_path / "sta_fast.log").unlink()

    with pytest.raises(FlowError, match="missing"):
        flowbench.figures(tmp_path)


def test_failed_flow_exits_nonzero(tmp_path, monkeypatch):
    script = tmp_path / "flow.sh"
    script.write_text("exit 3\n")
    monkeypatch.setattr(flowbench, "SCRIPT", script)
    monkeypatch.setenv("TRIM_FLOW_WORK", str(tmp_path / "work"))

    with pytest.raises(SystemExit) as stop:
        flowbench.main()
    assert "failed" in str(stop.value.code)
