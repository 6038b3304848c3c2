"""Closed-loop bench of Lipsq on the two-run fallback."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import resource
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import model as model_bench  # noqa: E402
from lipsq import detector, fallback, fit, measure, model, spice  # noqa: E402

TARGET_HZ = fallback.DIVIDE * fallback.REFERENCE_HZ
PERIOD_S = 1 / fallback.REFERENCE_HZ
START_ERROR_DEG = 10.0
STEP_DEG = 10.0
FIT_OFFSETS_V = (-0.03, 0.0, 0.03)
SETTLING_CYCLES = 96
LOCKED_CYCLES = 10
STEP_CYCLES = 12
DRIFT_CYCLES = 10
# cycles after the handover that the comparison leaves out
HANDOVER_CYCLES = 2
# Time after the anchor run's first reference edge from which its divider
# edges and ring are taken. The transistor ring needs about 4 ns to settle from
# its kick, while the fitted ring runs settled from the operating point.
ANCHOR_START_S = {"transistor": PERIOD_S, "settling": 0.0}
# time after the first divider edge that the anchor run still covers
ANCHOR_TAIL_S = 0.2e-9
WHOLE_CYCLES = 125
# Largest time step and integration method of each kind of run, and what it
# falls back to when the step collapses. Both decks collapse when they step
# into an edge at 4 ps and more, and now and then at 2 ps with fast or cold
# devices. The settling deck holds a short step through every edge on its own
# (see fallback.EDGE_STEP), so it runs at 20 ps between edges. The collapse
# depends on the exact sequence of steps, so the settling deck tries 10 ps
# between edges, then 1.5 ps and 1 ps throughout. It keeps Gear, because trap
# at 2 ps moved the ff drift by 0.16 ps. The transistor deck tries 1.5 ps
# before 1 ps for the same reason.
INTEGRATION = {
    "transistor": [("2p", "trap"), ("1.5p", "trap"), ("1p", "trap")],
    "settling": [("20p", "gear"), ("10p", "gear"), ("1.5p", "gear"), ("1p", "gear")],
}
# what ngspice says when a deck's operating point fails, and the option that mends it
OPERATING_POINT_FAILED = "The operating point could not be simulated successfully"
SHUNTS = "rshunt=1e9"

BIAS_DECK = """Lipsq bias operating point
HEADER
NETLIST
Vdd vdd 0 {vdd}
Xbias vdd 0 vdd 0 vmid icoarse bias
Rload vdd icoarse 20k
.op
.control
run
print v(vmid)
.endc
.end
"""


def settled_vmid(corner, folder):
    """Window centre from an operating point of the bias block alone."""
    text = BIAS_DECK.replace("HEADER", spice.header(corner)).replace("NETLIST", spice.netlist(["bias"]))
    log = spice.run(text, folder, "bias")
    found = re.search(r"^v\(vmid\)\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise spice.SpiceError("the bias operating point printed no VMID")
    vmid = float(found.group(1))
    if not fallback.WINDOW[0] < vmid < fallback.WINDOW[1]:
        raise spice.SpiceError(f"VMID of {vmid:.3f} V lies outside the control window")
    return vmid


class Runner:
    """Runs the loop decks of one corner, each in its own folder, and keeps their CPU time."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.vdd = spice.corners_vdd(corner)
        self.cpu = {}
        self.settings = {kind: list(settings) for kind, settings in INTEGRATION.items()}
        self.options = {kind: "" for kind in INTEGRATION}
        self.lock = threading.Lock()

    def add_cpu(self, name, seconds):
        with self.lock:
            self.cpu[name] = self.cpu.get(name, 0.0) + seconds

    def ring(self, name, band, vctrl):
        point = fallback.ring_point(self.corner, self.folder / name, band, vctrl)
        self.add_cpu(name, point["cpu_s"])
        point["vctrl_v"] = vctrl
        return point

    def shunt(self, kind):
        """Add 1 GOhm shunts to every later deck of a kind; False when it has them already."""
        with self.lock:
            if "rshunt" in self.options[kind] or kind == "transistor":
                return False
            self.options[kind] = " ".join(part for part in (self.options[kind], SHUNTS) if part)
            return True

    def loop(self, name, kind, **deck):
        """Run one loop deck; on a collapsing time step, rerun it and every later one at a finer step."""
        osdi = []
        if kind == "settling":
            osdi = [spice.VERILOG_A / f"{model_name}.osdi" for model_name in ("lipsq_ring", "lipsq_step_guard")]
        settings = self.settings[kind]
        while True:
            setting = settings[0]
            step, method = setting
            text = fallback.loop_deck(self.corner, kind, max_step=step, method=method,
                                      options=self.options[kind], **deck)
            try:
                _, cpu = spice.run_timed(text, self.folder / name, "deck", osdi)
                break
            except spice.SpiceError as error:
                # rerun a failed operating point with 1 GOhm shunts, as the ring bench does
                # The settling deck's operating point failed at ff with doubled wire loads.
                if OPERATING_POINT_FAILED in str(error) and self.shunt(kind):
                    print(f"  {name}: operating point failed, rerun with 1 GOhm shunts", flush=True)
                    continue
                if "timestep too small" not in str(error).lower():
                    raise
                with self.lock:
                    if settings[0] == setting:
                        if len(settings) == 1:
                            raise
                        settings.pop(0)
                print(f"  {name}: time step collapsed at {step}s with {method}, "
                      f"rerun at {settings[0][0]}s with {settings[0][1]}", flush=True)
        self.add_cpu(name, cpu)
        columns = fallback.TRANSISTOR_COLUMNS if kind == "transistor" else fallback.WAVE_COLUMNS
        return fallback.read_wave(self.folder / name, columns)


def children_cpu_s():
    """CPU time of every simulator run of the bench, the block measurements too."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def edges(wave, name, level):
    return measure.crossings(wave["time"], wave[name], level)


def anchored_reference(runner, wave, after, error_s, cycles, step_cycle=None, step_s=0.0):
    """Reference whose first edge leads the first divider edge after 'after' by error_s."""
    divider = edges(wave, "divi", runner.vdd / 2)
    divider = divider[divider > after]
    if divider.size == 0:
        raise spice.SpiceError(f"the divider gave no edge after {after * 1e9:.1f} ns")
    # the reference buffer delays the source edge; place the buffered edge
    buffered = edges(wave, "ref", runner.vdd / 2)
    if buffered.size == 0:
        raise spice.SpiceError("the reference buffer gave no edge")
    delay = buffered[0] - wave["reference_first_edge"]
    first = divider[0] - error_s - delay
    return first, fallback.reference_pwl(first, cycles, runner.vdd, step_cycle=step_cycle, step_s=step_s)


def phase_track(runner, wave, enable_at):
    reference = edges(wave, "ref", runner.vdd / 2)
    divider = edges(wave, "divi", runner.vdd / 2)
    return measure.phase_errors(reference[reference > enable_at], divider)


def anchor_run(runner, name, kind, band, vctrl, vc1, fit=None, vmid=fallback.VMID):
    """A run with the detectors held off, to find where the divider's edges fall.

    It ends just after the first divider edge that follows its start time.
    """
    first = 1e-9
    start = first + ANCHOR_START_S[kind]
    stop = start + PERIOD_S + ANCHOR_TAIL_S
    reference = fallback.reference_pwl(first, math.ceil((stop - first) / PERIOD_S) + 1, runner.vdd)
    wave = runner.loop(name, kind, band=band, vctrl=vctrl, vc1=vc1, stop_s=stop, reference=reference,
                       enable_at=stop * 2, fit=fit, vmid=vmid)
    wave["reference_first_edge"] = first
    wave["start"] = start
    return wave


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--whole", action="store_true",
                        help="run the whole transistor loop for 400 ns from the preset instead of the two runs")
    parser.add_argument("--spur-reltol", type=float,
                        help="run the cycles in lock at this relative tolerance, and stop before the step")
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "loop" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    runner = Runner(args.corner, folder)
    if args.spur_reltol is not None:
        if not 0 < args.spur_reltol <= 1e-3:
            raise ValueError(f"a relative tolerance of {args.spur_reltol} is not tighter than the default 1e-3")
        runner.options["transistor"] = f"reltol={args.spur_reltol:g}"
    vmid = settled_vmid(args.corner, folder / "bias")
    print(f"loop {args.corner}: VMID {vmid:.4f} V", flush=True)

    # search the band and measure the ring's gain there
    print(f"loop {args.corner}: band search and ring gain", flush=True)
    ring = fit.measure_ring(args.corner, folder / "blocks" / "ring", pushing=False)
    band = ring["band"]
    print(f"band = {band}")

    # fit the ring about the preset, with the detector sweep beside it
    print(f"loop {args.corner}: ring points at band {band} and the detector sweep", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        sweep = pool.submit(detector.near_lock, args.corner, folder / "blocks" / "detector", fallback.REFERENCE_HZ)
        jobs = [pool.submit(runner.ring, f"fit{index}", band, vmid + offset)
                for index, offset in enumerate(FIT_OFFSETS_V)]
        points = [job.result() for job in jobs]
        detection = sweep.result()
    blocks = model_bench.assemble_blocks(args.corner, ring, detection)
    runner.add_cpu("blocks", ring["cpu_s"] + detection["cpu_s"])
    preset, gain = fallback.solve_preset(points, TARGET_HZ)
    if not fallback.WINDOW[0] <= preset <= fallback.WINDOW[1]:
        raise spice.SpiceError(f"preset {preset:.3f} V lies outside the control window")
    ring_fit = fallback.fit_ring(points)
    for point in points:
        print(f"  VCTRL {point['vctrl_v']:.3f} V: {point['f_hz'] / 1e9:.4f} GHz, "
              f"IRING {point['iring_a'] * 1e3:.3f} mA, VRING {point['vring_v']:.4f} V", flush=True)
    print(f"preset_v = {preset:.5f}")
    print(f"kvco_ghz_per_v = {gain / 1e9:.4f}")
    print(f"df_dvctrl_sign = {int(np.sign(gain))}")

    if args.whole:
        return whole_loop(runner, band, preset, vmid)

    # settling run with the fitted ring
    print(f"loop {args.corner}: settling run, {SETTLING_CYCLES} cycles with the fitted ring", flush=True)
    wave = anchor_run(runner, "settling_anchor", "settling", band, preset, preset, ring_fit, vmid)
    after = wave["start"]
    error = START_ERROR_DEG / 360 * PERIOD_S
    first, reference = anchored_reference(runner, wave, after, error, SETTLING_CYCLES + 1)
    enable_at = first - 0.3e-9
    stop = first + (SETTLING_CYCLES + 0.5) * PERIOD_S
    wave = runner.loop("settling", "settling", band=band, vctrl=preset, vc1=preset, stop_s=stop,
                       reference=reference, enable_at=enable_at, fit=ring_fit, vmid=vmid)
    times, errors = phase_track(runner, wave, enable_at)
    np.savetxt(folder / "settling_phase_error.txt", np.column_stack([times, errors]), header="time_s phase_error_s")
    print(f"settling_start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"settling_end_error_ps = {errors[-1] * 1e12:.3f}")
    if errors.size < SETTLING_CYCLES - 2:
        raise spice.SpiceError(f"the settling run gave only {errors.size} reference cycles")
    print(f"lock_drift_ps = {measure.drift(errors, DRIFT_CYCLES) * 1e12:.4f}")
    settled_vctrl = float(wave["vctrl"][-1])
    settled_vc1 = float(wave["vc1"][-1])
    settled_error = float(np.mean(errors[-DRIFT_CYCLES:]))
    print(f"settled_vctrl_v = {settled_vctrl:.5f}")

    # transistor run, started in lock, then a reference phase step
    print(f"loop {args.corner}: transistor run, {LOCKED_CYCLES} cycles in lock and {STEP_CYCLES} after a "
          f"{STEP_DEG:.0f} degree step", flush=True)
    wave = anchor_run(runner, "anchor", "transistor", band, settled_vctrl, settled_vc1, vmid=vmid)
    anchor = wave
    after = wave["start"]
    step_s = STEP_DEG / 360 * PERIOD_S
    cycles = LOCKED_CYCLES + STEP_CYCLES
    if args.spur_reltol is not None:
        return locked_ripple(runner, wave, settled_error, settled_vctrl, settled_vc1, band, vmid, gain,
                             args.spur_reltol)
    first, reference = anchored_reference(runner, wave, after, -settled_error, cycles + 1,
                                          step_cycle=LOCKED_CYCLES + 1, step_s=step_s)
    enable_at = first - 0.3e-9
    stop = first + (cycles + 0.5) * PERIOD_S
    wave = runner.loop("transistor", "transistor", band=band, vctrl=settled_vctrl, vc1=settled_vc1, stop_s=stop,
                       reference=reference, enable_at=enable_at, vmid=vmid)
    errors = report_transistor_run(runner, wave, folder, enable_at, step_s, gain)

    # the model's step response from the transistor run's own state
    loop = model_bench.build_loop(blocks, fallback.REFERENCE_HZ)
    compare_step(runner, wave, anchor, loop, errors, enable_at, step_s)

    print(f"max_step_ps = {float(runner.settings['transistor'][0][0].rstrip('p')):.2f}")
    print(f"settling_max_step_ps = {float(runner.settings['settling'][0][0].rstrip('p')):.2f}")
    print(f"blocks_cpu_s = {sum(runner.cpu[name] for name in ('blocks', 'fit0', 'fit1', 'fit2')):.1f}")
    print(f"settling_cpu_s = {runner.cpu['settling'] + runner.cpu['settling_anchor']:.1f}")
    print(f"transistor_cpu_s = {runner.cpu['transistor'] + runner.cpu['anchor']:.1f}")
    print(f"bench_cpu_s = {children_cpu_s():.1f}")
    return 0


def locked_ripple(runner, anchor, settled_error, vctrl, vc1, band, vmid, gain, reltol):
    """Ripple and spur of the cycles in lock at a tighter tolerance."""
    after = anchor["start"]
    first, reference = anchored_reference(runner, anchor, after, -settled_error, LOCKED_CYCLES + 1)
    enable_at = first - 0.3e-9
    stop = first + (LOCKED_CYCLES + 0.5) * PERIOD_S
    wave = runner.loop("transistor", "transistor", band=band, vctrl=vctrl, vc1=vc1, stop_s=stop,
                       reference=reference, enable_at=enable_at, vmid=vmid)
    reference = edges(wave, "ref", runner.vdd / 2)
    reference = reference[reference > enable_at]
    if reference.size < LOCKED_CYCLES:
        raise spice.SpiceError(f"the transistor run gave only {reference.size} reference edges")
    ripple = measure.tone_amplitude(wave["time"], wave["vctrl"], fallback.REFERENCE_HZ, reference[0],
                                    LOCKED_CYCLES - 1)
    floor = fallback.resolution_floor(float(np.mean(wave["vctrl"])), reltol=reltol)
    print(f"reltol = {reltol:g}")
    print(f"vctrl_ripple_uv = {ripple * 1e6:.3f}")
    print(f"vctrl_resolution_uv = {floor * 1e6:.3f}")
    print(f"ripple_spur_dbc = {measure.spur_dbc(gain, ripple, fallback.REFERENCE_HZ):.2f}")
    print(f"ref_spur_dbc = {measure.spur_dbc(gain, max(ripple, floor), fallback.REFERENCE_HZ):.2f}")
    print(f"transistor_cpu_s = {runner.cpu['transistor'] + runner.cpu['anchor']:.1f}")
    print(f"bench_cpu_s = {children_cpu_s():.1f}")
    return 0


def whole_loop(runner, band, preset, vmid):
    """The whole transistor loop from the preset with the start error, for the whole count of cycles."""
    print(f"loop {runner.corner}: whole transistor loop, {WHOLE_CYCLES} cycles from the preset", flush=True)
    wave = anchor_run(runner, "whole_anchor", "transistor", band, preset, preset, vmid=vmid)
    after = wave["start"]
    error = START_ERROR_DEG / 360 * PERIOD_S
    first, reference = anchored_reference(runner, wave, after, error, WHOLE_CYCLES + 1)
    enable_at = first - 0.3e-9
    stop = first + (WHOLE_CYCLES + 0.5) * PERIOD_S
    wave = runner.loop("whole", "transistor", band=band, vctrl=preset, vc1=preset, stop_s=stop,
                       reference=reference, enable_at=enable_at, vmid=vmid)
    times, errors = phase_track(runner, wave, enable_at)
    np.savetxt(runner.folder / "whole_phase_error.txt", np.column_stack([times, errors]),
               header="time_s phase_error_s")
    if errors.size < WHOLE_CYCLES - 2:
        raise spice.SpiceError(f"the whole loop gave only {errors.size} reference cycles")
    print(f"whole_start_error_ps = {errors[0] * 1e12:.2f}")
    print(f"whole_end_error_ps = {errors[-1] * 1e12:.3f}")
    print(f"lock_drift_ps = {measure.drift(errors, DRIFT_CYCLES) * 1e12:.4f}")
    print(f"whole_end_vctrl_v = {float(wave['vctrl'][-1]):.5f}")
    reference = edges(wave, "ref", runner.vdd / 2)
    reference = reference[reference > enable_at]
    start = reference[-LOCKED_CYCLES]
    power = measure.mean_power(wave["time"], wave["supply"], runner.vdd, start,
                               start + (LOCKED_CYCLES - 1) * PERIOD_S)
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"max_step_ps = {float(runner.settings['transistor'][0][0].rstrip('p')):.2f}")
    print(f"whole_cpu_s = {runner.cpu['whole'] + runner.cpu['whole_anchor']:.1f}")
    print(f"bench_cpu_s = {children_cpu_s():.1f}")
    return 0


def report_transistor_run(runner, wave, folder, enable_at, step_s, gain):
    """Count, correction, spur and power of the transistor run."""
    times, errors = phase_track(runner, wave, enable_at)
    np.savetxt(folder / "transistor_phase_error.txt", np.column_stack([times, errors]),
               header="time_s phase_error_s")
    reference = edges(wave, "ref", runner.vdd / 2)
    reference = reference[reference > enable_at]
    if reference.size < LOCKED_CYCLES + STEP_CYCLES:
        raise spice.SpiceError(f"the transistor run gave only {reference.size} reference edges")

    # count CK0 edges over the ten cycles in lock
    # The window opens half an oscillator period before the first CK0 edge
    # after the first reference edge, so that no edge in lock sits on its
    # boundary, whatever the delay of the divider.
    ck0 = edges(wave, "ck0", runner.vdd / 2)
    later = ck0[ck0 >= reference[0]]
    if later.size == 0:
        raise spice.SpiceError("CK0 gave no edge after the first reference edge")
    start = later[0] - PERIOD_S / fallback.DIVIDE / 2
    count = fallback.count_edges(ck0, start, start + LOCKED_CYCLES * PERIOD_S)
    print(f"ck0_edges = {count}")
    print(f"count_error = {abs(count - fallback.DIVIDE * LOCKED_CYCLES)}")

    # divider clock edges in each divider period over the same cycles
    divider = edges(wave, "divi", runner.vdd / 2)
    divider = divider[(divider >= reference[0]) & (divider <= reference[LOCKED_CYCLES])]
    counts = fallback.division_counts(edges(wave, "divck", runner.vdd / 2), divider)
    print(f"division_periods = {counts.size}")
    print(f"division_error = {int(np.max(np.abs(counts - fallback.DIVIDE)))}")

    # correction of the reference step
    before = errors[:LOCKED_CYCLES + 1]
    after = errors[LOCKED_CYCLES + 1:]
    step_time = reference[LOCKED_CYCLES]
    vctrl_before = float(np.interp(step_time, wave["time"], wave["vctrl"]))
    vctrl_after = float(np.interp(step_time + 4 * PERIOD_S, wave["time"], wave["vctrl"]))
    print(f"step_lag_ps = {(after[0] - before.mean()) * 1e12:.2f}")
    print(f"step_end_error_ps = {(after[-1] - before.mean()) * 1e12:.2f}")
    print(f"correction_sign = {fallback.correction_sign(before, after, vctrl_before, vctrl_after)}")

    # ripple, spur and power over the ten cycles in lock
    start = reference[0]
    ripple = measure.tone_amplitude(wave["time"], wave["vctrl"], fallback.REFERENCE_HZ, start, LOCKED_CYCLES - 1)
    floor = fallback.resolution_floor(float(np.mean(wave["vctrl"])))
    spur = measure.spur_dbc(gain, max(ripple, floor), fallback.REFERENCE_HZ)
    print(f"vctrl_ripple_uv = {ripple * 1e6:.3f}")
    print(f"vctrl_resolution_uv = {floor * 1e6:.3f}")
    print(f"ref_spur_dbc = {spur:.2f}")
    power = measure.mean_power(wave["time"], wave["supply"], runner.vdd, start,
                               start + (LOCKED_CYCLES - 1) * PERIOD_S)
    print(f"power_mw = {power * 1e3:.4f}")
    return errors


def compare_step(runner, wave, anchor, loop, errors, enable_at, step_s):
    """Agreement of the model with the transistor run over the cycles after the step.

    The model takes the transistor run's state at the step: its phase error
    less the mean before the step (the first cycles after the handover left
    out), VCTRL and the C1 voltage. The ring's offset from the fitted gain
    comes from the anchor run, where the detectors are held off, so it is
    measured open-loop at the handover VCTRL and owes nothing to the model.
    Both trajectories are compared less the same pre-step mean, so a static
    offset of the transistor detector does not count.
    """
    reference = edges(wave, "ref", runner.vdd / 2)
    reference = reference[reference > enable_at]
    start_time, end_time = reference[HANDOVER_CYCLES], reference[LOCKED_CYCLES]
    step_time = reference[LOCKED_CYCLES + 1]
    vlock = fit.mean_over(wave["time"], wave["vctrl"], start_time, end_time)
    loop = dataclasses.replace(loop, vlock_v=vlock)
    ck0 = edges(wave, "ck0", runner.vdd / 2)
    ck0 = ck0[(ck0 >= start_time) & (ck0 < end_time)]
    mean_offset = measure.frequency(ck0) - fallback.DIVIDE * fallback.REFERENCE_HZ
    offset, anchor_hz, anchor_v = fallback.open_loop_offset_hz(
        anchor, runner.vdd, loop, anchor["start"])
    pre_step = float(np.mean(errors[HANDOVER_CYCLES:LOCKED_CYCLES + 1]))
    start = {
        "phase_error_s": float(errors[LOCKED_CYCLES]) - pre_step,
        "vctrl_v": float(np.interp(step_time, wave["time"], wave["vctrl"])),
        "vc1_v": float(np.interp(step_time, wave["time"], wave["vc1"])),
        "freq_offset_hz": offset,
    }
    transistor = errors[LOCKED_CYCLES + 1:] - pre_step
    modelled = model.phase_step_trajectory(loop, step_s, start, transistor.size)
    np.savetxt(runner.folder / "step_response.txt", np.column_stack([transistor, modelled]),
               header="transistor_s model_s, one row a reference cycle after the step")
    print(f"anchor_ghz = {anchor_hz / 1e9:.5f}")
    print(f"anchor_vctrl_v = {anchor_v:.5f}")
    print(f"ring_offset_mhz = {offset / 1e6:.3f}")
    print(f"mean_offset_mhz = {mean_offset / 1e6:.3f}")
    print(f"model_bandwidth_mhz = {model.bandwidth_hz(loop) / 1e6:.3f}")
    print(f"agreement_error_pct = {fallback.agreement_error_pct(transistor, modelled):.2f}")

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
