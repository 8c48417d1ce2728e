import importlib.util
import math
import shutil
import subprocess

import pytest

from benchrun import ROOT

CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("eq10", ROOT / "measure" / "eq10.py")
eq10 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(eq10)

SPEC = eq10.spec_values(ROOT / "spec.toml")
# the case logs come from tt at 3.3 V, where xo_ac then printed its own figures
CASE_POINT = {"corner": "tt", "supply": "3.3"}


def test_the_probe_with_cs_meets_eq10_at_codes_0_and_15(signoff_run, design_run):
    rows = eq10.compare_logs(eq10.logs(signoff_run, design_run), SPEC)
    assert [row["code"] for row in rows] == [0, 15]
    for row in rows:
        assert abs(row["difference"]) <= eq10.LIMIT, row
    eq10.verdict(rows)


def test_the_raw_probe_fails_eq10(signoff_run, design_run):
    rows = eq10.compare_logs(eq10.logs(signoff_run, design_run), SPEC, shunt=False)
    with pytest.raises(eq10.Eq10Error, match="beyond 15 %"):
        eq10.verdict(rows)


def synthetic_folder(tmp_path, replace=None):
    """The three case logs where the signoff run and signoff sim leave them, one of them altered.
    xo_ac's case serves as the deck's log and as the log of its post script."""
    paths = eq10.logs(tmp_path / "signoff", tmp_path / "design", **CASE_POINT)
    for bench, path in paths.items():
        text = (CASES / f"eq10_{bench}.txt").read_text()
        if replace and replace[0] == bench:
            text = text.replace(replace[1], replace[2])
        path.parent.mkdir(parents=True)
        path.write_text(text)
        path.with_name("run.log").write_text(text)
    return paths


@pytest.mark.parametrize("code, probe, expected", [(0, 771.1, 886.5), (15, 504.9, 548.3)])
def test_the_case_logs_pass(tmp_path, code, probe, expected):
    rows = {row["code"]: row for row in eq10.compare_logs(synthetic_folder(tmp_path), SPEC)}
    assert rows[code]["probe_ohm"] == pytest.approx(probe, abs=0.1)
    assert rows[code]["eq10_ohm"] == pytest.approx(expected, abs=0.1)
    assert eq10.verdict(rows.values())["code"] == 0


def test_the_raw_case_logs_fail(tmp_path):
    rows = eq10.compare_logs(synthetic_folder(tmp_path), SPEC, shunt=False)
    with pytest.raises(eq10.Eq10Error, match=r"code 0: the probe gives 3392.8 ohm against 886.5 ohm"):
        eq10.verdict(rows)


def test_the_hand_check_at_code_15():
    omega = 2 * math.pi * eq10.probe_frequency(SPEC, 15)
    raw = eq10.probed_zx(1035.0, 7.52, omega)
    assert -eq10.with_shunt(raw, 3e-12, omega).real == pytest.approx(504, rel=0.01)


@pytest.mark.parametrize(
    "replace, words",
    [
        (("xo_gm", "code = 15", "code = 14"), "no code 15"),
        (("xo_gm", "gm_ms = 2.954\n", "gm_ms = 2.9.54\n"), r"cannot read 'gm_ms = 2.9.54'"),
        (("xo_ac", "negres_ohm = 3392.81", "negres_ohm = nan"), r"cannot read 'negres_ohm = nan'"),
        (("xo_trim", "cross_pf = 0.074959", "cross = 0.074959"), "code 15 has no cross_pf"),
        (("xo_ac", "code = 0\n", "code = 0\ncode = 0\n"), "code 0 is not a new whole code"),
    ],
)
def test_a_garbled_or_short_log_fails(tmp_path, replace, words):
    with pytest.raises(eq10.Eq10Error, match=words):
        eq10.compare_logs(synthetic_folder(tmp_path, replace), SPEC)


@pytest.mark.parametrize("bench, point, words", [
    ("xo_trim", "tt, 3.6 v, 27 c", "xo_trim at tt 3.6 V 27 C"),
    ("xo_gm", "ss, 3.3 v, 125 c, res wcs, cap wcs", "xo_gm at ss 3.3 V 125 C, res wcs, cap wcs"),
    ("xo_gm", "tt, 3.3 v, 27 c, res wcs, cap wcs", "xo_gm at tt 3.3 V 27 C, res wcs, cap wcs"),
    ("xo_ac", "tt, 3.3 v, -40 c", "xo_ac at tt 3.3 V -40 C"),
])
def test_logs_of_another_corner_or_supply_fail(tmp_path, bench, point, words):
    paths = synthetic_folder(tmp_path, (bench, "tt, 3.3 v, 27 c", point))
    with pytest.raises(eq10.Eq10Error, match=f"not run at one corner and supply: .*{words}"):
        eq10.compare_logs(paths, SPEC)


def test_a_log_without_its_point_fails(tmp_path):
    paths = synthetic_folder(tmp_path, ("xo_gm", "Circuit: * run at tt, 3.3 v, 27 c", "Circuit: * xo_gm"))
    with pytest.raises(eq10.Eq10Error, match="names 0 corners and supplies"):
        eq10.compare_logs(paths, SPEC)


def test_a_missing_log_fails(tmp_path):
    paths = synthetic_folder(tmp_path)
    paths["xo_trim"].unlink()
    with pytest.raises(eq10.Eq10Error, match="xo_trim/tt/run.log: cannot read it"):
        eq10.compare_logs(paths, SPEC)


def test_a_missing_post_log_fails(tmp_path):
    paths = synthetic_folder(tmp_path)
    paths["xo_ac"].unlink()
    with pytest.raises(eq10.Eq10Error, match="xo_ac/tt_vdd_3.3/post.log: cannot read it"):
        eq10.compare_logs(paths, SPEC)


def test_a_missing_log_fails_from_the_command_line(tmp_path):
    run = subprocess.run(["python3", ROOT / "measure" / "eq10.py", tmp_path / "signoff", tmp_path / "design",
                          "--spec", ROOT / "spec.toml"], capture_output=True, text=True)
    assert run.returncode == 1 and "FAIL" in run.stderr and "cannot read it" in run.stderr


def gm_for(target_ohm, omega, c_l, c0):
    """The smaller Gm at which eq. 10 gives target_ohm, from its quadratic in Gm."""
    a = 4 * c_l**2
    b = (4 * c0 * c_l + 4 * c_l**2) ** 2 * omega**2
    return (a - math.sqrt(a * a - 4 * target_ohm**2 * c0**2 * b)) / (2 * target_ohm * c0**2)


@pytest.mark.parametrize("ratio, passes", [(1.1499, True), (1.1501, False), (0.8501, True), (0.8499, False)])
def test_the_limit_is_15_percent_either_way(ratio, passes):
    ac = {"negres_ohm": 1035.0, "cl_pf": 7.52}
    trim = {"c1_pf": 17.0, "c2_pf": 17.4, "cross_pf": 0.07}
    omega = 2 * math.pi * eq10.probe_frequency(SPEC, 15)
    probe = -eq10.with_shunt(eq10.probed_zx(1035.0, 7.52, omega), SPEC["cs_pf"], omega).real
    c_l = 17.0 * 17.4 / 34.4 * 1e-12
    gm = gm_for(probe / ratio, omega, c_l, SPEC["cs_pf"] + 0.07e-12)
    row = eq10.compare(15, ac, trim, {"gm_ms": gm * 1e3}, SPEC)
    assert row["difference"] == pytest.approx(ratio - 1, abs=1e-9)
    if passes:
        eq10.verdict([row])
    else:
        with pytest.raises(eq10.Eq10Error, match="code 15"):
            eq10.verdict([row])


def row(code, difference):
    return {"code": code, "probe_ohm": 100 * (1 + difference), "eq10_ohm": 100.0, "difference": difference}


@pytest.mark.parametrize("first, second", [(row(0, 0.05), row(15, -0.12)), (row(15, -0.12), row(0, 0.05))])
def test_the_worst_code_is_found_in_either_order(first, second):
    assert eq10.verdict([first, second])["code"] == 15


@pytest.mark.parametrize("first, second", [(row(0, 0.20), row(15, 0.01)), (row(15, 0.01), row(0, 0.20))])
def test_one_code_past_the_limit_fails_in_either_order(first, second):
    with pytest.raises(eq10.Eq10Error, match=r"code 0: .* \+20.0 %"):
        eq10.verdict([first, second])


def test_a_spec_without_cs_fails(tmp_path):
    path = tmp_path / "spec.toml"
    shutil.copy(CASES / "spec_missing_cs.toml", path)
    with pytest.raises(eq10.Eq10Error, match="crystal.cs_pf is missing"):
        eq10.spec_values(path)
