import importlib
import math
import types

import numpy as np
import pytest

from lipsq import cosim, model, modulation


def test_sine_fit_known_amplitude_and_phase():
    time = np.linspace(0, 2e-6, 2001)
    value = 0.3 * np.sin(2 * math.pi * 2e6 * time + 0.5) + 0.1 + 4e3 * time
    amplitude = modulation.sine_fit(time, value, 2e6)
    assert abs(amplitude) == pytest.approx(0.3, rel=1e-6)
    assert math.atan2(amplitude.imag, amplitude.real) == pytest.approx(0.5 - math.pi / 2, abs=1e-6)


def test_sine_fit_rejects_bad_traces():
    with pytest.raises(ValueError):
        modulation.sine_fit([0, 1], [0, 1], 1.0)
    time = np.linspace(0, 1, 100)
    value = np.sin(time)
    value[3] = np.nan
    with pytest.raises(ValueError):
        modulation.sine_fit(time, value, 1.0)


def test_transfer_of_a_divider_that_follows_half_the_reference():
    params = {"fref_hz": 250e6}
    fm = 5e6
    period = 1 / 250e6
    start = modulation.START_CYCLES * period
    time = np.linspace(0, start + 7 / fm, 20000)
    # the divider lags by half the reference's phase, a quarter period late
    lag = 0.5 * modulation.AMPLITUDE_S / period * np.sin(2 * math.pi * fm * (time - start) - math.pi / 2)
    turns = time / period - lag * (time > start)
    value = modulation.transfer(time, turns, params, fm)
    assert abs(value) == pytest.approx(0.5, rel=1e-3)
    assert math.degrees(math.atan2(value.imag, value.real)) == pytest.approx(-90, abs=0.5)


def test_transfer_needs_the_whole_tone():
    time = np.linspace(0, 4e-6, 1000)
    with pytest.raises(cosim.CosimError):
        modulation.transfer(time, time * 250e6, {"fref_hz": 250e6}, 5e6)


def points(levels_db):
    return [modulation.Point(freq, 10 ** (level / 20), 1.0, 0.0)
            for freq, level in zip((1e6, 2e6, 4e6), levels_db)]


def test_bandwidth_between_the_straddling_points_in_either_order():
    rising = modulation.bandwidth_from_points(points((0.0, -2.0, -4.0)))
    assert 2e6 < rising < 4e6
    assert modulation.bandwidth_from_points(list(reversed(points((0.0, -2.0, -4.0))))) == rising
    assert modulation.bandwidth_from_points(points((0.0, -3.0103, -6.0))) == pytest.approx(2e6, rel=1e-3)


def test_bandwidth_fails_without_a_crossing():
    with pytest.raises(ValueError):
        modulation.bandwidth_from_points(points((0.0, -1.0, -2.0)))
    with pytest.raises(ValueError):
        modulation.bandwidth_from_points(points((0.0,))[:1])


def test_tone_deck_replaces_the_reference_phase():
    text, cycles = modulation.tone_deck({"fref_hz": 250e6}, 5e6, "logic.so")
    assert "Vphase refphase 0 SIN(0 1.250000e-03 5.000000e+06 4.000000e-06)" in text
    assert "PWL" not in [line for line in text.split("\n") if line.startswith("Vphase")][0]
    assert cycles > modulation.START_CYCLES + 6 * 50


def test_model_of_the_behavioural_loop():
    loop = modulation.locked_loop({"fref_hz": 312.5e6}, 0.325)
    assert loop.kvco_hz_per_v == pytest.approx(5e9 * 0.96)
    assert loop.kpd_a_per_rad == pytest.approx(13e-6 / math.pi)
    assert math.isinf(loop.pole_hz)


def fake_sweep(monkeypatch, errors_pct):
    """Sweeps whose model bandwidth lies errors_pct off a measured 6 MHz, one a reference."""
    bench = importlib.import_module("benches.model_modulation")
    errors = iter(errors_pct)

    def sweep(params, relative, folder):
        loop = types.SimpleNamespace(vlock_v=0.325, error_pct=next(errors))
        return [modulation.Point(6e6, 0.7, 0.7, 1.5)], loop

    monkeypatch.setattr(modulation, "sweep", sweep)
    monkeypatch.setattr(modulation, "bandwidth_from_points", lambda points: 6e6)
    monkeypatch.setattr(model, "bandwidth_hz", lambda loop: 6e6 * (1 + loop.error_pct / 100))
    return bench


@pytest.mark.parametrize("errors_pct", [(25.0, -5.0), (-5.0, 25.0), (-25.0, 5.0)])
def test_modulation_bench_prints_its_worst_and_passes_above_the_limit(tmp_path, monkeypatch, capsys, errors_pct):
    bench = fake_sweep(monkeypatch, errors_pct)
    assert bench.main(["--folder", str(tmp_path)]) == 0
    output = capsys.readouterr().out
    assert "bandwidth_error_max_pct = 25.00\n" in output
    assert f"bandwidth_error_250_pct = {errors_pct[0]:+.2f}\n" in output
    assert f"bandwidth_error_312p5_pct = {errors_pct[1]:+.2f}\n" in output
    assert "bandwidth_model_250_mhz = " in output


@pytest.mark.parametrize("failure", [cosim.CosimError("LOCK never rose"), ValueError("the points do not straddle -3 dB")])
def test_modulation_bench_fails_when_a_run_fails(tmp_path, monkeypatch, capsys, failure):
    bench = fake_sweep(monkeypatch, (1.0, 1.0))

    def broken(points):
        raise failure

    monkeypatch.setattr(modulation, "bandwidth_from_points", broken)
    assert bench.main(["--folder", str(tmp_path)]) == 1
    output = capsys.readouterr().out
    assert f"model modulation bench failed: {failure}" in output
    assert "bandwidth_error_max_pct" not in output


def test_modulation_bench_fails_without_the_logic_library(tmp_path, monkeypatch, capsys):
    bench = importlib.import_module("benches.model_modulation")
    monkeypatch.setattr(cosim, "LIBRARY", tmp_path / "absent.so")
    assert bench.main(["--folder", str(tmp_path)]) == 1
    assert "model modulation bench failed: missing logic library" in capsys.readouterr().out


def test_model_of_the_behavioural_loop_takes_the_decks_gain():
    loop = modulation.locked_loop({"fref_hz": 312.5e6, "kpd_a_per_rad": 1.2 * 13e-6 / math.pi, "sharpness": 400.0},
                                   0.325)
    assert loop.kpd_a_per_rad == pytest.approx(1.2 * 13e-6 / math.pi)


def test_modulation_bench_runs_the_gain_and_step_of_its_model():
    bench = importlib.import_module("benches.model_modulation")
    params = bench.loop_parameters(250e6)
    assert params["kpd_a_per_rad"] == pytest.approx(cosim.DEFAULTS["ip_a"] / math.pi)
    text, _ = modulation.tone_deck(params, 5e6, "logic.so")
    card = [line for line in text.split("\n") if line.startswith(".model osc")][0]
    assert "edge_step=1.000000e-12" in card
    assert "sharpness=400" in card
