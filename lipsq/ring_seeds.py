"""Ring current over mismatch seeds of bias and ringsrc."""

import math
import re
from dataclasses import dataclass

import numpy as np

from lipsq import mismatch, quadrature, ring, spice, tuning

SEEDS = tuple(range(1, 21))
NOMINAL_SEED = 0
CELLS = ["bias", "ringsrc", "lpf"]
# bias and ringsrc come first in the quadrature bench's draw, so a seed gives
# them the same offsets in both benches
INSTANCES = [("Xbias", "bias"), ("Xsrc", "ringsrc")]
SCOPE = ("bias", "ringsrc")
SIGMAS = 3.0
# Copies of one Bias-step deck. Breakpoints every 20 ps hold the step short for
# the first 2 ns after BIAS_EN rises and 0.5 ns is the largest step after them,
# because at a 0.5 ns step throughout the step collapsed 0.4 ns after the edge
# at ff, and a 50 ps step throughout cost 28 s a deck there against 13 s. A
# deck whose step still collapses is rerun with both ten times finer.
STEP_COPIES = 7
STEP_MAX_S = 0.5e-9
GUARD_STEP_S = 20e-12
GUARD_S = 2e-9
STEP_DIVIDERS = (1, 10)
# At 102.4 ns the step collapsed at SETTLE falling at tt even ten times finer,
# and breakpoints every EDGE_POINT_S across the edge let it through.
EDGE_BEFORE_S = 0.1e-9
EDGE_AFTER_S = 0.2e-9
# BIAS_EN falls this long after the Bias step, and the ring current is read
# this long after that
DISABLE_AFTER_S = 100e-9
DISABLE_RUN_S = 1e-6
PRINT_CHUNK = 40
NODESET_CHUNK = 8

PORTS = {
    "bias": {"VDD": "vdd", "VSS": "0", "EN": "bias_en", "SETTLE": "settle", "VMID": "vmid", "ICOARSE": "icoarse"},
    "ringsrc": {"VDD": "vdd", "VSS": "0", "VCTRL": "vctrl", "VMID": "vmid", "ICOARSE": "icoarse",
                "EN": "bias_en", "VRING": "vring", "IPB": "ipb", "INB": "inb"},
    "lpf": {"VCTRL": "vctrl", "VMID": "vmid", "PRESET": "preset", "VSS": "0"},
}
CORNER = (None, None)


class SeedError(spice.SpiceError):
    pass


def point_name(band, vctrl):
    """Name of a point of the ring, vctrl None where the filter presets VCTRL to VMID."""
    return f"b{band:02d}_" + ("preset" if vctrl is None else f"{vctrl * 1000:.0f}mv")


@dataclass(frozen=True)
class Load:
    """The ring as its load line on VRING, VRING = v0 + ohm * IRING, at one band and VCTRL."""
    band: int
    vctrl: float | None
    v0: float
    ohm: float

    @property
    def name(self):
        return point_name(self.band, self.vctrl)


# Load line and current gain of a band

def load_slope(vrings, irings):
    """Slope of VRING against IRING over a band's points, least squares, in ohm."""
    vrings, irings = np.asarray(vrings, dtype=float), np.asarray(irings, dtype=float)
    if vrings.ndim != 1 or vrings.shape != irings.shape or vrings.size < 2:
        raise ValueError("a load line needs two or more points of VRING and IRING")
    if not (np.all(np.isfinite(vrings)) and np.all(np.isfinite(irings))) or np.any(irings <= 0):
        raise ValueError("a load line needs finite voltages and positive currents")
    if np.ptp(irings) <= 1e-6 * irings.mean():
        raise ValueError("a load line needs points at different currents")
    slope = float(np.polyfit(irings, vrings, 1)[0])
    if slope <= 0:
        raise ValueError(f"VRING falls as IRING rises ({slope:.2f} ohm)")
    return slope


def current_gains(frequencies, currents):
    """d ln f / d ln IRING of one band at each of its control voltages.

    A point inside takes the slope between its two neighbours, an end point
    the slope to its one neighbour.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != currents.shape or frequencies.size < 2:
        raise ValueError("current gains need two or more points of frequency and current")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(currents))):
        raise ValueError("current gains need finite values")
    if np.any(frequencies <= 0) or np.any(currents <= 0):
        raise ValueError("current gains need positive frequencies and currents")
    log_f, log_i = np.log(frequencies), np.log(currents)
    last = frequencies.size - 1
    gains = []
    for index in range(frequencies.size):
        low, high = max(index - 1, 0), min(index + 1, last)
        if abs(log_i[high] - log_i[low]) < 1e-9:
            raise ValueError("current gains need points at different currents")
        gains.append((log_f[high] - log_f[low]) / (log_i[high] - log_i[low]))
    gains = np.array(gains)
    if np.any(gains <= 0):
        raise ValueError("frequency falls as the ring current rises")
    return gains


def band_shapes(corner):
    """Load-line slope and current gains of every band, from its points at the corner.

    corner maps (band, VCTRL) to the ring run's Point, with every band at
    every voltage of ring.VOLTAGES.
    """
    shapes = {}
    for band in sorted({band for band, _ in corner}):
        found = [corner[band, volts] for volts in ring.VOLTAGES]
        irings = [point.iring for point in found]
        shapes[band] = {"ohm": load_slope([point.vring for point in found], irings),
                        "gains": current_gains([point.frequency for point in found], irings)}
    return shapes


def loads(points, shapes, preset_band=None):
    """Load line of each point through the point itself, at its band's slope.

    points maps (band, VCTRL) to a ring run's Point. With preset_band, the
    band's VMID point also gives the load of VCTRL preset by the filter.
    """
    found = []
    for (band, vctrl), point in points.items():
        if not (point.iring > 0 and math.isfinite(point.vring)):
            raise ValueError(f"{point_name(band, vctrl)}: the ring run gave no usable VRING and IRING")
        ohm = shapes[band]["ohm"]
        found.append(Load(band, vctrl, point.vring - ohm * point.iring, ohm))
    if preset_band is not None:
        middle = next((load for load in found if load.band == preset_band and load.vctrl == ring.VMID), None)
        if middle is None:
            raise ValueError(f"band {preset_band} has no point at VMID for the preset")
        found.append(Load(preset_band, None, middle.v0, middle.ohm))
    return found


def scaled_frequency(frequency, ratio, gain):
    """Frequency of a part whose ring current is ratio times the nominal, through the band's current gain."""
    if not (frequency > 0 and ratio > 0 and gain > 0) or not all(map(math.isfinite, (frequency, ratio, gain))):
        raise ValueError("scaling needs a positive frequency, current ratio and gain")
    return float(frequency * ratio ** gain)


# Statistics over the seeds

def _seed_values(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 3:
        raise ValueError("statistics over seeds need three or more values")
    if not np.all(np.isfinite(values)):
        raise ValueError("a seed has no value")
    return values


def at_sigmas(values, side, sigmas=SIGMAS):
    """Mean plus (side +1) or less (side -1) sigmas sample standard deviations (ddof 1)."""
    if side not in (1, -1):
        raise ValueError("side must be +1 or -1")
    values = _seed_values(values)
    return float(values.mean() + side * sigmas * values.std(ddof=1))


def magnitude_at_sigmas(values, sigmas=SIGMAS):
    """Larger magnitude of the mean less or plus sigmas sample standard deviations.

    A signed figure is judged this way, because the mean plus three sigma of
    its magnitude understates a spread that straddles zero.
    """
    values = _seed_values(values)
    return float(abs(values.mean()) + sigmas * values.std(ddof=1))


def sigma_pct(logs):
    """Sample standard deviation (ddof 1) of natural logs of ratios, in percent."""
    return float(100 * _seed_values(logs).std(ddof=1))


def signed_drift_pct(temperatures, frequencies):
    """Drift over temperature as the span in percent of the mean, negative where the hot end is slower."""
    temperatures = np.asarray(temperatures, dtype=float)
    if temperatures.shape != np.shape(frequencies) or temperatures.size < 2:
        raise ValueError("a drift needs one frequency a temperature")
    order = np.argsort(temperatures)
    values = np.asarray(frequencies, dtype=float)[order]
    drift = tuning.drift_pct(values)
    return float(drift if values[-1] >= values[0] else -drift)


# Figures of one part

def current(currents, condition, seed, band, vctrl):
    """Ring current of a seed at one point of one temperature and supply; a missing one fails."""
    try:
        return currents[condition][seed][point_name(band, vctrl)]
    except KeyError:
        raise SeedError(f"seed {seed} has no ring current at {point_name(band, vctrl)}, {condition}") from None


def ratio(currents, condition, seed, band, vctrl):
    """Ring current of a seed over the nominal part's, at one point of one temperature and supply."""
    return (current(currents, condition, seed, band, vctrl)
            / current(currents, condition, NOMINAL_SEED, band, vctrl))


def part_figures(seed, measured, currents, step_ends, shapes, plan):
    """Range, overlap, fine range, drift, span, tilt, IRING and Bias step of one seed's part.

    measured maps each condition, (temperature, supply) with None for the
    corner's own, to {(band, VCTRL): Point} of the ring runs, and currents
    maps each condition to {seed: {point name: IRING}} of the operating
    points, step_ends each seed to its ring current at the end of the Bias
    step. plan gives the band for 5.0 GHz, the conditions of the four
    temperature and supply ends, (temperature, condition) of each drift
    point, and the band of the Bias step.
    Each point's frequency moves by the seed's current ratio raised to its
    band's d ln f / d ln IRING at the corner, a local slope that holds for
    small moves. At the temperature and supply ends the corner's slope
    stands in for the band's own slope there, which the bench does not
    measure. The slope differs by under a tenth between tt, ss and ff
    (0.59 to 0.69), so a seed's move at an end is good to about a tenth of
    itself.
    """
    def frequency(condition, band, vctrl):
        gain = shapes[band]["gains"][ring.VOLTAGES.index(vctrl)]
        try:
            point = measured[condition][band, vctrl]
        except KeyError:
            raise SeedError(f"no ring run at {point_name(band, vctrl)}, {condition}") from None
        return scaled_frequency(point.frequency, ratio(currents, condition, seed, band, vctrl), gain)

    band = plan["band"]
    bands = sorted(shapes)
    table = np.array([[frequency(CORNER, code, volts) for volts in ring.VOLTAGES] for code in bands])
    lows = [frequency(end, bands[-1], ring.WINDOW[0]) for end in plan["ends"]]
    highs = [frequency(end, bands[0], ring.WINDOW[1]) for end in plan["ends"]]
    holds = [frequency(end, band, ring.VMID) for end in plan["ends"] + [CORNER]]
    temperatures = [temperature for temperature, _ in plan["warm"]]
    warm = [frequency(condition, band, ring.VMID) for _, condition in plan["warm"]]
    hot = dict(plan["warm"])[max(temperatures)]
    cold = dict(plan["warm"])[min(temperatures)]
    tilt = current(currents, hot, seed, band, ring.VMID) / current(currents, cold, seed, band, ring.VMID)
    if seed not in step_ends:
        raise SeedError(f"seed {seed} has no ring current at the end of the Bias step")
    settled = current(currents, CORNER, seed, plan["step_band"], None)
    low_extreme, high_extreme = ring.range_extremes(lows, highs)
    return {
        "iring_log": math.log(ratio(currents, CORNER, seed, band, ring.VMID)),
        "tilt_log": math.log(tilt),
        "f_low": float(table.min()),
        "f_high": float(table.max()),
        "overlap": float(tuning.overlaps_pct(table).min()),
        "fine": float(tuning.fine_range_pct(table).min()),
        "low_extreme": low_extreme,
        "high_extreme": high_extreme,
        "drift": signed_drift_pct(temperatures, warm),
        "span": tuning.span_pct(holds),
        "settle": 100 * (step_ends[seed] / settled - 1),
    }


def row_figures(parts, search_error, spare=ring.SPARE_PCT):
    """Each row's figure at three sample sigmas over the parts, with the sigmas and the hold ledger's terms."""
    def column(name):
        if any(name not in part for part in parts):
            raise SeedError(f"a seed has no {name} figure")
        return [part[name] for part in parts]

    if not (math.isfinite(search_error) and search_error >= 0 and spare >= 0):
        raise ValueError("the search error and the spare must be finite and not negative")
    fine = at_sigmas(column("fine"), -1)
    span = at_sigmas(column("span"), +1)
    figures = {
        "iring_sigma_pct": sigma_pct(column("iring_log")),
        "tilt_sigma_pct": sigma_pct(column("tilt_log")),
        "f_low_ghz": at_sigmas(column("f_low"), +1) / 1e9,
        "f_high_ghz": at_sigmas(column("f_high"), -1) / 1e9,
        "overlap_min_pct": at_sigmas(column("overlap"), -1),
        "fine_min_pct": fine,
        "f_low_extremes_ghz": at_sigmas(column("low_extreme"), +1) / 1e9,
        "f_high_extremes_ghz": at_sigmas(column("high_extreme"), -1) / 1e9,
        "temperature_drift_pct": magnitude_at_sigmas(column("drift")),
        "hold_span_pct": span,
        # The least fine range at three sigmas may fall under zero, which the
        # ledger of one part refuses as a wrong sign, so the terms are taken here.
        "hold_margin_pct": fine - search_error - span - spare,
        "bias_settle_pct": magnitude_at_sigmas(column("settle")),
    }
    return figures


# Decks

def part_text(name, cells, offsets):
    """Subcircuit of one part: drivers, bias, ringsrc and lpf with the part's own devices.

    The ports are the driver inputs (each driver inverts), VCTRL and VRING.
    """
    definitions = []
    lines = [f".subckt {name} vdd nbias nsettle npreset vctrl vring",
             "Xdbias vdd 0 nbias bias_en driver",
             "Xdsettle vdd 0 nsettle settle driver",
             "Xdpreset vdd 0 npreset preset driver"]
    for instance, cell in INSTANCES + [("Xlpf", "lpf")]:
        values = offsets.get(instance, np.zeros(len(cells[cell].devices())))
        definition, local = mismatch.local_cell(cells, cell, f"{cell}_{name}", values)
        if definition:
            definitions.append(definition)
        lines.append(f"{instance} {mismatch.connect(cell, cells[cell].ports, PORTS[cell], 'ring seed deck')} {local}")
    lines.append(ring.DETECTOR_LOADS.strip())
    for net in ["vctrl", "vmid", "icoarse", "ipb", "inb", "bias_en", "settle", "preset"]:
        lines.append(f"Cw{net} {net} 0 {{0.15f*wire}}")
    lines.append(f".ends {name}")
    return "\n".join(definitions + lines)


def part_name(seed):
    return f"part_s{seed:02d}"


def copy_name(seed, load):
    return f"s{seed:02d}_{load.name}"


def copy_lines(seed, load, drivers):
    """Instance of one part on its load line; drivers gives the nets of the three driver inputs."""
    copy = copy_name(seed, load)
    lines = [f"X{copy} vdd {' '.join(drivers)} vctrl_{copy} vring_{copy} {part_name(seed)}",
             f"Vm_{copy} vring_{copy} line_{copy} 0",
             f"Rl_{copy} line_{copy} zero_{copy} {load.ohm:.6g}",
             f"Vz_{copy} zero_{copy} 0 {load.v0:.6g}"]
    if load.vctrl is not None:
        lines.append(f"Vc_{copy} vctrl_{copy} 0 {load.vctrl:.6g}")
    return lines


def nodeset_lines(copies):
    """Start each copy's operating point from the nodes of a solved copy, given as (copy, nodes) pairs.

    The nodes are keyed without the solved copy's prefix.
    """
    items = []
    for copy, nodes in copies:
        for node, value in nodes.items():
            if node in ("vctrl", "vring"):
                items.append(f"v({node}_{copy})={value:.6g}")
            else:
                items.append(f"v(x{copy}.{node})={value:.6g}")
    return [(".nodeset " if first == 0 else "+ ") + " ".join(items[first:first + NODESET_CHUNK])
            for first in range(0, len(items), NODESET_CHUNK)]


def dc_deck(header, netlist_text, parts, loads, seeds, starts=None, state=False):
    """Operating point of every seed's part on every load line, printing each ring current.

    starts maps (seed, VCTRL), VCTRL None where preset, to the nodes that
    start that seed's copies at that control voltage.
    """
    lines = ["Ring current of bias and ringsrc over mismatch seeds", header, netlist_text, ring.DRIVER]
    lines += [parts[seed] for seed in seeds]
    lines.append("Vdd vdd 0 {vdd}")
    copies = []
    for seed in seeds:
        for load in loads:
            # EN high, SETTLE low, and PRESET high only where the filter sets VCTRL
            lines += copy_lines(seed, load, ["0", "vdd", "0" if load.vctrl is None else "vdd"])
            copies.append((copy_name(seed, load), (seed, load.vctrl)))
    if starts:
        lines += nodeset_lines([(copy, starts[key]) for copy, key in copies])
    lines += [".option rshunt=1e12 klu", ".control", "op"]
    for first in range(0, len(copies), PRINT_CHUNK):
        lines.append("print " + " ".join(f"i(vm_{copy})" for copy, _ in copies[first:first + PRINT_CHUNK]))
    if state:
        lines += ["set filetype=ascii", "write state.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def breakpoints(first, spacing, count):
    """PWL of a source that only sets breakpoints, count + 1 of them spacing apart from first."""
    return "pwl(0 0 " + " ".join(f"{first + index * spacing:.5e} 0" for index in range(count + 1)) + ")"


def step_guard(start, divider=1):
    """Breakpoints every GUARD_STEP_S for GUARD_S from start."""
    return breakpoints(start, GUARD_STEP_S / divider, int(round(GUARD_S / GUARD_STEP_S * divider)))


def edge_guard(edge):
    """Breakpoints every EDGE_POINT_S from EDGE_BEFORE_S ahead of an edge to EDGE_AFTER_S after it."""
    return breakpoints(edge - EDGE_BEFORE_S, ring.EDGE_POINT_S,
                       int(round((EDGE_BEFORE_S + EDGE_AFTER_S) / ring.EDGE_POINT_S)))


def _enable_deck(title, header, netlist_text, parts, load, seeds, enable, stop, divider, edges):
    """Transient of every seed's part with BIAS_EN from enable, SETTLE high through the Bias step, PRESET high.

    edges are the times of the later driver edges, each stepped through finely.
    """
    start = ring.enable_time()
    step = STEP_MAX_S / divider
    lines = [title, header, netlist_text, ring.DRIVER]
    lines += [parts[seed] for seed in seeds]
    lines += ["Vdd vdd 0 {vdd}", f"Vnbias nbias 0 {enable}",
              f"Vnsettle nsettle 0 {ring.settle_source(start)}",
              f"Vguard guard 0 {step_guard(start + ring.EDGE_S + ring.EDGE_HOLD_S, divider)}",
              "Rguard guard 0 1meg"]
    for index, edge in enumerate(edges):
        lines += [f"Vedge{index} edge{index} 0 {edge_guard(edge)}", f"Redge{index} edge{index} 0 1meg"]
    copies = []
    for seed in seeds:
        lines += copy_lines(seed, load, ["nbias", "nsettle", "0"])
        copies.append(copy_name(seed, load))
    probes = [f"i(vm_{copy})" for copy in copies]
    lines += [".save " + " ".join(probes),
              ".option method=trap rshunt=1e12 klu",
              f".tran {step:.3e} {stop:.4e} 0 {step:.3e}",
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata wave0.txt " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_deck(header, netlist_text, parts, load, seeds, divider=1):
    """Transient of every seed's part from BIAS_EN rising to the end of the Bias step, PRESET high."""
    start = ring.enable_time()
    end = start + ring.BIAS_STEP_S
    return _enable_deck("Bias step of bias and ringsrc over mismatch seeds", header, netlist_text, parts, load,
                        seeds, ring.enable_source(start), end + 0.1e-9, divider, [end])


def disable_source(start, off):
    """PWL of the BIAS_EN driver input: BIAS_EN rises at start and falls at off."""
    rising = ring.enable_source(start)[len("pwl("):-1]
    return f"pwl({rising} {off:.4e} 0 {off + ring.EDGE_S:.4e} {{vdd}})"


def disable_deck(header, netlist_text, parts, load, seeds, divider=1):
    """Transient of each seed's part through the Bias step and on, with BIAS_EN falling DISABLE_AFTER_S later."""
    start = ring.enable_time()
    off = start + ring.BIAS_STEP_S + DISABLE_AFTER_S
    return _enable_deck("BIAS_EN falling after the Bias step", header, netlist_text, parts, load, seeds,
                        disable_source(start, off), off + DISABLE_RUN_S, divider, [start + ring.BIAS_STEP_S, off])


def disabled_share_pct(time, current, off, stop, window=ring.SETTLE_WINDOW_S):
    """Ring current over the last window before stop, in percent of that over the window before off."""
    if not (off + window <= stop):
        raise ValueError("the run ends before the current after BIAS_EN falls can be read")
    before = ring.mean_between(time, current, off - window, off)
    after = ring.mean_between(time, current, stop - window, stop)
    if not (math.isfinite(before) and math.isfinite(after)) or before == 0:
        raise ValueError("the ring current before BIAS_EN falls is zero or not finite")
    return float(100 * abs(after) / abs(before))


def read_currents(log, copies):
    """Ring current of each copy from the printed operating point; a missing or garbled one fails."""
    currents = {}
    for copy in copies:
        found = re.findall(rf"^i\(vm_{re.escape(copy)}\)\s*=\s*(\S+)\s*$", log, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1:
            raise SeedError(f"the operating point gave no single ring current of {copy}")
        try:
            value = float(found[0])
        except ValueError:
            raise SeedError(f"the ring current of {copy} is garbled: {found[0]}") from None
        if not (math.isfinite(value) and value > 0):
            raise SeedError(f"{copy} carries no ring current ({value:g} A)")
        currents[copy] = value
    return currents


def copy_nodes(point, copy):
    """Node voltages of one copy in an operating point read by spice.last_point, keyed without its prefix.

    Internal device nodes are left out, and VCTRL and VRING keep their own
    names at the top level.
    """
    prefix = f"v(x{copy}."
    nodes = {name[len(prefix):-1]: value for name, value in point.items()
             if name.startswith(prefix) and "#" not in name}
    for node in ("vctrl", "vring"):
        name = f"v({node}_{copy})"
        if name not in point:
            raise SeedError(f"the operating point of {copy} has no {node}")
        nodes[node] = point[name]
    if len(nodes) < 3:
        raise SeedError(f"the operating point of {copy} holds none of its part's nodes")
    return nodes


# Runs

class Seeds:
    """Mismatch runs of one corner on the ring runner's pool, each seed's part on the ring's load lines."""

    def __init__(self, runner, seeds=SEEDS):
        if NOMINAL_SEED in seeds or len(set(seeds)) != len(seeds):
            raise ValueError("seeds must be distinct and leave out the nominal seed")
        self.runner = runner
        self.seeds = tuple(seeds)
        self.netlist = spice.netlist(CELLS)
        cells = mismatch.subcircuits(self.netlist)
        missing = [cell for cell in CELLS if cell not in cells]
        if missing:
            raise SeedError(f"the netlist has no {', '.join(missing)}")
        self.parts = {}
        for seed in (NOMINAL_SEED,) + self.seeds:
            scope = () if seed == NOMINAL_SEED else SCOPE
            self.parts[seed] = part_text(part_name(seed), cells, mismatch.draw(seed, cells, INSTANCES, scope))

    def _run(self, name, text):
        """Run one deck in the runner's folder; rerun it with 1 GOhm shunts where its operating point fails."""
        folder = self.runner.folder / name
        with self.runner.lock:
            self.runner.decks += 1
        try:
            log, cpu = spice.run_timed(text, folder, "deck")
        except spice.SpiceError as error:
            if "operating point" not in str(error).lower():
                raise SeedError(f"{name}: {error}") from None
            (folder / "deck.log").rename(folder / "gmin_stepping.log")
            print(f"  {name}: operating point failed, rerun with 1 GOhm shunts", flush=True)
            with self.runner.lock:
                self.runner.decks += 1
            try:
                log, cpu = spice.run_timed(spice.shunted(text), folder, "deck")
            except spice.SpiceError as second:
                raise SeedError(f"{name}: {second}") from None
        with self.runner.lock:
            self.runner.cpu[name] = self.runner.cpu.get(name, 0.0) + cpu
        return log, folder

    def _currents(self, name, temperature, vdd, loads):
        label = self.runner.label(temperature, vdd)
        header = ring.header(self.runner.corner, temperature, vdd)
        seeds = (NOMINAL_SEED,) + self.seeds

        # solve the nominal part once at each control voltage
        firsts = {}
        for load in loads:
            firsts.setdefault(load.vctrl, load)
        print(f"ring {self.runner.corner}: seed operating points at {label}, nominal part", flush=True)
        _, folder = self._run(f"{name}_nominal", dc_deck(header, self.netlist, self.parts, list(firsts.values()),
                                                         [NOMINAL_SEED], state=True))
        point = spice.last_point(folder / "state.raw")
        nominal = {vctrl: copy_nodes(point, copy_name(NOMINAL_SEED, load)) for vctrl, load in firsts.items()}
        starts = {(seed, vctrl): nodes for seed in seeds for vctrl, nodes in nominal.items()}

        # every seed on each load line, one deck a line
        # ngspice's nodeset load grows with the product of nodesets and nodes,
        # so one deck of 210 copies took 115 s of CPU where ten of 21 took 5 s.
        # The first line at each control voltage starts every seed from the
        # nominal part, and the others from the seed's own solution there,
        # because at -40 C the seeds far from nominal sent each deck into gmin
        # stepping (5 s a deck at ff).
        ordered = list(firsts.values()) + [load for load in loads if firsts[load.vctrl] is not load]
        currents = {seed: {} for seed in seeds}
        print(f"ring {self.runner.corner}: {len(seeds)} parts on {len(loads)} load lines at {label}", flush=True)
        for load in ordered:
            first = firsts[load.vctrl] is load
            log, folder = self._run(f"{name}_{load.name}", dc_deck(header, self.netlist, self.parts, [load], seeds,
                                                                   starts, state=first))
            found = read_currents(log, [copy_name(seed, load) for seed in seeds])
            for seed in seeds:
                currents[seed][load.name] = found[copy_name(seed, load)]
            if first:
                point = spice.last_point(folder / "state.raw")
                starts.update({(seed, load.vctrl): copy_nodes(point, copy_name(seed, load)) for seed in seeds})
        return currents

    def currents(self, name, loads, temperature=None, vdd=None):
        """Future of {seed: {load name: IRING}} at one temperature and supply, the nominal part as seed 0."""
        temperature, vdd = self.runner.condition(temperature, vdd)
        if not loads or len({load.name for load in loads}) != len(loads):
            raise ValueError("the load lines must be distinct and at least one")
        return self.runner.pool.submit(self._currents, name, temperature, vdd, list(loads))

    def _step(self, name, load, seeds):
        print(f"ring {self.runner.corner}: Bias step of seeds {seeds[0]} to {seeds[-1]}", flush=True)
        try:
            return self._step_deck(name, load, seeds)
        except SeedError as error:
            if len(seeds) == 1 or not ("timestep too small" in str(error).lower()
                                       or "operating point" in str(error).lower()):
                raise

        # split a deck that neither its shunts nor a finer step solve
        # A few copies of the part in one deck failed where each alone solved.
        half = (len(seeds) + 1) // 2
        print(f"  {name}: no solution with {len(seeds)} copies, rerun as two decks", flush=True)
        found = self._step(f"{name}a", load, seeds[:half])
        found.update(self._step(f"{name}b", load, seeds[half:]))
        return found

    def _finest(self, name, build):
        """Run the deck that build(divider) writes, at a finer step where the time step collapses."""
        for divider in STEP_DIVIDERS:
            try:
                return self._run(name, build(divider))[1]
            except SeedError as error:
                if "timestep too small" not in str(error).lower() or divider == STEP_DIVIDERS[-1]:
                    raise
                (self.runner.folder / name / "deck.log").rename(self.runner.folder / name / f"collapsed_{divider}.log")
                print(f"  {name}: time step collapsed, rerun at a finer step", flush=True)

    def _step_deck(self, name, load, seeds):
        header = ring.header(self.runner.corner)
        folder = self._finest(name, lambda divider: step_deck(header, self.netlist, self.parts, load, seeds, divider))
        wave = quadrature.read_waves(folder, 1)
        end = ring.enable_time() + ring.BIAS_STEP_S
        found = {}
        for seed in seeds:
            probe = f"i(vm_{copy_name(seed, load)})"
            if probe not in wave:
                raise SeedError(f"{name}: the Bias step wrote no ring current of seed {seed}")
            found[seed] = ring.mean_between(wave["time"], wave[probe], end - ring.SETTLE_WINDOW_S, end)
        return found

    def _disable(self, name, load, seeds):
        print(f"ring {self.runner.corner}: BIAS_EN falling after the Bias step, seeds {seeds[0]} to {seeds[-1]}",
              flush=True)
        header = ring.header(self.runner.corner)
        folder = self._finest(name, lambda divider: disable_deck(header, self.netlist, self.parts, load, seeds,
                                                                  divider))
        wave = quadrature.read_waves(folder, 1)
        off = ring.enable_time() + ring.BIAS_STEP_S + DISABLE_AFTER_S
        found = {}
        for seed in seeds:
            probe = f"i(vm_{copy_name(seed, load)})"
            if probe not in wave:
                raise SeedError(f"{name}: the disable run wrote no ring current of seed {seed}")
            found[seed] = disabled_share_pct(wave["time"], wave[probe], off, off + DISABLE_RUN_S)
        return found

    def disable(self, load, seeds=(NOMINAL_SEED,)):
        """Future of {seed: ring current left after BIAS_EN falls, in percent of the running current}."""
        return self.runner.pool.submit(self._disable, "seeds_disable", load, tuple(seeds))

    def bias_step(self, load):
        """Futures of {seed: IRING over the last nanosecond of the Bias step}, a few seeds a deck."""
        seeds = (NOMINAL_SEED,) + self.seeds
        return [self.runner.pool.submit(self._step, f"seeds_bias_step_{first // STEP_COPIES}", load,
                                        seeds[first:first + STEP_COPIES])
                for first in range(0, len(seeds), STEP_COPIES)]
