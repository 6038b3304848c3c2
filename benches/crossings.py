"""Table of the block benches at the crossing corners."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import crossings  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=str(crossings.FOLDER), help="folder of the crossing runs")
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    # read every run's log and judge its figures
    print(f"crossings: reading the command logs under {folder}", flush=True)
    lines, cpu, complete = crossings.table(folder)
    for line in crossings.text_table(lines):
        print(line)

    # list the runs and their CPU time
    print("runs:")
    for bench, corner, path in crossings.runs(folder):
        seconds = "no CPU figure" if cpu[bench, corner] is None else f"{cpu[bench, corner]:.0f} s CPU"
        print(f"  {path.parent}: {crossings.BENCHES[bench]['run']}, {corner}, {seconds}")
    missed = sum(line[-1] == "missed" for line in lines)
    print(f"figures = {len(lines)}")
    print(f"missed = {missed}")

    # write the same table for the datasheet
    target = folder / "table.rst"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(crossings.rst_table(lines)) + "\n")
    print(f"crossings: wrote {target}")
    if not complete:
        absent = sum(line[3] == "no figure" for line in lines)
        print(f"crossings table failed: {absent} figures have no value", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
