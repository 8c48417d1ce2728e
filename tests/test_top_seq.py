import importlib.util
import os
import subprocess
import sys

import pytest

from benchrun import ROOT

SCRIPT = ROOT / "measure" / "top_seq.py"
spec = importlib.util.spec_from_file_location("top_seq", SCRIPT)
top_seq = importlib.util.module_from_spec(spec)
spec.loader.exec_module(top_seq)

CODES = top_seq.expected_codes(ROOT / "spec.toml")
CLEAN = (ROOT / "tests" / "cases" / "top_seq_tt.txt").read_text()


def line(label):
    return next(text for text in CLEAN.splitlines() if text.startswith(f"case {label} "))


def figures(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return top_seq.check(top_seq.read_log(log), CODES)


def changed(*pairs):
    text = CLEAN
    for label, new in pairs:
        text = text.replace(line(label), new)
    return text


A2_FLAGGED = "case a2 word 2 ready 1 code 0 0 0 1 trim_err 1 t_ready_us 1.5"
A2_WRONG = "case a2 word 2 ready 1 code 1 0 0 0 trim_err 0 t_ready_us 1.5"
A6_FLAGGED = "case a6 word 6 ready 1 code 0 0 0 1 trim_err 1 t_ready_us 4.1"
A6_WRONG = "case a6 word 6 ready 1 code 0 1 1 1 trim_err 0 t_ready_us 4.1"


def test_the_codes_come_from_spec_toml():
    assert CODES == [8, 0, 3, 5, 7, 10, 12, 15]


def test_a_clean_log_has_no_code_error_and_passes_the_times_of_case_d(tmp_path):
    assert figures(tmp_path, CLEAN) == {"code_errors": 0, "t_ready_us": 1.01702, "t_mn1_90_us": 0.609884}


def test_one_wrong_code_is_one_error(tmp_path):
    text = changed(("a5", "case a5 word 5 ready 1 code 0 1 0 0 trim_err 0 t_ready_us 3.1"))
    assert figures(tmp_path, text)["code_errors"] == 1


@pytest.mark.parametrize("pairs", [(("a2", A2_FLAGGED), ("a6", A6_WRONG)), (("a2", A2_WRONG), ("a6", A6_FLAGGED))])
def test_a_flagged_and_a_wrong_code_add_up_in_either_order(tmp_path, pairs):
    assert figures(tmp_path, changed(*pairs))["code_errors"] == 2


def test_the_right_code_with_trim_err_high_is_an_error(tmp_path):
    text = changed(("a4", "case a4 word 4 ready 1 code 1 1 1 0 trim_err 1 t_ready_us 2.3"))
    assert figures(tmp_path, text)["code_errors"] == 1


@pytest.mark.parametrize("label, new", [
    ("a3", "case a3 word 3 ready 0.0999 code 1 0 1 0 trim_err 0"),
    ("b", "case b word 7 ready 0 code 1 1 1 1 trim_err 0"),
    ("d", "case d word 1 ready 0 code 0 0 0 0 trim_err 0 t_mn1_90_us 0.609884"),
])
def test_a_ready_that_never_rises_is_an_error(tmp_path, label, new):
    assert figures(tmp_path, changed((label, new)))["code_errors"] == 1


@pytest.mark.parametrize("t_ready, errors", [("0.609883", 1), ("0.609885", 0)])
def test_ready_before_mn1_reaches_90_percent_is_an_error(tmp_path, t_ready, errors):
    text = changed(("d", f"case d word 1 ready 1 code 0 0 0 0 trim_err 0 t_ready_us {t_ready} t_mn1_90_us 0.609884"))
    assert figures(tmp_path, text)["code_errors"] == errors


@pytest.mark.parametrize("new, errors", [
    ("case c word 3 ready 0.9001 code 0 0 0 1 trim_err 1", 1),
    ("case c word 3 ready 0 code 0 0 0 0 trim_err 0", 1),
    ("case c word 3 ready 0 code 1 0 1 0 trim_err 0", 0),
    ("case c word 3 ready 0 code 1 0 1 0 trim_err 1", 0),
])
def test_the_pulse_counts_ready_and_a_wrong_code_with_trim_err_low(tmp_path, new, errors):
    assert figures(tmp_path, changed(("c", new)))["code_errors"] == errors


@pytest.mark.parametrize("text, words", [
    (CLEAN.replace(line("c") + "\n", ""), "no line for case c"),
    (CLEAN.replace(line("a7") + "\n", ""), "no line for case a7"),
    (CLEAN + line("b") + "\n", "b is given twice"),
    (CLEAN + "case e word 1 ready 0 code 0 0 0 0 trim_err 1\n", "e is no case"),
    (changed(("a3", line("a3").replace("word 3", "word 4"))), "a3 reads word 4, not 3"),
    (changed(("a3", line("a3").replace("word 3", "word 8"))), "word 8 is no strap value"),
    (changed(("a3", line("a3").replace("t_ready_us 1.88514", "t_ready_us 1.8x"))), "'1.8x' is not a number"),
    (changed(("a3", line("a3").replace("code 0.999087", "code nan"))), "'nan' is not a number"),
    (changed(("a3", line("a3").replace("code 0.999087 ", "code "))), "3 code levels"),
    (changed(("a3", line("a3").replace("trim_err", "flag"))), "cannot read"),
    (changed(("a3", line("a3").replace("ready 1.00043 ", ""))), "cannot read"),
    (changed(("a3", line("a3").replace(" t_ready_us 1.88514", ""))), "a3 with ready high gives no times"),
    (changed(("a3", line("a3").replace("t_ready_us 1.88514", "t_ready_us -1.8"))), "t_ready_us of a3 is -1.8"),
    (changed(("a3", line("a3").replace("t_ready_us", "t_late_us"))), "cannot read 't_late_us'"),
    (changed(("d", line("d").replace(" t_mn1_90_us 0.609884", ""))), "d with ready high gives t_ready_us"),
    (changed(("c", line("c") + " t_ready_us 1.2")), "c with ready low gives t_ready_us, not none"),
    (changed(("a3", "case a3 word 3 ready 0 code 1 0 1 0 trim_err 0 t_ready_us 1.9")), "a3 with ready low"),
    (changed(("a3", line("a3").replace("ready 1.00043", "ready 0.8999"))), "0.8999 of vdd is undecided"),
    (changed(("a3", line("a3").replace("trim_err 1.44836E-05", "trim_err 0.1001"))), "0.1001 of vdd is undecided"),
    (changed(("a3", line("a3").replace("code 0.999087", "code 1.2501"))), "1.2501 of vdd is no logic level"),
])
def test_a_missing_case_or_a_garbled_line_fails(tmp_path, text, words):
    with pytest.raises(top_seq.SequenceError, match=words):
        figures(tmp_path, text)


def run(tmp_path, *args):
    env = {**os.environ, "SIGNOFF_DIR": str(tmp_path)}
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, env=env, capture_output=True, text=True)


def test_the_command_prints_the_figures_from_run_log(tmp_path):
    (tmp_path / "run.log").write_text(CLEAN)
    done = run(tmp_path)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["code_errors = 0", "t_ready_us = 1.01702", "t_mn1_90_us = 0.609884"]


def test_the_command_fails_on_a_missing_log_or_spec(tmp_path):
    done = run(tmp_path)
    assert done.returncode == 1 and done.stdout == "" and "cannot read it" in done.stderr
    (tmp_path / "run.log").write_text(CLEAN)
    done = run(tmp_path, "--spec", str(tmp_path / "spec.toml"))
    assert done.returncode == 1 and done.stdout == ""
