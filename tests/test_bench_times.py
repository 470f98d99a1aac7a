"""Bench run times"""

import pytest

from tolfuse import bench_times


def log(folder, bench, corner, seconds, text="Total analysis time (seconds) = 1\n"):
    path = folder / "spec" / bench / corner / "run.log"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text + (f"Total elapsed time (seconds) = {seconds} \n" if seconds is not None else ""))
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


def test_last_elapsed_line_counts(tmp_path):
    path = log(tmp_path, "read", "tt", 90, text="Total elapsed time (seconds) = 5 \n")
    assert bench_times.seconds(path) == 90.0


def test_unfinished_run_fails(tmp_path):
    log(tmp_path, "read", "tt", None)
    with pytest.raises(bench_times.TimesError, match="did not finish"):
        bench_times.collect(tmp_path)


def test_empty_folder_fails(tmp_path, capsys):
    assert bench_times.main([str(tmp_path)]) == 1
    assert "no run.log" in capsys.readouterr().err
