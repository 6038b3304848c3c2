import math

import numpy as np
import pytest

from lipsq import measure


def square(frequency, stop, delay=0.0, step=1e-12, high=0.7):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < 0.5, high, 0.0)


def test_crossings_rise_and_fall_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_reject_garbled_input():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 0.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


def test_frequency_of_a_square_wave():
    time, value = square(5e9, 4e-9, delay=13e-12)
    edges = measure.crossings(time, value, 0.35)
    assert measure.frequency(edges) == pytest.approx(5e9, rel=1e-3)
    with pytest.raises(ValueError):
        measure.frequency(edges[:1])


def test_phase_error_sign_follows_the_lagging_edge():
    reference = np.arange(10) * 3.2e-9
    times, errors = measure.phase_errors(reference, reference + 89e-12)
    assert errors == pytest.approx(np.full(10, 89e-12))
    _, errors = measure.phase_errors(reference, reference - 40e-12)
    assert errors == pytest.approx(np.full(10, -40e-12))
    assert times == pytest.approx(reference)


def test_phase_errors_need_edges():
    with pytest.raises(ValueError):
        measure.phase_errors([1e-9], [1e-9])
    with pytest.raises(ValueError):
        measure.phase_errors([0.0, 3.2e-9], [1.6e-9 + 0.5e-9 + 10e-9])


def test_drift_is_peak_to_peak_of_the_last_cycles():
    errors = np.concatenate([np.full(20, 50e-12), np.linspace(1e-12, 4e-12, 10)])
    assert measure.drift(errors) == pytest.approx(3e-12)
    assert measure.drift(errors[::-1][:10][::-1]) == pytest.approx(measure.drift(errors[-10:]))
    rising = np.array([0.0] * 5 + [1.0, 2.0] + [0.0] * 3)
    falling = np.array([0.0] * 5 + [2.0, 1.0] + [0.0] * 3)
    assert measure.drift(rising) == measure.drift(falling) == 2.0
    with pytest.raises(ValueError):
        measure.drift(errors[:9])


def test_tone_amplitude_of_a_known_ripple():
    time = np.arange(0.0, 100e-9, 5e-12)
    value = 0.325 + 2e-3 * np.sin(2 * math.pi * 312.5e6 * time) + 1e-3 * np.sin(2 * math.pi * 625e6 * time)
    assert measure.tone_amplitude(time, value, 312.5e6, 20e-9, 10) == pytest.approx(2e-3, rel=1e-3)
    assert measure.tone_amplitude(time, value, 625e6, 20e-9, 10) == pytest.approx(1e-3, rel=1e-2)
    drifting = value + 1e5 * time
    assert measure.tone_amplitude(time, drifting, 312.5e6, 20e-9, 10) == pytest.approx(2e-3, rel=1e-2)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, value, 312.5e6, 90e-9, 10)


def test_spur_of_a_known_ripple():
    # check 1 mV at 3.2 GHz/V on 312.5 MHz, a sideband of -45.8 dBc
    assert measure.spur_dbc(3.2e9, 1e-3, 312.5e6) == pytest.approx(-45.8146, abs=1e-3)
    assert measure.spur_dbc(3.2e9, 2e-3, 312.5e6) - measure.spur_dbc(3.2e9, 1e-3, 312.5e6) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        measure.spur_dbc(-3.2e9, 1e-3, 312.5e6)
    with pytest.raises(ValueError):
        measure.spur_dbc(3.2e9, 0.0, 312.5e6)


def test_mean_power_of_a_pulsed_current():
    time = np.arange(0.0, 10e-9, 1e-12)
    current = np.where((time % 1e-9) < 0.25e-9, 4e-3, 0.0)
    assert measure.mean_power(time, current, 0.7, 2e-9, 6e-9) == pytest.approx(0.7e-3, rel=1e-2)
    with pytest.raises(ValueError):
        measure.mean_power(time, -current, 0.7, 2e-9, 6e-9)
    with pytest.raises(ValueError):
        measure.mean_power(time, current, 0.7, 2e-9, 20e-9)
