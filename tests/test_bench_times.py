"""Bench run times"""

import os

import pytest

from tolfuse import bench_times

START = 1_800_000_000


def log(folder, bench, corner, seconds, deck=True):
    path = folder / "spec" / bench / corner / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("No. of Data Rows : 10\n")
    os.utime(path, (START + seconds, START + seconds))
    if deck:
        (path.parent / "run.sp").write_text("* deck\n")
        os.utime(path.parent / "run.sp", (START, START))
    return path


def test_sums_each_bench_in_minutes(tmp_path):
    log(tmp_path, "read", "tt", 120)
    log(tmp_path, "read", "ff", 60)
    log(tmp_path, "supply", "tt", 30)
    times = bench_times.collect(tmp_path)
    assert times == {"read": {"tt": 120.0, "ff": 60.0}, "supply": {"tt": 30.0}}
    text, total = bench_times.table(times)
    assert total == pytest.approx(3.5)
    assert "| read | 2 | 3.0 | 2.00 |" in text
    assert text.index("| read") < text.index("| supply")


def test_larger_bench_first_in_either_order(tmp_path):
    log(tmp_path, "read", "tt", 10)
    log(tmp_path, "supply", "tt", 600)
    text, _ = bench_times.table(bench_times.collect(tmp_path))
    assert text.index("| supply") < text.index("| read")


def test_log_older_than_its_deck_fails(tmp_path):
    log(tmp_path, "read", "tt", -5)
    with pytest.raises(bench_times.TimesError, match="older than its deck"):
        bench_times.collect(tmp_path)


def test_log_without_deck_fails(tmp_path):
    log(tmp_path, "read", "tt", 5, deck=False)
    with pytest.raises(bench_times.TimesError, match="no run.sp"):
        bench_times.collect(tmp_path)


def test_empty_folder_fails(tmp_path, capsys):
    assert bench_times.main([str(tmp_path)]) == 1
    assert "no run.log or command.log" in capsys.readouterr().err


def command(folder, bench, corner, seconds, cmd=True, deck_inside=None):
    path = folder / "spec" / bench / corner / "command.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("failures = 0\n")
    os.utime(path, (START + seconds, START + seconds))
    if cmd:
        (path.parent / "command.log.cmd").write_text("cd . && python3 -m tolfuse.seq_sim bench\n")
        os.utime(path.parent / "command.log.cmd", (START, START))
    if deck_inside is not None:
        log(path.parent / "inner", "block", "tt", deck_inside)
    return path


def test_command_benches_count_from_their_command_line(tmp_path):
    log(tmp_path, "read", "tt", 120)
    command(tmp_path, "model", "tt", 90, deck_inside=50)
    command(tmp_path, "model", "ss", 30)
    times = bench_times.collect(tmp_path)
    assert times == {"read": {"tt": 120.0}, "model": {"tt": 90.0, "ss": 30.0}}


def test_command_log_without_its_command_line_fails(tmp_path):
    command(tmp_path, "seq_flow", "tt", 10, cmd=False)
    with pytest.raises(bench_times.TimesError, match="no command.log.cmd"):
        bench_times.collect(tmp_path)


def test_command_log_older_than_its_command_line_fails(tmp_path):
    command(tmp_path, "seq_flow", "tt", -3)
    with pytest.raises(bench_times.TimesError, match="older than its command"):
        bench_times.collect(tmp_path)
