import importlib.util
import subprocess
import sys

import pytest

from benchrun import ROOT, simulate_at_tt

CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "measure"))
spec = importlib.util.spec_from_file_location("fl_check", ROOT / "measure" / "fl_check.py")
fl_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fl_check)
eq10 = fl_check.eq10

SPEC = eq10.spec_values(ROOT / "spec.toml")
AC = {"negres_ohm": 1037.11, "cl_pf": 7.52426}


@pytest.fixture(scope="module")
def simulated():
    return simulate_at_tt(["xo_ac", "xo_fl"], "build/fl_check")


def test_eq3_with_the_probed_load_meets_the_crossing(simulated):
    row = fl_check.verdict(fl_check.compare_logs(simulated, fl_check.RUN, SPEC))
    assert 200 < row["crossing_ppm"] < 350, row


def test_the_plain_sum_of_cs_and_the_probed_load_fails(simulated):
    row = fl_check.compare_logs(simulated, fl_check.RUN, SPEC, shunt=False)
    with pytest.raises(fl_check.FlError, match="beyond 1 ppm"):
        fl_check.verdict(row)


def case_folder(tmp_path, ac_text=None, fl_text=None):
    """The two case logs in the layout that signoff sim leaves."""
    texts = {"xo_ac": ac_text or (CASES / "eq10_xo_ac.txt").read_text(),
             "xo_fl": fl_text or (CASES / "fl_xo_fl.txt").read_text()}
    for bench, text in texts.items():
        folder = tmp_path / "spec" / bench / fl_check.RUN
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)
    return tmp_path


def test_the_case_logs_pass(tmp_path):
    row = fl_check.verdict(fl_check.compare_logs(case_folder(tmp_path), fl_check.RUN, SPEC))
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
        fl_check.compare_logs(case_folder(tmp_path, texts["xo_ac"], texts["xo_fl"]), fl_check.RUN, SPEC)


def test_a_missing_log_fails_from_the_command_line(tmp_path):
    folder = case_folder(tmp_path)
    (folder / "spec" / "xo_fl" / fl_check.RUN / "run.log").unlink()
    run = subprocess.run(["python3", ROOT / "measure" / "fl_check.py", folder, "--spec", ROOT / "spec.toml"],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "FAIL" in run.stderr and "cannot read it" in run.stderr


def test_the_case_logs_pass_from_the_command_line(tmp_path):
    run = subprocess.run(["python3", ROOT / "measure" / "fl_check.py", case_folder(tmp_path), "--spec", ROOT / "spec.toml"],
                         capture_output=True, text=True)
    assert run.returncode == 0 and "+0.273 ppm within 1 ppm" in run.stdout, run.stderr
