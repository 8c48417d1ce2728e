import json
import math
import sys

import pytest

from test_cli import ACHXO, CASES, ROOT, achxo

sys.path.insert(0, str(ROOT / "checks"))
import sizing  # noqa: E402

SPEC = ROOT / "spec.toml"


@pytest.fixture(scope="module")
def checked():
    return sizing.check(str(ACHXO), str(SPEC))


@pytest.fixture(scope="module")
def plan_checked():
    """The check on the bank of 8.0 to 16.0 pF, for which the plan gives its hand figures."""
    return sizing.check(str(ACHXO), str(ROOT / "tests" / "cases" / "spec_bank_8_16.toml"))


def hand(report, code):
    return next(row for row in report["codes"] if row["code"] == code)


def test_the_rust_figures_match_the_scipy_solve(checked):
    report, solved, misses = checked
    assert misses == []
    assert [row["code"] for row in report["codes"]] == [0, 15]
    assert report["worst_code"] == 15


@pytest.mark.parametrize(
    "code, gm_crit_ms, r_eq_ohm, ppm",
    [(0, 0.099, 153.0, 357.0), (15, 0.245, 94.5, 227.0)],
)
def test_the_plan_hand_figures_come_out_within_one_percent(plan_checked, code, gm_crit_ms, r_eq_ohm, ppm):
    report, solved, _ = plan_checked
    row = hand(report, code)
    own = solved[report["codes"].index(row)]
    assert own["gm_crit_s"] * 1e3 == pytest.approx(gm_crit_ms, rel=0.01)
    assert row["gm_crit_s"] * 1e3 == pytest.approx(gm_crit_ms, rel=0.01)
    assert row["r_eq_ohm"] == pytest.approx(r_eq_ohm, rel=0.01)
    assert (row["f_l_hz"] / report["fs_hz"] - 1) * 1e6 == pytest.approx(ppm, rel=0.01)


def altered(checked, change):
    report, solved, _ = checked
    copy = json.loads(json.dumps(report))
    change(copy)
    return sizing.compare(copy, solved)


def test_the_printed_eq_16_fails(checked):
    def printed(report):
        for row in report["codes"]:
            c_l = row["c1_f"] * row["c2_f"] / (row["c1_f"] + row["c2_f"])
            row["gm_opt_s"] = 4 * 2 * math.pi * row["f_l_hz"] * c_l * (1 + c_l / row["c0_f"]) ** 2

    assert any(line.startswith("gm_opt_s at code 0 differs") for line in altered(checked, printed))


def test_swapped_roots_fail(checked):
    def swap(report):
        for row in report["codes"]:
            row["gm_crit_s"], row["gm_max_s"] = row["gm_max_s"], row["gm_crit_s"]

    assert len(altered(checked, swap)) >= 4


def test_a_factor_of_two_fails(checked):
    def double(report):
        report["codes"][1]["gm_crit_s"] *= 2

    misses = altered(checked, double)
    assert len(misses) == 1 and misses[0].startswith("gm_crit_s at code 15 differs")


@pytest.mark.parametrize("factor, misses", [(1 + 1.01e-6, 1), (1 - 1.01e-6, 1), (1 + 0.99e-6, 0), (1 - 0.99e-6, 0)])
def test_a_figure_just_past_the_tolerance_fails(checked, factor, misses):
    def nudge(report):
        report["codes"][0]["gm_crit_s"] *= factor

    assert len(altered(checked, nudge)) == misses


def test_the_worst_code_is_found_in_either_order(checked):
    report, solved, _ = checked
    reversed_report = dict(report, codes=report["codes"][::-1])
    assert sizing.compare(reversed_report, solved[::-1]) == []
    wrong = dict(report, worst_code=0)
    assert sizing.compare(wrong, solved) == ["achxo names code 0 as needing the most Gm, the scipy solve code 15"]


def test_a_discriminant_just_below_zero_fails_and_just_above_gives_two_roots():
    omega, c_l, c0 = 2 * math.pi * 16e6, 8e-12, 3e-12
    edge = (c_l / c0) ** 2 / (2 * omega * c_l * (1 + c_l / c0))
    with pytest.raises(sizing.SizingError, match="no Gm sustains oscillation"):
        sizing.solve(edge * (1 + 1e-6), omega, c_l, c0)
    roots = sizing.solve(edge * (1 - 1e-6), omega, c_l, c0)
    assert roots["gm_crit_s"] < roots["gm_opt_s"] < roots["gm_max_s"]


@pytest.mark.parametrize(
    "text, words",
    [
        ("", "printed no JSON"),
        ("{\"codes\": [", "printed no JSON"),
        ("{\"worst_code\": 15, \"codes\": []}", "printed no codes"),
        ("{\"worst_code\": 15, \"codes\": [{\"code\": 0, \"c1_f\": 8e-12}]}", "gave no c2_f"),
        ("{\"codes\": [{\"code\": 0, \"c1_f\": 8e-12, \"c2_f\": 8e-12, \"c0_f\": 3e-12, \"f_l_hz\": 1.6e7, \"gm_crit_s\": 1e-4, \"gm_max_s\": 0.1, \"gm_opt_s\": 4e-3}]}", "gave no worst_code"),
    ],
)
def test_a_missing_or_garbled_report_fails(text, words):
    with pytest.raises(sizing.SizingError, match=words):
        sizing.read_report(text)


def test_a_missing_or_garbled_spec_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read it"):
        sizing.crystal(tmp_path / "absent.toml")
    with pytest.raises(sizing.SizingError, match="crystal.cs_pf is missing"):
        sizing.crystal(CASES / "spec_missing_cs.toml")
    with pytest.raises(sizing.SizingError, match="crystal.rm_ohm is missing or not a positive number"):
        sizing.crystal(CASES / "spec_garbled_rm.toml")
    (tmp_path / "broken.toml").write_text("[crystal\nrm_ohm = 50.0\n")
    with pytest.raises(sizing.SizingError, match="not valid TOML"):
        sizing.crystal(tmp_path / "broken.toml")


def test_the_command_fails_on_a_missing_binary_and_prints_why(tmp_path, capsys):
    assert sizing.main([str(tmp_path / "achxo"), str(SPEC)]) == 1
    assert capsys.readouterr().out.startswith("sizing fail: cannot run")
    assert sizing.main([str(ACHXO)]) == 2


def test_the_cli_prints_the_table_and_json():
    run = achxo("sizing")
    assert run.returncode == 0, run.stderr
    assert "largest Gm_crit: code 15" in run.stdout
    assert run.stdout.splitlines()[1].startswith("code  C1 (pF)  C2 (pF)  C_L (pF)  C0 (pF)  Gm_crit (mS)")
    run = achxo("sizing", "--json", "--node-pf", "0.5", "--cross-pf", "0.2")
    report = sizing.read_report(run.stdout)
    assert report["codes"][0]["c1_f"] == pytest.approx(7.433333e-12) and report["codes"][1]["c0_f"] == pytest.approx(3.2e-12)


@pytest.mark.parametrize(
    "args, words",
    [
        (["--spec", CASES / "spec_garbled_rm.toml"], "crystal.rm_ohm must be a number"),
        (["--spec", "absent.toml"], "absent.toml: cannot read it"),
        (["--cross-pf", "0.2p"], "--cross-pf needs a capacitance in pF of zero or above, not 0.2p"),
        (["--node-pf", "-1"], "--node-pf needs a capacitance in pF of zero or above, not -1"),
        (["--node-pf"], "--node-pf needs a value"),
        (["--out", "build"], "unknown option --out"),
    ],
)
def test_a_bad_sizing_input_fails_and_is_named(args, words):
    run = achxo("sizing", *args)
    assert run.returncode != 0
    assert words in run.stderr


def test_figures_taken_at_fs_fail(checked):
    def at_fs(report):
        for row in report["codes"]:
            row["gm_crit_s"] *= (report["fs_hz"] / row["f_l_hz"]) ** 2
            row["f_l_hz"] = report["fs_hz"]

    assert len(altered(checked, at_fs)) == 4
