import math
import re
import tomllib

import pytest

from test_cli import ROOT

BENCHES = ROOT / "benches"
UNITS = {"": 1.0, "p": 1e-12, "f": 1e-15, "meg": 1e6}
# the crystal's entries of spec.toml, by the names the decks give them
NAMES = {"rm": ("rm_ohm", 1.0), "cs": ("cs_pf", 1e-12), "cm": ("cm_ff", 1e-15), "fs": ("fs_mhz", 1e6)}


class DeckError(Exception):
    pass


def deck_crystal(text):
    """The values of the crystal's .param line of a deck, in SI units."""
    lines = [line for line in text.splitlines() if line.startswith(".param ")]
    if len(lines) != 1:
        raise DeckError(f"the deck has {len(lines)} .param lines, not one")
    found = {}
    for word in lines[0].split()[1:]:
        match = re.fullmatch(r"(\w+)=([0-9.]+)(meg|p|f|)", word)
        if not match or match.group(1) not in NAMES:
            raise DeckError(f"cannot read {word!r} as a crystal parameter")
        found[match.group(1)] = float(match.group(2)) * UNITS[match.group(3)]
    return found


def spec_crystal(text):
    crystal = tomllib.loads(text).get("crystal", {})
    found = {}
    for name, (key, scale) in NAMES.items():
        if key not in crystal:
            raise DeckError(f"spec.toml has no crystal.{key}")
        found[name] = crystal[key] * scale
    return found


def disagreements(deck, spec):
    return [name for name, value in deck.items() if not math.isclose(value, spec[name], rel_tol=1e-9, abs_tol=0.0)]


@pytest.mark.parametrize("bench", ["xo_ac.sp", "xo_trim.sp", "xo_gm.sp", "xo_ac_shorted.sp", "xo_fl.sp", "det_trip.sp", "top_seq.sp"])
def test_the_decks_hold_the_crystal_of_spec_toml(bench):
    deck = deck_crystal((BENCHES / bench).read_text())
    assert deck and disagreements(deck, spec_crystal((ROOT / "spec.toml").read_text())) == []


def test_a_crystal_just_off_the_spec_is_found():
    spec = spec_crystal((ROOT / "spec.toml").read_text())
    assert disagreements({"cs": 3.00001e-12, "rm": 50.0}, spec) == ["cs"]
    assert disagreements({"rm": 49.999}, spec) == ["rm"]


@pytest.mark.parametrize(
    "text, words",
    [
        ("title\n", "0 .param lines"),
        ("title\n.param rm=50 cs=3p\n.param fs=16meg\n", "2 .param lines"),
        ("title\n.param rm=fifty\n", "cannot read 'rm=fifty'"),
        ("title\n.param lm=19m\n", "cannot read 'lm=19m'"),
    ],
)
def test_a_garbled_deck_fails(text, words):
    with pytest.raises(DeckError, match=words):
        deck_crystal(text)


def test_a_spec_without_the_crystal_fails():
    with pytest.raises(DeckError, match="no crystal.rm_ohm"):
        spec_crystal("[bank]\nbits = 4\n")


@pytest.mark.parametrize("bench", ["xo_ac.sp", "xo_trim.sp", "xo_gm.sp", "xo_ac_shorted.sp", "xo_fl.sp"])
def test_the_ac_decks_shunt_every_node(bench):
    options = [line for line in (BENCHES / bench).read_text().splitlines() if line.startswith(".options")]
    assert len(options) == 1 and "rshunt=1e12" in options[0].split()


def test_xo_trim_prints_no_range_after_a_spurious_operating_point():
    text = (BENCHES / "xo_trim.sp").read_text()
    guard = text.index("if $supply_ua > 10000")
    refusal = text.index("if $?spurious")
    otherwise = text.index("else", refusal)
    assert "keepopinfo" in text and guard < refusal
    for figure in ('echo "range_ppm', 'echo "min_step_lsb'):
        assert text.count(figure) == 1 and otherwise < text.index(figure)
