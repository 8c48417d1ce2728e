#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import eq10  # noqa: E402

LIMIT_PPM = 1.0
CODE = 15
FIGURES = {"xo_ac": ("negres_ohm", "cl_pf"), "xo_fl": ("fl_ppm",)}


class FlError(Exception):
    pass


def eq3_ppm(spec, c_total):
    """f_L by eq. 3 with c_total across the motional branch, in ppm above fs."""
    if not c_total > 0:
        raise FlError(f"the load across the crystal is {c_total:.4g} F, not a positive capacitance")
    return (math.sqrt(1 + spec["cm_ff"] / c_total) - 1) * 1e6


def probed_load(ac, spec, code=CODE, shunt=True):
    """The capacitance that the motional branch sees: Cs in parallel with the probed Zx, or their plain sum."""
    omega = 2 * math.pi * eq10.probe_frequency(spec, code)
    if not shunt:
        return spec["cs_pf"] + ac["cl_pf"] * 1e-12
    load = eq10.with_shunt(eq10.probed_zx(ac["negres_ohm"], ac["cl_pf"], omega), spec["cs_pf"], omega)
    return -1 / (omega * load.imag)


def compare(ac, fl, spec, code=CODE, shunt=True):
    c_total = probed_load(ac, spec, code, shunt)
    expected = eq3_ppm(spec, c_total)
    return {"code": code, "c_total_pf": c_total * 1e12, "eq3_ppm": expected, "crossing_ppm": fl["fl_ppm"],
            "difference_ppm": expected - fl["fl_ppm"]}


def logs(signoff_run, design_run, corner=eq10.CORNER, supply=eq10.SUPPLY):
    """xo_ac's figures in its post script's log in the signoff run, xo_fl's in a signoff sim folder at the
    same corner and supply."""
    return {"xo_ac": Path(signoff_run) / "spec" / "xo_ac" / f"{corner}_vdd_{supply}" / "post.log",
            "xo_fl": Path(design_run) / "spec" / "xo_fl" / f"{corner}_vdd_{supply}" / "run.log"}


def compare_logs(paths, spec, code=CODE, shunt=True):
    tables = {}
    try:
        eq10.same_point(paths)
        for bench, names in FIGURES.items():
            tables[bench] = eq10.read_log(paths[bench], names)
    except eq10.Eq10Error as error:
        raise FlError(str(error)) from error
    for bench, table in tables.items():
        if code not in table:
            raise FlError(f"{paths[bench]}: no code {code}")
    return compare(tables["xo_ac"][code], tables["xo_fl"][code], spec, code, shunt)


def verdict(row, limit=LIMIT_PPM):
    if not abs(row["difference_ppm"]) <= limit:
        raise FlError(f"code {row['code']}: eq. 3 gives {row['eq3_ppm']:.3f} ppm against {row['crossing_ppm']:.3f} ppm "
                      f"where the loop reactance crosses zero, {row['difference_ppm']:+.3f} ppm, beyond {limit:g} ppm")
    return row


def main(argv):
    parser = argparse.ArgumentParser(description="f_L by eq. 3 with the probed load against the crystal in place")
    parser.add_argument("signoff_run", help="the folder of the signoff run, build/signoff/xo_trim")
    parser.add_argument("design_run", help="the --out folder of signoff sim with xo_fl at the same corner")
    parser.add_argument("--corner", default=eq10.CORNER)
    parser.add_argument("--supply", default=eq10.SUPPLY, help="in V, as signoff names the run's folder")
    parser.add_argument("--spec", default="spec.toml")
    args = parser.parse_args(argv)
    try:
        spec = eq10.spec_values(args.spec)
        row = verdict(compare_logs(logs(args.signoff_run, args.design_run, args.corner, args.supply), spec))
    except (FlError, eq10.Eq10Error) as error:
        print(f"fl_check.py: FAIL {error}", file=sys.stderr)
        return 1
    print(f"code {row['code']}: load {row['c_total_pf']:.3f} pF, eq. 3 {row['eq3_ppm']:.3f} ppm, "
          f"crossing {row['crossing_ppm']:.3f} ppm")
    print(f"fl_check.py: pass, {row['difference_ppm']:+.3f} ppm within {LIMIT_PPM:g} ppm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
