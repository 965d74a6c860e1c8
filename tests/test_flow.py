# Tests of the flow's report reading

import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "flow")


def case(name):
    return flow.read_text(os.path.join(CASES, name))


# Path reports

def test_setup_worst_of_three_paths():
    # paths of 249.6272, 8.0870 and 97.9062 ns: the worst is in the middle
    assert flow.worst_slack(case("setup_slow.rpt"), "setup", "slow") == pytest.approx(8.0870)


def test_hold_worst_first():
    assert flow.worst_slack(case("hold_fast.rpt"), "hold", "fast") == pytest.approx(0.1297)


def test_hold_violated_last():
    assert flow.worst_slack(case("hold_violated.rpt"), "hold", "slow") == pytest.approx(-0.0420)


def test_hold_violated_first():
    # the same two paths in the other order
    text = case("hold_violated.rpt")
    first, second = text.split("\n\n\nStartpoint: ")
    swapped = "Startpoint: " + second.rstrip("\n") + "\n\n\n" + first
    assert flow.worst_slack(swapped, "hold", "slow") == pytest.approx(-0.0420)


@pytest.mark.parametrize("check, corner", [("setup", "fast"), ("hold", "slow")])
def test_wrong_corner_or_path_type_fails(check, corner):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(case("setup_slow.rpt"), check, corner)


@pytest.mark.parametrize("old, new", [
    ("8.0870   slack (MET)", "8.0870   slack (VIOLATED)"),
    ("8.0870   slack (MET)", "-8.0870   slack (MET)"),
    ("8.0870   slack (MET)", "8.08x0   slack (MET)"),
    ("8.0870   slack (MET)", "8.0870   slack"),
    ("Corner: slow", "Corner: slow\nCorner: slow"),
])
def test_garbled_path_fails(old, new):
    text = case("setup_slow.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text.replace(old, new, 1), "setup", "slow")


@pytest.mark.parametrize("text", ["", "No paths found.\n", "Error: report_checks failed\n"])
def test_empty_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "setup", "slow")


def test_truncated_report_fails():
    text = case("setup_slow.rpt")
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text[: text.rindex("slack (MET)") - 20], "setup", "slow")


# Routing

def test_route_last_count_clean():
    assert flow.route_violations(case("route_clean.log"), case("route_clean_drc.rpt")) == 0


def test_route_three_violations():
    assert flow.route_violations(case("route_three.log"), case("route_three_drc.rpt")) == 3


def test_route_count_disagrees_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_clean.log"), case("route_three_drc.rpt"))
    with pytest.raises(flow.FlowError):
        flow.route_violations(case("route_three.log"), case("route_clean_drc.rpt"))


def test_route_unfinished_fails():
    text = case("route_clean.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError):
        flow.route_violations(text, "")


def test_route_unknown_report_fails():
    log = case("route_clean.log").replace("Number of violations = 0.", "Number of violations = 1.")
    with pytest.raises(flow.FlowError):
        flow.route_violations(log, "something went wrong\n")


def test_route_no_count_fails():
    with pytest.raises(flow.FlowError):
        flow.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# Power

def test_power_total():
    assert flow.total_power_uw(case("power_tt.rpt")) == pytest.approx(5.555006)


@pytest.mark.parametrize("old, new", [
    ("5.555006e-06 100.0%", "5.555006e-05 100.0%"),
    ("5.555006e-06 100.0%", "5.555O06e-06 100.0%"),
    ("Power (Watts)", "Power"),
    ("Total                4", "Sum                  4"),
])
def test_garbled_power_fails(old, new):
    text = case("power_tt.rpt")
    assert old in text
    with pytest.raises(flow.FlowError):
        flow.total_power_uw(text.replace(old, new))


# Whole bench on a finished folder

def finished(folder, setup_slow, hold_fast):
    """A flow folder made of the cases; setup at fast and hold at slow are the other reports renamed."""
    reports = folder / "reports"
    logs = folder / "logs"
    reports.mkdir()
    logs.mkdir()
    setup = case(setup_slow)
    hold = case(hold_fast)
    (reports / "6_slow_setup.rpt").write_text(setup)
    (reports / "6_fast_setup.rpt").write_text(setup.replace("Corner: slow", "Corner: fast")
                                               .replace("8.0870   slack", "9.3987   slack"))
    (reports / "6_fast_hold.rpt").write_text(hold)
    (reports / "6_slow_hold.rpt").write_text(hold.replace("Corner: fast", "Corner: slow")
                                             .replace("0.1297   slack", "0.3590   slack"))
    shutil.copy(os.path.join(CASES, "route_clean.log"), logs / "5_2_route.log")
    shutil.copy(os.path.join(CASES, "route_clean_drc.rpt"), reports / "5_route_drc.rpt")
    shutil.copy(os.path.join(CASES, "power_tt.rpt"), reports / "6_power_tt.rpt")
    return reports


def test_bench_prints_worst_corners(tmp_path, capsys):
    finished(tmp_path, "setup_slow.rpt", "hold_fast.rpt")
    assert flow.main(["--work", str(tmp_path), "--reports-only"]) == 0
    out = capsys.readouterr().out
    # setup worst at slow, hold worst at fast
    assert "setup_slack_ns = 8.0870\n" in out
    assert "hold_slack_ns = 0.1297\n" in out
    assert "route_violations = 0\n" in out
    assert "power_uw = 5.555\n" in out


def test_bench_worst_corners_swapped(tmp_path, capsys):
    reports = finished(tmp_path, "setup_slow.rpt", "hold_fast.rpt")
    # make fast the worse setup corner and slow the worse hold corner
    fast = (reports / "6_fast_setup.rpt").read_text().replace("9.3987   slack", "7.5000   slack")
    (reports / "6_fast_setup.rpt").write_text(fast)
    slow = (reports / "6_slow_hold.rpt").read_text().replace("0.3590   slack", "0.0500   slack")
    (reports / "6_slow_hold.rpt").write_text(slow)
    assert flow.main(["--work", str(tmp_path), "--reports-only"]) == 0
    out = capsys.readouterr().out
    assert "setup_slack_ns = 7.5000\n" in out
    assert "hold_slack_ns = 0.0500\n" in out


@pytest.mark.parametrize("missing", ["reports/6_fast_hold.rpt", "reports/5_route_drc.rpt",
                                     "logs/5_2_route.log", "reports/6_power_tt.rpt"])
def test_bench_missing_report_fails(tmp_path, capsys, missing):
    finished(tmp_path, "setup_slow.rpt", "hold_fast.rpt")
    os.remove(tmp_path / missing)
    assert flow.main(["--work", str(tmp_path), "--reports-only"]) == 1
    assert " = " not in capsys.readouterr().out
