"""Top level against the drawn array"""

import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "tolfuse.spice"


def drawn_wires():
    spec = importlib.util.spec_from_file_location("drawn_array", ROOT / "layout" / "tolfuse_array.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.wire_resistance()


def resistors(text):
    """{name: ohm} of the plain resistors of a netlist."""
    return {match[1].lower(): float(match[2]) for match in re.finditer(r"(?im)^(R\w+)\s+\S+\s+\S+\s+([0-9.]+)\s*$", text)}


def test_sl_and_vss_resistors_follow_the_drawing():
    wires = drawn_wires()
    found = resistors(TOP.read_text())
    print(f"top level: drawn SL {wires['sl_ohm']:.3f} ohm, VSS {wires['vss_ohm']:.3f} ohm")
    for row in range(4):
        assert found[f"rsl{row}"] == pytest.approx(wires["sl_ohm"], rel=0.01)
    assert found["rvss"] == pytest.approx(wires["vss_ohm"], rel=0.01)


def test_drawn_wires_within_their_budget():
    wires = drawn_wires()
    assert 0 < wires["sl_ohm"] <= 5
    assert 0 < wires["vss_ohm"] <= 3


def test_no_estimated_load_left_inside_the_array():
    text = TOP.read_text()
    assert not re.search(r"(?im)^C(sl|rwl|bl|blb|pd|pdb)\d", text)
    array = re.search(r"(?im)^Xarray\s+(.*)\s+tolfuse_array\s*$", text)[1].split()
    assert array[-1] == "VSSA" and array[:4] == ["SL0", "SL1", "SL2", "SL3"]


def test_resistor_reader_on_a_known_netlist():
    found = resistors("Rsl0 a b 3.18\nrvss c d 1.5\nRbad e f {x}\n* Rc g h 2\n")
    assert found == {"rsl0": 3.18, "rvss": 1.5}
