import importlib.util
import subprocess
import sys

import pytest

from benchrun import ROOT

CASE = ROOT / "tests" / "cases" / "rom_coupling.spice"
SCRIPT = ROOT / "measure" / "rom_coupling.py"
spec = importlib.util.spec_from_file_location("rom_coupling", SCRIPT)
rom_coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rom_coupling)

TEXT = CASE.read_text()


def sums(text=TEXT):
    return rom_coupling.sums(rom_coupling.capacitors(text))


def test_the_pieces_of_a_pair_add_up_in_either_order():
    wiring, pairs = sums()
    assert pairs[("bl1", "bl2")] == pytest.approx(1.1)
    assert pairs[("bl0", "bl1")] == pytest.approx(1.0)
    assert pairs[("bl7", "rbl")] == pytest.approx(1.3)
    assert wiring["bl1"] == pytest.approx(3.0 + 1.0 + 1.1)
    assert wiring["bl3"] == pytest.approx(5.0)
    assert wiring["rbl"] == pytest.approx(4.3)
    assert (wiring["act"], wiring["enb"], wiring["wl7"]) == pytest.approx((35.0, 35.0, 1.0))


def test_only_the_subcircuit_trim_rom_is_read():
    wiring, _ = sums(TEXT.replace("C0 a y 9f", "C0 bl0 bl1 9f"))
    assert wiring["bl0"] == pytest.approx(3.0 + 1.0 + 0.04)


@pytest.mark.parametrize("left, right, picked", [(0.7, 0.9, "bl3"), (0.9, 0.7, "bl1")])
def test_the_held_line_with_the_most_coupling_is_found_in_either_order(left, right, picked):
    pairs = {("bl1", "bl2"): left, ("bl2", "bl3"): right}
    # bl2 and rbl fall, so bl1 and bl3 each see one falling neighbour
    [(word, line, value)] = rom_coupling.held_lines(pairs, [0b00000100])
    assert (word, line, value) == (0b00000100, picked, 0.9)


def test_rbl_counts_as_a_falling_line_in_every_word():
    [(_, line, value)] = rom_coupling.held_lines({("bl7", "rbl"): 1.3, ("bl0", "bl1"): 1.0}, [0b00000001])
    assert (line, value) == ("bl7", 1.3)


def test_a_word_with_every_line_falling_fails():
    with pytest.raises(rom_coupling.CouplingError, match="holds no line at vdd"):
        rom_coupling.held_lines({}, [0xFF])


@pytest.mark.parametrize("line, message", [
    ("Cw20 bl0 bl1 1.1x", "cannot read the value '1.1x'"),
    ("Cw20 bl0 bl1", "cannot read 'Cw20 bl0 bl1' as a capacitor"),
    ("Cw20 bl0 bl1 -1e-15", "is negative"),
    ("Cw20 bl0 bl0 1e-15", "has both ends on bl0"),
    ("Cw20 bl0 bl1 1e-15\n+ 2e-15", "continues on a second line"),
])
def test_a_garbled_capacitor_fails(line, message):
    with pytest.raises(rom_coupling.CouplingError, match=message):
        sums(TEXT.replace(".ends trim_rom", f"{line}\n.ends trim_rom"))


def test_a_bit_line_without_capacitance_fails():
    with pytest.raises(rom_coupling.CouplingError, match="no capacitor touches bl4"):
        sums(TEXT.replace("Cw4 bl4 vss 3e-15\n", ""))


def test_a_net_of_the_timing_path_without_capacitance_fails():
    with pytest.raises(rom_coupling.CouplingError, match="no capacitor touches trig"):
        sums(TEXT.replace("trig vss", "trig2 vss"))


def test_a_netlist_without_trim_rom_fails():
    with pytest.raises(rom_coupling.CouplingError, match="no subcircuit trim_rom"):
        sums(TEXT.replace("trim_rom", "other_rom"))


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def test_the_script_prints_each_line_pair_and_word():
    done = run(CASE)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert "bl1   5.100" in lines
    assert "bl1  bl2    1.100" in lines
    assert "greatest coupling of lines that are not neighbours: 0.040 fF (bl0 bl2)" in lines
    assert "act   35.000" in lines
    # word 0 of spec.toml, 0x78, holds bl0, bl1, bl2 and bl7, and bl7 lies beside rbl
    assert "0     0x78   bl7   1.300" in lines


def test_a_missing_netlist_or_spec_fails(tmp_path):
    missing = run(tmp_path / "none.spice")
    assert missing.returncode == 1 and "cannot read it" in missing.stderr and not missing.stdout
    no_trim = run(CASE, "--spec", ROOT / "tests" / "cases" / "spec_no_trim.toml")
    assert no_trim.returncode == 1 and "trim.codes" in no_trim.stderr and not no_trim.stdout
