import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import floorplan  # noqa: E402


def layout_with(path, children):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    metal = layout.layer(134, 0)
    for k in range(children):
        child = layout.create_cell(f"block{k}")
        child.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10_000, 5_000))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Vector(20_000 * k, 0))))
    top.shapes(metal).insert(db.Box(0, 6_000, 30_000, 8_000))
    layout.write(str(path))


def test_a_plan_names_every_block_with_its_box(tmp_path):
    layout_with(tmp_path / "two.gds", 2)
    layout, top = floorplan.read(tmp_path / "two.gds")
    found = floorplan.blocks(layout, top, set())
    assert [(name, round(box.left), round(box.right)) for name, box in found] == [("block0", 0, 10), ("block1", 20, 30)]
    assert subprocess.run([sys.executable, str(ROOT / "measure/floorplan.py"), str(tmp_path / "two.gds"), str(tmp_path / "two.png")]).returncode == 0
    assert (tmp_path / "two.png").stat().st_size > 1000


def test_an_opened_block_shows_its_own_blocks_where_they_lie(tmp_path):
    layout_with(tmp_path / "inner.gds", 1)
    outer = db.Layout()
    outer.read(str(tmp_path / "inner.gds"))
    holder = outer.create_cell("holder")
    holder.insert(db.CellInstArray(outer.cell("top").cell_index(), db.Trans(db.Vector(100_000, 0))))
    outer.write(str(tmp_path / "outer.gds"))
    layout, top = floorplan.read(tmp_path / "outer.gds")
    assert [name for name, _ in floorplan.blocks(layout, top, set())] == ["top"]
    found = floorplan.blocks(layout, top, {"top"})
    assert [(name, round(box.left)) for name, box in found] == [("block0", 100)]


def test_a_cell_that_places_nothing_or_a_missing_file_fails(tmp_path):
    layout_with(tmp_path / "empty.gds", 0)
    layout, top = floorplan.read(tmp_path / "empty.gds")
    with pytest.raises(floorplan.PlanError, match="places no block"):
        floorplan.blocks(layout, top, set())
    with pytest.raises(floorplan.PlanError, match="cannot read it"):
        floorplan.read(tmp_path / "missing.gds")
    result = subprocess.run([sys.executable, str(ROOT / "measure/floorplan.py"), str(tmp_path / "missing.gds"), str(tmp_path / "x.png")], capture_output=True, text=True)
    assert result.returncode == 1 and "cannot read it" in result.stderr
