"""Crossing corners script"""

import tomllib
from pathlib import Path

import pytest

from tolfuse import crossings

ROOT = Path(__file__).resolve().parents[1]


def load():
    return (tomllib.loads((ROOT / "signoff" / "tolfuse.toml").read_text()),
            tomllib.loads((ROOT / "signoff" / "tolfuse.limits.toml").read_text()))


def test_configuration_holds_the_crossings_and_the_rows():
    project, limits = load()
    text = crossings.configuration(project, limits)
    config = tomllib.loads(text)
    assert [corner["name"] for corner in config["corner"]] == [corner["name"] for corner in crossings.CORNERS]
    fs = next(corner for corner in config["corner"] if corner["name"] == "fs_hot")
    assert (fs["process"], fs["temp"], fs["vdd"]) == ("fs", 125, 5.5)
    rows = {row["name"]: row for row in config["spec"]}
    assert rows["program_current_min"]["at"] == {"vpgm": 4.75}
    assert "corners" not in rows["access_time"] and "samples" not in rows["threshold_verify_mismatch"]
    assert "write_read" not in [bench["name"] for bench in config["bench"]]


def test_unknown_bench_fails():
    project, limits = load()
    with pytest.raises(crossings.CrossingError, match="no bench nosuch"):
        crossings.configuration(project, limits, ["read", "nosuch"])


@pytest.mark.parametrize("figure, row, expected", [
    ("4.9", {"min": 5.0, "max": 15.0}, "missed"),
    ("15.1", {"min": 5.0, "max": 15.0}, "missed"),
    ("5.0", {"min": 5.0, "max": 15.0}, "met"),
    ("251", {"max": 250}, "missed"),
    ("-3", {"max": 250}, "met"),
    ("nan?", {"max": 250}, "no figure"),
])
def test_verdict_on_both_sides(figure, row, expected):
    assert crossings.verdict(figure, row) == expected


def test_report_counts_misses():
    values = [("access_time", "ss_cold", "120", "ns"), ("access_time", "fs_hot", "40", "ns")]
    text, missed = crossings.report(values, [{"name": "access_time", "max": 100}], "abc1234", "2026-01-01")
    assert missed == 1
    assert "at most 100 ns" in text and "missed" in text and "abc1234" in text
    assert text.startswith(".. Written by tolfuse/crossings.py")


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(crossings.CrossingError, match="wrote no table"):
        crossings.judged(tmp_path / "values.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("name;value\nx;1\n")
    with pytest.raises(crossings.CrossingError, match="no row, where and value"):
        crossings.judged(garbled)
