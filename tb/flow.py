#!/usr/bin/env python3
"""Routing and electrical violations, worst slack over the flow's corners and at the clock gates' enables, cell count, area and typical power of the routed controller."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

STAGE = "ihp-sg13g2/kotsar_ctrl/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold", "gate_setup", "gate_hold")
DRV = {"slew": "finish__timing__drv__max_slew", "cap": "finish__timing__drv__max_cap",
       "fanout": "finish__timing__drv__max_fanout"}
GATE_CELL = "sg13g2_lgcp_1"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
SECTION = re.compile(r"^corner (\S+) (\S+)$")
PATH_PIN = re.compile(rf"^\s*{NUMBER}\s+{NUMBER} [v^] (\S+) \((\S+)\)$")
ARRIVAL = re.compile(rf"^\s*{NUMBER}\s+data arrival time$")
DRC_LINES = (re.compile(r"^violation type: \S.*$"), re.compile(r"^\s+srcs:.*$"),
             re.compile(rf"^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+$"))
ANTENNA_LINES = (re.compile(r"^Net: \S+$"), re.compile(r"^\s+Pin: +\S+ \(\S+\)$"), re.compile(r"^\s+Layer: \S+$"),
                 re.compile(rf"^\s+(Partial|Cumulative) (side )?area ratio: +{NUMBER}$"),
                 re.compile(rf"^\s+Required ratio: +{NUMBER} \([A-Za-z ]+\)( \(VIOLATED\))?$"))


class BadReport(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BadReport(f"cannot read {path}: {error}") from None


def read_metrics(path, names):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BadReport(f"{path} is not JSON: {error}") from None
    values = {}
    for name in names:
        value = metrics.get(name) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BadReport(f"{path} has no number {name}")
        values[name] = value
    return values


def drc_count(path):
    """Entries of the detailed router's DRC report, each a type, its sources and a box."""
    count = 0
    expected = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if DRC_LINES[0].match(line):
            if expected not in (0, 3):
                raise BadReport(f"line {number} of {path} starts a violation before the last one ended")
            count += 1
            expected = 1
        elif expected in (1, 2) and DRC_LINES[expected].match(line):
            expected += 1
        else:
            raise BadReport(f"line {number} of {path} is not part of a violation: {line.strip()}")
    if expected not in (0, 3):
        raise BadReport(f"the last violation in {path} is cut off")
    return count


def antenna_count(path):
    """Nets listed by check_antennas, each with at least one ratio over its limit."""
    nets = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if not any(pattern.match(line) for pattern in ANTENNA_LINES):
            raise BadReport(f"line {number} of {path} is not part of an antenna report: {line.strip()}")
        if line.startswith("Net:"):
            nets.append(False)
        elif not nets:
            raise BadReport(f"line {number} of {path} comes before any net")
        elif line.endswith("(VIOLATED)"):
            nets[-1] = True
    if not all(nets):
        raise BadReport(f"{path} lists a net without a violated ratio")
    return len(nets)


def corner_slacks(path):
    """Worst slack (ns) of each corner and check, from the report that flow/corners.tcl writes."""
    slacks = {}
    section = None
    pin = None
    endpoint = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        heading = SECTION.match(line)
        if heading:
            section = heading.groups()
            if section[0] not in CORNERS or section[1] not in CHECKS:
                raise BadReport(f"line {number} of {path} names an unknown corner or check: {line}")
            if section in slacks:
                raise BadReport(f"{path} holds the {section[0]} {section[1]} section twice")
            slacks[section] = []
            continue
        if section is None:
            if line.strip():
                raise BadReport(f"line {number} of {path} comes before any section")
            continue
        if line.startswith("Corner:") and line.split()[1:] != [section[0]]:
            raise BadReport(f"line {number} of {path} holds a path of another corner in the {section[0]} section")

        # The last pin before the first arrival time is where the data path ends.
        if line.startswith("Startpoint:"):
            pin = endpoint = None
        elif endpoint is None and PATH_PIN.match(line):
            pin = PATH_PIN.match(line).groups()
        elif endpoint is None and ARRIVAL.match(line):
            endpoint = pin or ("nothing", "")

        if "slack" in line and "(" in line:
            found = SLACK.match(line)
            if not found:
                raise BadReport(f"line {number} of {path} has no readable slack: {line.strip()}")
            value = float(found.group(1))
            if found.group(1).startswith("-") != (found.group(2) == "VIOLATED"):
                raise BadReport(f"line {number} of {path} gives slack {value} as {found.group(2)}")
            if section[1].startswith("gate_") and (
                    endpoint is None or not endpoint[0].endswith("/GATE") or endpoint[1] != GATE_CELL):
                where = "no data path" if endpoint is None else f"{endpoint[0]} ({endpoint[1]})"
                raise BadReport(f"line {number} of {path} gives a {section[1]} slack for {where}, "
                                f"not for the GATE pin of a {GATE_CELL}")
            slacks[section].append(value)

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slacks.get((corner, check))
            if not values:
                raise BadReport(f"{path} has no {check} path at the {corner} corner")
            worst[corner, check] = min(values)
    return worst


def typical_power(path):
    """Total power in W from OpenSTA's report_power."""
    text = read_text(path)
    if "(Watts)" not in text:
        raise BadReport(f"{path} has no power table in watts")
    totals = [line for line in text.splitlines() if line.startswith("Total ")]
    if len(totals) != 1:
        raise BadReport(f"{path} holds {len(totals)} Total lines")
    try:
        internal, switching, leakage, total = (float(word) for word in totals[0].split()[1:5])
    except ValueError:
        raise BadReport(f"the Total line of {path} is not four numbers: {totals[0]}") from None
    if not all(math.isfinite(value) and value >= 0 for value in (internal, switching, leakage, total)):
        raise BadReport(f"the Total line of {path} is not four powers: {totals[0]}")
    if not math.isclose(internal + switching + leakage, total, rel_tol=1e-3):
        raise BadReport(f"the parts of the Total line of {path} do not add up to {total}")
    return total


def measure(reports, logs):
    # A clean run leaves both reports empty, as a cut-off one can, so each
    # count must also match the one the tool put in its metrics.
    drc = drc_count(reports / "5_route_drc.rpt")
    antenna = antenna_count(reports / "drt_antennas.log")
    route = read_metrics(logs / "5_2_route.json",
                         ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"))
    if route["detailedroute__route__drc_errors"] != drc:
        raise BadReport(f"the DRC report lists {drc} violations and the router counted "
                        f"{route['detailedroute__route__drc_errors']}")
    if route["detailedroute__antenna__violating__nets"] != antenna:
        raise BadReport(f"the antenna report lists {antenna} nets and the checker counted "
                        f"{route['detailedroute__antenna__violating__nets']}")

    slacks = corner_slacks(reports / "6_corners.rpt")
    final = read_metrics(logs / "6_report.json", ("finish__design__instance__count__stdcell",
                                                  "finish__design__instance__area__stdcell",
                                                  "finish__design__die__area", *DRV.values()))
    power = typical_power(reports / "6_power_typ.rpt")

    figures = {
        "violations": drc + antenna,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "drv_violations": sum(final[name] for name in DRV.values()),
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
        "gate_setup_slack_ns": min(slacks[corner, "gate_setup"] for corner in CORNERS),
        "gate_hold_slack_ns": min(slacks[corner, "gate_hold"] for corner in CORNERS),
    }
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
    for kind, name in DRV.items():
        figures[f"max_{kind}_violations"] = final[name]
    figures["cells"] = final["finish__design__instance__count__stdcell"]
    figures["cell_area_um2"] = final["finish__design__instance__area__stdcell"]
    figures["die_area_um2"] = final["finish__design__die__area"]
    figures["power_typical_uw"] = power * 1e6
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", type=Path, default=Path("build/flow/reports") / STAGE,
                        help="the flow's reports folder")
    parser.add_argument("--logs", type=Path, default=Path("build/flow/logs") / STAGE,
                        help="the flow's logs folder, which holds its metrics")
    args = parser.parse_args(argv)
    try:
        figures = measure(args.reports, args.logs)
    except BadReport as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
