"""Figures of the rotation logic's flow run, read from OpenSTA, OpenROAD and KLayout reports."""

import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

NUMBER = r"(-?\d+\.\d+)"
# a description never starts with a digit or a sign, so a garbled number can't pass as one
DESCRIPTION = r"(?:[\^v] )?\s*([^\s\d.+-].*)"

# lines of an OpenSTA 'report_checks -format full -no_line_splits' report
HEADER_LINE = re.compile(r"^(Startpoint|Endpoint|Path Group|Path Type): \S.*$")
COLUMNS_LINE = re.compile(r"^\s*Delay\s+Time\s+Description\s*$")
RULE_LINE = re.compile(r"^-{20,}$")
SLACK_LINE = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)$")
POINT_LINE = re.compile(rf"^\s*{NUMBER}\s+{NUMBER}\s+{DESCRIPTION}$")
TIME_LINE = re.compile(rf"^\s*{NUMBER}\s+{DESCRIPTION}$")

VIOLATIONS_LINE = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", re.MULTILINE)
ANTENNA_LINE = re.compile(r"^\[INFO GRT-0012\] Found (\d+) antenna violations\.$", re.MULTILINE)
ANNOTATION_LINE = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.$", re.MULTILINE)
USAGE_LINE = re.compile(r"^\s+(\S.*?)\s+(\d+)\s+(\d+\.\d+)$")

CORNERS = ("slow", "typ", "fast")


class ReportError(ValueError):
    """A report that cannot be read."""


def read_paths(text):
    """Paths of a full report_checks report: data points up to the arrival, arrival, slack."""
    paths = []
    path = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or RULE_LINE.match(line) or COLUMNS_LINE.match(line):
            continue
        header = HEADER_LINE.match(line)
        if header:
            if header.group(1) == "Startpoint":
                if path is not None:
                    paths.append(finish_path(path))
                path = {"points": [], "arrival": None, "slack": None, "in": None}
            elif path is None:
                raise ReportError(f"line {number}: '{header.group(1)}' before any startpoint")
            continue
        if path is None:
            raise ReportError(f"line {number} is outside a path: {line.strip()!r}")
        slack = SLACK_LINE.match(line)
        if slack:
            path["slack"] = float(slack.group(1))
            continue
        point = POINT_LINE.match(line)
        if point:
            time, description = float(point.group(2)), point.group(3)
            if path["arrival"] is None:
                path["points"].append((time, description))
                if description.endswith(" (in)") and path["in"] is None:
                    path["in"] = time
            continue
        summary = TIME_LINE.match(line)
        if summary:
            # the summary repeats the arrival negated, so the first one counts
            if summary.group(2) == "data arrival time" and path["arrival"] is None:
                path["arrival"] = float(summary.group(1))
            continue
        raise ReportError(f"line {number} is not a report line: {line.strip()!r}")
    if path is not None:
        paths.append(finish_path(path))
    if not paths:
        raise ReportError("the report holds no path")
    return paths


def finish_path(path):
    if path["slack"] is None:
        raise ReportError("a path has no slack line")
    if path["arrival"] is None:
        raise ReportError("a path has no data arrival time")
    return path


def worst_slack(text):
    """Least slack over every path of a report, in its time unit."""
    return min(path["slack"] for path in read_paths(text))


def largest_port_delay(text):
    """Longest delay from an input port to the data arrival at the path's end.

    The time at the input port already holds the external delay and the driving
    cell, so neither is counted.
    """
    delays = []
    for path in read_paths(text):
        if path["in"] is None:
            raise ReportError("a path does not start at an input port")
        if not path["points"][-1][1].endswith(" (out)"):
            raise ReportError("a path does not end at an output port")
        delays.append(path["arrival"] - path["in"])
    return max(delays)


def route_violations(route_log, route_drc):
    """Detailed-route violations at the last iteration and antenna violations after it.

    The router's DRC report must list as many violations as its log counts.
    """
    counts = VIOLATIONS_LINE.findall(route_log)
    if not counts:
        raise ReportError("the routing log has no violation count")
    listed = route_drc.count("violation type:")
    if listed != int(counts[-1]):
        raise ReportError(f"the router counts {counts[-1]} violations and its report lists {listed}")
    antennas = ANTENNA_LINE.findall(route_log)
    if not antennas:
        raise ReportError("the routing log has no antenna check")
    return int(counts[-1]) + int(antennas[-1])


def drc_items(lyrdb_text):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise ReportError(f"the DRC database cannot be read: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError("the DRC database has no item list")
    return len(items.findall("item"))


def check_clean(text):
    """check_setup prints nothing when every port and endpoint is constrained."""
    if text.strip():
        first = text.strip().splitlines()[0]
        raise ReportError(f"the constraints leave something untimed: {first}")


def check_annotated(text):
    """Every driver must have its routed parasitics."""
    counts = dict((kind, int(count)) for count, kind in ANNOTATION_LINE.findall(text))
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise ReportError("the parasitics report has no driver counts")
    if any(counts.values()):
        raise ReportError(f"drivers without routed parasitics: {counts}")


def cell_usage(text):
    """Cells other than fillers, and their area in um2, from report_cell_usage."""
    rows = {}
    for line in text.splitlines():
        row = USAGE_LINE.match(line)
        if row:
            rows[row.group(1)] = (int(row.group(2)), float(row.group(3)))
    if "Total" not in rows:
        raise ReportError("the cell report has no total")
    count, area = rows["Total"]
    fill_count, fill_area = rows.get("Fill cell", (0, 0.0))
    return count - fill_count, area - fill_area


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def figures(timing, route_log, route_drc, drc_database):
    """The flow's figures from the timing folder and the router's and KLayout's reports."""
    timing = Path(timing)
    for corner in CORNERS:
        check_clean(read(timing / f"{corner}.check.rpt"))
        check_annotated(read(timing / f"{corner}.parasitics.rpt"))
    violations = route_violations(read(route_log), read(route_drc)) + drc_items(read(drc_database))
    return {
        "setup_slack_slow_ns": worst_slack(read(timing / "slow.setup.rpt")),
        "hold_slack_slow_ns": worst_slack(read(timing / "slow.hold.rpt")),
        "setup_slack_fast_ns": worst_slack(read(timing / "fast.setup.rpt")),
        "hold_slack_fast_ns": worst_slack(read(timing / "fast.hold.rpt")),
        "route_violations": violations,
        "path_delay_slow_ns": largest_port_delay(read(timing / "slow.paths.rpt")),
        "path_delay_typ_ns": largest_port_delay(read(timing / "typ.paths.rpt")),
        "path_delay_fast_ns": largest_port_delay(read(timing / "fast.paths.rpt")),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fogquadsdm.flowreport", description=__doc__)
    parser.add_argument("timing", help="folder of the per-corner timing reports")
    parser.add_argument("route_log", help="detailed-routing log of the flow")
    parser.add_argument("route_drc", help="detailed router's DRC report")
    parser.add_argument("drc_database", help="KLayout DRC report database")
    args = parser.parse_args(argv)
    try:
        results = figures(args.timing, args.route_log, args.route_drc, args.drc_database)
        cells, area = cell_usage(read(Path(args.timing) / "typ.cells.rpt"))
    except ReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    print(f"flowreport: {cells} cells, {area:.1f} um2 without fillers", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
