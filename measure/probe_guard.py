#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

CODES = 16
# xo_core draws about 160 uA, so an operating point past 10 mA is a solution that the circuit can't
# reach, the same bound as in xo_trim
MOST_UA = 10000.0
FIGURES = ("negres_ohm", "cl_pf", "r_eq_ohm", "margin")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROBE = re.compile(r"probe code (\S+) negres_ohm (\S+) cl_pf (\S+) r_eq_ohm (\S+) margin (\S+) idd_ua (\S+)")


class GuardError(Exception):
    pass


def number(text, where):
    if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
        raise GuardError(f"{where}: {text!r} is not a number")
    return float(text)


def read_log(path):
    """The probe lines of xo_ac's log by code: each figure as printed, and the supply current in uA."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise GuardError(f"{path}: cannot read it: {error}") from error
    codes = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("probe "):
            continue
        where = f"{path}:{line_number}"
        found = PROBE.fullmatch(line)
        if not found:
            raise GuardError(f"{where}: cannot read {line!r}")
        code = number(found[1], where)
        if code != int(code) or not 0 <= code < CODES:
            raise GuardError(f"{where}: {found[1]} is not a code from 0 to {CODES - 1}")
        if int(code) in codes:
            raise GuardError(f"{where}: code {int(code)} is printed twice")
        for text in found.groups()[1:]:
            number(text, where)
        codes[int(code)] = {"figures": dict(zip(FIGURES, found.groups()[1:5])), "idd_ua": float(found[6])}
    missing = [code for code in range(CODES) if code not in codes]
    if missing:
        raise GuardError(f"{path}: no probe line for code {', '.join(map(str, missing))}")
    return codes


def spurious(codes, most_ua=MOST_UA):
    """The codes whose operating point draws no current or more than most_ua from vdd, in code order."""
    return [code for code in sorted(codes) if not 0 < codes[code]["idd_ua"] <= most_ua]


def judged_lines(codes, refused):
    lines = []
    for code in sorted(codes):
        if code in refused:
            continue
        lines.append(f"code = {code}")
        lines.extend(f"{name} = {value}" for name, value in codes[code]["figures"].items())
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="xo_ac's figures of every code whose operating point the core can reach")
    parser.add_argument("--log", help="the deck's output, by default run.log in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    log = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        codes = read_log(log)
    except GuardError as error:
        print(f"probe_guard.py: FAIL {error}", file=sys.stderr)
        return 1
    refused = spurious(codes)
    for line in judged_lines(codes, refused):
        print(line)
    if refused:
        currents = ", ".join(f"code {code} {codes[code]['idd_ua']:g} uA" for code in refused)
        print(f"probe_guard.py: FAIL the operating point drew no current or over {MOST_UA:g} uA from vdd "
              f"({currents}), so those codes have no margin", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
