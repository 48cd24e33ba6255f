"""Slack at each timing corner and the violations left by detailed routing, from the flow's reports."""

import argparse
import re
import sys

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")
ROUTE_DONE = "Complete detail routing."
CHECKS = ("setup", "hold")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from error


def sections(text):
    """{heading: [lines]} for each part of the timing report that starts with '== heading'."""
    found = {}
    lines = None
    for line in text.splitlines():
        if line.startswith("== "):
            heading = line[3:].strip()
            if heading in found:
                raise ReportError(f"the {heading} report appears twice")
            lines = found[heading] = []
        elif lines is not None:
            lines.append(line)
        elif line.strip():
            raise ReportError("the timing report has text before its first heading")
    return found


def worst_slacks(text, corners):
    """{(corner, check): the worst slack in ns over the path groups of that section}."""
    found = sections(text)

    # A constraint that matched nothing leaves ports or endpoints out of every path below.
    if "constraints" not in found:
        raise ReportError("the timing report has no constraints section")
    warnings = [line.strip() for line in found.pop("constraints") if line.strip()]
    if warnings:
        raise ReportError(f"the constraints leave paths out: {warnings[0]}")

    wanted = {f"{corner} {check}" for corner in corners for check in CHECKS}
    for heading in found:
        if heading not in wanted:
            raise ReportError(f"the timing report has an unexpected section {heading}")

    worst = {}
    for corner in corners:
        for check in CHECKS:
            heading = f"{corner} {check}"
            if heading not in found:
                raise ReportError(f"the timing report has no {heading} section")
            values = [slack(line, heading) for line in found[heading] if SLACK.match(line)]
            if not values:
                raise ReportError(f"the {heading} report holds no path")
            worst[corner, check] = min(values)
    return worst


def slack(line, heading):
    number, verdict = SLACK.match(line).groups()
    try:
        value = float(number)
    except ValueError:
        raise ReportError(f"unreadable slack in the {heading} report: {line.strip()}") from None
    # A sign that disagrees with its verdict means the number was cut or mangled.
    if (value >= 0) != (verdict == "MET"):
        raise ReportError(f"slack {value} is marked {verdict} in the {heading} report")
    return value + 0.0


def route_violations(log, drc):
    """Violations after the last detailed route, which its log and its DRC report must agree on."""
    if ROUTE_DONE not in log:
        raise ReportError("the route log does not show detailed routing complete")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ReportError("the route log gives no count of violations")
    final = int(counts[-1])

    listed = sum(line.startswith("violation type:") for line in drc.splitlines())
    boxes = sum(line.strip().startswith("bbox =") for line in drc.splitlines())
    if listed != boxes or (drc.strip() and not listed):
        raise ReportError("the DRC report is not a list of violations")
    if listed != final:
        raise ReportError(f"the route log counts {final} violations and the DRC report lists {listed}")
    return final


def main(argv):
    parser = argparse.ArgumentParser(prog="flow_report.py")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--timing", required=True)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-drc", required=True)
    args = parser.parse_args(argv[1:])

    try:
        slacks = worst_slacks(read(args.timing), args.corners)
        violations = route_violations(read(args.route_log), read(args.route_drc))
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    for check in CHECKS:
        for corner in args.corners:
            print(f"{check}_slack_ns = {slacks[corner, check]:.3f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
