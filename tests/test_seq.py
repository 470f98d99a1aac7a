"""Sequencer benches"""

from pathlib import Path

import pytest

from tolfuse import seq_sim

CASES = Path(__file__).parent / "cases"
VIEW = seq_sim.ROOT / "views" / "tolfuse.sv"
WATCHER = seq_sim.ROOT / "benches" / "strobe_order.sv"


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
    violations = seq_sim.simulate([WATCHER, CASES / "strobe_order_check.sv"], tmp_path, "order", "violations",
                                  "strobe_order_check")
    assert violations == 7
    assert logged_values(tmp_path / "order.log")["strobes"] == "8"


def test_view_timing_links_and_reads(tmp_path):
    steps = seq_sim.simulate([VIEW, CASES / "view_check.sv"], tmp_path, "view", "steps", "view_check")
    values = logged_values(tmp_path / "view.log")
    assert steps == len(values) == 32

    # Intact pairs of row 0 read the latch offsets that seed 1 draws.
    assert values["virgin_row0"] == "cb"
    virgin = int(values["virgin_row0"], 16)

    def normal(blown):
        return f"{virgin & ~blown | blown:02x}"

    # setup and hold at 19 and 21 ns, DOUT inside and after the access time
    assert values["dout_setup_19ns"] == "xx"
    assert values["dout_at_54ns"] == "xx"
    assert values["dout_at_56ns"] == normal(0x00)
    assert values["dout_hold_19ns"] == "xx"
    assert values["dout_hold_21ns"] == normal(0x00)
    assert values["violations_timing"] == "2"

    # normal read on the BL side, verify on the side that DIN selects
    assert values["normal_after_bit2"] == normal(0x04)
    assert values["verify1_after_bit2"] == "04"
    assert values["verify0_after_bit2"] == "00"

    # partly blown, blow time summed, blow current against 12.5 mA
    assert values["bit3_first"] == values["bit3_second"] == "3000.0"
    assert values["normal_after_bit3"] == normal(0x0c)
    assert values["verify1_after_bit3"] == "04"
    assert (values["bit4_first"], values["bit4_second"]) == ("150.0", "50000.0")
    assert values["verify0_after_bit4"] == "10"
    assert (values["bit5"], values["bit6"]) == ("50000.0", "150.0")
    assert (values["bit7_first"], values["bit7_second"]) == ("150.0", "50000.0")

    # a read raised 2 ns after PGM falls, valid 75 ns plus the access time after RD
    assert values["dout_held_128ns"] == "xx"
    assert values["dout_held_131ns"] == values["normal_row1"] != "xx"

    # strobes ignored, arming after PGM is seen low
    assert values["bit8"] == "150.0"
    assert values["ignored"] == "2"
    assert values["violations"] == "2"
    assert values["pulses"] == "11"
    assert values["reads"] == "13"
    assert (values["late_ignored"], values["late_pulses"], values["late_bit0"]) == ("1", "1", "50000.0")


def test_view_ready_and_margin(tmp_path):
    steps = seq_sim.simulate([VIEW, CASES / "view_ready_check.sv"], tmp_path, "ready", "steps", "view_ready_check")
    values = logged_values(tmp_path / "ready.log")
    assert steps == len(values) == 23

    # READY 350 ns after V2V, and again after a return that outlasts the power-on reset
    assert (values["ready_at_349ns"], values["ready_at_351ns"]) == ("0", "1")
    assert values["ready_after_short_return"] == "0"
    assert (values["ready_349ns_after_return"], values["ready_351ns_after_return"]) == ("0", "1")

    # latch offsets fixed by the seed
    assert values["virgin"] == "e9ea7acb"
    assert values["virgin_seed2"] != values["virgin"]
    assert values["normal_after_return"] == values["normal_mselx"] == "eb"

    # links 1 % either side of 6.03, 8.70, 12.27 and 15.12 kohm
    assert values["verify_msel00"] == "f8"
    assert values["verify_msel01"] == "fe"
    assert values["verify_msel10"] == "e0"
    assert values["verify_msel11"] == "80"
    assert values["verify_mselx"] == "xx"
    assert values["dout_msel_hold"] == "xx"
    assert values["violations"] == "1"

    # a read and a pulse cut by the loss of V2V, strobes while READY is low
    assert values["ready_after_loss"] == "0"
    assert values["dout_after_loss"] == values["dout_read_without_ready"] == "00"
    assert values["ignored"] == "2"
    assert values["bit31_after_cut_pulse"] == "150.0"
    assert (values["pulses"], values["reads"]) == ("0", "9")


# power-up reader

def test_reader_bench_prints_its_last_line(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(seq_sim, "BOOT_BENCH_SOURCES", (str(CASES / "boot_bench_ending.sv"),))
    assert seq_sim.main(["boot-bench", "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "failures = 3\n"


def test_reader_bench_refuses_a_garbled_end(monkeypatch, tmp_path, capsys):
    garbled = tmp_path / "boot_bench_garbled.sv"
    garbled.write_text((CASES / "boot_bench_ending.sv").read_text().replace("failures = 3", "failures: 3"))
    monkeypatch.setattr(seq_sim, "BOOT_BENCH_SOURCES", (str(garbled),))
    assert seq_sim.main(["boot-bench", "--folder", str(tmp_path / "run")]) == 1
    assert "failures" not in capsys.readouterr().out


def test_reader_bench_refuses_a_missing_source(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(seq_sim, "BOOT_BENCH_SOURCES", (str(tmp_path / "missing.sv"),))
    assert seq_sim.main(["boot-bench", "--folder", str(tmp_path / "run")]) == 1
    assert "failures" not in capsys.readouterr().out


def test_reader_reset_counts_rtl_and_gates(monkeypatch, tmp_path, capsys):
    # RD of the stub has no reset: one unknown output on the RTL and one on the gates
    monkeypatch.setattr(seq_sim, "READER", str(CASES / "boot_reset_stub.sv"))
    assert seq_sim.main(["boot-reset", "--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "unknown_outputs = 2\n"
    assert (tmp_path / "tolfuse_boot_gates.v").is_file()
    assert "in reset, before any clock edge: a 00000 din 0 pgm 0 rd x" in (tmp_path / "boot_reset_gates.log").read_text()


def test_reader_reset_prints_no_figure_without_the_gate_run(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert seq_sim.main(["boot-reset", "--folder", str(tmp_path)]) == 1
    assert "unknown_outputs" not in capsys.readouterr().out


def test_reader_bench_and_view(tmp_path):
    failures = seq_sim.simulate([seq_sim.ROOT / source for source in seq_sim.BOOT_BENCH_SOURCES], tmp_path,
                                "boot_bench", "failures", "boot_bench")
    log = (tmp_path / "boot_bench.log").read_text()
    assert failures == 0
    assert "boot_bench: 0 of 61 checks failed" in log
    assert "VALID 51 clocks after READY (51 wanted)" in log
