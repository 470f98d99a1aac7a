"""Verify margin bench and its generated page"""

import json
import re
from pathlib import Path

import pytest

from tolfuse import margins, model
from tolfuse.characterise import CharacteriseError
from tolfuse.margins import MarginError
from test_model import R_ON, ideal

CASES = Path(__file__).parent / "cases"
DECK = Path(__file__).resolve().parent.parent / "benches" / "margin_threshold.sp"

# closed forms of the ideal corner: (loads / legs) 8.7 kohm less the 500 ohm read NMOS
IDEAL_FORMULA = {"01": 6025.0, "10": 11100.0, "11": 13420.0}


# errors

def test_error_is_the_distance_from_the_formula():
    assert margins.error_pct(11000.0, 10000.0) == pytest.approx(10.0)
    assert margins.error_pct(9000.0, 10000.0) == pytest.approx(10.0)
    assert margins.error_pct(20000.0, 10000.0) == pytest.approx(100.0)
    assert margins.error_pct(5000.0, 10000.0) == pytest.approx(50.0)


@pytest.mark.parametrize("measured, expected", [({"din1": 10.5, "din0": 12.0}, 5.0), ({"din1": 10.0, "din0": 12.6}, 5.0),
                                                ({"din1": 10.3, "din0": 12.6}, 5.0), ({"din1": 10.5, "din0": 12.36}, 5.0)])
def test_worst_error_takes_the_worse_side_in_either_order(measured, expected):
    formula = {"din1": 10.0, "din0": 12.0}
    assert margins.worst_error(measured, formula) == pytest.approx(expected)


def test_each_side_is_held_to_its_own_formula():
    # swapped sides would read 0 %
    assert margins.worst_error({"din1": 12.0, "din0": 10.0}, {"din1": 10.0, "din0": 12.0}) == pytest.approx(20.0)


@pytest.mark.parametrize("measured", [{"din1": 10.0}, {"din1": 10.0, "din0": float("nan")}, {"din1": 10.0, "din0": 0.0},
                                      {"din1": 10.0, "din0": "12"}, {"din1": 10.0, "din0": True}])
def test_missing_or_garbled_side_fails(measured):
    with pytest.raises(MarginError):
        margins.worst_error(measured, {"din1": 10.0, "din0": 12.0})


# deck and its log

def test_searched_reads_the_six_thresholds_in_ohm():
    found = margins.searched((CASES / "margin_threshold.log").read_text())
    assert found == pytest.approx({"01_din1": 5612.3, "01_din0": 5587.4, "10_din1": 11834.0, "10_din0": 11902.0,
                                   "11_din1": 14912.0, "11_din0": 15033.0})


def test_a_failed_or_short_search_log_fails():
    text = (CASES / "margin_threshold.log").read_text()
    with pytest.raises(CharacteriseError, match="ngspice reports"):
        margins.searched(text.replace("reads = 4.000000e+01", "r_margin_kohm = failed"))
    with pytest.raises(CharacteriseError, match="r_11_din0_kohm was not printed"):
        margins.searched(text.replace("r_11_din0_kohm = 1.503300e+01\n", ""))
    with pytest.raises(CharacteriseError, match="r_10_din1_kohm"):
        margins.searched(text.replace("r_10_din1_kohm = 1.183400e+01", "r_10_din1_kohm = 1.18x"))
    with pytest.raises(CharacteriseError, match="ngspice reports"):
        margins.searched("Error: unknown subckt: tolfuse\n" + text)


def test_deck_prints_every_figure_the_bench_reads():
    text = DECK.read_text()
    printed = set(re.findall(r"^\s*print (r_\w+_kohm)\s*$", text, re.M))
    assert printed == {f"r_{msel}_{side}_kohm" for msel in margins.SETTINGS for side in margins.SIDES}
    for msel in margins.SETTINGS:
        assert re.search(rf"^\.param .*\bstart_{msel}=", text, re.M)
    assert "r_margin_kohm = failed" in text


# predictions and figures

def test_predictions_of_an_ideal_corner():
    found = margins.predictions(model.Corner(ideal()))
    for side in margins.SIDES:
        assert found[f"r_default_{side}"] == pytest.approx(8200.0, rel=1e-6)
        assert found[f"r_read_{side}"] == pytest.approx(R_ON, rel=1e-6)
        for msel, expected in IDEAL_FORMULA.items():
            assert found[f"formula_{msel}_{side}"] == pytest.approx(expected, rel=1e-6)
            assert found[f"model_{msel}_{side}"] == pytest.approx(expected, rel=1e-6)
    assert margins.start_values(found) == {"start_01": "6025", "start_10": "11100", "start_11": "13420"}


def test_figures_in_kohm_and_percent():
    found = margins.predictions(model.Corner(ideal()))
    measured = {"01_din1": 6025.0 * 1.04, "01_din0": 6025.0 * 0.97, "10_din1": 11100.0 * 0.98, "10_din0": 11100.0 * 1.01,
                "11_din1": 13420.0 * 1.12, "11_din0": 13420.0}
    figures = margins.figures(found, measured)
    assert figures["error_01_pct"] == pytest.approx(4.0, rel=1e-5)
    assert figures["error_10_pct"] == pytest.approx(2.0, rel=1e-5)
    assert figures["error_11_pct"] == pytest.approx(12.0, rel=1e-5)
    assert figures["r_01_din1_kohm"] == pytest.approx(6.266)
    assert figures["r_01_din0_kohm"] == pytest.approx(5.84425)
    assert figures["formula_10_din0_kohm"] == pytest.approx(11.1, rel=1e-6)
    assert figures["model_11_din1_kohm"] == pytest.approx(13.42, rel=1e-6)
    assert figures["r_read_din0_kohm"] == pytest.approx(0.5, rel=1e-6)
    assert set(figures) == set(margins.expected_names())


def test_bench_outside_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert margins.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# generated page

def record(corner, scale=1.0):
    figures = {name: 1.0 * scale for name in margins.expected_names()}
    figures.update({"r_default_din1_kohm": 8.26 * scale, "r_read_din1_kohm": 2.27 * scale, "error_10_pct": 3.5 * scale,
                    "formula_10_din1_kohm": 11.77 * scale, "formula_10_din0_kohm": 11.76 * scale,
                    "r_10_din1_kohm": 11.36 * scale, "r_10_din0_kohm": 11.40 * scale,
                    "model_10_din1_kohm": 11.75 * scale, "model_10_din0_kohm": 11.74 * scale})
    return {"corner": corner, "temp": 27.0, "figures": figures}


def run_folder(root, records):
    for item in records:
        folder = root / "spec" / "margins" / str(item["corner"])
        folder.mkdir(parents=True, exist_ok=True)
        (folder / margins.RECORD).write_text(json.dumps(item))
    (root / "spec" / "table.md").write_text((CASES / "margin_table.md").read_text())
    return root


def test_records_of_every_corner(tmp_path):
    folder = run_folder(tmp_path, [record("ss", 1.2), record("tt"), record("ff", 0.8)])
    found = margins.read_records(folder, ["ss", "tt", "ff"])
    assert found["ss"]["r_10_din1_kohm"] == pytest.approx(11.36 * 1.2)
    assert found["ff"]["error_10_pct"] == pytest.approx(3.5 * 0.8)


def test_missing_duplicate_or_garbled_records_fail(tmp_path):
    with pytest.raises(MarginError, match="no margins run of ff"):
        margins.read_records(run_folder(tmp_path / "two", [record("ss"), record("tt")]), ["ss", "tt", "ff"])
    with pytest.raises(MarginError, match="not asked for: slown_cold"):
        margins.read_records(run_folder(tmp_path / "extra", [record("tt"), record("slown_cold")]), ["tt"])
    short = record("tt")
    del short["figures"]["r_11_din0_kohm"]
    with pytest.raises(MarginError, match="no figure r_11_din0_kohm"):
        margins.read_records(run_folder(tmp_path / "short", [short]), ["tt"])
    folder = run_folder(tmp_path / "garbled", [record("tt")])
    (folder / "spec" / "margins" / "tt" / margins.RECORD).write_text('{"corner": "tt", "figures": ')
    with pytest.raises(MarginError, match="garbled"):
        margins.read_records(folder, ["tt"])
    folder = run_folder(tmp_path / "twice", [record("tt")])
    (folder / "spec" / "again").mkdir()
    (folder / "spec" / "again" / margins.RECORD).write_text(json.dumps(record("tt")))
    with pytest.raises(MarginError, match="second run of corner tt"):
        margins.read_records(folder, ["tt"])


def test_row_labels_of_the_configuration(tmp_path):
    labels = margins.row_labels(CASES / "margin_rows.toml")
    assert labels == {"margin_01": "Verify threshold at MSEL 01", "margin_10": "Verify threshold at MSEL 10",
                      "margin_11": "margin_11"}
    short = tmp_path / "short.toml"
    short.write_text((CASES / "margin_rows.toml").read_text().replace('name = "margin_10"', 'name = "margin_12"'))
    with pytest.raises(MarginError, match="no row margin_10"):
        margins.row_labels(short)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text('[[spec]]\nname = "margin_01\n')
    with pytest.raises(MarginError, match="garbled"):
        margins.row_labels(garbled)
    with pytest.raises(MarginError, match="no such configuration"):
        margins.row_labels(tmp_path / "none.toml")


def status():
    return margins.row_status((CASES / "margin_table.md").read_text(), margins.row_labels(CASES / "margin_rows.toml"))


def test_row_status_from_the_signoff_table():
    assert status() == {"margin_01": ("2.31", "%", "ss", "met on the schematic"),
                        "margin_10": ("11.2", "%", "ss", "missed on the schematic"),
                        "margin_11": ("4.7", "%", "ff", "met on the schematic")}
    text = (CASES / "margin_table.md").read_text().replace("| margin_11 |", "| margin_12 |")
    with pytest.raises(MarginError, match="no row margin_11"):
        margins.row_status(text, margins.row_labels(CASES / "margin_rows.toml"))


def test_page_lists_every_setting_and_corner(tmp_path):
    records = margins.read_records(run_folder(tmp_path, [record("ss", 1.2), record("tt"), record("ff", 0.8)]), ["ss", "tt", "ff"])
    text = margins.page(records, status(), "abc1234", "2026-12-24")
    assert text.startswith(".. Written by tolfuse/margins.py (make margins); do not edit.")
    assert "on 2026-12-24 at commit abc1234" in text
    assert "   * - 10\n     - tt\n     - 11.75 / 11.74\n     - 11.77 / 11.76\n     - 11.36 / 11.40\n     - 3.50\n" in text
    assert "   * - 10\n     - ss\n     - 14.10 / 14.09\n     - 14.12 / 14.11\n     - 13.63 / 13.68\n     - 4.20\n" in text
    assert "   * - tt\n     - 8.26 / 1.00\n     - 2.27 / 1.00\n" in text
    assert "- ``margin_10``: missed on the schematic, worst 11.2 % at ss" in text
    assert text.index("   * - 01\n") < text.index("   * - 10\n") < text.index("   * - 11\n")


def test_document_writes_the_page_and_fails_without_a_table(tmp_path):
    folder = run_folder(tmp_path / "run", [record("ss"), record("tt"), record("ff")])
    output = tmp_path / "margins.rst"
    config = ["--config", str(CASES / "margin_rows.toml")]
    assert margins.main(["document", str(folder), *config, "--output", str(output)]) == 0
    assert "Written by tolfuse/margins.py" in output.read_text()
    (folder / "spec" / "table.md").unlink()
    assert margins.main(["document", str(folder), *config, "--output", str(tmp_path / "none.rst")]) == 1
    assert not (tmp_path / "none.rst").exists()
    assert margins.main(["document", str(folder), *config, "--corners", "nokit", "--output", str(tmp_path / "none.rst")]) == 1
