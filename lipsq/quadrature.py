"""Quadrature bench decks and measurements."""

import re
from pathlib import Path

import numpy as np

from lipsq import measure, mismatch, spice
from lipsq.mismatch import SIGMA_ONE_FIN_V, subcircuits

LOAD = "10f"
VCTRL_OHM = 100
# Codes and enables come from logic outputs of about 1 kohm.
CODE_OHM = 1000
CELLS = ["bias", "ringsrc", "ring", "clkbuf"]
TAPS = 8
OUTPUT_TAPS = [0, 2, 4, 6]
OUTPUT_NAMES = ["CK0", "CK90", "CK180", "CK270"]
# Run lengths: tuning runs from a running start, and measurement runs from the settled state
TUNE_S = 1.2e-9
TUNE_SKIP_S = 0.6e-9
# rising edges a frequency run must hold, and how often its window may double
TUNE_EDGES = 3
TUNE_LONGER = 3
START_S = 2.4e-9
RUN_S = 0.9e-9
SETTLED_S = 8.0e-9
SKIP_S = 0.25e-9
# Maximum time step. At 2 ps the seeds give the spacings of a 1 ps run within
# 0.03 deg at tt and ff, once their edges are found on a cubic through the samples.
STEP_S = 2e-12
PROBE_V = 0.005
NEWTON_STEPS = 4
NEWTON_TOLERANCE_V = 50e-6
# The bias and ringsrc take no offsets, because their mismatch moves only the
# frequency at a fixed band and VCTRL, which the band search and the loop take
# out. Every seed then runs at the set frequency.
SCOPES = {"all": ("ring", "clkbuf"), "ring": ("ring",), "buffers": ("clkbuf",), "none": ()}

# Instances of one copy, in the order of the mismatch draw
INSTANCES = [("Xbias", "bias"), ("Xsrc", "ringsrc"), ("Xring", "ring")] + [
    (f"Xbuf{tap}", "clkbuf") for tap in range(TAPS)]

# Nets of the copy on each port, by port name
PORTS = {
    "bias": {"VDD": "VDD", "VSS": "VSS", "EN": "en", "SETTLE": "settle", "VMID": "vmid", "ICOARSE": "icoarse"},
    "ringsrc": {"VDD": "VDD", "VSS": "VSS", "VCTRL": "vctrl", "VMID": "vmid", "ICOARSE": "icoarse",
                "EN": "en", "VRING": "vring", "IPB": "ipb", "INB": "inb"},
    "ring": {"VRING": "vring", "VSS": "VSS", **{f"B{bit}": f"b{bit}" for bit in range(4)},
             **{f"P{tap}": f"p{tap}" for tap in range(TAPS)}},
}


def draw(seed, cells, scope="all"):
    """Threshold offsets of every device of one copy, by instance, from the copy's own seed."""
    if scope not in SCOPES:
        raise ValueError(f"unknown mismatch scope {scope!r}")
    return mismatch.draw(seed, cells, INSTANCES, SCOPES[scope])


def connect(cell, ports, tap=None):
    nets = PORTS.get(cell, {"VDD": "VDD", "VSS": "VSS", "IN": f"p{tap}", "OUT": f"o{tap}"})
    return mismatch.connect(cell, ports, nets, "quadrature deck")


def copy_text(name, cells, offsets):
    """Subcircuit of one copy (bias, ringsrc, ring and eight loaded buffers) with its own devices."""
    definitions = []
    lines = [f".subckt {name} VDD VSS VCTRL B0S B1S B2S B3S ENS SETTLES"]

    # codes, enables and control voltage through their source resistance
    for bit in range(4):
        lines.append(f"Rb{bit} B{bit}S b{bit} {CODE_OHM}")
    lines.append(f"Ren ENS en {CODE_OHM}")
    lines.append(f"Rsettle SETTLES settle {CODE_OHM}")
    lines.append(f"Rctl VCTRL vctrl {VCTRL_OHM}")

    # give every instance its own devices
    for instance, cell in INSTANCES:
        tap = int(instance[4:]) if cell == "clkbuf" else None
        definition, local = mismatch.local_cell(cells, cell, f"{cell}_{name}_{instance[1:].lower()}",
                                                offsets[instance])
        if definition:
            definitions.append(definition)
        lines.append(f"{instance} {connect(cell, cells[cell].ports, tap)} {local}")

    # load every buffer alike, and the nets between blocks with wire
    for tap in range(TAPS):
        lines.append(f"Cload{tap} o{tap} VSS {LOAD}")
    for net in ["b0", "b1", "b2", "b3", "en", "settle", "vctrl", "vmid", "icoarse", "ipb", "inb"]:
        lines.append(f"Cw{net} {net} VSS {{0.15f*wire}}")
    lines.append(f".ends {name}")
    return "\n".join(definitions + lines)


def deck(header, netlist_text, copies, band, vdd, stop, start=0.0, probes=(), state=False):
    """Transient deck of independent copies at one band.

    copies maps a copy name to (VCTRL, offsets, initial node voltages). The
    run keeps samples from start on at a step of STEP_S at most, writes the
    probes to wave0.txt and on, a hundred a file, and with state every node
    to state.raw. Without state only the probes are kept.
    """
    cells = subcircuits(netlist_text)
    lines = ["Quadrature of the ring and tap buffers", header, netlist_text]
    for name, (_, offsets, _) in copies.items():
        lines.append(copy_text(f"quad_{name}", cells, offsets))

    # supply, codes and enables
    lines.append(f"Vdd vdd 0 {vdd}")
    for bit in range(4):
        lines.append(f"Vb{bit} b{bit}s 0 {vdd if (band >> bit) & 1 else 0}")
    lines.append(f"Ven ens 0 {vdd}")
    lines.append("Vsettle settles 0 0")

    # each copy with its own control voltage and start
    initial = []
    for name, (vctrl, _, nodes) in copies.items():
        lines.append(f"Vctrl_{name} vctrl_{name} 0 {vctrl:.6f}")
        lines.append(f"X{name} vdd 0 vctrl_{name} b0s b1s b2s b3s ens settles quad_{name}")
        initial += [f"v(x{name}.{node})={value:.7g}" for node, value in nodes.items()]
    for first in range(0, len(initial), 6):
        lines.append((".ic " if first == 0 else "+ ") + " ".join(initial[first:first + 6]))

    # run and write
    # Every node is shunted by 1 Tohm, because the AC-coupled buffer inputs
    # otherwise stall the first gmin step.
    if probes and not state:
        for first in range(0, len(probes), 100):
            lines.append(".save " + " ".join(probes[first:first + 100]))
    lines += [
        ".option method=trap rshunt=1e12 klu",
        f".tran {STEP_S:.3e} {stop:.6e} {start:.6e} {STEP_S:.3e}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
    ]
    if probes:
        for first in range(0, len(probes), 100):
            lines.append(f"wrdata wave{first // 100}.txt " + " ".join(probes[first:first + 100]))
    if state:
        lines += ["set filetype=ascii", "write state.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_waves(folder, parts):
    """Probed traces by name, from the wrdata files of one run."""
    waves = {}
    for part in range(parts):
        path = Path(folder) / f"wave{part}.txt"
        if not path.is_file():
            raise spice.SpiceError(f"no waveform written in {folder}")
        names = path.read_text().split("\n", 1)[0].split()
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except ValueError as error:
            raise spice.SpiceError(f"waveform {path} is garbled") from error
        if data.shape[1] != len(names) or data.shape[0] < 10 or names[0] != "time":
            raise spice.SpiceError(f"waveform {path} is garbled")
        waves["time"] = data[:, 0]
        waves.update({name: data[:, column] for column, name in enumerate(names) if column})
    return waves


def read_state(path, copy):
    """Node voltages of one copy at the last point of an ASCII raw file, keyed without the copy's prefix."""
    prefix = f"v(x{copy}."
    state = {name[len(prefix):-1]: value for name, value in spice.last_point(path).items()
             if name.startswith(prefix) and "#" not in name}
    if not state:
        raise spice.SpiceError(f"state file {path} holds no node of copy {copy}")
    return state


def running_start(vring=0.42):
    """Tap voltages of a running ring, P0 at its peak and each tap 45 degrees later."""
    return {f"p{tap}": vring / 2 * (1 + np.cos(np.pi * tap / 4)) for tap in range(TAPS)}


# Threshold check of the kit's delvtrand

THRESHOLD_DECK = """Threshold shift by delvtrand
HEADER
Vd d 0 {vdd}
Vgn gn 0 GATE
Vgns gns 0 GATE_SHIFTED
Vn0 dn0 d 0
Vn1 dn1 d 0
Vn2 dn2 d 0
Nn0 dn0 gn 0 0 nmos_lvt l=20n nfin=1
Nn1 dn1 gns 0 0 nmos_lvt l=20n nfin=1 delvtrand=-SHIFT
Nn2 dn2 gns 0 0 nmos_lvt l=20n nfin=1
Vs s 0 {vdd}
Vgp gp 0 {vdd-GATE}
Vgps gps 0 {vdd-GATE_SHIFTED}
Vp0 dp0 0 0
Vp1 dp1 0 0
Vp2 dp2 0 0
Np0 dp0 gp s s pmos_lvt l=20n nfin=1
Np1 dp1 gps s s pmos_lvt l=20n nfin=1 delvtrand=-SHIFT
Np2 dp2 gps s s pmos_lvt l=20n nfin=1
.op
.control
run
print i(vn0) i(vn1) i(vn2) i(vp0) i(vp1) i(vp2)
.endc
.end
"""


def threshold_deck(header, gate=0.35, shift=SIGMA_ONE_FIN_V):
    """One NMOS and one PMOS: plain, gate raised by shift, and gate raised with delvtrand = -shift.

    In this kit a positive delvtrand lowers the threshold magnitude of both
    kinds, so the raised gate is matched by a negative one. The sign does not
    matter to a draw that is symmetric about zero.
    """
    replace = {"GATE_SHIFTED": f"{gate + shift:.4f}", "GATE": f"{gate:.4f}", "SHIFT": f"{shift:.4f}"}
    text = THRESHOLD_DECK
    for key, value in replace.items():
        text = text.replace(key, value)
    return text.replace("HEADER", header)


def threshold_errors(log):
    """Relative current error of delvtrand against the gate shift, and the current step of the shift itself.

    A delvtrand that moves the threshold by exactly its value gives no error;
    a kit that ignores it gives an error as large as the step.
    """
    currents = {}
    for name in ["vn0", "vn1", "vn2", "vp0", "vp1", "vp2"]:
        found = re.search(rf"^i\({name}\)\s*=\s*(\S+)", log, re.MULTILINE)
        if not found:
            raise spice.SpiceError(f"threshold check printed no current of {name}")
        currents[name] = abs(float(found.group(1)))
    results = {}
    for kind in ["n", "p"]:
        plain, shifted, raised = (currents[f"v{kind}{index}"] for index in range(3))
        if plain <= 0:
            raise spice.SpiceError("threshold check device carries no current")
        results[kind] = (abs(shifted / plain - 1), raised / plain - 1)
    return results


# Measurements

def cycle_mean(time, value, start, stop):
    """Mean of a trace from start to stop, the ends interpolated."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(value)) and np.all(np.diff(time) > 0)):
        raise ValueError("trace holds a non-finite value or time that does not rise")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError("averaging window lies outside the trace")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2 / (stop - start))


def crossings(time, value, level, edge="rise"):
    """Times where the trace crosses level, on a cubic through the two samples each side.

    A straight line between samples 2 ps apart moved the spacings of a 5 GHz
    run at ff by up to 0.07 deg from those of a 1 ps run, the cubic by 0.03 deg.
    A crossing next to either end of the trace keeps the straight line.
    """
    linear = measure.crossings(time, value, level, edge)
    time, value = measure._trace(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    inner = (index >= 1) & (index + 2 < time.size)
    found = linear.copy()
    if not np.any(inner):
        return found
    left = index[inner]
    nodes = np.stack([time[left + shift] for shift in (-1, 0, 1, 2)])
    values = np.stack([value[left + shift] for shift in (-1, 0, 1, 2)]) - level

    # refine the straight-line estimate by Newton steps on the Lagrange cubic
    estimate = linear[inner]
    for _ in range(6):
        total = np.zeros_like(estimate)
        slope = np.zeros_like(estimate)
        for j in range(4):
            term = np.ones_like(estimate)
            derivative = np.zeros_like(estimate)
            for k in range(4):
                if k != j:
                    span = nodes[j] - nodes[k]
                    derivative = derivative * (estimate - nodes[k]) / span + term / span
                    term = term * (estimate - nodes[k]) / span
            total += values[j] * term
            slope += values[j] * derivative
        usable = slope != 0
        estimate = np.where(usable, estimate - np.where(usable, total, 0) / np.where(usable, slope, 1), estimate)
    refined = np.clip(estimate, time[left], time[left + 1])
    found[inner] = np.where(np.isfinite(refined), refined, linear[inner])
    return found


def _edges(edges):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("an output needs at least two edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges must be finite and rise in time")
    return edges


def spacings_deg(rises, start, stop, cycles=2):
    """Mean spacing from each output's rising edge to the next output's, in degrees of the local period.

    rises holds the rising edges of CK0, CK90, CK180 and CK270. A spacing
    starts at an edge of one output inside the window, ends at the next edge
    of the following output, and is taken against the period to that output's
    own next edge. CK270 is followed by CK0.
    """
    if len(rises) != 4:
        raise ValueError("spacings need four outputs")
    trains = [_edges(train) for train in rises]
    spacings = []
    for index, train in enumerate(trains):
        following = trains[(index + 1) % 4]
        values = []
        for first, second in zip(train[:-1], train[1:]):
            if first < start or second > stop:
                continue
            after = following[following > first]
            if after.size == 0 or after[0] > second:
                raise ValueError(f"{OUTPUT_NAMES[(index + 1) % 4]} has no edge in a period of "
                                 f"{OUTPUT_NAMES[index]}")
            values.append(360 * (after[0] - first) / (second - first))
        if len(values) < cycles:
            raise ValueError(f"{OUTPUT_NAMES[index]} has {len(values)} whole cycles in the window, "
                             f"fewer than {cycles}")
        spacings.append(np.mean(values))
    return np.array(spacings)


def duty_pct(rises, falls, start, stop, cycles=2):
    """Mean high time of one output over its whole periods in the window, in percent."""
    rises, falls = _edges(rises), _edges(falls)
    values = []
    for first, second in zip(rises[:-1], rises[1:]):
        if first < start or second > stop:
            continue
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise ValueError("an output period holds no single falling edge")
        values.append(100 * (fall[0] - first) / (second - first))
    if len(values) < cycles:
        raise ValueError(f"{len(values)} whole cycles in the window, fewer than {cycles}")
    return float(np.mean(values))


def worst(values):
    """Largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst needs finite values")
    return float(np.max(np.abs(values)))


def three_sigma(values):
    """Mean plus three sample standard deviations."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("three sigma needs two or more finite values")
    return float(np.mean(values) + 3 * np.std(values, ddof=1))


def corrected_spacings(spacings, duties, drives, period, delay_per_drive, duty_per_drive):
    """Spacings and duties taken back to the settled input coupling of each buffer, to first order.

    A drive is the mean of the first inverter's output less its input; it is
    zero once the coupling capacitor has settled, and the calibration on the
    nominal copy gives the delay and duty that each volt of it costs.
    """
    spacings, duties, drives = (np.asarray(values, dtype=float) for values in (spacings, duties, drives))
    if not (spacings.shape == duties.shape == drives.shape == (4,)) or period <= 0:
        raise ValueError("a correction needs four spacings, duties and drives and a positive period")
    phase = -360 * delay_per_drive * drives / period
    return spacings + np.roll(phase, -1) - phase, duties - duty_per_drive * drives


class Runner:
    """Deck runs of one corner, with the ngspice CPU time of each."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.vdd = spice.corners_vdd(corner)
        self.header = spice.header(corner)
        self.netlist = spice.netlist(CELLS)
        self.cells = subcircuits(self.netlist)
        self.zero = draw(0, self.cells, "none")
        self.cpu = {}

    def simulate(self, name, copies, band, stop, start=0.0, probes=(), state=False):
        text = deck(self.header, self.netlist, copies, band, self.vdd, stop, start, list(probes), state)
        folder = self.folder / name
        try:
            _, cpu = spice.run_timed(text, folder, "deck")
        except spice.SpiceError as error:
            # gmin stepping met a NaN in the device model at ss_cold, and 1 GOhm shunts
            # found the point
            if "operating point" not in str(error).lower():
                raise
            (folder / "deck.log").rename(folder / "gmin_stepping.log")
            print(f"  {name}: operating point failed, rerun with 1 GOhm shunts", flush=True)
            _, cpu = spice.run_timed(spice.shunted(text), folder, "deck")
        self.cpu[name] = cpu
        waves = read_waves(folder, -(-len(probes) // 100)) if probes else {}
        return waves, folder

    def check_threshold(self):
        """Relative errors of delvtrand against a gate shift, NMOS and PMOS."""
        log, cpu = spice.run_timed(threshold_deck(self.header), self.folder / "threshold", "deck")
        self.cpu["threshold"] = cpu
        return threshold_errors(log)

    def frequencies(self, name, band, voltages):
        """Ring frequency at each VCTRL, from a running start, on tap P0 over the last cycles.

        A slow band may show fewer than TUNE_EDGES rising edges in the window,
        so the window is doubled, at most TUNE_LONGER times, until it holds them.
        """
        copies = {f"f{index}": (volts, self.zero, running_start()) for index, volts in enumerate(voltages)}
        probes = [f"v(x{copy}.p0)" for copy in copies]
        window = TUNE_S - TUNE_SKIP_S
        for _ in range(TUNE_LONGER + 1):
            waves, _ = self.simulate(name, copies, band, TUNE_SKIP_S + window, TUNE_SKIP_S - 0.2e-9, probes)
            found = []
            for copy in copies:
                trace = waves[f"v(x{copy}.p0)"]
                level = cycle_mean(waves["time"], trace, waves["time"][0], waves["time"][-1])
                edges = crossings(waves["time"], trace, level)
                found.append(edges[edges >= TUNE_SKIP_S])
            if all(edges.size >= TUNE_EDGES for edges in found):
                return [measure.frequency(edges) for edges in found]
            window *= 2
        raise spice.SpiceError(f"{name}: fewer than {TUNE_EDGES} edges in {window / 2 * 1e9:.1f} ns")

    def measure_copy(self, waves, copy, start, stop):
        """Spacings, duties, drives and period of one copy's outputs over whole periods in the window."""
        time = waves["time"]
        rises, falls = [], []
        for tap in OUTPUT_TAPS:
            trace = waves[f"v(x{copy}.o{tap})"]
            rises.append(crossings(time, trace, self.vdd / 2, "rise"))
            falls.append(crossings(time, trace, self.vdd / 2, "fall"))
        spacings = spacings_deg(rises, start, stop)
        duties = np.array([duty_pct(rise, fall, start, stop) for rise, fall in zip(rises, falls)])
        whole = rises[0][(rises[0] >= start) & (rises[0] <= stop)]
        if whole.size < 2:
            raise ValueError(f"copy {copy} has no whole period in the window")
        drives = np.array([
            cycle_mean(time, waves[f"v(x{copy}.xbuf{tap}.inverted)"] - waves[f"v(x{copy}.xbuf{tap}.gate)"],
                       whole[0], whole[-1]) for tap in OUTPUT_TAPS])
        period = (whole[-1] - whole[0]) / (whole.size - 1)
        return {"spacings": spacings, "duties": duties, "drives": drives, "period": period, "rises": rises,
                "window": (whole[0], whole[-1])}

    def drives(self, waves, copy, window):
        """Coupling drive of every buffer of one copy over a window of whole periods."""
        return np.array([
            cycle_mean(waves["time"], waves[f"v(x{copy}.xbuf{tap}.inverted)"] - waves[f"v(x{copy}.xbuf{tap}.gate)"],
                       *window) for tap in range(TAPS)])

    def delays(self, waves, copy, start, stop):
        """Mean delay from each output tap's rising crossing of its own mean to the buffer's rising output."""
        time = waves["time"]
        found = []
        for tap in OUTPUT_TAPS:
            tap_trace = waves[f"v(x{copy}.p{tap})"]
            level = cycle_mean(time, tap_trace, max(start, time[0]), min(stop, time[-1]))
            inputs = crossings(time, tap_trace, level, "rise")
            outputs = crossings(time, waves[f"v(x{copy}.o{tap})"], self.vdd / 2, "rise")
            pairs = [edge - inputs[inputs < edge][-1] for edge in outputs
                     if start <= edge <= stop and np.any(inputs < edge)]
            if not pairs:
                raise ValueError(f"copy {copy} has no buffer delay at tap {tap}")
            found.append(np.mean(pairs))
        return np.array(found)

    def settle(self, band, vctrl):
        """Nominal state in its periodic steady state, with the calibration of the coupling drive.

        The ring reaches its frequency within a few cycles from a running start,
        but each buffer's coupling capacitor settles over several nanoseconds.
        Its charge is set instead by Newton steps on the gate voltages of the
        start state, each step from a pair of short runs, plain and with every
        gate raised by PROBE_V.
        """
        copies = {"n": (vctrl, self.zero, running_start())}
        waves, folder = self.simulate("start", copies, band, START_S, TUNE_SKIP_S - 0.2e-9, ["v(xn.p0)"], state=True)
        time, trace = waves["time"], waves["v(xn.p0)"]
        edges = crossings(time, trace, cycle_mean(time, trace, time[0], time[-1]))
        frequency = measure.frequency(edges[edges >= TUNE_SKIP_S])
        state = read_state(folder / "state.raw", "n")
        steps = []
        for step in range(NEWTON_STEPS):
            raised = dict(state)
            for tap in range(TAPS):
                raised[f"xbuf{tap}.gate"] += PROBE_V
            copies = {"n": (vctrl, self.zero, state), "p": (vctrl, self.zero, raised)}
            probes = output_probes("n", range(TAPS), ring=True) + output_probes("p", range(TAPS), ring=True)
            waves, _ = self.simulate(f"settle{step}", copies, band, RUN_S, SKIP_S - 50e-12, probes)
            plain = self.measure_copy(waves, "n", SKIP_S, RUN_S)
            high = self.measure_copy(waves, "p", SKIP_S, RUN_S)
            drive_plain = self.drives(waves, "n", plain["window"])
            drive_high = self.drives(waves, "p", plain["window"])
            slope = float(np.mean(drive_high - drive_plain)) / PROBE_V
            if slope >= 0:
                raise spice.SpiceError("raising the buffer gates did not lower their coupling drive")
            offsets = drive_plain / slope
            steps.append(float(np.max(np.abs(offsets))))
            for tap in range(TAPS):
                state[f"xbuf{tap}.gate"] -= offsets[tap]
            if steps[-1] < NEWTON_TOLERANCE_V:
                break
        else:
            raise spice.SpiceError(f"buffer coupling did not settle in {NEWTON_STEPS} Newton steps "
                                   f"(last {steps[-1] * 1e3:.3f} mV)")
        drive_step = float(np.mean(high["drives"] - plain["drives"]))
        delay_step = float(np.mean(self.delays(waves, "p", SKIP_S, RUN_S) - self.delays(waves, "n", SKIP_S, RUN_S)))
        calibration = {"delay_per_drive": delay_step / drive_step,
                       "duty_per_drive": float(np.mean(high["duties"] - plain["duties"])) / drive_step}
        spacings, duties = corrected_spacings(plain["spacings"], plain["duties"], plain["drives"], plain["period"],
                                              calibration["delay_per_drive"], calibration["duty_per_drive"])
        nominal = {"errors": spacings - 90, "duty_errors": duties - 50, "frequency": 1 / plain["period"],
                   "start_frequency": frequency, "steps": steps}
        return state, calibration, nominal

    def seeds(self, name, band, vctrl, state, seeds, scope, calibration):
        """Quadrature and duty errors of one copy a seed, each with its own devices, from the settled state."""
        copies = {f"s{seed:02d}": (vctrl, draw(seed, self.cells, scope), state) for seed in seeds}
        probes = [probe for copy in copies for probe in output_probes(copy)]
        waves, _ = self.simulate(name, copies, band, RUN_S, SKIP_S - 50e-12, probes)
        results = []
        for seed, copy in zip(seeds, copies):
            found = self.measure_copy(waves, copy, SKIP_S, RUN_S)
            spacings, duties = corrected_spacings(found["spacings"], found["duties"], found["drives"],
                                                  found["period"], calibration["delay_per_drive"],
                                                  calibration["duty_per_drive"])
            results.append({"seed": seed, "errors": spacings - 90, "duty_errors": duties - 50,
                            "raw_errors": found["spacings"] - 90, "frequency": 1 / found["period"],
                            "correction": worst(spacings - found["spacings"])})
        return results


def output_probes(copy, taps=OUTPUT_TAPS, ring=False):
    probes = []
    for tap in taps:
        probes += [f"v(x{copy}.o{tap})", f"v(x{copy}.xbuf{tap}.gate)", f"v(x{copy}.xbuf{tap}.inverted)"]
        if ring:
            probes.append(f"v(x{copy}.p{tap})")
    return probes


def settled_errors(runner, band, vctrl, state, seeds, scope="all"):
    """Spacing errors of long runs from the same start, uncorrected, over their last nanosecond.

    The coupling drive has then decayed by several time constants, so these
    check the first-order correction of the short runs.
    """
    copies = {f"s{seed:02d}": (vctrl, draw(seed, runner.cells, scope), state) for seed in seeds}
    probes = [probe for copy in copies for probe in output_probes(copy)]
    waves, _ = runner.simulate("settled", copies, band, SETTLED_S, SETTLED_S - 1.3e-9, probes)
    found = {}
    for seed, copy in zip(seeds, copies):
        spacings = runner.measure_copy(waves, copy, SETTLED_S - 1.0e-9, SETTLED_S)["spacings"]
        found[seed] = spacings - 90
    return found
