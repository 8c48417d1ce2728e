import tomllib

import pytest

from benchrun import ROOT, read, simulate

# a hand calculation, apart from the Rust generator: units of 18.805 um square with the area and
# perimeter capacitance of the kit's cmim_core card at cap_typ, 1.5 fF/um^2 and 0.04 fF/um
SIDE = 18.805
UNIT_FF = 1.5 * SIDE**2 + 0.04 * 4 * SIDE
BANK = tomllib.loads((ROOT / "spec.toml").read_text())["bank"]
FIXED = round(BANK["c_min_pf"] / ((BANK["c_max_pf"] - BANK["c_min_pf"]) / 15))
HAND = {"b0_ff": 1 * UNIT_FF, "b1_ff": 2 * UNIT_FF, "b2_ff": 4 * UNIT_FF, "b3_ff": 8 * UNIT_FF, "vss_ff": FIXED * UNIT_FF}


@pytest.fixture(scope="module")
def simulated():
    return simulate("cap_bank", "tt")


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
