import importlib.util
import os
import re
import subprocess
import sys
import tomllib

import pytest

from benchrun import ROOT

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "seq_check.py"
spec = importlib.util.spec_from_file_location("seq_check", SCRIPT)
seq_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_check)

IDEAL = (CASES / "seq_check_ideal.txt").read_text()
# 0x5A, code 10 with its check nibble, and 0x5B, whose check nibble disagrees
WORD_90 = "word 90 code 0.0161506 0.99888 0.00209378 0.998266 trim_err 0.0134131"
WORD_91 = "word 91 code 0.00313408 0.00295935 0.000669473 0.991257 trim_err 0.993879"


def row():
    limits = tomllib.loads((ROOT / "signoff" / "xo_trim.limits.toml").read_text())
    rows = [entry for entry in limits["spec"] if entry["name"] == "sequencer_check"]
    assert len(rows) == 1 and rows[0]["figure"] == "seq_check.code_errors"
    return rows[0]


def figures(tmp_path, text=IDEAL):
    log = tmp_path / "run.log"
    log.write_text(text)
    return seq_check.check(seq_check.read_log(log))


# where code0 to code3 and trim_err stand among the words of a line
PLACES = [3, 4, 5, 6, 8]


def with_level(output, level, line=WORD_90):
    words = line.split()
    words[PLACES[output]] = str(level)
    assert line in IDEAL
    return IDEAL.replace(line, " ".join(words))


def passes_the_row(found):
    return found["code_errors"] <= row()["max"]


def test_the_case_log_is_what_its_generator_writes(tmp_path):
    run = subprocess.run([sys.executable, ROOT / "tests" / "seq_check_cases.py", tmp_path / "log.txt"], timeout=60)
    assert run.returncode == 0
    assert (tmp_path / "log.txt").read_text() == IDEAL


@pytest.mark.parametrize("word, code, flag", [
    (0x0F, 15, 0), (0xF0, 0, 0), (0x5A, 10, 0), (0xFF, 8, 1), (0x00, 8, 1), (0xB4, 4, 0),
    (0x4A, 8, 1), (0x5B, 8, 1), (0xBC, 8, 1), (0x87, 7, 0), (0x78, 8, 0),
])
def test_the_rule_holds_for_words_worked_by_hand(word, code, flag):
    assert seq_check.expected(word) == (code, flag)


def test_exactly_sixteen_words_pass_the_check():
    passing = [word for word in range(256) if seq_check.expected(word)[1] == 0]
    assert passing == sorted((15 - code) << 4 | code for code in range(16))
    assert sorted(seq_check.expected(word)[0] for word in passing) == list(range(16))


def test_the_row_asks_for_no_error_at_every_corner():
    found = row()
    assert found["max"] == 0 and found["cell"] == "sequencer"
    assert "corners" not in found and "min" not in found


def test_the_ideal_log_reads_clean(tmp_path):
    found, wrong = figures(tmp_path)
    assert found == {"code_errors": 0, "undecided_words": 0} and wrong == []
    assert passes_the_row(found)


@pytest.mark.parametrize("output, level", [(0, 0.998), (1, 0.002), (2, 0.997), (3, 0.001)])
def test_one_wrong_code_bit_counts_one_and_fails_the_row(tmp_path, output, level):
    found, wrong = figures(tmp_path, with_level(output, level))
    assert found == {"code_errors": 1, "undecided_words": 0}
    assert wrong[0][0] == 90 and "where the check gives code 10 trim_err 0" in wrong[0][1]
    assert not passes_the_row(found)


@pytest.mark.parametrize("line, level", [(WORD_90, 0.99), (WORD_91, 0.01)])
def test_one_wrong_flag_counts_one_and_fails_the_row(tmp_path, line, level):
    found, wrong = figures(tmp_path, with_level(4, level, line))
    assert found == {"code_errors": 1, "undecided_words": 0}
    assert len(wrong) == 1 and "trim_err" in wrong[0][1]
    assert not passes_the_row(found)


def test_a_flagged_word_that_keeps_its_own_code_counts(tmp_path):
    text = IDEAL.replace(WORD_91, "word 91 code 0.99 0.99 0.01 0.99 trim_err 0.98")
    found, wrong = figures(tmp_path, text)
    assert found["code_errors"] == 1
    assert wrong == [(91, "code 11 trim_err 1 where the check gives code 8 trim_err 1")]


def test_two_wrong_bits_of_one_word_count_once(tmp_path):
    text = IDEAL.replace(WORD_90, "word 90 code 0.99 0.01 0.0 0.99 trim_err 0.0")
    assert figures(tmp_path, text)[0]["code_errors"] == 1


def test_wrong_words_are_counted_in_either_order(tmp_path):
    wrong_90 = WORD_90.replace("trim_err 0.0134131", "trim_err 0.99")
    wrong_91 = WORD_91.replace("trim_err 0.993879", "trim_err 0.01")
    in_order = IDEAL.replace(WORD_90, wrong_90).replace(WORD_91, wrong_91)
    swapped = IDEAL.replace(WORD_90, wrong_91).replace(WORD_91, wrong_90)
    for text in (in_order, swapped):
        found, wrong = figures(tmp_path, text)
        assert found["code_errors"] == 2 and [word for word, _ in wrong] == [90, 91]


@pytest.mark.parametrize("output, level, errors, undecided", [
    (1, 0.9001, 0, 0), (1, 0.8999, 1, 1), (0, 0.0999, 0, 0), (0, 0.1001, 1, 1),
    (4, 0.0999, 0, 0), (4, 0.1001, 1, 1), (4, 0.5, 1, 1),
])
def test_an_undecided_level_counts_as_a_wrong_word(tmp_path, output, level, errors, undecided):
    found, _ = figures(tmp_path, with_level(output, level))
    assert (found["code_errors"], found["undecided_words"]) == (errors, undecided)
    assert passes_the_row(found) == (errors == 0)


@pytest.mark.parametrize("level, passes", [(-0.25, True), (-0.2501, False), (1.25, True), (1.2501, False)])
def test_a_level_beyond_the_rails_fails(tmp_path, level, passes):
    output = 0 if level < 0 else 1
    text = with_level(output, level)
    if passes:
        figures(tmp_path, text)
    else:
        with pytest.raises(seq_check.CheckError, match=f"code{output} of word 90 is"):
            figures(tmp_path, text)


@pytest.mark.parametrize("old, new, words", [
    (WORD_90, "", "1 of the 256 words are not in the log \\(90\\)"),
    (WORD_90, WORD_90 + "\n" + WORD_90, "word 90 is read twice"),
    (WORD_90, WORD_90.replace("word 90", "word 91"), "word 91 is read twice"),
    (WORD_90, WORD_90.replace("word 90", "word 256"), "word 256 is past the last word"),
    (WORD_90, WORD_90.replace("word 90", "word 0x5A"), "cannot read 'word 0x5A"),
    (WORD_90, WORD_90.replace(" trim_err 0.0134131", ""), "cannot read 'word 90"),
    (WORD_90, WORD_90 + " 0.1", "cannot read 'word 90"),
    (WORD_90, WORD_90.replace("0.99888 ", ""), "cannot read 'word 90"),
    (WORD_90, WORD_90.replace(" code ", " "), "cannot read 'word 90"),
    (WORD_90, WORD_90.replace("0.99888", "one"), "'one' is not a number"),
    (WORD_90, WORD_90.replace("0.99888", "nan"), "'nan' is not a number"),
    (WORD_90, WORD_90.replace("0.0134131", "1.3E-0.2"), "'1.3E-0.2' is not a number"),
    (WORD_90, WORD_90[:30], "cannot read 'word 90 code"),
])
def test_a_missing_repeated_or_garbled_word_fails(tmp_path, old, new, words):
    with pytest.raises(seq_check.CheckError, match=words):
        figures(tmp_path, IDEAL.replace(old, new))


def test_a_log_without_half_its_words_names_the_first_missing(tmp_path):
    text = "\n".join(line for line in IDEAL.splitlines() if not line.startswith("word 1"))
    with pytest.raises(seq_check.CheckError, match=r"111 of the 256 words are not in the log \(1, 10, 11, .*, \.\.\.\)"):
        figures(tmp_path, text)


@pytest.mark.parametrize("text", ["", "Note: Simulation executed from .control section\n"])
def test_an_empty_output_fails(tmp_path, text):
    with pytest.raises(seq_check.CheckError, match="the log holds no word lines"):
        figures(tmp_path, text)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(seq_check.CheckError, match="run.log: cannot read it"):
        seq_check.check(seq_check.read_log(tmp_path / "run.log"))


def post(folder, *args):
    return subprocess.run(["python3", SCRIPT, *args], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, timeout=60)


def test_the_post_script_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(IDEAL)
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    assert run.stdout == "code_errors = 0\nundecided_words = 0\n" and run.stderr == ""


def test_the_post_script_names_a_wrong_word(tmp_path):
    (tmp_path / "run.log").write_text(with_level(4, 0.99))
    run = post(tmp_path)
    assert run.returncode == 0 and run.stdout == "code_errors = 1\nundecided_words = 0\n"
    assert run.stderr == "seq_check.py: word 90 (0x5A) reads code 10 trim_err 1 where the check gives code 10 trim_err 0\n"


@pytest.mark.parametrize("text", [None, "", IDEAL.replace(WORD_90, ""), IDEAL.replace(WORD_90, WORD_90[:30])])
def test_a_failed_log_gives_no_figure_from_the_command_line(tmp_path, text):
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    run = post(tmp_path)
    assert run.returncode == 1 and run.stdout == ""
    assert run.stderr.startswith("seq_check.py: FAIL ")


DECK = (ROOT / "benches" / "seq_check.sp").read_text()
SCALES = {"n": 1e-9, "p": 1e-12, "u": 1e-6}


def value(text, params):
    """A number or a braced expression of the deck, with its scale suffixes, in seconds or volts."""
    text = text.strip("{}")
    text = re.sub(r"(\d+(?:\.\d+)?)([npu])\b", lambda found: f"({found[1]}*{SCALES[found[2]]})", text)
    return eval(text, {"__builtins__": {}}, dict(params))


def deck_timing(text, vdd=3.3):
    """The deck's parameters and, for each pulse source, a function of time that gives its level."""
    params = {"vdd": vdd}
    for line in text.splitlines():
        if line.startswith((".param ", ".csparam ")):
            for name, expression in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                params[name] = value(expression, params)
    sources = {}
    for line in text.splitlines():
        found = re.fullmatch(r"v(\w+) (\w+) 0 pulse\((.*)\)", line)
        if found:
            low, high, delay, rise, fall, width, period = (value(part, params) for part in re.findall(r"\{[^}]*\}|\S+", found[3]))
            assert (low, rise, fall) == (0, params["edge"], params["edge"])
            sources[found[2]] = lambda t, high=high, delay=delay, width=width, period=period: (
                high if t >= delay and (t - delay) % period < width + params["edge"] else 0.0)
    return params, sources


def words_at_read(params, sources):
    period, sample = params["period"], params["sample"]
    return [sum((sources[f"q{bit}"](k * period + sample) > 1.65) << bit for bit in range(8)) for k in range(256)]


def test_the_deck_puts_every_word_on_q_while_en_and_done_are_low():
    params, sources = deck_timing(DECK)
    period, sample, edge = params["period"], params["sample"], params["edge"]
    assert sorted(sources) == ["done", "en", *[f"q{bit}" for bit in range(8)]]
    assert words_at_read(params, sources) == list(range(256))
    for k in range(256):
        start = k * period
        assert sources["en"](start + sample) > 0 and sources["done"](start + sample) > 0
        for moment in (start - edge, start + edge / 2, start + 2 * edge):
            assert sources["en"](moment) == 0 and sources["done"](moment) == 0
    done_crossing = params["strobe"] + edge / 2
    assert sample - done_crossing == pytest.approx(30e-9, abs=1e-15)
    assert params["fall"] > sample and params["strobe"] > params["rise"] + edge


def test_a_deck_whose_source_skips_words_is_seen():
    # q3 toggling at the rate of q2 leaves out 124 of the words
    text = DECK.replace("{8 * period - edge} {16 * period}", "{4 * period - edge} {8 * period}")
    assert text != DECK
    assert len(set(words_at_read(*deck_timing(text)))) == 132


def test_a_log_of_the_schematic_reads_clean(tmp_path):
    # seq_check at tt on the first schematic of the sequencer, in the layout of an ngspice log
    found, wrong = figures(tmp_path, (CASES / "seq_check_schematic_tt.txt").read_text())
    assert found == {"code_errors": 0, "undecided_words": 0} and wrong == []


def test_the_word_of_the_flipped_check_bit_reads_code_8_with_the_error(tmp_path):
    # 0xBC is word 6 of the ROM (0x3C) with check bit 7 flipped, as the planted fault rom_check_flipped stores it
    words = seq_check.read_log(CASES / "seq_check_schematic_tt.txt")
    bits = [int(level >= seq_check.HIGH) for level in words[0xBC]]
    assert seq_check.expected(0xBC) == (8, 1) and bits == [0, 0, 0, 1, 1]
    assert seq_check.expected(0x3C) == (12, 0)


def test_a_check_that_never_replaces_the_code_is_counted_as_worked_by_hand(tmp_path):
    # trim_err right, code always q[3:0]: 240 words fail the check, and the 15 of them whose low
    # nibble is 8 still read right, so 225 are wrong
    lines = []
    for word in range(256):
        flag = 0.0 if word >> 4 == 15 - (word & 15) else 1.0
        levels = " ".join(str(float(word >> k & 1)) for k in range(4))
        lines.append(f"word {word} code {levels} trim_err {flag}")
    found, wrong = figures(tmp_path, "\n".join(lines))
    assert found == {"code_errors": 225, "undecided_words": 0}
    assert 0x78 not in [word for word, _ in wrong] and 0xF8 not in [word for word, _ in wrong]


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 7.0204e-06, timestep = 6.25e-21: trouble with node "xdut.xnand_por_n2"',
    "tran simulation(s) aborted",
    "Error: measure  level  find(AT) : out of interval",
])
def test_a_log_in_which_ngspice_reports_trouble_fails(tmp_path, line):
    # lines of ngspice from a run whose transient stopped part way, after which the deck still
    # printed a line for every word
    with pytest.raises(seq_check.CheckError, match="ngspice reports"):
        figures(tmp_path, IDEAL.replace(WORD_90, line + "\n" + WORD_90))
