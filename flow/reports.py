"""Figures of the sequencer's flow run, read from the flow's own reports.

Usage: python3 flow/reports.py REPORTS_DIR RESULTS_DIR

Prints `name = value` lines. A report that is missing, or a line that can't be read, stops the
script with a non-zero exit and prints no figure.
"""

import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from error


def last_count(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} in the report")
    return int(found[-1])


def last_number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ReportError(f"no {what} in the report")
    return float(found[-1])


def route_violations(reports, logs):
    # The router writes an empty report when it ends clean, so its log must agree
    listed = len(re.findall(r"^\s*violation type:", read(reports / "5_route_drc.rpt"), re.MULTILINE))
    log = read(logs / "5_2_route.log")
    logged = last_count(log, r"Number of violations = (\d+)\.", "final violation count of the router")
    if listed != logged:
        raise ReportError(f"route report lists {listed} violations, router log says {logged}")
    return listed


def antenna_violations(logs):
    log = read(logs / "5_2_route.log")
    nets = last_count(log, r"ANT-0002\] Found (\d+) net violations", "antenna net count")
    pins = last_count(log, r"ANT-0001\] Found (\d+) pin violations", "antenna pin count")
    return nets + pins


def drc_violations(reports):
    path = reports / "6_drc.lyrdb"
    try:
        database = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"cannot read {path}: {error}") from error
    if database.tag != "report-database" or database.find("items") is None:
        raise ReportError(f"{path} is not a finished DRC database")
    items = len(database.findall("items/item"))
    # The flow's count file counts values, and an item can hold more than one
    counted = read(reports / "6_drc_count.rpt").strip()
    if not counted.isdigit() or (int(counted) == 0) != (items == 0):
        raise ReportError(f"DRC count file says {counted!r}, the database holds {items} items")
    return items


def electrical_violations(finish):
    total = 0
    for kind in ("max slew", "max fanout", "max cap"):
        total += last_count(finish, rf"^{kind} violation count (\d+)$", f"{kind} violation count")
    return total


def corner_slack(reports, finish):
    text = read(reports / "6_finish_corners.rpt")
    setup, hold = {}, {}
    for line in text.splitlines():
        match = re.fullmatch(
            r"corner (\w+) setup_slack_ns (-?\d+\.\d+) hold_slack_ns (-?\d+\.\d+)", line.strip())
        if not match:
            raise ReportError(f"unreadable line in 6_finish_corners.rpt: {line!r}")
        setup[match[1]] = float(match[2])
        hold[match[1]] = float(match[3])
    if sorted(setup) != sorted(CORNERS):
        raise ReportError(f"corners in the slack report are {sorted(setup)}, expected {list(CORNERS)}")

    # OpenSTA gives a slack of 1e30 where nothing is timed
    for corner in CORNERS:
        if max(setup[corner], hold[corner]) > 1.0e6:
            raise ReportError(f"no timed path at the {corner} corner")

    # The final report's own worst slack, over both corners, must agree
    worst = last_number(finish, r"^worst slack max (-?\d+\.\d+)$", "worst setup slack")
    if abs(worst - min(setup.values())) > 0.006:
        raise ReportError(f"final report's worst slack {worst} differs from the corners' {setup}")
    return setup, hold


def derate_pct(results):
    text = read(results / "6_final.sdc")
    early, late = [], []
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(r"set_timing_derate (-early|-late) (\d+\.\d+)", line.strip())
        if not match:
            raise ReportError(f"unreadable derate in 6_final.sdc: {line!r}")
        (early if match[1] == "-early" else late).append(float(match[2]))
    if not early or not late:
        raise ReportError("6_final.sdc carries no early and late derate")
    return min(min((1.0 - value) * 100.0 for value in early),
               min((value - 1.0) * 100.0 for value in late))


def main(argv):
    if len(argv) != 3:
        raise ReportError("usage: reports.py REPORTS_DIR RESULTS_DIR")
    reports, results = Path(argv[1]), Path(argv[2])
    logs = Path(str(reports).replace("/reports/", "/logs/", 1))
    finish = read(reports / "6_finish.rpt")

    parts = {
        "route_violations": route_violations(reports, logs),
        "antenna_violations": antenna_violations(logs),
        "drc_violations": drc_violations(reports),
        "electrical_violations": electrical_violations(finish),
    }
    setup, hold = corner_slack(reports, finish)
    derate = derate_pct(results)

    for name, value in parts.items():
        print(f"{name} = {value}")
    for corner in CORNERS:
        print(f"{corner}_setup_slack_ns = {setup[corner]:.4f}")
        print(f"{corner}_hold_slack_ns = {hold[corner]:.4f}")
    print(f"violations = {sum(parts.values())}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"derate_pct = {derate:.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        sys.exit(1)
