import math
from pathlib import Path

import numpy as np
import pytest

from lipsq import ring, spice


def sine(frequency, stop=3e-9, low=0.0, high=0.42, points=20000):
    time = np.linspace(0, stop, points)
    return time, low + (high - low) * (0.5 + 0.5 * np.sin(2 * math.pi * frequency * time))


def test_header_takes_another_supply(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.temp 125\n.param vdd=0.665\n.param cscale=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = ring.header("ss", temperature=-40, vdd=0.735)
    assert ".param vdd=0.735\n" in text and "0.665" not in text
    assert ".temp -40\n" in text
    assert ring.header("ss") == header.read_text()
    header.write_text("* ss\n.temp 125\n")
    with pytest.raises(spice.SpiceError):
        ring.header("ss", vdd=0.735)


def test_frequency_deck_sets_the_band_and_control_voltage():
    text = ring.deck("tt", 5, "frequency", vctrl=0.2)
    assert "Xdb0 vdd 0 0 b0 driver" in text and "Xdb1 vdd 0 vdd b1 driver" in text
    assert "Xdb2 vdd 0 0 b2 driver" in text and "Xdb3 vdd 0 vdd b3 driver" in text
    assert "Vctl vctl_source 0 0.2\n" in text
    assert ".ic v(p0)=0 v(p4)=0.4" in text
    assert "uic" not in text


def test_start_decks():
    common = ring.deck("tt", 5, "common_mode")
    assert ".ic v(p0)=0.4 v(p1)=0 v(p2)=0.4 v(p3)=0" in common
    ramp = ring.deck("tt", 5, "ramp")
    assert "Vdd vdd 0 pwl(0 0 1.0000e-09 {vdd})" in ramp and " uic\n" in ramp
    assert "Vnsettle nsettle 0 0\n" in ramp and "4.1000e-08" in ramp
    enable = ring.deck("tt", 15, "enable", period=300e-12)
    assert "Vnbias nbias 0 pwl(0.0000e+00 {vdd} 1.0000e-10 {vdd} 1.0200e-10 {vdd*0.9000} " in enable
    assert "1.2000e-10 {vdd*0.0000} 1.2200e-10 0 " in enable and "1.7000e-10 0)\n" in enable
    assert "1.0250e-07 0 1.0252e-07 {vdd})" in enable and ".tran 7.5000e-12 1.0260e-07 " in enable
    low = ring.deck("tt", 15, "low", period=300e-12)
    assert ".tran 7.5000e-12 7.4000e-09 " in low


def test_settled_deck_presets_the_control_voltage():
    text = ring.deck("tt", 15, "settled", period=300e-12)
    assert "Xdpreset vdd 0 0 preset driver" in text and "Xdsettle vdd 0 nsettle settle driver" in text
    assert "Vnsettle nsettle 0 {vdd}" in text and "Vctl" not in text
    assert ".tran 7.5000e-12 3.6000e-09 " in text


@pytest.mark.parametrize("arguments", [
    (16, "frequency"), (-1, "frequency"), (5, "sideways"),
])
def test_bad_decks_fail(arguments):
    with pytest.raises(ring.RingError):
        ring.deck("tt", *arguments)
    with pytest.raises(ring.RingError):
        ring.deck("tt", 5, "frequency", vctrl=0.5)


def test_tap_frequency_of_a_known_tone():
    time, tap = sine(5.0e9)
    assert ring.tap_frequency(time, tap) == pytest.approx(5.0e9, rel=1e-4)
    time, tap = sine(2.5e9, stop=6e-9)
    assert ring.tap_frequency(time, tap) == pytest.approx(2.5e9, rel=1e-4)


def test_tap_frequency_needs_settled_cycles():
    time, tap = sine(2.0e9, stop=3e-9)
    with pytest.raises(ring.RingError):
        ring.tap_frequency(time, tap)


def test_full_swing_counts_only_full_cycles():
    time, tap = sine(5.0e9, stop=4e-9)
    supply = np.full_like(time, 0.42)
    assert ring.full_swing_cycles(time, tap, supply, 2.05e-9, 3.95e-9) == 8
    _, small = sine(5.0e9, stop=4e-9, low=0.15, high=0.27)
    assert ring.full_swing_cycles(time, small, supply, 2e-9, 4e-9) == 0
    stopped = np.full_like(time, 0.313)
    assert ring.full_swing_cycles(time, stopped, supply, 2e-9, 4e-9) == 0
    assert ring.full_swing_cycles(time, tap, np.zeros_like(time), 2e-9, 4e-9) == 0


def test_full_swing_needs_a_window():
    time, tap = sine(5.0e9)
    with pytest.raises(ring.RingError):
        ring.full_swing_cycles(time, tap, np.full_like(time, 0.42), 5e-9, 6e-9)


def test_cycle_mean_takes_whole_cycles():
    time, tap = sine(5.0e9)
    current = 3.7e-3 + 0.4e-3 * np.sin(2 * math.pi * 5.0e9 * time + 1.0)
    assert ring.cycle_mean(time, current, tap, 1.93e-9, 2.83e-9) == pytest.approx(3.7e-3, rel=1e-4)
    assert ring.mean_between(time, current, 1.93e-9, 2.83e-9) != pytest.approx(3.7e-3, rel=1e-3)
    stopped = np.full_like(time, 0.31)
    assert ring.cycle_mean(time, np.full_like(time, 2e-3), stopped, 1e-9, 2e-9) == pytest.approx(2e-3)
    with pytest.raises(ring.RingError):
        ring.cycle_mean(time, current, tap, 4e-9, 5e-9)


def test_supply_time_finds_the_rise_of_the_ring_current():
    time = np.linspace(0, 40e-9, 4001)
    current = 3.6e-3 / (1 + np.exp(-(time - 20e-9) / 1e-9))
    assert ring.supply_time(time, current, 40e-9) == pytest.approx(20e-9, abs=0.02e-9)
    assert ring.supply_time(time, np.full_like(time, 3.6e-3), 40e-9) == 0.0
    assert ring.supply_time(time, np.zeros_like(time), 40e-9) == pytest.approx(40e-9)


def test_settling_of_known_currents():
    assert ring.settle_pct(20.1e-6, 20.0e-6) == pytest.approx(0.5)
    assert ring.settle_pct(19.9e-6, 20.0e-6) == pytest.approx(0.5)
    assert ring.settle_pct(10.0e-6, 20.0e-6) == pytest.approx(50.0)
    for value, settled in [(20e-6, 0.0), (float("nan"), 20e-6)]:
        with pytest.raises(ValueError):
            ring.settle_pct(value, settled)


def test_search_error_takes_the_largest_step():
    bank = [5.5e9, 5.0e9, 4.6e9]
    assert ring.search_error_pct(bank) == pytest.approx(5.0 + 100 / 128)
    assert ring.search_error_pct(bank[::-1]) == pytest.approx(5.0 + 100 / 128)
    assert ring.search_error_pct(bank, count=64) == pytest.approx(5.0 + 100 / 64)
    with pytest.raises(ValueError):
        ring.search_error_pct(bank, count=0)


def test_hold_margin_ledger():
    assert ring.hold_margin_pct(12.0, 5.78, 2.0) == pytest.approx(3.22)
    assert ring.hold_margin_pct(8.0, 5.78, 2.0) == pytest.approx(-0.78)
    assert ring.hold_margin_pct(12.0, 5.78, 2.0, spare=0.0) == pytest.approx(4.22)
    for terms in [(12.0, 5.78, -2.0), (12.0, -5.78, 2.0), (-12.0, 5.78, 2.0), (12.0, float("nan"), 2.0)]:
        with pytest.raises(ValueError):
            ring.hold_margin_pct(*terms)


def test_range_extremes_pick_the_worst_of_each():
    low, high = ring.range_extremes([3.8e9, 3.95e9, 3.7e9], [5.3e9, 5.1e9, 5.6e9])
    assert (low, high) == (3.95e9, 5.1e9)
    low, high = ring.range_extremes([3.7e9, 3.95e9, 3.8e9][::-1], [5.6e9, 5.1e9, 5.3e9])
    assert (low, high) == (3.95e9, 5.1e9)
    with pytest.raises(ValueError):
        ring.range_extremes([], [5.1e9])
    with pytest.raises(ValueError):
        ring.range_extremes([3.9e9], [float("nan")])


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(ring.RingError):
        ring.read_wave(tmp_path)
    (tmp_path / "wave.txt").write_text("time a b\n" + "0 1 2\n" * 200)
    with pytest.raises(ring.RingError):
        ring.read_wave(tmp_path)
    (tmp_path / "wave.txt").write_text("names\n" + "0 1 x\n" * 200)
    with pytest.raises(ring.RingError):
        ring.read_wave(tmp_path)


def test_waveform_columns(tmp_path):
    columns = [np.arange(100) * 1e-12] + [np.full(100, float(index)) for index in range(len(ring.COLUMNS))]
    np.savetxt(tmp_path / "wave.txt", np.column_stack(columns), header="names", comments="")
    wave = ring.read_wave(tmp_path)
    assert wave["p0"][0] == 0 and wave["p4"][0] == 4 and wave["vring"][0] == 8 and wave["vmid"][0] == 10 and wave["iring"][0] == 11


def test_runner_treats_the_corner_as_no_override(tmp_path):
    runner = ring.Runner("ss", tmp_path)
    try:
        assert runner.condition(125, 0.665) == (None, None)
        assert runner.condition(-40, 0.665) == (-40, None)
        assert runner.condition(125, 0.735) == (None, 0.735)
    finally:
        runner.close()


def fake_ngspice(monkeypatch, frequency, vctrl=0.325):
    """Stand-in for ngspice that writes a ring running at frequency for each deck."""
    decks = []

    def run_timed(text, folder, name, osdi=()):
        step, stop = (float(value) for value in text.split("\n.tran ")[1].split()[:2])
        decks.append((step, stop))
        Path(folder).mkdir(parents=True, exist_ok=True)
        time = np.arange(0, stop, step)
        tap = 0.21 + 0.21 * np.sin(2 * math.pi * frequency * time)
        others = [np.full_like(time, value) for value in (0.21,) * 7 + (0.42, vctrl, vctrl, 3.7e-3)]
        np.savetxt(Path(folder) / "wave.txt", np.column_stack([time, tap] + others), header="names", comments="")
        return "", 1.0

    monkeypatch.setattr(spice, "run_timed", run_timed)
    return decks


def test_runner_measures_and_reruns_a_fast_ring(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, 6.0e9)
    runner = ring.Runner("tt", tmp_path)
    try:
        point = runner.frequency(5, 0.325, expected=4.0e9).result()
        assert point.frequency == pytest.approx(6.0e9, rel=1e-3)
        assert (point.iring, point.vring) == pytest.approx((3.7e-3, 0.42))
        assert len(decks) == 2
        assert decks[1][0] == pytest.approx(1 / 6.0e9 / ring.FREQUENCY_STEPS_PER_CYCLE, rel=1e-3)
        assert runner.frequency(5, 0.325, 25).result().frequency == pytest.approx(6.0e9, rel=1e-3)
        assert len(decks) == 2
    finally:
        runner.close()


def test_runner_reruns_a_short_run_at_twice_the_length(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, 3.0e9)
    runner = ring.Runner("tt", tmp_path)
    try:
        assert runner.frequency(5, 0.325, expected=4.5e9).result().frequency == pytest.approx(3.0e9, rel=1e-3)
        assert [stop for _, stop in decks] == pytest.approx([10 / 4.5e9, 20 / 4.5e9], rel=1e-3)
    finally:
        runner.close()


def test_runner_fails_on_a_control_voltage_off_target(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, 5.0e9, vctrl=0.31)
    runner = ring.Runner("tt", tmp_path)
    try:
        with pytest.raises(ring.RingError):
            runner.frequency(5, 0.325, expected=5.0e9).result()
    finally:
        runner.close()


def test_enable_source_holds_breakpoints_through_the_edge_only():
    points = ring.enable_source(0.1e-9)[4:-1].split()
    times = np.array([float(value) for value in points[::2]])
    assert times[1] == pytest.approx(0.1e-9) and times[-1] == pytest.approx(0.17e-9)
    assert np.diff(times[1:]) == pytest.approx(np.full(times.size - 2, 2e-12))
    assert points[1] == points[3] == "{vdd}" and points[-1] == "0"


def test_frequency_deck_finds_its_operating_point_by_source_stepping():
    assert "rshunt=1e12 gminsteps=0\n" in ring.deck("tt", 3, "frequency", source_stepping=True)
    assert "gminsteps" not in ring.deck("tt", 3, "frequency")
    assert ".tran 1.0000e-11 3.5000e-10 " in ring.deck("tt", 3, "frequency", period=350e-12, periods=1)


def test_runner_falls_back_to_gmin_stepping(tmp_path, monkeypatch):
    decks = fake_ngspice(monkeypatch, 5.0e9)
    fake = spice.run_timed
    options = []

    def run_timed(text, folder, name, osdi=()):
        options.append("gminsteps=0" in text)
        if options[-1]:
            (Path(folder) / "deck.log").parent.mkdir(parents=True, exist_ok=True)
            (Path(folder) / "deck.log").write_text("no operating point")
            raise spice.SpiceError("ngspice reported: The operating point could not be simulated successfully.")
        return fake(text, folder, name, osdi)

    monkeypatch.setattr(spice, "run_timed", run_timed)
    runner = ring.Runner("tt", tmp_path)
    try:
        assert runner.frequency(5, 0.325, expected=5.0e9).result().frequency == pytest.approx(5.0e9, rel=1e-3)
        assert options == [True, False] and len(decks) == 1
        assert runner.frequency(6, 0.325, expected=5.0e9).result().frequency == pytest.approx(5.0e9, rel=1e-3)
        assert options == [True, False, False] and len(decks) == 2
    finally:
        runner.close()


def test_running_current_of_the_last_cycles():
    time = np.arange(0, 4e-9, 1e-12)
    wave = {"time": time, "p0": 0.2 + 0.2 * np.sin(2 * math.pi * 2.5e9 * time),
            "iring": np.where(time < 2e-9, 1e-3, 3.6e-3) + 1e-4 * np.sin(2 * math.pi * 2.5e9 * time)}
    assert ring.running_current(wave) == pytest.approx(3.6e-3, rel=1e-4)
    wave["p0"] = np.zeros_like(time)
    with pytest.raises(ring.RingError):
        ring.running_current(wave)


def test_shunted_deck_has_only_the_larger_shunts():
    text = ring.deck("tt", 4, "frequency", shunts=True)
    assert "rshunt=1e9" in text
    assert "rshunt=1e12" not in text
    assert "rshunt=1e12" in ring.deck("tt", 4, "frequency")
