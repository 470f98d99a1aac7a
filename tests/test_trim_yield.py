"""Trim yield Monte Carlo"""

import types

import numpy as np
import pytest

from tolfuse import trim_yield
from tolfuse.trim_yield import Law, Spread, YieldError


def ideal_model(threshold=8e3, normal_threshold=1e3):
    """A model whose reads are exact: a link reads blown above its mode's threshold."""

    def bit_error(r_blown, mode, corner, r_partner=200.0):
        limit = threshold if mode == "verify" else normal_threshold
        return 1e-30 if r_blown > limit else 1.0

    return types.SimpleNamespace(CORNERS=("tt", "ss"), MODES=("normal", "verify"), bit_error=bit_error,
                                 threshold=lambda mode, corner: threshold)


@pytest.fixture
def tables(monkeypatch):
    monkeypatch.setattr(trim_yield, "model", ideal_model())
    return trim_yield.tabulate()


def test_link_blows_only_at_the_blow_current():
    law = Law(v_program=5.0, r_path=160.0, i_blow=5e-3)
    assert law.blows(839.0)
    assert not law.blows(845.0)
    assert not law.blows(3e3)


def test_every_link_blown_far_above_the_threshold_takes_one_pulse(tables):
    result = trim_yield.run(200, Spread(r_median=1e6, log_sigma=0.0, p_miss=0.0), Law(), 1, tables)
    assert result["word_yield"] == 1.0
    assert result["pulses"] == [1.0, 0.0, 0.0, 0.0]
    assert result["read_error_share"] == 0.0


def test_pulses_that_never_blow_end_flagged_after_four(tables):
    result = trim_yield.run(50, Spread(p_miss=1.0), Law(), 1, tables)
    assert result["word_yield"] == 0.0
    assert result["bit_flag_rate"] == 1.0
    assert result["mean_pulses"] == 4.0


def test_a_partly_blown_link_never_blows_further(tables):
    # 3 kohm carries 1.6 mA at 5 V, below the 5 mA blow current, and reads below 8 kohm
    result = trim_yield.run(50, Spread(r_median=3e3, log_sigma=0.0, p_miss=0.0), Law(), 1, tables)
    assert result["bit_flag_rate"] == 1.0

    # the same link under a law that still blows at 3 kohm is not partly blown
    loose = Law(i_blow=1e-3)
    rng = np.random.default_rng(3)
    spread = Spread(r_median=3e3, log_sigma=1.0, p_miss=0.0)
    _, flagged_loose, _, _ = trim_yield.program(rng, 20000, spread, loose, lambda r: (r < 8e3).astype(float))
    rng = np.random.default_rng(3)
    _, flagged, _, _ = trim_yield.program(rng, 20000, spread, Law(), lambda r: (r < 8e3).astype(float))
    assert flagged_loose.mean() < flagged.mean() - 0.1


def test_missed_pulses_give_a_geometric_count(tables):
    result = trim_yield.run(2000, Spread(r_median=1e6, log_sigma=0.0, p_miss=0.5), Law(), 7, tables)
    expected = [0.5, 0.25, 0.125, 0.0625]
    assert result["pulses"] == pytest.approx(expected, abs=0.01)
    assert result["bit_flag_rate"] == pytest.approx(0.0625, abs=0.005)


def test_the_same_seed_gives_the_same_figures(tables):
    spread = Spread(r_median=10e3, log_sigma=1.0)
    assert trim_yield.run(100, spread, Law(), 5, tables) == trim_yield.run(100, spread, Law(), 5, tables)


def test_a_bit_verified_near_the_threshold_is_counted_at_its_worst_corner(monkeypatch):
    # tt reads a 9 kohm link as blown; ss does not (normal and verify), in both corner orders
    for corners in (("tt", "ss"), ("ss", "tt")):
        fake = ideal_model()

        def bit_error(r_blown, mode, corner, r_partner=200.0):
            limit = {"tt": 8e3, "ss": 10e3}[corner]
            return 1e-30 if r_blown > limit else 1.0

        fake.bit_error = bit_error
        fake.CORNERS = corners
        monkeypatch.setattr(trim_yield, "model", fake)
        tables = trim_yield.tabulate()
        result = trim_yield.run(20, Spread(r_median=9e3, log_sigma=0.0, p_miss=0.0), Law(), 1, tables)
        assert result["word_yield"] == 1.0
        assert result["read_error_share"] == 1.0
        assert result["verify_elsewhere_share"] == 1.0


def test_a_model_probability_out_of_range_fails(monkeypatch):
    fake = ideal_model()
    fake.bit_error = lambda r_blown, mode, corner, r_partner=200.0: float("nan")
    monkeypatch.setattr(trim_yield, "model", fake)
    with pytest.raises(YieldError):
        trim_yield.tabulate()


@pytest.mark.parametrize("words, spread", [(0, Spread()), (10, Spread(log_sigma=-1.0)), (10, Spread(p_miss=1.5))])
def test_bad_arguments_fail(tables, words, spread):
    with pytest.raises(YieldError):
        trim_yield.run(words, spread, Law(), 1, tables)
