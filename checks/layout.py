#!/usr/bin/env python3
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)

USAGE = """usage: layout.py BUILD                         checks every BUILD/gds/CELL.gds against BUILD/groups/CELL.groups
       layout.py CELL.gds CELL.groups [...]     checks explicit pairs, each cell named by its GDS file"""

# LU.d, LU.d1: the most that tie Activ may extend beyond a contact, in um
TIE_REACH = 6.0
# under the least hole that guard.rs leaves (1 um), so the reach can't jump a hole
REACH_STEP = 0.25

RING_NAMES = {"substrate": "substrate ring", "nwell": "n-well ring"}
A_RING = {"substrate": "a substrate ring", "nwell": "an n-well ring"}
RING_FOR = {"nmos": "substrate", "pmos": "nwell"}
GATE_TEXT = {
    "nmos": "NMOS gate (GatPoly over Activ, outside pSD and NWell)",
    "pmos": "PMOS gate (GatPoly over Activ, under pSD and inside NWell)",
}
TIE_TEXT = {
    "substrate": "Activ under pSD, outside NWell",
    "nwell": "Activ outside pSD, inside NWell",
}


class BadInput(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BadInput(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise BadInput(f"{where}: {text!r} is not a finite number")
    return value


def count(text, where):
    if not text.isdigit() or int(text) < 1:
        raise BadInput(f"{where}: {text!r} is not a whole number of at least 1")
    return int(text)


def read_groups(path, cell):
    """Returns the MOS groups (name to model and member boxes, in file order) and the cap arrays."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BadInput(f"{path}: cannot read it ({error})") from None
    if not lines or not lines[0].startswith("# "):
        raise BadInput(f"{path}: line 1 must be the header '# {cell}: ...'")
    if not lines[0].startswith(f"# {cell}:"):
        raise BadInput(f"{path}: line 1 names another cell than {cell}: {lines[0]!r}")

    mos = {}
    caps = []
    for n, line in enumerate(lines[1:], start=2):
        fields = line.split()
        where = f"{path} line {n}"
        if not fields or fields[0].startswith("#"):
            continue
        kind = fields[0]
        if kind == "mos":
            if len(fields) != 7:
                raise BadInput(f"{where}: a mos line has 7 fields (mos group model x0 y0 x1 y1), not {len(fields)}")
            group, model = fields[1], fields[2]
            if model not in RING_FOR:
                raise BadInput(f"{where}: model {model!r} is neither nmos nor pmos")
            box = tuple(number(f, where) for f in fields[3:7])
            if box[0] >= box[2] or box[1] >= box[3]:
                raise BadInput(f"{where}: the box {fields[3:7]} is empty or upside down")
            if group in mos and mos[group][0] != model:
                raise BadInput(f"{where}: group {group} is {mos[group][0]} on an earlier line")
            if any(c["group"] == group for c in caps):
                raise BadInput(f"{where}: group {group} is a cap array on an earlier line")
            mos.setdefault(group, (model, []))[1].append(box)
        elif kind == "caps":
            if len(fields) != 12:
                raise BadInput(
                    f"{where}: a caps line has 12 fields "
                    f"(caps group cols rows pitch_x pitch_y unit_w unit_h x0 y0 x1 y1), not {len(fields)}"
                )
            group = fields[1]
            if group in mos or any(c["group"] == group for c in caps):
                raise BadInput(f"{where}: group {group} is given on an earlier line")
            cols, rows = count(fields[2], where), count(fields[3], where)
            pitch_x, pitch_y, unit_w, unit_h, x0, y0, x1, y1 = (number(f, where) for f in fields[4:12])
            # units at a pitch of their own size would merge into one MIM shape
            if unit_w <= 0 or unit_h <= 0 or pitch_x <= unit_w or pitch_y <= unit_h:
                raise BadInput(f"{where}: units of {unit_w:.3f} x {unit_h:.3f} um leave no space at a pitch of {pitch_x:.3f} x {pitch_y:.3f} um")
            span = ((cols - 1) * pitch_x + unit_w, (rows - 1) * pitch_y + unit_h)
            if abs(x1 - x0 - span[0]) > 5e-4 or abs(y1 - y0 - span[1]) > 5e-4:
                raise BadInput(
                    f"{where}: the block ({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f}) um does not span "
                    f"{cols} x {rows} units of {unit_w:.3f} x {unit_h:.3f} um at {pitch_x:.3f} x {pitch_y:.3f} um"
                )
            caps.append(dict(group=group, cols=cols, rows=rows, pitch=(pitch_x, pitch_y), unit=(unit_w, unit_h), origin=(x0, y0)))
        else:
            raise BadInput(f"{where}: unknown kind {kind!r}, expected mos or caps")
    return mos, caps


def read_gds(path, cell):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise BadInput(f"{path}: cannot read it as GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(t.name for t in tops) or "none"
        raise BadInput(f"{path}: needs exactly one top cell, has {len(tops)} ({names})")
    if tops[0].name != cell:
        raise BadInput(f"{path}: its top cell is {tops[0].name}, not {cell}")
    return layout, tops[0]


def um_box(box):
    x0, y0, x1, y1 = box
    return f"({x0:.3f}, {y0:.3f}; {x1:.3f}, {y1:.3f}) um"


class Geometry:
    def __init__(self, layout, top):
        self.dbu = layout.dbu

        def flat(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return db.Region()
            region = db.Region(top.begin_shapes_rec(index))
            region.merge()
            return region

        activ, psd, nwell = flat(ACTIV), flat(PSD), flat(NWELL)
        self.nwell = nwell
        self.cont, self.metal1, self.mim = flat(CONT), flat(METAL1), flat(MIM)
        nsd = activ - psd - flat(NSD_BLOCK)

        # tie and gate layers as the kit derives them (SG13G2 Layout Rules, Rev. 0.4, section 4.2)
        self.ties = {"substrate": (activ & psd) - nwell, "nwell": nsd & nwell}
        gates = flat(GATPOLY) & activ
        self.gates = {"nmos": gates.outside(psd).outside(nwell), "pmos": gates.inside(psd).inside(nwell)}

        self.rings = {kind: closed_rings(region) for kind, region in self.ties.items()}
        self.activ_rings = closed_rings(activ)
        self.mim_boxes = {(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top) for p in self.mim.each() if p.is_box()}

    def box(self, box):
        return db.Box(*(round(v / self.dbu) for v in box))

    def point(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f}) um"


def closed_rings(region):
    """Every merged polygon with a hole, as the polygon and its holes."""
    found = []
    for polygon in region.each():
        holes = [db.Polygon(list(polygon.each_point_hole(h))) for h in range(polygon.holes())]
        if holes:
            found.append((polygon, holes))
    return found


def encloses(holes, box):
    return any(box.inside(hole.bbox()) and (db.Region(box) - db.Region(hole)).is_empty() for hole in holes)


def enclosing(rings, box):
    return [k for k, (_, holes) in enumerate(rings) if encloses(holes, box)]


def tie_fault(geometry, polygon, box):
    """Why a closed tie ring does not tie: None if it does.

    A band of Activ ties nothing without metal, so the Metal1 over the ring's Activ must itself close
    around the member, and no point of the ring's Activ may lie farther than TIE_REACH from a contact
    under that Metal1. The reach grows from the contacts in steps kept inside the ring's Activ, so it
    runs along the band and never across a hole; each step grows square, so around a corner it
    reaches a little farther than a path would.
    """
    ring = db.Region(polygon)
    strap = (geometry.metal1 & ring).merged()
    if not any(encloses(holes, box) for _, holes in closed_rings(strap)):
        return "carries no closed loop of Metal1 over its Activ"
    reached = geometry.cont.inside(ring).inside(strap)
    step = round(REACH_STEP / geometry.dbu)
    for _ in range(round(TIE_REACH / REACH_STEP)):
        reached = reached.sized(step) & ring
    bare = ring - reached
    if not bare.is_empty():
        where = bare.bbox().center()
        return f"has Activ farther than {TIE_REACH:g} um from a contact near {geometry.point(where.x, where.y)}"
    return None


def check_mos(geometry, model, members):
    kind = RING_FOR[model]
    other = "nwell" if kind == "substrate" else "substrate"
    faults = []
    served = []
    for n, member in enumerate(members, start=1):
        box = geometry.box(member)
        at = f"member {n} at {um_box(member)}"
        if geometry.gates[model].inside(db.Region(box)).is_empty():
            faults.append(f"{at} holds no {GATE_TEXT[model]}")
        if model == "pmos" and not (db.Region(box) - geometry.nwell).is_empty():
            faults.append(f"NWell does not cover {at}")

        rings = enclosing(geometry.rings[kind], box)
        if not rings:
            if enclosing(geometry.rings[other], box):
                faults.append(f"{at} lies in {A_RING[other]}, the wrong kind for {model}")
            elif enclosing(geometry.activ_rings, box):
                faults.append(f"{at} lies in a closed ring of Activ that is no closed {RING_NAMES[kind]} ({TIE_TEXT[kind]})")
            else:
                faults.append(f"no closed {RING_NAMES[kind]} encloses {at}")
            served.append(None)
            continue
        good = set()
        why = []
        for k in rings:
            fault = tie_fault(geometry, geometry.rings[kind][k][0], box)
            if fault is None:
                good.add(k)
            else:
                why.append(fault)
        if not good:
            faults.append(f"the {RING_NAMES[kind]} around {at} {why[0]}")
        served.append(good)

    # every member must lie in one and the same ring
    if all(served):
        common = served[0]
        for n, rings in enumerate(served[1:], start=2):
            common = common & rings
            if not common:
                before = {2: "member 1", 3: "members 1 and 2"}.get(n, f"members 1 to {n - 1}")
                faults.append(f"member {n} lies in another {RING_NAMES[kind]} than {before}")
                break
    return faults


def check_caps(geometry, caps):
    cols, rows = caps["cols"], caps["rows"]
    (pitch_x, pitch_y), (unit_w, unit_h), (x0, y0) = caps["pitch"], caps["unit"], caps["origin"]

    def unit(i, j):
        x, y = x0 + i * pitch_x, y0 + j * pitch_y
        return (x, y), geometry.box((x, y, x + unit_w, y + unit_h))

    def present(box):
        return (box.left, box.bottom, box.right, box.top) in geometry.mim_boxes

    live = [(i, j) for j in range(rows) for i in range(cols) if not present(unit(i, j)[1])]
    if live:
        (x, y), _ = unit(*live[0])
        return [
            f"the live block is not where the line says: {len(live)} of {cols * rows} live units have no MIM of "
            f"{unit_w:.3f} x {unit_h:.3f} um, the first at column {live[0][0]} row {live[0][1]} ({x:.3f}, {y:.3f}) um, "
            "so the dummy ring is not judged"
        ]
    faults = []
    ring = [(i, -1) for i in range(-1, cols + 1)] + [(i, rows) for i in range(-1, cols + 1)]
    ring += [(-1, j) for j in range(rows)] + [(cols, j) for j in range(rows)]
    missing = [(i, j) for i, j in sorted(ring, key=lambda p: (p[1], p[0])) if not present(unit(i, j)[1])]
    if missing:
        named = ", ".join(f"column {i} row {j} ({unit(i, j)[0][0]:.3f}, {unit(i, j)[0][1]:.3f}) um" for i, j in missing)
        faults.append(f"{len(missing)} of {len(ring)} dummy units missing at {named}")
    return faults


def check_cell(cell, gds, groups):
    """Prints one line per group of the cell, or one line for a cell that can't be checked. Returns the failures."""
    try:
        if gds is None:
            raise BadInput(f"{groups}: no GDS for this group list")
        if groups is None:
            raise BadInput(f"{gds}: no group list for this GDS")
        if not Path(gds).is_file():
            raise BadInput(f"{gds}: no such GDS file")
        if not Path(groups).is_file():
            raise BadInput(f"{groups}: no such group list")
        mos, caps = read_groups(groups, cell)
        layout, top = read_gds(gds, cell)
    except BadInput as error:
        print(f"{cell} fail: {error}")
        return 1

    if not mos and not caps:
        print(f"{cell} holds no guarded group")
        return 0
    geometry = Geometry(layout, top)
    failed = 0
    for group, (model, members) in mos.items():
        faults = check_mos(geometry, model, members)
        verdict = "fail: " + "; ".join(faults) if faults else "ring closed"
        print(f"{cell} {group} {model} {verdict}")
        failed += bool(faults)
    for array in caps:
        faults = check_caps(geometry, array)
        verdict = "fail: " + "; ".join(faults) if faults else "dummy ring complete"
        print(f"{cell} {array['group']} caps {verdict}")
        failed += bool(faults)
    return failed


def pairs_in(folder):
    gds = {p.stem: p for p in sorted((folder / "gds").glob("*.gds"))}
    groups = {p.stem: p for p in sorted((folder / "groups").glob("*.groups"))}
    if not gds:
        raise BadInput(f"{folder / 'gds'} holds no gds files")
    return [(cell, gds.get(cell), groups.get(cell)) for cell in sorted(set(gds) | set(groups))]


def main(args):
    if len(args) == 1 and Path(args[0]).is_dir():
        try:
            cells = pairs_in(Path(args[0]))
        except BadInput as error:
            print(f"layout fail: {error}")
            return 1
    elif args and len(args) % 2 == 0 and not any(Path(a).is_dir() for a in args):
        cells = [(Path(gds).stem, gds, groups) for gds, groups in zip(args[::2], args[1::2])]
    else:
        print(USAGE, file=sys.stderr)
        if len(args) == 1:
            print(f"\n{args[0]}: no such build folder", file=sys.stderr)
        return 2

    failed = sum(bool(check_cell(*cell)) for cell in cells)
    print(f"layout check: {len(cells)} cells, {failed} failing")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
