"""Sense amplifier strip layout"""

import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import tolfuse_array as array  # noqa: E402
import tolfuse_sa as sa  # noqa: E402
from drawing import box, grid  # noqa: E402
from layout_shapes import labels, mirror, region  # noqa: E402

SCHEMATIC = ROOT / "cells" / "tolfuse_sa.spice"


@pytest.fixture(scope="module")
def drawn():
    print("layout: drawing the sense amplifier strip in memory")
    layout, top = sa.build()
    height = top.bbox().height() * 0.001
    return layout, top, height


def test_strip_is_one_column_wide(drawn):
    layout, top, height = drawn
    bbox = top.bbox()
    print(f"layout: strip {bbox.width() * 0.001:.2f} by {height:.2f} um")
    assert bbox.left == 0 and bbox.bottom == 0
    assert bbox.width() == grid(array.CELL_WIDTH)
    assert sa.CENTRE == pytest.approx(array.HALF)


def test_bitlines_enter_at_the_array_x(drawn):
    layout, top, height = drawn
    met2 = region(layout, top, "met2")
    wires = [array.BL_X, (array.CELL_WIDTH - array.BL_X[1], array.CELL_WIDTH - array.BL_X[0])]
    band = db.Region(box(0, height - 0.5, sa.WIDTH, height))
    expected = db.Region()
    for x1, x2 in wires:
        expected.insert(box(x1, height - 0.5, x2, height))
        print(f"layout: bitline met2 at x {x1:.2f}-{x2:.2f}")
    assert ((met2 & band) ^ expected).is_empty(), "met2 at the top edge is not exactly BL and BLB"


def test_every_port_is_labelled_on_metal(drawn):
    layout, top, height = drawn
    text = SCHEMATIC.read_text()
    ports = re.search(r"^\.subckt\s+tolfuse_sa\s+(.*)$", text, re.M).group(1).split()
    found = labels(layout, top)
    names = {name for _, name, _, _ in found}
    print(f"layout: {len(found)} labels for {len(ports)} ports")
    assert names == set(ports)
    for layer, name, x, y in found:
        metal = region(layout, top, layer)
        assert metal.interacting(db.Region(box(x - 0.01, y - 0.01, x + 0.01, y + 0.01))).count() == 1, name


def test_dout_leaves_at_the_bottom_edge_on_met2(drawn):
    layout, top, height = drawn
    (layer, _, x, y), = [item for item in labels(layout, top) if item[1] == "DOUT"]
    assert layer == "met2" and y < 0.5
    met2 = region(layout, top, "met2")
    assert not (met2 & db.Region(box(x - 0.05, 0, x + 0.05, 0.05))).is_empty()


def test_buses_run_edge_to_edge(drawn):
    layout, top, height = drawn
    met3 = region(layout, top, "met3")
    for name, (y1, y2) in sa.BUSES.items():
        bus = db.Region(box(0, height + y2, sa.WIDTH, height + y1))
        assert (bus - met3).is_empty(), f"{name} does not span the strip"
    lower = sa.LOWER_VSS_Y
    assert (db.Region(box(0, height + lower[1], sa.WIDTH, height + lower[0])) - met3).is_empty()


def test_shapes_keep_clear_of_the_side_edges(drawn):
    layout, top, height = drawn
    sides = db.Region(box(0, 0, sa.EDGE, height)) + db.Region(box(sa.WIDTH - sa.EDGE, 0, sa.WIDTH, height))
    for name in ("nwell", "diff", "tap", "poly", "li", "met1", "met2", "met4", "capm"):
        assert (region(layout, top, name) & sides).is_empty(), f"{name} within 1 um of a side edge"
    buses = db.Region()
    for y1, y2 in list(sa.BUSES.values()) + [sa.LOWER_VSS_Y]:
        buses.insert(box(0, height + y2, sa.WIDTH, height + y1))
    assert ((region(layout, top, "met3") & sides) - buses).is_empty()


def test_input_pair_shares_one_centroid_with_a_dummy_at_each_end():
    fingers = sa.PAIR_FINGERS
    assert fingers[0] == "D" and fingers[-1] == "D"
    centres = {kind: [sa.PAIR_X + sa.PAIR_PITCH * i + 0.6 + sa.PAIR_L / 2 for i, k in enumerate(fingers) if k == kind]
               for kind in "AB"}
    for kind, xs in centres.items():
        centroid = sum(xs) / len(xs)
        print(f"layout: {len(xs)} {kind} fingers, centroid at x {centroid:.3f}")
        assert len(xs) * sa.PAIR_W == pytest.approx(12.0)
        assert centroid == pytest.approx(sa.CENTRE)
    # every drain column lies between two fingers of its own device
    for index, net in enumerate(sa.PAIR_COLUMNS[1:-1], start=1):
        left, right = fingers[index - 1], fingers[index]
        if net == "OUTN":
            assert left == right == "A"
        if net == "OUTP":
            assert left == right == "B"


def test_latch_and_write_halves_mirror_about_the_centre(drawn):
    layout, top, height = drawn
    window = db.Region(box(4.0, height + sa.WRITE_BOTTOM - 0.2, sa.WIDTH - 4.0, height + sa.CROSS_TOP + 0.2))
    diff = region(layout, top, "diff") & window
    gates = region(layout, top, "poly") & diff
    taps = region(layout, top, "tap") & window
    for name, shapes in (("diffusion", diff), ("gates", gates), ("taps", taps)):
        print(f"layout: {shapes.count()} {name} shapes in the latch window")
        assert not shapes.is_empty()
        assert (shapes ^ mirror(shapes, sa.CENTRE)).is_empty(), f"latch {name} not mirrored about x = {sa.CENTRE}"


def test_thin_output_buffer_lies_outside_the_thick_oxide(drawn):
    layout, top, height = drawn
    hvi = region(layout, top, "hvi")
    thin = region(layout, top, "diff") - hvi
    print(f"layout: {thin.count()} diffusions outside hvi")
    assert thin.count() == 2
    assert (region(layout, top, "diff") & hvi).count() + thin.count() == region(layout, top, "diff").count()
    low_voltage_well = region(layout, top, "nwell").not_interacting(hvi)
    assert low_voltage_well.count() == 1
    assert low_voltage_well.separation_check(hvi, grid(0.7)).is_empty()


def test_hold_capacitors_share_one_bottom_plate(drawn):
    layout, top, height = drawn
    capm = region(layout, top, "capm")
    assert capm.count() == 2
    for plate in capm.each():
        assert plate.bbox().width() == grid(sa.CAP_SIDE) and plate.bbox().height() == grid(sa.CAP_SIDE)
    assert region(layout, top, "met3").interacting(capm).count() == 1
    met4 = region(layout, top, "met4")
    tops = met4.interacting(capm)
    assert tops.count() == 2, "the two top plates' met4 must stay apart"
    via3 = region(layout, top, "via3")
    for plate in capm.each():
        assert not (via3 & db.Region(plate)).is_empty()
