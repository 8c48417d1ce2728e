#!/usr/bin/env python3
import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

WORDS = 8
BITS = 8
# a q level between these fractions of vdd is undecided, and counts as a wrong bit
LOW = 0.1
HIGH = 0.9
# a level outside these is no fraction of vdd that a logic output can settle to
LEAST_LEVEL = -0.25
MOST_LEVEL = 1.25

ACCESS = re.compile(r"read (\d+) word (\d+) access (\S+) ns")
Q = re.compile(r"read (\d+|hold) word (\d+) q((?: \S+)*)")


class ReadbackError(Exception):
    pass


def expected_words(path):
    """Word w of spec.toml: its code in bits 3 to 0 and the complement in bits 7 to 4."""
    try:
        spec = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise ReadbackError(f"{path}: cannot read it: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise ReadbackError(f"{path}: not valid TOML: {error}") from error
    codes = spec.get("trim", {}).get("codes")
    if not isinstance(codes, list) or len(codes) != WORDS:
        raise ReadbackError(f"{path}: trim.codes must be a list of {WORDS} codes, not {codes!r}")
    for k, code in enumerate(codes):
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 15:
            raise ReadbackError(f"{path}: trim.codes[{k}] must be a whole number from 0 to 15, not {code!r}")
    return [code | (15 - code) << 4 for code in codes]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReadbackError(f"{where}: {text!r} is not a number")
    return value


def read_log(path):
    """The reads of a deck's log by label: the word, the q levels and the access time in ns."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReadbackError(f"{path}: cannot read it: {error}") from error
    reads = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line.startswith("read "):
            continue
        where = f"{path}:{line_number}"
        access, q = ACCESS.fullmatch(line), Q.fullmatch(line)
        if not access and not q:
            raise ReadbackError(f"{where}: cannot read {line!r}")
        found = access or q
        label, word = found[1], int(found[2])
        if word >= WORDS:
            raise ReadbackError(f"{where}: word {word} is past the last word")
        read = reads.setdefault(label, {"word": word})
        if read["word"] != word:
            raise ReadbackError(f"{where}: read {label} names word {word} and word {read['word']}")
        if access:
            if "access_ns" in read:
                raise ReadbackError(f"{where}: read {label} has two access lines")
            read["access_ns"] = number(access[3], where)
            if not read["access_ns"] > 0:
                raise ReadbackError(f"{where}: read {label} has an access time of {access[3]} ns")
        else:
            if "q" in read:
                raise ReadbackError(f"{where}: read {label} has two q lines")
            levels = [number(text, where) for text in q[3].split()]
            if len(levels) != BITS:
                raise ReadbackError(f"{where}: read {label} has {len(levels)} q levels, not {BITS}")
            for bit, level in enumerate(levels):
                if not LEAST_LEVEL <= level <= MOST_LEVEL:
                    raise ReadbackError(f"{where}: q{bit} of read {label} is {level:g} of vdd")
            read["q"] = levels
    return reads


def check(reads, expected, count, holds):
    """bit_errors, undecided_bits and access_ns over the reads, each hold read counting as one more read."""
    timed = [label for label in reads if label != "hold"]
    if not timed or len(timed) != count or len(reads) - len(timed) != holds:
        raise ReadbackError(f"the log holds {len(timed)} reads and {len(reads) - len(timed)} hold reads, "
                            f"where the deck makes {count} and {holds}")
    errors = undecided = 0
    for label, read in reads.items():
        if "q" not in read:
            raise ReadbackError(f"read {label} has no q line")
        if label != "hold" and "access_ns" not in read:
            raise ReadbackError(f"read {label} has no access line")
        for bit, level in enumerate(read["q"]):
            want = expected[read["word"]] >> bit & 1
            if LOW < level < HIGH:
                undecided += 1
            elif (level >= HIGH) != bool(want):
                errors += 1
    return {"bit_errors": errors + undecided, "undecided_bits": undecided,
            "access_ns": max(reads[label]["access_ns"] for label in timed)}


def main(argv):
    parser = argparse.ArgumentParser(description="the words a ROM bench read against the words of spec.toml")
    parser.add_argument("--reads", type=int, required=True, help="timed reads that the deck makes")
    parser.add_argument("--holds", type=int, default=0, help="reads after a long hold, 0 or 1")
    parser.add_argument("--log", help="the deck's output, by default run.log in $SIGNOFF_DIR")
    parser.add_argument("--spec", default="spec.toml")
    args = parser.parse_args(argv)
    log = args.log or Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    try:
        figures = check(read_log(log), expected_words(args.spec), args.reads, args.holds)
    except ReadbackError as error:
        print(f"rom_readback.py: FAIL {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
