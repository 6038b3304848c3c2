import math
import os
import shutil
import time

import numpy as np
import pytest

from lipsq import cosim, spice

VCD = """$date today $end
$timescale 1 ps $end
$var wire 1 ! lock_d $end
$var wire 1 " alarm_d $end
$enddefinitions $end
$dumpvars
0!
0"
$end
#1000
1!
#2500000
0!
1"
"""

PERIOD = 4e-9


def result_of(events, turns, cycles=400, phase_jumps=(), params=None):
    """A run with the given events and I phase, sampled every nanosecond."""
    time = np.arange(0.0, cycles * PERIOD, 1e-9)
    stimulus = cosim.Stimulus(cycles=cycles, phase_jumps=list(phase_jumps))
    values = cosim.merged({"fref_hz": 1 / PERIOD, **(params or {})})
    return cosim.Result(events, time, turns(time), np.full_like(time, 0.325), values, stimulus, 0.0)


def steady(offset_s):
    """I phase of a loop locked with I lagging the reference by offset_s."""
    return lambda time: (time - offset_s) / PERIOD


def test_vcd_events_and_times():
    events = cosim.parse_vcd(VCD)
    assert [value for _, value in events["lock_d"]] == [0, 1, 0]
    assert [time for time, _ in events["lock_d"]] == pytest.approx([0.0, 1e-9, 2.5e-6], abs=1e-18)
    assert cosim.rises(events, "lock_d") == [1e-9]
    assert cosim.falls(events, "lock_d") == pytest.approx([2.5e-6], abs=1e-18)
    assert cosim.level(events, "alarm_d", 2.4e-6) == 0
    assert cosim.level(events, "alarm_d", 2.6e-6) == 1


@pytest.mark.parametrize("text", [
    VCD.replace("$timescale 1 ps $end\n", ""),
    VCD.replace("$enddefinitions $end\n", ""),
    VCD.replace("1\"\n", "x\"\n"),
    VCD.replace("#1000\n", "#1e3\n"),
    VCD.replace("1!\n", "1?\n"),
    VCD.replace("0\"\n$end", "$end"),
    "",
])
def test_garbled_vcd_fails(text):
    with pytest.raises(cosim.CosimError):
        cosim.parse_vcd(text)


def test_phase_error_sign_and_size():
    edges = np.array([0.0, PERIOD])
    # I a tenth of a cycle late: the phase of I is short of the next whole cycle
    errors = cosim.phase_errors(edges, np.array([-0.1, 0.9]), PERIOD)
    assert errors == pytest.approx([0.1 * PERIOD, 0.1 * PERIOD])
    errors = cosim.phase_errors(edges, np.array([0.05, 1.05]), PERIOD)
    assert errors == pytest.approx([-0.05 * PERIOD, -0.05 * PERIOD])
    with pytest.raises(cosim.CosimError):
        cosim.phase_errors(edges, np.array([0.0]), PERIOD)


def test_settled_time_takes_the_last_excursion():
    edges = np.arange(100) * PERIOD
    errors = np.zeros(100)
    errors[10] = 20e-12
    errors[20] = -11e-12
    assert cosim.settled_time(edges, errors, tail=64) == pytest.approx(21 * PERIOD)
    errors[50] = 15e-12
    with pytest.raises(cosim.CosimError):
        cosim.settled_time(edges, errors, tail=64)


@pytest.mark.parametrize("lock_cycle, settle_cycle", [(150, 100), (100, 150)])
def test_lock_time_is_the_later_of_lock_and_settling(lock_cycle, settle_cycle):
    events = {"lock_d": [(0.0, 0), (lock_cycle * PERIOD, 1)], "cal_fail_d": [(0.0, 0)]}

    def turns(time):
        # a phase error of 40 ps that vanishes at settle_cycle
        return (time - np.where(time < (settle_cycle - 0.5) * PERIOD, 40e-12, 0.0)) / PERIOD

    result = result_of(events, turns)
    later = max(lock_cycle, settle_cycle) * PERIOD
    assert cosim.lock_time(result) == pytest.approx(later - cosim.RESET_CYCLES * PERIOD)


def test_lock_time_fails_without_lock_or_with_cal_fail():
    events = {"lock_d": [(0.0, 0)], "cal_fail_d": [(0.0, 0)]}
    with pytest.raises(cosim.CosimError):
        cosim.lock_time(result_of(events, steady(0.0)))
    events = {"lock_d": [(0.0, 0), (1e-7, 1)], "cal_fail_d": [(0.0, 0), (2e-7, 1)]}
    with pytest.raises(cosim.CosimError):
        cosim.lock_time(result_of(events, steady(0.0)))


def test_phase_jump_moves_the_reference_edges():
    events = {"lock_d": [(0.0, 0), (10 * PERIOD, 1)], "cal_fail_d": [(0.0, 0)]}
    # the reference and I both jump by 0.3 of a cycle after cycle 100
    turns = lambda time: time / PERIOD - np.where(time > 101 * PERIOD, 0.3, 0.0)  # noqa: E731
    result = result_of(events, turns, phase_jumps=[(100, 0.3)])
    edges, phases = cosim.reference_edges(result)
    errors = cosim.phase_errors(edges, phases, PERIOD)
    assert np.max(np.abs(errors)) < 1e-15


def hold_events(alarm_cycle, lock_rise=None):
    lock = [(0.0, 0), (500 * PERIOD, 1), ((cosim.HOLD_CYCLE + 3) * PERIOD, 0)]
    if lock_rise:
        lock.append((lock_rise * PERIOD, 1))
    return {"lock_d": lock, "alarm_d": [(0.0, 0), (alarm_cycle * PERIOD, 1)], "cal_fail_d": [(0.0, 0)]}


def test_step_windows_known_answer():
    step = cosim.HOLD_CYCLE + 563
    alarm = step + 1.5 * cosim.MONITOR_CYCLES
    result = result_of(hold_events(alarm), steady(0.0), cycles=5000)
    assert cosim.step_windows(result, step) == pytest.approx(1.5 - 0.5 / cosim.MONITOR_CYCLES)


def test_step_windows_fails_on_an_early_or_missing_alarm():
    step = cosim.HOLD_CYCLE + 563
    with pytest.raises(cosim.CosimError):
        cosim.step_windows(result_of(hold_events(step - 10), steady(0.0), cycles=5000), step)
    events = hold_events(step + 100)
    events["alarm_d"] = [(0.0, 0)]
    with pytest.raises(cosim.CosimError):
        cosim.step_windows(result_of(events, steady(0.0), cycles=5000), step)
    with pytest.raises(cosim.CosimError):
        cosim.step_windows(result_of(hold_events(step + 100, lock_rise=step + 50), steady(0.0),
                                     cycles=5000), step)


def test_quiet_alarms_counts_each_event_once():
    lock_rise = 100 * PERIOD
    alarm = 2000 * PERIOD
    events = {"lock_d": [(0.0, 0), (lock_rise, 1), (alarm + PERIOD, 0), (alarm + 300 * PERIOD, 1),
                         (5000 * PERIOD, 0)],
              "alarm_d": [(0.0, 0), (alarm, 1)]}
    result = result_of(events, steady(0.0), cycles=2 * cosim.MONITOR_CYCLES + 200)
    assert cosim.quiet_alarms(result, windows=2) == 1
    events["alarm_d"] = [(0.0, 0)]
    events["lock_d"] = events["lock_d"][:2]
    assert cosim.quiet_alarms(result, windows=2) == 0
    with pytest.raises(cosim.CosimError):
        cosim.quiet_alarms(result, windows=3)


def test_lock_time_before_hold_ignores_what_follows():
    events = {"lock_d": [(0.0, 0), (150 * PERIOD, 1)], "cal_fail_d": [(0.0, 0)]}

    def turns(time):
        # locked from cycle 100 until a 0.2-cycle phase error grows after cycle 300
        error = np.where(time < 99.5 * PERIOD, 40e-12, 0.0) + np.where(time > 300 * PERIOD, 0.2 * PERIOD, 0.0)
        return (time - error) / PERIOD

    result = result_of(events, turns)
    with pytest.raises(cosim.CosimError):
        cosim.lock_time(result)
    early = cosim.until(result, 300)
    assert early.time[-1] <= 300 * PERIOD
    assert cosim.lock_time(early) == pytest.approx((150 - cosim.RESET_CYCLES) * PERIOD)
    with pytest.raises(cosim.CosimError):
        cosim.until(result, 1)


def test_step_windows_after_a_later_hold():
    hold = cosim.HOLD_CYCLE + 8 * cosim.MONITOR_CYCLES
    stimulus, step = cosim.monitor_stimulus(0.01, hold)
    assert stimulus.writes == [(hold, 0, cosim.ctrl_write(hold=True))]
    assert step == hold + 563 and stimulus.cycles == hold + 3 * cosim.MONITOR_CYCLES + 64
    events = {"lock_d": [(0.0, 0), (500 * PERIOD, 1), ((hold + 3) * PERIOD, 0)],
              "alarm_d": [(0.0, 0), ((step + 1.5 * cosim.MONITOR_CYCLES) * PERIOD, 1)], "cal_fail_d": [(0.0, 0)]}
    result = result_of(events, steady(0.0), cycles=stimulus.cycles)
    assert cosim.step_windows(result, step, hold) == pytest.approx(1.5 - 0.5 / cosim.MONITOR_CYCLES)
    # judged against the usual HOLD cycle, LOCK is low at the write, so the run is refused
    events["lock_d"] = [(0.0, 0), (1200 * PERIOD, 1), ((hold + 3) * PERIOD, 0)]
    with pytest.raises(cosim.CosimError):
        cosim.step_windows(result_of(events, steady(0.0), cycles=stimulus.cycles), step)


def test_both_steps_share_one_run_in_windows_of_their_own():
    hold = cosim.HOLD_CYCLE + 8 * cosim.MONITOR_CYCLES
    stimulus, up, clear, down = cosim.both_steps_stimulus(hold)
    window = cosim.MONITOR_CYCLES
    assert (up - hold) % window == (down - hold) % window == int(0.55 * window)
    assert stimulus.frequency_steps == [(up, 0.01), (hold + 2 * window + int(0.2 * window), 0.0), (down, -0.01)]
    assert stimulus.writes == [(hold, 0, cosim.ctrl_write(hold=True)), (clear, 2, 8)]
    assert hold + 2 * window < clear < hold + 3 * window and stimulus.cycles > down + 2 * window

    # the up alarm counts for the first step only, and the down alarm after the clear
    events = {"lock_d": [(0.0, 0), (500 * PERIOD, 1), ((hold + 3) * PERIOD, 0)],
              "alarm_d": [(0.0, 0), ((up + 1.5 * window) * PERIOD, 1), ((clear + 2) * PERIOD, 0),
                          ((down + 1.25 * window) * PERIOD, 1)],
              "cal_fail_d": [(0.0, 0)]}
    result = result_of(events, steady(0.0), cycles=stimulus.cycles)
    assert cosim.step_windows(result, up, hold) == pytest.approx(1.5 - 0.5 / window)
    assert cosim.step_windows(result, down, hold, clear) == pytest.approx(1.25 - 0.5 / window)
    with pytest.raises(cosim.CosimError, match="before the step"):
        cosim.step_windows(result, down, hold)


def test_register_value_reads_the_bits():
    events = {f"r{bit}": [(0.0, 0)] for bit in range(8)}
    for bit in (0, 1, 6):
        events[f"r{bit}"].append((1e-6, 1))
    assert cosim.register_value(events, 0.5e-6) == 0
    assert cosim.register_value(events, 2e-6) == 0x43


def test_register_port_sources_hold_one_write_for_one_edge():
    stimulus = cosim.Stimulus(cycles=20, writes=[(5, 0, 0x19)], reads=[(10, 2)])
    lines = cosim._bit_sources(stimulus, PERIOD)
    write_enable = next(line for line in lines if line.startswith("Vwe_d "))
    times = [float(value) for value in write_enable.split("PWL(")[1].rstrip(")").split()[0::2]]
    assert times[1] == pytest.approx(5.25 * PERIOD)
    assert times[3] - times[1] == pytest.approx(PERIOD)
    with pytest.raises(cosim.CosimError):
        cosim._bit_sources(cosim.Stimulus(cycles=20, writes=[(5, 0, 1)], reads=[(5, 2)]), PERIOD)
    with pytest.raises(cosim.CosimError):
        cosim._bit_sources(cosim.Stimulus(cycles=20, writes=[(5, 9, 1)]), PERIOD)


def test_parameters_are_checked():
    assert cosim.merged({})["vctrl_start_v"] == cosim.DEFAULTS["vmid_v"]
    with pytest.raises(cosim.CosimError):
        cosim.merged({"fref": 250e6})
    with pytest.raises(cosim.CosimError):
        cosim.merged({"ip_a": 0.0})
    with pytest.raises(cosim.CosimError):
        cosim.merged({"r_ohm": math.nan})


def test_deck_sets_every_digital_delay(tmp_path):
    text = cosim.deck({}, cosim.Stimulus(cycles=10), tmp_path / "logic.so")
    for line in text.splitlines():
        if line.startswith(".model") and any(kind in line for kind in ("d_and", "adc_bridge")):
            assert "rise_delay=" in line and "fall_delay=" in line, line
        if line.startswith(".model") and "d_dff" in line:
            for delay in ("clk_delay", "set_delay", "reset_delay", "rise_delay", "fall_delay"):
                assert f"{delay}=" in line, line
        if line.startswith(".model") and "d_cosim" in line:
            assert " delay=" in line
        if "dac_bridge" in line:
            assert "t_rise=" in line and "t_fall=" in line


def test_figures_are_parsed_once_each():
    text = "reset_unknowns = 0\nregister_checks = 16\nregister_failures = 1\n"
    names = ("reset_unknowns", "register_checks", "register_failures")
    assert cosim.parse_figures(text, names) == {"reset_unknowns": 0, "register_checks": 16, "register_failures": 1}
    with pytest.raises(cosim.CosimError):
        cosim.parse_figures(text.replace("= 0", "= x"), names)
    with pytest.raises(cosim.CosimError):
        cosim.parse_figures(text + "register_failures = 0\n", names)
    with pytest.raises(cosim.CosimError):
        cosim.parse_figures("register_checks = 16\n", names)


def test_every_case_file_loads():
    cases = [cosim.load_case(path) for path in sorted((cosim.spice.ROOT / "tests" / "cases" / "logic").glob("*.toml"))]
    assert len(cases) >= 6
    assert any(case.kind == "icarus" for case in cases)


@pytest.mark.parametrize("text", [
    "about = 'x'\n[stimulus]\ncycles = 10\n",
    "about = 'x'\n[stimulus]\ncycles = 10\n[expect]\nlocks = true\n",
    "about = 'x'\n[stimulus]\nlength = 10\n[expect]\nlock = true\n",
    "about = 'x'\n[params]\nfref = 1\n[stimulus]\ncycles = 10\n[expect]\nlock = true\n",
    "about = 'x'\n[stimulus\n",
])
def test_garbled_case_fails(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    with pytest.raises(cosim.CosimError):
        cosim.load_case(path)


def test_judge_lists_each_miss():
    events = {"lock_d": [(0.0, 0), (1e-6, 1)], "cal_fail_d": [(0.0, 0)],
              **{f"b{bit}": [(0.0, 1 if bit in (0, 1) else 0)] for bit in range(4)}}
    case = cosim.Case("example", "", {}, cosim.Stimulus(cycles=400), {"lock": True, "cal_fail": False, "band": 3})
    assert cosim.judge(case, result_of(events, steady(0.0))) == []
    case.expect = {"lock": False, "cal_fail": True, "band": 4}
    assert len(cosim.judge(case, result_of(events, steady(0.0)))) == 3


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_reset_testbench_runs_clean(tmp_path):
    figures = cosim.run_icarus(cosim.spice.ROOT / "rtl" / "tb" / "lipsq_ctrl_tb.sv", tmp_path)
    assert figures["reset_unknowns"] == 0
    assert figures["register_failures"] == 0


@pytest.mark.skipif(shutil.which("verilator") is None, reason="needs Verilator")
def test_broken_logic_build_fails(tmp_path):
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "broken.so").write_text("stale")
    source = tmp_path / "broken.v"
    source.write_text("module broken(input wire [1:0] in, output wire [1:0] out);\nassign out = in +;\nendmodule\n")
    os.utime(source, (time.time() + 10, time.time() + 10))
    with pytest.raises(cosim.CosimError):
        cosim.build_logic(tmp_path / "build", [source])
    assert not (tmp_path / "build" / "broken.so").exists()


def test_shared_build_folder_follows_the_sources(tmp_path):
    first = tmp_path / "a.sv"
    second = tmp_path / "b.v"
    first.write_text("module a; endmodule\n")
    second.write_text("module b; endmodule\n")
    folder = cosim.logic_folder([first, second])
    assert cosim.logic_folder([first, second]) == folder
    first.write_text("module a; wire x; endmodule\n")
    assert cosim.logic_folder([first, second]) != folder
    second.unlink()
    with pytest.raises(spice.SpiceError):
        cosim.logic_folder([first, second])
