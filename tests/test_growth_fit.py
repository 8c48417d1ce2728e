import functools
import importlib.util
import math
import os
import re
import subprocess

import pytest

from benchrun import ROOT
from test_benches import deck_crystal, disagreements, spec_crystal

SCRIPT = ROOT / "measure" / "growth_fit.py"
DECK = ROOT / "benches" / "xo_growth.sp"
spec = importlib.util.spec_from_file_location("growth_fit", SCRIPT)
growth_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(growth_fit)
spec = importlib.util.spec_from_file_location("probe_guard", ROOT / "measure" / "probe_guard.py")
probe_guard = importlib.util.module_from_spec(spec)
spec.loader.exec_module(probe_guard)

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
FREQUENCY = 16.0036e6
PROBE = ("probe code 15 negres_ohm 1037.11 cl_pf 7.52438 r_eq_ohm 97.8186 margin 10.6023 idd_ua 162.014 "
         "exact_per_s 11492.5 small_margin_per_s 12130.7")


def envelope(rate, cycles, steps=100, phase=0.3):
    """A sine at FREQUENCY growing at rate per second, sampled steps times a cycle, over cycles cycles and a
    quarter. The samples run a little slower than the sine, so that they fall at a new phase each cycle."""
    step = 1 / (FREQUENCY * steps) * 1.0007
    count = int((cycles + 0.25) / FREQUENCY / step)
    return [(k * step, 18e-6 * math.exp(rate * k * step) * math.sin(2 * math.pi * FREQUENCY * k * step + phase))
            for k in range(count)]


def write_run(folder, samples, cycles=100, steps=100, probe=PROBE):
    log = [probe] if probe else []
    log.append(f"run cycles {cycles} steps {steps}")
    (folder / "run.log").write_text("Circuit: * run at tt, 3.3 v, 27 c\n" + "\n".join(log) + "\n")
    (folder / growth_fit.WAVEFORM).write_text("".join(f" {time:.10e} {value:.10e} \n" for time, value in samples))


def post(folder):
    return subprocess.run(["python3", SCRIPT], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


def test_a_known_envelope_gives_its_rate_back(tmp_path):
    write_run(tmp_path, envelope(11492.5, 100))
    run = post(tmp_path)
    assert run.returncode == 0, run.stderr
    figures = printed(run.stdout)
    assert figures["growth_per_ms"] == pytest.approx(11.4925, rel=1e-4)
    assert figures["growth20_per_ms"] == pytest.approx(11.4925, rel=1e-4)
    assert figures["startup_ms"] == pytest.approx(math.log(1e6) / 11.4925, rel=1e-4)
    assert figures["exact_per_ms"] == 11.4925 and figures["small_margin_per_ms"] == 12.1307
    assert figures["negres_ohm"] == 1037.11 and figures["cycles"] == 100


def test_the_early_fit_takes_the_first_20_cycles(tmp_path):
    fast, slow = envelope(15000, 20), envelope(5000, 80)
    shift = fast[-1][0] + fast[1][0]
    growth = math.exp(15000 * shift) / math.exp(5000 * shift)
    write_run(tmp_path, fast + [(time + shift, value * growth) for time, value in slow])
    figures = printed(post(tmp_path).stdout)
    assert figures["growth20_per_ms"] == pytest.approx(15.0, rel=1e-3)
    assert 5.0 < figures["growth_per_ms"] < 15.0


@pytest.mark.parametrize("rate, passes", [(20.0, True), (-20.0, False)])
def test_peaks_just_falling_fail(tmp_path, rate, passes):
    write_run(tmp_path, envelope(rate, 100))
    run = post(tmp_path)
    if passes:
        assert run.returncode == 0 and printed(run.stdout)["growth_per_ms"] == pytest.approx(0.02, rel=0.05)
    else:
        assert run.returncode == 1 and run.stdout == ""
        assert "arm_current.txt: the peaks fall" in run.stderr


def test_peaks_falling_over_the_first_20_cycles_fail(tmp_path):
    falling, rising = envelope(-3000, 20), envelope(9000, 80)
    shift = falling[-1][0] + falling[1][0]
    write_run(tmp_path, falling + [(time + shift, value * math.exp(-3000 * shift)) for time, value in rising])
    run = post(tmp_path)
    assert run.returncode == 1 and "the peaks fall over the first 20 cycles" in run.stderr


@pytest.mark.parametrize("made, deck, words", [
    (99, 100, "99 cycles, fewer than the deck's 100"),
    (20, 21, "20 cycles, fewer than the deck's 21"),
    (19, 19, "19 cycles, fewer than the 20 of the early fit"),
])
def test_too_few_cycles_fail(tmp_path, made, deck, words):
    write_run(tmp_path, envelope(11492.5, made), cycles=deck)
    run = post(tmp_path)
    assert run.returncode == 1 and run.stdout == "" and words in run.stderr


def test_the_run_of_20_cycles_at_t_over_1000_is_read(tmp_path):
    write_run(tmp_path, envelope(11492.5, 20, steps=1000), cycles=20, steps=1000)
    figures = printed(post(tmp_path).stdout)
    assert figures["cycles"] == 20 and figures["growth_per_ms"] == figures["growth20_per_ms"]
    assert figures["growth_per_ms"] == pytest.approx(11.4925, rel=1e-4)


@pytest.mark.parametrize("phase", [1.0, 2.0])
def test_a_lobe_cut_off_at_the_end_is_not_counted(phase):
    # the lobe of cycle 100 runs from 2 pi 99 - 0.3 to 2 pi 99 + pi - 0.3 and peaks at 2 pi 99 + 1.27
    end = (99 + phase / (2 * math.pi)) / FREQUENCY
    times, values = zip(*[(time, value) for time, value in envelope(11492.5, 100) if time < end])
    assert len(growth_fit.positive_peaks(list(times), list(values))) == 99


@pytest.mark.parametrize("top", [0.3, -0.3])
def test_the_parabola_finds_the_top_on_either_side_of_the_sample(top):
    times = [-1.0, 0.0, 1.0]
    values = [2.0 - (time - top) ** 2 for time in times]
    assert growth_fit.vertex(times, values, 1) == pytest.approx((top, 2.0))


def number_at_line_501(lines):
    lines[500] = lines[500].split()[0] + " 3.1.4\n"


def nan_at_line_501(lines):
    lines[500] = lines[500].split()[0] + " nan\n"


def three_numbers_at_line_501(lines):
    lines[500] = lines[500].rstrip() + " 2.0\n"


def time_falling_at_line_501(lines):
    lines[499], lines[500] = lines[500], lines[499]


@pytest.mark.parametrize("garble, words", [
    (number_at_line_501, "arm_current.txt:501: '3.1.4' is not a number"),
    (nan_at_line_501, "arm_current.txt:501: 'nan' is not a number"),
    (three_numbers_at_line_501, "arm_current.txt:501: cannot read"),
    (time_falling_at_line_501, "arm_current.txt:501: time"),
])
def test_a_garbled_waveform_fails(tmp_path, garble, words):
    write_run(tmp_path, envelope(11492.5, 100))
    path = tmp_path / growth_fit.WAVEFORM
    lines = path.read_text().splitlines(keepends=True)
    garble(lines)
    path.write_text("".join(lines))
    run = post(tmp_path)
    assert run.returncode == 1 and run.stdout == "" and words in run.stderr


@pytest.mark.parametrize("old, new, words", [
    ("negres_ohm 1037.11", "negres_ohm 1037.1.1", "'1037.1.1' is not a number"),
    ("exact_per_s 11492.5 ", "exact_per_s ", "cannot read 'probe code 15"),
    ("probe code 15 ", "probe code 14 ", "cannot read 'probe code 14"),
])
def test_a_garbled_probe_line_fails(tmp_path, old, new, words):
    assert old in PROBE
    write_run(tmp_path, envelope(11492.5, 100), probe=PROBE.replace(old, new))
    run = post(tmp_path)
    assert run.returncode == 1 and words in run.stderr and "run.log:2" in run.stderr


def test_a_garbled_run_line_fails(tmp_path):
    write_run(tmp_path, envelope(11492.5, 100))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("run cycles 100 ", "run cycles 99.5 "))
    run = post(tmp_path)
    assert run.returncode == 1 and "run.log:3: 99.5 is not a count of cycles" in run.stderr


@pytest.mark.parametrize("current, passes", [(10000, True), (10000.01, False), (0.001, True), (0, False)])
def test_the_bounds_of_the_supply_current(tmp_path, current, passes):
    write_run(tmp_path, envelope(11492.5, 100), probe=PROBE.replace("idd_ua 162.014", f"idd_ua {current}"))
    run = post(tmp_path)
    assert run.returncode == (0 if passes else 1)
    if not passes:
        assert f"drew {current:g} uA" in run.stderr


def test_a_log_without_the_probe_line_fails(tmp_path):
    write_run(tmp_path, envelope(11492.5, 100), probe=None)
    run = post(tmp_path)
    assert run.returncode == 1 and run.stdout == "" and "run.log: no probe line" in run.stderr


def test_a_second_probe_line_fails(tmp_path):
    write_run(tmp_path, envelope(11492.5, 100), probe=PROBE + "\n" + PROBE)
    run = post(tmp_path)
    assert run.returncode == 1 and "run.log:3: a second probe line" in run.stderr


def test_a_log_without_the_run_line_fails(tmp_path):
    write_run(tmp_path, envelope(11492.5, 100))
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("run cycles", "cycles"))
    run = post(tmp_path)
    assert run.returncode == 1 and "no run line" in run.stderr


@pytest.mark.parametrize("name", ["run.log", growth_fit.WAVEFORM])
def test_a_missing_file_fails(tmp_path, name):
    write_run(tmp_path, envelope(11492.5, 100))
    (tmp_path / name).unlink()
    run = post(tmp_path)
    assert run.returncode == 1 and run.stdout == "" and f"{name}: cannot read it" in run.stderr


def test_an_empty_waveform_fails(tmp_path):
    write_run(tmp_path, [])
    run = post(tmp_path)
    assert run.returncode == 1 and "arm_current.txt: holds 0 samples" in run.stderr


def echoes(deck):
    """The deck's echo lines with every variable replaced by a number."""
    return [re.sub(r"\$&?\w+", "1.5", line) for line in re.findall(r'^\s*echo "(.*)"$', deck, re.M)]


def test_the_deck_prints_the_lines_that_the_fit_reads_and_no_judged_figure():
    lines = echoes(DECK.read_text())
    assert len(lines) == 2
    assert growth_fit.PROBE.fullmatch(lines[0]) and growth_fit.RUN.fullmatch(lines[1])
    assert not any(" = " in line for line in lines)


def test_the_deck_holds_the_crystal_of_spec_toml():
    text = DECK.read_text()
    crystal = [line for line in text.splitlines() if line.startswith(".param rm=")]
    assert len(crystal) == 1
    found = deck_crystal("xo_growth\n" + crystal[0] + "\n")
    assert sorted(found) == ["cm", "cs", "fs", "rm"]
    assert disagreements(found, spec_crystal((ROOT / "spec.toml").read_text())) == []


def test_the_deck_sets_trap_its_own_step_and_a_seed_under_20_ua():
    text = DECK.read_text()
    options = [line.split() for line in text.splitlines() if line.startswith(".options")]
    assert len(options) == 1 and "method=trap" in options[0]
    assert re.search(r"^let most = period / steps$", text, re.M)
    assert re.search(r"^tran \$&most \$&stop 0 \$&most$", text, re.M)
    assert re.search(r"^\.param steps=100 cycles=100$", text, re.M)
    seed = re.search(r"^vseed arm_v xo pwl\(0 0 100p -(\d+)\)$", text, re.M)
    lm = 1 / ((2 * math.pi * 16e6) ** 2 * 5e-15)
    assert seed and float(seed[1]) * math.sqrt(5e-15 / lm) < 20e-6


def test_the_configuration_runs_the_fit_after_xo_growth():
    config = (ROOT / "signoff" / "xo_trim.toml").read_text()
    bench = re.search(r'\[\[bench\]\]\nname = "xo_growth"\n(?:\w+ = .*\n)*', config)
    assert bench and 'post = "python3 measure/growth_fit.py"' in bench[0]


def hand_rates(negres_ohm, cl_pf):
    """The exact and small-margin rates per second from the probe's -Re{Zx} and C_L, with Zx rebuilt from them
    and Cs put back in parallel."""
    lm = 1 / ((2 * math.pi * 16e6) ** 2 * 5e-15)
    omega = 2 * math.pi * 16e6 * math.sqrt(1 + 5e-15 / (3e-12 + 8e-12))
    zx = complex(-negres_ohm, -1 / (omega * cl_pf * 1e-12))
    with_cs = 1 / (1 / zx + 1j * omega * 3e-12)
    margin = negres_ohm / (50 * (1 + 3 / cl_pf) ** 2)
    return -(50 + with_cs.real) / (2 * lm), (margin - 1) * 50 / (2 * lm)


def test_the_hand_calculation_gives_the_rates_of_the_probe_line_at_tt():
    exact, small = hand_rates(1037.11, 7.52438)
    assert exact == pytest.approx(11492.5, rel=1e-4) and small == pytest.approx(12130.7, rel=1e-4)


@pytest.mark.parametrize("corner", CORNERS)
def test_the_deck_predicts_the_rates_of_a_hand_calculation(signoff_run, corner):
    log = signoff_run / "spec" / "xo_growth" / corner / "run.log"
    try:
        probe, _ = growth_fit.read_log(log)
    except growth_fit.FitError as error:
        pytest.fail(str(error))
    exact, small = hand_rates(probe["negres_ohm"], probe["cl_pf"])
    assert probe["exact_per_s"] == pytest.approx(exact, rel=1e-4)
    assert probe["small_margin_per_s"] == pytest.approx(small, rel=1e-4)


def figures(path):
    """The `name = number` lines of a post script's log."""
    try:
        text = path.read_text()
    except OSError as error:
        pytest.fail(f"{path}: cannot read it: {error}")
    found = {}
    for line in text.splitlines():
        whole = re.fullmatch(r"(\w+) = (\S+)", line)
        if not whole or not re.fullmatch(growth_fit.NUMBER, whole[2]):
            pytest.fail(f"{path}: cannot read {line!r}")
        found[whole[1]] = float(whole[2])
    return found


def growth_figures(run, corner):
    return figures(run / "spec" / "xo_growth" / corner / "post.log")


@pytest.mark.parametrize("corner", CORNERS)
def test_the_measured_rate_meets_the_exact_form_within_3_percent(signoff_run, corner):
    found = growth_figures(signoff_run, corner)
    assert abs(found["growth_per_ms"] / found["exact_per_ms"] - 1) <= 0.03, found


@functools.cache
def fine_run():
    """xo_growth at tt over 20 cycles at T/1000, simulated once in a pytest run."""
    out = ROOT / "build" / "growth_fine"
    done = subprocess.run(["signoff", "sim", "signoff/xo_trim.toml", "xo_growth", "--corner", "tt", "--at", "steps=1000",
                           "--at", "cycles=20", "-j", "1", "--out", out],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800)
    if done.returncode != 0:
        pytest.fail(f"signoff sim failed ({done.returncode}): {done.stdout[-800:]} {done.stderr[-800:]}")
    folders = sorted((out / "spec" / "xo_growth").glob("tt*"))
    if len(folders) != 1:
        pytest.fail(f"signoff sim left {len(folders)} runs of xo_growth in {out}")
    return folders[0]


def test_the_fine_run_takes_its_step_and_length_from_the_command_line(signoff_run):
    folder = fine_run()
    lines = [line for line in (folder / "run.log").read_text().splitlines() if line.startswith("run ")]
    assert len(lines) == 1 and lines[0] == "run cycles 20 steps 1000"
    assert figures(folder / "post.log")["cycles"] == 20


def test_the_rate_at_t_over_100_meets_t_over_1000_within_2_percent(signoff_run):
    fine = figures(fine_run() / "post.log")["growth20_per_ms"]
    coarse = growth_figures(signoff_run, "tt")["growth20_per_ms"]
    assert abs(coarse / fine - 1) <= 0.02, (coarse, fine)


def test_the_probe_of_the_deck_meets_xo_ac_at_ss_hot(signoff_run):
    deck = growth_figures(signoff_run, "ss_hot")["negres_ohm"]
    try:
        codes = probe_guard.read_log(signoff_run / "spec" / "xo_ac" / "ss_hot_vdd_3.0" / "run.log")
    except probe_guard.GuardError as error:
        pytest.fail(str(error))
    probe = float(codes[15]["figures"]["negres_ohm"])
    assert abs(deck / probe - 1) <= 0.001, (deck, probe)
