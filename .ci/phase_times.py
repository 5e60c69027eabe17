"""Wall time of a CI phase, with the spec and faults checks of a sign-off run."""

import argparse
import json
import sys
import time
from pathlib import Path

CHECKS = ("spec", "faults")


class ReportError(Exception):
    pass


def check_seconds(path, started):
    path = Path(path)
    try:
        text = path.read_text()
        modified = path.stat().st_mtime
    except OSError as error:
        raise ReportError(f"no sign-off report: {error}") from None

    # A run that stops before its checks leaves the previous run's report behind.
    if modified < started:
        raise ReportError(f"{path} was written before this run started")

    try:
        checks = json.loads(text)["checks"]
        return {name: float(checks[name]["seconds"]) for name in CHECKS}
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path} gives no seconds for the {' and '.join(CHECKS)} checks ({error!r})") from None


def lines(phase, wall, seconds=None):
    if seconds is None:
        return [f"time {phase}: {wall:.1f} s"]
    named = [(f"{phase} {name}", value) for name, value in seconds.items()]
    return [f"time {name}: {value:.1f} s" for name, value in [*named, (f"{phase} whole run", wall)]]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("phase", help="pytest, or the name of a sign-off configuration")
    parser.add_argument("--started", type=float, required=True, help="the phase's start, in seconds since the epoch")
    parser.add_argument("--report", help="the run's report.json")
    args = parser.parse_args(argv)

    wall = time.time() - args.started
    try:
        seconds = None if args.report is None else check_seconds(args.report, args.started)
    except ReportError as error:
        print(f"time {args.phase}: {wall:.1f} s, and {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(args.phase, wall, seconds)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
