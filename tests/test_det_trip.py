import importlib.util

import pytest

from benchrun import ROOT

CASE = (ROOT / "tests" / "cases" / "det_trip_xo_core.spice").read_text()
spec = importlib.util.spec_from_file_location("det_trip", ROOT / "measure" / "det_trip.py")
det_trip = importlib.util.module_from_spec(spec)
spec.loader.exec_module(det_trip)


def fingers(text):
    return [line for line in text.splitlines() if len(line.split()) > 5 and line.split()[5] == "sg13_hv_nmos" and line.split()[2].startswith("xi__")]


def test_every_finger_of_mn1_is_fed_from_its_own_xo_piece():
    sensed = det_trip.sensed_cells(CASE)
    sources = [line.split() for line in sensed.splitlines() if line.startswith("vmn1_")]
    assert len(sources) == 24
    assert all(words[1].startswith("xo__") and words[2] == f"mn1_{k}" and words[3] == "0" for k, words in enumerate(sources))
    assert sum(line.startswith("fmn1_") for line in sensed.splitlines()) == 24
    for line in fingers(sensed):
        words = line.split()
        assert not any(word.startswith("xo") for word in words[1:5]), line
        assert sum(word.startswith("mn1_") for word in (words[1], words[3])) == 1, line


def test_a_finger_is_sensed_on_its_xo_side_in_either_order():
    drain_first = [line for line in fingers(CASE) if line.split()[1].startswith("xo__")]
    source_first = [line for line in fingers(CASE) if line.split()[3].startswith("xo__")]
    assert drain_first and source_first
    sensed = det_trip.sensed_cells(CASE)
    for line in drain_first + source_first:
        name, side = line.split()[0], line.split().index(next(w for w in line.split() if w.startswith("xo__")))
        new = next(other for other in sensed.splitlines() if other.split()[0] == name).split()
        assert new[side].startswith("mn1_") and new[4 - side].startswith("vss"), new


def test_the_other_devices_and_the_resistors_stay_as_extracted():
    sensed = det_trip.sensed_cells(CASE).splitlines()
    for line in CASE.splitlines():
        if line not in fingers(CASE) and not line.startswith(".ends"):
            assert line in sensed, line
    assert sensed[-1] == ".ends xo_core" and "rmn1_sum mn1_sum 0 10000" in sensed


def test_a_missing_finger_fails():
    short = CASE.replace(fingers(CASE)[3] + "\n", "")
    with pytest.raises(det_trip.SenseError, match="23 fingers of MN1, not 24"):
        det_trip.sensed_cells(short)


def test_a_finger_without_one_diffusion_on_vss_fails():
    line = fingers(CASE)[0]
    words = line.split()
    vss = 1 if words[1].startswith("vss") else 3
    words[vss] = "xo__label1xt99"
    with pytest.raises(det_trip.SenseError, match="not one diffusion on xo and one on vss"):
        det_trip.sensed_cells(CASE.replace(line, " ".join(words)))


@pytest.mark.parametrize("old, new, words", [("w=10u", "w=9.5u", "is 9.5 / 0.45 um"), ("l=0.45u", "l=0.5u", "is 10.0 / 0.5 um"), ("w=10u", "w=10", "cannot read 'w=10'")])
def test_a_finger_of_another_size_or_a_garbled_size_fails(old, new, words):
    line = fingers(CASE)[5]
    with pytest.raises(det_trip.SenseError, match=words):
        det_trip.sensed_cells(CASE.replace(line, line.replace(old, new)))


@pytest.mark.parametrize("text, words", [
    ("* nothing\n", "0 subcircuits xo_core"),
    (CASE + CASE, "2 subcircuits xo_core"),
    (CASE.replace(".ends xo_core", ""), "has no .ends"),
])
def test_a_netlist_without_one_whole_core_fails(text, words):
    with pytest.raises(det_trip.SenseError, match=words):
        det_trip.sensed_cells(text)


DECK = "* run\n.lib models\n.include cells.spice\nxcore a b xo_core\n.control\ntran 1n 1u\n.endc\n.param vdd=3\n.end\n"


def test_the_copy_holds_the_sensed_cells_in_place_of_the_include_and_no_control():
    text = det_trip.sensed_deck(DECK, CASE)
    lines = text.splitlines()
    assert lines[:2] == ["* run", ".lib models"] and lines[-2:] == [".param vdd=3", ".end"]
    assert ".include" not in text and ".control" not in text and "tran" not in text
    assert text.count("vmn1_") == 24 * 2 and text.count(".subckt xo_core") == 1


@pytest.mark.parametrize("deck, words", [
    (DECK.replace(".include cells.spice\n", ""), "includes the cells 0 times"),
    (DECK.replace(".endc\n", ""), "unclosed control section"),
    ("", "no title"),
])
def test_a_deck_without_its_cells_or_with_an_open_control_section_fails(deck, words):
    with pytest.raises(det_trip.SenseError, match=words):
        det_trip.sensed_deck(deck, CASE)


def test_the_command_fails_on_a_missing_file(tmp_path):
    assert det_trip.main(["det_trip.py", "sense", str(tmp_path / "run.sp"), str(tmp_path / "cells.spice"), str(tmp_path / "out")]) == 2
    assert not (tmp_path / "out").exists()
    assert det_trip.main(["det_trip.py", "sense"]) == 2
    assert det_trip.main(["det_trip.py"]) == 2


# xo_top extracted flat: the same fingers, and the detector's replica MR with its gate on xi as well
REPLICA = "X646 xdetect_compare__a_n6934_59846t2 xi__label0xt35 vss__label2xt815 vss__label2xt20 sg13_hv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.45u pre_layout=0"
TOP = CASE.replace(".subckt xo_core vdd vss en code0 code1 code2 code3 xi xo ibias",
                   ".subckt xo_top vdd vss en sel0 sel1 sel2 xi xo ready trim_err code0 code1 code2 code3\n" + REPLICA).replace(".ends xo_core", ".ends xo_top")


def test_the_flat_xo_top_is_sensed_on_mn1_alone():
    sensed = det_trip.sensed_cells(TOP, "xo_top")
    assert sensed.count("vmn1_") == 24 * 2 and REPLICA in sensed.splitlines()
    with pytest.raises(det_trip.SenseError, match="0 subcircuits xo_core"):
        det_trip.sensed_cells(TOP)


def test_a_replica_wired_to_xo_is_a_25th_finger_and_fails():
    wired = TOP.replace("xdetect_compare__a_n6934_59846t2", "xo__label1xt77")
    with pytest.raises(det_trip.SenseError, match="25 fingers of MN1, not 24"):
        det_trip.sensed_cells(wired, "xo_top")


def test_the_command_takes_xo_top_and_refuses_another_cell(tmp_path):
    (tmp_path / "run.sp").write_text(DECK.replace("xo_core", "xo_top"))
    (tmp_path / "cells.spice").write_text(TOP)
    files = [str(tmp_path / name) for name in ("run.sp", "cells.spice", "out")]
    assert det_trip.main(["det_trip.py", "sense", *files, "nocell"]) == 2
    assert not (tmp_path / "out").exists()
    assert det_trip.main(["det_trip.py", "sense", *files, "xo_top"]) == 0
    assert (tmp_path / "out").read_text().count("fmn1_") == 24
