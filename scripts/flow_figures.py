import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def metric(metrics, key, path):
    if key not in metrics:
        raise ReportError(f"{path} has no {key}")
    # the flow writes some metrics once for each corner under one key, and a reader of JSON keeps only the last
    if len(metrics[key]) > 1:
        raise ReportError(f"{path} holds {key} {len(metrics[key])} times")
    value = metrics[key][0]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is {value!r}, not a number")
    # the timer reports 1e30 and more when no path is constrained
    if abs(value) > 1e6:
        raise ReportError(f"{path}: {key} is {value}, so no path was timed")
    return value


def gather(pairs):
    found = {}
    for key, value in pairs:
        found.setdefault(key, []).append(value)
    return found


def metrics(path):
    try:
        found = json.loads(read(path), object_pairs_hook=gather)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(found, dict):
        raise ReportError(f"{path} holds no metrics")
    return found


def route_violations(route_metrics, route_metrics_path, markers_text, route_log):
    errors = metric(route_metrics, "detailedroute__route__drc_errors", route_metrics_path)
    markers = len(re.findall(r"(?m)^violation type:", markers_text))
    if errors != markers:
        raise ReportError(f"the router counts {errors} violations and its marker report holds {markers}")

    # the antenna check runs after the last routing pass, so its last count is the one that stands
    antennas = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log)
    if not antennas:
        raise ReportError("the routing log has no antenna count")
    return int(errors) + int(antennas[-1])


def check_derates(sdc_text):
    for side, factor in DERATES.items():
        found = [float(value) for value in re.findall(rf"(?m)^set_timing_derate -{side} ([\d.]+)\s*$", sdc_text)]
        if not found or any(abs(value - factor) > 1e-6 for value in found):
            raise ReportError(f"the final constraints do not derate every {side} delay by {factor}")


def check_corners(finish_text):
    seen = set(re.findall(r"(?m)^Corner: (\w+)", finish_text))
    missing = [corner for corner in CORNERS if corner not in seen]
    if missing:
        raise ReportError(f"the final report has no {' or '.join(missing)} corner")


def figures(work, platform="ihp-sg13g2", design="cal_sar", variant="base"):
    logs = work / "logs" / platform / design / variant
    reports = work / "reports" / platform / design / variant
    results = work / "results" / platform / design / variant

    route_path = logs / "5_2_route.json"
    violations = route_violations(metrics(route_path), route_path, read(reports / "5_route_drc.rpt"),
                                  read(logs / "5_2_route.log"))

    check_derates(read(results / "6_final.sdc"))
    check_corners(read(reports / "6_finish.rpt"))
    final_path = logs / "6_report.json"
    final = metrics(final_path)
    return {
        "route_violations": violations,
        "setup_slack_ns": metric(final, "finish__timing__setup__ws", final_path),
        "hold_slack_ns": metric(final, "finish__timing__hold__ws", final_path),
    }


def main():
    parser = argparse.ArgumentParser(description="routing and slack figures from a finished stock flow")
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME")
    args = parser.parse_args()
    try:
        found = figures(args.work)
    except ReportError as error:
        sys.exit(f"flow: {error}")
    for name, value in found.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
