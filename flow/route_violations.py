#!/usr/bin/env python3
"""Count the violations in a TritonRoute report (detailed_route -output_drc FILE).

The router writes one record per violation and an empty file when there is none:

    violation type: Short
    	srcs: net:b1 net:VPWR
    	bbox = (10.7400, 4.5200) - (10.8800, 5.0000) on Layer met1

usage: route_violations.py REPORT [--log ROUTER_LOG] [--max N]
Prints 'route violations: N'. Exit 0 when N <= max (default 0), 1 when more, 2 when the report is
missing or cannot be read as such a report, or disagrees with the router's own count in its log.
"""
import argparse
import re
import sys
from pathlib import Path

HEADER = re.compile(r"violation type:\s*\S.*")
BBOX = re.compile(r"bbox\s*=\s*\(\s*-?[\d.]+,\s*-?[\d.]+\s*\)\s*-\s*\(\s*-?[\d.]+,\s*-?[\d.]+\s*\)\s*on Layer\s+\S+")
LOG_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")


class ReportError(Exception):
    """The report is missing, or is not a router violation report."""


def count_violations(report):
    """Violations in the report at path `report`; raises ReportError if it is missing or garbled."""
    path = Path(report)
    if not path.is_file():
        raise ReportError(f"{path}: no router report (did detailed_route run with -output_drc?)")
    records = []  # one list of detail lines per violation
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        if HEADER.fullmatch(line.strip()) and not line[0].isspace():
            records.append([])
        elif line[0].isspace() and records:
            records[-1].append(line.strip())
        else:
            raise ReportError(f"{path}:{number}: not a line of a violation report: {line.strip()[:80]!r}")
    for index, details in enumerate(records, 1):
        if sum(bool(BBOX.fullmatch(detail)) for detail in details) != 1:
            raise ReportError(f"{path}: violation {index} has no single 'bbox = (...) - (...) on Layer' line")
    return len(records)


def logged_count(log):
    """The router's last 'Number of violations' in its log, or None if it printed none."""
    counts = LOG_COUNT.findall(Path(log).read_text(errors="replace"))
    return int(counts[-1]) if counts else None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("report")
    parser.add_argument("--log", help="the router's log, whose last count must agree with the report")
    parser.add_argument("--max", type=int, default=0, help="violations allowed (default 0)")
    args = parser.parse_args(argv)
    try:
        found = count_violations(args.report)
        if args.log:
            if not Path(args.log).is_file():
                raise ReportError(f"{args.log}: no router log")
            logged = logged_count(args.log)
            if logged is None:
                raise ReportError(f"{args.log}: the router printed no violation count")
            if logged != found:
                raise ReportError(f"{args.report} lists {found} violations, the router's log says {logged}")
    except ReportError as error:
        print(f"route violations: unknown: {error}", file=sys.stderr)
        return 2
    print(f"route violations: {found} ({args.report})")
    return 0 if found <= args.max else 1


if __name__ == "__main__":
    sys.exit(main())
