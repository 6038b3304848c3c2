import importlib
import math
from pathlib import Path

import numpy as np
import pytest

from lipsq import mismatch, ring, ring_seeds, spice, tuning

CASES = Path(__file__).parent / "cases"
CORNER = ring_seeds.CORNER
COLD, HOT = (-40, None), (125, None)
ENDS = [(-40, 0.665), (-40, 0.735), (125, 0.665), (125, 0.735)]
CURRENTS = (3.0e-3, 4.0e-3, 5.0e-3)


# Load line and gain

def test_load_slope_of_a_straight_line_in_any_order():
    irings = np.array(CURRENTS)
    assert ring_seeds.load_slope(0.3 + 25 * irings, irings) == pytest.approx(25.0)
    assert ring_seeds.load_slope((0.3 + 25 * irings)[::-1], irings[::-1]) == pytest.approx(25.0)
    assert ring_seeds.load_slope(0.3 + 50 * irings, irings) == pytest.approx(50.0)


@pytest.mark.parametrize("vrings, irings", [
    ([0.38, 0.40, 0.42], [5e-3, 4e-3, 3e-3]),
    ([0.38, 0.40], [4e-3, 4e-3]),
    ([0.38], [4e-3]),
    ([0.38, float("nan")], [3e-3, 4e-3]),
    ([0.38, 0.40], [0.0, 4e-3]),
    ([0.38, 0.40, 0.42], [3e-3, 4e-3]),
])
def test_garbled_load_lines_fail(vrings, irings):
    with pytest.raises(ValueError):
        ring_seeds.load_slope(vrings, irings)


def test_current_gains_of_a_power_law_and_of_two_slopes():
    irings = np.array(CURRENTS)
    assert ring_seeds.current_gains(5e9 * (irings / 4e-3) ** 0.6, irings) == pytest.approx([0.6, 0.6, 0.6])
    frequencies = [4.0e9, 4.0e9 * (4 / 3) ** 0.5, 4.0e9 * (4 / 3) ** 0.5 * (5 / 4) ** 0.8]
    gains = ring_seeds.current_gains(frequencies, irings)
    assert gains[0] == pytest.approx(0.5) and gains[2] == pytest.approx(0.8)
    assert gains[1] == pytest.approx(math.log(frequencies[2] / frequencies[0]) / math.log(5 / 3))


@pytest.mark.parametrize("frequencies, irings", [
    ([5e9, 4e9, 3e9], CURRENTS),
    ([4e9, 5e9], [4e-3, 4e-3]),
    ([4e9, float("nan"), 5e9], CURRENTS),
    ([4e9, 5e9], [4e-3]),
    ([4e9, -5e9], [3e-3, 4e-3]),
])
def test_garbled_gains_fail(frequencies, irings):
    with pytest.raises(ValueError):
        ring_seeds.current_gains(frequencies, irings)


def test_scaled_frequency_moves_with_the_current_and_its_gain():
    assert ring_seeds.scaled_frequency(5e9, 1.21, 0.5) == pytest.approx(5.5e9)
    assert ring_seeds.scaled_frequency(5e9, 1 / 1.21, 0.5) == pytest.approx(5e9 / 1.1)
    assert ring_seeds.scaled_frequency(5e9, 1.21, 1.0) == pytest.approx(6.05e9)
    for arguments in [(5e9, 0.0, 0.5), (5e9, 1.1, -0.5), (float("nan"), 1.1, 0.5)]:
        with pytest.raises(ValueError):
            ring_seeds.scaled_frequency(*arguments)


def point(frequency, iring, ohm=25.0):
    return ring.Point(frequency, iring, 0.3 + ohm * iring)


def test_loads_pass_through_their_points_with_the_band_slope():
    corner = {(band, volts): point(4e9 + band * 1e9 + volts * 1e9, iring, ohm=25.0 + band)
              for band in range(2) for volts, iring in zip(ring.VOLTAGES, CURRENTS)}
    shapes = ring_seeds.band_shapes(corner)
    assert shapes[1]["ohm"] == pytest.approx(26.0)
    loads = ring_seeds.loads(corner, shapes, preset_band=1)
    middle = next(load for load in loads if load.name == "b01_325mv")
    assert middle.v0 + middle.ohm * 4e-3 == pytest.approx(0.3 + 26 * 4e-3)
    assert middle.v0 == pytest.approx(0.3)
    assert loads[-1].name == "b01_preset" and loads[-1].v0 == middle.v0 and loads[-1].vctrl is None
    with pytest.raises(ValueError):
        ring_seeds.loads({(0, 0.2): ring.Point(4e9, 0.0, 0.4)}, shapes)
    with pytest.raises(ValueError):
        ring_seeds.loads({(0, 0.2): corner[0, 0.2]}, shapes, preset_band=0)


# Statistics

def test_sigma_points_of_known_values_in_any_order():
    values = [3.9e9, 4.1e9, 4.0e9]
    assert ring_seeds.at_sigmas(values, +1) == pytest.approx(4.3e9)
    assert ring_seeds.at_sigmas(values[::-1], -1) == pytest.approx(3.7e9)
    assert ring_seeds.at_sigmas([1.0, 2.0, 3.0], +1, sigmas=1) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        ring_seeds.at_sigmas(values, 0)


def test_signed_figures_take_the_larger_magnitude():
    assert ring_seeds.magnitude_at_sigmas([1.0, 2.0, 3.0]) == pytest.approx(5.0)
    assert ring_seeds.magnitude_at_sigmas([-1.0, -2.0, -3.0]) == pytest.approx(5.0)
    assert ring_seeds.magnitude_at_sigmas([-1.0, 1.0, 0.0]) == pytest.approx(3.0)
    # a spread about zero is judged by its own sigma, not the magnitudes' smaller one
    assert ring_seeds.magnitude_at_sigmas([-2.0, 2.0, -2.0, 2.0]) > 2.0 + 3 * np.std([2.0] * 4, ddof=1)


def test_log_sigma_of_known_ratios():
    logs = np.log([1.02, 0.98, 1.0])
    assert ring_seeds.sigma_pct(logs) == pytest.approx(100 * np.std(logs, ddof=1))
    assert ring_seeds.sigma_pct(logs) == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("values", [[1.0, float("nan"), 2.0], [1.0, 2.0], []])
def test_statistics_fail_on_a_missing_seed(values):
    for function in (lambda found: ring_seeds.at_sigmas(found, 1), ring_seeds.magnitude_at_sigmas,
                     ring_seeds.sigma_pct):
        with pytest.raises(ValueError):
            function(values)


def test_signed_drift_follows_the_hot_end_in_any_order():
    assert ring_seeds.signed_drift_pct([-40, 25, 125], [4.9e9, 5.0e9, 5.1e9]) == pytest.approx(4.0)
    assert ring_seeds.signed_drift_pct([125, -40, 25], [5.1e9, 4.9e9, 5.0e9]) == pytest.approx(4.0)
    assert ring_seeds.signed_drift_pct([-40, 125], [5.1e9, 4.9e9]) == pytest.approx(-4.0)
    assert ring_seeds.signed_drift_pct([125, -40], [4.9e9, 5.1e9]) == pytest.approx(-4.0)
    with pytest.raises(ValueError):
        ring_seeds.signed_drift_pct([-40, 125], [5.0e9])


# One part

def bank():
    """Three bands at the corner, f = c * IRING^0.5 with IRING 3, 4 and 5 mA, and each other point."""
    corner = {(band, volts): point(c * math.sqrt(iring / 4e-3), iring)
              for band, c in enumerate((6.0e9, 5.0e9, 4.0e9)) for volts, iring in zip(ring.VOLTAGES, CURRENTS)}
    measured = {CORNER: corner}
    for index, end in enumerate(ENDS):
        measured[end] = {(2, 0.2): point(3.4e9 + 0.01e9 * index, 3e-3), (0, 0.45): point(6.6e9 - 0.01e9 * index, 5e-3),
                         (1, ring.VMID): point(5.0e9 + 0.02e9 * index, 4e-3)}
    measured[COLD] = {(1, ring.VMID): point(4.95e9, 4e-3)}
    measured[HOT] = {(1, ring.VMID): point(5.05e9, 4e-3)}
    plan = {"band": 1, "ends": ENDS, "step_band": 2, "warm": [(-40, COLD), (25, CORNER), (125, HOT)]}
    return measured, ring_seeds.band_shapes(corner), plan


def currents_for(measured, scale, hot_scale=1.0, seeds=(1,)):
    """Nominal part at each run's current, and each seed at scale**seed times it (and hot_scale more when hot)."""
    currents = {}
    for condition, found in measured.items():
        nominal = {ring_seeds.point_name(*key): value.iring for key, value in found.items()}
        if condition == CORNER:
            nominal["b02_preset"] = 4e-3
        currents[condition] = {0: nominal}
        for seed in seeds:
            factor = scale ** seed * (hot_scale if condition == HOT else 1.0)
            currents[condition][seed] = {name: factor * value for name, value in nominal.items()}
    return currents


def test_part_with_more_current_everywhere():
    measured, shapes, plan = bank()
    currents = currents_for(measured, 1.21, hot_scale=1.1)
    part = ring_seeds.part_figures(1, measured, currents, {0: 4e-3, 1: 4.84e-3 * 1.02}, shapes, plan)
    table = np.array([[measured[CORNER][band, volts].frequency for volts in ring.VOLTAGES] for band in range(3)])
    assert part["iring_log"] == pytest.approx(math.log(1.21))
    assert part["tilt_log"] == pytest.approx(math.log(1.1))
    assert part["f_low"] == pytest.approx(1.1 * table.min())
    assert part["f_high"] == pytest.approx(1.1 * table.max())
    assert part["overlap"] == pytest.approx(tuning.overlaps_pct(table).min())
    assert part["fine"] == pytest.approx(tuning.fine_range_pct(table).min())
    assert part["low_extreme"] == pytest.approx(1.1 * 3.43e9)
    assert part["high_extreme"] == pytest.approx(1.1 * 6.57e9)
    warm = [1.1 * 4.95e9, 1.1 * 5.0e9, 1.1 ** 1.5 * 5.05e9]
    assert part["drift"] == pytest.approx(tuning.drift_pct(warm))
    assert part["span"] == pytest.approx(100 * (5.06 / 5.0 - 1))
    assert part["settle"] == pytest.approx(2.0)


def test_part_with_a_fixed_extra_current_loses_fine_range():
    measured, shapes, plan = bank()
    currents = currents_for(measured, 1.0)
    for condition, found in currents.items():
        found[1] = {name: value + 0.5e-3 for name, value in found[1].items()}
    part = ring_seeds.part_figures(1, measured, currents, {1: 4.5e-3}, shapes, plan)
    low = 4.0e9 * math.sqrt(3.5 / 4)
    high = 4.0e9 * math.sqrt(5.5 / 4)
    assert part["fine"] == pytest.approx(100 * (high - low) / (high + low))
    nominal = 100 * (math.sqrt(5) - math.sqrt(3)) / (math.sqrt(5) + math.sqrt(3))
    assert part["fine"] < nominal - 1.0
    assert part["settle"] == pytest.approx(0.0)


def test_part_with_less_current_slows_down():
    measured, shapes, plan = bank()
    part = ring_seeds.part_figures(1, measured, currents_for(measured, 1 / 1.21), {1: 4e-3 / 1.21}, shapes, plan)
    assert part["f_low"] == pytest.approx(4.0e9 * math.sqrt(0.75) / 1.1)
    assert part["iring_log"] == pytest.approx(-math.log(1.21))


def test_part_with_a_missing_value_fails():
    measured, shapes, plan = bank()
    currents = currents_for(measured, 1.1)
    del currents[(125, 0.735)][1]["b01_325mv"]
    with pytest.raises(ring_seeds.SeedError):
        ring_seeds.part_figures(1, measured, currents, {1: 4.4e-3}, shapes, plan)
    with pytest.raises(ring_seeds.SeedError):
        ring_seeds.part_figures(1, measured, currents_for(measured, 1.1), {0: 4e-3}, shapes, plan)
    del measured[HOT]
    with pytest.raises(ring_seeds.SeedError):
        ring_seeds.part_figures(1, measured, currents_for(measured, 1.1), {1: 4.4e-3}, shapes, plan)


def test_bench_prints_each_row_from_the_seeds(capsys):
    bench = importlib.import_module("benches.ring")
    measured, shapes, plan = bank()
    currents = currents_for(measured, 1.1, seeds=(1, 2, 3))
    step_ends = {0: 4.004e-3, 1: 4.4e-3, 2: 4.84e-3, 3: 5.324e-3 * 1.003}
    bench.seed_figures((1, 2, 3), measured, currents, step_ends, shapes, plan, 6.0)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    low = 4.0e9 * math.sqrt(0.75) * 1.1 ** (0.5 * np.array([1, 2, 3]))
    assert float(printed["f_low_ghz"]) == pytest.approx((low.mean() + 3 * low.std(ddof=1)) / 1e9, abs=1e-4)
    assert float(printed["iring_sigma_pct"]) == pytest.approx(100 * math.log(1.1), abs=1e-3)
    assert float(printed["load_line_error_max_pct"]) == 0.0
    assert float(printed["bias_settle_load_line_nominal_pct"]) == pytest.approx(0.1)
    assert float(printed["bias_settle_pct"]) == pytest.approx(0.1 + 3 * np.std([0, 0, 0.3], ddof=1), abs=1e-3)
    assert printed["seeds"] == "3"
    del currents[CORNER][2]["b00_200mv"]
    with pytest.raises(ring_seeds.SeedError):
        bench.seed_figures((1, 2, 3), measured, currents, step_ends, shapes, plan, 6.0)


def parts(count=3):
    found = []
    for index in range(count):
        step = index - (count - 1) / 2
        found.append({"iring_log": math.log(1 + 0.01 * step), "tilt_log": 0.002 * step, "f_low": 4.0e9 + 0.1e9 * step,
                      "f_high": 5.5e9 + 0.1e9 * step, "overlap": 5.0 + step, "fine": 14.0 + step,
                      "low_extreme": 3.9e9 + 0.1e9 * step, "high_extreme": 5.6e9 + 0.1e9 * step,
                      "drift": 1.0 + step, "span": 2.0 + step, "settle": -0.1 + 0.1 * step})
    return found


def test_rows_at_three_sigmas_in_any_order():
    for found in (parts(), parts()[::-1]):
        figures = ring_seeds.row_figures(found, 6.0)
        assert figures["f_low_ghz"] == pytest.approx(4.3)
        assert figures["f_high_ghz"] == pytest.approx(5.2)
        assert figures["f_low_extremes_ghz"] == pytest.approx(4.2)
        assert figures["f_high_extremes_ghz"] == pytest.approx(5.3)
        assert figures["overlap_min_pct"] == pytest.approx(2.0)
        assert figures["fine_min_pct"] == pytest.approx(11.0)
        assert figures["temperature_drift_pct"] == pytest.approx(4.0)
        assert figures["hold_span_pct"] == pytest.approx(5.0)
        assert figures["hold_margin_pct"] == pytest.approx(11.0 - 6.0 - 5.0 - 1.0)
        assert figures["bias_settle_pct"] == pytest.approx(0.4)
        assert figures["tilt_sigma_pct"] == pytest.approx(0.2)
        assert figures["iring_sigma_pct"] == pytest.approx(1.0, rel=0.01)


def test_hold_margin_takes_a_fine_range_under_zero():
    found = parts()
    for part, fine in zip(found, (-2.0, 1.0, 4.0)):
        part["fine"] = fine
    assert ring_seeds.row_figures(found, 6.0)["hold_margin_pct"] == pytest.approx(-8.0 - 6.0 - 5.0 - 1.0)


def test_rows_fail_on_a_seed_without_a_figure():
    found = parts()
    del found[1]["settle"]
    with pytest.raises(ring_seeds.SeedError):
        ring_seeds.row_figures(found, 6.0)
    found = parts()
    found[2]["span"] = float("nan")
    with pytest.raises(ValueError):
        ring_seeds.row_figures(found, 6.0)
    with pytest.raises(ValueError):
        ring_seeds.row_figures(parts(), -1.0)


# Decks and their outputs

def cells():
    return mismatch.subcircuits((CASES / "mismatch_cells.sp").read_text())


def part_texts(found=None, seeds=(0, 1)):
    found = found or cells()
    parts = {}
    for seed in seeds:
        offsets = mismatch.draw(seed, found, ring_seeds.INSTANCES, ring_seeds.SCOPE if seed else ())
        parts[seed] = ring_seeds.part_text(ring_seeds.part_name(seed), found, offsets)
    return parts


def test_part_connects_each_block_by_port_name():
    nominal, seeded = part_texts().values()
    assert "Xbias vdd 0 bias_en settle vmid icoarse bias\n" in nominal
    assert "Xsrc vdd 0 vctrl vmid icoarse bias_en vring ipb inb ringsrc\n" in nominal
    assert "Xlpf vctrl vmid preset 0 lpf\n" in nominal
    assert "delvtrand" not in nominal
    assert ".subckt bias_part_s01 " in seeded and ".subckt ringsrc_part_s01 " in seeded
    assert "Xbias vdd 0 bias_en settle vmid icoarse bias_part_s01\n" in seeded
    assert seeded.count("delvtrand=") == 6 + 6
    reordered = (CASES / "mismatch_cells.sp").read_text().replace(
        ".subckt bias VDD VSS EN SETTLE VMID ICOARSE", ".subckt bias ICOARSE VMID SETTLE EN VSS VDD")
    found = mismatch.subcircuits(reordered)
    text = ring_seeds.part_text("part_s00", found, mismatch.draw(0, found, ring_seeds.INSTANCES, ()))
    assert "Xbias icoarse vmid settle bias_en 0 vdd bias\n" in text
    extra = mismatch.subcircuits(reordered.replace("VSS VDD\n", "VSS VDD TRIM\n", 1))
    with pytest.raises(ValueError):
        ring_seeds.part_text("part_s00", extra, mismatch.draw(0, extra, ring_seeds.INSTANCES, ()))


def test_operating_point_deck_holds_every_seed_on_every_load():
    loads = [ring_seeds.Load(4, 0.325, 0.3, 25.0), ring_seeds.Load(15, None, 0.31, 24.0)]
    nodes = {(seed, 0.325): {"vmid": 0.325, "xbias.d": 0.3, "vctrl": 0.325, "vring": 0.4} for seed in (0, 1)}
    nodes.update({(seed, None): {"vmid": 0.326 + seed / 1000, "xbias.d": 0.3, "vctrl": 0.325, "vring": 0.4}
                  for seed in (0, 1)})
    text = ring_seeds.dc_deck("* header", "* cells", part_texts(), loads, [0, 1], nodes)
    assert "Xs01_b04_325mv vdd 0 vdd vdd vctrl_s01_b04_325mv vring_s01_b04_325mv part_s01\n" in text
    assert "Xs01_b15_preset vdd 0 vdd 0 vctrl_s01_b15_preset vring_s01_b15_preset part_s01\n" in text
    assert "Vc_s00_b04_325mv vctrl_s00_b04_325mv 0 0.325\n" in text and "Vc_s00_b15_preset" not in text
    assert "Rl_s01_b15_preset line_s01_b15_preset zero_s01_b15_preset 24\n" in text
    assert "Vz_s01_b04_325mv zero_s01_b04_325mv 0 0.3\n" in text
    assert "v(xs01_b15_preset.vmid)=0.327" in text and "v(xs00_b15_preset.vmid)=0.326" in text
    assert "v(vring_s00_b04_325mv)=0.4" in text
    assert "print i(vm_s00_b04_325mv) i(vm_s00_b15_preset) i(vm_s01_b04_325mv) i(vm_s01_b15_preset)\n" in text
    assert "write state.raw" not in text
    assert "write state.raw" in ring_seeds.dc_deck("* header", "* cells", part_texts(), loads, [0], state=True)


def test_bias_step_deck_presets_vctrl_and_steps_the_enables():
    load = ring_seeds.Load(15, None, 0.31, 24.0)
    text = ring_seeds.step_deck("* header", "* cells", part_texts(), load, [0, 1])
    assert f"Vnbias nbias 0 {ring.enable_source(ring.enable_time())}\n" in text
    assert f"Vnsettle nsettle 0 {ring.settle_source(ring.enable_time())}\n" in text
    assert "Xs01_b15_preset vdd nbias nsettle 0 vctrl_s01_b15_preset" in text
    assert "Vc_" not in text
    assert ".tran 5.000e-10 1.0260e-07 0 5.000e-10\n" in text
    guard = text.split("Vguard guard 0 pwl(")[1].split(")")[0].split()
    times = np.array([float(value) for value in guard[0::2]])
    assert times[1] == pytest.approx(0.17e-9) and times[-1] == pytest.approx(2.17e-9)
    assert np.diff(times[1:]) == pytest.approx(np.full(times.size - 2, 20e-12))
    finer = ring_seeds.step_deck("* header", "* cells", part_texts(), load, [0, 1], divider=10)
    assert ".tran 5.000e-11 1.0260e-07 0 5.000e-11\n" in finer
    assert finer.split("Vguard guard 0 pwl(")[1].split(")")[0].count(" 0") == 10 * (len(times) - 2) + 2
    assert "wrdata wave0.txt i(vm_s00_b15_preset) i(vm_s01_b15_preset)\n" in text


LOG = """Doing analysis at TEMP = 25.000000
i(vm_s00_b04_325mv) = 3.890464e-03
i(vm_s01_b04_325mv) = 4.272518e-03
"""


def test_currents_of_a_printed_operating_point():
    found = ring_seeds.read_currents(LOG, ["s00_b04_325mv", "s01_b04_325mv"])
    assert found == {"s00_b04_325mv": pytest.approx(3.890464e-3), "s01_b04_325mv": pytest.approx(4.272518e-3)}


@pytest.mark.parametrize("log", [
    LOG.replace("i(vm_s01_b04_325mv) = 4.272518e-03\n", ""),
    LOG.replace("4.272518e-03", "nan"),
    LOG.replace("4.272518e-03", "garbled"),
    LOG.replace("4.272518e-03", "0.000000e+00"),
    LOG + "i(vm_s01_b04_325mv) = 4.3e-03\n",
])
def test_a_seed_without_a_current_fails(log):
    with pytest.raises(ring_seeds.SeedError):
        ring_seeds.read_currents(log, ["s00_b04_325mv", "s01_b04_325mv"])


def test_nodes_of_the_solved_copy():
    point = spice.last_point(CASES / "ring_seeds_op.raw")
    nodes = ring_seeds.copy_nodes(point, "s00_b04_325mv")
    assert nodes == {"vmid": pytest.approx(0.3251), "xbias.d": pytest.approx(0.2995),
                     "vctrl": pytest.approx(0.325), "vring": pytest.approx(0.4022)}
    with pytest.raises(ring_seeds.SeedError):
        ring_seeds.copy_nodes(point, "s01_b04_325mv")
    with pytest.raises(ring_seeds.SeedError):
        ring_seeds.copy_nodes({"v(vctrl_s00_b04_325mv)": 0.325, "v(vring_s00_b04_325mv)": 0.4}, "s00_b04_325mv")


class FakeRunner:
    """Stands in for the ring runner: corner tt, its own folder and a pool that runs at once."""

    corner = "tt"

    def __init__(self, folder):
        import threading

        self.folder = Path(folder)
        self.lock = threading.Lock()
        self.decks = 0
        self.cpu = {}
        self.pool = self

    def submit(self, function, *arguments):
        from concurrent.futures import Future

        future = Future()
        try:
            future.set_result(function(*arguments))
        except Exception as error:
            future.set_exception(error)
        return future

    def condition(self, temperature=None, vdd=None):
        return temperature, vdd

    def label(self, temperature=None, vdd=None):
        return f"{25 if temperature is None else temperature} C, {0.7 if vdd is None else vdd} V"


def fake_operating_points(monkeypatch, leave_out=None):
    """ngspice that writes each copy's VMID as 0.3 V plus a millivolt a seed and a current for each copy but one."""
    decks = []

    def run_timed(text, folder, name, osdi=()):
        decks.append(text)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        copies = [line.split()[0][3:] for line in text.splitlines() if line.startswith("Vm_")]
        if "write state.raw" in text:
            values = {f"v(x{copy}.vmid)": 0.3 + int(copy[1:3]) / 1000 for copy in copies}
            values.update({f"v({node}_{copy})": 0.3 for copy in copies for node in ("vctrl", "vring")})
            lines = ["Title: fake", f"No. Variables: {len(values)}", "No. Points: 1", "Variables:"]
            lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(values)]
            lines.append("Values:")
            lines += [f"{' 0' if index == 0 else ''}\t{value}" for index, value in enumerate(values.values())]
            (folder / "state.raw").write_text("\n".join(lines) + "\n")
        log = "".join(f"i(vm_{copy}) = {4e-3 * (1 + int(copy[1:3]) / 100):.6e}\n" for copy in copies
                      if copy != leave_out)
        return log, 0.5

    monkeypatch.setattr(spice, "run_timed", run_timed)
    return decks


def seeds_runner(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "netlist", lambda names: (CASES / "mismatch_cells.sp").read_text())
    return ring_seeds.Seeds(FakeRunner(tmp_path), seeds=(1, 2, 3))


def test_seed_runs_give_every_seed_its_current(tmp_path, monkeypatch):
    decks = fake_operating_points(monkeypatch)
    seeds = seeds_runner(tmp_path, monkeypatch)
    loads = [ring_seeds.Load(4, 0.325, 0.3, 25.0), ring_seeds.Load(5, 0.325, 0.3, 25.0),
             ring_seeds.Load(15, None, 0.31, 24.0)]
    found = seeds.currents("seeds_corner", loads).result()
    assert found[2]["b15_preset"] == pytest.approx(4.08e-3) and found[0]["b04_325mv"] == pytest.approx(4e-3)
    assert found[3]["b05_325mv"] == pytest.approx(4.12e-3)
    assert sorted(seeds.runner.cpu) == ["seeds_corner_b04_325mv", "seeds_corner_b05_325mv",
                                        "seeds_corner_b15_preset", "seeds_corner_nominal"]

    # the nominal part starts the first line at each voltage, each seed's own solution the others
    assert [deck.count("Vm_") for deck in decks] == [2, 4, 4, 4]
    first, later = (next(deck for deck in decks if f"Vm_s02_{name} " in deck) for name in ("b04_325mv", "b05_325mv"))
    assert "v(xs02_b04_325mv.vmid)=0.3 " in first and "write state.raw" in first
    assert "v(xs02_b05_325mv.vmid)=0.302 " in later and "write state.raw" not in later


def test_a_seed_whose_run_gave_no_value_fails_the_runs(tmp_path, monkeypatch):
    fake_operating_points(monkeypatch, leave_out="s02_b15_preset")
    seeds = seeds_runner(tmp_path, monkeypatch)
    loads = [ring_seeds.Load(4, 0.325, 0.3, 25.0), ring_seeds.Load(15, None, 0.31, 24.0)]
    with pytest.raises(ring_seeds.SeedError):
        seeds.currents("seeds_corner", loads).result()


def test_seeds_refuse_the_nominal_seed_and_repeats(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "netlist", lambda names: (CASES / "mismatch_cells.sp").read_text())
    for seeds in [(0, 1), (1, 1)]:
        with pytest.raises(ValueError):
            ring_seeds.Seeds(FakeRunner(tmp_path), seeds=seeds)
    monkeypatch.setattr(spice, "netlist", lambda names: (CASES / "mismatch_pair.sp").read_text())
    with pytest.raises(ring_seeds.SeedError):
        ring_seeds.Seeds(FakeRunner(tmp_path))


@pytest.mark.ngspice
def test_operating_points_of_the_circuits_with_and_without_a_start(tmp_path):
    print("ring seeds: nominal part and seed 1 on one load line, tt")
    netlist = spice.netlist(ring_seeds.CELLS)
    parts = part_texts(mismatch.subcircuits(netlist))
    load = ring_seeds.Load(15, 0.325, 0.30, 26.0)
    header = spice.header("tt")
    log = spice.run(ring_seeds.dc_deck(header, netlist, parts, [load], [0], state=True), tmp_path / "probe")
    solved = ring_seeds.copy_nodes(spice.last_point(tmp_path / "probe" / "state.raw"), "s00_b15_325mv")
    nodes = {(0, 0.325): solved, (1, 0.325): solved}
    plain = ring_seeds.read_currents(spice.run(ring_seeds.dc_deck(header, netlist, parts, [load], [0, 1]),
                                               tmp_path / "plain"), ["s00_b15_325mv", "s01_b15_325mv"])
    started = ring_seeds.read_currents(spice.run(ring_seeds.dc_deck(header, netlist, parts, [load], [0, 1], nodes),
                                                 tmp_path / "started"), ["s00_b15_325mv", "s01_b15_325mv"])
    assert 1e-3 < plain["s00_b15_325mv"] < 10e-3
    assert ring_seeds.read_currents(log, ["s00_b15_325mv"])["s00_b15_325mv"] == pytest.approx(plain["s00_b15_325mv"])
    assert started == pytest.approx(plain, rel=1e-4)
    # seed 1 moves IRING by about 0.06 % here, several times the solver's agreement
    assert abs(plain["s01_b15_325mv"] / plain["s00_b15_325mv"] - 1) > 3e-4


def fake_bias_step(monkeypatch, collapses):
    """ngspice whose Bias step collapses at the first steps given, then writes each copy's current."""
    steps = []

    def run_timed(text, folder, name, osdi=()):
        step = float(text.split("\n.tran ")[1].split()[0])
        steps.append(step)
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.log").write_text("log")
        if len(steps) <= collapses:
            raise spice.SpiceError("ngspice reported: doAnalyses: TRAN:  Timestep too small")
        probes = text.split("\nwrdata wave0.txt ")[1].split("\n")[0].split()
        time = np.linspace(0, 129e-9, 200)
        columns = [time] + [np.full_like(time, 4e-3 + 1e-4 * index) for index in range(len(probes))]
        np.savetxt(folder / "wave0.txt", np.column_stack(columns), header="time " + " ".join(probes), comments="")
        return "", 1.0

    monkeypatch.setattr(spice, "run_timed", run_timed)
    return steps


def test_bias_step_reruns_a_collapsed_step_finer(tmp_path, monkeypatch):
    steps = fake_bias_step(monkeypatch, collapses=1)
    seeds = seeds_runner(tmp_path, monkeypatch)
    found = {}
    for job in seeds.bias_step(ring_seeds.Load(15, None, 0.31, 24.0)):
        found.update(job.result())
    assert found == {0: pytest.approx(4.0e-3), 1: pytest.approx(4.1e-3), 2: pytest.approx(4.2e-3),
                     3: pytest.approx(4.3e-3)}
    assert steps == pytest.approx([0.5e-9, 0.05e-9])
    assert (tmp_path / "seeds_bias_step_0" / "collapsed_1.log").is_file()


def test_bias_step_that_collapses_at_both_steps_reruns_as_two_decks(tmp_path, monkeypatch):
    steps = fake_bias_step(monkeypatch, collapses=2)
    seeds = seeds_runner(tmp_path, monkeypatch)
    found = seeds.bias_step(ring_seeds.Load(15, None, 0.31, 24.0))[0].result()

    # each half deck starts its copies at 4.0 mA again
    assert found == {0: pytest.approx(4.0e-3), 1: pytest.approx(4.1e-3), 2: pytest.approx(4.0e-3),
                     3: pytest.approx(4.1e-3)}
    assert steps == pytest.approx([0.5e-9, 0.05e-9, 0.5e-9, 0.5e-9])
    assert (tmp_path / "seeds_bias_step_0a").is_dir() and (tmp_path / "seeds_bias_step_0b").is_dir()


def test_bias_step_that_collapses_for_a_single_seed_fails(tmp_path, monkeypatch):
    fake_bias_step(monkeypatch, collapses=100)
    seeds = seeds_runner(tmp_path, monkeypatch)
    with pytest.raises(ring_seeds.SeedError):
        seeds.bias_step(ring_seeds.Load(15, None, 0.31, 24.0))[0].result()


def test_disabled_share_reads_the_current_before_and_after_bias_en_falls():
    # the current falls 10 ns after BIAS_EN
    time = np.linspace(0, 2e-6, 20001)
    current = np.where(time < 1.01e-6, 4e-3, 4e-5)
    assert ring_seeds.disabled_share_pct(time, current, 1e-6, 2e-6) == pytest.approx(1.0, rel=1e-6)

    # a current that rises after BIAS_EN falls reads over 100 %
    assert ring_seeds.disabled_share_pct(time, 4.04e-3 - current, 1e-6, 2e-6) == pytest.approx(1e4, rel=1e-6)


def test_disabled_share_refuses_a_short_run_or_a_bad_current():
    time = np.linspace(0, 2e-6, 20001)
    with pytest.raises(ValueError):
        ring_seeds.disabled_share_pct(time, np.full_like(time, 4e-3), 1.9995e-6, 2e-6)
    with pytest.raises(ValueError):
        ring_seeds.disabled_share_pct(time, np.zeros_like(time), 1e-6, 2e-6)
    broken = np.full_like(time, 4e-3)
    broken[-5] = np.nan
    with pytest.raises((ValueError, ring.RingError)):
        ring_seeds.disabled_share_pct(time, broken, 1e-6, 2e-6)


def test_disable_deck_drops_bias_en_after_the_bias_step(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "netlist", lambda names: (CASES / "mismatch_cells.sp").read_text())
    seeds = ring_seeds.Seeds(FakeRunner(tmp_path), seeds=(1, 2, 3))
    load = ring_seeds.Load(15, None, 0.31, 24.0)
    text = ring_seeds.disable_deck("* header", seeds.netlist, seeds.parts, load, [0])
    off = ring.enable_time() + ring.BIAS_STEP_S + ring_seeds.DISABLE_AFTER_S
    assert f" {off:.4e} 0 {off + ring.EDGE_S:.4e} {{vdd}})\n" in text
    assert f".tran 5.000e-10 {off + ring_seeds.DISABLE_RUN_S:.4e} 0 5.000e-10\n" in text
    assert "Xs00_b15_preset vdd nbias nsettle 0 vctrl_s00_b15_preset" in text and "Xs01_" not in text
    assert "Vedge1 edge1 0 pwl(0 0 " in text and f" {off + ring_seeds.EDGE_AFTER_S:.5e} 0)\n" in text


def test_disable_run_gives_the_share_left_of_each_seed(tmp_path, monkeypatch):
    def run_timed(text, folder, name, osdi=()):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.log").write_text("log")
        probes = text.split("\nwrdata wave0.txt ")[1].split("\n")[0].split()
        off = ring.enable_time() + ring.BIAS_STEP_S + ring_seeds.DISABLE_AFTER_S
        time = np.linspace(0, off + ring_seeds.DISABLE_RUN_S, 4001)
        columns = [time] + [np.where(time < off + 10e-9, 4e-3, 4e-6 * (index + 1)) for index in range(len(probes))]
        np.savetxt(folder / "wave0.txt", np.column_stack(columns), header="time " + " ".join(probes), comments="")
        return "", 1.0

    monkeypatch.setattr(spice, "run_timed", run_timed)
    seeds = seeds_runner(tmp_path, monkeypatch)
    found = seeds.disable(ring_seeds.Load(15, None, 0.31, 24.0), seeds=(0, 2)).result()
    assert found == {0: pytest.approx(0.1, rel=1e-3), 2: pytest.approx(0.2, rel=1e-3)}
