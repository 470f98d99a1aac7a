"""Read model and its characterisation"""

import json
import math

import numpy as np
import pytest
from scipy import optimize

from tolfuse import characterise, model
from tolfuse.characterise import CharacteriseError
from tolfuse.model import ModelError

CASES = __import__("pathlib").Path(__file__).resolve().parent / "cases"

I_WEAK = 30e-6
I_STRONG = 100e-6
R_ON = 500.0
R_REFERENCE = 8.7e3


def ideal(offset=0.0, t_dev=1e-6, sigma=None, noise=0.0):
    """Parameters of ideal current loads, a linear read NMOS and a resistive reference."""
    voltage = np.linspace(0, 2.0, 401)

    # Every load runs out of headroom over the top 0.1 V, as a PMOS does near V2V.
    headroom = np.clip((2.0 - voltage) / 0.1, 0, 1)
    drain = np.linspace(0, 2.0, 21)
    source = np.linspace(0, 2.0, 11)
    nmos = (drain[None, :] - source[:, None]) / R_ON
    capacitance = {"wire": 20e-15, "devices": 20e-15, "hold": 200e-15}
    parameters = {
        "voltage": voltage.tolist(),
        "load": {"strong_bl": (I_STRONG * headroom).tolist(), "strong_blb": (I_STRONG * headroom).tolist(),
                 "weak_bl": (I_WEAK * headroom).tolist(), "weak_blb": (I_WEAK * headroom).tolist()},
        "read_nmos": {"drain": drain.tolist(), "source": source.tolist(), "bl": nmos.tolist(), "blb": nmos.tolist()},
        "reference": {"load": (8 * I_WEAK * headroom).tolist(), "legs": (voltage / (R_REFERENCE / 8)).tolist()},
        "capacitance": {"bl": capacitance, "blb": capacitance, "ref": {key: 8 * value for key, value in capacitance.items()}},
        "t_dev": {"normal": t_dev, "verify": t_dev},
        "offset": {"normal": offset, "verify": offset},
    }
    if sigma is not None:
        parameters["offset_sigma"] = dict(sigma)
        parameters["noise"] = {"normal": noise, "verify": noise}
    return parameters


@pytest.fixture
def ideal_corners(monkeypatch):
    corners = {name: model.Corner(ideal(sigma={"normal": 2e-3, "verify": 3e-3}), name) for name in model.CORNERS}
    monkeypatch.setattr(model, "_corners", corners)
    return corners


# development

def test_develop_follows_the_rc_charge_exactly():
    voltage = np.linspace(0, 1, 101)
    resistance, current, capacitance = 5e3, 100e-6, 200e-15
    for time in (0.1e-9, 1e-9, 3e-9, 20e-9):
        exact = current * resistance * (1 - math.exp(-time / (resistance * capacitance)))
        assert model.develop(voltage, current - voltage / resistance, capacitance, time) == pytest.approx(exact, rel=1e-9)


def test_develop_settles_and_never_passes_the_zero():
    voltage = np.linspace(0, 1, 11)
    assert model.develop(voltage, 1e-4 - voltage * 2e-4, 1e-15, 1e-6) == pytest.approx(0.5, abs=1e-9)
    assert model.develop(voltage, -np.ones(11) * 1e-6, 1e-15, 1e-6) == 0.0


def test_develop_fails_past_its_table():
    with pytest.raises(ModelError, match="end of its table"):
        model.develop(np.linspace(0, 1, 11), np.ones(11) * 1e-3, 1e-15, 1e-6)


# thresholds

def test_settled_verify_threshold_in_closed_form():
    corner = model.Corner(ideal())
    assert corner.threshold("verify") == pytest.approx(R_REFERENCE - R_ON, rel=1e-6)
    assert corner.threshold("verify", side="blb") == pytest.approx(R_REFERENCE - R_ON, rel=1e-6)


def test_settled_normal_threshold_in_closed_form():
    corner = model.Corner(ideal(offset=2e-3))
    assert corner.threshold("normal") == pytest.approx(200 + 2e-3 / I_STRONG, rel=1e-6)
    assert corner.threshold("normal", r_partner=1e3) == pytest.approx(1e3 + 2e-3 / I_STRONG, rel=1e-6)


def test_short_development_in_closed_form():
    # with equal time constants on both sides the unsettled threshold is still R_ref - R_on
    corner = model.Corner(ideal(t_dev=2e-9))
    r_total = 6e3 + R_ON
    exact = I_WEAK * r_total * (1 - math.exp(-2e-9 / (r_total * 240e-15)))
    assert corner.bitline(6e3, "verify", "bl") == pytest.approx(exact, rel=1e-6)
    assert corner.threshold("verify") == pytest.approx(R_REFERENCE - R_ON, rel=1e-5)


def test_offset_sign_moves_the_threshold_its_way():
    plain = model.Corner(ideal()).threshold("verify")
    higher = model.Corner(ideal(offset=5e-3)).threshold("verify")
    lower = model.Corner(ideal(offset=-5e-3)).threshold("verify")
    assert higher == pytest.approx(plain + 5e-3 / I_WEAK, rel=1e-6)
    assert lower == pytest.approx(plain - 5e-3 / I_WEAK, rel=1e-6)

    # a normal read with the BLB link blown drives INP - INN the other way
    assert model.Corner(ideal(offset=2e-3)).threshold("normal", side="blb") == pytest.approx(200 - 2e-3 / I_STRONG, rel=1e-6)
    assert model.Corner(ideal(offset=-2e-3)).threshold("normal", side="blb") == pytest.approx(200 + 2e-3 / I_STRONG, rel=1e-6)


# verify margin settings

def margin_closed_form(msel, r_on=R_ON):
    loads, legs = model.MARGIN_SETTINGS[msel]
    return loads / legs * R_REFERENCE - r_on


def test_default_setting_is_the_plain_verify_prediction():
    corner = model.Corner(ideal(offset=1e-3))
    assert corner.threshold("verify", msel="00") == corner.threshold("verify")
    assert corner.reference("00") == corner.reference()


@pytest.mark.parametrize("msel, expected", [("01", 6025.0), ("10", 11100.0), ("11", 13420.0)])
def test_settled_margin_thresholds_in_closed_form(msel, expected):
    # (loads / legs) 8.7 kohm less the 500 ohm read NMOS
    corner = model.Corner(ideal())
    assert margin_closed_form(msel) == pytest.approx(expected)
    assert corner.threshold("verify", msel=msel) == pytest.approx(expected, rel=1e-6)
    assert corner.threshold("verify", side="blb", msel=msel) == pytest.approx(expected, rel=1e-6)


def test_margin_setting_leaves_a_normal_read_alone():
    corner = model.Corner(ideal(offset=2e-3))
    assert corner.threshold("normal", msel="11") == corner.threshold("normal")


def test_fewer_legs_keep_the_time_constants_equal():
    # With every load on, a leg's share of REF and the bitline at threshold share one time constant.
    corner = model.Corner(ideal(t_dev=2e-9))
    for msel in ("10", "11"):
        assert corner.threshold("verify", msel=msel) == pytest.approx(margin_closed_form(msel), rel=1e-5)


def test_fewer_loads_in_a_short_development():
    # six loads into eight legs: REF charges at 6 I_w through R_ref / 8 and 8 C_BL
    t_dev, c_bitline = 2e-9, 240e-15
    corner = model.Corner(ideal(t_dev=t_dev))
    r_legs = R_REFERENCE / 8
    v_ref = 6 * I_WEAK * r_legs * (1 - math.exp(-t_dev / (r_legs * 8 * c_bitline)))

    def difference(r_link):
        r_total = r_link + R_ON
        return I_WEAK * r_total * (1 - math.exp(-t_dev / (r_total * c_bitline))) - v_ref

    exact = optimize.brentq(difference, 1e3, 20e3, xtol=1e-6)
    assert corner.threshold("verify", msel="01") == pytest.approx(exact, rel=1e-5)
    assert abs(exact / margin_closed_form("01") - 1) > 0.01


def test_read_resistance_and_formula_of_a_linear_read_nmos():
    parameters = ideal()
    table = np.asarray(parameters["read_nmos"]["bl"])
    parameters["read_nmos"]["blb"] = (table * R_ON / 1500.0).tolist()
    corner = model.Corner(parameters)
    assert corner.read_resistance("bl") == pytest.approx(R_ON, rel=1e-6)
    assert corner.read_resistance("blb") == pytest.approx(1500.0, rel=1e-6)
    for msel in model.MARGIN_SETTINGS:
        assert corner.margin_formula(msel, "bl") == pytest.approx(margin_closed_form(msel), rel=1e-6)
        assert corner.margin_formula(msel, "blb") == pytest.approx(margin_closed_form(msel, 1500.0), rel=1e-6)


def test_formula_at_unit_ratio_is_the_default_threshold(ideal_corners):
    assert model.margin_ratio("00") == 1.0
    assert model.margin_formula("tt", "00") == pytest.approx(model.threshold("verify", "tt"), rel=1e-9)
    assert model.margin_formula("ss", "11", side="blb") == pytest.approx(13420.0, rel=1e-6)
    assert model.read_resistance("ff") == pytest.approx(R_ON, rel=1e-6)
    assert model.threshold("verify", "tt", msel="10") == pytest.approx(11100.0, rel=1e-6)


@pytest.mark.parametrize("msel", ["02", "1", "", "001", "ab", 1, None, b"01"])
def test_bad_margin_setting_fails(ideal_corners, msel):
    with pytest.raises(ModelError, match="margin setting"):
        model.threshold("verify", "tt", msel=msel)
    with pytest.raises(ModelError, match="margin setting"):
        model.margin_formula("tt", msel)


def test_committed_parameter_file_orders_the_settings():
    for name, corner in model.load_parameters().items():
        thresholds = {msel: corner.threshold("verify", msel=msel) for msel in model.MARGIN_SETTINGS}
        assert thresholds["01"] < thresholds["00"] < thresholds["10"] < thresholds["11"], name
        assert corner.threshold("verify", msel="00") == corner.threshold("verify"), name
        assert 1e3 < corner.read_resistance() < 5e3, name
        assert corner.margin_formula("00") == pytest.approx(thresholds["00"], rel=1e-9), name
        for msel in ("01", "10", "11"):
            assert corner.margin_formula(msel) == pytest.approx(thresholds[msel], rel=0.05), (name, msel)


# bit error

def test_bit_error_is_half_at_the_threshold_and_falls_above_it():
    corner = model.Corner(ideal(sigma={"normal": 2e-3, "verify": 3e-3}))
    at = corner.threshold("verify")
    assert corner.bit_error(at, "verify") == pytest.approx(0.5, abs=1e-5)

    # one sigma above: 3 mV more on the bitline is 100 ohm at 30 uA
    assert corner.bit_error(at + 100, "verify") == pytest.approx(0.158655, rel=1e-4)
    assert corner.bit_error(at - 100, "verify") == pytest.approx(0.841345, rel=1e-4)
    assert 0 < corner.bit_error(at + 600, "verify") < 1e-8
    normal = corner.threshold("normal")
    assert corner.bit_error(normal + 20, "normal") == pytest.approx(0.158655, rel=1e-4)


def test_noise_adds_to_the_offset_sigma():
    corner = model.Corner(ideal(sigma={"normal": 3e-3, "verify": 3e-3}, noise=4e-3))
    assert corner.sigma("verify") == pytest.approx(5e-3)


def test_sigma_takes_the_larger_mode_in_either_order():
    first = model.Corner(ideal(sigma={"normal": 2e-3, "verify": 5e-3}))
    second = model.Corner(ideal(sigma={"normal": 5e-3, "verify": 2e-3}))
    assert first.sigma() == pytest.approx(5e-3)
    assert second.sigma() == pytest.approx(5e-3)


def test_public_functions_use_the_corner_tables(ideal_corners):
    assert model.threshold("verify", "ss") == pytest.approx(R_REFERENCE - R_ON, rel=1e-6)
    assert model.sigma_v("tt", "normal") == pytest.approx(2e-3)
    assert model.sigma_v("tt") == pytest.approx(3e-3)
    assert 0 <= model.bit_error(r_blown=6e3, mode="normal", corner="ss") < 1e-100


def test_unknown_corner_and_mode_name_the_allowed_values(ideal_corners):
    with pytest.raises(ValueError, match="corners are: tt, ss, ff, slown_cold, slowp_cold"):
        model.bit_error(6e3, "normal", "nokit")
    with pytest.raises(ValueError, match="modes are: normal, verify"):
        model.bit_error(6e3, "fast", "tt")
    with pytest.raises(ValueError, match="sides are: bl, blb"):
        model.threshold("verify", "tt", side="left")


def test_negative_resistance_stops(ideal_corners):
    with pytest.raises(ValueError, match="0 ohm or more"):
        model.bit_error(-1.0, "verify", "tt")
    with pytest.raises(ValueError, match="0 ohm or more"):
        model.bit_error(6e3, "normal", "tt", r_partner=-200)
    with pytest.raises(ValueError, match="0 ohm or more"):
        model.bit_error(float("nan"), "verify", "tt")


# parameter file

def write_file(path, corners):
    path.write_text(json.dumps({"note": "test", "corners": corners}))
    return path


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="make characterise"):
        model.load_parameters(tmp_path / "model_corners.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_corners.json"
    path.write_text('{"corners": {"tt": ')
    with pytest.raises(ModelError, match="garbled"):
        model.load_parameters(path)


def test_parameter_file_with_a_short_table_fails(tmp_path):
    corners = {name: ideal(sigma={"normal": 1e-3, "verify": 1e-3}) for name in model.CORNERS}
    corners["ff"]["load"]["weak_bl"] = corners["ff"]["load"]["weak_bl"][:-1]
    with pytest.raises(ModelError, match="ff.load.weak_bl"):
        model.load_parameters(write_file(tmp_path / "short.json", corners))


def test_parameter_file_without_a_corner_or_its_sigma_fails(tmp_path):
    corners = {name: ideal(sigma={"normal": 1e-3, "verify": 1e-3}) for name in model.CORNERS}
    assert set(model.load_parameters(write_file(tmp_path / "whole.json", corners))) == set(model.CORNERS)
    del corners["slowp_cold"]
    with pytest.raises(ModelError, match="no parameters for slowp_cold"):
        model.load_parameters(write_file(tmp_path / "four.json", corners))
    corners["slowp_cold"] = ideal()
    with pytest.raises(ModelError, match="slowp_cold has no offset sigma"):
        model.load_parameters(write_file(tmp_path / "nosigma.json", corners))


def test_committed_parameter_file_loads_and_answers():
    corners = model.load_parameters()
    for name, corner in corners.items():
        assert 5e3 < corner.threshold("verify") < 15e3, name
        assert 0 < corner.sigma() < 20e-3, name
    probability = model.Corner(json.loads(model.PARAMETER_FILE.read_text())["corners"]["ss"]).bit_error(6e3, "normal")
    assert 0 <= probability < 1e-6


# characterisation parsers

def test_spice_numbers():
    assert characterise.spice_number("20f") == pytest.approx(20e-15)
    assert characterise.spice_number("8.7k") == pytest.approx(8700)
    assert characterise.spice_number("3.37013e-15") == pytest.approx(3.37013e-15)
    assert characterise.spice_number("1meg") == pytest.approx(1e6)
    assert characterise.spice_number("2m") == pytest.approx(2e-3)
    for garbled in ("", "f20", "1.2.3", "{c}"):
        with pytest.raises(CharacteriseError):
            characterise.spice_number(garbled)


def test_read_table_and_nested_sweep():
    table = characterise.read_table(CASES / "model_table.dat", ["v-sweep", "v(sl2)", "i(vbl)"])
    drain, source, blocks = characterise.sweep_grid(table["v-sweep"], table["v(sl2)"], "case")
    assert drain.tolist() == [0.0, 0.5, 1.0]
    assert source.tolist() == [0.0, 0.2]
    assert table["i(vbl)"].reshape(blocks, 3)[1].tolist() == pytest.approx([-20e-6, 30e-6, 80e-6])


def test_read_table_fails_on_garbled_input(tmp_path):
    with pytest.raises(CharacteriseError, match="no such data file"):
        characterise.read_table(tmp_path / "none.dat", ["v-sweep"])
    text = (CASES / "model_table.dat").read_text()
    for name, broken, message in (("word", text.replace("5.1000000000e-05", "5.1x"), "unreadable"),
                                  ("short", text.replace(" 1.0200000000e-04 ", " "), "columns"),
                                  ("nan", text.replace("5.1000000000e-05", "nan"), "not finite"),
                                  ("empty", text.splitlines()[0], "no data rows")):
        path = tmp_path / f"{name}.dat"
        path.write_text(broken)
        with pytest.raises(CharacteriseError, match=message):
            characterise.read_table(path, ["v-sweep", "i(vblb)"])
    with pytest.raises(CharacteriseError, match="no column i\\(vref\\)"):
        characterise.read_table(CASES / "model_table.dat", ["i(vref)"])


def test_ragged_nested_sweep_fails():
    scale = np.array([0.0, 0.5, 1.0, 0.0, 0.5])
    with pytest.raises(CharacteriseError, match="whole inner sweeps"):
        characterise.sweep_grid(scale, np.zeros(5), "case")


def test_printed_values():
    log = "t_dev_verify = 1.5e-08\nconst.c_open = -4.4e-13\nt_dev_verify = 1.6e-08\nother_t_dev_verify = 9\n"
    assert characterise.printed(log, "t_dev_verify") == pytest.approx(1.6e-8)
    assert characterise.printed(log, "c_open") == pytest.approx(-4.4e-13)
    with pytest.raises(CharacteriseError, match="was not printed"):
        characterise.printed(log, "t_gap_verify")
    with pytest.raises(CharacteriseError, match="offset_v = failed"):
        characterise.printed("offset_v = failed\n", "offset_v")


def test_log_failures():
    characterise.check_log("run simulation interrupted\nr_kohm = 8.3\n", "log")
    for bad in ("Error: unknown subckt: xsa\n", "Simulation interrupted due to error!\n", "r_kohm = failed\n",
                "Warning from checkvalid: vector c_open_bl is not available or has zero length.\n"):
        with pytest.raises(CharacteriseError, match="ngspice reports"):
            characterise.check_log(bad, "log")


def test_wire_capacitance_sums_the_net_through_includes():
    text = characterise.included(CASES / "model_cells.spice")
    assert characterise.wire_capacitance(text, "tolfuse_array", "BL4", "case") == pytest.approx(14e-15)
    assert characterise.wire_capacitance(text, "tolfuse_array", "blb4", "case") == pytest.approx(15.5e-15)
    with pytest.raises(CharacteriseError, match="no capacitor on PD4"):
        characterise.wire_capacitance(text, "tolfuse_array", "PD4", "case")
    with pytest.raises(CharacteriseError, match="no subcircuit tolfuse_ref"):
        characterise.wire_capacitance(text, "tolfuse_ref", "REF", "case")
    with pytest.raises(CharacteriseError, match="no such netlist"):
        characterise.included(CASES / "model_none.spice")


def test_mismatch_header():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 method=trap klu\n.temp 27\n"
    drawn = characterise.mismatch_header(header, 1007)
    assert ".param MC_MM_SWITCH=1\n" in drawn and ".param MC_PR_SWITCH=0\n" in drawn
    assert ".option seed=1007 method=trap klu\n" in drawn
    with pytest.raises(CharacteriseError, match="MC_MM_SWITCH"):
        characterise.mismatch_header(header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 1007)


def test_bench_outside_signoff_exits_non_zero(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert characterise.main(["bench"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_collect_fails_without_every_corner(tmp_path):
    folder = tmp_path / "run" / "tt"
    folder.mkdir(parents=True)
    parameters = ideal(sigma={"normal": 1e-3, "verify": 1e-3})
    parameters["corner"] = "tt"
    (folder / "model_corner.json").write_text(json.dumps(parameters))
    assert characterise.main(["collect", str(tmp_path / "run"), "--output", str(tmp_path / "out.json")]) == 1
    assert not (tmp_path / "out.json").exists()
