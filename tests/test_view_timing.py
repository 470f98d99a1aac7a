"""The behavioural view's timing against the circuit's"""

import numpy as np
import pytest

from tolfuse import view_timing
from waves import toggle

VCCD, V2V = 1.6, 1.8
STEP = 0.1e-9

# RD edges of the bench (s) and the DOUT words it reads
RD_EDGES = [800e-9, 1000e-9, 1200e-9, 1400e-9, 1600e-9, 1800e-9, 3202e-9]
PGM_FALL = 3200e-9


def pulses(time, starts, width, high):
    return toggle(time, [edge for start in starts for edge in (start, start + width)], high)


def write_run(path, delays, words=view_timing.WORDS, recovery=70e-9, pgm_falls=(PGM_FALL,), columns=None):
    """Write a wrdata table of a bench run whose read k changes DOUT delays[k][bit] after its RD edge."""
    time = np.arange(0, 3400e-9, STEP)
    table = {"time": time, "v(rd)": pulses(time, RD_EDGES, 20e-9, VCCD),
             "v(pgm)": toggle(time, [2600e-9, *pgm_falls], VCCD),
             "v(xdut.rdrow0)": pulses(time, [805e-9, 1605e-9, PGM_FALL + recovery], 60e-9, V2V)}
    for bit in range(8):
        level, edges = 0, []
        for index, word in enumerate(words):
            if (word >> bit) & 1 != level:
                edges.append(RD_EDGES[index] + delays[index][bit])
                level ^= 1
        table[f"v(dout{bit})"] = toggle(time, edges, VCCD)
    names = columns or list(table)
    lines = [" ".join(names)]
    lines += [" ".join(f"{table[name][row]:.6e}" for name in names) for row in range(0, len(time), 2)]
    path.write_text("\n".join(lines) + "\n")
    return path


def even_delays(plain=40e-9, held=100e-9):
    return [[plain] * 8 for _ in range(6)] + [[held] * 8]


def test_circuit_reads_known_answer(tmp_path):
    delays = even_delays()
    delays[3][5] = 47e-9
    delays[6][2] = 112e-9
    reads, recovery = view_timing.circuit_reads(write_run(tmp_path / "run.dat", delays, recovery=70e-9), VCCD, V2V)
    assert [word for _, word in reads] == list(view_timing.WORDS)
    assert reads[3][0] == pytest.approx(47e-9, abs=0.2e-9)
    assert reads[1][0] == pytest.approx(40e-9, abs=0.2e-9)
    assert reads[6][0] == pytest.approx(112e-9, abs=0.2e-9)
    assert recovery == pytest.approx(70e-9, abs=0.2e-9)


def test_circuit_reads_falling_and_rising_bits_alike(tmp_path):
    # from aa to 55 in read 1, bit 0 rises and bit 1 falls
    rising = even_delays()
    rising[1][0] = 48e-9
    falling = even_delays()
    falling[1][1] = 48e-9
    for number, delays in enumerate((rising, falling)):
        reads, _ = view_timing.circuit_reads(write_run(tmp_path / f"run{number}.dat", delays), VCCD, V2V)
        assert reads[1][0] == pytest.approx(48e-9, abs=0.2e-9)


def test_circuit_reads_wrong_word(tmp_path):
    words = list(view_timing.WORDS)
    words[4] = 0xAB
    reads, _ = view_timing.circuit_reads(write_run(tmp_path / "run.dat", even_delays(), words=words), VCCD, V2V)
    assert reads[4][1] == 0xAB


def test_circuit_reads_missing_and_garbled(tmp_path):
    with pytest.raises(view_timing.TimingError):
        view_timing.circuit_reads(tmp_path / "none.dat", VCCD, V2V)
    path = write_run(tmp_path / "run.dat", even_delays())
    text = path.read_text().splitlines()
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(text[:5] + [text[5].replace("e", "q", 1)] + text[6:]))
    with pytest.raises(view_timing.TimingError):
        view_timing.circuit_reads(garbled, VCCD, V2V)
    no_row = write_run(tmp_path / "no_row.dat", even_delays(),
                       columns=["time", "v(rd)", "v(pgm)", *[f"v(dout{bit})" for bit in range(8)]])
    with pytest.raises(view_timing.TimingError, match="rdrow0"):
        view_timing.circuit_reads(no_row, VCCD, V2V)
    twice = write_run(tmp_path / "twice.dat", even_delays(), pgm_falls=(3100e-9, 3150e-9, PGM_FALL))
    with pytest.raises(view_timing.TimingError, match="PGM falls 2 times"):
        view_timing.circuit_reads(twice, VCCD, V2V)


VIEW_LOG = """read 0 valid 45.000 word aa
read 1 valid 45.000 word 55
read 2 valid 45.000 word aa
read 3 valid 45.000 word 55
read 4 valid 45.000 word aa
read 5 valid 45.000 word 55
read 6 valid 45.000 word aa
violations 0 ignored 0
reads = 7
"""


def test_view_reads_known_answer():
    reads = view_timing.view_reads(VIEW_LOG.replace("read 6 valid 45.000", "read 6 valid 120.500"))
    assert reads[6] == (120.5, 0xAA)
    assert reads[1] == (45.0, 0x55)


def test_view_reads_unknown_and_missing():
    reads = view_timing.view_reads(VIEW_LOG.replace("read 2 valid 45.000 word aa", "read 2 valid 45.000 word xx")
                                   .replace("read 3 valid 45.000", "read 3 valid none"))
    assert reads[2] == (None, None)
    assert reads[3] == (None, 0x55)
    with pytest.raises(view_timing.TimingError, match="logged reads"):
        view_timing.view_reads(VIEW_LOG.replace("read 4 valid 45.000 word aa\n", ""))
    with pytest.raises(view_timing.TimingError, match="twice"):
        view_timing.view_reads(VIEW_LOG + "read 4 valid 45.000 word aa\n")
    with pytest.raises(view_timing.TimingError, match="unreadable"):
        view_timing.view_reads(VIEW_LOG.replace("read 5 valid 45.000", "read 5 valid 45,0"))


def test_figures_worst_plain_read_in_either_order():
    view = [(45.0, word) for word in view_timing.WORDS]
    circuit = [(30e-9, word) for word in view_timing.WORDS]
    slow_first, slow_last = list(circuit), list(circuit)
    slow_first[1] = (52e-9, slow_first[1][1])
    slow_last[5] = (52e-9, slow_last[5][1])
    for case in (slow_first, slow_last):
        values = view_timing.figures(case, view, 77.0)
        assert values["t_access_ns"] == pytest.approx(52.0)
        assert values["access_margin_ns"] == pytest.approx(-7.0)


def test_figures_held_read_and_sign():
    view = [(45.0, word) for word in view_timing.WORDS]
    view[6] = (130.0, view[6][1])
    circuit = [(40e-9, word) for word in view_timing.WORDS]
    circuit[6] = (123e-9, circuit[6][1])
    values = view_timing.figures(circuit, view, 76.8)
    assert values["errors"] == 0
    assert values["t_held_ns"] == pytest.approx(123.0)
    assert values["held_margin_ns"] == pytest.approx(7.0)
    assert values["access_margin_ns"] == pytest.approx(5.0)
    assert values["t_recovery_ns"] == pytest.approx(76.8)


def test_figures_count_wrong_words_and_missing_edges():
    view = [(45.0, word) for word in view_timing.WORDS]
    circuit = [(40e-9, word) for word in view_timing.WORDS]
    circuit[2] = (40e-9, 0xAB)
    view[3] = (None, None)
    circuit[6] = (None, circuit[6][1])
    assert view_timing.figures(circuit, view, 70.0) == {"errors": 1 + 8 + 1 + 1}


def test_view_holds_a_read_after_a_pulse(tmp_path):
    reads = view_timing.view_reads(view_timing.run_view(tmp_path))
    assert [word for _, word in reads] == list(view_timing.WORDS)
    assert [delay for delay, _ in reads[:6]] == [55.0] * 6

    # RD rises 2 ns after PGM falls, so the read starts 75 ns after RD
    assert reads[6][0] == pytest.approx(75.0 + 55.0)


def test_main_without_levels_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_VCCD", raising=False)
    monkeypatch.delenv("SIGNOFF_V2V", raising=False)
    assert view_timing.main(["--folder", str(tmp_path)]) == 1
    assert "access_margin_ns" not in capsys.readouterr().out
