import math

import numpy as np
import pytest

from lipsq import start

STEP = 1e-12


def ring_wave(frequency, stop, begin, supply=0.4, quiet=0.0):
    """Eight taps at 45 degrees, still until begin and at full swing after it."""
    time = np.arange(0.0, stop, STEP)
    taps = []
    for tap in range(start.TAPS):
        phase = 2 * math.pi * (frequency * (time - begin) - tap / start.TAPS)
        wave = 0.5 * supply * (1 + np.sin(phase))
        taps.append(np.where(time >= begin, wave, supply / 2 + quiet * np.sin(phase)))
    return time, np.array(taps), np.full(time.size, supply)


def test_known_start_in_stage_delays():
    # the ring is full from 2 ns at 5 GHz, a stage delay of 25 ps
    time, taps, vring = ring_wave(5e9, 8e-9, 2e-9)
    result = start.judge(time, taps, vring, 0.0)
    assert result.stage_delay_s == pytest.approx(25e-12, rel=1e-3)
    # the first crossing of P0 - P4 out of the still state ends the first cycle, at 2.2 ns
    assert result.stage_delays == pytest.approx(88.0, abs=0.01)
    assert result.passed
    later = start.judge(time, taps, vring, 1e-9)
    assert later.stage_delays == pytest.approx(result.stage_delays - 40.0, abs=1e-6)


def test_count_follows_the_frequency():
    time, taps, vring = ring_wave(2.5e9, 12e-9, 2e-9)
    result = start.judge(time, taps, vring, 0.0)
    assert result.stage_delay_s == pytest.approx(50e-12, rel=1e-3)
    assert result.stage_delays == pytest.approx(48.0, abs=0.01)


def test_late_start_fails_the_limit():
    time, taps, vring = ring_wave(5e9, 10e-9, 6e-9)
    result = start.judge(time, taps, vring, 0.0)
    assert result.stage_delays > start.LIMIT_STAGE_DELAYS
    assert not result.passed


def test_stopped_ring_never_starts():
    time = np.arange(0.0, 5e-9, STEP)
    levels = [0.313 if tap % 2 == 0 else 0.027 for tap in range(start.TAPS)]
    taps = np.array([np.full(time.size, level) for level in levels])
    result = start.judge(time, taps, np.full(time.size, 0.36), 0.0)
    assert result.stage_delays is None
    assert not result.passed


def test_small_oscillation_is_not_a_start():
    time, taps, vring = ring_wave(5e9, 6e-9, 7e-9, quiet=0.05)
    result = start.judge(time, taps, vring, 0.0)
    assert result.stage_delays is None
    assert result.swing_ratio == pytest.approx(0.25, rel=0.02)


@pytest.mark.parametrize("weak_tap", [0, 5])
def test_one_weak_tap_holds_the_start_back(weak_tap):
    time, taps, vring = ring_wave(5e9, 8e-9, 1e-9)
    taps[weak_tap] = 0.2 + 0.5 * (taps[weak_tap] - 0.2)
    result = start.judge(time, taps, vring, 0.0)
    assert result.stage_delays is None
    assert result.swing_ratio == pytest.approx(0.5, rel=0.02)


def test_swing_is_taken_against_the_ring_supply():
    time, taps, vring = ring_wave(5e9, 8e-9, 1e-9, supply=0.3)
    assert start.judge(time, taps, vring, 0.0).passed
    assert start.judge(time, taps, vring / 0.5, 0.0).stage_delays is None


def test_garbled_input_fails():
    time, taps, vring = ring_wave(5e9, 4e-9, 1e-9)
    with pytest.raises(ValueError):
        start.judge(time, taps[:7], vring, 0.0)
    with pytest.raises(ValueError):
        start.judge(time, taps, vring[:-1], 0.0)
    broken = taps.copy()
    broken[3, 100] = np.nan
    with pytest.raises(ValueError):
        start.judge(time, broken, vring, 0.0)
    with pytest.raises(ValueError):
        start.judge(time, taps, vring, 5e-9)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(start.spice.SpiceError):
        start.read_wave(tmp_path / "wave.txt")
    (tmp_path / "wave.txt").write_text("time v(p0)\n0 0\n1e-12 0.1\n")
    with pytest.raises(start.spice.SpiceError):
        start.read_wave(tmp_path / "wave.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_failures_count_and_slowest_in_either_order(order):
    results = [start.Start(40.0, 25e-12, 0.9), start.Start(150.0, 25e-12, 0.9), start.Start(None, 25e-12, 0.1)]
    failed, slowest = start.failures(results[::order])
    assert failed == 1
    assert slowest == math.inf
    failed, slowest = start.failures(results[:2][::order])
    assert (failed, slowest) == (0, 150.0)
    over = [start.Start(250.0, 25e-12, 0.9), start.Start(30.0, 25e-12, 0.9)]
    assert start.failures(over[::order]) == (1, 250.0)
    with pytest.raises(ValueError):
        start.failures([])


def test_deck_of_each_start():
    common = start.deck("common", "tt", 15)
    assert ".param band=15" in common
    assert "v(p0)=0.4 " in common and "v(p1)=0.0 " in common
    supply = start.deck("supply", "ss", 0)
    assert ".param supply_from=0" in supply and ".ic" not in supply
    assert ".param enable_from=0" in start.deck("enable", "ff", 8)
    with pytest.raises(ValueError):
        start.deck("sideways", "tt", 8)
    with pytest.raises(ValueError):
        start.deck("low", "tt", 16)
    with pytest.raises(ValueError):
        start.set_params(".param band=0\n", {"ramp": 1e-9})


def test_nominal_bands_run_from_fast_to_slow():
    assert start.nominal_hz(0) == pytest.approx(start.NOMINAL_BAND0_HZ)
    assert start.nominal_hz(15) == pytest.approx(start.NOMINAL_BAND15_HZ)
    assert start.nominal_hz(0) > start.nominal_hz(8) > start.nominal_hz(15)


def test_counted_frequency_of_a_known_ring():
    time, taps, _ = ring_wave(4.2e9, 4e-9, 0.0)
    assert start.counted_frequency(time, taps) == pytest.approx(4.2e9, rel=1e-4)
    time, taps, _ = ring_wave(8.4e9, 2e-9, 0.0)
    assert start.counted_frequency(time, taps) == pytest.approx(8.4e9, rel=1e-4)


def test_counted_frequency_needs_every_cycle():
    time, taps, _ = ring_wave(4.2e9, 2.5e-9, 0.0)
    with pytest.raises(ValueError):
        start.counted_frequency(time, taps)
    time, taps, _ = ring_wave(4.2e9, 4e-9, 0.0)
    with pytest.raises(ValueError):
        start.counted_frequency(time, taps[:4])


def test_supply_end_replaces_the_corner_supply():
    header = "* ss\n.temp 125\n.param vdd=0.665\n.param rscale=1.2\n"
    assert ".param vdd=0.735\n" in start.with_supply(header, 0.735)
    assert "0.665" not in start.with_supply(header, 0.735)
    with pytest.raises(ValueError):
        start.with_supply("* ss\n.temp 125\n", 0.735)
    assert ".ic v(p0)=0.03 " in start.deck("running", "tt", 5)


def test_count_starts_when_the_ring_supply_comes_up():
    # VRING rises from 0 at 1 ns to 0.4 V at 1.2 ns, and the taps swing from 2 ns at 5 GHz
    time, taps, vring = ring_wave(5e9, 8e-9, 2e-9)
    vring = np.clip((time - 1e-9) / 0.2e-9, 0.0, 1.0) * 0.4
    result = start.judge(time, taps, vring, 0.2e-9)
    assert result.supply_delays == pytest.approx(36.0, abs=0.1)
    assert result.stage_delays == pytest.approx(88.0 - 44.0, abs=0.1)
    assert start.judge(time, taps, vring, 0.0).stage_delays == pytest.approx(44.0, abs=0.1)


def test_failed_operating_point_is_retried_with_other_options(monkeypatch):
    decks = []

    def fake_run(text, folder, name):
        decks.append(text)
        if len(decks) < 2:
            raise start.spice.SpiceError("ngspice reported: Error: The operating point could not be simulated")
        return "log"

    monkeypatch.setattr(start.spice, "run", fake_run)
    assert start.simulate("title\n.tran 1p 1n\n", "folder", "deck") == "log"
    assert ".option noopiter\n.tran 1p" in decks[1]

    def broken_run(text, folder, name):
        decks.append(text)
        raise start.spice.SpiceError("ngspice reported: Error: unknown subckt: xring ring")

    decks.clear()
    monkeypatch.setattr(start.spice, "run", broken_run)
    with pytest.raises(start.spice.SpiceError):
        start.simulate("title\n.tran 1p 1n\n", "folder", "deck")
    assert len(decks) == 1
