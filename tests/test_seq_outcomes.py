import importlib.util
import subprocess
import sys

import pytest

from benchrun import ROOT

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "seq_outcomes.py"
spec = importlib.util.spec_from_file_location("seq_outcomes", SCRIPT)
seq_outcomes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_outcomes)

CODES = seq_outcomes.expected_codes(ROOT / "spec.toml")
STROBE = (CASES / "seq_strobe_tt.txt").read_text()
READ_5 = "outcome read5 word 5 code 4.1371E-06 1 3.21419E-06 1 trim_err 1.51579E-05"
RIGHT = {"right_codes": 8, "flagged_codes": 0, "bad_outcomes": 0}


def figures(tmp_path, text=STROBE, count=8, references=0):
    log = tmp_path / "run.log"
    log.write_text(text)
    return seq_outcomes.check(seq_outcomes.read_log(log), CODES, count, references)


def with_line(line, text=STROBE):
    return text.replace(READ_5, line)


def test_the_codes_come_from_spec_toml():
    assert CODES == [8, 0, 3, 5, 7, 10, 12, 15]


def test_the_case_log_ends_in_the_right_codes(tmp_path):
    assert figures(tmp_path) == RIGHT


def test_code_8_with_trim_err_high_counts_as_flagged(tmp_path):
    found = figures(tmp_path, with_line("outcome read5 word 5 code 0 0 0 1 trim_err 1"))
    assert found == {"right_codes": 7, "flagged_codes": 1, "bad_outcomes": 0}


@pytest.mark.parametrize("line", [
    "outcome read5 word 5 code 0 1 0 1 trim_err 1",
    "outcome read5 word 5 code 0 0 0 1 trim_err 0",
    "outcome read5 word 5 code 1 1 0 1 trim_err 0",
    "outcome read5 word 5 code 0 1 0 0 trim_err 0",
])
def test_a_wrong_code_or_flag_is_bad(tmp_path, line):
    assert figures(tmp_path, with_line(line))["bad_outcomes"] == 1


@pytest.mark.parametrize("line, bad", [
    ("outcome read5 word 5 code 0 1 0 1 trim_err 0.0999", 0),
    ("outcome read5 word 5 code 0 1 0 1 trim_err 0.1001", 1),
    ("outcome read5 word 5 code 0 0.9001 0 1 trim_err 0", 0),
    ("outcome read5 word 5 code 0 0.8999 0 1 trim_err 0", 1),
])
def test_an_undecided_level_is_bad(tmp_path, line, bad):
    assert figures(tmp_path, with_line(line))["bad_outcomes"] == bad


def test_a_reference_is_judged_apart(tmp_path):
    text = STROBE + "reference pair_u word 1 code 1 1 1 1 trim_err 0\n"
    assert figures(tmp_path, text, references=1) == {**RIGHT, "reference_bad_outcomes": 1}
    text = STROBE + "reference pair_u word 1 code 0 0 0 0 trim_err 0\n"
    assert figures(tmp_path, text, references=1)["reference_bad_outcomes"] == 0


@pytest.mark.parametrize("text, message", [
    (STROBE.replace(READ_5 + "\n", ""), "holds 7 outcomes"),
    (STROBE + READ_5.replace("read5", "read8") + "\n", "holds 9 outcomes"),
    (with_line("outcome read5 word 8 code 0 1 0 1 trim_err 0"), "word 8 is past the last word"),
    (with_line("outcome read5 word 5 code 0 1 0 trim_err 0"), "3 code levels"),
    (with_line("outcome read5 word 5 code 0 1 0 nan trim_err 0"), "'nan' is not a number"),
    (with_line("outcome read5 word 5 code 0 1 0 1 trim_err 1.2501"), "no logic level"),
    (with_line("outcome read5 word 5 code 0 1 0 -0.2501 trim_err 0"), "no logic level"),
    (with_line("outcome read5 word 5 code 0 1 0 1 trim_err"), "cannot read"),
    (with_line("outcome read4 word 5 code 0 1 0 1 trim_err 0"), "read4 is given twice"),
    ("", "holds 0 outcomes"),
])
def test_a_garbled_or_short_log_fails(tmp_path, text, message):
    with pytest.raises(seq_outcomes.OutcomeError, match=message):
        figures(tmp_path, text)


def test_a_level_at_the_edge_of_the_rails_is_read(tmp_path):
    assert figures(tmp_path, with_line("outcome read5 word 5 code -0.25 1.25 0 1 trim_err 0")) == RIGHT


def test_a_deck_that_makes_no_outcome_judges_nothing(tmp_path):
    with pytest.raises(seq_outcomes.OutcomeError, match="makes 0 outcomes"):
        figures(tmp_path, "", count=0)


@pytest.mark.parametrize("spec_text, message", [
    ("[trim]\ncodes = [8, 0, 3]\n", "a list of 8 codes"),
    ("[trim]\ncodes = [8, 0, 3, 5, 7, 10, 12, 16]\n", r"trim.codes\[7\]"),
    ("[trim\n", "not valid TOML"),
])
def test_a_bad_spec_fails(tmp_path, spec_text, message):
    path = tmp_path / "spec.toml"
    path.write_text(spec_text)
    with pytest.raises(seq_outcomes.OutcomeError, match=message):
        seq_outcomes.expected_codes(path)


def test_the_script_prints_the_figures_and_fails_without_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(STROBE)
    run = subprocess.run([sys.executable, str(SCRIPT), "--outcomes", "8", "--log", str(log), "--spec", str(ROOT / "spec.toml")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["right_codes = 8", "flagged_codes = 0", "bad_outcomes = 0"]
    run = subprocess.run([sys.executable, str(SCRIPT), "--outcomes", "8", "--log", str(tmp_path / "none.log")],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "cannot read it" in run.stderr and not run.stdout
