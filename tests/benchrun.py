import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def read(line, name):
    found = re.search(rf"\b{name}=([-+0-9.eE]+)", line)
    if not found:
        pytest.fail(f"no {name} in the bench's output: {line!r}")
    return float(found[1])


def simulate(bench, corner, schematic=False):
    """The one line of figures that `signoff sim` prints for a design bench at one corner."""
    run = subprocess.run(["signoff", "sim", "signoff/xo_trim.toml", bench, "--corner", corner, *["--schematic"] * schematic],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    lines = [line for line in run.stdout.splitlines() if line.startswith(f"{bench} {corner}:")]
    if run.returncode != 0 or len(lines) != 1:
        pytest.fail(f"signoff sim failed ({run.returncode}): {run.stdout[-800:]} {run.stderr[-800:]}")
    return lines[0]

