#!/usr/bin/env python3
import argparse
import cmath
import math
import re
import sys
import tomllib
from pathlib import Path

LIMIT = 0.15
CODES = (0, 15)
# signoff runs xo_ac at 3.0 and 3.6 V and xo_trim at the corner's own supply, which is 3.0 V at ss_hot
CORNER = "ss_hot"
SUPPLY = "3.0"
FIGURES = {"xo_ac": ("negres_ohm", "cl_pf"), "xo_trim": ("c1_pf", "c2_pf", "cross_pf"), "xo_gm": ("gm_ms",)}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POINT = re.compile(r"circuit: \* run at (\w+), ({0}) v, ({0}) c((?:, res \w+, cap \w+)?)".format(NUMBER))


class Eq10Error(Exception):
    pass


def spec_values(path):
    """The crystal and the bank of spec.toml, in SI units."""
    try:
        spec = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise Eq10Error(f"{path}: cannot read it: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise Eq10Error(f"{path}: not valid TOML: {error}") from error
    found = {}
    for table, key, scale in (("crystal", "cs_pf", 1e-12), ("crystal", "cm_ff", 1e-15), ("crystal", "fs_mhz", 1e6),
                              ("bank", "c_min_pf", 1e-12), ("bank", "c_max_pf", 1e-12), ("bank", "bits", 1)):
        value = spec.get(table, {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise Eq10Error(f"{path}: {table}.{key} is missing or not a positive number")
        found[key] = value * scale
    return found


def probe_frequency(spec, code):
    """f_L by eq. 3 with the code's nominal bank on each node, as the benches take it."""
    bank = spec["c_min_pf"] + code * (spec["c_max_pf"] - spec["c_min_pf"]) / (2 ** int(spec["bits"]) - 1)
    return spec["fs_mhz"] * math.sqrt(1 + spec["cm_ff"] / (spec["cs_pf"] + bank / 2))


def read_log(path, names):
    """The figures of a bench's run.log by code, from its `name = value` lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Eq10Error(f"{path}: cannot read it: {error}") from error
    known = ("code",) + tuple(names)
    table = {}
    current = None
    for number, line in enumerate(text.splitlines(), 1):
        start = re.match(r"\s*(\w+)\s*=", line)
        if not start or start[1] not in known:
            continue
        whole = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if not whole or not math.isfinite(float(whole[2])):
            raise Eq10Error(f"{path}:{number}: cannot read {line.strip()!r}")
        name, value = whole[1], float(whole[2])
        if name == "code":
            if value != int(value) or int(value) in table:
                raise Eq10Error(f"{path}:{number}: code {whole[2]} is not a new whole code")
            current = table[int(value)] = {}
        elif current is None:
            raise Eq10Error(f"{path}:{number}: {name} comes before any code")
        elif name in current:
            raise Eq10Error(f"{path}:{number}: {name} twice for one code")
        else:
            current[name] = value
    for code, figures in table.items():
        missing = [name for name in names if name not in figures]
        if missing:
            raise Eq10Error(f"{path}: code {code} has no {', '.join(missing)}")
    return table


def logs(signoff_run, design_run, corner=CORNER, supply=SUPPLY):
    """Where the figures lie: xo_ac's in its post script's log and xo_trim's in the signoff run, and
    xo_gm's in a signoff sim folder of the design benches at the same corner."""
    spec, design = Path(signoff_run) / "spec", Path(design_run) / "spec"
    return {"xo_ac": spec / "xo_ac" / f"{corner}_vdd_{supply}" / "post.log",
            "xo_trim": spec / "xo_trim" / corner / "run.log",
            "xo_gm": design / "xo_gm" / f"{corner}_vdd_{supply}" / "run.log"}


def run_point(path):
    """The process, supply, temperature and passives of the deck whose run.log lies beside path, from
    the title that signoff gives it."""
    deck_log = Path(path).with_name("run.log")
    try:
        text = deck_log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Eq10Error(f"{deck_log}: cannot read it: {error}") from error
    points = {(found[1], float(found[2]), float(found[3]), found[4])
              for found in (POINT.fullmatch(line.strip()) for line in text.lower().splitlines()) if found}
    if len(points) != 1:
        raise Eq10Error(f"{deck_log}: names {len(points)} corners and supplies in its circuit lines, not one")
    return points.pop()


def same_point(paths):
    """The one corner and supply of all the logs, so that like is compared with like."""
    points = {bench: run_point(path) for bench, path in paths.items()}
    if len(set(points.values())) != 1:
        named = "; ".join(f"{bench} at {process} {supply:g} V {temp:g} C{passives}"
                          for bench, (process, supply, temp, passives) in points.items())
        raise Eq10Error(f"the logs were not run at one corner and supply: {named}")
    return next(iter(points.values()))


def eq10(gm, omega, c_l, c0):
    """-Re{Zx} by eq. 10, with C_L the series load and C0 across the crystal."""
    return gm * 4 * c_l**2 / ((4 * c0 * c_l + 4 * c_l**2) ** 2 * omega**2 + (gm * c0) ** 2)


def probed_zx(negres_ohm, cl_pf, omega):
    return complex(-negres_ohm, -1 / (omega * cl_pf * 1e-12))


def with_shunt(zx, c_shunt, omega):
    """Zx in parallel with a capacitance."""
    return zx / (1 + 1j * omega * c_shunt * zx)


def compare(code, ac, trim, gm, spec, shunt=True):
    """The probe's -Re{Zx}, with Cs put back unless shunt is false, against eq. 10 at one code."""
    omega = 2 * math.pi * probe_frequency(spec, code)
    zx = probed_zx(ac["negres_ohm"], ac["cl_pf"], omega)
    if shunt:
        zx = with_shunt(zx, spec["cs_pf"], omega)
    c1, c2, cross = trim["c1_pf"] * 1e-12, trim["c2_pf"] * 1e-12, trim["cross_pf"] * 1e-12
    if not (c1 > 0 and c2 > 0 and cross >= 0 and gm["gm_ms"] > 0):
        raise Eq10Error(f"code {code}: C1 {c1:.4g}, C2 {c2:.4g}, Cx {cross:.4g} F or Gm {gm['gm_ms']:.4g} mS out of range")
    c_l = c1 * c2 / (c1 + c2)
    expected = eq10(gm["gm_ms"] * 1e-3, omega, c_l, spec["cs_pf"] + cross)
    probe = -zx.real
    return {"code": code, "probe_ohm": probe, "eq10_ohm": expected, "difference": probe / expected - 1,
            "gm_ms": gm["gm_ms"], "c_l_pf": c_l * 1e12, "c0_pf": (spec["cs_pf"] + cross) * 1e12,
            "raw_ohm": ac["negres_ohm"]}


def worst(rows):
    """The row whose probe lies furthest from eq. 10, either way."""
    if not rows:
        raise Eq10Error("no code to compare")
    return max(rows, key=lambda row: abs(row["difference"]))


def compare_logs(paths, spec, codes=CODES, shunt=True):
    """Every code compared, from the logs of xo_ac, xo_trim and xo_gm by bench."""
    same_point(paths)
    tables = {}
    for bench, names in FIGURES.items():
        tables[bench] = read_log(paths[bench], names)
        missing = [code for code in codes if code not in tables[bench]]
        if missing:
            raise Eq10Error(f"{paths[bench]}: no code {', '.join(map(str, missing))}")
    return [compare(code, tables["xo_ac"][code], tables["xo_trim"][code], tables["xo_gm"][code], spec, shunt) for code in codes]


def verdict(rows, limit=LIMIT):
    """Fails when the worst code differs from eq. 10 by more than the limit."""
    row = worst(rows)
    if abs(row["difference"]) > limit:
        raise Eq10Error(f"code {row['code']}: the probe gives {row['probe_ohm']:.1f} ohm against {row['eq10_ohm']:.1f} ohm "
                        f"from eq. 10, {100 * row['difference']:+.1f} %, beyond {100 * limit:.0f} %")
    return row


def main(argv):
    parser = argparse.ArgumentParser(description="-Re{Zx} of the probe, with Cs put back, against eq. 10")
    parser.add_argument("signoff_run", help="the folder of the signoff run, build/signoff/xo_trim")
    parser.add_argument("design_run", help="the --out folder of signoff sim with xo_gm at the same corner")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--supply", default=SUPPLY, help="in V, as signoff names the run's folder")
    parser.add_argument("--spec", default="spec.toml")
    args = parser.parse_args(argv)
    try:
        rows = compare_logs(logs(args.signoff_run, args.design_run, args.corner, args.supply), spec_values(args.spec))
        print("code  raw probe (ohm)  probe with Cs (ohm)  eq. 10 (ohm)  Gm (mS)  C_L (pF)  C0 (pF)  difference")
        for row in rows:
            print(f"{row['code']:4d}  {row['raw_ohm']:15.1f}  {row['probe_ohm']:19.1f}  {row['eq10_ohm']:12.1f}  "
                  f"{row['gm_ms']:7.3f}  {row['c_l_pf']:8.3f}  {row['c0_pf']:7.3f}  {100 * row['difference']:+9.1f} %")
        row = verdict(rows)
    except Eq10Error as error:
        print(f"eq10.py: FAIL {error}", file=sys.stderr)
        return 1
    print(f"eq10.py: pass, worst at code {row['code']}, {100 * row['difference']:+.1f} % within {100 * LIMIT:.0f} %")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
