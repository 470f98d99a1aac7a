"""Placement of the periphery picture"""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import plot_periphery as view  # noqa: E402

# block outlines (um): array, load, sense amplifier, reference
OUTLINES = {
    "tolfuse_array": (-10.0, -12.0, 210.0, 66.0),
    "tolfuse_load": (0.0, 0.0, 24.9, 14.0),
    "tolfuse_sa": (0.0, 0.0, 24.9, 30.0),
    "tolfuse_ref": (0.0, 0.0, 58.0, 61.0),
}


def blocks():
    layout = db.Layout()
    layout.dbu = 0.001
    cells = {}
    for name, (x1, y1, x2, y2) in OUTLINES.items():
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(235, 4)).insert(db.DBox(x1, y1, x2, y2))
        cells[name] = cell
    return layout, cells


def test_strips_abut_under_the_array_at_its_pitch():
    print("view: placing four outlines")
    layout, cells = blocks()
    top, columned = view.place(layout, cells)
    loads = sorted(item.dtrans.disp for item in top.each_inst() if item.cell.name == "tolfuse_load")
    senses = sorted(item.dtrans.disp for item in top.each_inst() if item.cell.name == "tolfuse_sa")
    assert len(loads) == len(senses) == 8
    assert [round(point.x, 3) for point in loads] == [round(24.9 * column, 3) for column in range(8)]
    assert all(abs(point.y + 14.0 - (-12.0)) < 1e-6 for point in loads)
    assert all(abs(point.y + 30.0 - loads[0].y) < 1e-6 for point in senses)

    # array with its strips: array width, from the strips' bottom to the array's top
    assert columned.width() == pytest.approx(220.0)
    assert columned.height() == pytest.approx(66.0 + 12.0 + 14.0 + 30.0)


def test_reference_sits_right_of_the_strips_level_with_them():
    layout, cells = blocks()
    top, _ = view.place(layout, cells)
    (reference,) = [item for item in top.each_inst() if item.cell.name == "tolfuse_ref"]
    assert reference.dtrans.disp.x == pytest.approx(210.0 + view.REFERENCE_GAP)
    assert reference.dtrans.disp.y + 61.0 == pytest.approx(-12.0)


def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        view.read_blocks(str(tmp_path))


def test_gds_without_its_cell_is_an_error(tmp_path):
    for name in view.BLOCKS:
        layout = db.Layout()
        layout.create_cell("other_cell")
        layout.write(str(tmp_path / f"{name}.gds"))
    with pytest.raises(ValueError):
        view.read_blocks(str(tmp_path))
