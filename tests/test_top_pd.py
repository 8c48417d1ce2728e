import functools
import importlib.util
import re
import subprocess
import sys

import pytest

from benchrun import ROOT

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "measure" / "pd_hold.py"
spec = importlib.util.spec_from_file_location("pd_hold", SCRIPT)
pd_hold = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pd_hold)

LOG = (CASES / "top_pd_ff_hot.txt").read_text()
HOLD = "hold op windows 46.3777 46.3771 nA"
# the parts of xo_top on their own benches, at the corner where leakage is largest
CORNER = "ff_hot"
SUPPLY = 3.6
PARTS = {"det_trip": "idd_pd_na", "seq_strobe": "idd_en_low_na", "rom_pd": "idd_pd_na"}


def figures(tmp_path, text=LOG, count=1):
    log = tmp_path / "run.log"
    log.write_text(text)
    return pd_hold.check(pd_hold.read_log(log), count)


def run_script(tmp_path, text, *extra):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), "--holds", "1", "--log", str(log), *extra],
                          capture_output=True, text=True)


def test_the_case_log_gives_the_later_window(tmp_path):
    assert figures(tmp_path) == {"idd_na": 46.3771}


@pytest.mark.parametrize("first, second", [(46.3771, 52.0), (52.0, 46.3771)])
def test_the_larger_hold_is_taken_in_either_order(tmp_path, first, second):
    text = LOG.replace(HOLD, f"hold op windows {first} {first} nA\nhold run windows {second} {second} nA")
    assert figures(tmp_path, text, count=2) == {"idd_na": 52.0}


def test_a_current_just_past_the_limit_is_printed_whole(tmp_path):
    run = run_script(tmp_path, LOG.replace(HOLD, "hold op windows 1001 1001 nA"))
    assert run.returncode == 0, run.stderr
    assert run.stdout.splitlines() == ["idd_na = 1001"]
    run = run_script(tmp_path, LOG.replace(HOLD, "hold op windows 1000.0004 1000.0004 nA"))
    assert run.stdout.splitlines() == ["idd_na = 1000.0004"]


@pytest.mark.parametrize("second, settled", [(100.99, True), (101.01, False), (99.01, True), (98.99, False)])
def test_the_two_windows_must_agree_within_1_percent(tmp_path, second, settled):
    text = LOG.replace(HOLD, f"hold op windows 100 {second} nA")
    if settled:
        assert figures(tmp_path, text) == {"idd_na": second}
    else:
        with pytest.raises(pd_hold.HoldError, match="has not settled"):
            figures(tmp_path, text)


@pytest.mark.parametrize("text, message", [
    (LOG.replace(HOLD, "hold op windows 46.3777 nA"), "cannot read"),
    (LOG.replace(HOLD, "hold op windows 46.3777 nan nA"), "'nan' is not a number"),
    (LOG.replace(HOLD, "hold op windows 46.3777 4.6e1x nA"), "is not a number"),
    (LOG.replace(HOLD, HOLD + "\n" + HOLD), "given twice"),
    (LOG.replace(HOLD, "hold op windows -0.001 -0.001 nA"), "is positive"),
    (LOG.replace(HOLD, "hold op windows 0 0 nA"), "is positive"),
    (LOG.replace(HOLD + "\n", ""), "holds 0 holds"),
    ("", "holds 0 holds"),
])
def test_a_missing_or_garbled_hold_fails(tmp_path, text, message):
    with pytest.raises(pd_hold.HoldError, match=message):
        figures(tmp_path, text)


def test_the_script_fails_without_a_log_or_with_a_hold_too_many(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), "--holds", "1", "--log", str(tmp_path / "none.log")],
                         capture_output=True, text=True)
    assert run.returncode == 1 and "cannot read it" in run.stderr and not run.stdout
    run = run_script(tmp_path, LOG.replace(HOLD, HOLD + "\nhold run windows 1 1 nA"))
    assert run.returncode == 1 and "holds 2 holds" in run.stderr and not run.stdout


def test_the_deck_prints_the_line_that_the_script_reads():
    deck = (ROOT / "benches" / "top_pd.sp").read_text()
    echo = re.search(r'^echo "(hold \S+ windows) \$&first \$&second nA"$', deck, re.M)
    assert echo and pd_hold.HOLD.fullmatch(f"{echo[1]} 1.5 1.5 nA")
    assert re.search(r"^xtop vdd 0 0 ", deck, re.M), "en must be low"
    config = (ROOT / "signoff" / "xo_trim.toml").read_text()
    bench = re.search(r'\[\[bench\]\]\nname = "top_pd"\n(?:\w+ = .*\n)*', config)
    assert bench and 'post = "python3 measure/pd_hold.py --holds 1"' in bench[0]


def logged(path, name):
    """Every value that a log prints as 'name = value', on a line of its own or after ngspice's progress."""
    try:
        text = path.read_text().replace("\r", "\n")
    except OSError as error:
        pytest.fail(f"{path}: cannot read it: {error}")
    values = [float(found) for found in re.findall(rf"^{name} = (\S+)$", text, re.M)]
    if not values:
        pytest.fail(f"{path} gives no {name}")
    return values


@functools.cache
def simulated_parts():
    out = ROOT / "build" / "compare_pd"
    done = subprocess.run(["signoff", "sim", "signoff/xo_trim.toml", *PARTS, "--corner", CORNER, "--at", f"vdd={SUPPLY}",
                           "-j", "2", "--out", out], cwd=ROOT, capture_output=True, text=True, timeout=1200)
    if done.returncode != 0:
        pytest.fail(f"signoff sim failed ({done.returncode}): {done.stdout[-800:]} {done.stderr[-800:]}")
    return out


def test_the_block_draws_what_its_parts_draw_on_their_own_benches(signoff_run):
    folder = f"{CORNER}_vdd_{SUPPLY}"
    block = logged(signoff_run / "spec" / "top_pd" / folder / "post.log", "idd_na")[0]
    core = max(logged(signoff_run / "spec" / "xo_pd" / folder / "run.log", "idd_na"))
    parts = simulated_parts()
    others = [logged(parts / "spec" / bench / folder / "run.log", name)[0] for bench, name in PARTS.items()]
    total = core + sum(others)
    assert 0.8 < block / total < 1.25, f"xo_top draws {block:g} nA, its parts {total:g} nA ({core:g} + {others})"
