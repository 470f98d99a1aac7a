"""Shapes of a drawn block, for the layout tests"""

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

from drawing import LAYERS, grid  # noqa: E402


def region(layout, cell, layer):
    """Merged shapes of one layer, the cell's hierarchy flattened."""
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def labels(layout, cell):
    """(layer, text, x, y) of every label, um."""
    found = []
    for name in ("met1", "met2", "met3", "met4"):
        for shape in cell.shapes(layout.layer(*LAYERS[name + "_label"])).each():
            text = shape.text
            found.append((name, text.string, text.x * 0.001, text.y * 0.001))
    return found


def mirror(shapes, centre):
    """Shapes mirrored about the vertical line x = centre (um)."""
    return shapes.transformed(db.Trans(db.Trans.M90, db.Vector(grid(2 * centre), 0)))
