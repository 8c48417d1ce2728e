import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# a hand calculation, apart from the Rust generator: units of 18.805 um square with the area and
# perimeter capacitance of the kit's cmim_core card at cap_typ, 1.5 fF/um^2 and 0.04 fF/um
SIDE = 18.805
UNIT_FF = 1.5 * SIDE**2 + 0.04 * 4 * SIDE
HAND = {"b0_ff": 1 * UNIT_FF, "b1_ff": 2 * UNIT_FF, "b2_ff": 4 * UNIT_FF, "b3_ff": 8 * UNIT_FF, "vss_ff": 15 * UNIT_FF}


def read(line, name):
    found = re.search(rf"\b{name}=([-+0-9.eE]+)", line)
    if not found:
        pytest.fail(f"no {name} in the bench's output: {line!r}")
    return float(found[1])


@pytest.fixture(scope="module")
def simulated():
    run = subprocess.run(["signoff", "sim", "signoff/xo_trim.toml", "cap_bank", "--corner", "tt"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    lines = [line for line in run.stdout.splitlines() if line.startswith("cap_bank tt:")]
    if run.returncode != 0 or len(lines) != 1:
        pytest.fail(f"signoff sim failed ({run.returncode}): {run.stdout[-800:]} {run.stderr[-800:]}")
    return lines[0]


@pytest.mark.parametrize("name", sorted(HAND))
def test_extracted_bank_matches_the_hand_value(simulated, name):
    assert read(simulated, name) == pytest.approx(HAND[name], rel=0.02)


def test_the_groups_are_binary(simulated):
    steps = [read(simulated, f"b{k}_ff") for k in range(4)]
    for low, high in zip(steps, steps[1:]):
        assert high / low == pytest.approx(2, rel=0.01)


def test_a_group_twice_too_large_would_fail():
    assert 2 * HAND["b2_ff"] != pytest.approx(HAND["b2_ff"], rel=0.02)


def test_a_line_without_the_value_fails():
    with pytest.raises(pytest.fail.Exception):
        read("cap_bank tt: b0_ff=536.9", "b1_ff")
