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
FLAGGED_CODE = 8
# a level between these fractions of vdd is undecided, and the outcome counts as bad
LOW = 0.1
HIGH = 0.9
LEAST_LEVEL = -0.25
MOST_LEVEL = 1.25

LINE = re.compile(r"(outcome|reference) (\S+) word (\d+) code((?: \S+)*) trim_err (\S+?)(?: ready (\S+))?")


class OutcomeError(Exception):
    pass


def expected_codes(path):
    """The load code of each word of spec.toml, read as the ROM's readback reads it."""
    try:
        return [word & (1 << CODE_BITS) - 1 for word in rom_readback.expected_words(path)]
    except rom_readback.ReadbackError as error:
        raise OutcomeError(str(error)) from error


def level(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise OutcomeError(f"{where}: {text!r} is not a number")
    if not LEAST_LEVEL <= value <= MOST_LEVEL:
        raise OutcomeError(f"{where}: a level of {value:g} of vdd is no logic level")
    return value


def read_log(path, ready=False):
    """Every outcome and reference line of a deck's log: its kind, label, word, code levels, flag level and,
    where the deck prints it, the level of ready, which `ready` asks of every line."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise OutcomeError(f"{path}: cannot read it: {error}") from error
    found = []
    labels = set()
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith(("outcome ", "reference ")):
            continue
        where = f"{path}:{line_number}"
        match = LINE.fullmatch(line)
        if not match:
            raise OutcomeError(f"{where}: cannot read {line!r}")
        kind, label, word = match[1], match[2], int(match[3])
        if word >= WORDS:
            raise OutcomeError(f"{where}: word {word} is past the last word")
        if label in labels:
            raise OutcomeError(f"{where}: {label} is given twice")
        labels.add(label)
        code = [level(text, where) for text in match[4].split()]
        if len(code) != CODE_BITS:
            raise OutcomeError(f"{where}: {label} has {len(code)} code levels, not {CODE_BITS}")
        outcome = {"kind": kind, "label": label, "word": word, "code": code, "flag": level(match[5], where)}
        if match[6] is not None:
            outcome["ready"] = level(match[6], where)
        elif ready:
            raise OutcomeError(f"{where}: {label} gives no level of ready")
        found.append(outcome)
    return found


def judge(outcome, codes):
    """right, flagged or bad: the word's own code with trim_err low, code 8 with trim_err high, or neither.
    A read that gives a level of ready has ended only if ready is high."""
    levels = outcome["code"] + [outcome["flag"]]
    if any(LOW < value < HIGH for value in levels):
        return "bad"
    if outcome.get("ready", HIGH) < HIGH:
        return "bad"
    code = sum(1 << bit for bit, value in enumerate(outcome["code"]) if value >= HIGH)
    flag = outcome["flag"] >= HIGH
    if code == codes[outcome["word"]] and not flag:
        return "right"
    if code == FLAGGED_CODE and flag:
        return "flagged"
    return "bad"


def check(outcomes, codes, count, references):
    if count < 1:
        raise OutcomeError(f"a deck that makes {count} outcomes judges nothing")
    mine = [o for o in outcomes if o["kind"] == "outcome"]
    others = [o for o in outcomes if o["kind"] == "reference"]
    if len(mine) != count or len(others) != references:
        raise OutcomeError(f"the log holds {len(mine)} outcomes and {len(others)} references, "
                           f"where the deck makes {count} and {references}")
    verdicts = [judge(o, codes) for o in mine]
    figures = {"right_codes": verdicts.count("right"), "flagged_codes": verdicts.count("flagged"),
               "bad_outcomes": verdicts.count("bad")}
    if references:
        figures["reference_bad_outcomes"] = sum(judge(o, codes) == "bad" for o in others)
    return figures


def main(argv):
    parser = argparse.ArgumentParser(description="codes and trim_err that a sequencer bench ends in, against spec.toml")
    parser.add_argument("--outcomes", type=int, required=True, help="outcome lines that the deck prints")
    parser.add_argument("--references", type=int, default=0, help="reference lines, judged apart")
    parser.add_argument("--ready", action="store_true", help="every line gives the level of ready, which must be high")
    parser.add_argument("--log", help="the deck's output, by default run.log in $SIGNOFF_DIR")
    parser.add_argument("--spec", default="spec.toml")
    args = parser.parse_args(argv)
    log = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = check(read_log(log, args.ready), expected_codes(args.spec), args.outcomes, args.references)
    except OutcomeError as error:
        print(f"seq_outcomes.py: FAIL {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
