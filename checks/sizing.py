#!/usr/bin/env python3
import json
import math
import subprocess
import sys
import tomllib

from scipy.optimize import brentq, minimize_scalar

USAGE = "usage: sizing.py ACHXO SPEC     solves eq. 11 with scipy and compares it with ACHXO sizing --json"

# relative, tight enough to catch the printed eq. 16 or the roots taken at fs instead of f_L
TOLERANCE = 1e-6
FIGURES = ("f_l_hz", "gm_crit_s", "gm_max_s", "gm_opt_s")
CODE_KEYS = ("code", "c1_f", "c2_f", "c0_f") + FIGURES


class SizingError(Exception):
    pass


def crystal(path):
    try:
        with open(path, "rb") as handle:
            spec = tomllib.load(handle)
    except OSError as error:
        raise SizingError(f"{path}: cannot read it: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML: {error}") from error
    found = {}
    for key, scale in (("rm_ohm", 1.0), ("cm_ff", 1e-15), ("cs_pf", 1e-12), ("fs_mhz", 1e6)):
        value = spec.get("crystal", {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise SizingError(f"{path}: crystal.{key} is missing or not a positive number")
        found[key] = value * scale
    return found


def load_frequency(xtal, c_l, c0):
    """Eq. 3, with C0 + C_L across the motional branch."""
    return xtal["fs_mhz"] * math.sqrt(1.0 + xtal["cm_ff"] / (c0 + c_l))


def re_zx(gm, omega, c_l, c0):
    """Eq. 10, with C_S read as C0 and C_L as the series load."""
    return -gm * 4 * c_l**2 / ((4 * c0 * c_l + 4 * c_l**2) ** 2 * omega**2 + (gm * c0) ** 2)


def solve(rm, omega, c_l, c0):
    """The two roots of eq. 11 and the Gm of the largest -Re{Zx}, found numerically."""
    peak = minimize_scalar(
        lambda log_gm: re_zx(math.exp(log_gm), omega, c_l, c0),
        bounds=(math.log(1e-9), math.log(1e3)),
        method="bounded",
        options={"xatol": 1e-10, "maxiter": 2000},
    )
    if not peak.success:
        raise SizingError(f"the search for the largest -Re{{Zx}} did not converge: {peak.message}")
    gm_opt = math.exp(peak.x)
    excess = lambda gm: -re_zx(gm, omega, c_l, c0) - rm
    if excess(gm_opt) <= 0:
        raise SizingError(f"no Gm sustains oscillation: -Re{{Zx}} peaks at {-re_zx(gm_opt, omega, c_l, c0):.4g} ohm, below Rm")
    low = brentq(excess, gm_opt * 1e-9, gm_opt, xtol=1e-30, rtol=1e-14, maxiter=500)
    high = brentq(excess, gm_opt, gm_opt * 1e9, xtol=1e-30, rtol=1e-14, maxiter=500)
    return {"gm_crit_s": low, "gm_max_s": high, "gm_opt_s": gm_opt}


def read_report(text):
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"achxo sizing --json printed no JSON: {error}") from error
    codes = report.get("codes") if isinstance(report, dict) else None
    if not isinstance(codes, list) or not codes:
        raise SizingError("achxo sizing --json printed no codes")
    for row in codes:
        missing = [key for key in CODE_KEYS if not isinstance(row.get(key), (int, float))]
        if missing:
            raise SizingError(f"achxo sizing --json gave no {', '.join(missing)} for a code")
    if not isinstance(report.get("worst_code"), int):
        raise SizingError("achxo sizing --json gave no worst_code")
    return report


def expected(xtal, row):
    c_l = row["c1_f"] * row["c2_f"] / (row["c1_f"] + row["c2_f"])
    f_l = load_frequency(xtal, c_l, row["c0_f"])
    found = solve(xtal["rm_ohm"], 2 * math.pi * f_l, c_l, row["c0_f"])
    found["f_l_hz"] = f_l
    return found


def compare(report, solved, tolerance=TOLERANCE):
    """Every figure that differs by more than `tolerance`, relative, as lines to print."""
    misses = []
    for row, own in zip(report["codes"], solved):
        for key in FIGURES:
            off = abs(row[key] - own[key]) / abs(own[key])
            if not off <= tolerance:
                misses.append(f"{key} at code {row['code']} differs from the scipy solve: achxo {row[key]:.9e}, scipy {own[key]:.9e}, {off:.2e} relative")
    worst = max(zip(report["codes"], solved), key=lambda pair: pair[1]["gm_crit_s"])[0]["code"]
    if report["worst_code"] != worst:
        misses.append(f"achxo names code {report['worst_code']} as needing the most Gm, the scipy solve code {worst}")
    return misses


def check(achxo, spec):
    xtal = crystal(spec)
    try:
        run = subprocess.run([achxo, "sizing", "--spec", spec, "--json"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SizingError(f"cannot run {achxo}: {error}") from error
    if run.returncode != 0:
        raise SizingError(f"achxo sizing failed: {run.stderr.strip()}")
    report = read_report(run.stdout)
    solved = [expected(xtal, row) for row in report["codes"]]
    return report, solved, compare(report, solved)


def main(args):
    if len(args) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        report, solved, misses = check(*args)
    except SizingError as error:
        print(f"sizing fail: {error}")
        return 1
    for row, own in zip(report["codes"], solved):
        print(f"code {row['code']}: Gm_crit {own['gm_crit_s'] * 1e3:.5f} mS, Gm_opt {own['gm_opt_s'] * 1e3:.4f} mS, Gm_max {own['gm_max_s'] * 1e3:.2f} mS by scipy")
    for line in misses:
        print(line)
    if misses:
        print(f"sizing fail: {len(misses)} disagreements with the scipy solve")
        return 1
    print(f"sizing pass: every figure within {TOLERANCE:g} of the scipy solve")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
