import importlib.util
import math
import subprocess

import pytest

from benchrun import ROOT, read, simulate

CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("bank_dip", ROOT / "benches" / "bank_dip.py")
bank_dip = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bank_dip)

# a hand calculation, apart from the generator: the unit of the cap_bank test at cap_typ, and the
# steepest slope of the bench's sine, 1.535 V at 16 MHz
UNIT_F = (1.5 * 18.805**2 + 0.04 * 4 * 18.805) * 1e-15
SLOPE = 2 * math.pi * 16e6 * 1.535


def test_the_schematic_has_one_node_for_each_plate():
    nodes = bank_dip.plate_nodes((CASES / "bank_dip_schematic.spice").read_text())
    assert nodes == {0: ["b0"], 1: ["b1"], 2: ["b2"], 3: ["b3"]}
    assert "op" in bank_dip.scripts(nodes)["bank_dip_ron.ngs"]


def test_every_piece_of_an_extracted_plate_is_kept_and_nothing_else():
    nodes = bank_dip.plate_nodes((CASES / "bank_dip_extracted.spice").read_text())
    assert nodes[3] == ["b3", "b3__a_40_10220n190", "b3__a_40_10220t6"]
    assert nodes[0] == ["b0", "b0__a_40_3236n35"]
    assert nodes[2] == ["b2"], "b20 is another net"
    scripts = bank_dip.scripts(nodes)
    assert scripts["bank_dip_ron.ngs"] == ["*ng_script"], "a test current into one piece would measure some of the wiring"
    assert "save v(xoff.b3__a_40_10220t6)" in scripts["bank_dip_save.ngs"]


@pytest.mark.parametrize("case, words", [("bank_dip_no_b2.spice", "the plate net b2 is not in cl_bank"), ("rom_pattern_4x4.txt", "no subcircuit cl_bank")])
def test_a_netlist_without_the_bank_or_a_plate_fails(case, words):
    with pytest.raises(bank_dip.BadNetlist, match=words):
        bank_dip.plate_nodes((CASES / case).read_text())


def test_a_missing_netlist_fails_and_leaves_no_old_script(tmp_path):
    stale = tmp_path / "bank_dip_reduce.ngs"
    stale.write_text("*ng_script\n")
    run = subprocess.run(["python3", ROOT / "benches" / "bank_dip.py", tmp_path / "cells.spice"], capture_output=True, text=True)
    assert run.returncode == 1 and "cannot read" in run.stderr
    assert not stale.exists()


@pytest.mark.parametrize("values", [(3.0, -1.0, 2.0), (-1.0, 2.0, 3.0), (2.0, 3.0, -1.0)])
def test_the_least_and_the_most_are_found_in_any_order(tmp_path, values):
    names = [f"a{k}" for k in range(len(values))]
    lines = [f"let {name} = vector(4) * 0 + {value}" for name, value in zip(names, values)]
    lines += bank_dip.least("lo", names) + bank_dip.most("hi", names)
    deck = tmp_path / "order.sp"
    deck.write_text("least and most\n.control\n" + "\n".join(lines) + '\necho "lo = $&lo hi = $&hi"\n.endc\n.end\n')
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert "lo = -1 hi = 3" in run.stdout, run.stdout + run.stderr


@pytest.fixture(scope="module")
def schematic():
    return simulate("bank_dip", "tt", schematic=True)


def test_the_switches_halve_from_group_to_group(schematic):
    ron = [read(schematic, f"ron{k}_ohm") for k in range(4)]
    for smaller, larger in zip(ron, ron[1:]):
        assert smaller / larger == pytest.approx(2, rel=0.01)


@pytest.mark.parametrize("k", range(4))
def test_each_dip_is_the_plate_current_through_its_switch(schematic, k):
    hand = read(schematic, f"ron{k}_ohm") * (1 << k) * UNIT_F * SLOPE * 1e3
    assert read(schematic, f"dip{k}_mv") == pytest.approx(hand, rel=0.05)


def test_the_loss_at_code_15_is_the_sum_over_the_switches(schematic):
    node = read(schematic, "c15_pf") * 1e-12
    hand = sum(read(schematic, f"ron{k}_ohm") * ((1 << k) * UNIT_F / node) ** 2 for k in range(4))
    assert read(schematic, "loss15_ohm") == pytest.approx(hand, rel=0.05)


def test_a_switch_twice_too_wide_would_fail():
    hand = 14.67 * 8 * UNIT_F * SLOPE * 1e3
    assert hand / 2 != pytest.approx(hand, rel=0.05)
