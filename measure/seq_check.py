#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
from pathlib import Path

WORDS = 256
CODE_BITS = 4
# the bank code that replaces a word whose check nibble disagrees
FALLBACK_CODE = 8
# a level between these fractions of vdd is undecided, and its word counts as wrong
LOW = 0.1
HIGH = 0.9
# a level outside these is no fraction of vdd that a logic output can settle to
LEAST_LEVEL = -0.25
MOST_LEVEL = 1.25

LINE = re.compile(r"word (\d+) code (\S+) (\S+) (\S+) (\S+) trim_err (\S+)")
# an aborted transient leaves the deck printing levels from before the abort, and a failed meas
# leaves the level of the word before
TROUBLE = re.compile(r"^Error\b|Timestep too small|simulation\(s\) aborted")


class CheckError(Exception):
    pass


def expected(word):
    """The bank code and trim_err that the check gives a word on q[7:0]."""
    code = word & (1 << CODE_BITS) - 1
    check = word >> CODE_BITS
    if check == (1 << CODE_BITS) - 1 - code:
        return code, 0
    return FALLBACK_CODE, 1


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise CheckError(f"{where}: {text!r} is not a number")
    return value


def read_log(path):
    """The levels of code0 to code3 and trim_err of each word in a deck's log, as fractions of vdd."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path}: cannot read it: {error}") from error
    words = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        where = f"{path}:{line_number}"
        if TROUBLE.search(line):
            raise CheckError(f"{where}: ngspice reports {line!r}")
        if not line.startswith("word"):
            continue
        found = LINE.fullmatch(line)
        if not found:
            raise CheckError(f"{where}: cannot read {line!r}")
        word = int(found[1])
        if word >= WORDS:
            raise CheckError(f"{where}: word {word} is past the last word, {WORDS - 1}")
        if word in words:
            raise CheckError(f"{where}: word {word} is read twice")
        levels = [number(found[k], where) for k in range(2, 7)]
        for name, level in zip(["code0", "code1", "code2", "code3", "trim_err"], levels):
            if not LEAST_LEVEL <= level <= MOST_LEVEL:
                raise CheckError(f"{where}: {name} of word {word} is {level:g} of vdd")
        words[word] = levels
    return words


def check(words):
    """code_errors and undecided_words over every word, and the words that are wrong with what they read."""
    if not words:
        raise CheckError("the log holds no word lines")
    missing = [word for word in range(WORDS) if word not in words]
    if missing:
        shown = ", ".join(str(word) for word in missing[:8])
        if len(missing) > 8:
            shown += ", ..."
        raise CheckError(f"{len(missing)} of the {WORDS} words are not in the log ({shown})")
    wrong = []
    undecided = 0
    for word in range(WORDS):
        levels = words[word]
        if any(LOW < level < HIGH for level in levels):
            undecided += 1
            wrong.append((word, "an undecided level"))
            continue
        bits = [int(level >= HIGH) for level in levels]
        code = sum(bit << k for k, bit in enumerate(bits[:CODE_BITS]))
        flag = bits[CODE_BITS]
        want_code, want_flag = expected(word)
        if (code, flag) != (want_code, want_flag):
            wrong.append((word, f"code {code} trim_err {flag} where the check gives code {want_code} trim_err {want_flag}"))
    return {"code_errors": len(wrong), "undecided_words": undecided}, wrong


def main(argv):
    parser = argparse.ArgumentParser(description="the code and trim_err of every word on q against the check rule")
    parser.add_argument("--log", help="the deck's output, by default run.log in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    log = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures, wrong = check(read_log(log))
    except CheckError as error:
        print(f"seq_check.py: FAIL {error}", file=sys.stderr)
        return 1
    for word, what in wrong:
        print(f"seq_check.py: word {word} (0x{word:02X}) reads {what}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
