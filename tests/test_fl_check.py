import importlib.util
import subprocess
import sys

import pytest

from benchrun import ROOT

CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))
spec = importlib.util.spec_from_file_location("fl_check", ROOT / "measure" / "fl_check.py")
fl_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fl_check)
eq10 = fl_check.eq10

SPEC = eq10.spec_values(ROOT / "spec.toml")
# the case logs were taken with the bank of 8.0 to 16.0 pF, which sets the probe frequency
CASE_SPEC_PATH = CASES / "spec_bank_8_16.toml"
CASE_SPEC = eq10.spec_values(CASE_SPEC_PATH)
AC = {"negres_ohm": 1037.11, "cl_pf": 7.52426}
# the case logs come from tt at 3.3 V, where xo_ac then printed its own figures
CASE_POINT = {"corner": "tt", "supply": "3.3"}


def test_eq3_with_the_probed_load_meets_the_crossing(signoff_run, design_run):
    row = fl_check.verdict(fl_check.compare_logs(fl_check.logs(signoff_run, design_run), SPEC))
    assert 200 < row["crossing_ppm"] < 350, row


def test_the_plain_sum_of_cs_and_the_probed_load_fails(signoff_run, design_run):
    row = fl_check.compare_logs(fl_check.logs(signoff_run, design_run), SPEC, shunt=False)
    with pytest.raises(fl_check.FlError, match="beyond 1 ppm"):
        fl_check.verdict(row)


def case_folder(tmp_path, ac_text=None, fl_text=None):
    """The two case logs where the signoff run and signoff sim leave them. xo_ac's case serves as
    the deck's log and as the log of its post script."""
    texts = {"xo_ac": ac_text or (CASES / "eq10_xo_ac.txt").read_text(),
             "xo_fl": fl_text or (CASES / "fl_xo_fl.txt").read_text()}
    paths = fl_check.logs(tmp_path / "signoff", tmp_path / "design", **CASE_POINT)
    for bench, path in paths.items():
        path.parent.mkdir(parents=True)
        path.write_text(texts[bench])
        path.with_name("run.log").write_text(texts[bench])
    return paths


def test_the_case_logs_pass(tmp_path):
    row = fl_check.verdict(fl_check.compare_logs(case_folder(tmp_path), CASE_SPEC))
    assert row["c_total_pf"] == pytest.approx(9.401, abs=1e-3)
    assert row["eq3_ppm"] == pytest.approx(265.898, abs=1e-3)
    assert row["difference_ppm"] == pytest.approx(0.273, abs=1e-3)


def test_the_hand_check_of_eq3():
    # 5 fF over 9.4 pF is 532 ppm, half of it the pull
    assert fl_check.eq3_ppm(SPEC, 9.4e-12) == pytest.approx(5e-15 / 9.4e-12 / 2 * 1e6, rel=1e-3)
    assert fl_check.eq3_ppm(SPEC, 9.4e-12) == pytest.approx(265.9, abs=0.1)


@pytest.mark.parametrize("offset, passes", [(0.999, True), (1.001, False), (-0.999, True), (-1.001, False)])
def test_the_limit_is_1_ppm_either_way(offset, passes):
    expected = fl_check.eq3_ppm(SPEC, fl_check.probed_load(AC, SPEC))
    row = fl_check.compare(AC, {"fl_ppm": expected - offset}, SPEC)
    assert row["difference_ppm"] == pytest.approx(offset, abs=1e-9)
    if passes:
        fl_check.verdict(row)
    else:
        with pytest.raises(fl_check.FlError, match="code 15: eq. 3 gives"):
            fl_check.verdict(row)


def test_a_doubled_pull_or_a_swapped_sense_fails():
    expected = fl_check.eq3_ppm(SPEC, fl_check.probed_load(AC, SPEC))
    for wrong in (2 * expected, -expected):
        with pytest.raises(fl_check.FlError, match="beyond 1 ppm"):
            fl_check.verdict(fl_check.compare(AC, {"fl_ppm": wrong}, SPEC))


@pytest.mark.parametrize(
    "bench, old, new, words",
    [
        ("xo_fl", "code = 15", "code = 14", "no code 15"),
        ("xo_fl", "fl_ppm = 265.625", "fl_ppm = 265.6.25", r"cannot read 'fl_ppm = 265.6.25'"),
        ("xo_fl", "fl_ppm = 265.625", "fl_ppm = nan", r"cannot read 'fl_ppm = nan'"),
        ("xo_fl", "fl_ppm = 265.625", "fl = 265.625", "code 15 has no fl_ppm"),
        ("xo_ac", "cl_pf = 7.52426", "cl_pf = -7.52426", "not a positive capacitance"),
    ],
)
def test_a_garbled_or_short_log_fails(tmp_path, bench, old, new, words):
    texts = {"xo_ac": (CASES / "eq10_xo_ac.txt").read_text(), "xo_fl": (CASES / "fl_xo_fl.txt").read_text()}
    assert old in texts[bench]
    texts[bench] = texts[bench].replace(old, new)
    with pytest.raises(fl_check.FlError, match=words):
        fl_check.compare_logs(case_folder(tmp_path, texts["xo_ac"], texts["xo_fl"]), SPEC)


def test_a_crossing_at_another_supply_fails(tmp_path):
    fl_text = (CASES / "fl_xo_fl.txt").read_text().replace("tt, 3.3 v, 27 c", "tt, 3 v, 27 c")
    with pytest.raises(fl_check.FlError, match="not run at one corner and supply"):
        fl_check.compare_logs(case_folder(tmp_path, fl_text=fl_text), SPEC)


def test_a_missing_log_fails_from_the_command_line(tmp_path):
    paths = case_folder(tmp_path)
    paths["xo_fl"].unlink()
    run = subprocess.run(["python3", ROOT / "measure" / "fl_check.py", tmp_path / "signoff", tmp_path / "design",
                          "--spec", ROOT / "spec.toml"], capture_output=True, text=True)
    assert run.returncode == 1 and "FAIL" in run.stderr and "cannot read it" in run.stderr


def test_the_case_logs_pass_from_the_command_line(tmp_path):
    case_folder(tmp_path)
    run = subprocess.run(["python3", ROOT / "measure" / "fl_check.py", tmp_path / "signoff", tmp_path / "design",
                          "--corner", "tt", "--supply", "3.3", "--spec", CASE_SPEC_PATH], capture_output=True, text=True)
    assert run.returncode == 0 and "+0.273 ppm within 1 ppm" in run.stdout, run.stderr
