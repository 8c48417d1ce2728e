#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import rom_readback  # noqa: E402

WORDS = 8
CODE_BITS = 4
# a level between these fractions of vdd is undecided, and the run gives no figure
LOW = 0.1
HIGH = 0.9
LEAST_LEVEL = -0.25
MOST_LEVEL = 1.25
# case ak reads strap value k
CASES = [f"a{k}" for k in range(WORDS)] + ["b", "c", "d"]

LINE = re.compile(r"case (\S+) word (\S+) ready (\S+) code((?: \S+)*) trim_err (\S+)((?: \S+ \S+)*)")
TIMES = ("t_ready_us", "t_mn1_90_us")


class SequenceError(Exception):
    pass


def expected_codes(path):
    """The load code of each word of spec.toml, read as the ROM's readback reads it."""
    try:
        return [word & (1 << CODE_BITS) - 1 for word in rom_readback.expected_words(path)]
    except rom_readback.ReadbackError as error:
        raise SequenceError(str(error)) from error


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise SequenceError(f"{where}: {text!r} is not a number")
    return value


def level(text, where):
    """A logic level as a fraction of vdd, which must be decided."""
    value = number(text, where)
    if not LEAST_LEVEL <= value <= MOST_LEVEL:
        raise SequenceError(f"{where}: a level of {value:g} of vdd is no logic level")
    if LOW < value < HIGH:
        raise SequenceError(f"{where}: a level of {value:g} of vdd is undecided")
    return value >= HIGH


def read_log(path):
    """Every case line of a deck's log by label: word, ready, code, trim_err and times."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SequenceError(f"{path}: cannot read it: {error}") from error
    cases = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("case "):
            continue
        where = f"{path}:{line_number}"
        match = LINE.fullmatch(line)
        if not match:
            raise SequenceError(f"{where}: cannot read {line!r}")
        label = match[1]
        if label not in CASES:
            raise SequenceError(f"{where}: {label} is no case of the deck")
        if label in cases:
            raise SequenceError(f"{where}: {label} is given twice")
        word = number(match[2], where)
        if word not in range(WORDS):
            raise SequenceError(f"{where}: word {match[2]} is no strap value")
        bits = match[4].split()
        if len(bits) != CODE_BITS:
            raise SequenceError(f"{where}: {label} has {len(bits)} code levels, not {CODE_BITS}")
        words = match[6].split()
        times = {}
        for name, value in zip(words[::2], words[1::2]):
            if name not in TIMES or name in times:
                raise SequenceError(f"{where}: cannot read {name!r} in {label}")
            times[name] = number(value, where)
        cases[label] = {"word": int(word), "ready": level(match[3], where),
                        "code": sum(level(bit, where) << k for k, bit in enumerate(bits)),
                        "flag": level(match[5], where), "times": times, "where": where}
    return cases


def code_error(label, case, codes):
    """1 if the case is a code error, else 0."""
    where, times = case["where"], case["times"]
    right = case["code"] == codes[case["word"]] and not case["flag"]
    allowed = {"c": set(), "d": {"t_mn1_90_us"}}.get(label, set())
    if case["ready"] and label != "c":
        allowed.add("t_ready_us")
    if set(times) != allowed:
        raise SequenceError(f"{where}: {label} with ready {'high' if case['ready'] else 'low'} gives "
                            f"{', '.join(sorted(times)) or 'no times'}, not {', '.join(sorted(allowed)) or 'none'}")
    for name, value in times.items():
        if value <= 0:
            raise SequenceError(f"{where}: {name} of {label} is {value:g}")
    if label == "c":
        return int(case["ready"] or (not case["flag"] and case["code"] != codes[case["word"]]))
    if not case["ready"]:
        return 1
    if label == "d" and times["t_ready_us"] < times["t_mn1_90_us"]:
        return 1
    return int(not right)


def check(cases, codes):
    missing = [label for label in CASES if label not in cases]
    if missing:
        raise SequenceError(f"the log has no line for case {', '.join(missing)}")
    for k in range(WORDS):
        if cases[f"a{k}"]["word"] != k:
            raise SequenceError(f"{cases[f'a{k}']['where']}: case a{k} reads word {cases[f'a{k}']['word']}, not {k}")
    figures = {"code_errors": sum(code_error(label, cases[label], codes) for label in CASES)}
    figures.update(cases["d"]["times"])
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="code errors of the power-up sequence bench top_seq, against spec.toml")
    parser.add_argument("--log", help="the deck's output, by default run.log in $SIGNOFF_DIR")
    parser.add_argument("--spec", default="spec.toml")
    args = parser.parse_args(argv)
    log = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = check(read_log(log), expected_codes(args.spec))
    except SequenceError as error:
        print(f"top_seq.py: FAIL {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
