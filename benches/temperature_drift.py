"""Oscillator drift over temperature at a fixed band and control voltage."""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import VMID, Runner  # noqa: E402
from lipsq import spice  # noqa: E402

TEMPERATURES = [-40, 25, 125]
RUN_NS = 12.0


def drift_pct(frequencies):
    """Span of the frequencies in percent of their mean."""
    if len(frequencies) < 2 or min(frequencies) <= 0:
        raise ValueError("drift needs two or more positive frequencies")
    mean = sum(frequencies) / len(frequencies)
    return 100 * (max(frequencies) - min(frequencies)) / mean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--band", type=int, default=5)
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "temperature_drift" / args.corner)

    # run the ring at each temperature
    print(f"temperature drift {args.corner}: band {args.band}, VCTRL {VMID} V", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {
            temperature: pool.submit(Runner(args.corner, folder / f"t{temperature}", temperature=temperature)
                                     .ring_frequency, "run", args.band, VMID, RUN_NS)
            for temperature in TEMPERATURES
        }
        frequencies = {temperature: job.result()[0] for temperature, job in jobs.items()}
    for temperature, frequency in frequencies.items():
        print(f"  {temperature:4d} C: {frequency / 1e9:.4f} GHz")
    print(f"temperature_drift_pct = {drift_pct(list(frequencies.values())):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"temperature drift failed: {error}", file=sys.stderr)
        sys.exit(1)
