"""Behavioural view against the circuit"""

import argparse
import os
import re
import sys
from pathlib import Path

from tolfuse import measure, seq_sim

ROOT = Path(__file__).resolve().parent.parent
VIEW_SOURCES = ("views/tolfuse.sv", "benches/view_timing.sv")

# DOUT words of the bench's reads in order: a first read that sets DOUT, five
# plain reads, and the read raised 2 ns after PGM falls
WORDS = (0xAA, 0x55, 0xAA, 0x55, 0xAA, 0x55, 0xAA)
PLAIN = range(1, 6)
HELD = 6


class TimingError(Exception):
    pass


def circuit_reads(path, vccd, v2v):
    """([(DOUT-valid delay after RD in s, word)], program recovery in s) of the circuit's run.

    A read's DOUT is valid at the last DOUT crossing of VCCD/2 between its RD edge and
    the next one (the last read: the end of the run). The recovery runs from PGM
    falling through VCCD/2 to RDROW0 rising through V2V/2 after it.
    """
    try:
        table = measure.load_table(path)
        time = measure.need(table, "time", path)
        douts = [measure.need(table, f"dout{bit}", path) for bit in range(measure.COLUMNS)]
        starts = measure.strobes(time, measure.need(table, "rd", path), vccd / 2)
        pgm = measure.need(table, "pgm", path)
        row = measure.need(table, "xdut.rdrow0", path)
        words = measure.sample_words(time, douts, starts, vccd / 2, time[-1])
    except measure.MeasureError as error:
        raise TimingError(str(error)) from None
    if len(starts) != len(WORDS):
        raise TimingError(f"{path}: {len(starts)} reads found, {len(WORDS)} expected")

    reads = []
    for index, start in enumerate(starts):
        stop = starts[index + 1] if index + 1 < len(starts) else time[-1]
        worst, count = measure.access_time(time, douts, [start], vccd / 2, stop)
        reads.append((worst if count else None, words[index]))

    falls = measure.crossings(time, pgm, vccd / 2, -1)
    if len(falls) != 1:
        raise TimingError(f"{path}: PGM falls {len(falls)} times, once expected")
    rises = measure.crossings(time, row, v2v / 2, +1)
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise TimingError(f"{path}: RDROW0 never rises after PGM falls")
    return reads, rises[0] - falls[0]


def view_reads(text):
    """[(DOUT-valid delay after RD in ns, word)] from the view bench's log; None where DOUT never changed or is unknown."""
    reads = {}
    for line in text.splitlines():
        if not line.startswith("read "):
            continue
        match = re.fullmatch(r"read (\d+) valid (none|\d+\.\d+) word ([0-9a-fA-FxXzZ]{2})", line.strip())
        if match is None:
            raise TimingError(f"unreadable view line {line!r}")
        index = int(match[1])
        if index in reads:
            raise TimingError(f"read {index} logged twice")
        word = int(match[3], 16) if re.fullmatch(r"[0-9a-fA-F]{2}", match[3]) else None
        delay = None if match[2] == "none" or word is None else float(match[2])
        reads[index] = (delay, word)
    if sorted(reads) != list(range(len(WORDS))):
        raise TimingError(f"the view logged reads {sorted(reads)}, {len(WORDS)} expected")
    return [reads[index] for index in range(len(WORDS))]


def figures(circuit, view, recovery_ns):
    """The bench's figures from the circuit's reads (s) and the view's (ns)."""
    timed = [*PLAIN, HELD]
    errors = sum(bin(word ^ wanted).count("1") for (_, word), wanted in zip(circuit, WORDS))
    errors += sum(8 if word is None else bin(word ^ wanted).count("1") for (_, word), wanted in zip(view, WORDS))
    errors += sum(circuit[index][0] is None for index in timed) + sum(view[index][0] is None for index in timed)
    if errors:
        return {"errors": errors}
    access = max(circuit[index][0] for index in PLAIN) * 1e9
    held = circuit[HELD][0] * 1e9
    view_access = max(view[index][0] for index in PLAIN)
    view_held = view[HELD][0]
    return {
        "errors": 0,
        "t_access_ns": round(access, 3),
        "t_held_ns": round(held, 3),
        "t_recovery_ns": round(recovery_ns, 3),
        "view_access_ns": round(view_access, 3),
        "view_held_ns": round(view_held, 3),
        "access_margin_ns": round(view_access - access, 3),
        "held_margin_ns": round(view_held - held, 3),
    }


def run_view(folder):
    """Run the view bench in Icarus in folder and return its log."""
    sources = [ROOT / source for source in VIEW_SOURCES]
    try:
        seq_sim.simulate(sources, folder, "view_timing", "reads", "view_timing")
    except seq_sim.SimError as error:
        raise TimingError(f"view bench: {error}") from None
    return (Path(folder) / "view_timing.log").read_text()


def level(name, given):
    if given is not None:
        return given
    text = os.environ.get(f"SIGNOFF_{name.upper()}", "")
    try:
        value = float(text)
    except ValueError:
        raise TimingError(f"{name.upper()} is not set (SIGNOFF_{name.upper()} or --{name})") from None
    if value <= 0:
        raise TimingError(f"{name.upper()} is {value} V")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="The behavioural view's DOUT timing against the circuit's.")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vccd", type=float)
    parser.add_argument("--v2v", type=float)
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    try:
        vccd, v2v = level("vccd", args.vccd), level("v2v", args.v2v)
        print(f"view_timing: circuit run in {folder}", file=sys.stderr)
        circuit, recovery = circuit_reads(folder / "view_timing.dat", vccd, v2v)
        print("view_timing: running the view in Icarus", file=sys.stderr)
        view = view_reads(run_view(folder / "view"))
    except TimingError as error:
        print(f"view_timing: error: {error}", file=sys.stderr)
        return 1
    for index, ((delay, word), (view_delay, view_word)) in enumerate(zip(circuit, view)):
        circuit_text = "no DOUT edge" if delay is None else f"{delay * 1e9:.2f} ns"
        view_text = "never valid" if view_delay is None else f"{view_delay:.2f} ns"
        print(f"view_timing: read {index}: circuit {word:02x} after {circuit_text}, view "
              f"{'xx' if view_word is None else f'{view_word:02x}'} after {view_text}", file=sys.stderr)
    for name, value in figures(circuit, view, recovery * 1e9).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
