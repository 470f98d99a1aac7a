"""Array netlist script"""

import re
import subprocess
import sys
from pathlib import Path

import pytest

from tolfuse import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ARRAY = ROOT / "cells" / "tolfuse_array.spice"
LINK = ROOT / "benches" / "models" / "link.spice"


def run(tmp_path, array=ARRAY, cell=CASES / "cell_small.spice"):
    output = tmp_path / "array.spice"
    code = netlist.main(["--array", str(array), "--cell", str(cell), "--link", str(LINK), "--output", str(output)])
    return code, output


def test_every_link_placed_by_position(tmp_path):
    code, output = run(tmp_path)
    assert code == 0
    text = output.read_text()
    links = re.findall(r"(?m)^xlink_(r\dc\d[ab]) (\S+) (\S+) link ri=\{ri_\1\}", text)
    assert len(links) == 64
    assert ("r2c5a", "SL2", "r2c5_LA") in links
    assert ("r0c7b", "SL0", "r0c7_LB") in links
    assert "sky130_fd_pr__res_generic_po" not in text


def test_cell_nets_reach_the_right_lines(tmp_path):
    code, output = run(tmp_path)
    text = output.read_text()
    assert re.search(r"(?m)^XMRB_r3c6 BLB6 RWL3 r3c6_LB VSS ", text)
    assert re.search(r"(?m)^XMPA_r1c0 r1c0_LA PD0 VSS VSS ", text)


def test_defaults_are_intact_links(tmp_path):
    code, output = run(tmp_path)
    text = output.read_text()
    assert ".param ri_r1c4a=150 rb_r1c4a=50k ib_r1c4a=5m tb_r1c4a=1u" in text
    assert text.count(".param ri_") == 64


def test_garbled_netlist_fails_and_writes_nothing(tmp_path, capsys):
    code, output = run(tmp_path, array=CASES / "array_garbled.spice")
    assert code == 1
    assert not output.exists()
    assert "has no .ends" in capsys.readouterr().err


def test_link_it_cannot_place_fails(tmp_path, capsys):
    code, output = run(tmp_path, cell=CASES / "cell_third_link.spice")
    assert code == 1
    assert not output.exists()
    assert "cannot place link XLINKC" in capsys.readouterr().err


def test_cell_off_the_grid_fails(tmp_path, capsys):
    code, output = run(tmp_path, array=CASES / "array_off_grid.spice")
    assert code == 1
    assert "cannot place Xr4c7" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    code, output = run(tmp_path, cell=tmp_path / "absent.spice")
    assert code == 1
    assert "absent.spice" in capsys.readouterr().err


def test_command_line(tmp_path):
    output = tmp_path / "array.spice"
    done = subprocess.run([sys.executable, "-m", "tolfuse.netlist", "--cell", str(CASES / "cell_small.spice"),
                           "--output", str(output)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "wrote" in done.stdout
