"""Bench measurements"""

import numpy as np
import pytest

from tolfuse import measure
from waves import toggle

VCCD = 1.8


def ramp_wave(time, edges, rise=1e-9):
    """A 0/VCCD waveform that toggles at each edge time with a linear ramp."""
    return toggle(time, edges, VCCD, rise)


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
    assert len(words) == 12
    assert words[:4] == [0xAA, 0x55, 0xAA, 0x55]
    assert words[8:] == [0xAA, 0x55, 0xAA, 0x55]
    assert measure.expected_reads(1)[:2] == [0xAA, 0x55]
    assert measure.expected_reads(1)[8:] == [0xAA, 0x55, 0xAA, 0x55]


def test_read_order_every_dout_changes():
    words = measure.expected_reads(0) + measure.expected_reads(1)
    assert all(a ^ b == 0xFF for a, b in zip(words, words[1:]))
    for order in measure.READ_ORDER:
        normal = [row for row, mode in order if mode == "normal"]
        assert sorted(normal) == [0, 1, 2, 3]
        assert [mode for _, mode in order[-4:]] == ["normal"] * 4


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


def write_log(path, pattern=0xC5A36E19, flagged=(13,), retried=(22,), reads=None, end=True):
    lines = [f"pattern {pattern:08x}"]
    lines += [f"bit {bit} pulses {4 if bit in flagged else 2 if bit in retried else 1} flag {int(bit in flagged)}" for bit in range(32)]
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


def write_boot_log(path, word=0xC5A36E19, margin=0x2000, blank=0, pattern=0xC5A36E19):
    write_log(path, pattern=pattern, end=False)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("read ")]
    lines += [f"boot word {word:08x} margin {margin:08x} blank {blank}", "end"]
    path.write_text("\n".join(lines) + "\n")


def test_write_read_through_the_reader(tmp_path):
    path = tmp_path / "write_read.txt"
    write_boot_log(path)
    pattern, bits, boot = measure.write_read_log(path)
    assert boot == (0xC5A36E19, 0x2000, 0)
    assert measure.write_read_errors(pattern, bits, boot, {13}, {22}) == 0

    # two wrong word bits, bit 13 read as intact, a missing and an extra margin bit, BLANK
    cases = [
        ({"word": 0xC5A36E19 ^ 0x0101}, 2),
        ({"word": 0xC5A36E19 & ~0x2000}, 1),
        ({"margin": 0}, 1),
        ({"margin": 0x402000}, 1),
        ({"blank": 1}, 1),
    ]
    for change, errors in cases:
        write_boot_log(path, **change)
        assert measure.write_read_errors(*measure.write_read_log(path), {13}, {22}) == errors


def test_write_read_reader_without_valid_and_garbled(tmp_path, capsys):
    path = tmp_path / "write_read.txt"
    write_log(path, end=False)
    lines = [line for line in path.read_text().splitlines() if not line.startswith("read ")]
    path.write_text("\n".join(lines + ["boot no valid after 60 clocks", "end"]) + "\n")
    with pytest.raises(measure.MeasureError, match="no VALID"):
        measure.write_read_log(path)
    assert measure.main(["write_read", "--folder", str(tmp_path)]) == 1
    assert "errors =" not in capsys.readouterr().out

    # a short word, and both read-backs in one log
    path.write_text("\n".join(lines + ["boot word c5a36e1 margin 00002000 blank 0", "end"]) + "\n")
    with pytest.raises(measure.MeasureError, match="unreadable line"):
        measure.write_read_log(path)
    write_log(path, end=False)
    path.write_text(path.read_text() + "boot word c5a36e19 margin 00002000 blank 0\nend\n")
    with pytest.raises(measure.MeasureError, match="both"):
        measure.write_read_log(path)


def test_write_read_clean_log(tmp_path):
    path = tmp_path / "write_read.txt"
    write_log(path)
    assert measure.write_read_errors(*measure.write_read_log(path), {13}, {22}) == 0


def test_write_read_counts_wrong_pulses(tmp_path):
    path = tmp_path / "write_read.txt"

    # retried bit blown by its first pulse
    write_log(path, retried=())
    assert measure.write_read_errors(*measure.write_read_log(path), {13}, {22}) == 1

    # another bit retried where bit 22 is expected
    write_log(path, retried=(5,))
    assert measure.write_read_errors(*measure.write_read_log(path), {13}, {22}) == 2

    # flagged bit given up after three pulses
    write_log(path)
    text = path.read_text().replace("bit 13 pulses 4 flag 1", "bit 13 pulses 3 flag 1")
    path.write_text(text)
    assert measure.write_read_errors(*measure.write_read_log(path), {13}, {22}) == 1


def test_write_read_counts_wrong_bits_and_flags(tmp_path):
    path = tmp_path / "write_read.txt"
    write_log(path, reads={(1, "normal"): 0x6E ^ 0x03})
    assert measure.write_read_errors(*measure.write_read_log(path), {13}, {22}) == 2
    write_log(path, flagged=())
    pattern, bits, reads = measure.write_read_log(path)
    # bit 13 unflagged after one pulse and verifying good: one wrong read, flag and pulse count
    assert measure.write_read_errors(pattern, bits, reads, {13}, {22}) == 3
    write_log(path, flagged=(13, 22))
    assert measure.write_read_errors(*measure.write_read_log(path), {13}, {22}) == 3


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


def test_write_read_stopped_before_end(tmp_path, capsys):
    path = tmp_path / "write_read.txt"
    write_log(path, end=False)
    lines = path.read_text().splitlines()

    # log cut in the read-back, after the last read and among the bits
    for keep in (40, len(lines), 30):
        path.write_text("\n".join(lines[:keep]) + "\n")
        assert measure.main(["write_read", "--folder", str(tmp_path)]) == 1
        assert "errors =" not in capsys.readouterr().out


READ_PERIOD = 200e-9


def read_bench_table(path, delays=None, words=None, peaks=None, reads=24, drop=None):
    """A read.dat with one RD pulse every 200 ns, DOUT edges at delays after RD and a link current pulse per read."""
    time = np.arange(0, 800e-9 + reads * READ_PERIOD, 0.5e-9)
    starts = [800e-9 + index * READ_PERIOD for index in range(reads)]
    rd = ramp_wave(time, [edge for start in starts for edge in (start, start + 20e-9)])
    words = words or (measure.expected_reads(0) + measure.expected_reads(1))[:reads]
    delays = delays or [30e-9] * reads
    peaks = peaks or [100e-6] * reads
    columns = {"time": time, "v(rd)": rd}
    for bit in range(8):
        edges, level = [], 0
        for start, word, delay in zip(starts, words, delays):
            if (word >> bit) & 1 != level:
                edges.append(start + delay)
                level ^= 1
        columns[f"v(dout{bit})"] = ramp_wave(time, edges)
    for row in range(4):
        for column in range(8):
            for side in "ab":
                values = np.zeros_like(time)
                if (row, column, side) == (2, 5, "b"):
                    for start, peak in zip(starts, peaks):
                        values[np.argmin(np.abs(time - start - 40e-9))] = peak
                columns[f"v(xdut.xarray.xlink_r{row}c{column}{side}.imon)"] = values
    if drop:
        del columns[drop]
    names = list(columns)
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{columns[name][index]:.6e}" for name in names) for index in range(len(time))) + "\n")


def test_read_bench_known_answer(tmp_path):
    delays = [30e-9] * 24
    delays[9] = 41e-9
    peaks = [100e-6] * 24
    peaks[10] = 240e-6
    read_bench_table(tmp_path / "read.dat", delays=delays, peaks=peaks)
    errors, access, peak, per_read = measure.read_bench(tmp_path, VCCD)
    assert errors == 0
    assert access == pytest.approx(41e-9, abs=0.2e-9)
    assert peak == pytest.approx(240e-6)
    assert per_read[10] == pytest.approx(240e-6) and per_read[9] == pytest.approx(100e-6)


def test_read_bench_worst_in_either_half(tmp_path):
    delays = [30e-9] * 24
    delays[20] = 55e-9
    peaks = [100e-6] * 24
    peaks[3] = 180e-6
    peaks[21] = 120e-6
    read_bench_table(tmp_path / "read.dat", delays=delays, peaks=peaks)
    _, access, peak, _ = measure.read_bench(tmp_path, VCCD)
    assert access == pytest.approx(55e-9, abs=0.2e-9)
    assert peak == pytest.approx(180e-6)


def test_read_bench_counts_wrong_bits(tmp_path):
    words = measure.expected_reads(0) + measure.expected_reads(1)
    words[11] ^= 0x81
    read_bench_table(tmp_path / "read.dat", words=words)
    errors, _, _, _ = measure.read_bench(tmp_path, VCCD)
    assert errors == 2


def test_read_bench_missing_read_or_link(tmp_path):
    read_bench_table(tmp_path / "read.dat", reads=23)
    with pytest.raises(measure.MeasureError, match="23 reads found"):
        measure.read_bench(tmp_path, VCCD)
    read_bench_table(tmp_path / "read.dat", drop="v(xdut.xarray.xlink_r1c1a.imon)")
    with pytest.raises(measure.MeasureError, match="63 link currents"):
        measure.read_bench(tmp_path, VCCD)
    read_bench_table(tmp_path / "read.dat", drop="v(dout3)")
    with pytest.raises(measure.MeasureError, match="no vector dout3"):
        measure.read_bench(tmp_path, VCCD)


def test_command_line_fails_without_data(tmp_path):
    assert measure.main(["read", "--folder", str(tmp_path), "--vccd", "1.8"]) == 1
    assert measure.main(["write_read", "--folder", str(tmp_path)]) == 1
