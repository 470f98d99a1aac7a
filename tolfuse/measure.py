"""Bench measurements"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

ROWS, COLUMNS = 4, 8

# Read bench order: in each row, verify with DIN 1, verify with DIN 0, then normal,
# so that every read after the first changes every DOUT.
READ_MODES = ("verify1", "verify0", "normal")


class MeasureError(Exception):
    pass


def load_table(path):
    """{vector name: values} of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short to hold a waveform")
    names = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row does not have {len(names)} columns")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): data[:, index] for index, name in enumerate(names)}


def need(table, name, path="data"):
    if name.lower() not in table:
        raise MeasureError(f"{path}: no vector {name}")
    return table[name.lower()]


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (direction +1) or falling (-1), linearly interpolated."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def strobes(time, rd, level):
    starts = crossings(time, rd, level, +1)
    if len(starts) == 0:
        raise MeasureError("RD never rises")
    return starts


def sample_words(time, douts, starts, level, end):
    """The DOUT word just before each next RD rising edge (the last one at end)."""
    words = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else end
        at = np.searchsorted(time, stop - 2e-9) - 1
        if at < 0 or time[at] <= start:
            raise MeasureError(f"no sample after the read at {start * 1e9:.1f} ns")
        words.append(sum(1 << bit for bit, dout in enumerate(douts) if dout[at] > level))
    return words


def access_time(time, douts, starts, level, end):
    """Largest delay from an RD rising edge to the last DOUT crossing before the next RD edge, and its count."""
    worst, count = 0.0, 0
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else end
        for dout in douts:
            for direction in (+1, -1):
                times = crossings(time, dout, level, direction)
                times = times[(times > start) & (times < stop)]
                if len(times):
                    worst = max(worst, times[-1] - start)
                    count += 1
    return worst, count


def checkerboard(row, inverse):
    word = sum(1 << column for column in range(COLUMNS) if (row + column + inverse) % 2)
    return word


# Read bench order, checkerboard then inverse: verify reads with the DIN order swapped
# from row to row, so that every DOUT changes at every read, then the four rows back
# to back in normal mode.
READ_ORDER = (
    ((0, "verify1"), (0, "verify0"), (1, "verify0"), (1, "verify1"),
     (2, "verify1"), (2, "verify0"), (3, "verify0"), (3, "verify1"),
     (0, "normal"), (1, "normal"), (2, "normal"), (3, "normal")),
    ((0, "verify0"), (0, "verify1"), (1, "verify1"), (1, "verify0"),
     (2, "verify0"), (2, "verify1"), (3, "verify1"), (3, "verify0"),
     (3, "normal"), (2, "normal"), (1, "normal"), (0, "normal")),
)


def expected_reads(inverse):
    """DOUT words of one pattern's reads in the order the read bench makes them."""
    words = []
    for row, mode in READ_ORDER[inverse]:
        pattern = checkerboard(row, inverse)
        words.append(pattern ^ 0xFF if mode == "verify0" else pattern)
    return words


def count_errors(found, wanted):
    if len(found) != len(wanted):
        raise MeasureError(f"{len(found)} reads found, {len(wanted)} expected")
    return sum(bin(a ^ b).count("1") for a, b in zip(found, wanted))


def read_peaks(time, current, starts, end):
    """Peak of the link-current envelope (A) in each read, from its RD edge to the next one (the last to end)."""
    peaks = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else end
        inside = (time >= start) & (time < stop)
        if not np.any(inside):
            raise MeasureError(f"no sample in the read at {start * 1e9:.1f} ns")
        peaks.append(float(np.max(current[inside])))
    return peaks


def read_bench(folder, vccd):
    """errors, access time (s), peak link current (A) and per-read peaks of the read bench."""
    path = Path(folder) / "read.dat"
    table = load_table(path)
    time = need(table, "time", path)
    douts = [need(table, f"dout{bit}", path) for bit in range(COLUMNS)]
    starts = strobes(time, need(table, "rd", path), vccd / 2)
    wanted = expected_reads(0) + expected_reads(1)
    if len(starts) != len(wanted):
        raise MeasureError(f"{path}: {len(starts)} reads found, {len(wanted)} expected")
    errors = count_errors(sample_words(time, douts, starts, vccd / 2, time[-1]), wanted)

    # time every read but the first, whose DOUT may already hold its word
    worst, count = access_time(time, douts, starts[1:], vccd / 2, time[-1])
    if count < COLUMNS * (len(starts) - 1):
        print(f"measure: {count} DOUT edges, {COLUMNS * (len(starts) - 1)} expected", file=sys.stderr)
    if count == 0:
        raise MeasureError(f"{path}: no DOUT edge to time")

    links = [values for key, values in table.items() if key.endswith(".imon")]
    if len(links) != 2 * ROWS * COLUMNS:
        raise MeasureError(f"{path}: {len(links)} link currents, {2 * ROWS * COLUMNS} expected")
    current = np.max(np.abs(np.vstack(links)), axis=0)
    return errors, worst, float(np.max(current)), read_peaks(time, current, starts, time[-1])


class BootRead(tuple):
    """(word, margin, blank) of the power-up reader's one line in the tester's log."""

    __slots__ = ()

    def __new__(cls, word, margin, blank):
        return super().__new__(cls, (word, margin, blank))


def write_read_log(path):
    """(pattern, {bit: (pulses, flag)}, read-back) of the write-read tester's log.

    The read-back is {(row, mode): word} where the tester read every row itself, or a
    BootRead where the power-up reader read the word back.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no tester log")
    pattern, bits, reads, boot, ended = None, {}, {}, None, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if words[0] == "pattern" and len(words) == 2 and re.fullmatch(r"[0-9a-fA-F]{8}", words[1]):
            pattern = int(words[1], 16)
        elif words[0] == "bit" and len(words) == 6 and words[2] == "pulses" and words[4] == "flag" and all(w.isdigit() for w in words[1::2][:1] + words[3::2]):
            bits[int(words[1])] = (int(words[3]), int(words[5]))
        elif words[0] == "read" and len(words) == 4 and words[2] in READ_MODES and re.fullmatch(r"[0-9a-fA-F]{2}", words[3]):
            reads[(int(words[1]), words[2])] = int(words[3], 16)
        elif (words[0] == "boot" and len(words) == 7 and words[1::2] == ["word", "margin", "blank"]
              and all(re.fullmatch(r"[0-9a-fA-F]{8}", w) for w in words[2:5:2]) and words[6] in ("0", "1")):
            if boot is not None:
                raise MeasureError(f"{path}:{number}: a second reader line")
            boot = BootRead(int(words[2], 16), int(words[4], 16), int(words[6]))
        elif words[:4] == ["boot", "no", "valid", "after"]:
            raise MeasureError(f"{path}:{number}: the power-up reader raised no VALID ({line.strip()})")
        elif words == ["end"]:
            ended = True
        else:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
    if pattern is None or not ended:
        raise MeasureError(f"{path}: the tester did not finish")
    if boot is not None and reads:
        raise MeasureError(f"{path}: both the tester's and the reader's read-back logged")
    if sorted(bits) != list(range(ROWS * COLUMNS)) or (boot is None and len(reads) != ROWS * len(READ_MODES)):
        raise MeasureError(f"{path}: {len(bits)} bits and {len(reads)} reads logged, 32 and 12 expected")
    return pattern, bits, boot if boot is not None else reads


def write_read_errors(pattern, bits, reads, flagged, retried=()):
    """Wrong final bits in every read mode, wrong flags and wrong pulse counts.

    Bits in flagged must end flagged after four pulses and fail verify, bits in retried
    must take two pulses, and every other bit one. Read back by the power-up reader, every
    bit of the word must equal the pattern, exactly the flagged bits must set their
    margin bits, and BLANK must stay low.
    """
    errors = sum(1 for bit, (_, flag) in bits.items() if flag != (bit in flagged))
    for bit, (pulses, _) in bits.items():
        wanted = 4 if bit in flagged else 2 if bit in retried else 1
        errors += pulses != wanted
    if isinstance(reads, BootRead):
        word, margin, blank = reads
        margin_wanted = sum(1 << bit for bit in flagged)
        return errors + bin(word ^ pattern).count("1") + bin(margin ^ margin_wanted).count("1") + blank
    for row in range(ROWS):
        word = (pattern >> (8 * row)) & 0xFF
        good = sum(1 << column for column in range(COLUMNS) if 8 * row + column not in flagged)
        wanted = {"normal": word, "verify1": word & good, "verify0": ~word & good & 0xFF}
        errors += sum(bin(reads[(row, mode)] ^ value).count("1") for mode, value in wanted.items())
    return errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the tolfuse benches from a run folder.")
    parser.add_argument("bench", choices=["read", "write_read"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vccd", type=float, default=float(os.environ.get("SIGNOFF_VCCD", "0") or 0))
    parser.add_argument("--flagged", default="13", help="bits that must end flagged, with commas")
    parser.add_argument("--retried", default="22", help="bits that must take a second pulse, with commas")
    args = parser.parse_args(argv)
    try:
        if args.bench == "read":
            if args.vccd <= 0:
                raise MeasureError("VCCD is not set (SIGNOFF_VCCD or --vccd)")
            print(f"measure: read bench in {args.folder}", file=sys.stderr)
            errors, access, peak, peaks = read_bench(args.folder, args.vccd)
            for inverse, name in ((0, "checkerboard"), (1, "inverse")):
                for (row, mode), value in zip(READ_ORDER[inverse], peaks[inverse * len(READ_ORDER[0]):]):
                    print(f"measure: {name} row {row} {mode}: peak link current {value * 1e6:.1f} uA", file=sys.stderr)
            print(f"errors = {errors}")
            print(f"t_access_ns = {access * 1e9:.3f}")
            print(f"i_link_peak_ua = {peak * 1e6:.3f}")
        else:
            print(f"measure: write-read log in {args.folder}", file=sys.stderr)
            flagged = {int(word) for word in args.flagged.split(",") if word}
            retried = {int(word) for word in args.retried.split(",") if word}
            pattern, bits, reads = write_read_log(Path(args.folder) / "write_read.txt")
            if isinstance(reads, BootRead):
                word, margin, blank = reads
                print(f"measure: read back by the power-up reader: word {word:08x} margin {margin:08x} blank {blank}", file=sys.stderr)
            else:
                print("measure: read back by the tester, every row in three modes", file=sys.stderr)
            print(f"errors = {write_read_errors(pattern, bits, reads, flagged, retried)}")
            print(f"pulses_total = {sum(pulses for pulses, _ in bits.values())}")
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
