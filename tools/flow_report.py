#!/usr/bin/env python3
"""Murdac flow bench figures"""

import argparse
import json
import re
import sys

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
WORST_SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
POWER_ROW = r"^{}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$"
POWER_TOTAL = re.compile(POWER_ROW.format("Total", NUMBER=NUMBER))
POWER_CLOCK = re.compile(POWER_ROW.format("Clock", NUMBER=NUMBER))
DRC_ENTRY = re.compile(r"^\s*violation type:")
DRC_METRIC = "detailedroute__route__drc_errors"


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {what} {path}: {error.strerror}")


def header_value(lines, key, path):
    found = [line[len(key):].strip() for line in lines if line.startswith(key + " ")]
    if len(found) != 1:
        raise ReportError(f"{path} gives its {key} {len(found)} times, once expected")
    return found[0]


def one_number(lines, pattern, path, what):
    found = [match for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise ReportError(f"{path} gives {what} {len(found)} times, once expected")
    return found[0]


# Return the worst setup and hold slack of one corner's timing report, in ns
def parse_timing(path, corner):
    lines = read_text(path, "timing report").splitlines()
    named = header_value(lines, "corner", path)
    if named != corner:
        raise ReportError(f"{path} is the timing of corner {named}, {corner} expected")
    header_value(lines, "liberty", path)

    warnings = [line.strip() for line in lines if line.startswith("Warning")]
    if warnings:
        raise ReportError(f"{path}: check_setup warns: {warnings[0]}")
    if any("No paths found" in line for line in lines):
        raise ReportError(f"{path} has no timed path")

    slacks = {}
    for line in lines:
        match = WORST_SLACK.match(line.strip())
        if match:
            if match.group(1) in slacks:
                raise ReportError(f"{path} gives the worst {match.group(1)} slack twice")
            slacks[match.group(1)] = float(match.group(2))
    for side in ("max", "min"):
        if side not in slacks:
            raise ReportError(f"{path} lacks its worst {side} slack")
    if not re.search(r"slack \((MET|VIOLATED)\)", "\n".join(lines)):
        raise ReportError(f"{path} has no path report")
    return slacks["max"], slacks["min"]


# Return the total power in uW, the logic cells, their area and the antenna nets
def parse_power(path):
    lines = [line.strip() for line in read_text(path, "power report").splitlines()]
    corner = header_value(lines, "corner", path)
    header_value(lines, "liberty", path)
    activity = header_value(lines, "activity", path)

    internal, switching, leakage, total = (float(value) for value in
                                           one_number(lines, POWER_TOTAL, path, "the total power").groups())
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-12:
        raise ReportError(f"{path}: total power {total} W is not the sum of its parts")
    if total <= 0:
        raise ReportError(f"{path}: total power {total} W is not positive")
    clock = float(one_number(lines, POWER_CLOCK, path, "the clock power").group(4))

    def count(key):
        value = header_value(lines, key, path)
        if not re.fullmatch(r"\d+", value):
            raise ReportError(f"{path}: {key} '{value}' is not a count")
        return int(value)

    area = header_value(lines, "logic_area_um2", path)
    try:
        area = float(area)
    except ValueError:
        raise ReportError(f"{path}: logic_area_um2 '{area}' is not a number")
    return {
        "corner": corner,
        "activity": activity,
        "power_uw": total * 1e6,
        "clock_uw": clock * 1e6,
        "leakage_uw": leakage * 1e6,
        "cells": count("cells logic"),
        "area_um2": area,
        "antenna_nets": count("antenna_nets"),
    }


# Return the detailed router's violation count, checked against its report
def parse_drc(metrics_path, report_path):
    text = read_text(metrics_path, "route metrics")
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics {metrics_path} are not JSON: {error.msg}")
    value = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"route metrics {metrics_path} lack a count {DRC_METRIC}")

    entries = sum(1 for line in read_text(report_path, "DRC report").splitlines() if DRC_ENTRY.match(line))
    if entries != value:
        raise ReportError(f"DRC report {report_path} lists {entries} violations, "
                          f"its metrics {value}")
    return value


def corner_argument(text):
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=PATH")
    return name, path


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timing", type=corner_argument, action="append", required=True,
                        help="CORNER=PATH of one corner's timing report")
    parser.add_argument("--power", required=True, help="the typical corner's power report")
    parser.add_argument("--route-metrics", required=True, help="the detailed router's metrics JSON")
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    options = parser.parse_args(arguments)

    try:
        names = [name for name, _ in options.timing]
        if len(names) < 2 or len(set(names)) != len(names):
            raise ReportError(f"give two or more distinct corners, not {', '.join(names)}")
        timing = {name: parse_timing(path, name) for name, path in options.timing}
        power = parse_power(options.power)
        drc = parse_drc(options.route_metrics, options.drc)
    except ReportError as error:
        print(f"flow_report: error: {error}", file=sys.stderr)
        return 1

    for name, (setup, hold) in timing.items():
        print(f"flow_report: {name} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print(f"flow_report: {drc} routing violations, {power['antenna_nets']} antenna nets")
    print(f"flow_report: {power['cells']} cells of logic in {power['area_um2']:.2f} um2, taps and fill aside")
    print(f"flow_report: power at the {power['corner']} corner with input activity {power['activity']}, "
          f"clock ({power['clock_uw']:.3f} uW) and leakage ({power['leakage_uw']:.4f} uW) included")
    print(f"violations = {drc + power['antenna_nets']}")
    print(f"setup_slack_ns = {min(setup for setup, _ in timing.values()):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in timing.values()):.4f}")
    print(f"logic_power_uw = {power['power_uw']:.3f}")
    print(f"logic_cells = {power['cells']}")
    print(f"logic_area_um2 = {power['area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
