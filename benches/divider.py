"""Divider bench: each stage over its input range."""

import argparse
import concurrent.futures
import os
import resource
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import divider, spice  # noqa: E402


def describe(stage, result):
    if not result["ran"]:
        return f"run failed: {result['reasons'][0]}"
    if not result["divided"]:
        return "does not divide: " + "; ".join(result["reasons"])
    found = result["outputs"]
    text = (f"divides, {found[divider.OUTPUTS[stage.cell][0]]['rises']} output cycles in {divider.COUNT_CYCLES} "
            f"input cycles, lows under {max(item['low'] for item in found.values()):.3f} V, highs over "
            f"{min(item['high'] for item in found.values()):.3f} V, {result['power_w'] * 1e6:.2f} uW")
    if "iq_deg" in result:
        text += f", Q {result['iq_deg']:.2f} deg after I"
    return text + (f", steps divided by {result['step_divider']}" if result["step_divider"] > 1 else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--stages", nargs="*", default=[stage.name for stage in divider.STAGES])
    parser.add_argument("--margin", action="store_true",
                        help="also run each stage's margin points beyond its required range")
    args = parser.parse_args(argv)
    if args.corner not in spice.corners():
        raise ValueError(f"corner must be one of {sorted(spice.corners())}")
    folder = Path(args.folder or spice.ROOT / "build" / "divider" / args.corner)
    stages = [divider.stage(name) for name in args.stages]

    # find the tap buffer bias once
    print(f"divider {args.corner}: tap buffer bias", flush=True)
    bias, _ = divider.tap_bias(args.corner, folder / "tap_bias")
    print(f"tap_bias_gate_v = {bias['gate']:.4f}")

    # run every stage at every point, two at a time
    def run(stage, ghz):
        print(f"divider {args.corner}: {stage.name} ({stage.cell}) at {ghz:g} GHz", flush=True)
        name = f"{stage.name}_{ghz:.4f}ghz".replace(".", "p")
        result = divider.run_point(args.corner, folder / name, stage.name, ghz,
                                   bias if stage.name == "stage1" else None)
        print(f"  {stage.name} {ghz:g} GHz: {describe(stage, result)}", flush=True)
        return result

    points = [(stage, ghz) for stage in stages
              for ghz in sorted(stage.points_ghz + (stage.margin_ghz if args.margin else ()))]
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {(stage.name, ghz): pool.submit(run, stage, ghz) for stage, ghz in points}
        results = {key: job.result() for key, job in jobs.items()}

    # print the range of each stage
    failing = 0
    unfinished = 0
    for stage in stages:
        found = [results[key] for key in results if key[0] == stage.name]
        divided = [result["ghz"] for result in found if result["divided"]]
        missed = [result["ghz"] for result in found if not result["divided"] and stage.required(result["ghz"])]
        unfinished += sum(not result["ran"] for result in found)
        failing += len(missed)
        if divided:
            print(f"{stage.name}_fmin_ghz = {min(divided):g}")
            print(f"{stage.name}_fmax_ghz = {max(divided):g}")
        print(f"{stage.name}_failing = {len(missed)}")
        spacings = [result["iq_deg"] for result in found if "iq_deg" in result and stage.required(result["ghz"])]
        if spacings:
            print(f"{stage.name}_iq_spacing_min_deg = {min(spacings):.3f}")
            print(f"{stage.name}_iq_spacing_max_deg = {max(spacings):.3f}")
    print(f"stages_failing = {failing}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {time.process_time() + children.ru_utime + children.ru_stime:.1f}")
    if unfinished:
        raise spice.SpiceError(f"{unfinished} runs did not complete at any time step")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError, KeyError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
