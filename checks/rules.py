import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ": (1, 0),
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

# SG13G2 Layout Rules, Rev. 0.4, section 7.2.2 (LU.b)
TIE_REACH = 20.0

# SG13G2 Layout Rules, Rev. 0.4, sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR)
# as rule, layers, width and run that must both be exceeded, and the least space in um
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]

GDS_HEADER = b"\x00\x06\x00\x02"

# sides of the polygon that stands for a circle. Its corners lie 0.1 nm past the radius, and rounding
# them outward adds less than one database unit
DISK_SIDES = 1024


class InputError(Exception):
    pass


class Cell:
    def __init__(self, path):
        if not path.is_file():
            raise InputError("no such file")
        with path.open("rb") as stream:
            if stream.read(4) != GDS_HEADER:
                raise InputError("not a GDS stream (no HEADER record at the start)")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise InputError(f"KLayout cannot read it: {error}") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(top.name for top in tops)) or "none"
            raise InputError(f"needs exactly one top cell, found {len(tops)} ({names})")
        self.top = tops[0]
        self.name = self.top.name
        self.dbu = self.layout.dbu
        self.digits = max(3, round(-math.log10(self.dbu)))

    def region(self, name):
        index = self.layout.find_layer(*LAYERS[name])
        if index is None:
            return db.Region()
        region = db.Region(self.top.begin_shapes_rec(index))
        region.merge()
        return region

    def units(self, microns):
        steps = round(microns / self.dbu)
        if abs(steps * self.dbu - microns) > 1e-9:
            raise InputError(f"{microns} um is not on the database unit of {self.dbu} um")
        return steps

    def um(self, value):
        return f"{value * self.dbu:.{self.digits}f}"

    def place(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}; {self.um(box.right)}, {self.um(box.top)})"


def disk(radius):
    # corners are rounded away from the centre, so a point exactly at the radius is always reached
    outer = radius / math.cos(math.pi / DISK_SIDES)
    points = []
    for k in range(DISK_SIDES):
        angle = (k + 0.5) * 2 * math.pi / DISK_SIDES
        x, y = outer * math.cos(angle), outer * math.sin(angle)
        points.append(db.Point(math.copysign(math.ceil(abs(x)), x), math.copysign(math.ceil(abs(y)), y)))
    return db.Polygon(points)


def reach(region, radius):
    # the Minkowski sum with a disk, built from edge strips and corner disks because the
    # direct sum with a 1024-gon takes seconds on a single guard ring
    edges = region.edges()
    around = region + edges.extended(0, 0, radius, radius, False)
    circle = disk(radius)
    for edge in edges.each():
        around.insert(circle.moved(edge.p1.x, edge.p1.y))
    around.merge()
    return around


def latchup(cell):
    activ = cell.region("Activ")
    psd = cell.region("pSD")
    nwell = cell.region("NWell")

    # gate channels under GatPoly stay in the N+ Activ because they are part of the device's
    # Activ, and poly resistors lie on field oxide with no Activ, so they need no exception
    nplus = activ - psd - nwell
    ties = ((activ & psd) - nwell).overlapping(cell.region("Cont"))

    far = nplus - reach(ties, cell.units(TIE_REACH))
    return sorted(
        (polygon.bbox().left, polygon.bbox().bottom,
         f"Activ {cell.place(polygon.bbox())} lies farther than {TIE_REACH:g} um from a substrate tie")
        for polygon in far.each()
    )


def wide_spacing(cell, layers, width, run, space):
    places = set()
    for layer in layers:
        metal = cell.region(layer)
        if metal.is_empty():
            continue

        # a line exactly as wide as the limit vanishes on the way down, so only wider parts stay
        half = cell.units(width / 2)
        wide = metal.sized(-half).sized(half) & metal
        sides = wide.edges() & metal.edges()

        # the projection metric measures where the edges face each other, and a notch of one polygon counts
        # as a space. min_projection is inclusive, so one database unit more keeps a run at the limit out
        pairs = sides.separation_check(
            metal.edges(), cell.units(space), False, db.Metrics.Projection, None, cell.units(run) + 1, None
        )
        # TM2.bR is not checked within IND
        if layer == "TopMetal2":
            pairs = pairs.not_inside(cell.region("IND"))

        for pair in pairs.each():
            box = pair.bbox()
            places.add((box.left, box.bottom, f"{layer} space {cell.um(pair.distance())} um at {cell.place(box)}"))
    return sorted(places)


def check(cell):
    results = [("LU.b", latchup(cell))]
    for rule, layers, width, run, space in WIDE_RULES:
        results.append((rule, wide_spacing(cell, layers, width, run, space)))
    return results


def inputs(paths):
    files = []
    for path in paths:
        if path.is_dir():
            found = sorted(path.glob("*.gds"))
            if not found:
                raise InputError(f"{path}: the folder holds no .gds file")
            files.extend(found)
        else:
            files.append(path)
    return files


def main():
    parser = argparse.ArgumentParser(
        description="Measures LU.b and the wide-metal spacing rules on the top cell of each GDS file."
    )
    parser.add_argument("paths", nargs="*", type=Path, metavar="GDS", help="a GDS file or a folder of them")
    arguments = parser.parse_args()
    if not arguments.paths:
        parser.error("give at least one GDS file or folder")

    try:
        files = inputs(arguments.paths)
    except InputError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    broken = failed = False
    for path in files:
        try:
            cell = Cell(path)
            results = check(cell)
        except InputError as error:
            print(f"rules.py: {path}: {error}", file=sys.stderr)
            broken = True
            continue

        for rule, places in results:
            if not places:
                print(f"{cell.name} {rule} pass")
                continue
            failed = True
            print(f"{cell.name} {rule} fail {len(places)} place{'s' if len(places) > 1 else ''}")
            for _, _, text in places:
                print(f"    {text}")

    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
