import importlib.util
import os
import re
import subprocess

import pytest

from benchrun import ROOT

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "rom_readback.py"
spec = importlib.util.spec_from_file_location("rom_readback", SCRIPT)
rom_readback = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rom_readback)

WORDS = rom_readback.expected_words(ROOT / "spec.toml")
READ = (CASES / "rom_read_tt.txt").read_text()
WORST = (CASES / "rom_worst_tt.txt").read_text()
WORD_4 = "read 4 word 4 q 1 1 1 5.35735E-08 6.97876E-08 1.85974E-07 1.00963E-07 1"


def figures(tmp_path, text=READ, count=8, holds=1):
    log = tmp_path / "run.log"
    log.write_text(text)
    return rom_readback.check(rom_readback.read_log(log), WORDS, count, holds)


def with_level(bit, level, line=WORD_4):
    words = line.split()
    words[5 + bit] = str(level)
    return READ.replace(line, " ".join(words))


def test_the_words_come_from_the_codes_of_spec_toml():
    assert WORDS == [0x78, 0xF0, 0xC3, 0xA5, 0x87, 0x5A, 0x3C, 0x0F]


def test_the_case_logs_read_back_clean(tmp_path):
    assert figures(tmp_path) == {"bit_errors": 0, "undecided_bits": 0, "access_ns": 2.4703}
    assert figures(tmp_path, WORST, 1, 0) == {"bit_errors": 0, "undecided_bits": 0, "access_ns": 2.47098}


def test_a_read_that_differs_by_one_bit_counts_one(tmp_path):
    assert figures(tmp_path, with_level(7, 0.002))["bit_errors"] == 1
    assert figures(tmp_path, with_level(3, 0.998))["bit_errors"] == 1


def test_a_wrong_bit_after_the_hold_counts(tmp_path):
    line = next(line for line in READ.splitlines() if line.startswith("read hold"))
    assert figures(tmp_path, with_level(0, 0.0, line))["bit_errors"] == 1


@pytest.mark.parametrize("bit, level, errors, undecided", [
    (3, 0.0999, 0, 0), (3, 0.1001, 1, 1), (7, 0.9001, 0, 0), (7, 0.8999, 1, 1),
])
def test_an_undecided_level_counts_as_a_wrong_bit(tmp_path, bit, level, errors, undecided):
    found = figures(tmp_path, with_level(bit, level))
    assert (found["bit_errors"], found["undecided_bits"]) == (errors, undecided)


@pytest.mark.parametrize("level, passes", [(-0.25, True), (-0.2501, False), (1.25, True), (1.2501, False)])
def test_a_level_beyond_the_rails_fails(tmp_path, level, passes):
    text = with_level(3 if level < 0 else 7, level)
    if passes:
        figures(tmp_path, text)
    else:
        with pytest.raises(rom_readback.ReadbackError, match="q[37] of read 4 is"):
            figures(tmp_path, text)


@pytest.mark.parametrize("first, second", [(3.1, 2.9), (2.9, 3.1)])
def test_the_worst_access_is_found_in_either_order(tmp_path, first, second):
    text = READ.replace("read 2 word 2 access 2.4703 ns", f"read 2 word 2 access {first} ns")
    text = text.replace("read 6 word 6 access 2.4703 ns", f"read 6 word 6 access {second} ns")
    assert figures(tmp_path, text)["access_ns"] == 3.1


def test_an_access_just_above_zero_is_read(tmp_path):
    text = READ.replace("read 5 word 5 access 2.4702 ns", "read 5 word 5 access 1e-06 ns")
    assert figures(tmp_path, text)["access_ns"] == 2.4703
    with pytest.raises(rom_readback.ReadbackError, match="access time of 0 ns"):
        figures(tmp_path, text.replace("access 1e-06 ns", "access 0 ns"))


@pytest.mark.parametrize("old, new, words", [
    (WORD_4, "", "read 4 has no q line"),
    ("read 4 word 4 access 2.4703 ns", "", "read 4 has no access line"),
    (WORD_4, WORD_4.replace(" 1 1 1 ", " 1 1 one "), r"'one' is not a number"),
    (WORD_4, WORD_4.replace(" 1 1 1 ", " 1 1 "), "read 4 has 7 q levels, not 8"),
    (WORD_4, WORD_4 + " 1", "read 4 has 9 q levels, not 8"),
    (WORD_4, WORD_4.replace(" q ", " "), "cannot read 'read 4 word 4 1 1 1"),
    (WORD_4, WORD_4.replace("E-08", "E-0.8", 1), r"'5.35735E-0.8' is not a number"),
    (WORD_4, WORD_4.replace(" 1 1 1 ", " nan 1 1 "), r"'nan' is not a number"),
    ("read 4 word 4 access 2.4703 ns", "read 4 word 4 access 2.4703", "cannot read 'read 4 word 4 access 2.4703'"),
    ("read 4 word 4 access 2.4703 ns", "read 4 word 5 access 2.4703 ns", "read 4 names word 4 and word 5"),
    (WORD_4, WORD_4.replace("word 4", "word 8"), "word 8 is past the last word"),
    (WORD_4, WORD_4 + "\n" + WORD_4, "read 4 has two q lines"),
    ("read 4 word 4 access 2.4703 ns", "read 4 word 4 access 2.4703 ns\nread 4 word 4 access 2.5 ns",
     "read 4 has two access lines"),
])
def test_a_missing_or_garbled_line_fails(tmp_path, old, new, words):
    assert old in READ
    with pytest.raises(rom_readback.ReadbackError, match=words):
        figures(tmp_path, READ.replace(old, new))


def test_a_read_count_other_than_the_deck_fails(tmp_path):
    for count, holds in ((7, 1), (9, 1), (8, 0), (8, 2)):
        with pytest.raises(rom_readback.ReadbackError, match="the log holds 8 reads and 1 hold reads"):
            figures(tmp_path, READ, count, holds)
    last = "\n".join(line for line in READ.splitlines() if not line.startswith("read 7 "))
    with pytest.raises(rom_readback.ReadbackError, match="holds 7 reads and 1 hold reads, where the deck makes 8 and 1"):
        figures(tmp_path, last)


def test_a_spec_without_codes_fails():
    with pytest.raises(rom_readback.ReadbackError, match="trim.codes must be a list of 8 codes, not None"):
        rom_readback.expected_words(CASES / "spec_no_trim.toml")


@pytest.mark.parametrize("codes, words", [
    ("[16, 0, 3, 5, 7, 10, 12, 15]", r"trim.codes\[0\] must be a whole number from 0 to 15, not 16"),
    ("[8, 0, 3, 5, 7, 10, 12, -1]", r"trim.codes\[7\] .* not -1"),
    ("[8, 0, 3.0, 5, 7, 10, 12, 15]", r"trim.codes\[2\] .* not 3.0"),
    ("[8, 0, 3, true, 7, 10, 12, 15]", r"trim.codes\[3\] .* not True"),
    ("[8, 0, 3, 5, 7, 10, 12]", "a list of 8 codes"),
    ("[8, 0, 3, 5, 7, 10, 12, 15, 1]", "a list of 8 codes"),
])
def test_a_bad_code_fails(tmp_path, codes, words):
    path = tmp_path / "spec.toml"
    path.write_text((ROOT / "spec.toml").read_text().replace("[8, 0, 3, 5, 7, 10, 12, 15]", codes))
    with pytest.raises(rom_readback.ReadbackError, match=words):
        rom_readback.expected_words(path)


def test_the_edge_codes_make_their_words(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text((ROOT / "spec.toml").read_text().replace("[8, 0, 3, 5, 7, 10, 12, 15]", "[0, 15, 0, 15, 0, 15, 0, 15]"))
    assert rom_readback.expected_words(path) == [0xF0, 0x0F] * 4


def post(folder, *args):
    return subprocess.run(["python3", SCRIPT, *args], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_the_post_script_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(READ)
    run = post(tmp_path, "--reads", "8", "--holds", "1")
    assert run.returncode == 0, run.stderr
    assert run.stdout == "bit_errors = 0\nundecided_bits = 0\naccess_ns = 2.4703\n"


def test_a_missing_log_fails_from_the_command_line(tmp_path):
    run = post(tmp_path, "--reads", "1")
    assert run.returncode == 1 and run.stdout == ""
    assert "FAIL" in run.stderr and "run.log: cannot read it" in run.stderr


def test_a_spec_without_codes_fails_from_the_command_line(tmp_path):
    (tmp_path / "run.log").write_text(WORST)
    run = post(tmp_path, "--reads", "1", "--spec", str(CASES / "spec_no_trim.toml"))
    assert run.returncode == 1 and run.stdout == "" and "trim.codes" in run.stderr


def test_the_extracted_log_counts_its_two_wrong_bits(tmp_path):
    # a log of the first layout, where bl6 of word 3 and bl2 of word 5 drooped under the threshold
    found = figures(tmp_path, (CASES / "rom_read_extracted_tt.txt").read_text())
    assert found == {"bit_errors": 2, "undecided_bits": 0, "access_ns": 4.3524}


def deck_word(text):
    """The word that a deck's select sources pick, and the words that its echo lines print."""
    levels = {}
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] in ("vsel0", "vsel1", "vsel2"):
            levels[int(parts[0][-1])] = {"0": 0, "{vdd}": 1}[parts[3]]
    picked = sum(levels[k] << k for k in range(3))
    printed = {int(number) for number in re.findall(r'^echo "(?:read \S+ word|worst_word =) (\d+)', text, re.M)}
    return picked, printed


def test_the_worst_word_deck_selects_the_word_it_names():
    picked, printed = deck_word((ROOT / "benches" / "rom_worst.sp").read_text())
    assert (picked, printed) == (3, {3})


def test_a_deck_that_selects_another_word_is_seen():
    text = (ROOT / "benches" / "rom_worst.sp").read_text().replace("vsel0 sel0 0 {vdd}", "vsel0 sel0 0 0")
    assert deck_word(text) == (2, {3})
