"""Verify reference layout script"""

import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import tolfuse_ref as ref  # noqa: E402
from drawing import LAYERS  # noqa: E402

SCHEMATIC = ROOT / "cells" / "tolfuse_ref.spice"
UM = 1000


@pytest.fixture(scope="module")
def drawn():
    print("layout: drawing the reference in memory")
    layout, top = ref.build()
    return layout, top


def region(layout, top, layer):
    return db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def at(x, y):
    """A 10 nm box at (x, y) um."""
    return db.Region(db.Box(int(x * UM) - 5, int(y * UM) - 5, int(x * UM) + 5, int(y * UM) + 5))


def labels(layout, top):
    """Port name to (x, y) um of every label on a metal label layer."""
    found = {}
    for name in ("met1", "met2", "met3", "met4"):
        index = layout.layer(*LAYERS[name + "_label"])
        for shape in top.shapes(index).each():
            text = shape.text
            found.setdefault(text.string, []).append((name, text.x / UM, text.y / UM))
    return found


def schematic_resistors():
    """l of every res_high_po_1p41 in the schematic."""
    text = SCHEMATIC.read_text()
    found = re.findall(r"(?mi)^X\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po_1p41\s+l=([\d.]+)", text)
    assert found, "the schematic holds no res_high_po_1p41"
    return [float(value) for value in found]


def schematic_ports():
    found = re.findall(r"(?mi)^\.subckt\s+tolfuse_ref\s+(.+)$", SCHEMATIC.read_text())
    assert len(found) == 1, "the schematic must define tolfuse_ref once"
    return found[0].split()


def connected_via_label(layout, top, point, name):
    """Whether the met1 under point reaches, through a via, the met2 wire labelled name."""
    met1 = region(layout, top, "met1")
    met2 = region(layout, top, "met2")
    vias = region(layout, top, "via")
    spots = [item for item in labels(layout, top)[name] if item[0] == "met2"]
    assert spots, f"{name} has no met2 label"
    wire = met2.interacting(at(*spots[0][1:]))
    piece = met1.interacting(at(*point))
    assert not piece.is_empty(), f"no met1 at {point}"
    return not piece.interacting(vias.interacting(wire)).is_empty()


def test_resistor_bodies_match_schematic(drawn):
    layout, top = drawn
    lengths = schematic_resistors()
    print(f"layout: schematic has {len(lengths)} res_high_po_1p41, l = {sorted(set(lengths))}")
    markers = list(region(layout, top, "polyres").each())
    assert len(markers) == len(lengths) == ref.LEGS + 2
    for marker in markers:
        box = marker.bbox()
        assert abs(box.width() / UM - 1.41) < 1e-6, "the body must be 1.41 um wide"
        assert abs(box.height() / UM - lengths[0]) < 1e-6, "the marker must be as long as the schematic's l"
    assert len(set(lengths)) == 1


def test_resistor_heads_and_slots(drawn):
    layout, top = drawn
    poly = region(layout, top, "poly")
    licon = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["licon"])))
    for marker in region(layout, top, "polyres").each():
        box = marker.bbox()
        strip = poly.interacting(db.Region(box))
        outer = strip.bbox()
        assert abs((box.bottom - outer.bottom) / UM - ref.HEAD) < 1e-6
        assert abs((outer.top - box.top) / UM - ref.HEAD) < 1e-6
        slots = [cut.bbox() for cut in licon.inside(db.Region(outer)).each()]
        assert len(slots) == 4, "two slots in each head"
        for slot in slots:
            assert (slot.width(), slot.height()) == (190, 2000)
            assert slot.top == box.bottom or slot.bottom == box.top, "slots start at the marker's edge"


def test_leg_pmos_in_one_orientation(drawn):
    layout, top = drawn
    diff = region(layout, top, "diff")
    nwell = region(layout, top, "nwell")
    poly = region(layout, top, "poly")
    pmos = [shape.bbox() for shape in diff.inside(nwell).each()]
    print(f"layout: {len(pmos)} PMOS diffusions in the n-well")
    assert len(pmos) == ref.LEGS
    for box in pmos:
        x1, y1, x2, y2 = box.left / UM, box.bottom / UM, box.right / UM, box.top / UM
        assert (round(x2 - x1, 3), round(y2 - y1, 3)) == (3.2, 3.5)
        channel = (poly & db.Region(box)).bbox()
        assert (channel.left / UM - x1, x2 - channel.right / UM) == pytest.approx((0.6, 0.6))
        gate = poly.interacting(db.Region(channel)).bbox()
        assert gate.top > box.top and gate.bottom < box.bottom + 200, "gate bar above the channel"
        middle = (y1 + y2) / 2
        assert connected_via_label(layout, top, (x2 - 0.3, middle), "REF"), "drain on the right-hand column"
        assert not connected_via_label(layout, top, (x1 + 0.3, middle), "REF")
        assert connected_via_label(layout, top, (x1 + 0.3, middle), "V2V"), "source on the left-hand column"


def test_mim_size(drawn):
    layout, top = drawn
    plates = list(region(layout, top, "capm").each())
    assert len(plates) == 1
    box = plates[0].bbox()
    text = SCHEMATIC.read_text()
    w, l = re.findall(r"(?mi)^XCREF\s+REF\s+VSS\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)", text)[0]
    assert (box.width() / UM, box.height() / UM) == (float(w), float(l))


def test_every_port_labelled(drawn):
    layout, top = drawn
    found = labels(layout, top)
    ports = schematic_ports()
    print(f"layout: ports {' '.join(ports)}")
    assert sorted(found) == sorted(ports)
    for name in ports:
        assert len(found[name]) == 1, f"{name} is labelled more than once"


def test_schematic_parse_rejects_garbled(tmp_path, monkeypatch):
    broken = tmp_path / "tolfuse_ref.spice"
    broken.write_text(".subckt tolfuse_ref A B\nXR0 A B VSS sky130_fd_pr__res_high_po_1p41 w=1.41\n.ends\n")
    monkeypatch.setattr(sys.modules[__name__], "SCHEMATIC", broken)
    with pytest.raises(AssertionError):
        schematic_resistors()
