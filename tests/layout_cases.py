#!/usr/bin/env python3
# Writes the layout check's cases into tests/cases/layout/, or into the folder given.
# Every .groups file is written here beside its GDS, so that a case's coordinates are given once.
# The .groups files are committed so the cases can be read without running this; the GDS are not.

import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)
THICKGATEOX = (44, 0)

# drawn as src/primitives/guard.rs and mos.rs draw them, in nm
BAND = 360
CONT_SIZE = 160
CONT_PITCH = 360
CONT_MARGIN = 100
PSD_OVER_TIE = 30
NWELL_OVER_TIE = 620
CLEARANCE = 1000
END_DIFF = 340

GENERATED = "# written by tests/layout_cases.py"
HEADER = "# {cell}: mos group model x0 y0 x1 y1, caps group cols rows pitch_x pitch_y unit_w unit_h x0 y0 x1 y1 (um)"


def snap_down(value):
    return value - value % 5


def box(x0, y0, x1, y1):
    return db.Box(x0, y0, x1, y1)


def um(box):
    return f"{box.left / 1000:.3f} {box.bottom / 1000:.3f} {box.right / 1000:.3f} {box.top / 1000:.3f}"


class Case:
    def __init__(self, name):
        self.name = name
        self.layers = {}

    def add(self, layer, shape):
        self.layers.setdefault(layer, db.Region()).insert(shape)

    def cut(self, shape, layers):
        for layer in layers:
            self.layers[layer] = self.layers.get(layer, db.Region()) - db.Region(shape)

    def write(self, folder):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(self.name)
        for (number, datatype), region in sorted(self.layers.items()):
            top.shapes(layout.layer(number, datatype)).insert(region)
        layout.write(str(folder / f"{self.name}.gds"))


def write_groups(folder, name, cell, lines):
    (folder / f"{name}.groups").write_text("\n".join([HEADER.format(cell=cell), GENERATED, *lines]) + "\n")


def contacts(case, band, gap=None):
    """Contacts along a band, centred, at the pitch of the guard ring; none over `gap`, an x span whose
    ends are the edges of the contacts beside it."""
    horizontal = band.width() >= band.height()
    start, end = (band.left, band.right) if horizontal else (band.bottom, band.top)
    number = (end - start - 2 * CONT_MARGIN - CONT_SIZE) // CONT_PITCH + 1
    used = CONT_SIZE + (number - 1) * CONT_PITCH
    first = start + snap_down((end - start - used) // 2)
    places = [first + k * CONT_PITCH for k in range(number)]
    if gap is not None:
        left, right = gap[0] - CONT_SIZE, gap[1]
        places = [a for a in places if a + CONT_PITCH <= left or a >= right + CONT_PITCH]
        places += [left, right]
    for a in places:
        if horizontal:
            case.add(CONT, box(a, band.bottom + CONT_MARGIN, a + CONT_SIZE, band.bottom + CONT_MARGIN + CONT_SIZE))
        else:
            case.add(CONT, box(band.left + CONT_MARGIN, a, band.left + CONT_MARGIN + CONT_SIZE, a + CONT_SIZE))


def ring(case, kind, inner, bars=(), well="whole", contact_gap=None):
    """A guard ring of Activ, Metal1 and contacts around `inner`, with a tie bar at each y of `bars`.
    A substrate ring has pSD over its bands; an n-well ring has NWell over the whole ring, or with
    well="band" only over its bands. `contact_gap` leaves an x span of the lower band without contacts."""
    outer = inner.enlarged(BAND, BAND)
    bands = [
        box(outer.left, outer.bottom, outer.right, inner.bottom),
        box(outer.left, inner.top, outer.right, outer.top),
        box(outer.left, inner.bottom, inner.left, inner.top),
        box(inner.right, inner.bottom, outer.right, inner.top),
    ]
    bands += [box(inner.left, y, inner.right, y + BAND) for y in bars]
    for k, band in enumerate(bands):
        case.add(ACTIV, band)
        case.add(METAL1, band)
        along = band if k < 2 or k >= 4 else band.enlarged(0, -200)
        contacts(case, along, contact_gap if k == 0 else None)
        if kind == "substrate":
            case.add(PSD, band.enlarged(PSD_OVER_TIE, PSD_OVER_TIE))
    if kind == "nwell" and well == "whole":
        case.add(NWELL, outer.enlarged(NWELL_OVER_TIE, NWELL_OVER_TIE))
    if kind == "nwell" and well == "band":
        annulus = db.Region(outer.enlarged(NWELL_OVER_TIE, NWELL_OVER_TIE)) - db.Region(inner.enlarged(-NWELL_OVER_TIE, -NWELL_OVER_TIE))
        for polygon in annulus.each():
            case.add(NWELL, polygon)
    return outer


def mos(case, model, x, y, w=2000, l=450):
    """One hv finger with its lower left Activ corner at (x, y). Returns the bounding box of its drawing."""
    length = 2 * END_DIFF + l
    activ = box(x, y, x + length, y + w)
    gate = box(x + END_DIFF, y - 180, x + END_DIFF + l, y + w + 180)
    case.add(ACTIV, activ)
    case.add(GATPOLY, gate)
    for cx in (x + 70, x + length - 70 - CONT_SIZE):
        case.add(CONT, box(cx, y + 70, cx + CONT_SIZE, y + 70 + CONT_SIZE))
        case.add(METAL1, box(cx - 50, y + 20, cx + CONT_SIZE + 50, y + 70 + CONT_SIZE + 50))
    oxide = box(x - 270, y - 340, x + length + 270, y + w + 340)
    case.add(THICKGATEOX, oxide)
    drawn = oxide + gate
    if model == "pmos":
        implant = box(x - 180, y - 400, x + length + 180, y + w + 400)
        case.add(PSD, implant)
        drawn += implant
    return drawn


def single(name, model, kind, **ring_options):
    """One finger in one ring: the case and the finger's box."""
    case = Case(name)
    member = mos(case, model, 0, 0)
    ring(case, kind, member.enlarged(CLEARANCE, CLEARANCE), **ring_options)
    return case, member


def mos_cases(folder):
    def done(case, lines):
        case.write(folder)
        write_groups(folder, case.name, case.name, lines)

    case, member = single("sub_ring", "nmos", "substrate")
    done(case, [f"mos sub_ring_n nmos {um(member)}"])
    hole = member.enlarged(CLEARANCE, CLEARANCE)
    beside = box(hole.left + 50, hole.bottom + 50, member.left - 50, hole.top - 50)
    write_groups(folder, "sub_ring_no_gate", "sub_ring", [f"mos sub_ring_n nmos {um(beside)}"])
    write_groups(folder, "sub_ring_as_pmos", "sub_ring", [f"mos sub_ring_p pmos {um(member)}"])
    write_groups(folder, "sub_ring_empty", "sub_ring", [])

    # a gap of 0.5 um across the right band, through every layer, through pSD alone, or through Metal1 and its contacts
    gaps = [("sub_ring_gap", [ACTIV, METAL1, CONT, PSD]), ("sub_ring_psd_gap", [PSD]), ("sub_ring_metal_gap", [METAL1, CONT])]
    for name, layers in gaps:
        case, member = single(name, "nmos", "substrate")
        middle = snap_down((member.bottom + member.top) // 2)
        right = member.right + CLEARANCE
        case.cut(box(right - 100, middle - 250, right + BAND + 100, middle + 250), layers)
        done(case, [f"mos {name}_n nmos {um(member)}"])

    # the lower band bare of contacts over 12.000 um, just inside LU.d1, and over 12.010 um, just past it
    for name, span in [("sub_ring_reach_12000", 12000), ("sub_ring_reach_12010", 12010)]:
        case = Case(name)
        member = mos(case, "nmos", 0, 0)
        inner = box(member.left - CLEARANCE, member.bottom - CLEARANCE, member.left - CLEARANCE + 16000, member.top + CLEARANCE)
        start = inner.left + 1000
        ring(case, "substrate", inner, contact_gap=(start, start + span))
        done(case, [f"mos {name}_n nmos {um(member)}"])

    case, member = single("nwell_ring_nmos", "nmos", "nwell", well="band")
    done(case, [f"mos nwell_ring_nmos_n nmos {um(member)}"])
    case, member = single("pmos_ring", "pmos", "nwell")
    done(case, [f"mos pmos_ring_p pmos {um(member)}"])
    case, member = single("pmos_well_band", "pmos", "nwell", well="band")
    done(case, [f"mos pmos_well_band_p pmos {um(member)}"])
    case, member = single("sub_ring_pmos", "pmos", "substrate")
    case.add(NWELL, member.enlarged(300, 300))
    done(case, [f"mos sub_ring_pmos_p pmos {um(member)}"])

    # one ring with a tie bar, a finger in each of its two holes
    case = Case("bar_ring")
    lower = mos(case, "nmos", 0, 0)
    bar = lower.top + CLEARANCE
    upper = mos(case, "nmos", 0, bar + BAND + CLEARANCE - lower.bottom)
    inner = box(lower.left - CLEARANCE, lower.bottom - CLEARANCE, upper.right + CLEARANCE, upper.top + CLEARANCE)
    ring(case, "substrate", inner, bars=[bar])
    done(case, [f"mos bar_ring_n nmos {um(lower)}", f"mos bar_ring_n nmos {um(upper)}"])

    # two rings side by side, one finger in each, given as one group
    case = Case("split_rings")
    left = mos(case, "nmos", 0, 0)
    ring(case, "substrate", left.enlarged(CLEARANCE, CLEARANCE))
    shift = left.width() + 2 * (CLEARANCE + BAND) + 2000
    right = mos(case, "nmos", shift, 0)
    ring(case, "substrate", right.enlarged(CLEARANCE, CLEARANCE))
    done(case, [f"mos split_rings_n nmos {um(left)}", f"mos split_rings_n nmos {um(right)}"])

    # a ring inside a ring, and a third ring beside them: the first two fingers share the outer ring
    case = Case("nested_rings")
    first = mos(case, "nmos", 0, 0)
    inner_ring = ring(case, "substrate", first.enlarged(CLEARANCE, CLEARANCE))
    second = mos(case, "nmos", inner_ring.right + CLEARANCE - first.left, 0)
    outer_ring = ring(case, "substrate", box(inner_ring.left - CLEARANCE, inner_ring.bottom - CLEARANCE, second.right + CLEARANCE, inner_ring.top + CLEARANCE))
    third = mos(case, "nmos", outer_ring.right + 2000 + CLEARANCE - first.left, 0)
    ring(case, "substrate", third.enlarged(CLEARANCE, CLEARANCE))
    lines = [f"mos nested_rings_shared nmos {um(member)}" for member in (first, second)]
    lines += [f"mos nested_rings_split nmos {um(member)}" for member in (first, second, third)]
    done(case, lines)


def caps_cases(folder):
    cols, rows, pitch, unit = 3, 2, 20000, 18800
    line = f"caps bank {cols} {rows} {pitch / 1000:.3f} {pitch / 1000:.3f} {unit / 1000:.3f} {unit / 1000:.3f}"

    def array(name, leave=None, narrow=None):
        case = Case(name)
        for j in range(-1, rows + 1):
            for i in range(-1, cols + 1):
                if (i, j) == leave:
                    continue
                width = unit - 5 if (i, j) == narrow else unit
                case.add(MIM, box(i * pitch, j * pitch, i * pitch + width, j * pitch + unit))
        case.write(folder)
        block = box(0, 0, (cols - 1) * pitch + unit, (rows - 1) * pitch + unit)
        write_groups(folder, name, name, [f"{line} {um(block)}"])
        return block

    block = array("caps_full")
    array("caps_dummy_missing", leave=(3, 1))
    array("caps_dummy_narrow", narrow=(-1, -1))
    shifted = block.moved(pitch // 2, 0)
    write_groups(folder, "caps_full_shifted", "caps_full", [f"{line} {um(shifted)}"])
    tall = box(block.left, block.bottom, block.right, block.top + 10)
    write_groups(folder, "caps_full_span", "caps_full", [f"{line} {um(tall)}"])


def bad_cases(folder):
    finger = "0.000 0.000 1.130 2.000"

    # unreadable GDS, each beside a group list that parses
    (folder / "garbled.gds").write_bytes(bytes(range(256)) * 4)
    write_groups(folder, "garbled", "garbled", [f"mos garbled_n nmos {finger}"])
    (folder / "empty.gds").write_bytes(b"")
    write_groups(folder, "empty", "empty", [f"mos empty_n nmos {finger}"])
    layout = db.Layout()
    for name in ("two_tops", "two_tops_spare"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(box(0, 0, 1000, 1000))
    layout.write(str(folder / "two_tops.gds"))
    write_groups(folder, "two_tops", "two_tops", [])

    # malformed group lists for sub_ring.gds
    lines = {
        "bad_kind": f"ring sub_ring_n nmos {finger}",
        "bad_fields": "mos sub_ring_n nmos 0.000 0.000 1.130",
        "bad_number": "mos sub_ring_n nmos 0.000 0.000 1.13O 2.000",
        "bad_model": f"mos sub_ring_n cmos {finger}",
        "bad_box": "mos sub_ring_n nmos 1.130 0.000 0.000 2.000",
        "bad_caps_count": "caps bank 0 2 20.000 20.000 18.800 18.800 0.000 0.000 58.800 38.800",
        "bad_caps_pitch": "caps bank 3 2 18.800 20.000 18.800 18.800 0.000 0.000 56.400 38.800",
    }
    for name, line in lines.items():
        write_groups(folder, name, "sub_ring", [line])
    write_groups(folder, "bad_header", "other_cell", [])
    (folder / "bad_no_header.groups").write_text(f"mos sub_ring_n nmos {finger}\n")


def main(args):
    folder = Path(args[0]) if args else Path(__file__).resolve().parent / "cases" / "layout"
    folder.mkdir(parents=True, exist_ok=True)
    mos_cases(folder)
    caps_cases(folder)
    bad_cases(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
