"""Closed-loop bench of Lipsq on transistors."""

import argparse
import concurrent.futures
import os
import re
import sys
import threading
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lipsq import measure, spice  # noqa: E402

CELLS = ["refbuf", "pdvi", "fd", "lpf", "ringsrc", "ring", "clkbuf", "tspc_div2", "ms_div2", "bias"]
LEVELS = ["divider", "lipsq_pll"]
REFERENCE_HZ = 312.5e6
DIVIDE = 16
TARGET_HZ = DIVIDE * REFERENCE_HZ
VMID = 0.325
START_ERROR_DEG = 10.0
PRESET_NS = 14.0
SEARCH_NS = 8.0
LOOP_NS = 400.0
# Largest time step, and the finer one that a run falls back to. With fast or
# cold devices the whole deck stops with a collapsing step at 2 ps.
MAX_STEPS = ["2p", "1p"]
KVCO_STEP_V = 0.025
SETTLED_CYCLES = 32
DRIFT_CYCLES = 10
ANCHOR_S = 10e-9

BEHAVIOURAL = """
* behavioural oscillator, dividers and filter around the transistor detectors
.model osc_model lipsq_osc f0=5.0e9 kvco=3.2e9 vmid=0.325 vhigh={vdd}
.model filter_model lipsq_filter r={4.6k*rscale} c1={36p*cscale} c2={1.2p*cscale}
.subckt lipsq_pll VDD VSS REFCLK B0 B1 B2 B3 PRESET PD_EN FD_EN BIAS_EN SETTLE CK0 CK90 CK180 CK270 DIV8 OOR
Xrefbuf VDD VSS REFCLK ref refbuf
Xpdvi VDD VSS ref divi divq PD_EN ipb inb vctrl pdvi
Xfd VDD VSS ref divi divq FD_EN ipb inb vctrl OOR fd
FILTER
Nosc vctrl VSS divi divq DIV8 osc_model
Ipb ipb VSS 20u
Npb ipb ipb VDD VDD pmos_lvt l=40n nfin=4
Inb VDD inb 20u
Nnb inb inb VSS VSS nmos_lvt l=40n nfin=4
Rck0 CK0 VSS 1meg
Rck90 CK90 VSS 1meg
Rck180 CK180 VSS 1meg
Rck270 CK270 VSS 1meg
.ends lipsq_pll
"""

BENCH = """
* supplies, the logic's apart
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* reference through 50 ohm and 20 fF of input routing
* Without the routing load the 50 ohm node has a femtosecond time constant,
* and the time step collapses on it at -40 C.
Vref refsrc 0 pulse(0 {vdd} REF_DELAY 30p 30p REF_HIGH REF_PERIOD)
Rref refsrc refclk 50
Cref refclk 0 20f

* logic output stage
.subckt driver VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=2
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=2
.ends driver

* codes and enables, each from a driver
Vb0 nb0 0 NB0
Vb1 nb1 0 NB1
Vb2 nb2 0 NB2
Vb3 nb3 0 NB3
Vpreset npreset 0 {vdd}
Vbias nbias 0 0
Venable nenable 0 ENABLE_SOURCE
Xdb0 vlogic 0 nb0 b0 driver
Xdb1 vlogic 0 nb1 b1 driver
Xdb2 vlogic 0 nb2 b2 driver
Xdb3 vlogic 0 nb3 b3 driver
Xdpreset vlogic 0 npreset preset driver
Xdbias vlogic 0 nbias bias_en driver
Vsettle nsettle 0 {vdd}
Xdsettle vlogic 0 nsettle settle driver
Xdpd vlogic 0 nenable pd_en driver
Xdfd vlogic 0 nenable fd_en driver

* the PLL and its loads
Xpll vdd 0 refclk b0 b1 b2 b3 preset pd_en fd_en bias_en settle ck0 ck90 ck180 ck270 div8 oor lipsq_pll
Cck0 ck0 0 10f
Cck90 ck90 0 10f
Cck180 ck180 0 10f
Cck270 ck270 0 10f
Xsync8 vlogic 0 div8 div8_sampled driver
Xsyncoor vlogic 0 oor oor_sampled driver

* control voltage on both capacitors, and a kick to start the ring
INITIAL

.option method=METHOD OPTIONS
.tran 1p STOP 0 MAX_STEP
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(xpll.ref) v(xpll.divi) v(xpll.vctrl) v(ck0) i(vdd)
.endc
.end
"""


def initial_state(vstart, vdd, behavioural, vmid=VMID):
    """Operating-point constraints: both filter capacitors, the bias filter, a ring kick and the divider state.

    The divider's latches and the AC-coupled tap buffers sit at mid-rail in a
    free operating point, where Newton does not converge, so the divider's
    clock and outputs are held at logic levels until the transient starts.
    """
    nodes = {"xpll.vctrl": vstart}
    if not behavioural:
        nodes.update({
            "xpll.xlpf.nz": vstart, "xpll.vmid": vmid, "xpll.p0": 0.0, "xpll.p4": 0.4,
            "xpll.divck": 0.0, "xpll.divi": 0.0, "xpll.divib": vdd,
            "xpll.divq": 0.0, "xpll.divqb": vdd, "div8": 0.0,
        })
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in nodes.items())


BIAS_DECK = """Lipsq bias operating point
HEADER
NETLIST
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Xbias vdd 0 en 0 vmid icoarse bias
Rload vdd icoarse 20k
.op
.control
run
print v(vmid)
.endc
.end
"""


def settled_vmid(corner, folder, temperature=None):
    """Window centre from an operating point of the bias block alone."""
    text = BIAS_DECK.replace("HEADER", spice.header(corner, temperature=temperature))
    text = text.replace("NETLIST", spice.netlist(CELLS))
    log = spice.run(text, folder, "bias")
    found = re.search(r"^v\(vmid\)\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise spice.SpiceError("the bias operating point printed no VMID")
    vmid = float(found.group(1))
    if not 0.2 < vmid < 0.45:
        raise spice.SpiceError(f"VMID of {vmid:.3f} V lies outside the control window")
    return vmid


def deck(corner, band, vstart, stop_ns, ref_delay=None, enable_at=None, stage="transistor", temperature=None,
         vmid=VMID, max_step="2p"):
    """Whole transistor deck with the bench around it, or a behavioural stage of the loop."""
    behavioural = stage != "transistor"
    vdd = spice.corners_vdd(corner)
    bits = [(band >> index) & 1 for index in range(4)]
    if enable_at is None:
        enable = f"{vdd}"
    else:
        enable = f"pwl(0 {vdd} {enable_at:.4e} {vdd} {enable_at + 20e-12:.4e} 0)"
    if ref_delay is None:
        ref_delay = 1e-9
    period = 1 / REFERENCE_HZ
    body = BENCH
    replace = {
        "REF_DELAY": f"{ref_delay:.6e}",
        "REF_HIGH": f"{period / 2 - 30e-12:.6e}",
        "REF_PERIOD": f"{period:.6e}",
        "ENABLE_SOURCE": enable,
        "INITIAL": initial_state(vstart, vdd, behavioural, vmid),
        "OPTIONS": "" if behavioural else "rshunt=1e9",
        "STOP": f"{stop_ns}n",
        "MAX_STEP": max_step,
        "METHOD": "gear" if behavioural else "trap",
    }
    for index, bit in enumerate(bits):
        replace[f"NB{index}"] = "0" if bit else "{vdd}"
    for key, value in replace.items():
        body = body.replace(key, value)
    if behavioural:
        if stage == "filter":
            filter_lines, cells = "Xlpf vctrl vmid PRESET VSS lpf\nVmid vmid VSS 0.325", ["refbuf", "pdvi", "fd", "lpf"]
        else:
            filter_lines, cells = "Nfilter vctrl VSS filter_model", ["refbuf", "pdvi", "fd"]
        return "\n".join([
            f"Lipsq loop, behavioural stage {stage}",
            spice.header(corner, temperature=temperature),
            spice.netlist(cells),
            BEHAVIOURAL.replace("FILTER", filter_lines),
            body,
        ])
    return "\n".join([
        "Lipsq closed loop",
        spice.header(corner, temperature=temperature),
        spice.netlist(CELLS),
        spice.levels(LEVELS),
        body,
    ])


def read_wave(folder):
    path = Path(folder) / "wave.txt"
    if not path.is_file():
        raise spice.SpiceError(f"no waveform written in {folder}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 6 or data.shape[0] < 100:
        raise spice.SpiceError(f"waveform in {folder} is garbled")
    time, ref, divi, vctrl, ck0, supply = data.T
    return {"time": time, "ref": ref, "divi": divi, "vctrl": vctrl, "ck0": ck0, "supply": -supply}


class Runner:
    def __init__(self, corner, folder, stage="transistor", temperature=None):
        self.corner = corner
        self.temperature = temperature
        self.folder = Path(folder)
        self.vdd = spice.corners_vdd(corner)
        self.stage = stage
        self.behavioural = stage != "transistor"
        self.cpu = {}
        self.steps = list(MAX_STEPS)
        self.lock = threading.Lock()
        self.vmid = VMID if self.behavioural else settled_vmid(corner, self.folder / "bias", temperature)

    def simulate(self, name, band, vstart, stop_ns, ref_delay=None, enable_at=None):
        """Run one deck; on a collapsing time step, rerun it and every later deck at a finer step."""
        folder = self.folder / name
        osdi = [spice.VERILOG_A / "lipsq_osc.osdi", spice.VERILOG_A / "lipsq_filter.osdi"]
        while True:
            step = self.steps[0]
            text = deck(self.corner, band, vstart, stop_ns, ref_delay, enable_at, self.stage, self.temperature,
                        self.vmid, step)
            try:
                _, cpu = spice.run_timed(text, folder, "deck", osdi if self.behavioural else ())
                break
            except spice.SpiceError as error:
                if "timestep too small" not in str(error).lower():
                    raise
                with self.lock:
                    if self.steps[0] == step:
                        if len(self.steps) == 1:
                            raise
                        self.steps.pop(0)
                print(f"  {name}: time step collapsed at {step}s, rerun at {self.steps[0]}s", flush=True)
        self.cpu[name] = self.cpu.get(name, 0.0) + cpu
        return read_wave(folder)

    def ring_frequency(self, name, band, vstart, stop_ns):
        """Oscillator frequency over the second half of a run with the detectors off."""
        wave = self.simulate(name, band, vstart, stop_ns)
        if self.behavioural:
            edges = measure.crossings(wave["time"], wave["divi"], self.vdd / 2)
            scale = DIVIDE
        else:
            edges = measure.crossings(wave["time"], wave["ck0"], self.vdd / 2)
            scale = 1
        edges = edges[edges > wave["time"][-1] / 2]
        return scale * measure.frequency(edges), wave


def choose_band(frequency_of, target, bands=16):
    """Binary search for the band nearest target, band 0 the fastest."""
    seen = {}

    def at(band):
        if band not in seen:
            seen[band] = frequency_of(band)
        return seen[band]

    low, high = 0, bands - 1
    while low < high:
        middle = (low + high) // 2
        if at(middle) > target:
            low = middle + 1
        else:
            high = middle
    best = low
    if low > 0 and abs(at(low - 1) - target) < abs(at(low) - target):
        best = low - 1
    return best, seen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--band", type=int, help="skip the band search and use this band")
    parser.add_argument("--stage", choices=["behavioural", "filter", "transistor"], default="transistor",
                        help="behavioural: Verilog-A oscillator, dividers and filter around the transistor "
                             "detectors; filter: the same with the transistor filter; transistor: every block")
    parser.add_argument("--stop-ns", type=float, default=LOOP_NS)
    parser.add_argument("--start-error-deg", type=float, default=START_ERROR_DEG,
                        help="divider lag at the first reference edge")
    parser.add_argument("--preset-offset-mv", type=float, default=0.0,
                        help="start the loop this far from the corrected preset")
    args = parser.parse_args(argv)
    folder = Path(args.folder or spice.ROOT / "build" / "loop" / args.corner)
    folder.mkdir(parents=True, exist_ok=True)
    runner = Runner(args.corner, folder, args.stage)
    if runner.behavioural and args.band is None:
        args.band = 0
    period = 1 / REFERENCE_HZ

    # find the band at the window centre
    print(f"loop {args.corner}: band search at VCTRL {VMID} V", flush=True)
    if args.band is None:
        band, seen = choose_band(
            lambda b: runner.ring_frequency(f"band{b:02d}", b, VMID, SEARCH_NS)[0], TARGET_HZ)
        for b in sorted(seen):
            print(f"  band {b:2d}: {seen[b] / 1e9:.4f} GHz", flush=True)
    else:
        band = args.band
    print(f"band = {band}")

    # measure the gain and correct the preset once
    low_v, high_v = VMID - KVCO_STEP_V, VMID + KVCO_STEP_V
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        low = pool.submit(runner.ring_frequency, "kvco_low", band, low_v, PRESET_NS)
        high = pool.submit(runner.ring_frequency, "kvco_high", band, high_v, PRESET_NS)
        f_low, f_high = low.result()[0], high.result()[0]
    kvco = (f_high - f_low) / (high_v - low_v)
    print(f"kvco_ghz_per_v = {kvco / 1e9:.4f}")
    print(f"df_dvctrl_sign = {int(np.sign(kvco))}")
    if kvco <= 0:
        raise spice.SpiceError("frequency falls as VCTRL rises; the loop would not close")
    f_mid = (f_low + f_high) / 2
    preset = VMID + (TARGET_HZ - f_mid) / kvco
    if not 0.20 <= preset <= 0.45:
        raise spice.SpiceError(f"preset {preset:.3f} V lies outside the control window")
    preset += args.preset_offset_mv * 1e-3
    f_preset, wave = runner.ring_frequency("preset", band, preset, PRESET_NS)
    print(f"preset_v = {preset:.5f}")
    print(f"f_preset_ghz = {f_preset / 1e9:.5f}")

    # place the reference 10 degrees ahead of a settled divider edge
    div_edges = measure.crossings(wave["time"], wave["divi"], runner.vdd / 2)
    ref_edges = measure.crossings(wave["time"], wave["ref"], runner.vdd / 2)
    if ref_edges.size == 0:
        raise spice.SpiceError("reference buffer gave no edge")
    ref_offset = ref_edges[0] - 1e-9
    anchor = div_edges[div_edges > ANCHOR_S]
    if anchor.size == 0:
        raise spice.SpiceError(f"divider gave no edge after {ANCHOR_S * 1e9:.0f} ns")
    advance = args.start_error_deg / 360 * period
    ref_delay = anchor[0] - advance - ref_offset
    enable_at = ref_delay - 0.3e-9

    # close the loop
    print(f"loop {args.corner}: closed loop for {args.stop_ns} ns", flush=True)
    wave = runner.simulate("loop", band, preset, args.stop_ns, ref_delay, enable_at)
    ref_edges = measure.crossings(wave["time"], wave["ref"], runner.vdd / 2)
    div_edges = measure.crossings(wave["time"], wave["divi"], runner.vdd / 2)
    ref_edges = ref_edges[ref_edges > enable_at]
    times, errors = measure.phase_errors(ref_edges, div_edges)
    np.savetxt(folder / "phase_error.txt", np.column_stack([times, errors]),
               header="time_s phase_error_s")
    print(f"phase_error_start_ps = {errors[0] * 1e12:.2f}")
    print(f"phase_error_end_ps = {errors[-1] * 1e12:.3f}")
    start_vctrl = np.interp(times[0], wave["time"], wave["vctrl"])
    early_vctrl = np.interp(times[min(5, times.size - 1)], wave["time"], wave["vctrl"])
    print(f"vctrl_rise_mv = {(early_vctrl - start_vctrl) * 1e3:.3f}")
    if errors.size < SETTLED_CYCLES:
        raise spice.SpiceError(f"only {errors.size} reference cycles were simulated")
    print(f"lock_drift_ps = {measure.drift(errors, DRIFT_CYCLES) * 1e12:.4f}")

    # ripple, spur and power over the settled cycles
    settle_start = ref_edges[-1] - SETTLED_CYCLES * period
    ripple = measure.tone_amplitude(wave["time"], wave["vctrl"], REFERENCE_HZ, settle_start, SETTLED_CYCLES - 1)
    print(f"vctrl_ripple_uv = {ripple * 1e6:.3f}")
    print(f"ref_spur_dbc = {measure.spur_dbc(kvco, ripple, REFERENCE_HZ):.2f}")
    power = measure.mean_power(wave["time"], wave["supply"], runner.vdd,
                               settle_start, settle_start + (SETTLED_CYCLES - 1) * period)
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"max_step_ps = {float(runner.steps[0].rstrip('p')):.2f}")
    print(f"loop_cpu_s = {runner.cpu['loop']:.1f}")
    print(f"loop_cpu_s_per_ns = {runner.cpu['loop'] / args.stop_ns:.3f}")
    print(f"bench_cpu_s = {sum(runner.cpu.values()):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
