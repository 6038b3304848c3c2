"""Band and fine-tuning sweep of the oscillator in the whole deck."""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches.loop import Runner  # noqa: E402
from lipsq import spice, tuning  # noqa: E402

VOLTAGES = [0.20, 0.325, 0.45]
BANDS = 16
RUN_NS = 8.0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "ring_sweep" / args.corner)
    runner = Runner(args.corner, folder)

    # run every band at the window ends and centre
    print(f"ring sweep {args.corner}: {BANDS} bands at VCTRL {VOLTAGES}", flush=True)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for band in range(BANDS):
            for column, volts in enumerate(VOLTAGES):
                name = f"b{band:02d}_v{column}"
                jobs[band, column] = pool.submit(runner.ring_frequency, name, band, volts, RUN_NS)
    table = np.array([[jobs[band, column].result()[0] for column in range(len(VOLTAGES))]
                      for band in range(BANDS)])

    # report each band and the figures of the range rows
    fine = tuning.fine_range_pct(table)
    overlap = tuning.overlaps_pct(table)
    print("band  f(0.20 V)  f(0.325 V)  f(0.45 V)  fine +/-%")
    for band in range(BANDS):
        row = "  ".join(f"{value / 1e9:9.4f}" for value in table[band])
        print(f"{band:4d}  {row}  {fine[band]:8.2f}")
    print("adjacent overlaps %: " + " ".join(f"{value:.2f}" for value in overlap))
    print(f"f_low_ghz = {table.min() / 1e9:.4f}")
    print(f"f_high_ghz = {table.max() / 1e9:.4f}")
    print(f"overlap_min_pct = {overlap.min():.3f}")
    print(f"fine_min_pct = {fine.min():.3f}")
    print(f"df_dvctrl_sign = {tuning.tuning_sign(table, VOLTAGES)}")
    np.savetxt(folder / "tuning.txt", table, header="rows: bands 0..15; columns: VCTRL " +
               " ".join(str(v) for v in VOLTAGES) + " V; Hz")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"ring sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
