import json
from pathlib import Path

import numpy as np
import pytest

from lipsq import measure, mismatch, quadrature, spice

CASES = Path(__file__).parent / "cases"
PERIOD = 200e-12


def trains(phases_deg, cycles=6, start=50e-12, period=PERIOD):
    """Rising edges of four outputs at the given phases."""
    base = start + period * np.arange(cycles)
    return [base + period * phase / 360 for phase in phases_deg]


def test_spacings_of_exact_quadrature():
    spacings = quadrature.spacings_deg(trains([0, 90, 180, 270]), 0, 1e-9)
    assert spacings == pytest.approx([90, 90, 90, 90], abs=1e-9)


def test_spacings_follow_each_output_and_sign():
    spacings = quadrature.spacings_deg(trains([0, 92, 180, 266]), 0, 1e-9)
    assert spacings == pytest.approx([92, 88, 86, 94], abs=1e-9)
    errors = spacings - 90
    assert errors[0] > 0 and errors[1] < 0
    # a lead gives the opposite sign
    spacings = quadrature.spacings_deg(trains([0, 88, 180, 270]), 0, 1e-9)
    assert spacings[:2] == pytest.approx([88, 92], abs=1e-9)


def test_spacings_scale_with_the_period_not_twice_it():
    spacings = quadrature.spacings_deg(trains([0, 45, 180, 270], period=400e-12), 0, 3e-9)
    assert spacings[0] == pytest.approx(45, abs=1e-9)
    assert spacings[1] == pytest.approx(135, abs=1e-9)


def test_spacings_of_swapped_outputs_are_far_from_quadrature():
    edges = trains([0, 90, 180, 270])
    edges[1], edges[3] = edges[3], edges[1]
    spacings = quadrature.spacings_deg(edges, 0, 2e-9)
    assert spacings == pytest.approx([270, 270, 270, 270], abs=1e-9)
    assert quadrature.worst(spacings - 90) == pytest.approx(180, abs=1e-9)


def test_spacings_average_whole_periods_in_the_window():
    edges = trains([0, 90, 180, 270], cycles=8)
    edges[1] = edges[1].copy()
    edges[1][:3] += 20e-12
    late = quadrature.spacings_deg(edges, edges[0][3], 2e-9)
    assert late[0] == pytest.approx(90, abs=1e-9)
    early = quadrature.spacings_deg(edges, 0, edges[0][4])
    assert early[0] == pytest.approx(90 + 36 * 3 / 4, abs=1e-9)


def test_spacings_fail_on_missing_or_garbled_edges():
    edges = trains([0, 90, 180, 270])
    with pytest.raises(ValueError):
        quadrature.spacings_deg(edges[:3], 0, 1e-9)
    with pytest.raises(ValueError):
        quadrature.spacings_deg(edges, 0, 250e-12)
    missing = list(edges)
    missing[2] = np.delete(missing[2], 2)
    with pytest.raises(ValueError):
        quadrature.spacings_deg(missing, 0, 2e-9)
    garbled = list(edges)
    garbled[1] = garbled[1][::-1]
    with pytest.raises(ValueError):
        quadrature.spacings_deg(garbled, 0, 2e-9)
    garbled[1] = np.array([np.nan, 1e-10])
    with pytest.raises(ValueError):
        quadrature.spacings_deg(garbled, 0, 2e-9)
    with pytest.raises(ValueError):
        quadrature.spacings_deg([[], [], [], []], 0, 2e-9)


def test_duty_of_a_known_high_time():
    rises = 50e-12 + PERIOD * np.arange(6)
    falls = rises + 0.45 * PERIOD
    assert quadrature.duty_pct(rises, falls, 0, 2e-9) == pytest.approx(45, abs=1e-9)
    # swapped edges read as the complement
    assert quadrature.duty_pct(falls, rises[1:], 0, 2e-9) == pytest.approx(55, abs=1e-9)


def test_duty_fails_on_missing_falls():
    rises = 50e-12 + PERIOD * np.arange(6)
    falls = rises + 0.45 * PERIOD
    with pytest.raises(ValueError):
        quadrature.duty_pct(rises, np.delete(falls, 2), 0, 2e-9)
    with pytest.raises(ValueError):
        quadrature.duty_pct(rises, falls, 0, 300e-12)
    with pytest.raises(ValueError):
        quadrature.duty_pct(rises[:1], falls, 0, 2e-9)


@pytest.mark.parametrize("values", [[0.5, -3.0, 2.0], [2.0, -3.0, 0.5], [-3.0, 2.0, 0.5]])
def test_worst_picks_the_largest_magnitude_in_any_order(values):
    assert quadrature.worst(values) == pytest.approx(3.0)


def test_worst_of_unequal_pairs_both_ways():
    assert quadrature.worst([1.2, 3.4]) == pytest.approx(3.4)
    assert quadrature.worst([3.4, 1.2]) == pytest.approx(3.4)
    assert quadrature.worst([-1.2, 0.4]) == pytest.approx(1.2)
    assert quadrature.worst([0.4, -1.2]) == pytest.approx(1.2)


def test_worst_and_three_sigma_fail_on_bad_input():
    with pytest.raises(ValueError):
        quadrature.worst([])
    with pytest.raises(ValueError):
        quadrature.worst([1.0, np.nan])
    with pytest.raises(ValueError):
        quadrature.three_sigma([1.0])
    with pytest.raises(ValueError):
        quadrature.three_sigma([1.0, np.inf])


def test_three_sigma_of_known_values():
    assert quadrature.three_sigma([1.0, 2.0, 3.0]) == pytest.approx(5.0)
    assert quadrature.three_sigma([3.0, 1.0, 2.0]) == pytest.approx(5.0)


def test_cycle_mean_over_whole_periods():
    time = np.linspace(0, 1e-9, 1001)
    value = 0.3 + 0.2 * np.sin(2 * np.pi * time / PERIOD)
    assert quadrature.cycle_mean(time, value, 33.3e-12, 33.3e-12 + 3 * PERIOD) == pytest.approx(0.3, abs=1e-6)
    with pytest.raises(ValueError):
        quadrature.cycle_mean(time, value, 0.5e-9, 1.5e-9)
    with pytest.raises(ValueError):
        quadrature.cycle_mean(time, value[:-1], 0.1e-9, 0.5e-9)


def test_correction_moves_only_the_driven_output():
    spacings, duties = quadrature.corrected_spacings(
        [90, 90, 90, 90], [50, 50, 50, 50], [0, 1e-3, 0, 0], PERIOD, 60e-12, -50.0)
    shift = 360 * 60e-12 * 1e-3 / PERIOD
    assert spacings == pytest.approx([90 - shift, 90 + shift, 90, 90], abs=1e-12)
    assert duties == pytest.approx([50, 50.05, 50, 50], abs=1e-12)
    with pytest.raises(ValueError):
        quadrature.corrected_spacings([90, 90, 90], [50] * 3, [0] * 3, PERIOD, 60e-12, -50.0)


def many_devices(count, fins):
    lines = "\n".join(f"Nd{index} D G VSS VSS nmos_lvt l=20n nfin={fins}" for index in range(count))
    body = {cell: mismatch.subcircuits(f".subckt {cell} D G VSS\n{lines}\n.ends {cell}\n")[cell]
            for cell in ["bias", "ringsrc", "ring", "clkbuf"]}
    return body


def test_draw_scales_with_one_over_root_fins():
    cells = many_devices(500, 9)
    offsets = quadrature.draw(7, cells, "all")
    values = np.concatenate([offsets[name] for name in offsets if name in ("Xring",) or name.startswith("Xbuf")])
    assert np.std(values) == pytest.approx(0.015 / 3, rel=0.05)
    assert np.all(offsets["Xsrc"] == 0) and np.all(offsets["Xbias"] == 0)


def test_draw_is_fixed_by_seed_and_shared_by_scopes():
    cells = many_devices(3, 4)
    first = quadrature.draw(3, cells, "all")
    again = quadrature.draw(3, cells, "all")
    other = quadrature.draw(4, cells, "all")
    ring = quadrature.draw(3, cells, "ring")
    buffers = quadrature.draw(3, cells, "buffers")
    assert np.array_equal(first["Xring"], again["Xring"])
    assert not np.array_equal(first["Xring"], other["Xring"])
    assert np.array_equal(ring["Xring"], first["Xring"]) and np.all(ring["Xbuf0"] == 0)
    assert np.array_equal(buffers["Xbuf5"], first["Xbuf5"]) and np.all(buffers["Xring"] == 0)
    assert not np.array_equal(first["Xbuf0"], first["Xbuf1"])
    with pytest.raises(ValueError):
        quadrature.draw(3, cells, "nokit")


def test_draws_are_those_of_the_quadrature_bench_before_the_shared_module():
    # quadrature_draws.json holds the draws of every seed and scope as the
    # quadrature bench made them before the drawing moved to lipsq.mismatch
    cells = mismatch.subcircuits((CASES / "mismatch_cells.sp").read_text())
    recorded = json.loads((CASES / "quadrature_draws.json").read_text())
    for scope in ["all", "ring", "buffers"]:
        for seed, values in recorded[scope].items():
            for instance, offsets in quadrature.draw(int(seed), cells, scope).items():
                assert np.array_equal(offsets, values.get(instance, np.zeros(offsets.size))), (scope, seed, instance)
    assert len(recorded["all"]) == 20


def test_copy_fails_on_an_unknown_port():
    cells = mismatch.subcircuits(
        ".subckt ring VRING VSS EXTRA\nN1 VRING VSS VSS VSS nmos_lvt l=20n nfin=2\n.ends ring\n")
    with pytest.raises(ValueError):
        quadrature.connect("ring", cells["ring"].ports)


def test_threshold_errors_from_a_log():
    log = "i(vn0) = -6.6e-06\ni(vn1) = -6.6e-06\ni(vn2) = -7.9e-06\n" \
          "i(vp0) = 5.0e-06\ni(vp1) = 5.0e-06\ni(vp2) = 6.0e-06\n"
    results = quadrature.threshold_errors(log)
    assert results["n"][0] == pytest.approx(0)
    assert results["n"][1] == pytest.approx(7.9 / 6.6 - 1)
    ignored = log.replace("i(vn1) = -6.6e-06", "i(vn1) = -7.9e-06")
    assert quadrature.threshold_errors(ignored)["n"][0] == pytest.approx(7.9 / 6.6 - 1)
    with pytest.raises(spice.SpiceError):
        quadrature.threshold_errors(log.replace("i(vp2) = 6.0e-06\n", ""))


def test_state_of_one_copy_at_the_last_point():
    state = quadrature.read_state(CASES / "quadrature_state.raw", "c0")
    assert state == {"p0": pytest.approx(0.12), "xbuf0.gate": pytest.approx(0.31)}
    assert quadrature.read_state(CASES / "quadrature_state.raw", "c1") == {"p0": pytest.approx(0.13)}
    with pytest.raises(spice.SpiceError):
        quadrature.read_state(CASES / "quadrature_state.raw", "c9")


def test_garbled_state_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        quadrature.read_state(tmp_path / "absent.raw", "c0")
    text = (CASES / "quadrature_state.raw").read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(spice.SpiceError):
        quadrature.read_state(cut, "c0")
    cut.write_text(text.replace("Values:", "Data:"))
    with pytest.raises(spice.SpiceError):
        quadrature.read_state(cut, "c0")


def test_running_start_puts_each_tap_45_degrees_on():
    taps = quadrature.running_start(0.4)
    assert taps["p0"] == pytest.approx(0.4)
    assert taps["p4"] == pytest.approx(0.0)
    assert taps["p2"] == pytest.approx(0.2)
    assert taps["p1"] == pytest.approx(taps["p7"])


def sampled_sine(step, phase=0.3, frequency=5e9, amplitude=0.35, cycles=3):
    time = np.arange(0, cycles / frequency, step)
    return time, amplitude * (1 + np.sin(2 * np.pi * frequency * time - phase))


def test_cubic_crossings_of_a_coarse_sine_beat_the_straight_line():
    time, value = sampled_sine(6e-12)
    rises = quadrature.crossings(time, value, 0.35, "rise")
    falls = quadrature.crossings(time, value, 0.35, "fall")
    exact_rises = (0.3 + 2 * np.pi * np.arange(3)) / (2 * np.pi * 5e9)
    exact_falls = exact_rises + 100e-12
    assert rises == pytest.approx(exact_rises[:rises.size], abs=0.02e-12)
    assert falls == pytest.approx(exact_falls[:falls.size], abs=0.02e-12)
    linear = measure.crossings(time, value, 0.35, "rise")
    assert np.max(np.abs(linear - exact_rises[:linear.size])) > 10 * np.max(np.abs(rises - exact_rises[:rises.size]))


def test_cubic_crossings_keep_the_straight_line_at_the_trace_ends():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 3.0])
    assert quadrature.crossings(time, value, 0.5) == pytest.approx([0.5])
    assert quadrature.crossings(time, value[::-1], 0.5, "fall") == pytest.approx([1.5])


def test_cubic_crossings_fail_on_garbled_traces():
    time, value = sampled_sine(2e-12)
    with pytest.raises(ValueError):
        quadrature.crossings(time, value, 0.35, "both")
    broken = value.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError):
        quadrature.crossings(time, broken, 0.35)
    with pytest.raises(ValueError):
        quadrature.crossings(time[::-1], value, 0.35)


def test_deck_runs_at_the_step_and_keeps_only_the_probes():
    netlist = spice.netlist(quadrature.CELLS)
    copies = {"n": (0.325, quadrature.draw(0, mismatch.subcircuits(netlist), "none"), {"p0": 0.1})}
    text = quadrature.deck("* header", netlist, copies, 3, 0.7, 0.9e-9, 0.2e-9, ["v(xn.o0)"])
    assert ".tran 2.000e-12 9.000000e-10 2.000000e-10 2.000e-12" in text
    assert ".save v(xn.o0)" in text and "klu" in text
    text = quadrature.deck("* header", netlist, copies, 3, 0.7, 0.9e-9, 0.2e-9, ["v(xn.o0)"], state=True)
    assert ".save" not in text and "write state.raw" in text


class SlowRing(quadrature.Runner):
    """A runner whose 'simulation' is a sine on P0, for the window logic alone."""

    def __init__(self, frequency):
        self.zero = None
        self.frequency = frequency
        self.stops = []

    def simulate(self, name, copies, band, stop, start=0.0, probes=(), state=False):
        self.stops.append(stop)
        time = np.arange(start, stop, 1e-12)
        return {"time": time, "v(xf0.p0)": 0.35 + 0.3 * np.sin(2 * np.pi * self.frequency * time)}, None


def test_frequency_window_doubles_for_a_slow_band():
    fast = SlowRing(5e9)
    assert fast.frequencies("band", 0, [0.325])[0] == pytest.approx(5e9, rel=1e-3)
    assert len(fast.stops) == 1
    slow = SlowRing(2.5e9)
    assert slow.frequencies("band", 7, [0.325])[0] == pytest.approx(2.5e9, rel=1e-3)
    assert len(slow.stops) == 2 and slow.stops[1] > slow.stops[0]


def test_frequency_window_gives_up_on_a_stopped_ring():
    stopped = SlowRing(1e6)
    with pytest.raises(quadrature.spice.SpiceError):
        stopped.frequencies("band", 15, [0.325])
    assert len(stopped.stops) == quadrature.TUNE_LONGER + 1
