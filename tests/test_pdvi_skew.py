"""PDVI skew fit tests."""

import numpy as np
import pytest

from benches import pdvi_skew
from lipsq import spice

PERIOD_PS = 3200.0


def characteristic(skews, up_ua=20.0, dn_ua=20.0, td_ps=15.0):
    skews = np.asarray(skews, dtype=float)
    up_width = np.clip(skews + td_ps, 0, None)
    dn_width = np.clip(td_ps - skews, 0, None)
    return (up_ua * up_width - dn_ua * dn_width) / PERIOD_PS


def test_ideal_detector_gives_its_slopes_and_td():
    fit = pdvi_skew.fit_characteristic(pdvi_skew.SKEWS_PS, characteristic(pdvi_skew.SKEWS_PS))
    assert fit["slope_inner"] == pytest.approx(2 * 20.0 / PERIOD_PS, rel=1e-6)
    assert fit["slope_outer"] == pytest.approx(20.0 / PERIOD_PS, rel=1e-6)
    assert fit["td"] == pytest.approx(15.0, rel=1e-6)
    assert fit["offset"] == pytest.approx(0.0, abs=1e-9)


def test_longer_td_is_not_halved():
    fit = pdvi_skew.fit_characteristic(pdvi_skew.SKEWS_PS, characteristic(pdvi_skew.SKEWS_PS, td_ps=30.0))
    assert fit["td"] == pytest.approx(30.0, rel=1e-6)
    assert fit["slope_inner"] == pytest.approx(2 * 20.0 / PERIOD_PS, rel=1e-6)


@pytest.mark.parametrize("up_ua, dn_ua", [(22.0, 18.0), (18.0, 22.0)])
def test_unequal_branches_in_both_orders(up_ua, dn_ua):
    currents = characteristic(pdvi_skew.SKEWS_PS, up_ua=up_ua, dn_ua=dn_ua)
    fit = pdvi_skew.fit_characteristic(pdvi_skew.SKEWS_PS, currents)
    assert fit["slope_up"] == pytest.approx(up_ua / PERIOD_PS, rel=1e-6)
    assert fit["slope_dn"] == pytest.approx(dn_ua / PERIOD_PS, rel=1e-6)
    assert fit["slope_inner"] == pytest.approx((up_ua + dn_ua) / PERIOD_PS, rel=1e-6)
    assert fit["slope_outer"] == pytest.approx(20.0 / PERIOD_PS, rel=1e-6)
    assert fit["td"] == pytest.approx(15.0, rel=1e-6)


def test_swapped_sign_is_refused():
    with pytest.raises(ValueError, match="swapped"):
        pdvi_skew.fit_characteristic(pdvi_skew.SKEWS_PS, -characteristic(pdvi_skew.SKEWS_PS))


def test_dead_zone_is_refused():
    skews = np.asarray(pdvi_skew.SKEWS_PS, dtype=float)
    currents = 20.0 * np.sign(skews) * np.clip(np.abs(skews) - 10.0, 0, None) / PERIOD_PS
    with pytest.raises(ValueError, match="dead zone"):
        pdvi_skew.fit_characteristic(skews, currents)


@pytest.mark.parametrize("skews, currents", [
    ([], []),
    ([-60, -40, 0, 40, 60], [1.0, 2.0]),
    ([-60, -40, 0, 40, 60], [-0.4, -0.3, float("nan"), 0.3, 0.4]),
    ([-60, -60, 0, 40, 60], [-0.4, -0.3, 0.0, 0.3, 0.4]),
    ([-30, -3, 0, 3, 30], [-0.3, -0.02, 0.0, 0.02, 0.3]),
    ([[-60, 60]], [[-0.4, 0.4]]),
])
def test_missing_or_garbled_input_is_refused(skews, currents):
    with pytest.raises(ValueError):
        pdvi_skew.fit_characteristic(skews, currents)


def test_too_few_inner_skews_are_refused():
    skews = [-300, -100, -40, 0, 40, 100, 300]
    with pytest.raises(ValueError, match="within"):
        pdvi_skew.fit_characteristic(skews, characteristic(skews))


def test_spread_in_both_orders():
    assert pdvi_skew.spread_percent([19.0, 20.0, 21.0], 20.0) == pytest.approx(10.0)
    assert pdvi_skew.spread_percent([21.0, 20.0, 19.0], 20.0) == pytest.approx(10.0)
    assert pdvi_skew.spread_percent([20.0, 21.0, 19.0], 20.0) == pytest.approx(10.0)


@pytest.mark.parametrize("values, reference", [([20.0], 20.0), ([20.0, float("nan")], 20.0), ([19.0, 21.0], 0.0)])
def test_spread_refuses_bad_input(values, reference):
    with pytest.raises(ValueError):
        pdvi_skew.spread_percent(values, reference)


def test_measures_are_read():
    log = "charge_mid_1        =   -4.39812e-17 from=  5.3e-09 to=  8.5e-09\npower_mid_uw        =  2.81e+01\n"
    values = pdvi_skew.read_measures(log, ["charge_mid_1", "power_mid_uw"])
    assert values == {"charge_mid_1": pytest.approx(-4.39812e-17), "power_mid_uw": pytest.approx(28.1)}


@pytest.mark.parametrize("log", ["", "charge_mid_1 = failed\n", "charge_mid_10 = 1e-15\n", "charge_mid_1 = 1e-15x\n"])
def test_missing_or_failed_measure_is_refused(log):
    with pytest.raises(spice.SpiceError):
        pdvi_skew.read_measures(log, ["charge_mid_1"])


def test_deck_parameters_match_the_plan():
    period, voltages = pdvi_skew.deck_parameters(pdvi_skew.DECK.read_text())
    assert period == pytest.approx(3.2e-9)
    assert voltages == {"low": pytest.approx(0.20), "mid": pytest.approx(0.325), "high": pytest.approx(0.45)}


def test_deck_values_are_set():
    body = pdvi_skew.set_deck_values(pdvi_skew.DECK.read_text(), -12, False)
    assert ".param period=3.2n skew=-12p\n" in body
    assert ".param start=0.5n enable=0\n" in body


def test_deck_without_its_parameters_is_refused():
    with pytest.raises(spice.SpiceError):
        pdvi_skew.set_deck_values(".param period=3.2n\n.param start=0.5n enable=1\n", 0, True)
