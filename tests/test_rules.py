import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
RULES = ["LU.b", "M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR"]

PASSING = [
    "rule_clean",
    "rule_lub_inside",
    "rule_lub_diagonal_inside",
    "rule_lub_nwell",
    "rule_m1e_inside",
    "rule_m1e_width_at",
    "rule_m1e_run_at",
    "rule_m2e_inside",
    "rule_m2e_width_at",
    "rule_m3e_inside",
    "rule_m4e_inside",
    "rule_m5e_inside",
    "rule_m5e_run_at",
    "rule_m1f_inside",
    "rule_m1f_width_at",
    "rule_m1f_run_at",
    "rule_m4f_inside",
    "rule_tm2br_inside",
    "rule_tm2br_width_at",
    "rule_tm2br_run_at",
    "rule_tm2br_ind",
]

FAILING = [
    ("rule_lub_past", "LU.b"),
    ("rule_lub_diagonal_past", "LU.b"),
    ("rule_lub_contless", "LU.b"),
    ("rule_m1e_past", "M1.e"),
    ("rule_m1e_width_past", "M1.e"),
    ("rule_m1e_run_past", "M1.e"),
    ("rule_m2e_past", "Mn.e"),
    ("rule_m2e_width_past", "Mn.e"),
    ("rule_m3e_past", "Mn.e"),
    ("rule_m4e_past", "Mn.e"),
    ("rule_m5e_past", "Mn.e"),
    ("rule_m5e_run_past", "Mn.e"),
    ("rule_m1f_past", "M1.f"),
    ("rule_m1f_run_past", "M1.f"),
    ("rule_m4f_past", "Mn.f"),
    ("rule_tm2br_past", "TM2.bR"),
]


@pytest.fixture(scope="session")
def cases():
    run = subprocess.run([sys.executable, str(ROOT / "tests" / "rule_cases.py")],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    return CASES


def rules(*paths):
    return subprocess.run([sys.executable, str(ROOT / "checks" / "rules.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


def verdicts(stdout):
    return {tuple(line.split()[:2]): line.split()[2] for line in stdout.splitlines() if not line.startswith(" ")}


@pytest.mark.parametrize("case", PASSING)
def test_a_case_inside_every_limit_passes(cases, case):
    run = rules(cases / f"{case}.gds")
    assert run.returncode == 0, run.stdout + run.stderr
    assert verdicts(run.stdout) == {(case, rule): "pass" for rule in RULES}


@pytest.mark.parametrize("case, rule", FAILING)
def test_a_case_past_a_limit_fails_that_rule_alone(cases, case, rule):
    run = rules(cases / f"{case}.gds")
    assert run.returncode == 1, run.stdout + run.stderr
    assert verdicts(run.stdout) == {(case, name): "fail" if name == rule else "pass" for name in RULES}
    assert f"{case} {rule} fail 1 place\n" in run.stdout


@pytest.mark.xfail(strict=True, reason="listed miss: the run is measured edge by edge, so a neighbour whose "
                   "facing edge jogs shows two runs of 0.6 um, each under the 1 um of Mn.e, and the 0.235 um space "
                   "over a 1.2 um run of the two lines is not seen")
def test_a_jogged_neighbour_past_the_limit_fails(cases):
    run = rules(cases / "rule_m2e_jog_past.gds")
    assert run.returncode == 1, run.stdout + run.stderr
    assert "rule_m2e_jog_past Mn.e fail" in run.stdout


def test_a_failure_names_the_layer_the_space_and_the_place(cases):
    run = rules(cases / "rule_m1e_past.gds", cases / "rule_lub_past.gds")
    assert "    Metal1 space 0.215 um at (0.400, 1.000; 0.615, 6.000)\n" in run.stdout
    assert "    Activ (21.000, 10.000; 21.005, 20.000) lies farther than 20 um from a substrate tie\n" in run.stdout


@pytest.mark.parametrize(
    "names, words",
    [
        ([], "give at least one GDS file or folder"),
        (["rule_absent.gds"], "rule_absent.gds: no such file"),
        (["rule_garbled.gds"], "not a GDS stream"),
        (["rule_truncated.gds"], "KLayout cannot read it"),
        (["rule_two_tops.gds"], "needs exactly one top cell, found 2 (one, two)"),
        (["rule_no_top.gds"], "needs exactly one top cell, found 0"),
        (["--layers", "rule_clean.gds"], "unrecognized arguments: --layers"),
    ],
)
def test_an_input_that_cannot_be_checked_fails(cases, names, words):
    run = rules(*[name if name.startswith("-") else cases / name for name in names])
    assert run.returncode == 2
    assert words in run.stderr
    assert " pass" not in run.stdout


def test_a_bad_file_fails_the_run_after_the_good_ones(cases):
    run = rules(cases / "rule_clean.gds", cases / "rule_garbled.gds")
    assert run.returncode == 2
    assert "rule_clean TM2.bR pass" in run.stdout


def test_a_folder_checks_every_gds_in_it(cases, tmp_path):
    assert rules(tmp_path).returncode == 2
    for case in ("rule_clean", "rule_m1e_past"):
        shutil.copy(cases / f"{case}.gds", tmp_path)
    run = rules(tmp_path)
    assert run.returncode == 1
    assert {"rule_clean", "rule_m1e_past"} == {cell for cell, _ in verdicts(run.stdout)}
