"""Jitter estimate of Lipsq at one corner."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq.fit import choose_band  # noqa: E402
from lipsq import fit, model, noise, spice  # noqa: E402

TARGET_HZ = 5.0e9
VMID = 0.325
WINDOW_V = (0.20, 0.45)
SEARCH_STEP_V = 0.05


def find_setting(runs, corner, target, band=None):
    """Band nearest the target at the window centre, and the VCTRL that reaches it."""
    def frequency(code):
        return noise.ring_points(runs, corner, code, {f"band{code:02d}": VMID})[0][0]

    if band is None:
        band, seen = choose_band(frequency, target)
        for code in sorted(seen):
            print(f"  band {code:2d}: {seen[code] / 1e9:.4f} GHz at {VMID} V", flush=True)
        centre = seen[band]
    else:
        centre = frequency(band)
    other = VMID + (SEARCH_STEP_V if target > centre else -SEARCH_STEP_V)
    far = noise.ring_points(runs, corner, band, {f"band{band:02d}_side": other})[0][0]
    vctrl = VMID + (target - centre) * (other - VMID) / (far - centre)
    if not WINDOW_V[0] <= vctrl <= WINDOW_V[1]:
        raise noise.NoiseError(f"band {band} needs VCTRL {vctrl:.3f} V for {target / 1e9:.2f} GHz, "
                               "outside the control window")
    return band, vctrl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "ss"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--band", type=int, help="band to use; searched at the window centre when not given")
    parser.add_argument("--vctrl", type=float, help="control voltage; found from two ring runs when not given")
    parser.add_argument("--target-ghz", type=float, default=TARGET_HZ / 1e9)
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "jitter" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    runs = noise.Runs(folder / "search", lambda line: print(line, flush=True))

    # find the band and control voltage for the target
    band, vctrl = args.band, args.vctrl
    if vctrl is None:
        print(f"jitter {args.corner}: band and VCTRL for {args.target_ghz:.3f} GHz", flush=True)
        band, vctrl = find_setting(runs, args.corner, args.target_ghz * 1e9, band)
    elif band is None:
        raise noise.NoiseError("a VCTRL needs its band")
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")

    # measure the sources
    measured = noise.measure_sources(args.corner, folder, band, vctrl, report=lambda line: print(line, flush=True))

    # close the loop model on the measured gains and integrate
    r, c1, c2 = fit.filter_values(spice.netlist(noise.CELLS), measured.rscale, measured.cscale)
    ip = measured.path["ip"]
    loop = model.Loop(fref_hz=measured.isf["carrier"] / noise.DIVIDE, kvco_hz_per_v=measured.gain["kvco"], ip_a=ip,
                      td_s=noise.DETECTOR_TD_S, kpd_a_per_rad=ip / math.pi, r_ohm=r, c1_f=c1, c2_f=c2,
                      divide=noise.DIVIDE, pole_hz=measured.path["pole_hz"])
    result = noise.budget(measured, lambda freq: model.open_loop_gain(loop, freq),
                          {"resistance": r, "c1": c1, "c2": c2})
    result.notes.append("open-loop gain of the loop model, impulse-sampled, with the measured Kvco, Ip and "
                        "ring current pole and the filter of the netlist")
    for line in noise.report_lines(result):
        print(line)
    search_cpu = sum(runs.cpu.values())
    print(f"estimate_cpu_s = {result.cpu_s:.1f}")
    print(f"bench_cpu_s = {result.cpu_s + search_cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
