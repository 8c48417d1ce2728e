import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
ACHXO = Path(os.environ.get("ACHXO", ROOT / "target" / "release" / "achxo"))
CASES = ROOT / "tests" / "cases"


def achxo(*args, cwd=ROOT):
    if not ACHXO.exists():
        pytest.fail(f"{ACHXO} is not built; run make views first")
    return subprocess.run([str(ACHXO), *map(str, args)], cwd=cwd, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize(
    "case, words",
    [
        ("spec_missing_cs.toml", "crystal.cs_pf is missing"),
        ("spec_garbled_rm.toml", "crystal.rm_ohm must be a number"),
        ("spec_misspelled_temp.toml", "operating.temp_mim is not a known entry"),
        ("spec_code_past_top.toml", "trim.codes[0] must be a whole number from 0 to 15"),
    ],
)
def test_a_bad_spec_stops_the_build_and_names_the_entry(tmp_path, case, words):
    run = achxo("build", "--spec", CASES / case, "--out", tmp_path / "build")
    assert run.returncode != 0
    assert words in run.stderr
    assert not (tmp_path / "build").exists()


def test_a_missing_spec_fails(tmp_path):
    run = achxo("build", "--spec", tmp_path / "absent.toml", "--out", tmp_path / "build")
    assert run.returncode != 0
    assert "absent.toml: cannot read it" in run.stderr


def test_an_unknown_option_fails(tmp_path):
    run = achxo("build", "--specs", "spec.toml")
    assert run.returncode != 0
    assert "unknown option --specs" in run.stderr


def test_build_writes_every_view_of_every_cell(tmp_path):
    run = achxo("build", "--out", tmp_path)
    assert run.returncode == 0, run.stderr
    cells = [line.split()[1] for line in run.stdout.splitlines()]
    assert "xo_amp" in cells and len(cells) >= 6
    for cell in cells:
        assert (tmp_path / "gds" / f"{cell}.gds").stat().st_size > 0
        assert f".subckt {cell} " in (tmp_path / "spice" / f"{cell}.spice").read_text()
        assert (tmp_path / "pins" / f"{cell}.pins").read_text().startswith(f"# {cell}:")
    netlist = (tmp_path / "spice" / "xo_amp.spice").read_text()
    assert ".subckt xo_amp vdd vss en ibias xi xo\n" in netlist
    pins = (tmp_path / "pins" / "xo_amp.pins").read_text().split("\n")[1:]
    assert [line.split()[0] for line in pins if line] == ["vdd", "vss", "en", "ibias", "xi", "xo"]


def test_two_builds_write_the_same_bytes(tmp_path):
    for out in ("one", "two"):
        assert achxo("build", "--out", tmp_path / out).returncode == 0
    for view in ("gds/xo_amp.gds", "spice/xo_amp.spice"):
        assert (tmp_path / "one" / view).read_bytes() == (tmp_path / "two" / view).read_bytes()
