#!/usr/bin/env python3
# Writes tests/cases/seq_check_ideal.txt, a log of seq_check in which every word reads right, with
# levels spread near the rails as a settled output gives them. The file is committed with this
# script so the tests can read it without running it.

import random
import sys
from pathlib import Path

GENERATED = "* written by tests/seq_check_cases.py"
CASE = Path(__file__).resolve().parent / "cases" / "seq_check_ideal.txt"


def outputs(word):
    """code0 to code3 and trim_err of a word, worked from the nibbles as the check compares them."""
    data, check = word % 16, word // 16
    agree = data ^ check == 15
    code = data if agree else 8
    return [code >> k & 1 for k in range(4)] + [0 if agree else 1]


def text():
    chance = random.Random(16)
    lines = [GENERATED, ""]
    for word in range(256):
        levels = []
        for bit in outputs(word):
            offset = chance.uniform(1e-6, 0.02)
            levels.append(f"{1 - offset:.6g}" if bit else f"{offset:.6g}")
        lines.append(f"word {word} code {' '.join(levels[:4])} trim_err {levels[4]}")
    lines.append("Note: Simulation executed from .control section")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else CASE
    target.write_text(text())
