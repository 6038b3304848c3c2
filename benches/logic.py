"""Self-checking bench of the Lipsq control logic."""

import argparse
import concurrent.futures
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import cosim, spice  # noqa: E402

CASES = spice.ROOT / "tests" / "cases" / "logic"
RESET_TESTBENCH = spice.ROOT / "rtl" / "tb" / "lipsq_ctrl_tb.sv"
# Two ngspice runs at a time keep the bench near 4 minutes of wall time.
JOBS = 2


def run_case(case, folder, library):
    """Run one case and return its misses; a case that can't run is a miss."""
    print(f"logic: running {case.name} ({case.about})", flush=True)
    try:
        if case.kind == "icarus":
            return cosim.run_icarus_case(case, folder / case.name)
        result = cosim.run(case.params, case.stimulus, folder / case.name, library)
        print(f"{case.name}: {result.cpu_s:.1f} s of ngspice CPU", flush=True)
        return cosim.judge(case, result)
    except (cosim.CosimError, spice.SpiceError, OSError) as error:
        return [f"could not run: {error}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"),
                        help="accepted for the sign-off; the logic takes no corner")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--case", action="append", help="run only the named cases")
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "logic" / "bench").resolve()

    try:
        # check the logic library that make built
        print("logic: checking the d_cosim library of lipsq_ctrl", flush=True)
        library = cosim.logic_library()

        # count unknown outputs after reset
        print(f"logic: running {RESET_TESTBENCH.name} in Icarus", flush=True)
        reset = cosim.run_icarus(RESET_TESTBENCH, folder / "reset")

        cases = [cosim.load_case(path) for path in sorted(CASES.glob("*.toml"))]
        if args.case:
            cases = [case for case in cases if case.name in args.case]
        if not cases:
            raise cosim.CosimError(f"no case found in {CASES}")
    except (cosim.CosimError, spice.SpiceError, OSError) as error:
        print(f"logic bench failed: {error}")
        return 1

    # run the cases, two ngspice processes at a time
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        futures = {case.name: pool.submit(run_case, case, folder / "cases", library) for case in cases}
        misses = {name: future.result() for name, future in futures.items()}

    # list every case, a miss with its reasons
    for case in cases:
        if misses[case.name]:
            print(f"case {case.name}: miss: {'; '.join(misses[case.name])}")
        else:
            print(f"case {case.name}: pass")

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    cpu = children.ru_utime + children.ru_stime + own.ru_utime + own.ru_stime
    print(f"cpu_minutes = {cpu / 60:.2f}")
    print(f"failures = {sum(bool(found) for found in misses.values())}")
    print(f"cases = {len(cases)}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
