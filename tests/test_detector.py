"""Detector measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from lipsq import detector, spice

PERIOD_PS = 3200.0
CASES = Path(__file__).resolve().parent / "cases"
SKEWS = detector.sweep_skews(detector.INNER_SKEWS_PS, detector.OUTER_SKEWS_PS)[:-1]


def characteristic(skews, up_ua=13.0, dn_ua=13.0, td_ps=15.0):
    skews = np.asarray(skews, dtype=float)
    up_width = np.clip(skews + td_ps, 0, None)
    dn_width = np.clip(td_ps - skews, 0, None)
    return (up_ua * up_width - dn_ua * dn_width) / PERIOD_PS


def test_ideal_detector_gives_its_slopes_and_td():
    fit = detector.fit_characteristic(SKEWS, characteristic(SKEWS))
    assert fit["slope_inner"] == pytest.approx(2 * 13.0 / PERIOD_PS, rel=1e-6)
    assert fit["slope_outer"] == pytest.approx(13.0 / PERIOD_PS, rel=1e-6)
    assert fit["td"] == pytest.approx(15.0, rel=1e-6)
    assert fit["offset"] == pytest.approx(0.0, abs=1e-9)


def test_longer_td_is_not_halved():
    fit = detector.fit_characteristic(SKEWS, characteristic(SKEWS, td_ps=30.0))
    assert fit["td"] == pytest.approx(30.0, rel=1e-6)
    assert fit["slope_inner"] == pytest.approx(2 * 13.0 / PERIOD_PS, rel=1e-6)


@pytest.mark.parametrize("up_ua, dn_ua", [(14.0, 12.0), (12.0, 14.0)])
def test_unequal_branches_in_both_orders(up_ua, dn_ua):
    fit = detector.fit_characteristic(SKEWS, characteristic(SKEWS, up_ua=up_ua, dn_ua=dn_ua))
    assert fit["slope_up"] == pytest.approx(up_ua / PERIOD_PS, rel=1e-6)
    assert fit["slope_dn"] == pytest.approx(dn_ua / PERIOD_PS, rel=1e-6)
    assert fit["slope_inner"] == pytest.approx((up_ua + dn_ua) / PERIOD_PS, rel=1e-6)
    assert fit["td"] == pytest.approx(15.0, rel=1e-6)


def test_outer_fit_needs_no_inner_skews():
    skews = detector.sweep_skews((), detector.END_SKEWS_PS)[:-1]
    fit = detector.fit_outer(skews, characteristic(skews, up_ua=12.0))
    assert fit["slope_up"] == pytest.approx(12.0 / PERIOD_PS, rel=1e-6)
    assert "slope_inner" not in fit


def test_offset_sign_follows_the_shift():
    fit = detector.fit_characteristic(SKEWS, characteristic(np.asarray(SKEWS) - 2.0))
    assert fit["offset"] == pytest.approx(2.0, rel=1e-6)


def test_swapped_sign_is_refused():
    with pytest.raises(ValueError, match="swapped"):
        detector.fit_characteristic(SKEWS, -characteristic(SKEWS))


def test_dead_zone_is_refused():
    skews = np.asarray(SKEWS, dtype=float)
    currents = 13.0 * np.sign(skews) * np.clip(np.abs(skews) - 10.0, 0, None) / PERIOD_PS
    with pytest.raises(ValueError, match="dead zone"):
        detector.fit_characteristic(skews, currents)


@pytest.mark.parametrize("skews, currents", [
    ([], []),
    ([-60, -40, 0, 40, 60], [1.0, 2.0]),
    ([-60, -40, 0, 40, 60], [-0.4, -0.3, float("nan"), 0.3, 0.4]),
    ([-60, -60, 0, 40, 60], [-0.4, -0.3, 0.0, 0.3, 0.4]),
    ([[-60, 60]], [[-0.4, 0.4]]),
])
def test_missing_or_garbled_input_is_refused(skews, currents):
    with pytest.raises(ValueError):
        detector.fit_characteristic(skews, currents)


def test_too_few_inner_skews_are_refused():
    skews = [-300, -40, 0, 40, 300]
    with pytest.raises(ValueError, match="within"):
        detector.fit_characteristic(skews, characteristic(skews))


def test_narrow_td_takes_the_three_nearest_skews():
    skews = [-300, -40, -2, 0, 2, 40, 300]
    fit = detector.fit_characteristic(skews, characteristic(skews, td_ps=3.0))
    assert fit["td"] == pytest.approx(3.0, rel=1e-6)
    assert fit["slope_inner"] == pytest.approx(2 * 13.0 / PERIOD_PS, rel=1e-6)


def test_spread_in_both_orders():
    assert detector.spread_percent([12.35, 13.0, 13.65], 13.0) == pytest.approx(10.0)
    assert detector.spread_percent([13.65, 13.0, 12.35], 13.0) == pytest.approx(10.0)


@pytest.mark.parametrize("values, reference", [([13.0], 13.0), ([13.0, float("nan")], 13.0), ([12.0, 14.0], 0.0)])
def test_spread_refuses_bad_input(values, reference):
    with pytest.raises(ValueError):
        detector.spread_percent(values, reference)


def test_gain_per_radian():
    # 2 Ip/T per second of skew is Ip/pi per radian
    slope = 2 * 13.0 / PERIOD_PS
    assert detector.gain_per_radian(slope, 312.5e6) == pytest.approx(13e-6 / math.pi, rel=1e-9)
    with pytest.raises(ValueError):
        detector.gain_per_radian(float("nan"), 312.5e6)


def test_measures_are_read_from_a_log():
    log = (CASES / "pdvi_skew_mid.log").read_text()
    values = detector.read_measures(log, ["charge_mid_3", "power_mid_uw"])
    assert values == {"charge_mid_3": pytest.approx(-6.9607e-16), "power_mid_uw": pytest.approx(38.4806)}


@pytest.mark.parametrize("log", ["", "charge_mid_1 = failed\n", "charge_mid_10 = 1e-15\n",
                                 "charge_mid_1 = 1e-15x\n", "charge_mid_1 = 1e-15\ncharge_mid_1 = 2e-15\n"])
def test_missing_failed_or_repeated_measure_is_refused(log):
    with pytest.raises(spice.SpiceError):
        detector.read_measures(log, ["charge_mid_1"])


def test_lock_cycles_that_differ_are_refused():
    skews = [-40, 0, 40, 0]
    currents = detector.settled_currents(skews, [-1.0, 0.1, 1.0, 0.105], PERIOD_PS, "mid")
    assert currents == {-40: pytest.approx(-1e3 / PERIOD_PS), 0: pytest.approx(0.1e3 / PERIOD_PS),
                        40: pytest.approx(1e3 / PERIOD_PS)}
    with pytest.raises(spice.SpiceError, match="differ"):
        detector.settled_currents(skews, [-1.0, 0.1, 1.0, 0.5], PERIOD_PS, "mid")
    with pytest.raises(ValueError):
        detector.settled_currents([-40, 0, 40], [-1.0, 0.1, 1.0], PERIOD_PS, "mid")


def test_worst_leakage_in_both_orders():
    small = {"pd": 0.5, "fd": 1.0}
    large = {"pd": -0.5, "fd": -4.0}
    assert detector.worst_leakage({"a": {"low": small, "high": large}}) == (pytest.approx(-4.5), "a", "high")
    assert detector.worst_leakage({"a": {"low": large, "high": small}}) == (pytest.approx(-4.5), "a", "low")
    with pytest.raises(ValueError):
        detector.worst_leakage({"a": {"low": {"pd": float("nan"), "fd": 0.0}}})
    with pytest.raises(ValueError):
        detector.worst_leakage({})


def test_worst_leakage_sums_the_named_blocks():
    currents = {"a": {"low": {"pd": 1.0, "fd": 2.0, "preset": -8.0}}}
    assert detector.worst_leakage(currents)[0] == pytest.approx(3.0)
    assert detector.worst_leakage(currents, ("pd", "fd", "preset"))[0] == pytest.approx(-5.0)


def test_corner_temperature_is_read():
    assert detector.corner_temperature(spice.header("ss")) == pytest.approx(125.0)
    assert detector.corner_temperature(spice.header("ff")) == pytest.approx(-40.0)
    with pytest.raises(spice.SpiceError):
        detector.corner_temperature("* tt\n.param vdd=0.7\n")
    with pytest.raises(spice.SpiceError):
        detector.corner_temperature(".temp 25\n.temp 125\n")


def test_clock_edges_follow_the_skews():
    line = detector.clock_pwl("Vi", "i", [(100, 1700), (3300, 4900)], vdd="0.7")
    assert line == "Vi i 0 pwl(0p 0.7 80p 0.7 100p 0 1680p 0 1700p 0.7 3280p 0.7 3300p 0 4880p 0 4900p 0.7)"
    with pytest.raises(ValueError):
        detector.clock_pwl("Vi", "i", [(100, 1700), (1710, 3000)])


def test_skew_deck_measures_every_cycle():
    skews = detector.sweep_skews((), (40,))
    deck = detector.skew_deck("tt", ["low", "high"], skews, PERIOD_PS, "* cells")
    assert deck.startswith("PDVI skew sweep\n")
    assert deck.count(" pdvi\n") == 2
    assert "Vlow vlow 0 0.2\n" in deck and "Vhigh vhigh 0 0.45\n" in deck
    assert deck.count(".meas tran charge_") == 2 * len(skews)
    assert f".tran {detector.MAX_STEP} " in deck
    with pytest.raises(ValueError, match="longer cycle"):
        detector.skew_deck("tt", ["mid"], detector.sweep_skews((), (300,)), detector.SWEEP_CYCLE_PS, "* cells")


def test_leakage_deck_holds_both_detectors_at_each_level():
    deck = detector.leakage_deck("tt", 125, "* cells")
    assert ".temp 125" in deck
    assert deck.count(" pdvi\n") == 3 and deck.count(" fd\n") == 3 and deck.count(" lpf\n") == 3
    assert deck.count(".meas tran leak_") == 3 * 3 * 3


def test_cycle_windows_join_and_centre_on_their_edges():
    windows = detector.cycle_windows([350, 850, 1850], [500, 1000, 3200])
    assert windows == [(100, 600), (600, 1350), (1350, 3450)]


def test_skew_deck_with_cycles_of_their_own():
    skews = [0, -200, 0, 200, 0]
    deck = detector.skew_deck("tt", ["mid"], skews, 500.0, "* cells", [1000.0, 1000.0, 500.0, 1000.0, PERIOD_PS])
    assert deck.count(".meas tran charge_mid_") == len(skews)
    assert "Vrefsource refsource 0 pwl(0p {vdd} 330p {vdd} 350p 0 580p 0 600p {vdd} " in deck
    assert ".meas tran charge_mid_1 integ i(Vmid) from=600p to=1350p" in deck
    # a leading I edge falls in the cycle before, which must be long too
    with pytest.raises(ValueError, match="longer cycle"):
        detector.skew_deck("tt", ["mid"], skews, 500.0, "* cells", [500.0, 1000.0, 500.0, 1000.0, PERIOD_PS])
    with pytest.raises(ValueError, match="longer cycle"):
        detector.skew_deck("tt", ["mid"], skews, 500.0, "* cells", [1000.0, 1000.0, 500.0, 500.0, PERIOD_PS])
    with pytest.raises(ValueError, match="length"):
        detector.skew_deck("tt", ["mid"], skews, 500.0, "* cells", [1000.0])


@pytest.mark.parametrize("up_ua, dn_ua", [(14.0, 12.0), (12.0, 14.0)])
def test_near_lock_figures_of_an_ideal_detector(up_ua, dn_ua):
    by_skew = dict(zip(SKEWS, characteristic(SKEWS, up_ua=up_ua, dn_ua=dn_ua)))
    figures = detector.near_lock_figures(by_skew, 1e12 / PERIOD_PS)
    assert figures["ip_up_ua"] == pytest.approx(up_ua, rel=1e-6)
    assert figures["ip_dn_ua"] == pytest.approx(dn_ua, rel=1e-6)
    assert figures["td_ps"] == pytest.approx(15.0, rel=1e-6)
    slope = (up_ua + dn_ua) / PERIOD_PS
    assert figures["kpd_a_per_rad"] == pytest.approx(slope * 1e-6 / 1e-12 * PERIOD_PS * 1e-12 / (2 * math.pi))


def test_near_lock_figures_refuse_a_garbled_sweep():
    by_skew = dict(zip(SKEWS, characteristic(SKEWS)))
    with pytest.raises(ValueError):
        detector.near_lock_figures({skew: -value for skew, value in by_skew.items()}, 1e12 / PERIOD_PS)
    by_skew[SKEWS[0]] = float("nan")
    with pytest.raises(ValueError):
        detector.near_lock_figures(by_skew, 1e12 / PERIOD_PS)
