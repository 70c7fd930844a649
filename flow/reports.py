"""Violations and worst slack of the sequencer's flow run, read from the flow's own reports."""

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = Path("ihp-sg13g2/lomda_sequencer/base")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The kit's density rules hold for the whole chip after its fill, so their
# markers on the bare block are counted apart from the violations.
DENSITY = re.compile(r"\bdensity\b|coverage ratio", re.IGNORECASE)


class ReportError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace")


def last_number(path, pattern):
    found = re.findall(pattern, read(path), re.MULTILINE)
    if not found:
        raise ReportError(f"{path}: no line like {pattern!r}")
    return int(found[-1])


def metric(path, key):
    try:
        data = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    value = data.get(key) if isinstance(data, dict) else None
    if type(value) is not int or value < 0:
        raise ReportError(f"{path}: no count {key}")
    return value


def agree(what, **counts):
    if len(set(counts.values())) != 1:
        listed = ", ".join(f"{name} {count}" for name, count in counts.items())
        raise ReportError(f"{what} counts disagree: {listed}")
    return next(iter(counts.values()))


def routing_violations(work):
    logs = work / "logs" / DESIGN
    # An empty marker file is the router's way of saying zero, so the count
    # must also agree with its metric and its log.
    markers = read(work / "reports" / DESIGN / "5_route_drc.rpt")
    return agree(
        "routing",
        metric=metric(logs / "5_2_route.json", "detailedroute__route__drc_errors"),
        log=last_number(logs / "5_2_route.log", r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$"),
        report=len(re.findall(r"^violation type:", markers, re.MULTILINE)),
    )


def antenna_violations(work):
    logs = work / "logs" / DESIGN
    read(work / "reports" / DESIGN / "drt_antennas.log")
    return agree(
        "antenna",
        metric=metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets"),
        log=last_number(logs / "5_2_route.log", r"^\[INFO ANT-0002\] Found (\d+) net violations\.$"),
    )


def drc_markers(work):
    """Markers of the platform's KLayout deck, as (violations, density)."""
    path = work / "reports" / DESIGN / "6_drc.lyrdb"
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a marker database")

    rules = {}
    for category in root.iter("category"):
        rules[category.findtext("name", "").strip()] = category.findtext("description", "")

    violations = density = 0
    for item in items.iter("item"):
        rule = item.findtext("category", "").strip().strip("'")
        if rule not in rules:
            raise ReportError(f"{path}: marker of an unknown rule {rule!r}")
        if DENSITY.search(rules[rule]):
            density += 1
        else:
            violations += 1

    agree(
        "DRC",
        database=violations + density,
        log=last_number(work / "logs" / DESIGN / "6_drc.log", r"^Number of DRC errors: (\d+)$"),
    )
    return violations, density


def slacks(work):
    """Worst slack in ns for each (corner, check)."""
    path = work / "timing" / "slack.rpt"
    line_pattern = re.compile(r"(\w+) (\w+)_slack_ns = (-?\d+\.\d+)")
    found = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        if "check_setup:" in line:
            raise ReportError(f"{path}:{number}: constraints incomplete: {line.strip()}")
        match = line_pattern.fullmatch(line.strip())
        if not match or match[1] not in CORNERS or match[2] not in CHECKS:
            raise ReportError(f"{path}:{number}: unreadable line {line.strip()!r}")
        key = (match[1], match[2])
        if key in found:
            raise ReportError(f"{path}:{number}: {key[0]} {key[1]} given twice")
        value = float(match[3])
        # OpenSTA gives a huge slack when no path is constrained at all.
        if abs(value) > 1e3:
            raise ReportError(f"{path}:{number}: no constrained path ({value} ns)")
        found[key] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return found


def figures(work):
    routing = routing_violations(work)
    antenna = antenna_violations(work)
    drc, density = drc_markers(work)
    slack = slacks(work)

    result = {
        "violations": routing + antenna + drc,
        "routing_violations": routing,
        "antenna_violations": antenna,
        "drc_violations": drc,
        "drc_density_markers": density,
    }
    for check in CHECKS:
        result[f"{check}_slack_ns"] = min(slack[corner, check] for corner in CORNERS)
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slack[corner, check]
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: reports.py BUILD_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(Path(arguments[0]))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
