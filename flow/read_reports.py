import argparse
import re
import sys

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# DETAILED ROUTER
# The router prints a count after every iteration; the last one is what it left.

def route_violations(text, source="route log"):
    counts = [match.group(1) for line in text.splitlines()
              if (match := ROUTER_COUNT.search(line))]
    if not counts:
        raise ReportError(f"{source}: no violation count from the detailed router")
    try:
        return int(counts[-1])
    except ValueError:
        raise ReportError(f"{source}: unreadable violation count {counts[-1]!r}") from None


# OPENSTA PATH REPORTS

def worst_slack(text, source="timing report"):
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise ReportError(f"{source}: unreadable slack line {line.strip()!r}")
        try:
            value = float(match.group(1))
        except ValueError:
            raise ReportError(f"{source}: unreadable slack {match.group(1)!r}") from None
        if value != value or (match.group(2) == "MET") != (value >= 0.0):
            raise ReportError(f"{source}: slack {value} marked {match.group(2)}")
        slacks.append(value)
    if not slacks:
        raise ReportError(f"{source}: no timed path")
    return min(slacks)


def worst_of(paths):
    return min(worst_slack(read_text(path), path) for path in paths)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sequencer's flow run")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--setup", nargs="+", required=True, help="max-delay reports, one a corner")
    parser.add_argument("--hold", nargs="+", required=True, help="min-delay reports, one a corner")
    args = parser.parse_args(argv)

    try:
        violations = route_violations(read_text(args.route_log), args.route_log)
        setup = worst_of(args.setup)
        hold = worst_of(args.hold)
    except ReportError as error:
        print(f"read_reports: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
