"""Datasheet tables"""

from pathlib import Path

import pytest

from tolfuse import datasheet
from tolfuse.datasheet import DatasheetError

CASES = Path(__file__).parent / "cases"


def test_reads_every_value_by_row_and_corner():
    values = datasheet.read_values(CASES / "values_small.csv")
    assert values["threshold_verify"]["tt"] == [8.31, 8.23]
    assert values["threshold_verify_mismatch"]["ff sample 2"] == [6.57]


def test_spread_takes_the_extremes_and_the_typical_range():
    values = datasheet.read_values(CASES / "values_small.csv")
    low, typical, high = datasheet.spread(values["threshold_verify"])
    assert (low, typical, high) == (6.79, (8.23, 8.31), 10.0)


@pytest.mark.parametrize("order", [[1.0, 3.0], [3.0, 1.0]])
def test_spread_in_either_order(order):
    assert datasheet.spread({"ss": order, "tt": [2.0]}) == (1.0, (2.0, 2.0), 3.0)
    assert datasheet.by_corner({"ss": order}) == {"ss": (1.0, 3.0)}


def test_a_row_without_a_typical_corner_has_no_typical():
    assert datasheet.spread({"ss": [4.0]})[1] is None


def test_sweep_sorts_by_the_swept_value():
    values = datasheet.read_values(CASES / "values_small.csv")
    points = datasheet.sweep({key: part for key, part in values["program_current_min"].items() if key.startswith("ss")}, "vpgm")
    assert points == [(4.75, 11.98, 11.98), (5.25, 13.66, 13.66)]
    with pytest.raises(DatasheetError):
        datasheet.sweep({"ss": [1.0]}, "vpgm")


def test_corner_and_temperature_of_a_where():
    assert datasheet.corner_of("tt temp=-40.0") == "tt"
    assert datasheet.qualifier("tt temp=-40.0", "temp") == -40.0


def test_table_names_limit_figures_and_source():
    values = datasheet.read_values(CASES / "values_small.csv")
    limits = [{"name": "threshold_verify", "about": "Verify threshold", "min": 5.0, "max": 15.0, "unit": "kohm"},
              {"name": "model_agreement", "about": "Model", "max": 15, "unit": "%"}]
    text = datasheet.characteristics(values, limits, "a test run")
    assert "   * - Verify threshold\n     - 5 to 15\n     - 6.79\n     - 8.23 to 8.31\n     - 10\n" in text
    assert "no figure in this run" in text
    assert "Written by tolfuse/datasheet.py" in text


def test_stretch_goal_is_the_larger_deviation_from_typical():
    # 8 kohm typical, 6 and 11 kohm at the extremes: 25 % below, 37.5 % above
    for low, high, expected in ((6.0, 11.0, "37.5"), (5.0, 9.0, "37.5")):
        values = {"verify_typical": {"tt": [8.0]}, "threshold_verify": {"tt": [8.0], "ss": [high], "ff": [low]}}
        limits = [{"name": "verify_typical", "stretch": True, "min": 5.0, "max": 15.0}]
        text = datasheet.characteristics(values, limits, "a test run")
        assert f"     - {expected}\n     - %" in text
        assert "Verify threshold at" not in text


def test_a_sequencer_row_names_its_one_run():
    text = datasheet.characteristics({"sequencer_hold_fast": {"tt": [0.17]}},
                                     [{"name": "sequencer_hold_fast", "about": "Hold slack", "min": 0, "unit": "ns"}], "a test run")
    assert "     - 0.17\n     - \n     - 0.17\n     - ns\n     - ff, -40 C, 1.95 V Liberty\n" in text


def test_every_locked_row_is_read():
    names = [row["name"] for row in datasheet.rows(Path(__file__).parent.parent)]
    assert "threshold_verify" in names and "power_up_link_current" in names


@pytest.mark.parametrize("text", ["row,where,value\nthreshold_verify,tt,eight\n", "name,value\nx,1\n", "row,where,value\n"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        datasheet.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")


# margin settings

def ideal_models():
    from test_model import ideal
    from tolfuse import model
    return {corner: model.Corner(ideal(), corner) for corner in datasheet.CORNERS}


def test_model_margins_of_every_setting_and_corner():
    # (loads / legs) 8.7 kohm less the 500 ohm read NMOS of the ideal corner
    thresholds = datasheet.model_margins(ideal_models())
    for corner in datasheet.CORNERS:
        assert thresholds["00"][corner] == pytest.approx(8.2, rel=1e-6)
        assert thresholds["01"][corner] == pytest.approx(6.025, rel=1e-6)
        assert thresholds["10"][corner] == pytest.approx(11.1, rel=1e-6)
        assert thresholds["11"][corner] == pytest.approx(13.42, rel=1e-6)


@pytest.mark.parametrize("din1, din0", [(11.2, 11.6), (11.6, 11.2)])
def test_transistor_margins_span_both_sides_in_either_order(din1, din0):
    values = datasheet.read_values(CASES / "values_small.csv")
    figures = {f"r_{msel}_{side}_kohm": 1.0 for msel in ("01", "10", "11") for side in ("din1", "din0")}
    figures.update({"r_10_din1_kohm": din1, "r_10_din0_kohm": din0})
    spans = datasheet.transistor_margins(values, {"ff": dict(figures), "ss": dict(figures)})
    assert spans["00"] == {"tt": (8.23, 8.31), "ss": (10.0, 10.0), "ff": (6.79, 6.79)}
    assert spans["10"] == {"ss": (11.2, 11.6), "ff": (11.2, 11.6)}
    assert list(spans["10"]) == ["ss", "ff"]
    assert datasheet.transistor_margins(values)["11"] == {}


def test_transistor_margins_need_the_verify_row():
    with pytest.raises(DatasheetError, match="threshold_verify"):
        datasheet.transistor_margins({"threshold_normal": {"tt": [0.2]}})


def test_margin_plot_is_written(tmp_path):
    values = datasheet.read_values(CASES / "values_small.csv")
    path = datasheet.margin_plot(datasheet.model_margins(ideal_models()), datasheet.transistor_margins(values),
                                 tmp_path / "plot_margin_threshold.png")
    assert path.read_bytes().startswith(b"\x89PNG")
