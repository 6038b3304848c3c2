"""Decks and measurements of the two-run closed loop."""

import re
from pathlib import Path

import numpy as np

from lipsq import fit, measure, spice

CELLS = ["refbuf", "pdvi", "fd", "lpf", "ringsrc", "ring", "clkbuf", "tspc_div2", "ms_div2", "bias"]
RING_CELLS = ["ringsrc", "ring", "clkbuf", "bias"]
LEVELS = ["divider", "lipsq_pll"]
REFERENCE_HZ = 312.5e6
DIVIDE = 16
VMID = 0.325
EDGE_S = 30e-12
WINDOW = (0.20, 0.45)

# Ring alone, started from a running state. The taps start as a snapshot of a
# running ring (P0, P1 and P7 high, P3 to P5 low, P2 and P6 at mid-swing),
# so a few cycles settle the amplitude.
RING_DECK = """Lipsq ring point
HEADER
NETLIST
Vsupply vdd 0 {vdd}
Vb0 b0 0 BIT0
Vb1 b1 0 BIT1
Vb2 b2 0 BIT2
Vb3 b3 0 BIT3
Vctl vctl_src 0 VCTRL
Rctl vctl_src vctrl 100
Xbias vdd 0 vdd 0 vmid icoarse bias
Xsource vdd 0 vctrl vmid icoarse vdd vring_source ipb inb ringsrc
Viring vring_source vring 0
Xring vring 0 b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 ring
Xbuf0 vdd 0 p0 o0 clkbuf
Xbuf1 vdd 0 p1 o1 clkbuf
Xbuf2 vdd 0 p2 o2 clkbuf
Xbuf3 vdd 0 p3 o3 clkbuf
Xbuf4 vdd 0 p4 o4 clkbuf
Xbuf5 vdd 0 p5 o5 clkbuf
Xbuf6 vdd 0 p6 o6 clkbuf
Xbuf7 vdd 0 p7 o7 clkbuf
Cl0 o0 0 10f
Cl1 o1 0 10f
Cl2 o2 0 10f
Cl3 o3 0 10f
Cl4 o4 0 10f
Cl5 o5 0 10f
Cl6 o6 0 10f
Cl7 o7 0 10f
Npu pdrain ipb vdd vdd pmos_lvt l=40n nfin=4
Vpu pdrain 0 0.325
Nnu ndrain inb 0 0 nmos_lvt l=40n nfin=4
Vnu ndrain 0 0.325
.ic v(p0)=0 v(p4)=0.4
.option method=trap rshunt=1e12
.tran 1p STOP 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.txt v(p0) i(viring) v(vring)
.endc
.end
"""
RING_START_CYCLES = 6
RING_MEASURE_CYCLES = 10
RING_SLOWEST_HZ = 3.0e9


def ring_deck(corner, band, vctrl):
    """Bias, ringsrc and the ring with its eight buffer loads at one band and VCTRL."""
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} is not a 4-bit code")
    vdd = spice.corners_vdd(corner)
    stop = (RING_START_CYCLES + RING_MEASURE_CYCLES + 2) / RING_SLOWEST_HZ
    text = RING_DECK.replace("HEADER", spice.header(corner)).replace("NETLIST", spice.netlist(RING_CELLS))
    text = text.replace("VCTRL", f"{vctrl:.6f}").replace("STOP", f"{stop:.4e}")
    for bit in range(4):
        text = text.replace(f"BIT{bit}", f"{vdd}" if (band >> bit) & 1 else "0")
    return text


def ring_point(corner, folder, band, vctrl):
    """Frequency, supply current and supply voltage of the ring over whole cycles."""
    folder = Path(folder)
    _, cpu = spice.run_timed(ring_deck(corner, band, vctrl), folder, "ring")
    path = folder / "ring.txt"
    if not path.is_file():
        raise spice.SpiceError(f"no ring waveform written in {folder}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 4:
        raise spice.SpiceError(f"ring waveform in {folder} is garbled")
    time, tap, iring, vring = data.T
    high = float(np.max(tap[time > time[-1] / 2]))
    edges = measure.crossings(time, tap, high / 2)
    if edges.size < RING_START_CYCLES + RING_MEASURE_CYCLES:
        raise spice.SpiceError(f"ring at band {band}, VCTRL {vctrl:.3f} V gave only {edges.size} edges")
    edges = edges[-RING_MEASURE_CYCLES - 1:]
    start, stop = edges[0], edges[-1]
    return {
        "f_hz": measure.frequency(edges),
        "iring_a": fit.mean_over(time, iring, start, stop),
        "vring_v": fit.mean_over(time, vring, start, stop),
        "cpu_s": cpu,
    }


def fit_ring(points):
    """Parameters of the fitted ring from three or more points at one band.

    Current and frequency are each a power law of VRING, fitted in logarithms,
    so the load stays monotonic far from the points.
    """
    if len(points) < 3:
        raise ValueError("the ring fit needs three or more points")
    vring = np.array([point["vring_v"] for point in points], dtype=float)
    iring = np.array([point["iring_a"] for point in points], dtype=float)
    freq = np.array([point["f_hz"] for point in points], dtype=float)
    if not (np.all(np.isfinite(vring)) and np.all(np.isfinite(iring)) and np.all(np.isfinite(freq))):
        raise ValueError("a ring point holds a non-finite value")
    if np.any(vring <= 0) or np.any(iring <= 0) or np.any(freq <= 0):
        raise ValueError("a ring point has no supply, no current or no frequency")
    if np.any(np.diff(np.sort(vring)) < 1e-4):
        raise ValueError("ring points lie too close in VRING to fit")
    v0 = float(np.median(vring))
    ni, log_i0 = np.polyfit(np.log(vring / v0), np.log(iring), 1)
    nf, log_f0 = np.polyfit(np.log(vring / v0), np.log(freq), 1)
    if ni <= 0 or nf <= 0:
        raise ValueError("the ring's current or frequency falls as its supply rises")
    return {"v0": v0, "i0": float(np.exp(log_i0)), "ni": float(ni), "f0": float(np.exp(log_f0)), "nf": float(nf)}


def fitted_frequency(fit, vring):
    return fit["f0"] * (np.asarray(vring, dtype=float) / fit["v0"]) ** fit["nf"]


def solve_preset(points, target):
    """VCTRL for the target frequency, from points in VCTRL order, with the local gain."""
    vctrl = np.array([point["vctrl_v"] for point in points], dtype=float)
    freq = np.array([point["f_hz"] for point in points], dtype=float)
    if np.any(np.diff(vctrl) <= 0):
        raise ValueError("points must rise in VCTRL")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency falls as VCTRL rises; the loop would not close")
    coefficients = np.polyfit(vctrl, freq, 2)
    roots = np.roots(coefficients - np.array([0.0, 0.0, target]))
    real = [root.real for root in roots if abs(root.imag) < 1e-12 and vctrl[0] - 0.1 <= root.real <= vctrl[-1] + 0.1]
    if not real:
        raise ValueError(f"{target / 1e9:.3f} GHz lies outside the points' reach")
    preset = min(real, key=lambda root: abs(root - vctrl.mean()))
    gain = float(np.polyval(np.polyder(coefficients), preset))
    return float(preset), gain


# Closed loop around the PLL, with every control from a driver as the logic would give it
BENCH = """
* supplies, the logic's apart
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* reference from an on-chip buffer through its routing
* The node's time constant stays above the largest time step. A 50 ohm source on 20 fF
* (1 ps) made Newton fail at every reference edge at steps of 4 ps and more.
Vref refsrc 0 pwl(REFERENCE)
Rref refsrc refclk 500
Cref refclk 0 40f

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
Vsettle nsettle 0 {vdd}
Venable nenable 0 ENABLE
Xdb0 vlogic 0 nb0 b0 driver
Xdb1 vlogic 0 nb1 b1 driver
Xdb2 vlogic 0 nb2 b2 driver
Xdb3 vlogic 0 nb3 b3 driver
Xdpreset vlogic 0 npreset preset driver
Xdbias vlogic 0 nbias bias_en driver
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

* filter state and divider state
INITIAL

.option method=METHOD OPTIONS
.tran 1p STOP 0 MAX_STEP
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(xpll.ref) v(xpll.divi) v(xpll.vctrl) v(ck0) i(vdd) v(xpll.xlpf.nz)
.endc
.end
"""
WAVE_COLUMNS = ["ref", "divi", "vctrl", "ck0", "supply", "vc1"]
# the transistor deck also keeps the divider's clock
TRANSISTOR_COLUMNS = WAVE_COLUMNS + ["divck"]


def reference_pwl(first_edge, cycles, vdd, period=1 / REFERENCE_HZ, step_cycle=None, step_s=0.0):
    """Reference clock as PWL points; from step_cycle on every edge comes step_s earlier."""
    if first_edge <= EDGE_S or cycles < 1:
        raise ValueError("the reference needs a positive first edge and one cycle or more")
    points = [(0.0, 0.0)]
    for cycle in range(cycles):
        start = first_edge + cycle * period
        if step_cycle is not None and cycle >= step_cycle:
            start -= step_s
        fall = start + period / 2
        points += [(start, 0.0), (start + EDGE_S, vdd), (fall, vdd), (fall + EDGE_S, 0.0)]
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("the reference step is too large for its period")
    return " ".join(f"{time:.6e} {value:.4f}" for time, value in points)


# The settling deck runs at a large step between edges, and at EDGE_STEP through
# every edge and the detector windows that follow it. A step of 4 ps or more
# into an edge makes Newton fail beyond recovery (see Design failures), so the
# fitted ring bounds the step around its own divided edges, and a guard on
# REFCLK, the buffered reference and PD_EN does so around theirs. Without the
# guard on REFCLK the step collapsed on the reference buffer's input. At ff a
# 2 ps step through the edges moved the phase error by up to 1.7 ps from a
# 1 ps step, and 1.5 ps by 0.34 ps.
EDGE_STEP = "1.5p"
# Held for 150 ps after a divided edge and about 220 ps after the reference,
# because at ss the detector windows still switched 100 ps after the divider.
EDGE_CARDS = {"ring": "edge_after=0.3", "guard": "tau=45p"}
GUARDED = ("REFCLK", "ref", "PD_EN")


def settling_top(fit, vdd):
    """Top level with the ring, its buffers and the dividers replaced by the fitted ring."""
    text = (spice.ROOT / "circuits" / "lipsq_pll.sp").read_text()
    kept = []
    for line in text.splitlines():
        if re.match(r"^X(ring|buf\d|divider)\s", line, re.IGNORECASE):
            continue
        if re.match(r"^Cw\w*\s+(divck|divib|divqb|spare\d)\s", line, re.IGNORECASE):
            continue
        if line.lower().startswith(".ends"):
            kept += [f"Nguard{node.lower()} {node} VSS step_guard" for node in GUARDED]
            kept += [
                "Nring vring VSS divi divq DIV8 ring_fit",
                "Rck0 CK0 VSS 1meg",
                "Rck90 CK90 VSS 1meg",
                "Rck180 CK180 VSS 1meg",
                "Rck270 CK270 VSS 1meg",
            ]
        kept.append(line)
    card = " ".join(f"{key}={value:.8g}" for key, value in fit.items() if key in FIT_KEYS)
    models = [f".model ring_fit lipsq_ring {card} vhigh={vdd} edge_step={EDGE_STEP} {EDGE_CARDS['ring']}",
              f".model step_guard lipsq_step_guard edge_step={EDGE_STEP} {EDGE_CARDS['guard']}"]
    return "\n".join([*models, *kept])


FIT_KEYS = ("v0", "i0", "ni", "f0", "nf")


def initial_state(vctrl, vc1, vdd, kind, vmid=VMID):
    """Operating-point constraints: both filter capacitors, VMID, a ring kick and the divider state.

    The divider's latches and the AC-coupled tap buffers sit at mid-rail in a
    free operating point, where Newton does not converge, so the divider's
    clock and outputs are held at logic levels until the transient starts.
    """
    nodes = {"xpll.vctrl": vctrl, "xpll.xlpf.nz": vc1, "xpll.vmid": vmid}
    if kind == "transistor":
        nodes.update({
            "xpll.p0": 0.0, "xpll.p4": 0.4,
            "xpll.divck": 0.0, "xpll.divi": 0.0, "xpll.divib": vdd,
            "xpll.divq": 0.0, "xpll.divqb": vdd, "div8": 0.0,
        })
    return ".ic " + " ".join(f"v({node})={value:.6f}" for node, value in nodes.items())


def loop_deck(corner, kind, band, vctrl, vc1, stop_s, reference, enable_at=None, fit=None, vmid=VMID,
              max_step="2p", method=None, options=""):
    """The closed loop on transistors, or with the fitted ring (kind 'settling')."""
    if kind not in ("transistor", "settling"):
        raise ValueError(f"unknown loop kind {kind!r}")
    if kind == "settling" and fit is None:
        raise ValueError("the settling run needs the ring fit")
    vdd = spice.corners_vdd(corner)
    if enable_at is None:
        enable = f"{vdd}"
    else:
        enable = f"pwl(0 {vdd} {enable_at:.6e} {vdd} {enable_at + 20e-12:.6e} 0)"
    replace = {
        "REFERENCE": reference,
        "ENABLE": enable,
        "INITIAL": initial_state(vctrl, vc1, vdd, kind, vmid),
        "STOP": f"{stop_s:.6e}",
        "MAX_STEP": max_step,
        "METHOD": method or ("trap" if kind == "transistor" else "gear"),
        "OPTIONS": " ".join(part for part in ("rshunt=1e9" if kind == "transistor" else "", options) if part),
    }
    for index in range(4):
        replace[f"NB{index}"] = "0" if (band >> index) & 1 else "{vdd}"
    body = BENCH
    for key, value in replace.items():
        body = body.replace(key, value)
    if kind == "transistor":
        body = body.replace("v(xpll.xlpf.nz)\n", "v(xpll.xlpf.nz) v(xpll.divck)\n")
        return "\n".join(["Lipsq closed loop on transistors", spice.header(corner), spice.netlist(CELLS),
                          spice.levels(LEVELS), body])
    cells = [cell for cell in CELLS if cell not in ("ring", "clkbuf", "tspc_div2", "ms_div2")]
    return "\n".join(["Lipsq closed loop with the fitted ring", spice.header(corner), spice.netlist(cells),
                      settling_top(fit, vdd), body])


def read_wave(folder, columns=WAVE_COLUMNS):
    path = Path(folder) / "wave.txt"
    if not path.is_file():
        raise spice.SpiceError(f"no waveform written in {folder}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise spice.SpiceError(f"waveform in {folder} is garbled: {error}") from error
    if data.ndim != 2 or data.shape[1] != 1 + len(columns) or data.shape[0] < 100:
        raise spice.SpiceError(f"waveform in {folder} is garbled")
    wave = {"time": data[:, 0]}
    wave.update({name: data[:, index + 1] for index, name in enumerate(columns)})
    wave["supply"] = -wave["supply"]
    return wave


def count_edges(edges, start, stop):
    """Edges in the half-open window [start, stop)."""
    edges = np.asarray(edges, dtype=float)
    if stop <= start:
        raise ValueError("the count window must have a positive length")
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def division_counts(clock_edges, output_edges):
    """Clock edges in each output period [output k, output k+1)."""
    clock = np.asarray(clock_edges, dtype=float)
    output = np.asarray(output_edges, dtype=float)
    if output.size < 2:
        raise ValueError("the division count needs two output edges")
    if np.any(np.diff(output) <= 0) or np.any(np.diff(clock) <= 0):
        raise ValueError("edges must rise in time")
    if clock.size == 0 or clock[0] >= output[0] or clock[-1] < output[-1]:
        raise ValueError("the clock edges must span the output edges")
    return np.array([count_edges(clock, start, stop) for start, stop in zip(output[:-1], output[1:])])


def correction_sign(errors_before, errors_after, vctrl_before, vctrl_after):
    """1 when a step that makes the divider lag is pulled in by a rising VCTRL, else 0.

    errors are divider minus reference edge times, so a lag is positive.
    """
    before = np.asarray(errors_before, dtype=float)
    after = np.asarray(errors_after, dtype=float)
    if before.size < 2 or after.size < 4:
        raise ValueError("the correction needs two cycles before the step and four after")
    lag = after[0] - before.mean()
    if lag <= 0:
        raise ValueError("the reference step did not make the divider lag")
    pulled_in = abs(after[-1] - before.mean()) < 0.5 * abs(lag)
    return int(pulled_in and vctrl_after > vctrl_before)


def resolution_floor(vctrl, reltol=1e-3, vntol=1e-6):
    """Smallest VCTRL ripple that the run's tolerances resolve."""
    return reltol * abs(vctrl) + vntol


def open_loop_offset_hz(anchor, vdd, loop, after_s, divide=DIVIDE):
    """Ring offset from f_lock + Kvco·(VCTRL - vlock), from a run with the detectors held off.

    Returns the offset, the ring's frequency from CK0 edges after after_s,
    and the mean VCTRL over those edges.
    """
    ck0 = measure.crossings(anchor["time"], anchor["ck0"], vdd / 2)
    ck0 = ck0[ck0 > after_s]
    if ck0.size < 16:
        raise spice.SpiceError(f"the open-loop run gave only {ck0.size} CK0 edges after {after_s * 1e9:.1f} ns")
    frequency = measure.frequency(ck0)
    vctrl = fit.mean_over(anchor["time"], anchor["vctrl"], ck0[0], ck0[-1])
    offset = frequency - divide * loop.fref_hz - loop.kvco_hz_per_v * (vctrl - loop.vlock_v)
    return float(offset), float(frequency), float(vctrl)


def agreement_error_pct(transistor, model):
    """RMS difference of two trajectories, relative to the RMS of the transistor one."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size < 4:
        raise ValueError("trajectories must have equal length of four or more")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("a trajectory holds a non-finite value")
    scale = np.sqrt(np.mean(transistor ** 2))
    if scale == 0:
        raise ValueError("the transistor trajectory is flat")
    return float(100 * np.sqrt(np.mean((transistor - model) ** 2)) / scale)
