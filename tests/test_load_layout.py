"""Bitline load strip layout"""

import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import tolfuse_array as array  # noqa: E402
import tolfuse_load as load  # noqa: E402
from drawing import LAYERS, box, grid  # noqa: E402
from layout_shapes import labels, mirror, region  # noqa: E402

SCHEMATIC = ROOT / "cells" / "tolfuse_load.spice"
DEVICE_LAYERS = ["nwell", "diff", "tap", "poly", "licon", "npc", "nsdm", "psdm", "li", "mcon"]


@pytest.fixture(scope="module")
def drawn():
    print("layout: drawing the load strip in memory")
    return load.build()


def test_strip_is_one_column_wide(drawn):
    layout, top, _ = drawn
    bbox = top.bbox()
    print(f"layout: strip {bbox.width() * 0.001:.2f} by {bbox.height() * 0.001:.2f} um")
    assert bbox.left == 0 and bbox.bottom == 0
    assert bbox.width() == grid(array.CELL_WIDTH)
    assert bbox.height() == grid(load.HEIGHT)
    assert load.CENTRE == pytest.approx(array.HALF)


def test_bitlines_run_edge_to_edge_on_the_array_x(drawn):
    layout, top, _ = drawn
    met2 = region(layout, top, "met2")
    for x1, x2 in (array.BL_X, (array.CELL_WIDTH - array.BL_X[1], array.CELL_WIDTH - array.BL_X[0])):
        wire = db.Region(box(x1, 0, x2, load.HEIGHT))
        assert (wire - met2).is_empty(), f"met2 at x {x1}-{x2} does not run the strip's full height"
        touching = met2.interacting(wire)
        assert touching.count() == 1
        print(f"layout: bitline met2 at x {x1:.2f}-{x2:.2f}")


def test_no_met2_on_the_pd_wires(drawn):
    layout, top, _ = drawn
    met2 = region(layout, top, "met2")
    for x1, x2 in (array.PD_X, (array.CELL_WIDTH - array.PD_X[1], array.CELL_WIDTH - array.PD_X[0])):
        assert (met2 & db.Region(box(x1 - 0.14, 0, x2 + 0.14, load.HEIGHT))).is_empty()


def test_top_band_holds_only_bitlines_and_oxide(drawn):
    layout, top, _ = drawn
    band = db.Region(box(0, load.HEIGHT - load.TOP_CLEAR, load.WIDTH, load.HEIGHT))
    for (number, datatype) in set(LAYERS.values()):
        name = next(key for key, value in LAYERS.items() if value == (number, datatype))
        if name in ("hvi", "met2"):
            continue
        shapes = db.Region(top.begin_shapes_rec(layout.layer(number, datatype)))
        assert (shapes & band).is_empty(), f"{name} in the top band"
    met2 = region(layout, top, "met2") & band
    assert met2.count() == 2


def test_only_buses_reach_the_side_edges(drawn):
    layout, top, _ = drawn
    inner = db.Region(box(load.SIDE_CLEAR, 0, load.WIDTH - load.SIDE_CLEAR, load.HEIGHT))
    outer = db.Region(box(0, 0, load.WIDTH, load.HEIGHT)) - inner
    for name in DEVICE_LAYERS + ["met2", "met3", "via", "capm"]:
        assert (region(layout, top, name) & outer).is_empty(), f"{name} within {load.SIDE_CLEAR} um of a side"
    met1 = region(layout, top, "met1") & outer
    buses = [load.VSS_Y, load.DIS_Y, load.V2V_Y, load.LOADS_B_Y, load.LW1_B_Y, load.LW0_B_Y]
    expected = db.Region()
    for y1, y2 in buses:
        expected.insert(box(0, y1, load.WIDTH, y2))
    assert (met1 ^ (expected & outer)).is_empty()


def test_devices_mirror_about_the_centre(drawn):
    layout, top, _ = drawn
    for name in DEVICE_LAYERS:
        shapes = region(layout, top, name)
        assert not shapes.is_empty()
        assert (shapes ^ mirror(shapes, load.CENTRE)).is_empty(), f"{name} is not mirrored about x = {load.CENTRE}"


def test_mirror_check_sees_a_moved_shape(drawn):
    layout, top, _ = drawn
    shapes = region(layout, top, "diff")
    shapes.insert(box(2.0, 2.0, 2.5, 2.5))
    assert not (shapes ^ mirror(shapes, load.CENTRE)).is_empty()


def test_weak_load_drain_faces_the_centre(drawn):
    layout, top, devices = drawn
    weak = devices["weak"]
    source, drain = weak.columns
    assert source < drain < load.CENTRE
    assert drain == pytest.approx(load.BL_CENTRE)
    via = region(layout, top, "via")
    column = db.Region(box(*weak.column_metal(1)))
    assert not (via & column).is_empty(), "no via from the weak load's drain to BL"
    bitline = db.Region(box(array.BL_X[0], 0, array.BL_X[1], load.HEIGHT))
    assert (db.Region(box(*weak.column_metal(0))) & bitline).is_empty()
    print(f"layout: weak load source at x {source:.2f}, drain at x {drain:.2f}")


def test_devices_drawn_at_schematic_sizes(drawn):
    _, _, devices = drawn
    text = SCHEMATIC.read_text()
    for key, name, size in (("strong", "XPSTRONGL", load.STRONG), ("weak", "XPWEAKL", load.WEAK),
                            ("discharge", "XNDISL", load.DISCHARGE)):
        match = re.search(rf"(?m)^{name} .*\bw=([\d.]+) l=([\d.]+)", text)
        assert match, f"{name} is missing from the schematic"
        w, l = float(match.group(1)), float(match.group(2))
        assert size == pytest.approx((w, l))
        x1, y1, x2, y2 = devices[key].diff
        gate = devices[key].gates[0]
        assert y2 - y1 == pytest.approx(w)
        assert gate[1] - gate[0] == pytest.approx(l)


def test_every_port_labelled_once(drawn):
    layout, top, _ = drawn
    ports = re.search(r"(?m)^\.subckt tolfuse_load (.+)$", SCHEMATIC.read_text()).group(1).split()
    assert ports == load.PORTS
    names = [text for _, text, _, _ in labels(layout, top)]
    print(f"layout: labels {names}")
    assert sorted(names) == sorted(ports)
    for layer, text, x, y in labels(layout, top):
        metal = region(layout, top, layer)
        assert metal.interacting(db.Region(box(x - 0.01, y - 0.01, x + 0.01, y + 0.01))).count() == 1, text
