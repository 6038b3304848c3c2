"""Noise runs of the Lipsq oscillator path."""

import concurrent.futures
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lipsq import jitter, measure, spice

CELLS = ["bias", "ringsrc", "ring", "clkbuf", "pdvi", "lpf"]
TAPS = [f"P{index}" for index in range(8)]

# Ring runs at VCTRL +/- this step give d ln f / d ln IRING and Kvco. The ring
# settles within three cycles of its start, so the window begins at 1.2 ns.
GAIN_STEP_V = 0.01
GAIN_RUN_NS = 2.7
GAIN_WINDOW_NS = 1.5
# 100 steps a cycle at 5.0 GHz, enough for a frequency
GAIN_TIME_STEP_S = 2e-12
# Kick runs: the ring settles for SETTLE_NS, then takes KICKS kicks, one every
# KICK_SPACING + 1/KICKS cycles, so that the kicks fall at evenly spaced phases.
SETTLE_NS = 1.2
KICKS = 20
KICK_SPACING = 1.5
KICK_CHARGE_C = 2e-15
KICK_WIDTH_S = 2e-12
# Edges of the first cycle after a kick are left out while the swing recovers,
# which leaves a little over half a cycle of edges between kicks.
KICK_RECOVERY_CYCLES = 1.0
# 100 steps a cycle at 5.0 GHz: at tt the ISF moved 0.3 % (peak, RMS and mean)
# from 1 ps to 2 ps, and the kick runs cost a third less
STEPS_PER_CYCLE = 100
BIAS_POINTS = 16
NOISE_FREQUENCIES_HZ = np.logspace(3, 9, 25)
WHITE_HZ = 1e10


RING_NODES = {"VRING": "vring", "VSS": "0", **{f"B{bit}": f"b{bit}" for bit in range(4)},
              **{tap: tap.lower() for tap in TAPS}}


class NoiseError(spice.SpiceError):
    pass


# netlist reading

def subckt_ports(netlist_text, cell):
    """Port names of one subcircuit, upper case, in order."""
    lines = _joined(netlist_text)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word.upper() for word in words[2:] if "=" not in word]
    raise NoiseError(f"the netlist has no subcircuit {cell}")


def subckt_devices(netlist_text, cell):
    """OSDI devices of one subcircuit as (name, drain, gate, source, bulk, model, parameters)."""
    inside = False
    devices = []
    for line in _joined(netlist_text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) >= 2 and words[1].lower() == cell.lower()
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Nn" and len(words) >= 6:
            parameters = {}
            for word in words[6:]:
                key, _, value = word.partition("=")
                parameters[key.lower()] = value
            devices.append(Device(words[0], *[node.upper() for node in words[1:5]], words[5], parameters))
    if not devices:
        raise NoiseError(f"the subcircuit {cell} holds no device")
    return devices


def _joined(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: dict = field(hash=False, compare=False)

    def card(self, name, drain, gate, source, bulk):
        values = " ".join(f"{key}={value}" for key, value in self.parameters.items())
        return f"{name} {drain} {gate} {source} {bulk} {self.model} {values}"


def instance(name, cell, netlist_text, nodes):
    """Instance line of a cell with its ports taken from the netlist by name."""
    ports = subckt_ports(netlist_text, cell)
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise NoiseError(f"{cell} has ports the noise benches do not know: {', '.join(missing)}")
    return f"{name} " + " ".join(nodes[port] for port in ports) + f" {cell}"


# ring transients

RING_BENCH = """
* supplies
Vdd vdd 0 {vdd}

* enable high, settle low and the band code, each through a driver
.subckt driver VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=4
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=4
.ends driver
Ven nen 0 0
Vsettle nsettle 0 {vdd}
NCODES
Xden vdd 0 nen en driver
Xdsettle vdd 0 nsettle settle driver
XCODES

* control voltage from the filter's operating point
Vctrl vctrl 0 VCTRL_V

* bias, current source and ring, with a meter on the ring current
XBIAS
XRINGSRC
Viring vring_src vring 0
XRING

* load every tap with its buffer and 10 fF
LOADS

* charge kicks
KICKS

* start from the settled bias with P0 and P4 apart
* The operating point settles the slow bias filters and the buffer inputs at once,
* and the held taps leave the ring no static state to sit in.
.ic v(p0)=0 v(p4)=0.4

.option method=trap
* shunt every node with 1 Tohm, or the AC-coupled buffer inputs stall the first gmin step
.option rshunt=1e12
.tran STEP STOP 0 STEP
.control
set wr_singlescale
set wr_vecnames
run
wrdata ring.txt SAVED
.endc
.end
"""


def ring_deck(corner, band, vctrl, stop_s, step_s, kicks=(), charge=0.0, temperature=None, extra=(), node="p0"):
    """Ring, ringsrc and bias at a held VCTRL, with optional charge kicks into a node.

    A kick list with zero charge keeps the breakpoints of the kicked run, so
    that both runs take the same time steps up to the first kick.
    """
    netlist = spice.netlist(["bias", "ringsrc", "ring", "clkbuf"])
    nodes = {
        "VDD": "vdd", "VSS": "0", "EN": "en", "SETTLE": "settle", "VMID": "vmid", "ICOARSE": "icoarse",
        "VCTRL": "vctrl", "VRING": "vring_src", "IPB": "ipb", "INB": "inb",
    }
    codes = [(band >> bit) & 1 for bit in range(4)]
    body = RING_BENCH
    replace = {
        "NCODES": "\n".join(f"Vb{bit} nb{bit} 0 {'0' if value else '{vdd}'}" for bit, value in enumerate(codes)),
        "XCODES": "\n".join(f"Xdb{bit} vdd 0 nb{bit} b{bit} driver" for bit in range(4)),
        "VCTRL_V": f"{vctrl:.6f}",
        "XBIAS": instance("Xbias", "bias", netlist, nodes),
        "XRINGSRC": instance("Xsrc", "ringsrc", netlist, nodes),
        "XRING": instance("Xring", "ring", netlist, RING_NODES),
        "LOADS": "\n".join(f"Xbuf{index} vdd 0 p{index} o{index} clkbuf\nCl{index} o{index} 0 10f"
                           for index in range(8)),
        "KICKS": kick_source(kicks, charge, node),
        "STEP": f"{step_s:.4e}",
        "STOP": f"{stop_s:.6e}",
        "SAVED": " ".join(["v(vring)", "i(viring)", *[f"v({tap.lower()})" for tap in TAPS],
                           *[f"v({node})" for node in extra]]),
    }
    for key, value in replace.items():
        body = body.replace(key, value)
    return "\n".join(["Lipsq ring kick run", spice.header(corner, temperature=temperature), netlist, body])


def kick_source(times, charge, node="p0"):
    """Triangular current pulses of the given charge into a node, or none."""
    if len(times) == 0:
        return ""
    peak = 2 * charge / KICK_WIDTH_S
    points = ["0 0"]
    for start in times:
        points.append(f"{start:.6e} 0")
        points.append(f"{start + KICK_WIDTH_S / 2:.6e} {peak:.6e}")
        points.append(f"{start + KICK_WIDTH_S:.6e} 0")
    return f"Ikick 0 {node} pwl(" + " ".join(points) + ")"


def read_ring(folder):
    """Waveforms of a ring run keyed by vector name, the taps also as P0 to P7."""
    path = Path(folder) / "ring.txt"
    if not path.is_file():
        raise NoiseError(f"no ring waveform in {folder}")
    with open(path) as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"ring waveform in {folder} is garbled: {error}") from error
    if not names or names[0] != "time" or data.shape[1] != len(names) or data.shape[0] < 100:
        raise NoiseError(f"ring waveform in {folder} is garbled")
    keep = np.concatenate([[True], np.diff(data[:, 0]) > 0])
    wave = {name.lower(): data[keep, column] for column, name in enumerate(names)}
    for tap in TAPS:
        if f"v({tap.lower()})" not in wave:
            raise NoiseError(f"ring waveform in {folder} has no {tap}")
        wave[tap] = wave[f"v({tap.lower()})"]
    for key in ("v(vring)", "i(viring)"):
        if key not in wave:
            raise NoiseError(f"ring waveform in {folder} has no {key}")
    wave["vring"], wave["iring"] = wave["v(vring)"], wave["i(viring)"]
    return wave


def tap_level(wave, start):
    """Mid level of the taps after start."""
    late = wave["time"] >= start
    return float(np.mean([np.mean(wave[tap][late]) for tap in TAPS]))


def tap_edges(wave, level, start):
    """Rising and falling edges of every tap after start, keyed by (tap, edge)."""
    edges = {}
    for tap in TAPS:
        for edge in ("rise", "fall"):
            times = measure.crossings(wave["time"], wave[tap], level, edge)
            edges[tap, edge] = times[times >= start]
    return edges


def ring_frequency(wave, start):
    """Mean frequency of P0 after start."""
    level = tap_level(wave, start)
    edges = measure.crossings(wave["time"], wave["P0"], level)
    return measure.frequency(edges[edges >= start])


def kick_times(first, period, kicks=KICKS, spacing=KICK_SPACING):
    """Kick starts one spacing plus 1/kicks of a cycle apart, so their phases step evenly."""
    return first + np.arange(kicks) * (spacing + 1 / kicks) * period


def kick_shifts(reference, kicked, times, charge, start):
    """Edge delay caused by each kick, and the kick's phase after a rising P0 edge.

    Every edge of every tap between the end of a kick's recovery and the next
    kick is compared with the same edge of the unkicked run. The delay of a
    kick is the step of the mean difference across it. Returns phases (cycles),
    delays (s) and the scatter of the edge differences within each window (s).
    """
    if charge == 0:
        raise NoiseError("kicks of zero charge measure nothing")
    level = tap_level(reference, start)
    period = 1 / ring_frequency(reference, start)
    edges_reference = tap_edges(reference, level, start)
    edges_kicked = tap_edges(kicked, level, start)
    times = np.asarray(times, dtype=float)
    stop = min(reference["time"][-1], kicked["time"][-1])
    bounds = np.concatenate([[times[0] - 2.5 * period], times + KICK_RECOVERY_CYCLES * period])
    ends = np.concatenate([times, [stop - period / 4]])
    means, scatter = [], []
    for low, high in zip(bounds, ends):
        differences = []
        for key, ref_edges in edges_reference.items():
            kick_edges = edges_kicked[key]
            count = min(ref_edges.size, kick_edges.size)
            pick = (ref_edges[:count] >= low) & (ref_edges[:count] < high)
            differences.extend(kick_edges[:count][pick] - ref_edges[:count][pick])
        if len(differences) < 4:
            raise NoiseError(f"too few edges between {low * 1e9:.3f} and {high * 1e9:.3f} ns to measure a kick")
        differences = np.array(differences)
        if np.max(np.abs(differences)) > period / 4:
            raise NoiseError("a kicked edge moved by over a quarter cycle; the runs lost step")
        means.append(differences.mean())
        scatter.append(differences.std())
    delays = np.diff(means)
    rises = edges_reference["P0", "rise"]
    centres = times + KICK_WIDTH_S / 2
    before = np.searchsorted(rises, centres) - 1
    if np.any(before < 0):
        raise NoiseError("a kick lies before the first rising P0 edge")
    phases = ((centres - rises[before]) / period) % 1.0
    return phases, delays, np.array(scatter[1:])


# impulse sensitivity and device noise

def periodic(phases, values, points):
    """Values at evenly spaced phases of one cycle, interpolated around the cycle."""
    phases = np.asarray(phases, dtype=float) % 1.0
    values = np.asarray(values, dtype=float)
    if phases.shape[0] != values.shape[0] or phases.shape[0] < 3:
        raise NoiseError("a periodic function needs three points or more")
    order = np.argsort(phases)
    grid = np.arange(points) / points
    if values.ndim == 1:
        return np.interp(grid, phases[order], values[order], period=1.0)
    return np.stack([np.interp(grid, phases[order], column[order], period=1.0) for column in values.T], axis=1)


def device_phase_psd(offset_hz, carrier_hz, isf_phases, isf_s_per_c, bias_phases, white, flicker, points=512):
    """Phase density (rad^2/Hz) of the ring from one device's drain current noise.

    The ISF h (s/C) is the edge delay per charge injected at a phase. The
    device's white density (A^2/Hz) at each bias phase adds h^2 S over the
    cycle; its flicker density (A^2/Hz, bias phases by offsets) adds
    through the mean of h sqrt(S), since only the cycle's mean converts slow
    noise into phase. L(fm) = f0^2 / (2 fm^2) times that sum.
    """
    offset = np.asarray(offset_hz, dtype=float)
    isf = periodic(isf_phases, isf_s_per_c, points)
    white = periodic(bias_phases, np.asarray(white, dtype=float), points)
    flicker = periodic(bias_phases, np.asarray(flicker, dtype=float), points)
    if np.any(white < 0) or np.any(flicker < 0):
        raise NoiseError("a noise density is negative")
    if flicker.shape != (points, offset.size):
        raise NoiseError("flicker densities and offsets differ in number")
    white_term = np.mean(isf ** 2 * white)
    flicker_term = np.mean(isf[:, None] * np.sqrt(flicker), axis=0) ** 2
    return carrier_hz ** 2 * (white_term + flicker_term) / offset ** 2


def tap_devices(netlist_text, cell="ring", taps=TAPS):
    """Devices whose channel ends on each tap, and a check that every tap carries the same set."""
    devices = subckt_devices(netlist_text, cell)
    by_tap = {}
    for tap in taps:
        by_tap[tap] = [device for device in devices if (device.drain == tap) != (device.source == tap)]
    signature = {tap: sorted((device.model, tuple(sorted(device.parameters.items()))) for device in found)
                 for tap, found in by_tap.items()}
    first = signature[taps[0]]
    if not first:
        raise NoiseError(f"no device of {cell} ends on {taps[0]}")
    unequal = [tap for tap in taps if signature[tap] != first]
    if unequal:
        raise NoiseError(f"taps {', '.join(unequal)} carry other devices than {taps[0]}; "
                         "the noise run assumes equal taps")
    return by_tap[taps[0]]


def ring_node(node, ports):
    """Bench node of a ring node: a port by its bench name, an internal node inside Xring."""
    if node in ports:
        return RING_NODES[node]
    return f"xring.{node.lower()}"


DEVICE_NOISE = """Lipsq ring device noise at the cycle's bias points
HEADER
CIRCUITS
.option sparse
.control
set wr_singlescale
set wr_vecnames
ANALYSES
.endc
.end
"""


def device_noise_deck(corner, devices, biases, temperature=None):
    """Drain current noise of each device at each bias point, every terminal held by a source.

    biases[i][j] holds the (drain, gate, source, bulk) voltages of device i at
    bias point j.
    """
    circuits, analyses, index = [], [], 0
    for device, points in zip(devices, biases):
        for volts in points:
            index += 1
            terminals = [f"{name}{index}" for name in ("d", "g", "s", "b")]
            for name, node, value in zip(("Vd", "Vg", "Vs", "Vb"), terminals, volts):
                ac = " ac 1" if name == "Vg" else ""
                circuits.append(f"{name}{index} {node} 0 dc {value:.6f}{ac}")
            circuits.append(device.card(f"N{index}", *terminals))
            circuits.append(f"H{index} o{index} 0 Vd{index} 1")
            analyses.append(f"noise v(o{index}) vg{index} dec 4 {NOISE_FREQUENCIES_HZ[0]:.0e} {WHITE_HZ:.0e}")
            analyses.append(f"setplot noise{2 * index - 1}")
            analyses.append(f"wrdata device{index}.txt onoise_spectrum")
    text = DEVICE_NOISE.replace("HEADER", spice.header(corner, temperature=temperature))
    return text.replace("CIRCUITS", "\n".join(circuits)).replace("ANALYSES", "\n".join(analyses)), index


def read_spectrum(path):
    """Frequencies and density (unit^2/Hz) of a noise spectrum written by wrdata."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"no noise spectrum {path.name}")
    with open(path) as handle:
        names = handle.readline().split()
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"noise spectrum {path.name} is garbled: {error}") from error
    if names != ["frequency", "onoise_spectrum"] or data.shape[1] != 2 or data.shape[0] < 3:
        raise NoiseError(f"noise spectrum {path.name} is garbled")
    freq, density = data.T
    if not (np.all(np.isfinite(data)) and np.all(freq > 0) and np.all(np.diff(freq) > 0) and np.all(density >= 0)):
        raise NoiseError(f"noise spectrum {path.name} holds a bad value")
    return freq, density ** 2


def split_flicker(freq, density, white_hz=WHITE_HZ):
    """White density from the top of the spectrum and the excess below it."""
    top = np.argmin(np.abs(np.log(freq / white_hz)))
    if abs(math.log(freq[top] / white_hz)) > 0.1:
        raise NoiseError("the spectrum does not reach the white frequency")
    white = density[top]
    return white, np.clip(density - white, 0.0, None)


def interpolate_loglog(freq, density, target):
    """Density at target frequencies, straight lines in log-log, flat past the ends."""
    density = np.maximum(np.asarray(density, dtype=float), 1e-60)
    return np.exp(np.interp(np.log(target), np.log(freq), np.log(density)))


# reference buffer

REFBUF_NOISE = """Lipsq refbuf noise at its switching point
HEADER
NETLIST
Vdd vdd 0 {vdd}

* one copy held at its switching point, one driven by the reference source
Vin in 0 dc 0.35 ac 1
Xheld vdd 0 in out refbuf
Xpd_held vdd 0 out detector_input
Xfd_held vdd 0 out detector_input
Cwire_held out 0 1f
Vedge source 0 pulse(0 {vdd} 100p 30p 30p 1n 4n)
Rsource source edge_in 50
Xedge vdd 0 edge_in edge_out refbuf
Xpd_edge vdd 0 edge_out detector_input
Xfd_edge vdd 0 edge_out detector_input
Cwire_edge edge_out 0 1f

* REF inputs of pdvi and fd
.subckt detector_input VDD VSS A
Nn Y A VSS VSS nmos_lvt l=20n nfin=2
Np Y A VDD VDD pmos_lvt l=20n nfin=2
.ends detector_input

.csparam half={vdd/2}
.csparam supply={vdd}
.option sparse
.control
* find the input that puts the output at half the supply
dc vin 0 $&supply 0.5m
meas dc trip when v(out)=half
let low = trip - 0.05
let high = trip + 0.05
set low_level = "$&low"
set high_level = "$&high"
set trip_level = "$&trip"
alter @vin[dc] = $&trip

* output noise at that point and its gain from the input
noise v(out) vin dec 10 1k 1000g
setplot noise1
let gain = abs(onoise_spectrum[0]/inoise_spectrum[0])
print gain
setplot noise2
let noise_total = onoise_total
print noise_total

* slope of the driven input through the switching point
tran 0.5p 0.6n
meas tran t_low when v(edge_in)=$low_level rise=1
meas tran t_high when v(edge_in)=$high_level rise=1
let slew = 0.1/(t_high - t_low)
let trip = $trip_level
print trip slew
.endc
.end
"""


def refbuf_deck(corner, temperature=None):
    text = REFBUF_NOISE.replace("HEADER", spice.header(corner, temperature=temperature))
    return text.replace("NETLIST", spice.netlist(["refbuf"]))


def refbuf_jitter(runs, corner, temperature=None):
    """Edge jitter of refbuf from its noise at the switching point.

    The output noise over the gain at the switching point is the input noise
    within the buffer's own bandwidth; over the slope of the reference at the
    input (30 ps edges through 50 ohm) it is a time error at each edge.
    """
    runs.report(f"jitter {corner}: .noise of refbuf at its switching point")
    log = runs.run("refbuf", refbuf_deck(corner, temperature))
    values = {name: printed(log, name) for name in ("noise_total", "gain", "trip", "slew")}
    return {**values, **{"sigma_s": edge_jitter_s(values["noise_total"], values["gain"], values["slew"])}}


def edge_jitter_s(output_noise_v, gain, slew_v_per_s):
    """Time error of an edge, in s rms, from the output noise, the gain and the input's slope."""
    values = (output_noise_v, gain, slew_v_per_s)
    if not all(math.isfinite(value) for value in values):
        raise NoiseError("refbuf noise, gain or slope is not finite")
    if output_noise_v <= 0 or gain < 1 or slew_v_per_s <= 0:
        raise NoiseError(f"refbuf noise {output_noise_v:g} V, gain {gain:g} and slope {slew_v_per_s:g} V/s "
                         "do not describe a buffer at its switching point")
    return output_noise_v / gain / slew_v_per_s


# noise of the current path, VMID and the detector

SOURCE_NOISE = """Lipsq noise of TITLE
HEADER
NETLIST
.option sparse
* VMID's operating point and the ring's load at the operating point
.param vmid_op=VMID_OP rload=RLOAD vload=VLOAD
CIRCUITS
.control
set wr_singlescale
set wr_vecnames
op
print PRINTS
ANALYSES
.endc
.end
"""


def _current_path(suffix, netlist, vctrl_node, vmid_node, bias_vmid_node):
    """Bias and ringsrc with the ring replaced by its small-signal load, a meter on the ring current.

    The load is a transconductance, which is noiseless, so the meter sees the
    current noise of the source alone.
    """
    nodes = {
        "VDD": "vdd", "VSS": "0", "EN": "vdd", "SETTLE": "0", "VMID": bias_vmid_node,
        "ICOARSE": f"icoarse{suffix}", "VCTRL": vctrl_node, "VRING": f"vring{suffix}",
        "IPB": f"ipb{suffix}", "INB": f"inb{suffix}",
    }
    source_nodes = dict(nodes, VMID=vmid_node)
    return [
        instance(f"Xbias{suffix}", "bias", netlist, nodes),
        instance(f"Xsrc{suffix}", "ringsrc", netlist, source_nodes),
        f"Vmeter{suffix} vring{suffix} vload{suffix} 0",
        f"Gload{suffix} vload{suffix} vrest{suffix} vload{suffix} vrest{suffix} {{1/rload}}",
        f"Vrest{suffix} vrest{suffix} 0 {{vload}}",
        f"Hring{suffix} iring{suffix} 0 Vmeter{suffix} 1",
    ]


def source_noise_deck(corner, kind, vctrl, vmid, rload, vring, iring, temperature=None):
    """VMID noise, or the ring current and detector current noise.

    kind "vmid": the bias drives VMID into ringsrc and the filter's preset
    switch, off. kind "current": ringsrc takes VMID from a source at the
    operating point, so VMID's own noise is left to its own share; two more
    copies hold the detector's UP and DN windows on, each into a held VCTRL.
    """
    netlist = spice.netlist(CELLS)
    vdd_line = "Vdd vdd 0 dc {vdd} ac 1"
    lines = [vdd_line, f"Vctrl vctrl 0 dc {vctrl:.6f} ac 1"]
    frequencies = f"dec 4 {NOISE_FREQUENCIES_HZ[0]:.0e} {NOISE_FREQUENCIES_HZ[-1]:.0e}"
    if kind == "vmid":
        lines += _current_path("", netlist, "vctrl", "vmid", "vmid")
        lines.append(instance("Xlpf", "lpf", netlist, {"VCTRL": "vctrl", "VMID": "vmid", "PRESET": "0", "VSS": "0"}))
        prints = "v(vmid) i(vmeter) v(vring)"
        analyses = [f"noise v(vmid) vdd {frequencies}", "setplot noise1", "wrdata vmid.txt onoise_spectrum"]
    elif kind == "current":
        lines.append("Vmid vmid_held 0 dc {vmid_op}")
        lines += _current_path("", netlist, "vctrl", "vmid_held", "vmid_bias")
        states = {"up": {"REF": "vdd", "I": "0", "Q": "0"}, "dn": {"REF": "0", "I": "vdd", "Q": "0"}}
        for state, inputs in states.items():
            lines += _current_path(f"_{state}", netlist, "vctrl", f"vmid_{state}", f"vmid_{state}")
            lines.append(f"Vdet_{state} vctrl_{state} 0 dc {vctrl:.6f}")
            lines.append(f"Hdet_{state} idet_{state} 0 Vdet_{state} 1")
            pins = {"VDD": "vdd", "VSS": "0", "EN": "vdd", "IPB": f"ipb_{state}", "INB": f"inb_{state}",
                    "VCTRL": f"vctrl_{state}", **inputs}
            lines.append(instance(f"Xpdvi_{state}", "pdvi", netlist, pins))
        prints = "i(vmeter) v(vring) i(vdet_up) i(vdet_dn) v(vmid_bias)"
        analyses = [f"noise v(iring) vctrl {frequencies}", "setplot noise1", "wrdata iring.txt onoise_spectrum",
                    f"noise v(idet_up) vctrl {frequencies}", "setplot noise3", "wrdata up.txt onoise_spectrum",
                    f"noise v(idet_dn) vctrl {frequencies}", "setplot noise5", "wrdata dn.txt onoise_spectrum",
                    *POLE_ANALYSIS]
    else:
        raise NoiseError(f"unknown noise deck {kind!r}")
    text = SOURCE_NOISE.replace("TITLE", "VMID" if kind == "vmid" else "the ring and detector currents")
    replace = {
        "HEADER": spice.header(corner, temperature=temperature), "NETLIST": netlist,
        "VMID_OP": f"{vmid:.6f}", "RLOAD": f"{rload:.6f}", "VLOAD": f"{vring - iring * rload:.6f}",
        "CIRCUITS": "\n".join(lines), "PRINTS": prints, "ANALYSES": "\n".join(analyses),
    }
    for key, value in replace.items():
        text = text.replace(key, value)
    return text


# ring current pole: VCTRL alone drives the small-signal run
POLE_ANALYSIS = [
    "alter @vdd[acmag] = 0",
    "ac dec 40 1meg 100g",
    "meas ac pole_gain_low find vm(iring) at=1meg",
    "let pole_gain_3db = pole_gain_low/sqrt(2)",
    "meas ac pole_hz when vm(iring)=$&pole_gain_3db fall=1",
    "print pole_hz",
]


def printed(log, name):
    """A value printed by the control block, as 'name = value'."""
    found = re.search(rf"^{re.escape(name)}\s*=\s*([-+.\deE]+)\s*$", log, re.MULTILINE | re.IGNORECASE)
    if not found:
        raise NoiseError(f"{name} is missing from the noise log")
    return float(found.group(1))


# estimate at one corner

PLAN_FILTER = {"resistance": 4.6e3, "c1": 36e-12, "c2": 1.2e-12}
DIVIDE = 16
DETECTOR_TD_S = 15e-12
ISF_SCATTER_MAX_PCT = 10.0
# Not simulated, each named as an allowance: the reference source's floor and
# the dividers' edge jitter at the detector enter like the reference, while
# the output buffers add after the loop.
REFERENCE_FLOOR_DBC = -150.0
DIVIDER_EDGE_PS = 0.3
BUFFERS_PS = 0.3
# White supply noise for the figure beside the estimate, in V/sqrt(Hz)
SUPPLY_NOISE_V_RTHZ = 10e-9


@dataclass
class Estimate:
    figures: dict
    budget: object
    cpu_s: float
    notes: list


class Runs:
    """ngspice runs of one estimate, two at a time at most, with their CPU time."""

    def __init__(self, folder, report):
        self.folder = Path(folder)
        self.report = report
        self.cpu = {}

    def run(self, name, text):
        self.report(f"  run {name}")
        log, cpu = spice.run_timed(text, self.folder / name, name)
        self.cpu[name] = cpu
        self.report(f"  {name} done, {cpu:.1f} s CPU")
        return log

    def pair(self, jobs):
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            futures = {name: pool.submit(self.run, name, text) for name, text in jobs.items()}
            return {name: future.result() for name, future in futures.items()}


def header_value(text, name):
    """A .param or .temp value of a corner header, where one .param line may set several."""
    number = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
    if name == "temp":
        found = re.findall(rf"^\.temp\s+{number}", text, re.MULTILINE | re.IGNORECASE)
    else:
        found = re.findall(rf"^\.param\b.*?\b{name}\s*=\s*{number}", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise NoiseError(f"the corner header sets {name} {len(found)} times, not once")
    return float(found[0])


def window_mean(wave, key, start, stop):
    pick = (wave["time"] >= start) & (wave["time"] <= stop)
    if pick.sum() < 10:
        raise NoiseError(f"too few points of {key} between {start} and {stop}")
    return float(np.mean(wave[key][pick]))


def ring_points(runs, corner, band, voltages, temperature=None):
    """Frequency, mean ring current and VRING of short ring runs, two at a time."""
    stop = GAIN_RUN_NS * 1e-9
    start = stop - GAIN_WINDOW_NS * 1e-9
    names = list(voltages)
    results = []
    for first in range(0, len(names), 2):
        batch = names[first:first + 2]
        runs.pair({name: ring_deck(corner, band, voltages[name], stop, GAIN_TIME_STEP_S, temperature=temperature)
                   for name in batch})
        for name in batch:
            wave = read_ring(runs.folder / name)
            results.append((ring_frequency(wave, start), window_mean(wave, "iring", start, stop),
                            window_mean(wave, "vring", start, stop)))
    return results


def ring_gain(runs, corner, band, vctrl, temperature=None):
    """d ln f / d ln IRING, Kvco and the ring's load resistance from runs at VCTRL +/- a step."""
    low, high = ring_points(runs, corner, band, {"gain_low": vctrl - GAIN_STEP_V, "gain_high": vctrl + GAIN_STEP_V},
                            temperature)
    (f_low, i_low, v_low), (f_high, i_high, v_high) = low, high
    if not (f_high > f_low and i_high > i_low):
        raise NoiseError("frequency or ring current does not rise with VCTRL")
    rload = (v_high - v_low) / (i_high - i_low)
    if not rload > 0:
        raise NoiseError(f"the ring's load resistance of {rload:.1f} ohm is not positive")
    return {"gain": math.log(f_high / f_low) / math.log(i_high / i_low),
            "kvco": (f_high - f_low) / (2 * GAIN_STEP_V), "rload": rload, "period": 2 / (f_low + f_high)}


def ring_isf(runs, corner, band, vctrl, period, temperature=None, step=None):
    """ISF of P0 from an unkicked and a kicked run, and the bias of the tap devices over one cycle."""
    netlist = spice.netlist(CELLS)
    devices = tap_devices(netlist)
    ports = subckt_ports(netlist, "ring")
    terminals = [[ring_node(node, ports) for node in (d.drain, d.gate, d.source, d.bulk)] for d in devices]
    standard = {"vring", *[tap.lower() for tap in TAPS], "0"}
    extra = sorted({node for nodes in terminals for node in nodes if node not in standard})
    times = kick_times(SETTLE_NS * 1e-9, period)
    stop = times[-1] + (KICK_RECOVERY_CYCLES + 1) * period
    step = step or min(2e-12, period / STEPS_PER_CYCLE)
    runs.report(f"jitter {corner}: {KICKS} kicks of {KICK_CHARGE_C * 1e15:.1f} fC on P0 and an unkicked run, "
                f"{stop * 1e9:.1f} ns at {step * 1e12:.2f} ps")
    runs.pair({
        "unkicked": ring_deck(corner, band, vctrl, stop, step, times, 0.0, temperature, extra),
        "kicked": ring_deck(corner, band, vctrl, stop, step, times, KICK_CHARGE_C, temperature, extra),
    })
    reference = read_ring(runs.folder / "unkicked")
    kicked = read_ring(runs.folder / "kicked")
    start = SETTLE_NS * 1e-9 / 2
    phases, delays, scatter = kick_shifts(reference, kicked, times, KICK_CHARGE_C, start)
    scatter_pct = 100 * float(np.max(scatter)) / float(np.max(np.abs(delays)))
    if scatter_pct > ISF_SCATTER_MAX_PCT:
        raise NoiseError(f"the taps disagree by {scatter_pct:.1f} % of the largest kick delay; "
                         "the ring had not recovered between kicks")

    # sample the tap devices over the last whole cycle before the first kick
    level = tap_level(reference, start)
    rises = measure.crossings(reference["time"], reference["P0"], level)
    rises = rises[rises < times[0]]
    if rises.size < 2:
        raise NoiseError("no whole P0 cycle before the first kick")
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    instants = rises[-2] + bias_phases * (rises[-1] - rises[-2])
    biases = [[[0.0 if node == "0" else float(np.interp(t, reference["time"], reference[f"v({node})"]))
                for node in nodes] for t in instants] for nodes in terminals]
    return {
        "phases": phases, "isf": delays / KICK_CHARGE_C, "scatter_pct": scatter_pct,
        "carrier": ring_frequency(reference, start),
        "iring": window_mean(reference, "iring", start, times[0]),
        "vring": window_mean(reference, "vring", start, times[0]),
        "devices": devices, "bias_phases": bias_phases, "biases": biases,
    }


def far_end_isf(device, tap, supply_isf):
    """ISF of the node at the other end of a tap device's channel.

    VRING is fed by a current source of high output resistance, so charge
    put on it changes the ring current until it drains, at every phase alike.
    Its ISF is taken flat at -G/IRING, the delay per charge of a slow current
    step. The ground carries none.
    """
    far = device.source if device.drain == tap else device.drain
    if far == "VSS":
        return 0.0
    if far == "VRING":
        return supply_isf
    raise NoiseError(f"{device.name} runs from {tap} to {far}, a node with no measured ISF")


def ring_phase_noise(runs, corner, isf, supply_isf, temperature=None):
    """Phase density of the free-running ring from the drain noise of every tap device, at NOISE_FREQUENCIES_HZ.

    A device's channel noise leaves one node and enters the other, so it acts
    through the difference of their ISFs. Every tap carries the same devices
    and the same waveform a fraction of a cycle later, so the devices of P0
    count once for each tap.
    """
    devices = isf["devices"]
    runs.report(f"jitter {corner}: drain noise of {len(devices)} devices on P0 at {BIAS_POINTS} points of the cycle")
    text, _ = device_noise_deck(corner, devices, isf["biases"], temperature)
    runs.run("devices", text)
    offsets = NOISE_FREQUENCIES_HZ
    psd = np.zeros(offsets.size)
    index = 0
    for device in devices:
        whites, flickers = [], []
        for _ in range(BIAS_POINTS):
            index += 1
            freq, density = read_spectrum(runs.folder / "devices" / f"device{index}.txt")
            white, flicker = split_flicker(freq, density)
            whites.append(white)
            flickers.append(interpolate_loglog(freq, flicker, offsets))
        effective = isf["isf"] - far_end_isf(device, TAPS[0], supply_isf)
        psd += len(TAPS) * device_phase_psd(offsets, isf["carrier"], isf["phases"], effective, isf["bias_phases"],
                                            np.array(whites), np.array(flickers))
    return psd


def path_noise(runs, corner, vctrl, rload, vring, iring, temperature=None):
    """VMID, ring current and detector current noise at their operating points."""
    runs.report(f"jitter {corner}: .noise of VMID, the ring current and the detector current")
    log = runs.run("vmid", source_noise_deck(corner, "vmid", vctrl, 0.0, rload, vring, iring, temperature))
    vmid = printed(log, "v(vmid)")
    freq, vmid_psd = read_spectrum(runs.folder / "vmid" / "vmid.txt")
    log = runs.run("current", source_noise_deck(corner, "current", vctrl, vmid, rload, vring, iring, temperature))
    iring_op = printed(log, "i(vmeter)")
    if abs(iring_op / iring - 1) > 0.05:
        raise NoiseError(f"the noise deck's ring current {iring_op * 1e3:.3f} mA differs from the ring run's "
                         f"{iring * 1e3:.3f} mA")
    ip = (abs(printed(log, "i(vdet_up)")) + abs(printed(log, "i(vdet_dn)"))) / 2
    if ip < 1e-6:
        raise NoiseError(f"the detector's on current is {ip * 1e6:.3f} uA; its windows did not open")
    pole = printed(log, "pole_hz")
    if not 10e6 < pole < 50e9:
        raise NoiseError(f"the ring current pole at {pole / 1e6:.1f} MHz is not a current source's")
    spectra = {"vmid": vmid_psd}
    for name in ("iring", "up", "dn"):
        spectrum_freq, spectra[name] = read_spectrum(runs.folder / "current" / f"{name}.txt")
        if not np.array_equal(spectrum_freq, freq):
            raise NoiseError(f"the {name} spectrum has other frequencies than VMID's")
    return {"freq": freq, "vmid": vmid, "iring": iring_op, "ip": ip, "pole_hz": pole,
            **{f"{k}_psd": v for k, v in spectra.items()}}


@dataclass
class Measurements:
    corner: str
    folder: Path
    gain: dict
    isf: dict
    ring_psd: np.ndarray
    path: dict
    refbuf: dict
    celsius: float
    rscale: float
    cscale: float
    cpu_s: float


def measure_sources(corner, folder, band, vctrl, temperature=None, report=print):
    """Every ngspice run of the estimate: ring gain, ISF, device noise and the current path's noise."""
    runs = Runs(folder, report)
    header = spice.header(corner, temperature=temperature)
    report(f"jitter {corner}: ring at VCTRL {vctrl - GAIN_STEP_V:.3f} and {vctrl + GAIN_STEP_V:.3f} V, band {band}")
    gain = ring_gain(runs, corner, band, vctrl, temperature)
    isf = ring_isf(runs, corner, band, vctrl, gain["period"], temperature)
    ring_psd = ring_phase_noise(runs, corner, isf, -gain["gain"] / isf["iring"], temperature)
    path = path_noise(runs, corner, vctrl, gain["rload"], isf["vring"], isf["iring"], temperature)
    refbuf = refbuf_jitter(runs, corner, temperature)
    return Measurements(corner, Path(folder), gain, isf, ring_psd, path, refbuf, header_value(header, "temp"),
                        header_value(header, "rscale"), header_value(header, "cscale"), sum(runs.cpu.values()))


def budget(measured, open_loop_gain=None, filter_values=None, detector_td_s=DETECTOR_TD_S, pushing_hz_per_v=None,
           supply_noise_v_rthz=SUPPLY_NOISE_V_RTHZ):
    """Jitter budget from the measurements.

    open_loop_gain is a callable of frequency (Hz) giving the loop's L(f); by
    default it is built from the loop equations with the measured Kvco, Ip
    and ring current pole. filter_values holds resistance, c1 and c2 as placed
    at the corner, by default the plan's values scaled to the corner. With
    pushing_hz_per_v, the supply noise is estimated beside the total.
    """
    gain, isf, path = measured.gain, measured.isf, measured.path
    notes = []

    # place every source on the budget's grid
    grid = jitter.grid()
    freq, carrier, kvco = path["freq"], isf["carrier"], gain["kvco"]
    reference_hz = carrier / DIVIDE
    relative = interpolate_loglog(freq, path["iring_psd"], grid) / path["iring"] ** 2
    duty = detector_td_s * carrier / DIVIDE
    if filter_values is None:
        filter_values = {"resistance": PLAN_FILTER["resistance"] * measured.rscale,
                         "c1": PLAN_FILTER["c1"] * measured.cscale, "c2": PLAN_FILTER["c2"] * measured.cscale}
        notes.append("filter values of the plan, scaled to the corner")
    resistance, c1, c2 = filter_values["resistance"], filter_values["c1"], filter_values["c2"]
    refbuf_ps = measured.refbuf["sigma_s"] * 1e12
    sources = [
        jitter.Source("ring", "oscillator", interpolate_loglog(NOISE_FREQUENCIES_HZ, measured.ring_psd, grid),
                      "ISF from charge kicks and .noise of the devices on the taps"),
        jitter.Source("ringsrc", "oscillator", jitter.current_noise_phase_psd(grid, carrier, gain["gain"], relative),
                      ".noise of the ring current from ringsrc and bias, through d ln f / d ln IRING"),
        jitter.Source("vmid", "control", interpolate_loglog(freq, path["vmid_psd"], grid),
                      ".noise of VMID, through Kvco"),
        jitter.Source("filter_resistor", "control",
                      jitter.resistor_noise_at_control(grid, resistance, c1, c2, measured.celsius),
                      "4kTR of the filter resistor, analytic"),
        jitter.Source("pdvi", "detector", duty * interpolate_loglog(freq, path["up_psd"] + path["dn_psd"], grid),
                      f".noise of the UP and DN currents when on, times the on time of the measured td = "
                      f"{detector_td_s * 1e12:.1f} ps a reference cycle"),
        jitter.Source("refbuf", "reference", jitter.edge_jitter_psd(grid, reference_hz, refbuf_ps * 1e-12),
                      f".noise of refbuf at its switching point, {refbuf_ps * 1e3:.1f} fs rms an edge, "
                      "shaped like the reference"),
        jitter.Source("reference_allowance", "reference", jitter.phase_floor_psd(grid, REFERENCE_FLOOR_DBC),
                      f"allowance, not simulated: a {REFERENCE_FLOOR_DBC:.0f} dBc/Hz floor of the reference source"),
        jitter.Source("dividers_allowance", "reference",
                      jitter.edge_jitter_psd(grid, reference_hz, DIVIDER_EDGE_PS * 1e-12),
                      f"allowance, not simulated: {DIVIDER_EDGE_PS} ps rms white edge jitter of I at the detector, "
                      "shaped like the reference"),
    ]
    allowances = [jitter.Allowance("buffers_allowance", BUFFERS_PS,
                                   f"allowance, not simulated: {BUFFERS_PS} ps rms of the output buffers, "
                                   "added after the loop")]

    # close the loop and integrate
    kpd = path["ip"] / math.pi
    if open_loop_gain is None:
        open_loop_gain = jitter.charge_pump_open_loop(kpd, kvco, resistance, c1, c2, DIVIDE, path["pole_hz"])
        notes.append("open-loop gain from the loop equations with the measured Kvco, Ip and ring current pole")
    impedance = lambda f: jitter.filter_impedance(f, resistance, c1, c2)  # noqa: E731
    result = jitter.integrate(grid, sources, open_loop_gain, carrier, DIVIDE, kvco, kpd, impedance, allowances)
    write_phase_noise(measured.folder / "phase_noise.txt", grid, sources, result)

    # add the stated supply noise through the pushing, beside the estimate
    supply = None
    if pushing_hz_per_v is not None:
        psd = jitter.supply_noise_phase_psd(grid, pushing_hz_per_v, supply_noise_v_rthz)
        supply = jitter.integrate(grid, [jitter.Source("supply", "oscillator", psd)], open_loop_gain, carrier,
                                  DIVIDE, kvco, kpd, impedance).shares_ps["supply"]

    # figures at 1 MHz
    one_mhz = np.array([1e6])
    relative_1mhz = math.sqrt(interpolate_loglog(freq, path["iring_psd"], one_mhz)[0]) / path["iring"]
    ring_1mhz = float(jitter.dbc_from_phase_psd(interpolate_loglog(NOISE_FREQUENCIES_HZ, measured.ring_psd,
                                                                   one_mhz))[0])
    source_1mhz = jitter.current_noise_dbc(carrier, gain["gain"], relative_1mhz, 1e6)
    figures = {
        "f_ghz": carrier / 1e9,
        "iring_ma": path["iring"] * 1e3,
        "dlnf_dlni": gain["gain"],
        "kvco_ghz_per_v": kvco / 1e9,
        "ring_load_ohm": gain["rload"],
        "ring_current_pole_mhz": path["pole_hz"] / 1e6,
        "vring_isf_fs_per_fc": -gain["gain"] / path["iring"],
        "vmid_v": path["vmid"],
        "ip_ua": path["ip"] * 1e6,
        "iring_noise_pa_rthz": relative_1mhz * path["iring"] * 1e12,
        "ringsrc_noise_dbc": source_1mhz,
        "ring_noise_dbc": ring_1mhz,
        "ring_ringsrc_noise_dbc": 10 * math.log10(10 ** (ring_1mhz / 10) + 10 ** (source_1mhz / 10)),
        "isf_peak_fs_per_fc": float(np.max(np.abs(isf["isf"]))),
        "isf_scatter_pct": isf["scatter_pct"],
        "refbuf_edge_fs": refbuf_ps * 1e3,
        "detector_td_ps": detector_td_s * 1e12,
        "phase_margin_deg": jitter.check_open_loop(grid, open_loop_gain(grid)),
        "jitter_rms_ps": result.total_ps,
    }
    for name, value in result.shares_ps.items():
        figures[f"jitter_{name}_ps"] = value
    if supply is not None:
        figures["supply_noise_nv_rthz"] = supply_noise_v_rthz * 1e9
        figures["jitter_supply_ps"] = supply
        figures["jitter_with_supply_noise_ps"] = math.hypot(result.total_ps, supply)
        notes.append(f"jitter_with_supply_noise_ps adds a white supply noise of {supply_noise_v_rthz * 1e9:.0f} "
                     f"nV/sqrt(Hz) through the measured pushing of {pushing_hz_per_v / 1e9:.3f} GHz/V")
    return Estimate(figures, result, measured.cpu_s, notes)


def estimate(corner, folder, band, vctrl, open_loop_gain=None, filter_values=None, temperature=None,
             detector_td_s=DETECTOR_TD_S, report=print, pushing_hz_per_v=None):
    """Jitter estimate at one corner, band and VCTRL, from simulated sensitivities and device noise."""
    measured = measure_sources(corner, folder, band, vctrl, temperature, report)
    return budget(measured, open_loop_gain, filter_values, detector_td_s, pushing_hz_per_v)


def report_lines(result):
    """The estimate as a bench prints it: its caveat, notes, each source's share and the figures."""
    lines = ["The jitter and phase-noise figures are estimates from simulated sensitivities and device noise of "
             "the schematic, 10 kHz to 100 MHz, because ngspice has no periodic noise analysis."]
    lines += [f"note: {note}" for note in result.notes]
    lines += [f"  {name}: {result.budget.shares_ps[name]:.3f} ps, {result.budget.percent(name):.1f} % "
              f"of the variance ({note})" for name, note in result.budget.notes.items()]
    lines += [f"{name} = {value:.4f}" for name, value in result.figures.items()]
    return lines


def write_phase_noise(path, grid, sources, budget):
    """Free-running and closed-loop phase noise of each source, for the datasheet plots."""
    columns = [grid]
    names = ["offset_hz"]
    for source in sources:
        if source.kind == "oscillator":
            columns.append(jitter.dbc_from_phase_psd(np.maximum(source.psd, 1e-30)))
            names.append(f"{source.name}_free_dbc")
    for name, psd in budget.output_psd.items():
        columns.append(jitter.dbc_from_phase_psd(np.maximum(psd, 1e-30)))
        names.append(f"{name}_closed_dbc")
    np.savetxt(path, np.column_stack(columns)[::10], fmt="%.6g", header=" ".join(names) +
               "\nestimate from simulated sensitivities and device noise; dBc/Hz single sideband")
