"""Ring start-up bench: every start at the end bands and the middle one."""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import spice, start  # noqa: E402

BANDS = [0, 8, 15]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--bands", type=int, nargs="+", default=BANDS)
    parser.add_argument("--starts", nargs="+", default=start.KINDS, choices=start.KINDS)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "ring_start" / args.corner)

    # run every start at every band
    cases = [(kind, band) for band in args.bands for kind in args.starts]
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for kind, band in cases:
            print(f"ring start {args.corner}: {kind} at band {band}", flush=True)
            jobs[kind, band] = pool.submit(start.run, kind, args.corner, band, folder / f"{kind}_b{band:02d}")
        results = {case: job.result() for case, job in jobs.items()}

    # print each start in stage delays, then the failures
    for (kind, band), result in results.items():
        count = "never" if result.stage_delays is None else f"{result.stage_delays:.1f}"
        print(f"  {kind:7s} band {band:2d}: {count} stage delays of {result.stage_delay_s * 1e12:.2f} ps "
              f"after {result.supply_delays:.1f} to bring up VRING, swing {result.swing_ratio:.2f} of VRING",
              flush=True)
    failed, slowest = start.failures(list(results.values()))
    print(f"start_slowest_stage_delays = {slowest:.1f}")
    print(f"start_failures = {failed}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"ring start bench failed: {error}", file=sys.stderr)
        sys.exit(1)
