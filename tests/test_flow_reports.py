import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("flow_reports", ROOT / "flow" / "reports.py")
reports = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reports)


def case(name):
    return (CASES / name).read_text()


def test_route_takes_last_iteration():
    assert reports.route_violations(case("flow_route_clean.log")) == 0
    assert reports.route_violations(case("flow_route_left.log")) == 2


def test_antennas_after_repair():
    assert reports.antenna_violations(case("flow_route_clean.log")) == 0
    assert reports.antenna_violations(case("flow_route_left.log")) == 1


def test_drc_report_entries():
    assert reports.drc_report_count(case("flow_drc_two.rpt")) == 2
    assert reports.drc_report_count(case("flow_drc_empty.rpt")) == 0


def test_worst_slack_in_both_orders():
    assert reports.worst_slack(case("flow_sta_setup_worse.log")) == pytest.approx(0.42)
    assert reports.worst_slack(case("flow_sta_hold_worse.log")) == pytest.approx(-0.035)


def test_flow_figures(tmp_path):
    figures = reports.flow_figures(
        CASES / "flow_route_left.log", CASES / "flow_drc_two.rpt",
        CASES / "flow_sta_setup_worse.log", CASES / "flow_sta_hold_worse.log")
    assert figures == {"violations": 3, "slack_slow_ns": pytest.approx(0.42), "slack_fast_ns": pytest.approx(-0.035)}

    unrouted = tmp_path / "unrouted.log"
    unrouted.write_text(case("flow_sta_hold_worse.log").replace("unrouted nets 0", "unrouted nets 4"))
    figures = reports.flow_figures(
        CASES / "flow_route_clean.log", CASES / "flow_drc_empty.rpt", CASES / "flow_sta_setup_worse.log", unrouted)
    assert figures["violations"] == 4


def test_drc_report_must_agree_with_log():
    with pytest.raises(reports.ReportError):
        reports.flow_figures(
            CASES / "flow_route_left.log", CASES / "flow_drc_empty.rpt",
            CASES / "flow_sta_setup_worse.log", CASES / "flow_sta_hold_worse.log")


def test_power_figures():
    assert reports.total_power_w(case("flow_power.log")) == pytest.approx(5.9955e-6)
    figures = reports.power_figures(CASES / "flow_power.log", CASES / "flow_power_run.log")
    assert figures["logic_uw"] == pytest.approx(5.9955)
    assert figures["total_uw"] == pytest.approx(123.9955)


@pytest.mark.parametrize("name, cut, function", [
    ("flow_sta_setup_worse.log", "worst slack min", reports.worst_slack),
    ("flow_sta_hold_worse.log", "worst slack max", reports.worst_slack),
    ("flow_sta_hold_worse.log", "unrouted nets", reports.unrouted_nets),
    ("flow_route_clean.log", "Complete detail routing.", reports.route_violations),
    ("flow_route_clean.log", "ANT-0002", reports.antenna_violations),
    ("flow_power.log", "Total  ", reports.total_power_w),
    ("flow_power_run.log", "analog_uw", reports.analog_uw),
])
def test_missing_section_raises(name, cut, function):
    text = "\n".join(line for line in case(name).splitlines() if cut not in line)
    with pytest.raises(reports.ReportError):
        function(text)


def test_garbled_lines_raise():
    with pytest.raises(reports.ReportError):
        reports.worst_slack(case("flow_sta_setup_worse.log").replace("max 0.4200", "max n/a"))
    with pytest.raises(reports.ReportError):
        reports.total_power_w(case("flow_power.log").replace("5.995500e-06", "9.995500e-06"))


def test_missing_file_fails(tmp_path, capsys):
    status = reports.main(["reports.py", "power", str(tmp_path / "none.log"), str(CASES / "flow_power_run.log")])
    assert status != 0
    assert reports.main(["reports.py", "flow"]) != 0
