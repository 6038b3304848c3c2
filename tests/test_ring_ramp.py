"""Ramp start reruns of the ring bench."""

import numpy as np
import pytest

from lipsq import ring


def test_ramp_deck_stretches_with_its_length():
    assert ".tran" in ring.deck("tt", 15, "ramp") and "4.1000e-08" in ring.deck("tt", 15, "ramp")
    assert ring.deck("tt", 15, "ramp", length=1) == ring.deck("tt", 15, "ramp")
    assert "8.1000e-08" in ring.deck("tt", 15, "ramp", length=2)
    assert ring.deck("tt", 15, "low", length=2) == ring.deck("tt", 15, "low")


def ramp_wave(stop, current_up_s, frequency=1.75e9, rail=0.34):
    """Ring current stepping up at current_up_s and a full-swing tap from then on."""
    time = np.linspace(0, stop, int(stop / 10e-12) + 1)
    running = time >= current_up_s
    iring = np.where(running, 3e-3, 0.0)
    tap = np.where(running, rail * (0.5 + 0.5 * np.sin(2 * np.pi * frequency * time)), 0.02)
    return {"time": time, "p0": tap, "vring": np.full_like(time, rail), "iring": iring}


def runner_with(tmp_path, monkeypatch, current_up_s):
    runner = ring.Runner("ss_cold", tmp_path, jobs=1)
    lengths = []

    def run(name, band, kind, period=None, length=1, **_):
        lengths.append(length)
        return ramp_wave(ring.RAMP_S + ring.RAMP_RUN_S * length, current_up_s)

    monkeypatch.setattr(runner, "_run", run)
    return runner, lengths


def test_late_current_reruns_the_ramp_longer(tmp_path, monkeypatch):
    runner, lengths = runner_with(tmp_path, monkeypatch, 33e-9)
    try:
        cycles, wave = runner.start(15, "ramp", 1.75e9).result()
    finally:
        runner.close()
    assert lengths == [1, 2]
    assert cycles >= ring.START_CHECK_CYCLES - 1
    assert wave["time"][-1] > 80e-9


def test_early_current_runs_the_ramp_once(tmp_path, monkeypatch):
    runner, lengths = runner_with(tmp_path, monkeypatch, 20e-9)
    try:
        cycles, _ = runner.start(15, "ramp", 1.75e9).result()
    finally:
        runner.close()
    assert lengths == [1]
    assert cycles >= ring.START_CHECK_CYCLES - 1


def test_current_that_never_comes_up_fails_the_run(tmp_path, monkeypatch):
    runner, lengths = runner_with(tmp_path, monkeypatch, 1.0)
    try:
        with pytest.raises(ring.RingError, match="no samples"):
            runner.start(15, "ramp", 1.75e9).result()
    finally:
        runner.close()
    assert lengths == [1, 2, 4]
