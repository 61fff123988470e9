import pathlib
import re
import sys


class ReportError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _last(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} found")
    return found[-1]


def route_violations(route_log):
    """DRC violations left by the last detailed-routing iteration."""
    done = route_log.rfind("Complete detail routing.")
    if done < 0:
        raise ReportError("detailed routing did not complete")
    return int(_last(r"Number of violations = (\d+)\.", route_log[:done], "violation count"))


def antenna_violations(route_log):
    return int(_last(r"\[INFO ANT-0002\] Found (\d+) net violations\.", route_log, "antenna check"))


def drc_report_count(report):
    return len(re.findall(r"^\s*violation type:", report, re.MULTILINE))


def unrouted_nets(corner_log):
    return int(_last(r"^unrouted nets (\d+)$", corner_log, "unrouted net count"))


def worst_slack(corner_log):
    """Worst of setup and hold slack, in ns."""
    setup = float(_last(rf"^worst slack max ({NUMBER})$", corner_log, "setup slack"))
    hold = float(_last(rf"^worst slack min ({NUMBER})$", corner_log, "hold slack"))
    return min(setup, hold)


def total_power_w(power_report):
    """Total power (W) of report_power: internal + switching + leakage."""
    line = _last(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+.*$", power_report, "total power")
    internal, switching, leakage, total = (float(value) for value in line.split()[1:5])
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
        raise ReportError(f"total power {total} is not the sum of its parts")
    return total


def analog_uw(run_log):
    return float(_last(rf"^analog_uw\s*=\s*({NUMBER})\s*$", run_log, "analog_uw"))


def _read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"missing report: {path}")
    return path.read_text(errors="replace")


def flow_figures(route_log, drc_report, slow_log, fast_log):
    route = _read(route_log)
    drc = route_violations(route)
    if drc != drc_report_count(_read(drc_report)):
        raise ReportError("the DRC report and the routing log disagree")
    slow = _read(slow_log)
    fast = _read(fast_log)
    violations = drc + antenna_violations(route) + max(unrouted_nets(slow), unrouted_nets(fast))
    return {
        "violations": violations,
        "slack_slow_ns": worst_slack(slow),
        "slack_fast_ns": worst_slack(fast),
    }


def power_figures(power_report, run_log):
    logic = total_power_w(_read(power_report)) * 1e6
    analog = analog_uw(_read(run_log))
    return {"logic_uw": logic, "total_uw": analog + logic}


def main(argv):
    modes = {"flow": (flow_figures, 4), "power": (power_figures, 2)}
    if len(argv) < 2 or argv[1] not in modes or len(argv) != modes[argv[1]][1] + 2:
        print("usage: reports.py flow ROUTE_LOG DRC_REPORT SLOW_LOG FAST_LOG\n"
              "       reports.py power POWER_REPORT RUN_LOG", file=sys.stderr)
        return 2
    function = modes[argv[1]][0]
    try:
        figures = function(*argv[2:])
    except ReportError as error:
        print(f"reports.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
