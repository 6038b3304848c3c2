"""Quadrature bench of the ring and tap buffers under mismatch at 5.0 GHz."""

import argparse
import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq.fit import choose_band  # noqa: E402
from lipsq import quadrature, spice  # noqa: E402

TARGET_HZ = 5.0e9
VMID = 0.325
SLOPE_STEP_V = 0.025
SEEDS = list(range(1, 21))
FREQUENCY_TOLERANCE = 0.01


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--settled-seeds", type=int, nargs="*", default=[],
                        help="also run these seeds for 8 ns and compare their settled spacings")
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "quadrature" / args.corner)
    runner = quadrature.Runner(args.corner, folder)

    # check that delvtrand moves the threshold by its value
    print(f"quadrature {args.corner}: delvtrand check at one NMOS and one PMOS", flush=True)
    for kind, (error, step) in runner.check_threshold().items():
        print(f"delvtrand_{kind}mos_error_pct = {100 * error:.4f}")
        if error > 0.001 or abs(step) < 0.05:
            raise spice.SpiceError(f"delvtrand of {quadrature.SIGMA_ONE_FIN_V * 1e3:.0f} mV on the {kind}MOS "
                                   f"differs from a gate shift by {100 * error:.2f} % (shift alone {100 * step:.1f} %)")

    # choose the band nearest 5.0 GHz at the window centre
    print(f"quadrature {args.corner}: band search at VCTRL {VMID} V", flush=True)
    band, seen = choose_band(lambda code: runner.frequencies(f"band{code:02d}", code, [VMID])[0], TARGET_HZ)
    for code in sorted(seen):
        print(f"  band {code:2d}: {seen[code] / 1e9:.4f} GHz", flush=True)
    print(f"band = {band}")

    # set VCTRL once from the measured slope
    print(f"quadrature {args.corner}: slope at band {band}", flush=True)
    low, high = runner.frequencies("slope", band, [VMID - SLOPE_STEP_V, VMID + SLOPE_STEP_V])
    slope = (high - low) / (2 * SLOPE_STEP_V)
    if slope <= 0:
        raise spice.SpiceError("frequency does not rise with VCTRL")
    vctrl = VMID + (TARGET_HZ - (low + high) / 2) / slope
    if not 0.20 <= vctrl <= 0.45:
        raise spice.SpiceError(f"5.0 GHz needs VCTRL {vctrl:.3f} V, outside the control window")
    print(f"kvco_ghz_per_v = {slope / 1e9:.4f}")
    print(f"vctrl_v = {vctrl:.5f}")

    # settle the mismatch-free circuit and calibrate the coupling drive
    print(f"quadrature {args.corner}: settling the mismatch-free circuit", flush=True)
    state, calibration, nominal = runner.settle(band, vctrl)
    print("  Newton steps on the buffer gates (mV): " + " ".join(f"{step * 1e3:.4f}" for step in nominal["steps"]))
    print(f"f_set_ghz = {nominal['frequency'] / 1e9:.5f}")
    if abs(nominal["frequency"] / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        raise spice.SpiceError(f"the set frequency is {nominal['frequency'] / 1e9:.4f} GHz")
    print(f"delay_per_drive_ps_per_mv = {calibration['delay_per_drive'] * 1e9:.5f}")
    print(f"duty_per_drive_pct_per_mv = {calibration['duty_per_drive'] * 1e-3:.5f}")
    print("  systematic spacing errors (deg): " + " ".join(f"{value:+.3f}" for value in nominal["errors"]))
    print(f"error_systematic_deg = {quadrature.worst(nominal['errors']):.4f}")
    print(f"duty_error_systematic_pct = {quadrature.worst(nominal['duty_errors']):.4f}")

    # run every seed with mismatch on ring and buffers, the ring alone and the buffers alone
    print(f"quadrature {args.corner}: seeds {SEEDS[0]} to {SEEDS[-1]}, three mismatch scopes", flush=True)
    scopes = ["all", "ring", "buffers"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {scope: pool.submit(runner.seeds, f"seeds_{scope}", band, vctrl, state, SEEDS, scope, calibration)
                for scope in scopes}
        results = {scope: jobs[scope].result() for scope in scopes}

    # report each seed, then the figures
    print("  seed  errors CK0-CK90 CK90-CK180 CK180-CK270 CK270-CK0 (deg)   duty errors (%)   f (GHz)")
    for found in results["all"]:
        errors = " ".join(f"{value:+7.3f}" for value in found["errors"])
        duties = " ".join(f"{value:+6.3f}" for value in found["duty_errors"])
        print(f"  {found['seed']:4d}  {errors}   {duties}   {found['frequency'] / 1e9:.4f}")
    per_seed = {scope: np.array([quadrature.worst(found["errors"]) for found in results[scope]])
                for scope in scopes}
    print(f"seeds = {len(SEEDS)}")
    print(f"error_max_deg = {per_seed['all'].max():.4f}")
    print(f"error_3sigma_deg = {quadrature.three_sigma(per_seed['all']):.4f}")
    print(f"duty_error_max_pct = {max(quadrature.worst(found['duty_errors']) for found in results['all']):.4f}")
    print(f"error_max_ring_deg = {per_seed['ring'].max():.4f}")
    print(f"error_max_buffers_deg = {per_seed['buffers'].max():.4f}")
    for scope in scopes:
        spread = np.std([found["errors"] for found in results[scope]], axis=0, ddof=1)
        print(f"spacing_sigma_{scope}_deg = {spread.max():.4f}")
    print(f"coupling_correction_max_deg = {max(found['correction'] for scope in scopes for found in results[scope]):.4f}")
    frequencies = [found["frequency"] for scope in scopes for found in results[scope]]
    print(f"f_seeds_min_ghz = {min(frequencies) / 1e9:.4f}")
    print(f"f_seeds_max_ghz = {max(frequencies) / 1e9:.4f}")
    print(f"bench_cpu_s = {sum(runner.cpu.values()) + time.process_time():.1f}")

    # compare the corrected short runs with long ones, outside the sign-off
    if args.settled_seeds:
        print(f"quadrature {args.corner}: seeds {args.settled_seeds} for "
              f"{quadrature.SETTLED_S * 1e9:.0f} ns, uncorrected", flush=True)
        settled = quadrature.settled_errors(runner, band, vctrl, state, args.settled_seeds)
        short = {found["seed"]: found for found in results["all"]}
        differences = []
        for seed, errors in settled.items():
            differences.append(quadrature.worst(errors - short[seed]["errors"]))
            print(f"  seed {seed}: settled " + " ".join(f"{value:+.3f}" for value in errors) +
                  "   short " + " ".join(f"{value:+.3f}" for value in short[seed]["errors"]) +
                  "   short uncorrected " + " ".join(f"{value:+.3f}" for value in short[seed]["raw_errors"]))
        print(f"settled_difference_max_deg = {max(differences):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError, KeyError) as error:
        print(f"quadrature bench failed: {error}", file=sys.stderr)
        sys.exit(1)
