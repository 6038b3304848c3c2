"""Current path bench: drift, pushing, fine range, noise, settling, leakage and power."""

import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import current, spice  # noqa: E402

TEMPERATURES = (-40, 125)
SUPPLIES = (0.665, 0.735)
WINDOW = (0.20, 0.45)
CENTRE_HZ = 5.0e9
OFFSET_HZ = 1e6


def ring_runs(corner, folder, band):
    """Ring frequencies at the corner, over temperature, over supply and at the window ends."""
    base = spice.corners()[corner]
    jobs = {
        "nominal": (current.VMID, None, None),
        "cold": (current.VMID, TEMPERATURES[0], None),
        "hot": (current.VMID, TEMPERATURES[1], None),
        "low_supply": (current.VMID, None, SUPPLIES[0]),
        "high_supply": (current.VMID, None, SUPPLIES[1]),
        "window_low": (WINDOW[0], None, None),
        "window_high": (WINDOW[1], None, None),
    }
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {}
        for name, (vctrl, temperature, vdd) in jobs.items():
            print(f"  ring {name}: band {band}, VCTRL {vctrl} V, {temperature if temperature is not None else base['temp']} C, "
                  f"{vdd if vdd is not None else base['vdd']} V", flush=True)
            futures[name] = pool.submit(current.ring_run, corner, folder / name, band, vctrl, temperature, vdd)
        for name, future in futures.items():
            results[name] = future.result()
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--band", type=int, default=5)
    parser.add_argument("--skip-ring", action="store_true", help="run the block decks only")
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "current_path" / args.corner)
    corner = args.corner

    # settle from BIAS_EN rising through the Bias step
    print(f"current path {corner}: Bias step", flush=True)
    settle = current.settle_run(corner, folder / "settle")
    print(f"  Bias step run with {settle['attempt']}")
    print(f"bias_settle_pct = {current.settle_error_pct(settle['end_iring_a'], settle['settled_iring_a']):.3f}")
    print(f"bias_settle_after_pct = {current.settle_error_pct(settle['late_iring_a'], settle['settled_iring_a']):.3f}")
    print(f"preset_error_mv = {1e3 * abs(settle['end_vctrl_v'] - settle['settled_vmid_v']):.3f}")
    print(f"vmid_step_error_mv = {1e3 * abs(settle['end_vmid_v'] - settle['settled_vmid_v']):.3f}")

    # leakage into VCTRL when hot, preset open
    print(f"current path {corner}: leakage at 125 C", flush=True)
    leak = current.leakage_run(corner, folder / "leakage")
    switch = current.worst_abs([leak["low_switch_a"], leak["high_switch_a"]])
    inputs = current.worst_abs([leak["low_input_a"], leak["high_input_a"]])
    print(f"preset_leakage_na = {1e9 * switch:.3f}")
    print(f"ringsrc_input_leakage_na = {1e9 * inputs:.3f}")

    # noise and power at the window centre
    print(f"current path {corner}: noise of IRING", flush=True)
    noise = current.noise_run(corner, folder / "noise")
    iring = noise["iring_a"]
    print(f"iring_ma = {1e3 * iring:.4f}")
    print(f"ip_ua = {1e6 * noise['ipb_a']:.3f}")
    print(f"ringsrc_power_mw = {1e3 * noise['src_w']:.4f}")
    print(f"bias_power_mw = {1e3 * noise['bias_w']:.4f}")
    print(f"iring_noise_1meg_pa = {1e12 * noise['onoise_1meg']:.2f}")
    print(f"iring_noise_relative_1meg = {noise['onoise_1meg'] / iring:.3e}")
    for group in ("vmid", "bias", "ringsrc"):
        print(f"iring_noise_{group}_pa = {1e12 * noise['group_' + group]:.2f}")

    # supply step of 20 mV with VCTRL held
    print(f"current path {corner}: 20 mV supply step", flush=True)
    step = current.supply_step_run(corner, folder / "supply_step")
    step_pct = current.peak_step_pct(step["before_iring_a"], step["max_iring_a"], step["min_iring_a"])
    print(f"supply_step_iring_pct = {step_pct:.3f}")
    if args.skip_ring:
        return 0

    # ring at a fixed band and VCTRL
    print(f"current path {corner}: ring runs", flush=True)
    ring = ring_runs(corner, folder, args.band)
    for name, values in ring.items():
        print(f"  {name}: {values['f_ghz']:.4f} GHz, {values['iring_ma']:.4f} mA")
    nominal = ring["nominal"]["f_ghz"]
    print(f"f_nominal_ghz = {nominal:.4f}")
    print(f"temperature_drift_pct = {current.drift_pct([ring[n]['f_ghz'] for n in ('cold', 'nominal', 'hot')]):.3f}")
    print(f"supply_drift_pct = {current.drift_pct([ring[n]['f_ghz'] for n in ('low_supply', 'nominal', 'high_supply')]):.3f}")
    pushing = (ring["high_supply"]["f_ghz"] - ring["low_supply"]["f_ghz"]) / (SUPPLIES[1] - SUPPLIES[0])
    print(f"pushing_ghz_per_v = {pushing:.3f}")
    print(f"f_window_low_ghz = {ring['window_low']['f_ghz']:.4f}")
    print(f"f_window_high_ghz = {ring['window_high']['f_ghz']:.4f}")
    print(f"fine_range_pct = {100 * (ring['window_high']['f_ghz'] / ring['window_low']['f_ghz'] - 1) / 2:.2f}")
    gain = current.current_gain(ring["window_low"]["f_ghz"], ring["window_high"]["f_ghz"],
                                ring["window_low"]["iring_ma"], ring["window_high"]["iring_ma"])
    print(f"current_gain = {gain:.3f}")
    print(f"ringsrc_noise_dbc = {current.phase_noise_dbc(CENTRE_HZ, gain, noise['onoise_1meg'], iring, OFFSET_HZ):.2f}")
    print(f"vmid_noise_dbc = {current.phase_noise_dbc(CENTRE_HZ, gain, noise['group_vmid'], iring, OFFSET_HZ):.2f}")
    print(f"supply_step_f_pct = {gain * step_pct:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"current path bench failed: {error}", file=sys.stderr)
        sys.exit(1)
