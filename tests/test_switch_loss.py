import importlib.util
import subprocess
import sys

import pytest

from benchrun import ROOT

CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))
spec = importlib.util.spec_from_file_location("switch_loss", ROOT / "measure" / "switch_loss.py")
switch_loss = importlib.util.module_from_spec(spec)
spec.loader.exec_module(switch_loss)
eq10 = switch_loss.eq10

# C1 and C2 of xo_trim at ss_hot, 3.0 V and code 15, for the hand figure of the budget
NODES_PF = (18.0278, 17.6797)
TRIM = "code = 15\nc1_pf = 18.0278\nc2_pf = 17.6797\ncross_pf = 0.0722\n"


@pytest.fixture(scope="module")
def run(design_run):
    return design_run / "spec" / "xo_ac_shorted" / f"{eq10.CORNER}_vdd_{eq10.SUPPLY}"


@pytest.fixture(scope="module")
def trim_log(signoff_run):
    return signoff_run / "spec" / "xo_trim" / eq10.CORNER / "run.log"


def test_every_switch_finger_of_the_run_is_shorted_to_its_own_source(run):
    ties = switch_loss.switch_ties((run / "cells.spice").read_text())
    plates = {plate.split("__")[0] for plate, _ in ties}
    assert plates == {f"xbank_x{node}_b{k}" for node in "io" for k in range(4)}
    assert all(other.startswith("vss") for _, other in ties)
    shorted = (run / "shorted.cir").read_text()
    assert shorted.count("\nvtie") == len(ties) and ".control" not in shorted


def test_the_loss_is_the_budget_within_20_percent(run, trim_log):
    found = switch_loss.figures((run / "run.log").read_text())
    assert switch_loss.within(found["loss_ohm"], switch_loss.design_budget_ohm(switch_loss.trim_nodes_pf(trim_log)))


def test_the_probe_of_the_real_copy_is_the_xo_ac_figure(run, signoff_run):
    paths = {"xo_ac_shorted": run / "run.log", "xo_ac": signoff_run / "spec" / "xo_ac" / f"{eq10.CORNER}_vdd_{eq10.SUPPLY}" / "post.log"}
    eq10.same_point(paths)
    probe = eq10.read_log(paths["xo_ac"], ("negres_ohm",))[15]["negres_ohm"]
    assert switch_loss.figures(paths["xo_ac_shorted"].read_text())["negres_ohm"] == pytest.approx(probe, rel=1e-3)


@pytest.mark.parametrize("measured, passed", [(12.01, False), (11.99, True), (7.99, False), (8.01, True)])
def test_the_limit_is_20_percent_either_side(measured, passed):
    assert switch_loss.within(measured, 10.0) is passed


def test_the_budget_sums_the_groups_over_both_nodes():
    assert switch_loss.budget_ohm([100.0, 50.0], [1.0, 2.0], [10.0, 20.0]) == pytest.approx(1.0 + 2.0 + 0.25 + 0.5)
    assert switch_loss.design_budget_ohm(NODES_PF) == pytest.approx(5.89 * 6.0 / 7.5, abs=0.01)


def test_the_nodes_are_read_from_code_15_of_xo_trim(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("code = 0\nc1_pf = 9.0\nc2_pf = 8.8\ncross_pf = 0.07\n" + TRIM)
    assert switch_loss.trim_nodes_pf(log) == NODES_PF


@pytest.mark.parametrize("text, words", [("code = 0\nc1_pf = 9.0\nc2_pf = 8.8\n", "no code 15"),
                                         (TRIM.replace("c2_pf = 17.6797", "c2_pf = 17.6.797"), "cannot read 'c2_pf")])
def test_a_trim_log_without_code_15_fails(tmp_path, text, words):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(switch_loss.LossError, match=words):
        switch_loss.trim_nodes_pf(log)


@pytest.mark.parametrize("r_on, group, node", [([100.0], [1.0, 2.0], [10.0]), ([100.0], [0.0], [10.0]), ([100.0], [1.0], [])])
def test_a_bad_budget_input_fails(r_on, group, node):
    with pytest.raises(switch_loss.LossError):
        switch_loss.budget_ohm(r_on, group, node)


GOOD = "negres_ohm = 728.042\nnegres_shorted_ohm = 739.716\nloss_ohm = 11.6733\n"


@pytest.mark.parametrize("text, words", [
    (GOOD.replace("loss_ohm = 11.6733\n", ""), "loss_ohm is printed 0 times"),
    (GOOD.replace("739.716", "739.7l6"), "cannot read negres_shorted_ohm"),
    (GOOD + "loss_ohm = 11.6733\n", "loss_ohm is printed 2 times"),
    (GOOD.replace("11.6733", "21.6733"), "loss_ohm is not"),
])
def test_a_missing_or_garbled_figure_fails(text, words):
    with pytest.raises(switch_loss.LossError, match=words):
        switch_loss.figures(text)


def test_a_missing_log_fails(tmp_path):
    (tmp_path / "trim.log").write_text(TRIM)
    done = subprocess.run(["python3", ROOT / "measure" / "switch_loss.py", tmp_path / "run.log", tmp_path / "trim.log"],
                          capture_output=True, text=True)
    assert done.returncode == 2 and "cannot read" in done.stderr
    (tmp_path / "run.log").write_text("negres_ohm = 700\nnegres_shorted_ohm = 705\nloss_ohm = 5\n")
    (tmp_path / "trim.log").unlink()
    done = subprocess.run(["python3", ROOT / "measure" / "switch_loss.py", tmp_path / "run.log", tmp_path / "trim.log"],
                          capture_output=True, text=True)
    assert done.returncode == 2 and "trim.log: cannot read it" in done.stderr


@pytest.mark.parametrize("loss, code", [(5.0, 0), (7.5, 1)])
def test_the_script_passes_and_fails_on_the_budget(tmp_path, loss, code):
    log = tmp_path / "run.log"
    log.write_text(f"negres_ohm = 700\nnegres_shorted_ohm = {700 + loss}\nloss_ohm = {loss}\n")
    (tmp_path / "trim.log").write_text(TRIM)
    done = subprocess.run(["python3", ROOT / "measure" / "switch_loss.py", log, tmp_path / "trim.log"], capture_output=True, text=True)
    assert done.returncode == code, done.stdout + done.stderr


DECK = "* run\n.lib models\nxdut a b xo_core\n.control\nop\n.endc\n.param vdd=3\n.end\n"
NETLIST = "X1 xbank_xi_b0 code0 vss__lab1 vss sg13_hv_nmos w=12u\nX2 vss__lab2 code3 xbank_xo_b3__a_1 vss sg13_hv_nmos w=12u\n"


def test_the_shorted_deck_keeps_all_but_the_control_section_and_ties_each_finger():
    text = switch_loss.shorted_deck(DECK, NETLIST)
    assert text.splitlines()[:4] == ["* run", ".lib models", "xdut a b xo_core", ".param vdd=3"]
    assert "vtie0 xdut.xbank_xi_b0 xdut.vss__lab1 0" in text and "vtie1 xdut.xbank_xo_b3__a_1 xdut.vss__lab2 0" in text
    assert text.rstrip().endswith(".end") and ".control" not in text and "op" not in text.split()


def test_a_netlist_without_switches_or_a_deck_with_an_open_control_section_fails():
    with pytest.raises(switch_loss.LossError, match="no bank switch"):
        switch_loss.switch_ties((CASES / "bank_dip_schematic.spice").read_text())
    with pytest.raises(switch_loss.LossError, match="2 terminals on a plate net"):
        switch_loss.switch_ties("X1 xbank_xi_b0 code0 xbank_xi_b1 vss sg13_hv_nmos w=12u\n")
    with pytest.raises(switch_loss.LossError, match="unclosed control section"):
        switch_loss.shorted_deck("* run\n.control\nop\n", NETLIST)
