"""Model against a small reference phase modulation of the behavioural loop."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import cosim, model, modulation, spice  # noqa: E402

REFERENCES_HZ = (250e6, 312.5e6)
RELATIVE = (0.3, 0.8, 0.9, 1.0, 1.1, 1.25)
# Fit the behavioural detector's gates to Ip/π on sharp edges, as the model
# bench does, because plain gates on the logic cases' smooth edges run at 0.76
# to 0.90 of that gain and the check would compare two different loops.
SHARPNESS = 400.0
# Step through every rising edge of I at 1 ps. At the deck's 100 ps step the
# detector windows' charge came out about 10 % high, and the behavioural loop's
# bandwidth with it.
EDGE_STEP_S = 1e-12


def loop_parameters(fref):
    """The plan's loop at a reference, with the detector fitted to Kpd = Ip/π."""
    ip = cosim.DEFAULTS["ip_a"]
    return {"fref_hz": fref, "kpd_a_per_rad": ip / math.pi, "sharpness": SHARPNESS, "edge_step_s": EDGE_STEP_S}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR")
                        or str(spice.ROOT / "build" / "model_modulation"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    worst = 0.0
    for fref in REFERENCES_HZ:
        name = f"{fref / 1e6:g}".replace(".", "p")
        print(f"modulation: {fref / 1e6:g} MHz reference, {len(RELATIVE)} tones of "
              f"{modulation.AMPLITUDE_S * 1e12:.0f} ps", flush=True)
        try:
            points, loop = modulation.sweep(loop_parameters(fref), RELATIVE, folder / name)
            measured = modulation.bandwidth_from_points(points)
        except (spice.SpiceError, ValueError) as error:
            print(f"model modulation bench failed: {error}")
            return 1

        # print both transfers and the bandwidths
        print("  tone (MHz)  measured (dB, deg)  model (dB, deg)")
        for point in points:
            print(f"  {point.freq_hz / 1e6:9.3f}  {point.measured_db:+7.3f} {math.degrees(math.atan2(point.measured.imag, point.measured.real)):+7.1f}"
                  f"  {point.modelled_db:+7.3f} {math.degrees(math.atan2(point.modelled.imag, point.modelled.real)):+7.1f}")
        modelled = model.bandwidth_hz(loop)
        error = 100 * (modelled - measured) / measured
        worst = max(worst, abs(error))
        print(f"vlock_{name}_v = {loop.vlock_v:.4f}")
        print(f"bandwidth_measured_{name}_mhz = {measured / 1e6:.3f}")
        print(f"bandwidth_model_{name}_mhz = {modelled / 1e6:.3f}")
        print(f"bandwidth_error_{name}_pct = {error:+.2f}")
        print(f"cpu_{name}_s = {sum(point.cpu_s for point in points):.1f}")

    # print the worst error for its row to judge
    print(f"bandwidth_error_max_pct = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
