import importlib.util
import re
import subprocess
import sys

import pytest

from benchrun import ROOT

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "seq_outcomes.py"
DECK = ROOT / "benches" / "top_ramp.sp"
spec = importlib.util.spec_from_file_location("seq_outcomes", SCRIPT)
seq_outcomes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_outcomes)

CODES = seq_outcomes.expected_codes(ROOT / "spec.toml")
RAMP = (CASES / "top_ramp_tt.txt").read_text()
FIRST = "outcome case1 word 1 code 3.63467E-06 3.66605E-06 3.5494E-06 2.85728E-06 trim_err 3.72736E-06 ready 0.999983"
LAST = "outcome case3 word 1 code 3.62895E-06 3.65956E-06 3.54085E-06 2.8232E-06 trim_err 3.72569E-06 ready 0.999983"
RIGHT = {"right_codes": 3, "flagged_codes": 0, "bad_outcomes": 0}


def figures(tmp_path, text=RAMP):
    log = tmp_path / "run.log"
    log.write_text(text)
    return seq_outcomes.check(seq_outcomes.read_log(log, ready=True), CODES, 3, 0)


def deck_list(name):
    found = re.search(rf"^set {name} = \(([^)]*)\)$", DECK.read_text(), re.M)
    assert found, f"the deck sets no {name}"
    return [int(value) for value in found[1].split()]


def test_the_straps_select_the_words_of_least_and_greatest_code():
    words, forced = deck_list("words"), deck_list("forced")
    least, greatest = CODES.index(min(CODES)), CODES.index(max(CODES))
    assert words == [least, greatest, least]
    assert forced == [0, 0, 1]
    straps = deck_list("sel12")
    assert [bool(word & 6) for word in words] == [bool(strap) for strap in straps]
    assert all(word & 1 for word in words) and "esel0 sel0 0 vdd 0 1" in DECK.read_text()


def test_the_forcing_holds_the_greatest_code_against_its_complement():
    text = DECK.read_text()
    code = max(CODES)
    word = code | (15 - code) << 4
    for bit in range(8):
        rail = "vdd" if word >> bit & 1 else "0"
        other = "0" if rail == "vdd" else "vdd"
        assert f"sq{bit} xtop.q{bit} {rail} force 0 forcing" in text
        assert f"sb{bit} xtop.xrom_xlatch_q{bit}_qb {other} force 0 forcing" in text
    assert "sd xtop.done vdd force 0 forcing" in text and "sr xtop.xseq_rdy vdd force 0 forcing" in text


def test_the_configuration_judges_three_outcomes_with_ready():
    config = (ROOT / "signoff" / "xo_trim.toml").read_text()
    bench = re.search(r'\[\[bench\]\]\nname = "top_ramp"\n(?:\w+ = .*\n)*', config)
    assert bench and 'post = "python3 measure/seq_outcomes.py --outcomes 3 --ready"' in bench[0]


def test_the_case_log_ends_in_the_right_codes(tmp_path):
    assert figures(tmp_path) == RIGHT


def test_the_power_up_word_left_in_the_latches_is_one_bad_outcome(tmp_path):
    text = RAMP.replace(LAST, "outcome case3 word 1 code 1 1 1 1 trim_err 0 ready 1")
    assert figures(tmp_path, text) == {"right_codes": 2, "flagged_codes": 0, "bad_outcomes": 1}


@pytest.mark.parametrize("line", [FIRST, LAST])
@pytest.mark.parametrize("code, flag", [("1 1 1 1", "1"), ("1 1 1 1", "0"), ("0 0 0 1", "0"), ("1 0 0 1", "1")])
def test_a_wrong_code_is_bad_with_trim_err_high_or_low_in_either_case(tmp_path, line, code, flag):
    label = line.split()[1]
    text = RAMP.replace(line, f"outcome {label} word 1 code {code} trim_err {flag} ready 1")
    assert figures(tmp_path, text)["bad_outcomes"] == 1


@pytest.mark.parametrize("line", [FIRST, LAST])
def test_code_8_with_trim_err_high_counts_as_flagged(tmp_path, line):
    label = line.split()[1]
    text = RAMP.replace(line, f"outcome {label} word 1 code 0 0 0 1 trim_err 1 ready 1")
    assert figures(tmp_path, text) == {"right_codes": 2, "flagged_codes": 1, "bad_outcomes": 0}


@pytest.mark.parametrize("ready, bad", [("0.9001", 0), ("0.8999", 1), ("0.5", 1), ("1.2E-05", 1)])
def test_a_read_that_ends_without_ready_high_is_bad(tmp_path, ready, bad):
    text = RAMP.replace(FIRST, FIRST.replace("ready 0.999983", f"ready {ready}"))
    assert figures(tmp_path, text)["bad_outcomes"] == bad


@pytest.mark.parametrize("text, message", [
    (RAMP.replace(FIRST, FIRST.replace(" ready 0.999983", "")), "gives no level of ready"),
    (RAMP.replace(FIRST, FIRST.replace("ready 0.999983", "ready")), "cannot read"),
    (RAMP.replace(FIRST, FIRST.replace("ready 0.999983", "ready nan")), "'nan' is not a number"),
    (RAMP.replace(FIRST + "\n", ""), "holds 2 outcomes"),
    (RAMP.replace(LAST, LAST.replace("case3", "case1")), "case1 is given twice"),
    (RAMP.replace(LAST, LAST.replace("trim_err 3.72569E-06", "trim_err")), "cannot read"),
    ("", "holds 0 outcomes"),
])
def test_a_missing_or_garbled_outcome_fails(tmp_path, text, message):
    with pytest.raises(seq_outcomes.OutcomeError, match=message):
        figures(tmp_path, text)


def test_a_ready_level_is_judged_where_the_deck_prints_it(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(RAMP.replace(FIRST, FIRST.replace("ready 0.999983", "ready 0")))
    assert seq_outcomes.check(seq_outcomes.read_log(log), CODES, 3, 0)["bad_outcomes"] == 1


def test_the_script_prints_the_figures_and_fails_without_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(RAMP)
    command = [sys.executable, str(SCRIPT), "--outcomes", "3", "--ready", "--spec", str(ROOT / "spec.toml")]
    run = subprocess.run([*command, "--log", str(log)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["right_codes = 3", "flagged_codes = 0", "bad_outcomes = 0"]
    log.write_text(RAMP.replace(FIRST, FIRST.replace(" ready 0.999983", "")))
    run = subprocess.run([*command, "--log", str(log)], capture_output=True, text=True)
    assert run.returncode == 1 and "gives no level of ready" in run.stderr and not run.stdout
    run = subprocess.run([*command, "--log", str(tmp_path / "none.log")], capture_output=True, text=True)
    assert run.returncode == 1 and "cannot read it" in run.stderr and not run.stdout
