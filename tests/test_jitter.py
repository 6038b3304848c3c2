import math

import numpy as np
import pytest

from lipsq import jitter

CARRIER = 5.0e9
KVCO = 2.7e9
KPD = 13e-6 / math.pi
FILTER = {"resistance": 4.6e3, "c1": 36e-12, "c2": 1.2e-12}


def plan_loop():
    return jitter.charge_pump_open_loop(KPD * 1.55, KVCO, FILTER["resistance"], FILTER["c1"], FILTER["c2"], 16, 300e6)


def impedance(freq):
    return jitter.filter_impedance(freq, **FILTER)


def test_white_frequency_noise_of_a_free_running_oscillator():
    # L(f) = -80 dBc/Hz at 1 MHz falling 20 dB a decade: S = h / f^2 integrates to h (1/f1 - 1/f2)
    freq = jitter.grid()
    h = float(jitter.phase_psd_from_dbc(-80.0)) * 1e12
    budget = jitter.integrate(freq, [jitter.Source("ring", "oscillator", h / freq ** 2)], None, CARRIER)
    expected = math.sqrt(h * (1 / 1e4 - 1 / 1e8)) / (2 * math.pi * CARRIER) * 1e12
    print(f"free-running white FM: {budget.total_ps:.4f} ps against {expected:.4f} ps")
    assert budget.total_ps == pytest.approx(expected, rel=2e-3)
    assert budget.shares_ps["ring"] == pytest.approx(budget.total_ps)


def test_flat_source_passes_an_open_loop_unchanged():
    freq = jitter.grid()
    assert jitter.shaping("oscillator", freq, np.zeros(freq.size), 16, None, None, None) == pytest.approx(1.0)
    budget = jitter.integrate(freq, [jitter.Source("floor", "oscillator", np.full(freq.size, 1e-14))], None, CARRIER)
    expected = math.sqrt(1e-14 * (1e8 - 1e4)) / (2 * math.pi * CARRIER) * 1e12
    assert budget.total_ps == pytest.approx(expected, rel=1e-3)


def test_twice_the_current_noise_is_six_db_more():
    low = jitter.current_noise_dbc(CARRIER, 0.58, 1e-7, 1e6)
    high = jitter.current_noise_dbc(CARRIER, 0.58, 2e-7, 1e6)
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert jitter.current_noise_dbc(CARRIER, 0.58, 1e-7, 2e6) - low == pytest.approx(-20 * math.log10(2))


def test_first_ringsrc_figure():
    # 485 pA/rtHz on 3.57 mA is 1.36e-7 a root hertz, -71 dBc/Hz at 1 MHz through 0.58
    assert jitter.current_noise_dbc(CARRIER, 0.58, 1.36e-7, 1e6) == pytest.approx(-71.1, abs=0.1)


def test_phase_density_and_dbc_round_trip():
    assert float(jitter.phase_psd_from_dbc(-90.0)) == pytest.approx(2e-9)
    assert float(jitter.dbc_from_phase_psd(2e-9)) == pytest.approx(-90.0)
    with pytest.raises(jitter.BudgetError):
        jitter.dbc_from_phase_psd(0.0)


def test_loop_shapes_of_each_kind():
    freq = jitter.grid()
    loop = plan_loop()(freq)
    margin = jitter.check_open_loop(freq, loop)
    assert 55 < margin < 80

    # the oscillator is suppressed well inside the loop and passes far outside it
    oscillator = jitter.shaping("oscillator", freq, loop, 16, KVCO, KPD, impedance(freq))
    assert oscillator[0] < 1e-4
    assert oscillator[-1] == pytest.approx(1.0, rel=0.05)

    # the reference is multiplied by N inside the loop
    reference = jitter.shaping("reference", freq, loop, 16, KVCO, KPD, impedance(freq))
    assert reference[0] == pytest.approx(256, rel=0.01)
    assert reference[-1] < 10

    # a detector current is (N / Kpd)^2 |L / (1 + L)|^2, which checks the 2 pi of Kvco
    kpd = KPD * 1.55
    detector = jitter.shaping("detector", freq, loop, 16, KVCO, kpd, impedance(freq))
    expected = (16 / kpd) ** 2 * np.abs(loop / (1 + loop)) ** 2 * np.abs(1 + 1j * freq / 300e6) ** 2
    assert detector == pytest.approx(expected, rel=1e-9)


def test_control_source_equals_the_oscillator_source_it_makes():
    freq = jitter.grid()
    volts = np.full(freq.size, 1e-16)
    control = jitter.Source("vmid", "control", volts)
    oscillator = jitter.Source("same", "oscillator", volts * (KVCO / freq) ** 2)
    budget = jitter.integrate(freq, [control, oscillator], plan_loop(), CARRIER, 16, KVCO, KPD, impedance)
    assert budget.shares_ps["vmid"] == pytest.approx(budget.shares_ps["same"], rel=1e-9)
    assert budget.total_ps == pytest.approx(math.sqrt(2) * budget.shares_ps["vmid"], rel=1e-9)
    assert budget.percent("vmid") == pytest.approx(50.0)


def test_allowances_add_in_rss():
    freq = jitter.grid()
    budget = jitter.integrate(freq, [], None, CARRIER,
                              allowances=[jitter.Allowance("dividers", 0.3, "estimate"),
                                          jitter.Allowance("buffers", 0.4, "estimate")])
    assert budget.total_ps == pytest.approx(0.5)


def test_filter_resistor_noise_at_low_frequency():
    # below the zero C1 and C2 divide the resistor's voltage
    density = jitter.resistor_noise_at_control(np.array([1.0]), 4.6e3, 36e-12, 1.2e-12, 26.85)
    expected = 4 * 1.380649e-23 * 300.0 * 4.6e3 * (36 / 37.2) ** 2
    assert density[0] == pytest.approx(expected, rel=1e-6)
    far = jitter.resistor_noise_at_control(np.array([1e10]), 4.6e3, 36e-12, 1.2e-12, 26.85)
    assert far[0] < 1e-3 * density[0]


def test_filter_impedance_ends():
    low = jitter.filter_impedance(np.array([1.0]), **FILTER)[0]
    assert abs(low) == pytest.approx(1 / (2 * math.pi * 37.2e-12), rel=1e-3)
    high = jitter.filter_impedance(np.array([1e11]), **FILTER)[0]
    assert abs(high) == pytest.approx(1 / (2 * math.pi * 1e11 * 1.2e-12), rel=0.05)


def test_swapped_loop_sign_is_rejected():
    freq = jitter.grid()
    loop = plan_loop()
    with pytest.raises(jitter.BudgetError):
        jitter.integrate(freq, [], lambda f: -loop(f), CARRIER, 16, KVCO, KPD, impedance)


@pytest.mark.parametrize("carrier, kvco, kpd", [
    (5.0, KVCO, KPD),
    (CARRIER, 2.7, KPD),
    (CARRIER, KVCO, 4.1),
])
def test_wrong_units_are_rejected(carrier, kvco, kpd):
    freq = jitter.grid()
    source = jitter.Source("vmid", "control", np.full(freq.size, 1e-16))
    with pytest.raises(jitter.BudgetError):
        jitter.integrate(freq, [source], None, carrier, 16, kvco, kpd, impedance)


def test_a_dbc_figure_is_not_a_density():
    with pytest.raises(jitter.BudgetError):
        jitter.Source("ring", "oscillator", np.full(10, -90.0))
    with pytest.raises(jitter.BudgetError):
        jitter.Source("ring", "pll", np.full(10, 1e-12))


def test_grid_must_span_the_band():
    freq = np.logspace(5, 8, 100)
    with pytest.raises(jitter.BudgetError):
        jitter.integrate(freq, [jitter.Source("ring", "oscillator", np.ones(100) * 1e-14)], None, CARRIER)


def test_source_needs_its_gains():
    freq = jitter.grid()
    with pytest.raises(jitter.BudgetError):
        jitter.integrate(freq, [jitter.Source("vmid", "control", np.full(freq.size, 1e-16))], None, CARRIER)


def test_edge_jitter_density_integrates_to_its_variance():
    fref, sigma = 312.5e6, 0.3e-12
    freq = np.linspace(1.0, fref / 2, 1001)
    psd = jitter.edge_jitter_psd(freq, fref, sigma)
    assert np.trapezoid(psd, freq) == pytest.approx((2 * np.pi * fref * sigma) ** 2, rel=1e-3)
    assert jitter.edge_jitter_psd(freq, fref, 2 * sigma)[0] == pytest.approx(4 * psd[0])


@pytest.mark.parametrize("sigma", [-1e-12, float("nan"), 0.3])
def test_garbled_edge_jitter_fails(sigma):
    with pytest.raises(jitter.BudgetError):
        jitter.edge_jitter_psd(np.array([1e6]), 312.5e6, sigma)


def test_supply_noise_density_of_known_pushing():
    freq = np.array([1e5, 1e6])
    psd = jitter.supply_noise_phase_psd(freq, 1e9, 10e-9)
    assert psd == pytest.approx((1e9 * 10e-9) ** 2 / freq ** 2)
    assert jitter.supply_noise_phase_psd(freq, -1e9, 10e-9) == pytest.approx(psd)
    with pytest.raises(jitter.BudgetError):
        jitter.supply_noise_phase_psd(freq, 1e9, -1e-9)
