#!/usr/bin/env python3
# Trim-search flow figures
import argparse
import json
import os
import re
import sys

STAGES = "sky130hd/trim_search/base"
PERIOD_NS = 20.0
DERATE = {"early": 0.95, "late": 1.05}


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}")


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except ValueError:
        raise FlowReportError(f"{path} is not JSON")
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{path} has no number for {key}")
    return float(value)


def count_drc_markers(text):
    """Number of markers in a detailed-route DRC report, each opened by its violation type."""
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def check_constraints(sdc_text, path):
    """The routed design's SDC holds the 50 MHz clock and the 5% derate."""
    period = re.search(r"create_clock\s+-name\s+\S+\s+-period\s+([0-9.]+)", sdc_text)
    if not period:
        raise FlowReportError(f"{path} creates no clock")
    if abs(float(period.group(1)) - PERIOD_NS) > 1e-6:
        raise FlowReportError(f"{path} clocks at {period.group(1)} ns, not {PERIOD_NS} ns")
    for side, factor in DERATE.items():
        derate = re.search(rf"set_timing_derate\s+-{side}\s+([0-9.]+)", sdc_text)
        if not derate or abs(float(derate.group(1)) - factor) > 1e-6:
            raise FlowReportError(f"{path} lacks the {side} derate of {factor}")


def check_corners(log_text, path):
    """The final report timed the slow and the fast Liberty corner."""
    for corner in ("slow", "fast"):
        if not re.search(rf"read_liberty\s+-corner\s+{corner}\s+\S+\.lib", log_text):
            raise FlowReportError(f"{path} read no Liberty for the {corner} corner")


def flow_figures(work, newer_than=()):
    """Worst setup and hold slack over both corners, and routing plus antenna violations."""
    logs = os.path.join(work, "logs", STAGES)
    reports = os.path.join(work, "reports", STAGES)
    results = os.path.join(work, "results", STAGES)
    final_metrics_path = os.path.join(logs, "6_report.json")
    route_metrics_path = os.path.join(logs, "5_2_route.json")
    final_log_path = os.path.join(logs, "6_report.log")
    finish_path = os.path.join(reports, "6_finish.rpt")
    drc_path = os.path.join(reports, "5_route_drc.rpt")
    sdc_path = os.path.join(results, "6_1_fill.sdc")
    paths = [final_metrics_path, route_metrics_path, final_log_path, finish_path, drc_path, sdc_path]

    # refuse reports older than the sources that made them
    for path in paths:
        if not os.path.isfile(path):
            raise FlowReportError(f"missing {path}")
    oldest = min(os.path.getmtime(path) for path in paths)
    for source in newer_than:
        if not os.path.isfile(source):
            raise FlowReportError(f"missing source {source}")
        if os.path.getmtime(source) > oldest:
            raise FlowReportError(f"the reports are older than {source}")

    check_constraints(read_text(sdc_path), sdc_path)
    check_corners(read_text(final_log_path), final_log_path)

    # slack from the final report's metrics
    final_metrics = read_metrics(final_metrics_path)
    setup = metric(final_metrics, "finish__timing__setup__ws", final_metrics_path)
    hold = metric(final_metrics, "finish__timing__hold__ws", final_metrics_path)

    # the text report must agree with the metrics
    worst = re.search(r"^worst slack max\s+(-?[0-9.]+)", read_text(finish_path), re.MULTILINE)
    if not worst:
        raise FlowReportError(f"{finish_path} has no worst setup slack")
    if abs(float(worst.group(1)) - setup) > 0.006:
        raise FlowReportError(f"{finish_path} gives {worst.group(1)} ns against {setup:.4f} ns in the metrics")

    # violations left by the detailed router
    route_metrics = read_metrics(route_metrics_path)
    drc = metric(route_metrics, "detailedroute__route__drc_errors", route_metrics_path)
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets", route_metrics_path)
    markers = count_drc_markers(read_text(drc_path))
    if markers != drc:
        raise FlowReportError(f"{drc_path} holds {markers} markers against {drc:.0f} in the metrics")

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_errors": int(drc),
        "antenna_nets": int(antenna),
        "violations": int(drc + antenna),
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Print the trim-search flow's slack and violations")
    parser.add_argument("work", help="WORK_HOME of the flow run")
    parser.add_argument("--newer-than", nargs="*", default=[], help="sources the reports must postdate")
    arguments = parser.parse_args(argv[1:])
    try:
        figures = flow_figures(arguments.work, arguments.newer_than)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4g}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4g}")
    print(f"drc_errors = {figures['drc_errors']}")
    print(f"antenna_nets = {figures['antenna_nets']}")
    print(f"violations = {figures['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
