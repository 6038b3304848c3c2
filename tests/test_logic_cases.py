import numpy as np
import pytest

from lipsq import cosim

PERIOD = 4e-9


def run_of(events, turns, cycles=400, stops=()):
    """A run with the given events and I phase in cycles of a 250 MHz reference."""
    time = np.arange(0.0, cycles * PERIOD, 1e-9)
    stimulus = cosim.Stimulus(cycles=cycles, reference_stops=list(stops))
    values = cosim.merged({"fref_hz": 1 / PERIOD})
    return cosim.Result(events, time, turns(time) if callable(turns) else time / PERIOD, np.full_like(time, 0.325),
                        values, stimulus, 0.0)


def test_reference_stop_freezes_the_phase_argument():
    stimulus = cosim.Stimulus(cycles=100, reference_stops=[(10, 5, "high")], phase_jumps=[(40, 0.3)])
    points = cosim.reference_phase(stimulus, PERIOD)
    assert points[1:3] == [(pytest.approx(10.25 * PERIOD), 0.0), (pytest.approx(15.25 * PERIOD), 5.0)]
    assert points[3:] == [(pytest.approx(40.5 * PERIOD), 5.0), (pytest.approx(40.5 * PERIOD + 50e-12), 5.3)]
    # the argument f*t - phase stands still through the stop, at the high plateau
    times = np.linspace(10.25 * PERIOD, 15.25 * PERIOD, 7)
    argument = times / PERIOD - np.interp(times, *zip(*points))
    assert argument == pytest.approx(np.full(7, 10.25))
    low = cosim.reference_phase(cosim.Stimulus(cycles=100, reference_stops=[(10, 5, "low")]), PERIOD)
    assert low[1][0] == pytest.approx(10.75 * PERIOD)
    assert cosim.stop_interval((10, 5, "low"), PERIOD) == pytest.approx((10.75 * PERIOD, 15.75 * PERIOD))


@pytest.mark.parametrize("stops, jumps", [
    ([(10, 5, "middle")], []),
    ([(10, 0, "high")], []),
    ([(10, 5, "high"), (12, 5, "low")], []),
    ([(10, 5, "high")], [(12, 0.3)]),
])
def test_bad_reference_stop_fails(stops, jumps):
    with pytest.raises(cosim.CosimError):
        cosim.reference_phase(cosim.Stimulus(cycles=100, reference_stops=stops, phase_jumps=jumps), PERIOD)


def test_deck_ramps_the_reference_phase_through_a_stop(tmp_path):
    stimulus = cosim.Stimulus(cycles=100, reference_stops=[(10, 5, "high")])
    text = cosim.deck({"fref_hz": 1 / PERIOD}, stimulus, tmp_path / "logic.so")
    phase = next(line for line in text.splitlines() if line.startswith("Vphase"))
    assert f"{10.25 * PERIOD:.6e} 0 {15.25 * PERIOD:.6e} 5" in phase


def test_div8_cycles_known_answer():
    result = run_of({}, None)
    assert cosim.div8_cycles(result, 10 * PERIOD, 16 * PERIOD) == pytest.approx(12.0)
    slow = run_of({}, lambda time: 0.9 * time / PERIOD)
    assert cosim.div8_cycles(slow, 10 * PERIOD, 20 * PERIOD) == pytest.approx(18.0)
    with pytest.raises(cosim.CosimError):
        cosim.div8_cycles(result, 16 * PERIOD, 10 * PERIOD)
    with pytest.raises(cosim.CosimError):
        cosim.div8_cycles(result, 10 * PERIOD, 500 * PERIOD)


def stop_result(lock, stops=((100, 50, "high"),)):
    return run_of({"lock_d": lock, "cal_fail_d": [(0.0, 0)]}, None, stops=stops)


def test_stop_judge_known_answer():
    # the last edge is at cycle 100; LOCK falls 6 cycles (12 DIV8 cycles) later and rises after the return
    lock = [(0.0, 0), (50 * PERIOD, 1), (106 * PERIOD, 0), (300 * PERIOD, 1)]
    case = cosim.Case("stop", "", {}, cosim.Stimulus(cycles=400), {"lock_fall_div8_max": 12.5,
                                                                   "relock_after_stops": True})
    assert cosim.judge(case, stop_result(lock)) == []
    case.expect["lock_fall_div8_max"] = 11.5
    assert len(cosim.judge(case, stop_result(lock))) == 1


@pytest.mark.parametrize("lock", [
    [(0.0, 0), (50 * PERIOD, 1)],
    [(0.0, 0), (120 * PERIOD, 1), (130 * PERIOD, 0)],
    [(0.0, 0), (50 * PERIOD, 1), (106 * PERIOD, 0), (140 * PERIOD, 1)],
    [(0.0, 0), (50 * PERIOD, 1), (106 * PERIOD, 0)],
])
def test_stop_judge_misses(lock):
    case = cosim.Case("stop", "", {}, cosim.Stimulus(cycles=400), {"lock_fall_div8_max": 16,
                                                                   "relock_after_stops": True})
    assert cosim.judge(case, stop_result(lock))
    assert cosim.judge(case, stop_result([(0.0, 0), (50 * PERIOD, 1), (106 * PERIOD, 0), (300 * PERIOD, 1)],
                                         stops=()))


def test_cal_fail_between():
    events = {"lock_d": [(0.0, 0)], "cal_fail_d": [(0.0, 0), (220 * PERIOD, 1)]}
    case = cosim.Case("fail", "", {}, cosim.Stimulus(cycles=400), {"cal_fail_between": [200, 240]})
    assert cosim.judge(case, run_of(events, None)) == []
    case.expect["cal_fail_between"] = [100, 200]
    assert cosim.judge(case, run_of(events, None))
    events["cal_fail_d"] = [(0.0, 0)]
    case.expect["cal_fail_between"] = [200, 240]
    assert cosim.judge(case, run_of(events, None))


SCENARIO = """about = 'x'
kind = 'icarus'
testbench = 'rtl/tb/lipsq_ctrl_cases_tb.sv'
scenario = 'monitor_step'
settings = { step_ppm = -4000, alarm = 0 }
[expect]
failures = 0
checks_min = 5
"""


def test_scenario_case_loads_and_judges(tmp_path):
    path = tmp_path / "case.toml"
    path.write_text(SCENARIO)
    case = cosim.load_case(path)
    assert cosim.plusargs(case) == ["+scenario=monitor_step", "+alarm=0", "+step_ppm=-4000"]
    assert cosim.judge_scenario(case, {"checks": 5, "failures": 0}) == []
    assert len(cosim.judge_scenario(case, {"checks": 4, "failures": 1})) == 2


@pytest.mark.parametrize("text", [
    SCENARIO.replace("checks_min", "register_checks_min"),
    SCENARIO.replace("step_ppm = -4000", "step_ppm = 'x'"),
    SCENARIO.replace("step_ppm = -4000", "step_ppm = true"),
    SCENARIO.replace("cases_tb.sv", "missing_tb.sv"),
    SCENARIO.replace("scenario = 'monitor_step'\n", ""),
    SCENARIO + "extra = 1\n",
    "extra = 1\n" + SCENARIO,
])
def test_garbled_scenario_case_fails(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    with pytest.raises(cosim.CosimError):
        cosim.load_case(path)


@pytest.mark.parametrize("stimulus", [
    "reference_stops = [[100, 50, 'middle']]",
    "reference_stops = [[100, 50]]",
    "reference_stops = [[100, 0, 'high']]",
    "sharpness = 20.0",
])
def test_garbled_stop_stimulus_fails(tmp_path, stimulus):
    path = tmp_path / "case.toml"
    path.write_text(f"about = 'x'\n[stimulus]\ncycles = 400\n{stimulus}\n[expect]\nlock = true\n")
    with pytest.raises(cosim.CosimError):
        cosim.load_case(path)


def test_scenario_testbench_rejects_an_unknown_scenario(tmp_path):
    figures = cosim.run_icarus(cosim.spice.ROOT / "rtl" / "tb" / "lipsq_ctrl_cases_tb.sv", tmp_path,
                               figures=cosim.SCENARIO_FIGURES, plusargs=["+scenario=nothing"])
    assert figures["failures"] >= 1
