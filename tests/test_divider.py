import numpy as np
import pytest

from lipsq import divider, spice

VDD = 0.7
GHZ = 5.0
PERIOD = 1e-9 / GHZ
EDGE = 20e-12
CASES = spice.ROOT / "tests" / "cases"


def square(time, period, delay, low=0.0, high=VDD):
    """Trapezoid clock of 50 % duty whose first rise starts at delay."""
    phase = np.mod(time - delay, period) / period
    ramp = EDGE / period
    level = np.where(phase < ramp, phase / ramp,
                     np.where(phase < 0.5, 1.0, np.where(phase < 0.5 + ramp, 1 - (phase - 0.5) / ramp, 0.0)))
    level = np.where(time < delay, 0.0, level)
    return low + (high - low) * level


def wave(outputs, cycles=None):
    """Clock at GHZ and the given outputs, each a function of time."""
    cycles = cycles or divider.run_cycles()
    time = np.arange(0, cycles * PERIOD, 1e-12)
    found = {"time": time, "ck": square(time, PERIOD, 0.0), "supply": np.full(time.size, 5e-6)}
    found.update({name: make(time) for name, make in outputs.items()})
    return found


def halved(delay=35e-12, low=0.0, high=VDD):
    return lambda time: square(time, 2 * PERIOD, delay, low, high)


def test_a_clean_half_rate_output_divides():
    result = divider.judge(wave({"q": halved(), "qb": halved(delay=35e-12 + PERIOD)}), ("q", "qb"), GHZ, VDD)
    assert result["divided"], result["reasons"]
    for found in result["outputs"].values():
        assert found["rises"] == found["falls"] == divider.COUNT_CYCLES // 2
        assert found["low"] == pytest.approx(0.0, abs=1e-9)
        assert found["high"] == pytest.approx(VDD)
    assert result["stop"] - result["start"] == pytest.approx(divider.COUNT_CYCLES * PERIOD, rel=1e-3)


def test_an_output_delayed_past_one_input_period_still_divides():
    result = divider.judge(wave({"q": halved(delay=1.3 * PERIOD)}), ("q",), GHZ, VDD)
    assert result["divided"], result["reasons"]


def test_a_factor_of_two_either_way_fails():
    undivided = divider.judge(wave({"q": lambda time: square(time, PERIOD, 35e-12)}), ("q",), GHZ, VDD)
    assert not undivided["divided"]
    assert undivided["outputs"]["q"]["rises"] == divider.COUNT_CYCLES
    quartered = divider.judge(wave({"q": lambda time: square(time, 4 * PERIOD, 35e-12)}), ("q",), GHZ, VDD)
    assert not quartered["divided"]
    assert quartered["outputs"]["q"]["rises"] == divider.COUNT_CYCLES // 4


def test_a_glitch_fails_the_count():
    def glitched(time):
        value = halved()(time)
        middle = divider.SETTLE_CYCLES * PERIOD + 10.5 * PERIOD
        return np.where(np.abs(time - middle) < 15e-12, VDD - value, value)

    result = divider.judge(wave({"q": glitched}), ("q",), GHZ, VDD)
    assert not result["divided"]
    assert result["outputs"]["q"]["rises"] == divider.COUNT_CYCLES // 2 + 1


def test_a_short_swing_fails_at_either_rail():
    for low, high in ((0.2, VDD), (0.0, 0.55)):
        result = divider.judge(wave({"q": halved(low=low, high=high)}), ("q",), GHZ, VDD)
        assert not result["divided"]
        assert "swings" in result["reasons"][0]


def test_one_short_half_cycle_is_found_first_or_last():
    start = divider.SETTLE_CYCLES * PERIOD
    stop = start + divider.COUNT_CYCLES * PERIOD
    centres = 35e-12 + PERIOD / 2 + 2 * PERIOD * np.arange(40)
    inside = centres[(centres - 0.6 * PERIOD > start) & (centres + 0.6 * PERIOD < stop)]
    for where in (inside[0], inside[-1]):
        def dented(time, where=where):
            value = halved()(time)
            return np.where(np.abs(time - where) < 0.6 * PERIOD, np.minimum(value, 0.58), value)

        assert divider.swing(wave({})["time"], dented(wave({})["time"]), start, stop, VDD)[1] == pytest.approx(0.58)
        result = divider.judge(wave({"q": dented}), ("q",), GHZ, VDD)
        assert not result["divided"]


def test_one_failing_output_fails_the_stage_in_either_order():
    good, bad = halved(), (lambda time: square(time, PERIOD, 35e-12))
    for outputs in ({"q": good, "qb": bad}, {"q": bad, "qb": good}):
        result = divider.judge(wave(outputs), tuple(outputs), GHZ, VDD)
        assert not result["divided"]
        assert len(result["reasons"]) == 1


def test_quadrature_spacing_and_swapped_outputs():
    found = wave({"i": halved(), "q": halved(delay=35e-12 + PERIOD / 2)})
    result = divider.judge(found, ("i", "q"), GHZ, VDD)
    assert divider.quadrature_spacing(found, result["start"], result["stop"], VDD) == pytest.approx(90.0, abs=0.1)
    swapped = {**found, "i": found["q"], "q": found["i"]}
    assert divider.quadrature_spacing(swapped, result["start"], result["stop"], VDD) == pytest.approx(270.0, abs=0.1)


def test_mean_power_takes_the_supply_current():
    found = wave({"q": halved()})
    assert divider.mean_power(found, 1e-9, 3e-9, VDD) == pytest.approx(3.5e-6)


def test_a_clock_that_stops_or_runs_at_another_rate_fails():
    with pytest.raises(ValueError):
        divider.judge(wave({"q": halved()}, cycles=divider.SETTLE_CYCLES + 4), ("q",), GHZ, VDD)
    with pytest.raises(ValueError):
        divider.judge(wave({"q": halved()}), ("q",), GHZ * 1.05, VDD)
    flat = wave({"q": halved()})
    flat["ck"] = np.zeros_like(flat["time"])
    with pytest.raises(ValueError):
        divider.judge(flat, ("q",), GHZ, VDD)


def test_an_output_without_edges_fails():
    result = divider.judge(wave({"q": lambda time: np.full(time.size, VDD)}), ("q",), GHZ, VDD)
    assert not result["divided"]
    assert result["outputs"]["q"]["rises"] == 0


def test_missing_or_garbled_waves_fail(tmp_path):
    with pytest.raises(spice.SpiceError):
        divider.read_wave(tmp_path / "wave.txt", ("q", "qb"))
    with pytest.raises(spice.SpiceError):
        divider.read_wave(CASES / "divider_garbled.txt", ("q", "qb"))
    short = tmp_path / "short.txt"
    short.write_text("time v(ck) v(q) i(vdut)\n" + "".join(f"{k}e-12 0 0 0\n" for k in range(200)))
    with pytest.raises(spice.SpiceError):
        divider.read_wave(short, ("q", "qb"))
    with pytest.raises(KeyError):
        divider.judge(wave({"q": halved()}), ("q", "qb"), GHZ, VDD)


def test_tap_bias_is_read_or_refused():
    log = "v(in) = 2.500000e-01\nv(xfeed.gate) = 3.482000e-01\n"
    assert divider.read_tap_bias(log) == {"in": 0.25, "gate": 0.3482}
    with pytest.raises(spice.SpiceError):
        divider.read_tap_bias("v(in) = 2.5e-01\n")


def test_points_span_half_the_lowest_to_1p2_times_the_highest_input():
    first = divider.STAGES[0]
    assert first.points_ghz[0] == pytest.approx(2.0) and first.points_ghz[-1] == pytest.approx(6.0)
    for index, stage in enumerate(divider.STAGES):
        low, high = stage.nominal_ghz
        assert stage.points_ghz[0] == pytest.approx(0.5 * low)
        assert stage.points_ghz[-1] == pytest.approx(1.2 * high)
        assert stage.points_ghz == pytest.approx([ghz / 2 ** index for ghz in first.points_ghz])
        assert all(stage.required(ghz) for ghz in stage.points_ghz)
        assert not stage.required(0.45 * low) and not stage.required(1.25 * high)
        assert stage.margin_ghz == pytest.approx([ghz / 2 ** index for ghz in first.margin_ghz])
        assert not any(stage.required(ghz) for ghz in stage.margin_ghz)


def test_decks_refuse_a_missing_bias_or_stage():
    with pytest.raises(ValueError):
        divider.deck("tt", "stage1", 5.0)
    with pytest.raises(ValueError):
        divider.deck("tt", "stage5", 5.0)
    text = divider.deck("tt", "stage4", 0.5)
    assert "Xdut dut 0 ck i ib q qb ms_div2" in text and "detector_inputs" in text
    assert f"tran 5.000e-12 {divider.run_cycles() * 2e-9:.6e} 0 5.000e-12 uic" in text
    assert "tran 2.500e-12" in divider.deck("tt", "stage4", 0.5, divider=2)


def test_largest_step_is_a_hundredth_of_the_input_period_up_to_5_ps():
    assert divider.largest_step(6.0) == pytest.approx(1e-9 / 600)
    assert divider.largest_step(0.25) == pytest.approx(5e-12)
    assert divider.largest_step(0.25, divider=4) == pytest.approx(1.25e-12)


def test_a_wave_whose_time_runs_back_is_garbled_and_equal_times_are_kept_once(tmp_path):
    rows = [f"{index * 1e-12:.8e} {index} 0 0 0\n" for index in range(200)]
    path = tmp_path / "wave.txt"
    path.write_text("time v(ck) v(q) v(qb) i(vdut)\n" + "".join(rows[:100] + [rows[98]] + rows[100:]))
    with pytest.raises(spice.SpiceError):
        divider.read_wave(path, ("q", "qb"))
    repeated = rows[99].replace(" 99 ", " 7 ")
    path.write_text("time v(ck) v(q) v(qb) i(vdut)\n" + "".join(rows[:100] + [repeated] + rows[100:]))
    found = divider.read_wave(path, ("q", "qb"))
    assert found["time"].size == 200
    assert found["ck"][99] == 99


@pytest.mark.ngspice
def test_tap_buffer_bias_sits_near_mid_rail(tmp_path):
    bias, _ = divider.tap_bias("tt", tmp_path)
    assert bias["in"] == pytest.approx(divider.TAP_HIGH_V / 2, abs=1e-3)
    assert 0.3 * VDD < bias["gate"] < 0.7 * VDD
