"""Band centring of the ring: range ends over temperature and supply, and the bank at each corner."""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import spice, start, tuning  # noqa: E402

PROCESSES = ["tt", "ss", "ff"]
TEMPERATURES = [-40, 125]
SUPPLIES = [0.665, 0.735]
LOW_BAND, LOW_CONTROL = 15, 0.20
HIGH_BAND, HIGH_CONTROL = 0, 0.45
CONTROLS = [0.20, 0.325, 0.45]
BANDS = 16


def extremes(pool, folder, processes):
    """Band 15 at 0.20 V and band 0 at 0.45 V at both temperature and supply ends of each process."""
    jobs = {}
    for process in processes:
        for temperature in TEMPERATURES:
            for vdd in SUPPLIES:
                for band, control in [(LOW_BAND, LOW_CONTROL), (HIGH_BAND, HIGH_CONTROL)]:
                    name = f"{process}_t{temperature}_v{vdd}_b{band:02d}"
                    print(f"ring centring: {name}", flush=True)
                    jobs[process, temperature, vdd, band] = pool.submit(
                        start.frequency, process, band, control, folder / name, temperature, vdd)
    return {key: job.result() for key, job in jobs.items()}


def bank(pool, folder, process, bands):
    """Bands at the window ends and centre, at the corner's own temperature and supply."""
    jobs = {}
    for band in bands:
        for column, control in enumerate(CONTROLS):
            name = f"bank_{process}_b{band:02d}_v{column}"
            jobs[band, column] = pool.submit(start.frequency, process, band, control, folder / name)
    print(f"ring centring: {process} bank, {len(jobs)} runs", flush=True)
    return np.array([[jobs[band, column].result() for column in range(len(CONTROLS))] for band in bands])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--processes", nargs="+", default=PROCESSES, choices=PROCESSES)
    parser.add_argument("--bank", action="store_true", help="also sweep the bands at each corner")
    parser.add_argument("--bank-bands", type=int, nargs="+", default=list(range(BANDS)),
                        help="bands of the sweep; overlaps are taken between those adjacent in code")
    parser.add_argument("--bank-only", action="store_true", help="skip the temperature and supply ends")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "ring_centring")

    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        # range ends over temperature and supply
        ends = {} if args.bank_only else extremes(pool, folder, args.processes)
        if ends:
            print("process  temp  vdd    band15@0.20V  band0@0.45V  (GHz)")
        for process in args.processes if ends else []:
            for temperature in TEMPERATURES:
                for vdd in SUPPLIES:
                    low = ends[process, temperature, vdd, LOW_BAND] / 1e9
                    high = ends[process, temperature, vdd, HIGH_BAND] / 1e9
                    print(f"{process:7s} {temperature:5d} {vdd:.3f}  {low:11.4f}  {high:11.4f}")
        if ends:
            lows = [value for key, value in ends.items() if key[3] == LOW_BAND]
            highs = [value for key, value in ends.items() if key[3] == HIGH_BAND]
            print(f"f_low_extremes_ghz = {max(lows) / 1e9:.4f}")
            print(f"f_high_extremes_ghz = {min(highs) / 1e9:.4f}")

        # every band at each corner
        if args.bank:
            overlaps, fines, ratios = [], [], []
            bands = sorted(set(args.bank_bands) | {0, BANDS - 1})
            pairs = [(row, bands.index(band + 1)) for row, band in enumerate(bands) if band + 1 in bands]
            for process in args.processes:
                table = bank(pool, folder, process, bands)
                np.savetxt(folder / f"bank_{process}.txt", table,
                           header=f"rows: bands {' '.join(map(str, bands))}; columns: VCTRL 0.20 0.325 0.45 V; Hz")
                overlap = np.array([tuning.overlaps_pct(table[[low, high]])[0] for low, high in pairs])
                fine = tuning.fine_range_pct(table)
                ratio = table[0, 1] / table[-1, 1]
                for row, band in enumerate(bands):
                    print(f"{process} band {band:2d}: " + "  ".join(f"{value / 1e9:.4f}" for value in table[row]))
                print(f"{process}: overlaps % " + " ".join(
                    f"{bands[low]}-{bands[high]} {value:.1f}" for (low, high), value in zip(pairs, overlap)))
                print(f"{process}: fine +/-% " + " ".join(f"{value:.1f}" for value in fine))
                print(f"{process}: bank {ratio:.3f}:1 at mid control, band 0 {table[0, 1] / 1e9:.3f} GHz, "
                      f"band 15 {table[-1, 1] / 1e9:.3f} GHz")
                overlaps.append(overlap.min())
                fines.append(fine.min())
                ratios.append(ratio)
            print(f"overlap_min_pct = {min(overlaps):.3f}")
            print(f"fine_min_pct = {min(fines):.3f}")
            print(f"bank_ratio_min = {min(ratios):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"ring centring failed: {error}", file=sys.stderr)
        sys.exit(1)
