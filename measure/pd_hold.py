#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

# the later window of a hold must lie within this fraction of the earlier one
SETTLED = 0.01
# ready, as a fraction of vdd, must be at least this just before en falls, or the core never ran
READY = 0.9
HOLDS = ("op", "run")

HOLD = re.compile(r"hold (\S+) windows (\S+) (\S+) nA")
RUN = re.compile(r"run ready (\S+) of vdd at en falling")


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
    """The two window means of each hold in nA, and the level of ready before en fell."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise HoldError(f"{path}: cannot read it: {error}") from error
    holds, ready = {}, None
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{path}:{line_number}"
        if line.startswith("hold "):
            match = HOLD.fullmatch(line)
            if not match:
                raise HoldError(f"{where}: cannot read {line!r}")
            if match[1] not in HOLDS:
                raise HoldError(f"{where}: no hold is called {match[1]}")
            if match[1] in holds:
                raise HoldError(f"{where}: the hold {match[1]} is given twice")
            holds[match[1]] = (number(match[2], where), number(match[3], where))
        elif line.startswith("run "):
            match = RUN.fullmatch(line)
            if not match:
                raise HoldError(f"{where}: cannot read {line!r}")
            if ready is not None:
                raise HoldError(f"{where}: the run is given twice")
            ready = number(match[1], where)
    return holds, ready


def check(holds, ready):
    """The later window of each hold, once both windows agree within SETTLED, and the larger as idd_na."""
    missing = [name for name in HOLDS if name not in holds]
    if missing:
        raise HoldError(f"the log gives no hold {', '.join(missing)}")
    if ready is None:
        raise HoldError("the log does not say whether ready rose before en fell")
    if ready < READY:
        raise HoldError(f"ready was at {ready:g} of vdd when en fell, so the core never ran before the hold")
    figures = {}
    for name in HOLDS:
        first, second = holds[name]
        if first <= 0 or second <= 0:
            raise HoldError(f"the hold {name} reads {first:g} and {second:g} nA, and a supply current with en low must be positive")
        change = abs(second - first) / first
        if change > SETTLED:
            raise HoldError(f"the hold {name} has not settled: {first:g} then {second:g} nA, {100 * change:.2f} % apart")
        figures[f"idd_{name}_na"] = second
    figures["idd_na"] = max(figures.values())
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="the supply current of a power-down bench, once each hold has settled")
    parser.add_argument("--log", help="the deck's output, by default run.log in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    log = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = check(*read_log(log))
    except HoldError as error:
        print(f"pd_hold.py: FAIL {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
