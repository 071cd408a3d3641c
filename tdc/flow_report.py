import argparse
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
TIME_UNIT = re.compile(r"^\s*time 1ns\s*$")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
DRC_ENTRY = re.compile(r"^violation type: \S")
DRC_DETAIL = re.compile(r"^\s+(srcs:|bbox = )")


class ReportError(ValueError):
    pass


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


# TIMING

def worst_slacks(text):
    """Worst setup and hold slack, ns, of one corner's report_checks output, max and min paths both required."""
    if not any(TIME_UNIT.match(line) for line in text.splitlines()):
        raise ReportError("no 'time 1ns' line from report_units")
    worst = {}
    kind = None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(("[ERROR", "Error")):
            raise ReportError(f"line {number}: {line.strip()}")
        if line.startswith("Path Type:"):
            match = PATH_TYPE.match(line)
            if not match or kind:
                raise ReportError(f"line {number}: unexpected {line.strip()!r}")
            kind = match.group(1)
        elif "slack" in line:
            match = SLACK.match(line)
            if not match or not kind:
                raise ReportError(f"line {number}: unparsed {line.strip()!r}")
            value = float(match.group(1))
            if (match.group(2) == "MET" and value < 0) or (match.group(2) == "VIOLATED" and value > 0):
                raise ReportError(f"line {number}: slack {value} marked {match.group(2)}")
            worst[kind] = min(worst.get(kind, value), value)
            kind = None
    if kind:
        raise ReportError(f"a {kind} path ends without its slack")
    for kind in ("max", "min"):
        if kind not in worst:
            raise ReportError(f"no {kind} path")
    return worst["max"], worst["min"]


# ROUTING

def route_violations(log_text, drc_text):
    """Violations left by the detailed router: its last count in the log, which the DRC report must repeat."""
    counts = [VIOLATIONS.search(line) for line in log_text.splitlines()]
    counts = [int(match.group(1)) for match in counts if match]
    if not counts:
        raise ReportError("the route log has no violation count")
    entries = 0
    for number, line in enumerate(drc_text.splitlines(), 1):
        if DRC_ENTRY.match(line):
            entries += 1
        elif line.strip() and not DRC_DETAIL.match(line):
            raise ReportError(f"DRC report line {number}: unparsed {line.strip()!r}")
    if entries != counts[-1]:
        raise ReportError(f"the route log ends at {counts[-1]} violations but the DRC report lists {entries}")
    return counts[-1]


def figures(args):
    """Each figure's value or its ReportError, in print order."""
    results = {}
    for corner, path in (("slow", args.slow), ("fast", args.fast)):
        try:
            setup, hold = worst_slacks(read(path))
            results[f"setup_slack_{corner}_ns"] = setup
            results[f"hold_slack_{corner}_ns"] = hold
        except ReportError as error:
            results[f"setup_slack_{corner}_ns"] = results[f"hold_slack_{corner}_ns"] = ReportError(f"{path}: {error}")
    try:
        results["route_violations"] = route_violations(read(args.route_log), read(args.route_drc))
    except ReportError as error:
        results["route_violations"] = error
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tdc.flow_report")
    parser.add_argument("--slow", required=True, help="report_checks output with the slow Liberty")
    parser.add_argument("--fast", required=True, help="report_checks output with the fast Liberty")
    parser.add_argument("--route-log", required=True, help="log of the detailed route step")
    parser.add_argument("--route-drc", required=True, help="DRC report of the detailed router")
    args = parser.parse_args(argv)
    status = 0
    errors = set()
    for name, value in figures(args).items():
        if isinstance(value, ReportError):
            status = 1
            if str(value) not in errors:
                errors.add(str(value))
                print(f"flow_report: {value}", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
