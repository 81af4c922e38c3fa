import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"

spec = importlib.util.spec_from_file_location("flow_script", ROOT / "flow" / "flow.py")
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def route_folders(tmp_path, log, report=None):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / log, logs / "5_2_route.log")
    if report is None:
        (reports / "5_route_drc.rpt").write_text("")
    else:
        shutil.copy(CASES / report, reports / "5_route_drc.rpt")
    return logs, reports


def test_figure_reads_one_named_line():
    text = "setup_slack = -0.4146\nhold_slack = 0.3572\n"
    assert flow.figure(text, "setup_slack", "case") == pytest.approx(-0.4146)
    assert flow.figure(text, "hold_slack", "case") == pytest.approx(0.3572)
    with pytest.raises(SystemExit):
        flow.figure(text + "setup_slack = 1.0\n", "setup_slack", "case")
    with pytest.raises(SystemExit):
        flow.figure("setup_slack = n/a\n", "setup_slack", "case")


def test_slack_refuses_an_untimed_design():
    assert flow.slack("setup_slack = -0.5000\n", "setup_slack", "slow") == pytest.approx(-0.5)
    with pytest.raises(SystemExit):
        flow.slack("setup_slack = 1e+30\n", "setup_slack", "slow")


def test_antenna_count_must_agree_with_check_antennas():
    assert flow.antenna_violations((CASES / "layout_clean.log").read_text()) == 0
    two = "[INFO ANT-0002] Found 2 net violations.\nantenna_nets = 2\n"
    assert flow.antenna_violations(two) == 2
    with pytest.raises(SystemExit):
        flow.antenna_violations("[INFO ANT-0002] Found 2 net violations.\nantenna_nets = 0\n")
    with pytest.raises(SystemExit):
        flow.antenna_violations("antenna_nets = 0\n")


def test_route_violations_take_the_last_count(tmp_path):
    assert flow.route_violations(*route_folders(tmp_path, "route_clean.log")) == 0


def test_route_violations_match_the_report(tmp_path):
    folders = route_folders(tmp_path, "route_dirty.log", "route_drc_three.rpt")
    assert flow.route_violations(*folders) == 3


def test_route_violations_fail_on_a_missing_or_disagreeing_report(tmp_path):
    with pytest.raises(SystemExit):
        flow.route_violations(*route_folders(tmp_path / "a", "route_dirty.log"))
    logs, reports = route_folders(tmp_path / "b", "route_clean.log")
    (logs / "5_2_route.log").write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(SystemExit):
        flow.route_violations(logs, reports)


def test_power_takes_the_total_in_milliwatts():
    assert flow.power_mw((CASES / "power_fast.log").read_text()) == pytest.approx(12.95329)
    with pytest.raises(SystemExit):
        flow.power_mw("Sequential 2.5e-03 3.7e-04 1.2e-08 2.8e-03 22.4%\n")
