"""Bench measurements"""

import numpy as np
import pytest

from tolfuse import measure

VCCD = 1.8


def ramp_wave(time, edges, rise=1e-9):
    """A 0/VCCD waveform that toggles at each edge time with a linear ramp."""
    values = np.zeros_like(time)
    level = 0.0
    for edge in edges:
        target = VCCD - level
        values = np.where(time >= edge + rise, target, np.where(time > edge, level + (target - level) * (time - edge) / rise, values))
        level = target
    return values


def test_crossings_rising_and_falling():
    time = np.linspace(0, 100e-9, 1001)
    wave = ramp_wave(time, [20e-9, 60e-9])
    assert measure.crossings(time, wave, VCCD / 2, +1) == pytest.approx([20.5e-9], abs=1e-12)
    assert measure.crossings(time, wave, VCCD / 2, -1) == pytest.approx([60.5e-9], abs=1e-12)


def test_access_time_known_answer():
    time = np.linspace(0, 600e-9, 6001)
    rd = ramp_wave(time, [100e-9, 120e-9, 300e-9, 320e-9])
    fast = ramp_wave(time, [130e-9, 330e-9])
    slow = ramp_wave(time, [145e-9, 370e-9])
    starts = measure.strobes(time, rd, VCCD / 2)
    worst, count = measure.access_time(time, [fast, slow], starts, VCCD / 2, time[-1])
    assert worst == pytest.approx(70e-9, abs=0.1e-9)
    assert count == 4
    worst_swapped, _ = measure.access_time(time, [slow, fast], starts, VCCD / 2, time[-1])
    assert worst_swapped == pytest.approx(worst)


def test_access_time_ignores_edges_before_rd():
    time = np.linspace(0, 400e-9, 4001)
    rd = ramp_wave(time, [200e-9, 220e-9])
    early = ramp_wave(time, [150e-9])
    starts = measure.strobes(time, rd, VCCD / 2)
    worst, count = measure.access_time(time, [early], starts, VCCD / 2, time[-1])
    assert count == 0 and worst == 0


def test_sample_words_bit_order():
    time = np.linspace(0, 400e-9, 4001)
    rd = ramp_wave(time, [100e-9, 120e-9, 300e-9, 320e-9])
    high_first = ramp_wave(time, [150e-9, 350e-9])
    low = np.zeros_like(time)
    starts = measure.strobes(time, rd, VCCD / 2)
    assert measure.sample_words(time, [high_first, low], starts, VCCD / 2, time[-1]) == [0b01, 0b00]
    assert measure.sample_words(time, [low, high_first], starts, VCCD / 2, time[-1]) == [0b10, 0b00]


def test_expected_reads_checkerboard():
    words = measure.expected_reads(0)
    assert words[:3] == [0xAA, 0x55, 0xAA]
    assert words[3:6] == [0x55, 0xAA, 0x55]
    assert measure.expected_reads(1)[:3] == [0x55, 0xAA, 0x55]


def test_count_errors():
    assert measure.count_errors([0xAA, 0x55], [0xAA, 0x55]) == 0
    assert measure.count_errors([0xAB, 0x55], [0xAA, 0x54]) == 2
    with pytest.raises(measure.MeasureError):
        measure.count_errors([0xAA], [0xAA, 0x55])


def write_table(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")


def test_load_table_round_trip(tmp_path):
    path = tmp_path / "data.dat"
    write_table(path, ["time", "rd"], [[0, 0], [1e-9, 1.8], [2e-9, 0]])
    table = measure.load_table(path)
    assert table["rd"].tolist() == [0, 1.8, 0]


def test_load_table_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such data file"):
        measure.load_table(tmp_path / "absent.dat")
    path = tmp_path / "garbled.dat"
    path.write_text("time rd\n0 0\n1e-9 x\n2e-9 0\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.load_table(path)
    path.write_text("time rd\n0 0\n1e-9\n2e-9 0\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.load_table(path)


def write_log(path, pattern=0xC5A36E19, flagged=(13,), reads=None, end=True):
    lines = [f"pattern {pattern:08x}"]
    lines += [f"bit {bit} pulses {4 if bit in flagged else 1} flag {int(bit in flagged)}" for bit in range(32)]
    for row in range(4):
        word = (pattern >> (8 * row)) & 0xFF
        good = sum(1 << column for column in range(8) if 8 * row + column not in flagged)
        values = {"verify1": word & good, "verify0": ~word & good & 0xFF, "normal": word}
        for mode in ("normal", "verify1", "verify0"):
            value = (reads or {}).get((row, mode), values[mode])
            lines.append(f"read {row} {mode} {value:02x}")
    if end:
        lines.append("end")
    path.write_text("\n".join(lines) + "\n")


def test_write_read_clean_log(tmp_path):
    path = tmp_path / "write_read.txt"
    write_log(path)
    assert measure.write_read_errors(*measure.write_read_log(path), {13}) == 0


def test_write_read_counts_wrong_bits_and_flags(tmp_path):
    path = tmp_path / "write_read.txt"
    write_log(path, reads={(1, "normal"): 0x6E ^ 0x03})
    assert measure.write_read_errors(*measure.write_read_log(path), {13}) == 2
    write_log(path, flagged=())
    pattern, bits, reads = measure.write_read_log(path)
    # bit 13 unflagged and verifying good is two wrong reads and one wrong flag
    assert measure.write_read_errors(pattern, bits, reads, {13}) == 2
    write_log(path, flagged=(13, 22))
    assert measure.write_read_errors(*measure.write_read_log(path), {13}) == 2


def test_write_read_unfinished_and_garbled(tmp_path):
    path = tmp_path / "write_read.txt"
    write_log(path, end=False)
    with pytest.raises(measure.MeasureError, match="did not finish"):
        measure.write_read_log(path)
    path.write_text("pattern c5a36e19\nbit zero\nend\n")
    with pytest.raises(measure.MeasureError, match="unreadable line"):
        measure.write_read_log(path)
    with pytest.raises(measure.MeasureError, match="no tester log"):
        measure.write_read_log(tmp_path / "absent.txt")


def test_command_line_fails_without_data(tmp_path):
    assert measure.main(["read", "--folder", str(tmp_path), "--vccd", "1.8"]) == 1
    assert measure.main(["write_read", "--folder", str(tmp_path)]) == 1
