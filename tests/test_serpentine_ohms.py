import pytest

from benchrun import read, simulate

# a hand calculation, apart from the Rust sizing: five bars of 0.5 um by 5 um, with the sheet and
# contact resistance of the process specification and the electrical width of the kit's models
BARS, WIDTH, LENGTH = 5, 0.5, 5.0
HAND = {
    "rhigh_kohm": BARS * (1360 * LENGTH / (WIDTH - 0.080) + 2 * 80 / WIDTH) / 1e3,
    "rppd_kohm": BARS * (260 * LENGTH / (WIDTH + 0.012) + 2 * 35 / WIDTH) / 1e3,
}


@pytest.fixture(scope="module")
def simulated():
    return simulate("serp_ohms", "tt")


@pytest.mark.parametrize("name", sorted(HAND))
def test_extracted_serpentine_matches_the_hand_value(simulated, name):
    assert read(simulated, name) == pytest.approx(HAND[name], rel=0.02)


def test_a_line_without_the_value_fails():
    with pytest.raises(pytest.fail.Exception):
        read("serp_ohms tt: rppd_kohm=13.4", "rhigh_kohm")
