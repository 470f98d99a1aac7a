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
    assert "no run.log" in capsys.readouterr().err
