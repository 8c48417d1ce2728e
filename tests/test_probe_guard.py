import importlib.util
import os
import re
import subprocess

import pytest

from benchrun import ROOT

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "probe_guard.py"
spec = importlib.util.spec_from_file_location("probe_guard", SCRIPT)
probe_guard = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe_guard)

CLEAN = (CASES / "xo_ac_tt_3.0.txt").read_text()


def post(folder, text=None):
    if text is not None:
        (folder / "run.log").write_text(text)
    return subprocess.run(["python3", SCRIPT], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def with_current(text, code, current):
    """The log with the supply current of one code replaced."""
    changed, count = re.subn(rf"(probe code {code} .* idd_ua )\S+", rf"\g<1>{current}", text)
    assert count == 1
    return changed


def test_the_clean_log_gives_every_code_as_printed(tmp_path):
    run = post(tmp_path, CLEAN)
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    assert len(lines) == 16 * 5
    assert lines[:5] == ["code = 0", "negres_ohm = 3340.93", "cl_pf = 3.63099", "r_eq_ohm = 166.754", "margin = 20.0351"]
    assert lines[-1] == "margin = 10.4436"


def test_the_currents_of_the_clean_log_are_those_of_the_core():
    codes = probe_guard.read_log(CASES / "xo_ac_tt_3.0.txt")
    currents = [codes[code]["idd_ua"] for code in range(16)]
    assert 150 < min(currents) and max(currents) < 170


@pytest.mark.parametrize("current, refused", [(10000, False), (10000.01, True), (0.001, False), (0, True), (-1, True)])
def test_the_bounds_of_the_supply_current(tmp_path, current, refused):
    codes = probe_guard.read_log(CASES / "xo_ac_tt_3.0.txt")
    codes[7]["idd_ua"] = current
    assert probe_guard.spurious(codes) == ([7] if refused else [])


def test_the_spurious_operating_point_of_sample_59_is_refused(tmp_path):
    # xo_ac at tt, sample 59, without the shunt option, the starting point and the tighter reltol, as in
    # the first pass of the long mismatch run: code 9 drew 0.66 A and gave a margin of -1.07
    codes = probe_guard.read_log(CASES / "xo_ac_tt_sample59_no_shunt.txt")
    assert codes[9]["idd_ua"] == pytest.approx(662547) and codes[9]["figures"]["margin"] == "-1.06979"
    assert probe_guard.spurious(codes) == [9]
    run = post(tmp_path, (CASES / "xo_ac_tt_sample59_no_shunt.txt").read_text())
    assert run.returncode == 1 and "code 9 662547 uA" in run.stderr
    assert "margin = -1.06979" not in run.stdout and run.stdout.count("margin = ") == 15


def test_a_refused_code_gives_no_figures_and_fails_the_run(tmp_path):
    run = post(tmp_path, with_current(CLEAN, 2, "650000"))
    assert run.returncode == 1
    assert "code = 2" not in run.stdout.splitlines() and run.stdout.count("margin = ") == 15
    assert "code 2 650000 uA" in run.stderr and "no margin" in run.stderr


@pytest.mark.parametrize("first, second", [(3, 12), (12, 3)])
def test_two_refused_codes_are_both_named_in_either_order(tmp_path, first, second):
    text = with_current(with_current(CLEAN, first, "650000"), second, "-20")
    lines = text.splitlines(keepends=True)
    probes = [k for k, line in enumerate(lines) if line.startswith("probe ")]
    lines[probes[first]], lines[probes[second]] = lines[probes[second]], lines[probes[first]]
    run = post(tmp_path, "".join(lines))
    assert run.returncode == 1 and run.stdout.count("margin = ") == 14
    assert "code 3 " in run.stderr and "code 12 " in run.stderr


@pytest.mark.parametrize(
    "old, new, words",
    [
        ("probe code 15 ", "probe code 16 ", "16 is not a code"),
        ("margin 20.0351 ", "margin 20.0.351 ", "'20.0.351' is not a number"),
        ("margin 20.0351 ", "margin nan ", "'nan' is not a number"),
        ("idd_ua 151.22", "idd_ua", "cannot read 'probe code 0"),
        ("probe code 1 ", "probe code 0 ", "code 0 is printed twice"),
    ],
)
def test_a_garbled_log_fails(tmp_path, old, new, words):
    assert old in CLEAN
    (tmp_path / "run.log").write_text(CLEAN.replace(old, new, 1))
    with pytest.raises(probe_guard.GuardError, match=words):
        probe_guard.read_log(tmp_path / "run.log")


def test_a_log_without_a_code_fails(tmp_path):
    text = "".join(line for line in CLEAN.splitlines(keepends=True) if not line.startswith("probe code 9 "))
    run = post(tmp_path, text)
    assert run.returncode == 1 and run.stdout == "" and "no probe line for code 9" in run.stderr


def test_a_missing_log_fails(tmp_path):
    run = post(tmp_path)
    assert run.returncode == 1 and run.stdout == "" and "run.log: cannot read it" in run.stderr


def test_the_deck_prints_the_line_that_the_guard_reads_and_no_judged_figure():
    deck = (ROOT / "benches" / "xo_ac.sp").read_text()
    echoes = re.findall(r'^\s*echo "(.*)"$', deck, re.M)
    assert len(echoes) == 1
    line = re.sub(r"\$&?\w+", "1.5", echoes[0]).replace("code 1.5", "code 3")
    assert probe_guard.PROBE.fullmatch(line)
    assert not re.search(r"\w+ = ", echoes[0])


def test_the_configuration_runs_the_guard_after_xo_ac():
    config = (ROOT / "signoff" / "xo_trim.toml").read_text()
    bench = re.search(r'\[\[bench\]\]\nname = "xo_ac"\n(?:\w+ = .*\n)*', config)
    assert bench and 'post = "python3 measure/probe_guard.py"' in bench[0]


def test_the_starting_point_names_nets_of_the_extracted_core(signoff_run):
    logs = sorted((signoff_run / "spec" / "xo_ac").glob("*/run.log"))
    assert len(logs) == 130
    for log in logs:
        assert "Nodeset on non-existent node" not in log.read_text(), log
