"""PDVI skew sweep."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lipsq import detector, spice  # noqa: E402


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner_name", nargs="?", help="corner, the same as --corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--reference-hz", type=float, default=312.5e6)
    args = parser.parse_args(argv)
    corner = args.corner_name or args.corner
    if corner not in spice.corners():
        parser.error(f"corner must be one of {sorted(spice.corners())}")
    folder = Path(args.folder) if args.folder else ROOT / "build" / "benches" / f"pdvi_skew.{corner}"

    # run the skew decks and the leakage decks
    print(f"pdvi_skew {corner}: skew sweeps at VCTRL {', '.join(str(v) for v in detector.LEVELS.values())} V "
          f"and leakage at {corner} and {detector.LEAKAGE_TEMPERATURE} C", file=sys.stderr, flush=True)
    try:
        result = detector.sweep(corner, folder, args.reference_hz)
    except (spice.SpiceError, ValueError) as error:
        print(f"pdvi_skew bench failed: {error}")
        return 1

    # print the figures
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")
    for level, by_skew in result["currents"].items():
        for skew, current in sorted(by_skew.items()):
            print(f"current_{level}_{'m' if skew < 0 else 'p'}{abs(skew)}ps_ua = {current:.5f}")
    for label, leakage in (("", result["leakage"]), (f"{detector.LEAKAGE_TEMPERATURE}c_", result["leakage_hot"])):
        for state, levels in leakage.items():
            for level, blocks in levels.items():
                for block, value in blocks.items():
                    print(f"leakage_{label}{block}_{state}_{level}_na = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
