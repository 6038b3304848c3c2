"""Loop model tests."""

import dataclasses
import math

import numpy as np
import pytest

from lipsq import model

DESIGN_IP = 13e-6
DESIGN_R = 4.6e3
DESIGN_C1 = 36e-12
DESIGN_C2 = 1.2e-12
PASSIVES = [(1.0, 1.0), (1.2, 1.2), (0.8, 0.8), (1.2, 0.8), (0.8, 1.2)]
LOCKED = {"phase_error_s": 0.0, "vctrl_v": 0.325, "vc1_v": 0.325, "freq_offset_hz": 0.0}


def design_loop(fref_hz=312.5e6, rscale=1.0, cscale=1.0, **changes):
    """The design's loop, with M·Rvi giving fc = fref/53 from fc = Kpd·R·Kvco/N.

    Rvi follows the filter resistor, so Kvco falls as rscale rises.
    """
    kpd = DESIGN_IP / math.pi
    kvco = (fref_hz / 53) * 16 / (kpd * DESIGN_R * rscale)
    loop = model.Loop(fref_hz=fref_hz, kvco_hz_per_v=kvco, ip_a=DESIGN_IP, td_s=15e-12, kpd_a_per_rad=kpd,
                      r_ohm=DESIGN_R * rscale, c1_f=DESIGN_C1 * cscale, c2_f=DESIGN_C2 * cscale)
    return dataclasses.replace(loop, **changes)


def second_order_loop(damping, fref_hz=312.5e6, omega_n=2 * math.pi * 2e6, **changes):
    """Type-II loop without C2, ring pole or sampling: L = ωn²(1 + 2ζs/ωn)/s²."""
    r, ip = 4.6e3, 13e-6
    kpd = ip / math.pi
    gain = (2 * damping * omega_n / r)
    kvco = gain * 16 / (kpd * 2 * math.pi)
    c1 = gain / omega_n ** 2
    loop = model.Loop(fref_hz=fref_hz, kvco_hz_per_v=kvco, ip_a=ip, td_s=0.2 / fref_hz, kpd_a_per_rad=kpd,
                      r_ohm=r, c1_f=c1, c2_f=0.0, pole_hz=math.inf, sampling="none")
    return dataclasses.replace(loop, **changes)


def trajectory_bandwidth(loop, step_s=0.05e-15, cycles=2000):
    """-3 dB frequency of the closed loop taken from a small step of the time-stepped loop."""
    errors = model.phase_step_trajectory(loop, step_s, LOCKED, cycles)
    response = np.diff(np.concatenate([[0.0], errors])) / step_s
    freq = np.geomspace(loop.fref_hz * 1e-4, loop.fref_hz / 3, 3000)
    delay = np.exp(-2j * np.pi * np.outer(freq / loop.fref_hz, np.arange(cycles)))
    closed = 1 - delay @ response
    below = np.nonzero(np.abs(closed) ** 2 < 0.5)[0]
    return freq[below[0]]


def test_second_order_loop_with_damping_one_gives_1_21_fc():
    loop = second_order_loop(1.0)
    omega_n = 2 * math.pi * 2e6
    assert model.crossover_hz(loop) == pytest.approx(omega_n * math.sqrt(2 + math.sqrt(5)) / (2 * math.pi),
                                                     rel=1e-4)
    assert model.bandwidth_hz(loop) == pytest.approx(omega_n * math.sqrt(3 + math.sqrt(10)) / (2 * math.pi),
                                                     rel=1e-4)
    assert model.bandwidth_hz(loop) / model.crossover_hz(loop) == pytest.approx(1.206, abs=0.002)
    assert model.phase_margin_deg(loop) == pytest.approx(math.degrees(math.atan(2 * math.sqrt(2 + math.sqrt(5)))),
                                                         abs=0.01)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_doubled_or_halved_gain_moves_the_bandwidth(factor):
    nominal = second_order_loop(1.0)
    changed = dataclasses.replace(nominal, kpd_a_per_rad=nominal.kpd_a_per_rad * factor)
    ratio = model.bandwidth_hz(changed) / model.bandwidth_hz(nominal)
    assert abs(ratio - 1) > 0.3
    assert (ratio > 1) == (factor > 1)


@pytest.mark.parametrize("fref_hz", [250e6, 312.5e6])
@pytest.mark.parametrize("rscale, cscale", PASSIVES)
def test_design_values_give_the_planned_margin_and_bandwidth(fref_hz, rscale, cscale):
    loop = design_loop(fref_hz, rscale, cscale)
    bandwidth, margin = model.bandwidth_hz(loop), model.phase_margin_deg(loop)
    print(f"fref {fref_hz / 1e6} MHz, passives {rscale}/{cscale}: "
          f"bandwidth {bandwidth / 1e6:.3f} MHz, margin {margin:.2f} deg")
    assert 62.0 <= margin <= 69.0
    assert 6.5e6 <= bandwidth <= 9.0e6
    assert 1.35 <= bandwidth / model.crossover_hz(loop) <= 1.6


def test_doubled_oscillator_gain_leaves_the_planned_bandwidth():
    loop = design_loop()
    doubled = dataclasses.replace(loop, kvco_hz_per_v=2 * loop.kvco_hz_per_v)
    assert model.bandwidth_hz(doubled) > 9.0e6
    halved = dataclasses.replace(loop, kvco_hz_per_v=loop.kvco_hz_per_v / 2)
    assert model.bandwidth_hz(halved) < 6.5e6


def test_ring_pole_costs_margin():
    loop = design_loop(sampling="none")
    without = dataclasses.replace(loop, pole_hz=math.inf)
    fc = model.crossover_hz(loop)
    lost = model.phase_margin_deg(without) - model.phase_margin_deg(loop)
    assert lost == pytest.approx(math.degrees(math.atan(fc / 300e6)), abs=0.1)


def test_hold_and_delay_models_add_half_a_period_of_lag():
    loop = design_loop()
    impulse = model.phase_margin_deg(loop)
    for sampling in ("hold", "delay"):
        held = dataclasses.replace(loop, sampling=sampling)
        fc = model.crossover_hz(held)
        assert impulse - model.phase_margin_deg(held) == pytest.approx(180 * fc / loop.fref_hz, abs=0.3)


@pytest.mark.parametrize("fref_hz, rscale", [(250e6, 1.0), (312.5e6, 1.2), (312.5e6, 0.8)])
def test_time_stepped_loop_matches_the_impulse_model(fref_hz, rscale):
    loop = design_loop(fref_hz, rscale, rscale)
    stepped = trajectory_bandwidth(loop)
    assert stepped == pytest.approx(model.bandwidth_hz(loop), rel=0.01)
    held = model.bandwidth_hz(dataclasses.replace(loop, sampling="hold"))
    assert abs(stepped / held - 1) > 0.05


@pytest.mark.parametrize("start_ps", [20.0, -20.0, 60.0, -60.0])
def test_step_decays_with_the_right_sign(start_ps):
    loop = design_loop()
    start = dict(LOCKED, phase_error_s=start_ps * 1e-12)
    errors = model.phase_step_trajectory(loop, 0.0, start, 400)
    assert errors[0] == pytest.approx(start_ps * 1e-12)
    assert abs(errors[1]) < abs(errors[0])
    assert np.sign(errors[1]) == np.sign(errors[0])
    assert abs(errors[-1]) < 0.01 * abs(errors[0])


def test_reference_step_advances_the_reference():
    loop = design_loop()
    errors = model.phase_step_trajectory(loop, 10e-12, dict(LOCKED, phase_error_s=2e-12), 3)
    assert errors[0] == pytest.approx(12e-12)


def test_lagging_divider_raises_the_control_voltage():
    loop = design_loop()
    segment = model._Segment(loop, 0.0)
    state = (0.0, 0.0, 0.0, 0.0)
    for start, stop, amps in model._detector_pulses(loop, 20e-12):
        state = segment.advance(state, stop - start, amps)
    assert segment.vctrl(state) > 0


@pytest.mark.parametrize("error_ps, expected_ua_ps", [
    (5.0, 2 * 13 * 5.0), (-5.0, -2 * 13 * 5.0), (20.0, 13 * 35.0), (-20.0, -13 * 35.0), (0.0, 0.0)])
def test_detector_charge_follows_the_gate_logic(error_ps, expected_ua_ps):
    loop = design_loop()
    charge = sum((stop - start) * amps for start, stop, amps in model._detector_pulses(loop, error_ps * 1e-12))
    assert charge == pytest.approx(expected_ua_ps * 1e-18, abs=1e-24)


@pytest.mark.parametrize("sign", [1, -1])
def test_detector_saturates_beyond_ninety_degrees(sign):
    loop = design_loop(frequency_detector=False)
    period = loop.period_s
    charges = []
    for error in (0.3 * period, 0.4 * period):
        pulses = model._detector_pulses(loop, sign * error)
        charges.append(sum((stop - start) * amps for start, stop, amps in pulses))
    assert charges[0] == pytest.approx(charges[1])
    assert np.sign(charges[0]) == sign
    with_fd = model._detector_pulses(design_loop(), sign * 0.3 * period)
    assert abs(sum((stop - start) * amps for start, stop, amps in with_fd)) > abs(charges[0]) * 1.5


@pytest.mark.parametrize("offset_hz", [2e6, -2e6])
def test_frequency_step_peak_matches_the_second_order_loop(offset_hz):
    omega_n = 2 * math.pi * 1e6
    loop = second_order_loop(1.0, omega_n=omega_n)
    start = dict(LOCKED, freq_offset_hz=offset_hz)
    errors = model.phase_step_trajectory(loop, 0.0, start, 600)
    peak_rad = 2 * math.pi * offset_hz / loop.divide / (omega_n * math.e)
    peak = errors[np.argmax(np.abs(errors))]
    assert peak * 2 * math.pi * loop.fref_hz == pytest.approx(-peak_rad, rel=0.02)
    degrees = model.supply_step_error_deg(loop, offset_hz / 0.02)
    assert degrees == pytest.approx(math.degrees(abs(peak_rad)), rel=0.02)


def test_supply_step_of_the_plan_budget():
    loop = design_loop()
    pushing = 0.004 * 5e9 / 0.02
    error = model.supply_step_error_deg(loop, pushing)
    assert 5.0 < error < 45.0
    assert model.supply_step_error_deg(loop, 2 * pushing) > 1.5 * error


@pytest.mark.parametrize("missing", ["phase_error_s", "vctrl_v", "vc1_v", "freq_offset_hz"])
def test_start_without_a_field_fails(missing):
    start = {key: value for key, value in LOCKED.items() if key != missing}
    with pytest.raises(ValueError, match=missing):
        model.phase_step_trajectory(design_loop(), 0.0, start, 10)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        model.phase_step_trajectory(design_loop(), 0.0, dict(LOCKED, vctrl_v=float("nan")), 10)
    with pytest.raises(ValueError):
        model.phase_step_trajectory(design_loop(), 0.0, LOCKED, 0)
    with pytest.raises(ValueError, match="kvco"):
        design_loop(kvco_hz_per_v=-3e9)
    with pytest.raises(ValueError, match="sampling"):
        design_loop(sampling="average")
    with pytest.raises(ValueError):
        model.bandwidth_hz(design_loop(kpd_a_per_rad=1e-15))
    with pytest.raises(ValueError):
        model.open_loop_gain(design_loop(), [1e6, -1e6])


@pytest.mark.parametrize("sampling", model.SAMPLING)
def test_phase_sum_agrees_with_the_gain(sampling):
    loop = design_loop(sampling=sampling)
    freq = np.geomspace(1e5, 100e6, 25)
    summed = model.open_loop_phase_deg(loop, freq)
    direct = np.degrees(np.angle(model.open_loop_gain(loop, freq)))
    assert np.allclose((summed - direct + 180) % 360 - 180, 0, atol=1e-6)


def test_constant_current_charges_the_filter():
    loop = design_loop(pole_hz=math.inf)
    segment = model._Segment(loop, 0.0)
    amps, duration = 1e-6, 200e-9
    total = loop.c1_f + loop.c2_f
    state = segment.advance((0.0, 0.0, 0.0, 0.0), duration, amps)
    expected = amps * duration / total + amps * loop.r_ohm * (loop.c1_f / total) ** 2
    assert segment.vctrl(state) == pytest.approx(expected, rel=1e-6)
    assert state[2] == pytest.approx(expected, rel=1e-6)
    step = amps * loop.r_ohm * (loop.c1_f / total) ** 2
    relax = total / (loop.r_ohm * loop.c1_f * loop.c2_f)
    area = amps * duration ** 2 / (2 * total) + step * (duration - 1 / relax)
    assert state[3] == pytest.approx(-loop.kvco_hz_per_v * area / (loop.fref_hz * loop.divide), rel=1e-6)


def test_nominal_crossover_is_a_fifty_third_of_the_reference():
    for fref_hz in (250e6, 312.5e6):
        loop = design_loop(fref_hz, 1.2, 1.2)
        assert model.nominal_crossover_hz(loop) == pytest.approx(fref_hz / 53, rel=1e-9)
        assert model.crossover_hz(loop) == pytest.approx(fref_hz / 53, rel=0.1)


def test_filter_impedance_is_r_between_zero_and_pole():
    loop = design_loop()
    middle = math.sqrt(loop.zero_hz * loop.pole_filter_hz)
    assert abs(model.filter_impedance(loop, middle)) == pytest.approx(loop.r_ohm * loop.c1_f / (loop.c1_f + loop.c2_f),
                                                                     rel=0.05)
