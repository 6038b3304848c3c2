"""Loop-gain factors of ringsrc, ring and the detector bias at one corner."""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import current, fit, measure, spice  # noqa: E402

KVCO_VOLTS = (0.30, 0.35)
TARGET_HZ = 5.0e9


def ring_point(corner, folder, band, vctrl, temperature):
    values = current.ring_run(corner, folder, band, vctrl, temperature)
    return {"f_hz": values["f_ghz"] * 1e9, "iring_a": values["iring_ma"] * 1e-3, "ip_a": values["ipb_ua"] * 1e-6}


def search_band(corner, folder):
    """Band nearest 5.0 GHz at VMID, by the binary search of the logic."""
    def frequency(band):
        print(f"  band {band} at VMID", flush=True)
        return ring_point(corner, folder / f"band{band:02d}", band, current.VMID, None)["f_hz"]

    band, _ = fit.choose_band(frequency, TARGET_HZ)
    return band


def factors_at(corner, folder, band, temperature):
    """Factors from two runs at the ends of the VCTRL step, run side by side."""
    low, high = KVCO_VOLTS
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {volts: pool.submit(ring_point, corner, folder / f"vctrl{round(volts * 1000)}mv", band, volts,
                                   temperature)
                for volts in KVCO_VOLTS}
        points = {volts: job.result() for volts, job in runs.items()}
    return points[low], points[high]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--band", type=int, help="band to measure, by default the one nearest 5.0 GHz")
    parser.add_argument("--temperatures", type=float, nargs="*", default=[],
                        help="further temperatures in C at the corner's process, supply and passives")
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "loop_gain" / args.corner)
    corner = args.corner

    # filter resistor of the corner
    header = spice.header(corner)
    rscale = fit.header_parameter(header, "rscale")
    cscale = fit.header_parameter(header, "cscale")
    resistance, _, _ = fit.filter_values(spice.netlist(["lpf"]), rscale, cscale)

    # find the band
    band = args.band
    if band is None:
        print(f"loop gain {corner}: band search at VMID", flush=True)
        band = search_band(corner, folder)
    print(f"band = {band}")

    # measure the factors at the corner's temperature and any others asked for
    for temperature in [None, *args.temperatures]:
        label = "corner" if temperature is None else f"{temperature:g} C"
        suffix = "" if temperature is None else f"_{temperature:g}c".replace("-", "m")
        print(f"loop gain {corner}: band {band} at VCTRL {KVCO_VOLTS[0]} and {KVCO_VOLTS[1]} V, {label}", flush=True)
        low, high = factors_at(corner, folder / f"t{suffix or '_corner'}", band, temperature)
        figures = measure.loop_gain_factors(low, high, KVCO_VOLTS[1] - KVCO_VOLTS[0], resistance)
        print(f"f_ghz{suffix} = {figures['f_hz'] / 1e9:.4f}")
        print(f"iring_ma{suffix} = {figures['iring_a'] * 1e3:.4f}")
        print(f"ip_ua{suffix} = {figures['ip_a'] * 1e6:.3f}")
        print(f"iring_per_ip{suffix} = {1 / figures['ip_per_iring']:.1f}")
        print(f"kvco_ghz_per_v{suffix} = {figures['kvco_hz_per_v'] / 1e9:.4f}")
        print(f"fine_pct_per_v{suffix} = {100 * figures['fine_per_v']:.2f}")
        print(f"dlnf_dlni{suffix} = {figures['dlnf_dlni']:.4f}")
        print(f"fine_gain_ms{suffix} = {figures['fine_siemens'] * 1e3:.4f}")
        print(f"fine_gain_times_r{suffix} = {figures['fine_siemens'] * resistance:.3f}")
        print(f"loop_gain_ghz{suffix} = {figures['loop_gain_hz'] / 1e9:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"loop gain bench failed: {error}", file=sys.stderr)
        sys.exit(1)
