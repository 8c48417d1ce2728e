#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

# the later window of a hold must lie within this fraction of the earlier one
SETTLED = 0.01

HOLD = re.compile(r"hold (\S+) windows (\S+) (\S+) nA")


class HoldError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise HoldError(f"{where}: {text!r} is not a number")
    return value


def read_log(path):
    """The mean supply current in nA over the earlier and the later window of each hold, by name."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HoldError(f"{path}: cannot read it: {error}") from error
    holds = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("hold "):
            continue
        where = f"{path}:{line_number}"
        match = HOLD.fullmatch(line)
        if not match:
            raise HoldError(f"{where}: cannot read {line!r}")
        if match[1] in holds:
            raise HoldError(f"{where}: the hold {match[1]} is given twice")
        holds[match[1]] = (number(match[2], where), number(match[3], where))
    return holds


def check(holds, count):
    """idd_na, the largest later window, once both windows of every hold agree within SETTLED."""
    if count < 1:
        raise HoldError(f"a deck that makes {count} holds measures nothing")
    if len(holds) != count:
        raise HoldError(f"the log holds {len(holds)} holds, where the deck makes {count}")
    for name, (first, second) in holds.items():
        if first <= 0 or second <= 0:
            raise HoldError(f"the hold {name} reads {first:g} and {second:g} nA, and a supply current with en low is positive")
        change = abs(second - first) / first
        if change > SETTLED:
            raise HoldError(f"the hold {name} has not settled: {first:g} then {second:g} nA, {100 * change:.2f} % apart")
    return {"idd_na": max(second for _, second in holds.values())}


def main(argv):
    parser = argparse.ArgumentParser(description="the supply current of a power-down bench, once each hold has settled")
    parser.add_argument("--holds", type=int, required=True, help="hold lines that the deck prints")
    parser.add_argument("--log", help="the deck's output, by default run.log in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    log = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = check(read_log(log), args.holds)
    except HoldError as error:
        print(f"pd_hold.py: FAIL {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
