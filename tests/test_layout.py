import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ACHXO = Path(os.environ.get("ACHXO", ROOT / "target" / "release" / "achxo"))
CHECK = ROOT / "checks" / "layout.py"
CASES = ROOT / "tests" / "cases" / "layout"


@pytest.fixture(scope="session", autouse=True)
def layout_cases():
    run = subprocess.run([sys.executable, str(ROOT / "tests" / "layout_cases.py")], capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr


def check(*args):
    return subprocess.run([sys.executable, str(CHECK), *map(str, args)], cwd=ROOT, capture_output=True, text=True, timeout=300)


def pair(gds, groups=None):
    return check(CASES / f"{gds}.gds", CASES / f"{groups or gds}.groups")


def build_folder(path, cells, gds_only=(), groups_only=()):
    for view in ("gds", "groups"):
        (path / view).mkdir(parents=True)
    for cell in cells:
        if cell not in groups_only:
            shutil.copy(CASES / f"{cell}.gds", path / "gds")
        if cell not in gds_only:
            shutil.copy(CASES / f"{cell}.groups", path / "groups")
    return path


@pytest.mark.parametrize(
    "gds, groups, line",
    [
        ("sub_ring", None, "sub_ring sub_ring_n nmos ring closed"),
        ("pmos_ring", None, "pmos_ring pmos_ring_p pmos ring closed"),
        ("bar_ring", None, "bar_ring bar_ring_n nmos ring closed"),
        ("sub_ring_reach_12000", None, "sub_ring_reach_12000 sub_ring_reach_12000_n nmos ring closed"),
        ("caps_full", None, "caps_full bank caps dummy ring complete"),
        ("sub_ring", "sub_ring_empty", "sub_ring holds no guarded group"),
    ],
)
def test_a_complete_ring_passes(gds, groups, line):
    run = pair(gds, groups)
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[0] == line


@pytest.mark.parametrize(
    "gds, groups, words",
    [
        ("sub_ring_gap", None, "no closed substrate ring encloses member 1 at (-0.270, -0.340; 1.400, 2.340) um"),
        ("sub_ring_psd_gap", None, "lies in a closed ring of Activ that is no closed substrate ring"),
        ("sub_ring_metal_gap", None, "carries no closed loop of Metal1 over its Activ"),
        ("sub_ring_reach_12010", None, "has Activ farther than 6 um from a contact near (5.735, -1.520) um"),
        ("nwell_ring_nmos", None, "lies in an n-well ring, the wrong kind for nmos"),
        ("sub_ring_pmos", None, "lies in a substrate ring, the wrong kind for pmos"),
        ("pmos_well_band", None, "NWell does not cover member 1"),
        ("split_rings", None, "member 2 lies in another substrate ring than member 1"),
        ("sub_ring", "sub_ring_no_gate", "holds no NMOS gate (GatPoly over Activ, outside pSD and NWell)"),
        ("sub_ring", "sub_ring_as_pmos", "holds no PMOS gate (GatPoly over Activ, under pSD and inside NWell)"),
        ("caps_dummy_missing", None, "1 of 14 dummy units missing at column 3 row 1 (60.000, 20.000) um"),
        ("caps_dummy_narrow", None, "1 of 14 dummy units missing at column -1 row -1 (-20.000, -20.000) um"),
        ("caps_full", "caps_full_shifted", "the live block is not where the line says: 6 of 6 live units"),
    ],
)
def test_a_broken_or_wrong_ring_fails_and_says_why(gds, groups, words):
    run = pair(gds, groups)
    assert run.returncode == 1, run.stdout + run.stderr
    assert " fail: " in run.stdout and words in run.stdout, run.stdout


@pytest.mark.parametrize(
    "gds, groups, words",
    [
        ("garbled", None, "garbled.gds: cannot read it as GDS"),
        ("empty", None, "empty.gds: cannot read it as GDS"),
        ("two_tops", None, "two_tops.gds: needs exactly one top cell, has 2"),
        ("sub_ring", "bad_kind", "bad_kind.groups line 3: unknown kind 'ring'"),
        ("sub_ring", "bad_fields", "bad_fields.groups line 3: a mos line has 7 fields"),
        ("sub_ring", "bad_number", "bad_number.groups line 3: '1.13O' is not a number"),
        ("sub_ring", "bad_model", "bad_model.groups line 3: model 'cmos' is neither nmos nor pmos"),
        ("sub_ring", "bad_box", "bad_box.groups line 3: the box"),
        ("sub_ring", "bad_caps_count", "bad_caps_count.groups line 3: '0' is not a whole number of at least 1"),
        ("sub_ring", "bad_caps_pitch", "bad_caps_pitch.groups line 3: units of 18.800 x 18.800 um leave no space at a pitch of 18.800 x 20.000 um"),
        ("sub_ring", "bad_header", "bad_header.groups: line 1 names another cell than sub_ring"),
        ("sub_ring", "bad_no_header", "bad_no_header.groups: line 1 must be the header"),
        ("caps_full", "caps_full_span", "does not span 3 x 2 units"),
    ],
)
def test_bad_input_fails_with_its_reason(gds, groups, words):
    run = pair(gds, groups)
    assert run.returncode == 1, run.stdout + run.stderr
    assert words in run.stdout, run.stdout


def test_a_group_passes_in_a_ring_that_all_its_members_share():
    run = pair("nested_rings")
    assert run.returncode == 1
    assert run.stdout.splitlines()[:2] == [
        "nested_rings nested_rings_shared nmos ring closed",
        "nested_rings nested_rings_split nmos fail: member 3 lies in another substrate ring than members 1 and 2",
    ]


def test_a_missing_gds_or_group_list_given_by_name_fails(tmp_path):
    run = check(tmp_path / "sub_ring.gds", CASES / "sub_ring.groups")
    assert run.returncode == 1 and "sub_ring.gds: no such GDS file" in run.stdout, run.stdout
    run = check(CASES / "sub_ring.gds", tmp_path / "sub_ring.groups")
    assert run.returncode == 1 and "sub_ring.groups: no such group list" in run.stdout, run.stdout


def test_a_build_folder_passes_cell_by_cell(tmp_path):
    run = check(build_folder(tmp_path, ["sub_ring", "pmos_ring", "caps_full"]))
    assert run.returncode == 0, run.stdout
    assert run.stdout.splitlines() == [
        "caps_full bank caps dummy ring complete",
        "pmos_ring pmos_ring_p pmos ring closed",
        "sub_ring sub_ring_n nmos ring closed",
        "layout check: 3 cells, 0 failing",
    ]


def test_one_failing_cell_fails_the_build_folder(tmp_path):
    run = check(build_folder(tmp_path, ["sub_ring", "sub_ring_gap"]))
    assert run.returncode == 1
    assert "sub_ring sub_ring_n nmos ring closed" in run.stdout
    assert "layout check: 2 cells, 1 failing" in run.stdout


def test_a_gds_without_group_list_fails(tmp_path):
    run = check(build_folder(tmp_path, ["sub_ring", "pmos_ring"], gds_only=["pmos_ring"]))
    assert run.returncode == 1
    assert "pmos_ring fail: " in run.stdout and "pmos_ring.gds: no group list for this GDS" in run.stdout, run.stdout


def test_a_group_list_without_gds_fails(tmp_path):
    run = check(build_folder(tmp_path, ["sub_ring", "pmos_ring"], groups_only=["pmos_ring"]))
    assert run.returncode == 1
    assert "pmos_ring fail: " in run.stdout and "pmos_ring.groups: no GDS for this group list" in run.stdout, run.stdout


def test_a_build_folder_without_gds_fails(tmp_path):
    run = check(build_folder(tmp_path, []))
    assert run.returncode == 1
    assert "holds no gds files" in run.stdout


def test_a_missing_build_folder_fails(tmp_path):
    run = check(tmp_path / "absent")
    assert run.returncode != 0
    assert "absent: no such build folder" in run.stderr


def test_every_built_cell_passes(tmp_path):
    if not ACHXO.exists():
        pytest.fail(f"{ACHXO} is not built; run make views first")
    build = subprocess.run([str(ACHXO), "build", "--out", str(tmp_path)], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stderr
    cells = [line.split()[1] for line in build.stdout.splitlines()]
    run = check(tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = run.stdout.splitlines()
    assert lines[-1] == f"layout check: {len(cells)} cells, 0 failing"
    assert all(line.endswith(("ring closed", "dummy ring complete", "holds no guarded group")) for line in lines[:-1]), run.stdout
    assert {line.split()[0] for line in lines[:-1]} == set(cells)
    assert [line for line in lines if line.startswith("xo_amp ")] == [
        "xo_amp xo_amp_cdec nmos ring closed",
        "xo_amp xo_amp_n nmos ring closed",
        "xo_amp xo_amp_p pmos ring closed",
    ]
