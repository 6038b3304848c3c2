"""Block fit tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from lipsq import fit, spice

CASES = Path(__file__).parent / "cases"
PERIOD_S = 3.2e-9


def tap_trace(frequencies_hz, cycles_each, points=60):
    """P0 - P4 as a sine that runs cycles_each cycles at each frequency in turn, on an uneven grid."""
    times, values, start = [], [], 0.0
    rng = np.random.default_rng(7)
    for frequency, cycles in zip(frequencies_hz, cycles_each):
        grid = np.sort(rng.uniform(0, cycles / frequency, cycles * points))
        times.append(start + grid)
        values.append(0.4 * np.sin(2 * math.pi * frequency * grid - 0.3))
        start += cycles / frequency
    return np.concatenate(times), np.concatenate(values)


def test_tap_frequency_of_a_known_sine():
    time, difference = tap_trace([5.0e9], [14])
    assert fit.tap_frequency(time, difference) == pytest.approx(5.0e9, rel=2e-4)


def test_tap_frequency_skips_the_start():
    time, difference = tap_trace([4.0e9, 5.0e9], [3, 10])
    assert fit.tap_frequency(time, difference) == pytest.approx(5.0e9, rel=2e-3)
    assert fit.tap_frequency(time, difference, skip=0) < 4.95e9


def test_tap_frequency_needs_enough_cycles():
    time, difference = tap_trace([5.0e9], [fit.SKIP_CYCLES + fit.COUNT_CYCLES - 1])
    with pytest.raises(ValueError, match="rising edges"):
        fit.tap_frequency(time, difference)


def test_tap_frequency_of_a_garbled_trace_fails():
    time, difference = tap_trace([5.0e9], [14])
    difference[40] = np.nan
    with pytest.raises(ValueError):
        fit.tap_frequency(time, difference)


def test_missing_or_garbled_tap_file_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="no tap waveform"):
        fit.read_taps(tmp_path)
    (tmp_path / "taps.txt").write_text((CASES / "taps_garbled.txt").read_text())
    with pytest.raises(spice.SpiceError, match="garbled"):
        fit.read_taps(tmp_path)


def law(f_top=6.2e9, step=0.095):
    return {band: f_top / (1 + step * band) for band in range(16)}


@pytest.mark.parametrize("target", [6.19e9, 5.0e9, 4.0e9, 3.0e9, 2.6e9])
def test_band_search_finds_the_nearest_band(target):
    table = law()
    band, seen = fit.choose_band(table.__getitem__, target)
    assert band == min(table, key=lambda b: abs(table[b] - target))
    assert len(seen) <= 6


@pytest.mark.parametrize("offset", [+0.004, -0.004])
def test_band_search_between_two_bands_in_both_orders(offset):
    table = law()
    boundary = (table[4] + table[5]) / 2
    band, _ = fit.choose_band(table.__getitem__, boundary * (1 + offset))
    assert band == (4 if offset > 0 else 5)


def test_band_law_fit_returns_its_parameters():
    f_top, step = fit.fit_band_law({band: value for band, value in law().items() if band in (0, 5, 7, 15)})
    assert f_top == pytest.approx(6.2e9, rel=1e-9)
    assert step == pytest.approx(0.095, rel=1e-9)
    assert fit.nearest_band(f_top, step, 5.0e9) == 3
    assert fit.nearest_band(f_top, step, 4.0e9) == 6


@pytest.mark.parametrize("frequencies", [
    {3: 5.0e9},
    {0: 3.0e9, 15: 6.0e9},
    {0: 6.0e9, 15: -1.0},
    {0: 6.0e9, 15: float("nan")},
])
def test_band_law_of_bad_bands_fails(frequencies):
    with pytest.raises(ValueError):
        fit.fit_band_law(frequencies)


@pytest.mark.parametrize("text, rscale, cscale", [
    ("* tt\n.param vdd=0.7\n.param rscale=1.2\n.param cscale=0.8\n.param wire=1.0\n", 1.2, 0.8),
    (".param vdd=0.7 rscale=0.8 cscale=1.2 wire=2\n", 0.8, 1.2),
])
def test_header_parameters(text, rscale, cscale):
    assert fit.header_parameter(text, "rscale") == rscale
    assert fit.header_parameter(text, "cscale") == cscale


@pytest.mark.parametrize("text", [".param vdd=0.7\n", ".param rscale=1\n.param rscale=1.2\n", "* rscale=1.2\n"])
def test_header_without_a_single_parameter_fails(text):
    with pytest.raises(spice.SpiceError):
        fit.header_parameter(text, "rscale")


DETECTOR = {"ip_up_ua": 13.0, "ip_dn_ua": 12.0, "td_ps": 15.0, "kpd_a_per_rad": 12.5e-6 / math.pi,
            "ip_spread_pct": 4.0}


def test_detector_at_the_bench_bias_is_unchanged():
    result = fit.detector_at_replica(DETECTOR, 13e-6, 13e-6)
    assert result["ip_ua"] == pytest.approx(12.5)
    assert result["kpd_a_per_rad"] == pytest.approx(12.5e-6 / math.pi)
    assert result["td_ps"] == 15.0


@pytest.mark.parametrize("unit_up, unit_dn", [(26e-6, 13e-6), (13e-6, 26e-6)])
def test_detector_follows_each_unit_of_the_replica(unit_up, unit_dn):
    result = fit.detector_at_replica(DETECTOR, unit_up, unit_dn)
    assert result["ip_up_ua"] == pytest.approx(13.0 * unit_up / 13e-6)
    assert result["ip_dn_ua"] == pytest.approx(12.0 * unit_dn / 13e-6)
    assert result["kpd_a_per_rad"] == pytest.approx(1.5 * 12.5e-6 / math.pi)


def test_detector_without_a_figure_or_current_fails():
    with pytest.raises(ValueError, match="td_ps"):
        fit.detector_at_replica({k: v for k, v in DETECTOR.items() if k != "td_ps"}, 13e-6, 13e-6)
    with pytest.raises(ValueError):
        fit.detector_at_replica(DETECTOR, 0.0, 13e-6)


def test_ring_deck_sets_the_band_bits():
    text = fit.ring_deck("tt", 5, 0.325, 3e-9, 0.01)
    assert "Vb0 b0 0 {1*supply}" in text
    assert "Vb1 b1 0 {0*supply}" in text
    assert "Vb2 b2 0 {1*supply}" in text
    assert "Vb3 b3 0 {0*supply}" in text
    assert ".param supply={vdd+0.0100}" in text
    assert "Vcontrol control_source 0 0.3250" in text
    for bad in (16, -1, 2.5):
        with pytest.raises(ValueError):
            fit.ring_deck("tt", bad, 0.325, 3e-9)


def test_filter_values_of_the_design_at_a_corner():
    text = (spice.ROOT / "circuits" / "lpf.sp").read_text()
    r, c1, c2 = fit.filter_values(text, 1.2, 0.8)
    assert r == pytest.approx(4.6e3 * 1.2)
    assert c1 == pytest.approx(36e-12 * 0.8)
    assert c2 == pytest.approx(1.2e-12 * 0.8)


def test_filter_values_of_a_garbled_filter_fail():
    with pytest.raises(spice.SpiceError, match="exactly one"):
        fit.filter_values((CASES / "lpf_two_resistors.sp").read_text(), 1.0, 1.0)
    with pytest.raises(spice.SpiceError, match="no subcircuit"):
        fit.filter_values("* empty\n", 1.0, 1.0)


@pytest.mark.parametrize("text, value", [("4.6k", 4.6e3), ("36p", 36e-12), ("1.2e-12", 1.2e-12), ("2meg", 2e6),
                                         ("10", 10.0), ("3mohm", 3e-3)])
def test_spice_numbers(text, value):
    assert fit.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(ValueError):
        fit.spice_number("four")


def test_mean_over_the_counted_cycles():
    time, difference = tap_trace([5.0e9], [14])
    first, last = fit.counted_window(time, difference)
    assert (last - first) == pytest.approx(fit.COUNT_CYCLES / 5.0e9, rel=2e-4)
    current = 13e-6 + 2e-6 * np.sin(2 * math.pi * 5.0e9 * time)
    assert fit.mean_over(time, current, first, last) == pytest.approx(13e-6, rel=1e-3)
    ramp = 1e-6 * time / time[-1]
    assert fit.mean_over(time, ramp, first, last) == pytest.approx(1e-6 * (first + last) / 2 / time[-1], rel=1e-3)


def search(table, targets, trust=fit.TRUST_MARGIN):
    """Run next_bands against a table of band frequencies until it chooses."""
    seen = {}
    while True:
        todo, chosen = fit.next_bands(seen, targets, trust=trust)
        if not todo:
            return chosen, seen
        seen.update({band: table[band] for band in todo})


@pytest.mark.parametrize("target", [6.19e9, 5.0e9, 4.0e9, 3.0e9, 2.6e9])
def test_steered_search_finds_the_nearest_band_and_runs_it(target):
    table = law()
    chosen, seen = search(table, [target])
    nearest = min(table, key=lambda b: abs(table[b] - target))
    assert chosen == {target: nearest}
    assert nearest in seen and 0 in seen and 15 in seen
    assert len(seen) <= 5


@pytest.mark.parametrize("offset", [+0.002, -0.002])
def test_steered_search_between_two_bands_in_both_orders(offset):
    table = law()
    boundary = (table[4] + table[5]) / 2
    chosen, seen = search(table, [boundary * (1 + offset)])
    assert chosen[boundary * (1 + offset)] == (4 if offset > 0 else 5)
    assert 4 in seen and 5 in seen


def test_steered_search_does_not_trust_a_law_that_is_off():
    # bands 1 to 14 run 3 % slower than the law of the end bands, so band 4 is nearest to 5.0 GHz, not band 3
    table = law()
    table.update({band: value * 0.97 for band, value in table.items() if 0 < band < 15})
    target = 5.0e9
    chosen, seen = search(table, [target])
    measured = {band: table[band] for band in seen}
    assert chosen[target] == min(measured, key=lambda b: abs(measured[b] - target))
    assert chosen[target] == min(table, key=lambda b: abs(table[b] - target))


def test_steered_search_serves_two_targets():
    table = law()
    chosen, seen = search(table, [5.0e9, 4.0e9])
    assert chosen == {5.0e9: 3, 4.0e9: 6}
    assert {0, 3, 6, 15} <= set(seen)


def test_steered_search_with_a_bad_law_fails():
    with pytest.raises(ValueError):
        search({band: 5.0e9 for band in range(16)}, [5.0e9])


def fake_ring_runs(monkeypatch, table, gain_per_v=0.9, pushing_per_v=0.3):
    """Ring runs answered from a band table, with a known fine gain and pushing; returns the run names."""
    names = []

    def frequency(self, name, band, vctrl, expected_hz, supply_offset=0.0, retried=False):
        names.append(name)
        self.probes[name] = (13e-6, 12e-6)
        return table[band] * (1 + gain_per_v * (vctrl - fit.VMID) + pushing_per_v * supply_offset)

    monkeypatch.setattr(fit.RingRuns, "frequency", frequency)
    return names


def test_ring_with_pushing_measures_gain_and_pushing(monkeypatch, tmp_path):
    table = law()
    names = fake_ring_runs(monkeypatch, table)
    ring = fit.measure_ring("tt", tmp_path)
    assert ring["band"] == 3
    assert ring["fine_per_v"] == pytest.approx(0.9)
    assert ring["pushing_hz_per_v"] == pytest.approx(0.3 * table[3])
    assert {"supply_down", "supply_up", "kvco_low", "kvco_high"} <= set(names)


def test_ring_without_pushing_leaves_out_the_supply_runs(monkeypatch, tmp_path):
    table = law()
    names = fake_ring_runs(monkeypatch, table)
    ring = fit.measure_ring("tt", tmp_path, pushing=False)
    assert ring["band"] == 3
    assert ring["kvco_hz_per_v"] == pytest.approx(0.9 * table[3])
    assert "pushing_hz_per_v" not in ring
    assert not [name for name in names if name.startswith("supply")]


def test_detector_without_the_spread_keeps_the_other_figures():
    figures = {key: value for key, value in DETECTOR.items() if key != "ip_spread_pct"}
    result = fit.detector_at_replica(figures, 26e-6, 13e-6)
    assert "ip_spread_pct" not in result
    assert result["ip_ua"] == pytest.approx((26.0 + 12.0) / 2)
