"""Loop model bench of Lipsq, fitted to the blocks at one corner."""

import argparse
import dataclasses
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import cosim, current, detector, fit, model, noise, spice  # noqa: E402

CELLS = ["refbuf", "pdvi", "fd", "lpf", "ringsrc", "ring", "clkbuf", "tspc_div2", "ms_div2", "bias"]
REFERENCES_HZ = (250e6, 312.5e6)
LOCK_REFERENCE_HZ = 250e6
JITTER_REFERENCE_HZ = 312.5e6
DIVIDE = 16
SUPPLY_STEP_V = 0.020
# white supply noise for the figure beside the estimate
SUPPLY_NOISE_V_RTHZ = noise.SUPPLY_NOISE_V_RTHZ
# Edges of the behavioural loop's clocks, sharp enough to hold the measured
# detector slope within ±td (an edge of about 3 ps at 250 MHz).
COSIM_SHARPNESS = 400.0
# Trap integration runs the behavioural loop in 56 to 64 % of Gear's CPU time,
# which pays for the sharper edges. Against Gear it moved the lock time by 0,
# +28 and +4 ns at tt, ss and ff, and the monitor figures not at all.
COSIM_METHOD = "trap"


def assemble_blocks(corner, ring, detection):
    """Blocks of the loop model: the ring and detector as measured, the filter as placed at the corner."""
    header = spice.header(corner)
    rscale = fit.header_parameter(header, "rscale")
    cscale = fit.header_parameter(header, "cscale")
    r, c1, c2 = fit.filter_values(spice.netlist(CELLS), rscale, cscale)
    at_replica = fit.detector_at_replica(detection, ring["unit_up_a"], ring["unit_dn_a"])
    return {"ring": ring, "detector": at_replica, "r_ohm": r, "c1_f": c1, "c2_f": c2,
            "rscale": rscale, "cscale": cscale}


def measure_blocks(corner, folder):
    """Ring, detector and filter of the corner, measured and fitted."""
    print(f"model {corner}: ring band search, gain and pushing", flush=True)
    others = [DIVIDE * fref for fref in REFERENCES_HZ if abs(DIVIDE * fref - fit.TARGET_HZ) >= 1.0]
    ring = fit.measure_ring(corner, folder / "ring", other_targets_hz=others)
    print(f"model {corner}: detector skew sweep and leakage", flush=True)
    before = children_cpu_s()
    figures = detector.measure(corner, folder / "detector")
    blocks = assemble_blocks(corner, ring, figures)
    blocks["detector"].update(leakage_na=figures["leakage_na"], cpu_s=children_cpu_s() - before)
    return blocks


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def band_at(blocks, fref_hz):
    """Band, its frequency at VMID and the VCTRL of lock for a reference."""
    ring = blocks["ring"]
    target = DIVIDE * fref_hz
    chosen = ring.get("chosen", {})
    if abs(target - fit.TARGET_HZ) < 1.0:
        band, f_band = ring["band"], ring["f_band_hz"]
    elif target in chosen:
        band = chosen[target]
        f_band = ring["bands_hz"][band]
    else:
        band = fit.nearest_band(ring["f_top_hz"], ring["band_step"], target)
        f_band = ring["bands_hz"].get(band, float(fit.band_law(ring["f_top_hz"], ring["band_step"], band)))
    vlock = fit.VMID + (target / f_band - 1) / ring["fine_per_v"]
    return band, f_band, vlock


def build_loop(blocks, fref_hz):
    """Loop at a reference, with the oscillator gain of the band that the reference needs."""
    ring, detection = blocks["ring"], blocks["detector"]
    _, f_band, vlock = band_at(blocks, fref_hz)
    return model.Loop(
        fref_hz=fref_hz,
        kvco_hz_per_v=ring["fine_per_v"] * f_band,
        ip_a=detection["ip_ua"] * 1e-6,
        td_s=detection["td_ps"] * 1e-12,
        kpd_a_per_rad=detection["kpd_a_per_rad"],
        r_ohm=blocks["r_ohm"],
        c1_f=blocks["c1_f"],
        c2_f=blocks["c2_f"],
        divide=DIVIDE,
        vlock_v=vlock,
    )


def model_parameters(blocks, fref_hz, start=None):
    """Parameters of the behavioural loop, from the fit of this corner and the measured start."""
    ring, detection = blocks["ring"], blocks["detector"]
    parameters = {
        "fref_hz": fref_hz,
        "f_top_hz": ring["f_top_hz"],
        "band_step": ring["band_step"],
        "fine_per_v": ring["fine_per_v"],
        "vmid_v": fit.VMID,
        "ip_a": detection["ip_ua"] * 1e-6,
        "td_s": detection["td_ps"] * 1e-12,
        "kpd_a_per_rad": detection["kpd_a_per_rad"],
        "sharpness": COSIM_SHARPNESS,
        "method": COSIM_METHOD,
        "r_ohm": blocks["r_ohm"],
        "c1_f": blocks["c1_f"],
        "c2_f": blocks["c2_f"],
    }
    if start is not None:
        parameters.update(vmid_v=start["vmid_v"], vctrl_start_v=start["vctrl_start_v"],
                          search_offset=start["search_offset"])
    return parameters


# largest steps of the Bias step run, the first that does not collapse taken
BIAS_STEPS_S = (10e-12, 8e-12, 5e-12)


def bias_step(corner, folder):
    """The Bias step runs of bias, ringsrc and the filter, at the largest step that does not collapse.

    The runs at 10 ps (tt, ss) and 8 ps (ff) gave the same currents and
    voltages at the end of the step to six digits as at 5 ps, in half to
    two thirds of the CPU time.
    """
    for step in BIAS_STEPS_S:
        try:
            return current.settle_run(corner, folder, max_step_s=step)
        except spice.SpiceError as error:
            if "collapsed" not in str(error) or step == BIAS_STEPS_S[-1]:
                raise
            print(f"model {corner}: {error} at {step * 1e12:.0f} ps", flush=True)


def start_figures(settle, gain):
    """VMID, VCTRL and the oscillator's offset at the end of the Bias step, from the bias step runs.

    The coarse filter opens at the end of the Bias step and then moves over
    tens of microseconds, so the coarse current's error at that moment holds
    through the search and the closure. It moves the oscillator by the ring's
    d ln f / d ln IRING.
    """
    needed = ("settled_vmid_v", "settled_iring_a", "end_vctrl_v", "end_iring_a")
    missing = [name for name in needed if name not in settle]
    if missing:
        raise ValueError(f"the Bias step runs lack {', '.join(missing)}")
    if not (settle["settled_iring_a"] > 0 and settle["end_iring_a"] > 0):
        raise ValueError("the ring current of the Bias step runs is not positive")
    if not 0.05 < gain < 5:
        raise ValueError(f"d ln f / d ln IRING of {gain} is not a ring's")
    ratio = settle["end_iring_a"] / settle["settled_iring_a"]
    return {
        "vmid_v": settle["settled_vmid_v"],
        "vctrl_start_v": settle["end_vctrl_v"],
        "preset_error_mv": 1e3 * (settle["end_vctrl_v"] - settle["settled_vmid_v"]),
        "bias_end_pct": 100 * (ratio - 1),
        "search_offset": ratio ** gain - 1,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "model" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)

    # measure and fit the blocks
    blocks = measure_blocks(args.corner, folder)
    ring, detection = blocks["ring"], blocks["detector"]
    if ring["kvco_hz_per_v"] <= 0:
        raise ValueError("frequency falls as VCTRL rises, so the loop would not close")
    for band, frequency in ring["bands_hz"].items():
        print(f"  band {band:2d} at VMID: {frequency / 1e9:.4f} GHz")

    # print the fitted parameters
    print(f"band = {ring['band']}")
    print(f"f_band_ghz = {ring['f_band_hz'] / 1e9:.4f}")
    print(f"f_top_ghz = {ring['f_top_hz'] / 1e9:.4f}")
    print(f"band_step = {ring['band_step']:.5f}")
    print(f"kvco_ghz_per_v = {ring['kvco_hz_per_v'] / 1e9:.4f}")
    print(f"fine_pct_per_v = {100 * ring['fine_per_v']:.2f}")
    print(f"pushing_ghz_per_v = {ring['pushing_hz_per_v'] / 1e9:.4f}")
    print(f"ip_ua = {detection['ip_ua']:.3f}")
    print(f"ip_up_ua = {detection['ip_up_ua']:.3f}")
    print(f"ip_dn_ua = {detection['ip_dn_ua']:.3f}")
    print(f"td_ps = {detection['td_ps']:.2f}")
    print(f"kpd_ua_per_rad = {detection['kpd_a_per_rad'] * 1e6:.4f}")
    print(f"replica_up_scale = {detection['replica_up_scale']:.4f}")
    print(f"replica_dn_scale = {detection['replica_dn_scale']:.4f}")
    print(f"ip_spread_pct = {detection['ip_spread_pct']:.2f}")
    print(f"leakage_na = {detection['leakage_na']:.3f}")
    print(f"r_kohm = {blocks['r_ohm'] / 1e3:.4f}")
    print(f"c1_pf = {blocks['c1_f'] * 1e12:.3f}")
    print(f"c2_pf = {blocks['c2_f'] * 1e12:.4f}")

    # run the model at both reference ends
    bandwidths, margins, steps = [], [], []
    for fref in REFERENCES_HZ:
        loop = build_loop(blocks, fref)
        band, _, vlock = band_at(blocks, fref)
        pushing = ring["pushing_hz_per_v"] * loop.kvco_hz_per_v / ring["kvco_hz_per_v"]
        bandwidths.append(model.bandwidth_hz(loop))
        margins.append(model.phase_margin_deg(loop))
        steps.append(model.supply_step_error_deg(loop, pushing, SUPPLY_STEP_V))
        name = f"{fref / 1e6:g}".replace(".", "p")
        print(f"  {fref / 1e6:g} MHz: band {band}, VCTRL at lock {vlock:.3f} V, "
              f"Kvco {loop.kvco_hz_per_v / 1e9:.3f} GHz/V, fc {model.crossover_hz(loop) / 1e6:.3f} MHz")
        print(f"vctrl_lock_{name}_v = {vlock:.4f}")
        print(f"bandwidth_{name}_mhz = {bandwidths[-1] / 1e6:.3f}")
        print(f"phase_margin_{name}_deg = {margins[-1]:.2f}")
        print(f"supply_step_error_{name}_deg = {steps[-1]:.2f}")
    print(f"bandwidth_min_mhz = {min(bandwidths) / 1e6:.3f}")
    print(f"bandwidth_max_mhz = {max(bandwidths) / 1e6:.3f}")
    print(f"phase_margin_min_deg = {min(margins):.2f}")
    print(f"supply_step_error_deg = {max(steps):.2f}")

    # estimate the jitter at 5.0 GHz from the measured sources
    loop = build_loop(blocks, JITTER_REFERENCE_HZ)
    band, _, vlock = band_at(blocks, JITTER_REFERENCE_HZ)
    print(f"model {args.corner}: noise sources and impulse sensitivity at band {band}, VCTRL {vlock:.3f} V",
          flush=True)
    measured = noise.measure_sources(args.corner, folder / "jitter", band, vlock,
                                     report=lambda line: print(line, flush=True))
    # close the loop with the ring current pole measured at the jitter point
    closed = dataclasses.replace(loop, pole_hz=measured.path["pole_hz"])
    result = noise.budget(measured, open_loop_gain=lambda freq: model.open_loop_gain(closed, freq),
                          filter_values={"resistance": blocks["r_ohm"], "c1": blocks["c1_f"], "c2": blocks["c2_f"]},
                          detector_td_s=detection["td_ps"] * 1e-12, pushing_hz_per_v=ring["pushing_hz_per_v"],
                          supply_noise_v_rthz=SUPPLY_NOISE_V_RTHZ)
    for line in noise.report_lines(result):
        print(line)

    # measure VMID, the preset and the coarse current at the end of the Bias step
    print(f"model {args.corner}: bias, ringsrc and filter through the Bias step, and settled", flush=True)
    before = children_cpu_s()
    start = start_figures(bias_step(args.corner, folder / "start"), result.figures["dlnf_dlni"])
    start_cpu = children_cpu_s() - before
    print(f"start_vmid_v = {start['vmid_v']:.4f}")
    print(f"start_vctrl_v = {start['vctrl_start_v']:.4f}")
    print(f"start_preset_error_mv = {start['preset_error_mv']:.3f}")
    print(f"start_bias_end_pct = {start['bias_end_pct']:.3f}")
    print(f"start_search_offset_pct = {100 * start['search_offset']:.3f}")

    # run the behavioural loop with the logic co-simulated
    # A detector that the gates can't represent, or a loop that never settles,
    # leaves the lock and monitor rows without a figure, so they fail, while the
    # rows measured above keep theirs.
    before = children_cpu_s()
    try:
        params = model_parameters(blocks, LOCK_REFERENCE_HZ, start)
        values = cosim.merged(params)
        gate_kpd, gate_td = cosim.gate_figures(values["fref_hz"], values["gate_td_s"], values["ip_a"], values["inner_a"],
                                               values["sharpness"])
        print(f"model {args.corner}: behavioural detector gates of {values['gate_td_s'] * 1e12:.2f} ps "
              f"and an inner pair of {values['inner_a'] * 1e6:.3f} uA", flush=True)
        print(f"cosim_kpd_ua_per_rad = {gate_kpd * 1e6:.4f}")
        print(f"cosim_td_ps = {gate_td * 1e12:.2f}")
        logic = cosim.loop_figures(params, folder / "cosim",
                                   report=lambda line: print(f"model {args.corner}: {line}", flush=True))
        print(f"lock_time_us = {logic['lock_time_us']:.3f}")
        print(f"monitor_alarm_windows = {logic['monitor_alarm_windows']:.2f}")
        print(f"monitor_false_alarms = {logic['monitor_false_alarms']}")
    except cosim.CosimError as error:
        print(f"model {args.corner}: lock and monitor figures not measured: {error}", flush=True)
    logic_cpu = children_cpu_s() - before

    # account the CPU time of the bench
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"ring_cpu_s = {ring['cpu_s']:.1f}")
    print(f"detector_cpu_s = {detection['cpu_s']:.1f}")
    print(f"jitter_cpu_s = {result.cpu_s:.1f}")
    print(f"start_cpu_s = {start_cpu:.1f}")
    print(f"logic_cpu_s = {logic_cpu:.1f}")
    print(f"bench_cpu_s = {own.ru_utime + own.ru_stime + children_cpu_s():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
