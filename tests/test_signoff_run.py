import hashlib
import importlib.util
import json
import os
import subprocess

import pytest

from benchrun import ROOT

SCRIPT = ROOT / "measure" / "signoff_run.py"
spec = importlib.util.spec_from_file_location("signoff_run_check", SCRIPT)
signoff_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(signoff_run)

CONFIG = """[library]
cells = ["bias", "xo_core"]
layout = "build/gds/{cell}.gds"
schematic = "build/spice/{cell}.spice"
"""
INPUTS = {
    "build/gds/bias.gds": "bias gds",
    "build/gds/xo_core.gds": "xo_core gds",
    "build/spice/bias.spice": ".subckt bias\n.ends\n",
    "build/spice/xo_core.spice": ".subckt xo_core\n.ends\n",
    "benches/xo_ac.sp": "xo_ac\n.end\n",
    "tests/faults/inverter_narrow.patch": "deliberate test bug\n",
}


def write(root, name, text):
    (root / name).parent.mkdir(parents=True, exist_ok=True)
    (root / name).write_text(text)


def report(root, inputs):
    write(root, "build/signoff/xo_trim/report.json", json.dumps({"verdict": "OPEN", "inputs": inputs}))


@pytest.fixture
def project(tmp_path):
    """A small project whose last run read every file as it is now."""
    write(tmp_path, "signoff/xo_trim.toml", CONFIG)
    for name, text in INPUTS.items():
        write(tmp_path, name, text)
    report(tmp_path, {name: hashlib.sha256(text.encode()).hexdigest() for name, text in INPUTS.items()})
    return tmp_path


def test_a_run_of_the_views_built_now_passes(project):
    assert sorted(signoff_run.check(project)) == sorted(INPUTS)


def test_views_written_again_alike_pass(project):
    # make views removes and writes every view again, so only their contents count
    path = project / "build" / "gds" / "xo_core.gds"
    path.unlink()
    path.write_text(INPUTS["build/gds/xo_core.gds"])
    os.utime(path, (0, 0))
    signoff_run.check(project)


@pytest.mark.parametrize("name", ["build/gds/xo_core.gds", "build/spice/bias.spice", "benches/xo_ac.sp",
                                  "tests/faults/inverter_narrow.patch"])
def test_a_changed_input_is_stale(project, name):
    with open(project / name, "a") as file:
        file.write("x")
    with pytest.raises(signoff_run.RunError, match=f"is stale, .*changed {name}"):
        signoff_run.check(project)


def test_a_cell_added_since_the_run_is_stale(project):
    write(project, "signoff/xo_trim.toml", CONFIG.replace('"xo_core"]', '"xo_core", "xo_top"]'))
    with pytest.raises(signoff_run.RunError, match="new build/gds/xo_top.gds, build/spice/xo_top.spice"):
        signoff_run.check(project)


def test_a_removed_input_is_stale(project):
    (project / "benches" / "xo_ac.sp").unlink()
    with pytest.raises(signoff_run.RunError, match="gone benches/xo_ac.sp"):
        signoff_run.check(project)


def test_a_file_that_the_run_did_not_read_is_no_input(project):
    write(project, "benches/xo_gm.sp", "xo_gm\n.end\n")
    write(project, "build/gds/tc_other.gds", "other")
    signoff_run.check(project)


def test_a_missing_run_fails(project):
    (project / "build" / "signoff" / "xo_trim" / "report.json").unlink()
    with pytest.raises(signoff_run.RunError, match="holds no finished signoff run"):
        signoff_run.check(project)


@pytest.mark.parametrize("text, words", [
    ("{", "cannot read it"),
    ('{"verdict": "OPEN"}', "lists no hashes"),
    ('{"inputs": {}}', "lists no hashes"),
    ('{"inputs": {"benches/xo_ac.sp": 1}}', "lists no hashes"),
    ("[]", "lists no hashes"),
])
def test_a_garbled_report_fails(project, text, words):
    write(project, "build/signoff/xo_trim/report.json", text)
    with pytest.raises(signoff_run.RunError, match=words):
        signoff_run.check(project)


def test_a_configuration_without_its_library_fails(project):
    write(project, "signoff/xo_trim.toml", "[library]\ncells = []\n")
    with pytest.raises(signoff_run.RunError, match="cannot read the cells"):
        signoff_run.check(project)


def test_the_command_line_passes_and_fails(project):
    run = subprocess.run(["python3", SCRIPT, "--root", project], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    (project / "build" / "gds" / "xo_core.gds").write_text("other")
    run = subprocess.run(["python3", SCRIPT, "--root", project], capture_output=True, text=True)
    assert run.returncode == 1 and "FAIL" in run.stderr and "stale" in run.stderr
