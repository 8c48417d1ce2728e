#!/usr/bin/env python3
# writes the GDS rule cases of checks/rules.py into tests/cases
from pathlib import Path

import klayout.db as db

CASES = Path(__file__).resolve().parent / "cases"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# the least width of each metal, drawn for the narrow neighbour
NARROW = {"Metal1": 0.16, "Metal2": 0.2, "Metal3": 0.2, "Metal4": 0.2, "Metal5": 0.2, "TopMetal2": 2.0}


def write(name, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in shapes:
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    save(layout, name)


def save(layout, name):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(str(CASES / f"{name}.gds"), options)


def lines(layer, width, space, run):
    # a wide line and a narrow neighbour that faces it over exactly the run
    length = run + 2
    right = width + space
    return [
        (layer, (0, 0, width, length)),
        (layer, (right, 1, right + NARROW[layer], 1 + run)),
    ]


def tie(left, bottom, right, top):
    middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
    return [
        ("Activ", (left, bottom, right, top)),
        ("pSD", (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)),
        ("Cont", (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)),
    ]


def spacing_cases():
    cases = {}
    for layer, rule in [("Metal1", "m1e"), ("Metal2", "m2e"), ("Metal3", "m3e"), ("Metal4", "m4e"), ("Metal5", "m5e")]:
        space = 0.22 if layer == "Metal1" else 0.24
        cases[f"rule_{rule}_inside"] = lines(layer, 0.4, space, 5)
        cases[f"rule_{rule}_past"] = lines(layer, 0.4, space - 0.005, 5)

    # width and run exactly at the limit do not make a line wide or a run long
    cases["rule_m1e_width_at"] = lines("Metal1", 0.3, 0.215, 5)
    cases["rule_m1e_width_past"] = lines("Metal1", 0.305, 0.215, 5)
    cases["rule_m1e_run_at"] = lines("Metal1", 0.4, 0.215, 1.0)
    cases["rule_m1e_run_past"] = lines("Metal1", 0.4, 0.215, 1.005)
    cases["rule_m2e_width_at"] = lines("Metal2", 0.39, 0.235, 5)
    cases["rule_m2e_width_past"] = lines("Metal2", 0.395, 0.235, 5)
    cases["rule_m5e_run_at"] = lines("Metal5", 0.4, 0.235, 1.0)
    cases["rule_m5e_run_past"] = lines("Metal5", 0.4, 0.235, 1.005)

    cases["rule_m1f_inside"] = lines("Metal1", 10.005, 0.6, 12)
    cases["rule_m1f_past"] = lines("Metal1", 10.005, 0.595, 12)
    cases["rule_m1f_width_at"] = lines("Metal1", 10.0, 0.595, 12)
    cases["rule_m1f_run_at"] = lines("Metal1", 10.005, 0.595, 10.0)
    cases["rule_m1f_run_past"] = lines("Metal1", 10.005, 0.595, 10.005)
    # the neighbour faces the wide line over 1.2 um, the lower half 5 nm nearer than the limit
    cases["rule_m2e_jog_past"] = [
        ("Metal2", (0, 0, 0.4, 5)),
        ("Metal2", (0.635, 1, 0.835, 1.6)),
        ("Metal2", (0.64, 1.6, 0.835, 2.2)),
    ]
    cases["rule_m4f_inside"] = lines("Metal4", 10.005, 0.6, 12)
    cases["rule_m4f_past"] = lines("Metal4", 10.005, 0.595, 12)

    cases["rule_tm2br_inside"] = lines("TopMetal2", 5.005, 5.0, 50.005)
    cases["rule_tm2br_past"] = lines("TopMetal2", 5.005, 4.995, 50.005)
    cases["rule_tm2br_width_at"] = lines("TopMetal2", 5.0, 4.995, 50.005)
    cases["rule_tm2br_run_at"] = lines("TopMetal2", 5.005, 4.995, 50.0)
    cases["rule_tm2br_ind"] = lines("TopMetal2", 5.005, 4.995, 50.005) + [("IND", (-1, -1, 14, 54))]
    return cases


def latchup_cases():
    cases = {}

    # the far edge of the N+ Activ lies 20 um from the tie's edge at x = 1
    for name, far in [("inside", 21.0), ("past", 21.005)]:
        cases[f"rule_lub_{name}"] = tie(0, 0, 1, 30) + [("Activ", (5, 10, far, 20))]

    # the far corner lies on a 12, 16, 20 triangle from the tie's corner at the origin
    for name, far in [("inside", 16.0), ("past", 16.005)]:
        cases[f"rule_lub_diagonal_{name}"] = tie(-1, -1, 0, 0) + [("Activ", (11, 15, 12, far))]

    # p+ Activ without Cont is no tie
    contless = [shape for shape in tie(0, 0, 1, 30) if shape[0] != "Cont"]
    cases["rule_lub_contless"] = contless + [("Activ", (5, 10, 10, 20))]

    # Activ inside NWell is outside the rule
    cases["rule_lub_nwell"] = [("NWell", (-1, -1, 31, 11)), ("Activ", (0, 0, 30, 10))]
    return cases


def clean_case():
    # an n-channel device inside a tie ring, with wide Metal1 rails exactly at the wide-line space
    shapes = [("Activ", (3, 3, 7, 7)), ("GatPoly", (4.5, 2.5, 5.5, 7.5)), ("Cont", (0.17, 4.92, 0.33, 5.08))]
    for left, bottom, right, top in [(0, 0, 10, 0.5), (0, 9.5, 10, 10), (0, 0, 0.5, 10), (9.5, 0, 10, 10)]:
        shapes += [("Activ", (left, bottom, right, top)), ("pSD", (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]
    shapes += [("Metal1", (0, 0, 10, 0.5)), ("Metal1", (0, 0.72, 10, 1.22)), ("Metal2", (0, 0, 10, 0.5))]
    return {"rule_clean": shapes}


def broken_cases():
    (CASES / "rule_garbled.gds").write_bytes(b"this is not a GDS stream\n" * 8)

    write("rule_truncated", [("Metal1", (0, 0, 1, 1))])
    whole = (CASES / "rule_truncated.gds").read_bytes()
    (CASES / "rule_truncated.gds").write_bytes(whole[: len(whole) // 2])

    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    save(layout, "rule_two_tops")

    save(db.Layout(), "rule_no_top")


def main():
    CASES.mkdir(exist_ok=True)
    cases = {**spacing_cases(), **latchup_cases(), **clean_case()}
    for name, shapes in cases.items():
        write(name, shapes)
    broken_cases()
    print(f"wrote {len(cases) + 4} cases into {CASES}")


if __name__ == "__main__":
    main()
