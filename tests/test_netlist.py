"""Array netlist script"""

import os
import re
import shutil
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
    code = netlist.main(["--schematic", "--array", str(array), "--cell", str(cell), "--link", str(LINK), "--output", str(output)])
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
    done = subprocess.run([sys.executable, "-m", "tolfuse.netlist", "--schematic", "--cell", str(CASES / "cell_small.spice"),
                           "--output", str(output)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "wrote" in done.stdout


# extracted array

SLICE = CASES / "extracted_1x2.spice"


def place_slice(text=None):
    return netlist.place_extracted(text if text is not None else SLICE.read_text(), "slice", rows=1, columns=2)


def test_extracted_links_placed_by_connection():
    ports, lines = place_slice()
    links = {line.split()[0]: line.split()[1:3] for line in lines if line.startswith("xlink_")}
    assert links == {"xlink_r0c0a": ["SL0", "a_1200_840#"], "xlink_r0c0b": ["SL0", "a_3400_840#"],
                     "xlink_r0c1a": ["SL0", "a_600_840#"], "xlink_r0c1b": ["SL0", "a_2800_840#"]}
    assert ports[0] == "SL0" and ports[-1] == "VSS"


def test_extracted_dummies_dropped_and_parasitics_kept():
    ports, lines = place_slice()
    assert not any("res_generic_po" in line for line in lines)
    assert sum(line.startswith("Cw") for line in lines) == 8
    # two fingers of each of the four program NMOS become one device, the four read NMOS stay
    assert sum("nfet_g5v0d10v5" in line for line in lines) == 8


def test_extracted_fingers_joined_with_their_count():
    ports, lines = place_slice()
    program = [line.split() for line in lines if " PD0 " in f" {line} "]
    assert len(program) == 1
    words = program[0]
    assert words[1:5] == ["a_1200_840#", "PD0", "VSS", "VSS"]
    assert "mult=2" in words and "m=2" in words and "w=16" in words
    reads = [line for line in lines if " RWL0 " in line]
    assert len(reads) == 4 and not any("m=" in line for line in reads)


def test_fingers_turned_to_the_first_drain():
    # unequal drain and source areas: the second finger is drawn the other way round
    kept = [(1, "X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 ad=4 as=2 pd=9 ps=5 w=8 l=0.5".split()),
            (2, "X2 S G D B sky130_fd_pr__nfet_g5v0d10v5 ad=6 as=8 pd=11 ps=13 w=8 l=0.5".split())]
    (line,) = netlist.merge_fingers(kept)
    words = dict(word.split("=") for word in line.split() if "=" in word)
    assert line.split()[1:5] == ["D", "G", "S", "B"]
    assert (words["ad"], words["as"], words["pd"], words["ps"]) == ("6", "4", "11", "8")
    # the other order gives the same device seen from the other end
    (line,) = netlist.merge_fingers(kept[::-1])
    words = dict(word.split("=") for word in line.split() if "=" in word)
    assert line.split()[1:5] == ["S", "G", "D", "B"]
    assert (words["ad"], words["as"], words["pd"], words["ps"]) == ("4", "6", "8", "11")


def test_fingers_of_other_sizes_or_gates_stay_apart():
    kept = [(1, "X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5".split()),
            (2, "X2 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5".split()),
            (3, "X3 D H S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5".split()),
            (4, "C1 D S 1f".split())]
    lines = netlist.merge_fingers(kept)
    assert len(lines) == 4 and not any("m=" in line for line in lines)


def test_finger_with_a_multiplier_fails():
    kept = [(7, "X1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 m=2".split())]
    with pytest.raises(netlist.NetlistError, match="multiplier"):
        netlist.merge_fingers(kept)


def test_extracted_link_on_no_program_device_fails():
    text = SLICE.read_text().replace("X13 a_2800_840# PDB1", "X13 a_2800_840# RWL0").replace("X14 VSS PDB1", "X14 VSS RWL0")
    with pytest.raises(netlist.NetlistError, match="cannot place link X12"):
        place_slice(text)


def test_extracted_link_off_the_sl_fails():
    text = SLICE.read_text().replace("X8 SL0 a_600_840#", "X8 VSS a_600_840#")
    with pytest.raises(netlist.NetlistError, match="cannot place link X8 .*no single SL row"):
        place_slice(text)


def test_extracted_crossed_bitlines_fail():
    text = SLICE.read_text().replace("X11 BL1 RWL0", "X11 BLB1 RWL0")
    with pytest.raises(netlist.NetlistError, match="r0c1a: no read NMOS under RWL0 joins its end to BL1"):
        place_slice(text)


def test_extracted_missing_position_fails():
    text = SLICE.read_text().replace("X4 a_3400_840# SL0 sky130_fd_pr__res_generic_po", "X4 VSS VSS sky130_fd_pr__res_generic_po")
    with pytest.raises(netlist.NetlistError, match="3 links placed, 4 expected; none at r0c0b"):
        place_slice(text)


def test_extracted_two_links_on_one_position_fail():
    text = SLICE.read_text().replace("X12 SL0 a_2800_840#", "X12 SL0 a_600_840#")
    with pytest.raises(netlist.NetlistError, match="lands on r0c1a"):
        place_slice(text)


def test_extracted_slice_is_not_the_whole_array(tmp_path, capsys):
    output = tmp_path / "array.spice"
    code = netlist.main(["--extracted", str(SLICE), "--link", str(LINK), "--output", str(output)])
    assert code == 1
    assert not output.exists()
    error = capsys.readouterr().err
    assert "tolfuse_array has no port bl2" in error


def test_extracted_whole_array_needs_64_links(tmp_path, capsys):
    # widen the slice's ports to the whole array, so only the count of links is wrong
    ports = ("SL0 SL1 SL2 SL3 RWL0 RWL1 RWL2 RWL3 " + " ".join(f"BL{c}" for c in range(8)) + " "
             + " ".join(f"BLB{c}" for c in range(8)) + " " + " ".join(f"PD{c}" for c in range(8)) + " "
             + " ".join(f"PDB{c}" for c in range(8)) + " VSS")
    text = re.sub(r"(?m)^\.subckt tolfuse_array .*$", ".subckt tolfuse_array " + ports, SLICE.read_text())
    source = tmp_path / "extracted.spice"
    source.write_text(text)
    output = tmp_path / "array.spice"
    code = netlist.main(["--extracted", str(source), "--link", str(LINK), "--output", str(output)])
    assert code == 1
    assert not output.exists()
    assert "4 links placed, 64 expected" in capsys.readouterr().err


def test_extracted_garbled_fails(tmp_path, capsys):
    source = tmp_path / "extracted.spice"
    source.write_text(SLICE.read_text().replace(".ends tolfuse_array", ""))
    output = tmp_path / "array.spice"
    code = netlist.main(["--extracted", str(source), "--link", str(LINK), "--output", str(output)])
    assert code == 1
    assert not output.exists()
    assert "has no .ends" in capsys.readouterr().err


def test_extracted_missing_file_fails(tmp_path, capsys):
    code = netlist.main(["--extracted", str(tmp_path / "absent.spice"), "--output", str(tmp_path / "array.spice")])
    assert code == 1
    assert "absent.spice" in capsys.readouterr().err


def test_written_header_names_the_source(tmp_path):
    ports, lines = place_slice()
    output = tmp_path / "array.spice"
    netlist.write(ports, lines, "the extracted array slice", LINK, output)
    text = output.read_text()
    assert text.startswith("* tolfuse array with bench links, generated by tolfuse/netlist.py from the extracted array slice")
    assert "#" not in text.split(".subckt tolfuse_array")[1]


def test_simulator_honours_the_finger_count(tmp_path):
    # the merged device beside one more finger must carry five fingers' current
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.is_file(), f"no kit library at {library}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = tmp_path / "fingers.sp"
    deck.write_text((CASES / "finger_multiplier.sp").read_text().replace("PDK_LIB", str(library)))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M))
    assert result.returncode == 0, result.stderr[-2000:]
    for name in ("gate", "drain"):
        fingers, merged = float(values[f"{name}_fingers"]), float(values[f"{name}_merged"])
        assert merged / fingers == pytest.approx(5 / 4, rel=1e-3), name
