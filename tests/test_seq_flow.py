"""Sequencer flow reports"""

import re
from pathlib import Path

import pytest

from tolfuse import seq_flow
from tolfuse.seq_flow import FlowError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def reverse_paths(text):
    """The same report with the paths of every section in the opposite order."""
    def flip(section):
        paths = re.findall(r"^Startpoint:.*?slack \((?:MET|VIOLATED)\)\n", section.group(2), flags=re.M | re.S)
        return section.group(1) + "\n\n".join(reversed(paths)) + "\n\n"
    return re.sub(r"^(== (?:setup|hold)\n)(.*?)(?=^== )", flip, text, flags=re.M | re.S)


# routed timing

def test_timing_known_answer():
    slacks = seq_flow.parse_timing(case("seq_sta_met.rpt"))
    assert slacks == {"setup": pytest.approx(66.2095), "hold": pytest.approx(0.4318)}


def test_timing_worst_in_either_order():
    text = case("seq_sta_met.rpt")
    flipped = reverse_paths(text)
    assert flipped != text
    assert seq_flow.parse_timing(flipped) == seq_flow.parse_timing(text)


def test_timing_negative_slack_stays_negative():
    slacks = seq_flow.parse_timing(case("seq_sta_hold_violated.rpt"))
    assert slacks["hold"] == pytest.approx(-0.0523)
    assert slacks["setup"] == pytest.approx(99.3250)


@pytest.mark.parametrize("old, new", [
    ("== end\n", ""),
    ("66.2095   slack (MET)", "INF   slack (MET)"),
    ("66.2095   slack (MET)", "-66.2095   slack (MET)"),
    ("0.4318   slack (MET)", "0.4318   slack (VIOLATED)"),
    ("== constraints\n", "== constraints\nWarning: There are 2 unconstrained endpoints.\n  busy\n  done\n"),
    ("== constraints\n", "== constraints\nlatch count_hold$_DLATCH_P_\n"),
    ("== unloaded\n _353_/SUM\n", "== unloaded\n"),
    ("Found 0 partially unannotated drivers.", "Found 3 partially unannotated drivers."),
])
def test_timing_garbled_report_fails(old, new):
    text = case("seq_sta_met.rpt")
    assert old in text
    with pytest.raises(FlowError):
        seq_flow.parse_timing(text.replace(old, new, 1))


def test_timing_without_paths_fails():
    text = re.sub(r"(== hold\n).*?(?=== annotation)", r"\1No paths found.\n\n", case("seq_sta_met.rpt"), flags=re.S)
    with pytest.raises(FlowError, match="no timed path"):
        seq_flow.parse_timing(text)


def test_timing_load_warning_fails():
    text = "[WARNING ORD-2041] 12 nets of the SPEF file are not in the design.\n" + case("seq_sta_met.rpt")
    with pytest.raises(FlowError, match="loading"):
        seq_flow.parse_timing(text)


def test_timing_empty_report_fails():
    with pytest.raises(FlowError):
        seq_flow.parse_timing("")


# routing

def test_drc_report_count():
    assert seq_flow.count_drc(case("seq_drc_three.rpt")) == 3
    assert seq_flow.count_drc("") == 0


@pytest.mark.parametrize("text", [
    "violation type: Short\n\tsrcs: net:_067_ net:_175_\n",
    "violation type: Short\n\tsrcs: net:_067_\n\tbbox = (34.57, 38.52) - (34.66, bad) on Layer met1\n",
    "Segmentation fault\n",
])
def test_drc_report_garbled_fails(text):
    with pytest.raises(FlowError):
        seq_flow.count_drc(text)


def test_route_log_takes_last_counts():
    assert seq_flow.parse_route_log(case("seq_route.log")) == (3, 1)


def test_route_log_missing_counts_fail():
    text = case("seq_route.log")
    with pytest.raises(FlowError, match="antenna"):
        seq_flow.parse_route_log(re.sub(r".*ANT-0002.*\n", "", text))
    with pytest.raises(FlowError, match="detailed router"):
        seq_flow.parse_route_log(re.sub(r".*DRT-0199.*\n", "", text))


# synthesis and the flow's variables

def test_synthesis_check():
    seq_flow.check_synthesis("Checking module tolfuse_seq...\nFound and reported 0 problems.\n")
    with pytest.raises(FlowError):
        seq_flow.check_synthesis("Warning: multiple conflicting drivers for tolfuse_seq.\\din:\nFound and reported 1 problems.\n")
    with pytest.raises(FlowError):
        seq_flow.check_synthesis("")


def test_make_print():
    text = "CORNERS: slow fast\nFAST_LIB_FILES: /lib/a.lib\n"
    assert seq_flow.parse_make_print(text, "CORNERS") == ["slow", "fast"]
    assert seq_flow.parse_make_print(text, "FAST_LIB_FILES") == ["/lib/a.lib"]
    with pytest.raises(FlowError):
        seq_flow.parse_make_print(text, "SLOW_LIB_FILES")


def test_missing_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    monkeypatch.setattr(seq_flow, "need_tool", lambda name: name)
    assert seq_flow.main(["--work", str(tmp_path / "work")]) == 1
    assert " = " not in capsys.readouterr().out


# power-up reader

def test_reader_timing_known_answer():
    slacks = seq_flow.parse_timing(case("boot_sta_met.rpt"))
    assert slacks == {"setup": pytest.approx(64.9845), "hold": pytest.approx(0.6888)}


def test_reader_timing_worst_in_either_order():
    text = case("boot_sta_met.rpt")
    flipped = reverse_paths(text)
    assert flipped != text
    assert seq_flow.parse_timing(flipped) == seq_flow.parse_timing(text)


def test_unescape():
    assert seq_flow.unescape(r"ready_sync\[0\]$_DFF_PN0__6/LO") == "ready_sync[0]$_DFF_PN0__6/LO"
    assert seq_flow.unescape("_460_/SUM") == "_460_/SUM"


@pytest.mark.parametrize("old, new", [
    (" ready_sync[0]$_DFF_PN0__6/LO\n", ""),
    (r" ready_sync\[0\]$_DFF_PN0__6/LO", r" ready_sync\[1\]$_DFF_PN0__6/LO"),
    ("64.9845   slack (MET)", "64.9845   slack"),
])
def test_reader_timing_garbled_report_fails(old, new):
    text = case("boot_sta_met.rpt")
    assert old in text
    with pytest.raises(FlowError):
        seq_flow.parse_timing(text.replace(old, new, 1))


def test_designs_name_their_own_files():
    for design, (top, config, sdc, folder) in seq_flow.DESIGNS.items():
        text = config.read_text()
        assert re.search(rf"^export DESIGN_NAME = {top}$", text, flags=re.M), design
        assert re.search(rf"^export SDC_FILE = \$\(FLOW_DIR\)/{sdc.name}$", text, flags=re.M), design
        assert f"rtl/{top}.sv" in text
        assert sdc.is_file()
    assert [value[0] for value in seq_flow.DESIGNS.values()] == ["tolfuse_seq", "tolfuse_boot"]


@pytest.mark.parametrize("arguments, design, folder", [
    ([], "seq", "seq_flow"),
    (["--design", "boot"], "boot", "boot_flow"),
])
def test_main_picks_the_design_and_its_folder(monkeypatch, capsys, arguments, design, folder):
    called = []
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.setattr(seq_flow, "run", lambda work, chosen: called.append((work, chosen)) or {"route_violations": 0})
    assert seq_flow.main(arguments) == 0
    assert called == [(str(seq_flow.ROOT / "build" / folder), design)]
    assert capsys.readouterr().out == "route_violations = 0\n"


def test_main_refuses_an_unknown_design():
    with pytest.raises(SystemExit):
        seq_flow.main(["--design", "nokit"])


def test_missing_flow_prints_no_reader_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "noflow"))
    monkeypatch.setattr(seq_flow, "need_tool", lambda name: name)
    assert seq_flow.main(["--design", "boot", "--work", str(tmp_path / "work")]) == 1
    assert " = " not in capsys.readouterr().out
