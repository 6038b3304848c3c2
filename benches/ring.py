"""Tuning range, drift, hold ledger, starts and bias settling of the oscillator."""

import argparse
import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import ring, ring_seeds, spice, tuning  # noqa: E402

# Runs at one corner, every one a transistor transient of bias, ringsrc, lpf,
# ring and eight clkbuf loads, at most two at once:
#   16 bands at VCTRL 0.20, 0.325 and 0.45 V at the corner (48 runs);
#   band 15 at 0.20 V, band 0 at 0.45 V and the 5.0 GHz band at VMID at -40
#   and 125 C crossed with 0.665 and 0.735 V (12 runs, less those that equal
#   the corner);
#   the 5.0 GHz band at VMID at -40 and 125 C at the corner's supply (up to 2);
#   four starts of band 15, the supply ramp 41 ns long and the one from
#   BIAS_EN rising 128 ns long for the Bias step. The common-mode start ends
#   in the settled state whose ring current the Bias step is judged against.
# Then bias, ringsrc and lpf of the nominal part and 20 mismatch seeds, with the
# ring replaced by its load line at each of those points: an operating point
# deck a point, and three transients of the Bias step.
VOLTAGES = ring.VOLTAGES


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "ring" / args.corner)
    runner = ring.Runner(args.corner, folder)
    try:
        return measure_corner(runner)
    finally:
        runner.close()


def measure_corner(runner):
    seeds = ring_seeds.Seeds(runner)

    # choose the band for 5.0 GHz at VMID
    vmid_jobs = [runner.frequency(band, ring.VMID) for band in range(ring.BANDS)]
    vmid_column = np.array([job.result().frequency for job in vmid_jobs])
    band = tuning.nearest_band(vmid_column, ring.TARGET_HZ)
    f_corner = vmid_column[band]

    # queue the long Bias step first, then the window ends, the other starts and the corner ends
    f_start = vmid_column[ring.START_BAND]
    starts = {"enable": runner.start(ring.START_BAND, "enable", f_start)}
    jobs = {(code, volts): runner.frequency(code, volts, expected=vmid_column[code])
            for code in range(ring.BANDS) for volts in VOLTAGES}
    starts.update({kind: runner.start(ring.START_BAND, kind, f_start) for kind in ring.STARTS if kind != "enable"})
    ends = [(temperature, vdd) for temperature in ring.TEMPERATURE_ENDS for vdd in ring.SUPPLY_ENDS]
    hold_end = [runner.frequency(band, ring.VMID, *end, expected=f_corner) for end in ends]
    warm = {temperature: runner.frequency(band, ring.VMID, temperature, expected=f_corner)
            for temperature in {*ring.TEMPERATURE_ENDS, runner.temperature}}

    # range over every band and the window
    points = [[jobs[code, volts].result() for volts in VOLTAGES] for code in range(ring.BANDS)]
    table = np.array([[point.frequency for point in row] for row in points])
    low_end = [runner.frequency(ring.BANDS - 1, ring.WINDOW[0], *end, expected=table[-1, 0]) for end in ends]
    high_end = [runner.frequency(0, ring.WINDOW[1], *end, expected=table[0, -1]) for end in ends]
    fine = tuning.fine_range_pct(table)
    overlap = tuning.overlaps_pct(table)
    print("band  f(0.20 V)  f(0.325 V)  f(0.45 V)  fine +/-%  GHz")
    for code in range(ring.BANDS):
        row = "  ".join(f"{value / 1e9:9.4f}" for value in table[code])
        print(f"{code:4d}  {row}  {fine[code]:8.2f}")
    print("adjacent overlaps %: " + " ".join(f"{value:.2f}" for value in overlap))
    print(f"f_low_nominal_ghz = {table.min() / 1e9:.4f}")
    print(f"f_high_nominal_ghz = {table.max() / 1e9:.4f}")
    print(f"overlap_min_nominal_pct = {overlap.min():.3f}")
    print(f"fine_min_nominal_pct = {fine.min():.3f}")
    print(f"df_dvctrl_sign = {tuning.tuning_sign(table, VOLTAGES)}")
    print(f"band_5ghz = {band}")
    print(f"f_band_5ghz_ghz = {f_corner / 1e9:.4f}")

    # queue the seeds' Bias step and operating points at the corner
    measured = {ring_seeds.CORNER: {(code, volts): points[code][index]
                                    for code in range(ring.BANDS) for index, volts in enumerate(VOLTAGES)}}
    shapes = ring_seeds.band_shapes(measured[ring_seeds.CORNER])
    corner_loads = ring_seeds.loads(measured[ring_seeds.CORNER], shapes, preset_band=ring.START_BAND)
    preset_load = next(load for load in corner_loads if load.vctrl is None)
    step_jobs = seeds.bias_step(preset_load)
    disable_job = seeds.disable(preset_load)
    seed_jobs = {ring_seeds.CORNER: seeds.currents("seeds_corner", corner_loads)}

    # range at the temperature and supply ends
    low_values = [job.result() for job in low_end]
    high_values = [job.result() for job in high_end]
    for end, low, high in zip(ends, low_values, high_values):
        print(f"  {runner.label(*end)}: band 15 at 0.20 V {low.frequency / 1e9:.4f} GHz, "
              f"band 0 at 0.45 V {high.frequency / 1e9:.4f} GHz")
    f_low_extreme, f_high_extreme = ring.range_extremes([point.frequency for point in low_values],
                                                        [point.frequency for point in high_values])
    print(f"f_low_extremes_nominal_ghz = {f_low_extreme / 1e9:.4f}")
    print(f"f_high_extremes_nominal_ghz = {f_high_extreme / 1e9:.4f}")

    # drift over temperature at the corner's supply
    warm_values = {temperature: job.result() for temperature, job in sorted(warm.items())}
    for temperature, point in warm_values.items():
        print(f"  band {band} at VMID, {runner.label(temperature)}: {point.frequency / 1e9:.4f} GHz")
    drift = tuning.drift_pct([point.frequency for point in warm_values.values()])
    print(f"temperature_drift_nominal_pct = {drift:.3f}")

    # hold ledger of the part without offsets
    hold_values = [job.result() for job in hold_end]
    for end, point in zip(ends, hold_values):
        print(f"  band {band} at VMID, {runner.label(*end)}: {point.frequency / 1e9:.4f} GHz")
    step_max = tuning.band_steps_pct(vmid_column).max()
    search_error = ring.search_error_pct(vmid_column)
    span = tuning.span_pct([point.frequency for point in hold_values] + [f_corner])
    print(f"band_step_max_pct = {step_max:.3f}")
    print(f"search_error_pct = {search_error:.3f}")
    print(f"hold_span_nominal_pct = {span:.3f}")
    print(f"hold_margin_nominal_pct = {ring.hold_margin_pct(fine.min(), search_error, span):.3f}")

    # queue the seeds' operating points at the other temperatures and supplies
    for end, low, high, hold in zip(ends, low_values, high_values, hold_values):
        found = measured.setdefault(runner.condition(*end), {})
        found.update({(ring.BANDS - 1, ring.WINDOW[0]): low, (0, ring.WINDOW[1]): high, (band, ring.VMID): hold})
    for temperature, point in warm_values.items():
        measured.setdefault(runner.condition(temperature), {})[band, ring.VMID] = point
    for condition, found in measured.items():
        if condition != ring_seeds.CORNER:
            name = "seeds_" + runner.label(*condition).replace(" C, ", "c_").replace(" V", "v")
            seed_jobs[condition] = seeds.currents(name, ring_seeds.loads(found, shapes), *condition)

    # starts
    failures = 0
    for kind, job in starts.items():
        cycles, wave = job.result()
        passed = cycles >= ring.START_MIN_CYCLES
        failures += not passed
        print(f"  start {kind.replace('_', ' ')} at band {ring.START_BAND}: {cycles} full-swing cycles of "
              f"{ring.START_CHECK_CYCLES} after {ring.START_STAGE_DELAYS} stage delays, "
              f"{'runs' if passed else 'failed'}")
    print(f"start_failures = {failures}")

    # ring current at the end of the Bias step
    # With VCTRL preset to VMID the ring current is the coarse current scaled by
    # the ringsrc mirror, so it stands for the coarse current, whichever way the
    # bias block passes that current on. A preset that has not settled moves it
    # too, and preset_error_mv tells the two apart. Both runs average the ring
    # current over whole ring cycles.
    wave = starts["enable"].result()[1]
    end = ring.enable_time() + ring.BIAS_STEP_S
    iring_end = ring.cycle_mean(wave["time"], wave["iring"], wave["p0"], end - ring.SETTLE_WINDOW_S, end)
    # take the settled current from the end of the common-mode start, which runs
    # the same circuit, or from a run of its own where that start failed
    cycles, common_mode = starts["common_mode"].result()
    if cycles >= ring.START_MIN_CYCLES:
        iring_settled = ring.running_current(common_mode)
    else:
        iring_settled = runner.settled(ring.START_BAND, f_start).result()
    preset_error = ring.mean_between(wave["time"], wave["vctrl"] - wave["vmid"], end - ring.SETTLE_WINDOW_S, end)
    print(f"iring_settled_ma = {iring_settled * 1e3:.4f}")
    print(f"iring_bias_end_ma = {iring_end * 1e3:.4f}")
    print(f"preset_error_mv = {preset_error * 1e3:.3f}")
    print(f"bias_settle_nominal_pct = {ring.settle_pct(iring_end, iring_settled):.3f}")

    # ring current left 1 us after BIAS_EN falls, the part without offsets on its load line
    # Disabled, every current path of bias is held off by a switch, so the
    # threshold offsets move only leakage here and the seeds are not run.
    left = disable_job.result()
    print(f"bias_disable_pct = {max(left.values()):.3f}")

    # figures over the mismatch seeds
    currents = {condition: job.result() for condition, job in seed_jobs.items()}
    step_ends = {}
    for job in step_jobs:
        step_ends.update(job.result())
    plan = {"band": band, "ends": [runner.condition(*end) for end in ends], "step_band": ring.START_BAND,
            "warm": [(temperature, runner.condition(temperature)) for temperature in warm_values]}
    seed_figures(seeds.seeds, measured, currents, step_ends, shapes, plan, search_error)

    seed_cpu = sum(cpu for name, cpu in runner.cpu.items() if name.startswith("seeds_"))
    step_cpu = sum(cpu for name, cpu in runner.cpu.items() if name.startswith("seeds_bias_step"))
    disable_cpu = runner.cpu.get("seeds_disable", 0.0)
    start_cpu = sum(cpu for name, cpu in runner.cpu.items() if name.startswith("start_"))
    print(f"  ngspice CPU: {start_cpu:.0f} s in the starts, "
          f"{sum(runner.cpu.values()) - start_cpu - seed_cpu:.0f} s in the frequency runs, "
          f"{seed_cpu - step_cpu - disable_cpu:.0f} s in the seeds' operating points, {step_cpu:.0f} s in their "
          f"Bias step and {disable_cpu:.0f} s in the disable run")
    print(f"ngspice_runs = {runner.decks}")
    print(f"seed_cpu_s = {seed_cpu:.1f}")
    # CPU of every ngspice process, reruns included
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


def seed_figures(seeds, measured, currents, step_ends, shapes, plan, search_error):
    """Print each seed's figures, then each row's figure at three sample sigmas and the sigmas of IRING."""
    # check the load lines against the ring runs that they stand for
    errors = [100 * (ring_seeds.current(currents, condition, ring_seeds.NOMINAL_SEED, *key) / point.iring - 1)
              for condition, found in measured.items() for key, point in found.items()]
    print(f"load_line_error_max_pct = {max(abs(value) for value in errors):.3f}")
    settled = ring_seeds.current(currents, ring_seeds.CORNER, ring_seeds.NOMINAL_SEED, plan["step_band"], None)
    print(f"bias_settle_load_line_nominal_pct = {ring.settle_pct(step_ends[ring_seeds.NOMINAL_SEED], settled):.3f}")

    # each seed as one part
    parts = [ring_seeds.part_figures(seed, measured, currents, step_ends, shapes, plan) for seed in seeds]
    print("  seed  IRING %  f_low  f_high GHz  overlap  fine %  ends low  high GHz  drift  span %  Bias step %")
    for seed, part in zip(seeds, parts):
        print(f"  {seed:4d}  {100 * math.expm1(part['iring_log']):+7.2f}  {part['f_low'] / 1e9:6.4f} "
              f"{part['f_high'] / 1e9:7.4f}  {part['overlap']:7.2f} {part['fine']:7.2f}  "
              f"{part['low_extreme'] / 1e9:8.4f} {part['high_extreme'] / 1e9:7.4f}  {part['drift']:+6.2f} "
              f"{part['span']:6.2f}  {part['settle']:+9.3f}")

    # rows at the mean less or plus three sample sigmas, and the hold ledger's terms
    figures = ring_seeds.row_figures(parts, search_error)
    print(f"seeds = {len(parts)}")
    for name in ["iring_sigma_pct", "tilt_sigma_pct"]:
        print(f"{name} = {figures[name]:.3f}")
    for name in ["f_low_ghz", "f_high_ghz", "f_low_extremes_ghz", "f_high_extremes_ghz"]:
        print(f"{name} = {figures[name]:.4f}")
    for name in ["overlap_min_pct", "fine_min_pct", "temperature_drift_pct"]:
        print(f"{name} = {figures[name]:.3f}")
    print(f"hold_span_pct = {figures['hold_span_pct']:.3f}")
    print(f"hold_spare_pct = {ring.SPARE_PCT:.3f}")
    print(f"  hold ledger: fine range {figures['fine_min_pct']:.3f} less search error {search_error:.3f}, "
          f"span {figures['hold_span_pct']:.3f} and spare {ring.SPARE_PCT:.3f} %")
    print(f"hold_margin_pct = {figures['hold_margin_pct']:.3f}")
    print(f"bias_settle_pct = {figures['bias_settle_pct']:.3f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
