"""Sequencer benches"""

from pathlib import Path

import pytest

from tolfuse import seq_sim

CASES = Path(__file__).parent / "cases"
VIEW = seq_sim.ROOT / "views" / "tolfuse.sv"
BENCH = seq_sim.ROOT / "benches" / "seq_bench.sv"


def logged_values(path):
    """{key: value} of the 'key value' lines of a case's log."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].replace("_", "").isalnum() and words[0].islower():
            values[words[0]] = words[1]
    return values


def test_final_figure_known_answer():
    text = "seq_bench: bit 5 with DIN 1\nseq_bench: 3 of 112 checks failed\nfailures = 3\n\n"
    assert seq_sim.final_figure(text, "failures") == 3


@pytest.mark.parametrize("text", [
    "",
    "seq_bench: bit 5 with DIN 1\n",
    "failures = 3\nseq_bench: bit 5 with DIN 1\n",
    "failures = x\n",
    "failures = -1\n",
    "failures=3\n",
    "failures = 3 4\n",
    "failures = 1\nfailures = 0\n",
    "unknown_outputs = 0\n",
])
def test_final_figure_refuses_a_missing_or_garbled_end(text):
    with pytest.raises(seq_sim.SimError):
        seq_sim.final_figure(text, "failures")


def test_simulate_reads_the_last_line(tmp_path):
    assert seq_sim.simulate([CASES / "seq_endings.sv"], tmp_path, "endings", "failures", "seq_endings") == 2


@pytest.mark.parametrize("define", ["FATAL", "EARLY", "SYNTAX"])
def test_simulate_fails_on_a_stop_an_early_end_or_a_compile_error(tmp_path, define):
    with pytest.raises(seq_sim.SimError):
        seq_sim.simulate([CASES / "seq_endings.sv"], tmp_path, "endings", "failures", "seq_endings", [define])


def test_cell_library_refuses_a_missing_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(seq_sim.SimError):
        seq_sim.cell_library()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(seq_sim.SimError):
        seq_sim.cell_library()


def test_reset_prints_no_figure_without_the_gate_run(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert seq_sim.main(["reset", "--folder", str(tmp_path)]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_strobe_order_known_answer(tmp_path):
    violations = seq_sim.simulate([BENCH, CASES / "strobe_order_check.sv"], tmp_path, "order", "violations",
                                  "strobe_order_check")
    assert violations == 7
    assert logged_values(tmp_path / "order.log")["strobes"] == "8"


def test_view_timing_links_and_reads(tmp_path):
    steps = seq_sim.simulate([VIEW, CASES / "view_check.sv"], tmp_path, "view", "steps", "view_check")
    values = logged_values(tmp_path / "view.log")
    assert steps == len(values) == 28

    # setup and hold at 19 and 21 ns, DOUT inside and after the access time
    assert values["dout_setup_19ns"] == "xx"
    assert values["dout_at_39ns"] == "xx"
    assert values["dout_at_46ns"] == "00"
    assert values["dout_hold_19ns"] == "xx"
    assert values["dout_hold_21ns"] == "00"
    assert values["violations_timing"] == "2"

    # normal read on the BL side, verify on the side that DIN selects
    assert values["normal_after_bit2"] == "04"
    assert values["verify1_after_bit2"] == "04"
    assert values["verify0_after_bit2"] == "00"

    # partly blown, blow time summed, blow current against 12.5 mA
    assert values["bit3_first"] == values["bit3_second"] == "3000.0"
    assert values["normal_after_bit3"] == "0c"
    assert values["verify1_after_bit3"] == "04"
    assert (values["bit4_first"], values["bit4_second"]) == ("150.0", "50000.0")
    assert values["verify0_after_bit4"] == "10"
    assert (values["bit5"], values["bit6"]) == ("50000.0", "150.0")
    assert (values["bit7_first"], values["bit7_second"]) == ("150.0", "50000.0")

    # strobes ignored, arming after PGM is seen low
    assert values["bit8"] == "150.0"
    assert values["ignored"] == "2"
    assert values["violations"] == "2"
    assert values["pulses"] == "10"
    assert values["reads"] == "11"
    assert (values["late_ignored"], values["late_pulses"], values["late_bit0"]) == ("1", "1", "50000.0")
