"""Tuning range, drift, hold ledger, starts and bias settling of the oscillator."""

import argparse
import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import ring, spice, tuning  # noqa: E402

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
VOLTAGES = [ring.WINDOW[0], ring.VMID, ring.WINDOW[1]]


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
    # choose the band for 5.0 GHz at VMID
    vmid_jobs = [runner.frequency(band, ring.VMID) for band in range(ring.BANDS)]
    vmid_column = np.array([job.result() for job in vmid_jobs])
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
    table = np.array([[jobs[code, volts].result() for volts in VOLTAGES] for code in range(ring.BANDS)])
    low_end = [runner.frequency(ring.BANDS - 1, ring.WINDOW[0], *end, expected=table[-1, 0]) for end in ends]
    high_end = [runner.frequency(0, ring.WINDOW[1], *end, expected=table[0, -1]) for end in ends]
    fine = tuning.fine_range_pct(table)
    overlap = tuning.overlaps_pct(table)
    print("band  f(0.20 V)  f(0.325 V)  f(0.45 V)  fine +/-%  GHz")
    for code in range(ring.BANDS):
        row = "  ".join(f"{value / 1e9:9.4f}" for value in table[code])
        print(f"{code:4d}  {row}  {fine[code]:8.2f}")
    print("adjacent overlaps %: " + " ".join(f"{value:.2f}" for value in overlap))
    print(f"f_low_ghz = {table.min() / 1e9:.4f}")
    print(f"f_high_ghz = {table.max() / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap.min():.3f}")
    print(f"fine_min_pct = {fine.min():.3f}")
    print(f"df_dvctrl_sign = {tuning.tuning_sign(table, VOLTAGES)}")
    print(f"band_5ghz = {band}")
    print(f"f_band_5ghz_ghz = {f_corner / 1e9:.4f}")

    # range at the temperature and supply ends
    low_values = [job.result() for job in low_end]
    high_values = [job.result() for job in high_end]
    for end, low, high in zip(ends, low_values, high_values):
        print(f"  {runner.label(*end)}: band 15 at 0.20 V {low / 1e9:.4f} GHz, band 0 at 0.45 V {high / 1e9:.4f} GHz")
    f_low_extreme, f_high_extreme = ring.range_extremes(low_values, high_values)
    print(f"f_low_extremes_ghz = {f_low_extreme / 1e9:.4f}")
    print(f"f_high_extremes_ghz = {f_high_extreme / 1e9:.4f}")

    # drift over temperature at the corner's supply
    warm_values = {temperature: job.result() for temperature, job in sorted(warm.items())}
    for temperature, value in warm_values.items():
        print(f"  band {band} at VMID, {runner.label(temperature)}: {value / 1e9:.4f} GHz")
    print(f"temperature_drift_pct = {tuning.drift_pct(list(warm_values.values())):.3f}")

    # hold ledger
    hold_values = [job.result() for job in hold_end]
    for end, value in zip(ends, hold_values):
        print(f"  band {band} at VMID, {runner.label(*end)}: {value / 1e9:.4f} GHz")
    step_max = tuning.band_steps_pct(vmid_column).max()
    search_error = ring.search_error_pct(vmid_column)
    hold_drift = tuning.largest_move_pct(f_corner, hold_values)
    print(f"band_step_max_pct = {step_max:.3f}")
    print(f"search_error_pct = {search_error:.3f}")
    print(f"hold_drift_pct = {hold_drift:.3f}")
    print(f"hold_spare_pct = {ring.SPARE_PCT:.3f}")
    print(f"hold_margin_pct = {ring.hold_margin_pct(fine.min(), search_error, hold_drift):.3f}")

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
    print(f"bias_settle_pct = {ring.settle_pct(iring_end, iring_settled):.3f}")

    start_cpu = sum(cpu for name, cpu in runner.cpu.items() if name.startswith("start_"))
    print(f"  ngspice CPU: {start_cpu:.0f} s in the starts, "
          f"{sum(runner.cpu.values()) - start_cpu:.0f} s in the frequency runs")
    print(f"ngspice_runs = {runner.decks}")
    # CPU of every ngspice process, reruns included
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        sys.exit(1)
