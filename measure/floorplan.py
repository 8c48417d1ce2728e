#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.patches as patches  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

USAGE = "usage: floorplan.py CELL.gds OUT.png [OPEN ...]      draws the blocks of CELL and its wiring; each OPEN cell is shown with its own blocks"

# wiring drawn over the block outlines: the crystal lines from every level, the trunks and lines of
# the top cell alone
WIRING = {
    (134, 0): ("TopMetal2 (xi, xo)", "tab:green", 0.9, True),
    (67, 0): ("Metal5 lines", "tab:blue", 0.35, False),
    (50, 0): ("Metal4 trunks", "tab:purple", 0.5, False),
}
RINGS = ("ring", "moat")


class PlanError(Exception):
    pass


def read(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise PlanError(f"{path}: cannot read it ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlanError(f"{path}: {len(tops)} top cells, not one")
    return layout, tops[0]


def blocks(layout, top, opened):
    """Each block as its cell name and box in um, the cells named in `opened` replaced by their own blocks."""
    found = []
    for inst in top.each_inst():
        child = layout.cell(inst.cell_index)
        if child.name in opened:
            for inner in child.each_inst():
                box = inner.dbbox().transformed(inst.dcplx_trans)
                found.append((layout.cell(inner.cell_index).name, box))
        else:
            found.append((child.name, inst.dbbox()))
    if not found:
        raise PlanError(f"{top.name} places no block")
    return found


def draw(path, out, opened):
    layout, top = read(path)
    box = top.dbbox()
    figure, axes = plt.subplots(figsize=(12, 12 * box.height() / box.width() + 0.8))
    for name, rect in blocks(layout, top, opened):
        ring = any(word in name for word in RINGS)
        axes.add_patch(
            patches.Rectangle((rect.left, rect.bottom), rect.width(), rect.height(), fill=not ring, facecolor="0.92", edgecolor="tab:orange" if ring else "0.3", linewidth=1.2)
        )
        if not ring:
            axes.text(rect.center().x, rect.center().y, name, ha="center", va="center", fontsize=8)
    for (number, datatype), (label, colour, alpha, every_level) in WIRING.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shown = False
        shapes = top.begin_shapes_rec(index) if every_level else top.shapes(index).each()
        for item in shapes:
            rect = item.shape().dbbox().transformed(item.dtrans()) if every_level else item.dbbox()
            axes.add_patch(patches.Rectangle((rect.left, rect.bottom), rect.width(), rect.height(), color=colour, alpha=alpha, linewidth=0, label=None if shown else label))
            shown = True
    axes.set_xlim(box.left - 5, box.right + 5)
    axes.set_ylim(box.bottom - 5, box.top + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {box.width():.1f} um by {box.height():.1f} um")
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    plt.close(figure)


def main(argv):
    if len(argv) < 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        draw(Path(argv[1]), Path(argv[2]), set(argv[3:]))
    except PlanError as error:
        print(f"floorplan: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
