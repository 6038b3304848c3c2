"""Behavioural loop of Lipsq with the control logic co-simulated."""

import functools
import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lipsq import spice

RTL = [spice.ROOT / "rtl" / "lipsq_div_count.sv", spice.ROOT / "rtl" / "lipsq_ctrl.sv"]
WRAPPER = spice.ROOT / "rtl" / "cosim" / "lipsq_ctrl_cosim.v"
LIBRARY = spice.ROOT / "build" / "logic" / "lipsq_ctrl_cosim.so"
OSCILLATOR = spice.VERILOG_A / "lipsq_band_osc.osdi"

SHARPNESS = 60.0

DEFAULTS = {
    "fref_hz": 250e6,
    "f_top_hz": 6.5e9,
    "band_step": 0.0933,
    "fine_per_v": 0.96,
    "vmid_v": 0.325,
    "ip_a": 13e-6,
    "td_s": 15e-12,
    # measured near-lock gain, fitted into the gates; plain gates (Ip/π) without it
    "kpd_a_per_rad": None,
    # relative offset of the oscillator from the start, as the Bias step leaves the coarse current
    "search_offset": 0.0,
    # edge sharpness of every clock; fitted gates need sharper edges than the logic cases
    "sharpness": SHARPNESS,
    # integration method of the run
    "method": "gear",
    # largest time step through the rising edges of I, none when zero
    "edge_step_s": 0.0,
    "r_ohm": 4.6e3,
    "c1_f": 36e-12,
    "c2_f": 1.2e-12,
    # preset switch resistance, and the voltage that it holds and that both capacitors start from
    "preset_r_ohm": 1e3,
    "vctrl_start_v": None,
    # control window, beyond which the oscillator no longer tunes
    "window_low_v": 0.20,
    "window_high_v": 0.45,
}

VHIGH = 0.7
LOCK_ERROR_S = 10e-12
RESET_CYCLES = 2
REGISTER_STATUS = 2
MONITOR_CYCLES = 1024

# co-simulated ports, most significant bit first as in the wrapper
LOGIC_INPUTS = ["ref_d", "div8_d", "oor_d", "rstn_d", "we_d", "a2", "a1", "a0",
                "w7", "w6", "w5", "w4", "w3", "w2", "w1", "w0"]
LOGIC_OUTPUTS = ["b3", "b2", "b1", "b0", "preset_d", "settle_d", "bias_d", "pd_en_d", "fd_en_d",
                 "lock_d", "alarm_d", "cal_fail_d", "spare_d",
                 "r7", "r6", "r5", "r4", "r3", "r2", "r1", "r0"]
RECORDED = ["lock_d", "cal_fail_d", "alarm_d", "preset_d", "settle_d", "bias_d", "pd_en_d",
            "fd_en_d", "oor_d", "b3", "b2", "b1", "b0",
            "r7", "r6", "r5", "r4", "r3", "r2", "r1", "r0"]


class CosimError(spice.SpiceError):
    pass


@dataclass
class Stimulus:
    """What a run does, in reference cycles from the start of the run."""

    cycles: int
    writes: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    frequency_steps: list = field(default_factory=list)
    phase_jumps: list = field(default_factory=list)
    stopped: bool = False
    phase0: float = 0.37
    # (cycle, cycles, "high" or "low"): the reference freezes in that level
    # within the cycle and resumes on its own grid after the given cycles
    reference_stops: list = field(default_factory=list)


@dataclass
class Result:
    events: dict
    time: np.ndarray
    turns: np.ndarray
    vctrl: np.ndarray
    params: dict
    stimulus: Stimulus
    cpu_s: float

    @property
    def period(self):
        return 1.0 / self.params["fref_hz"]

    @property
    def reset_release(self):
        return RESET_CYCLES * self.period


def merged(params):
    unknown = set(params) - set(DEFAULTS)
    if unknown:
        raise CosimError(f"unknown loop parameters: {sorted(unknown)}")
    values = {**DEFAULTS, **params}
    if values["vctrl_start_v"] is None:
        values["vctrl_start_v"] = values["vmid_v"]
    if values["kpd_a_per_rad"] is None:
        values["kpd_a_per_rad"] = values["ip_a"] / math.pi
        plain = True
    else:
        plain = False
    if values["method"] not in ("gear", "trap"):
        raise CosimError(f"integration method {values['method']!r} is neither gear nor trap")
    for key, value in values.items():
        if key == "method":
            continue
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CosimError(f"loop parameter {key} is not a number: {value!r}")
    for key in ("fref_hz", "f_top_hz", "ip_a", "td_s", "kpd_a_per_rad", "r_ohm", "c1_f", "c2_f", "preset_r_ohm",
                "sharpness"):
        if values[key] <= 0:
            raise CosimError(f"loop parameter {key} must be positive")
    if values["edge_step_s"] < 0:
        raise CosimError("loop parameter edge_step_s must not be negative")
    if plain:
        values["gate_td_s"], values["inner_a"] = values["td_s"], 0.0
    else:
        values["gate_td_s"], values["inner_a"] = fit_gates(values["ip_a"], values["td_s"], values["kpd_a_per_rad"],
                                                           values["fref_hz"], values["sharpness"])
    return values


def detector_lines(values):
    """The merged detector as gate logic, with the inner pair when the gates are fitted."""
    ip, inner = values["ip_a"], values["inner_a"]
    high = VHIGH
    gates = f"v(pd_en_a)*(1-v(divq)/{high})"
    plain = f"v(ref)/{high}*(1-v(divid)/{high})-v(divi)/{high}*(1-v(refd)/{high})"
    lines = ["* merged detector as gate logic: UP = REF.!Id.!Q, DN = I.!REFd.!Q"]
    if inner == 0:
        return lines + [f"Bpd 0 vctrl I={ip:.6e}*{gates}*({plain})"]
    pair = (f"v(ref)/{high}*(1-v(divi)/{high})*(1-v(refd)/{high})"
            f"-v(divi)/{high}*(1-v(ref)/{high})*(1-v(divid)/{high})")
    return lines + [
        "* inner pair REF.!I.!REFd and I.!REF.!Id, for the measured gain near lock",
        f"Bpd 0 vctrl I={gates}*({ip:.6e}*({plain})+{inner:.6e}*({pair}))",
    ]


def clock_level(cycles, sharpness):
    """Level of a deck clock, 0 to 1, at a phase in cycles: the smooth limiter of the deck's sources."""
    return 0.5 * (1 + np.tanh(sharpness * np.sin(2 * np.pi * np.asarray(cycles, dtype=float))))


GATE_POINTS = 40000


def gate_currents(skews_s, fref_hz, gate_td_s, ip_a, inner_a, sharpness):
    """Mean detector current of the deck's gates over one cycle at each skew (I lagging REF), in A."""
    phase = np.arange(GATE_POINTS) / GATE_POINTS
    delay = gate_td_s * fref_hz
    ref, refd = clock_level(phase, sharpness), clock_level(phase - delay, sharpness)
    currents = []
    for skew in np.atleast_1d(np.asarray(skews_s, dtype=float)):
        lag = skew * fref_hz
        i = clock_level(phase - lag, sharpness)
        idelayed = clock_level(phase - lag - delay, sharpness)
        q = clock_level(phase - lag - 0.25, sharpness)
        plain = ref * (1 - idelayed) - i * (1 - refd)
        pair = ref * (1 - i) * (1 - refd) - i * (1 - ref) * (1 - idelayed)
        currents.append(float(np.mean((1 - q) * (ip_a * plain + inner_a * pair))))
    return np.array(currents)


def sweep_skews_ps():
    """Skews of the detector sweep at VMID, without its repeated lock cycle."""
    from lipsq import detector

    return sorted(set(detector.sweep_skews(detector.INNER_SKEWS_PS, detector.OUTER_SKEWS_PS)))


def gate_figures(fref_hz, gate_td_s, ip_a, inner_a, sharpness):
    """Kpd in A/rad and td in s of the deck's gates, fitted as the detector sweep fits pdvi."""
    from lipsq import detector

    skews = sweep_skews_ps()
    currents = gate_currents(np.array(skews) * 1e-12, fref_hz, gate_td_s, ip_a, inner_a, sharpness) * 1e6
    fit = detector.fit_characteristic(skews, currents)
    return detector.gain_per_radian(fit["slope_inner"], fref_hz), fit["td"] * 1e-12


# Every deck and reading of one run merges the same parameters, and a fit
# costs seconds, so the fits are kept for the process.
@functools.lru_cache(maxsize=32)
def fit_gates(ip_a, td_s, kpd_a_per_rad, fref_hz, sharpness):
    """Gate delay and inner current with which the deck's smooth gates give the measured Kpd and td.

    The deck's edges are smooth, so plain gates with the measured td fall
    short of Ip/π; the fit runs on the deck's own edge shape and fits its
    slopes over the skews of the detector sweep. At the logic cases'
    sharpness of 60 an edge takes about 20 ps at 250 MHz, too slow to hold the
    measured slope within ±td, so the model bench runs sharper edges.
    """
    from scipy import optimize

    from lipsq import detector, model

    start_td, _ = model.detector_gates(ip_a, td_s, kpd_a_per_rad)
    skews = np.array(sweep_skews_ps(), dtype=float)

    # take the inner line over the skews that the sweep's own fit takes at this td
    inner = np.abs(skews) <= td_s * 1e12 / 2
    if inner.sum() < 3:
        inner = np.zeros(skews.size, dtype=bool)
        inner[np.argsort(np.abs(skews), kind="stable")[:3]] = True

    def inner_for(gate_td):
        # the inner slope is linear in the inner current
        plain = gate_currents(skews[inner] * 1e-12, fref_hz, gate_td, ip_a, 0.0, sharpness)
        pair = gate_currents(skews[inner] * 1e-12, fref_hz, gate_td, 0.0, 1.0, sharpness)
        target = kpd_a_per_rad * 2 * np.pi * fref_hz * 1e-12
        plain_slope, _ = detector.fit_line(skews[inner], plain)
        pair_slope, _ = detector.fit_line(skews[inner], pair)
        return (target - plain_slope) / pair_slope

    def td_error(gate_td):
        currents = gate_currents(skews * 1e-12, fref_hz, gate_td, ip_a, inner_for(gate_td), sharpness) * 1e6
        return detector.fit_outer(skews, currents)["td"] * 1e-12 - td_s

    low, high = 0.2 * start_td, 4 * start_td
    try:
        gate_td = optimize.brentq(td_error, low, high, xtol=1e-16)
    except ValueError as error:
        raise CosimError(f"no gate delay between {low * 1e12:.1f} and {high * 1e12:.1f} ps gives "
                         f"td = {td_s * 1e12:.2f} ps and Kpd = {kpd_a_per_rad * 1e6:.3f} uA/rad") from error
    return gate_td, inner_for(gate_td)


def logic_library(library=None, sources=None):
    """The logic's d_cosim library that make logic-library built, checked against its sources."""
    library = Path(library or LIBRARY)
    sources = [Path(path) for path in (sources or [*RTL, WRAPPER])]
    if not library.is_file():
        raise CosimError(f"missing logic library {library}; build it with make logic-library")

    # refuse a library that predates a source, as make would rebuild it
    built = library.stat().st_mtime
    for path in sources:
        if not path.is_file():
            raise CosimError(f"missing logic source {path}")
        if path.stat().st_mtime > built:
            raise CosimError(f"logic library {library} is older than {path.name}; rebuild it with make logic-library")
    return library


def _pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


STOP_PHASE = {"high": 0.25, "low": 0.75}


def stop_interval(stop, period):
    """Start and end in seconds of a reference stop given as (cycle, cycles, level)."""
    cycle, cycles, level = stop
    if level not in STOP_PHASE or cycles < 1 or cycle < 0:
        raise CosimError(f"bad reference stop {stop!r}")
    start = (cycle + STOP_PHASE[level]) * period
    return start, start + cycles * period


def reference_phase(stimulus, period):
    """PWL points of the reference phase in cycles, from its jumps and stops.

    A stop ramps the phase at the reference frequency, so the reference's
    argument stands still and the source needs no time steps until it resumes.
    """
    moves = [((cycle + 0.5) * period, 50e-12, jump) for cycle, jump in stimulus.phase_jumps]
    for stop in stimulus.reference_stops:
        start, end = stop_interval(stop, period)
        moves.append((start, end - start, float(stop[1])))
    points = [(0.0, 0.0)]
    for start, length, change in sorted(moves):
        if start <= points[-1][0]:
            raise CosimError("reference phase moves overlap")
        points += [(start, points[-1][1]), (start + length, points[-1][1] + change)]
    return points


def _bit_sources(stimulus, period):
    """PWL lines for the reset and the register port."""
    release = RESET_CYCLES * period
    lines = [f"Vrstn rstn 0 PWL(0 0 {release:.6e} 0 {release + 20e-12:.6e} 1)"]
    levels = {name: [(0.0, 0.0)] for name in LOGIC_INPUTS[4:]}
    edge = 20e-12
    accesses = [(cycle, address, data) for cycle, address, data in stimulus.writes]
    accesses += [(cycle, address, None) for cycle, address in stimulus.reads]
    cycles = [access[0] for access in accesses]
    if len(set(cycles)) != len(cycles):
        raise CosimError("two register accesses in one cycle")
    for cycle, address, data in sorted(accesses):
        if not (0 <= address < 8 and (data is None or 0 <= data < 256)):
            raise CosimError(f"bad register access {address}, {data}")
        # change a quarter cycle after a rising edge, so that one edge samples the write
        start = (cycle + 0.25) * period
        stop = start + period
        bits = {f"a{i}": (address >> i) & 1 for i in range(3)}
        if data is not None:
            bits["we_d"] = 1
            bits.update({f"w{i}": (data >> i) & 1 for i in range(8)})
        for name, value in bits.items():
            last = levels[name][-1][1]
            if value != last:
                levels[name] += [(start, last), (start + edge, value)]
        if data is not None:
            levels["we_d"] += [(stop, 1), (stop + edge, 0)]
    for name, points in levels.items():
        lines.append(f"V{name} {name}_a 0 PWL({_pwl(points)})")
    return lines


def deck(params, stimulus, library):
    values = merged(params)
    period = 1.0 / values["fref_hz"]
    stop = stimulus.cycles * period
    vhalf = VHIGH / 2
    td = values["gate_td_s"]

    # reference phase in cycles, moved by the phase jumps and stops
    phase = reference_phase(stimulus, period)
    step = [(0.0, -1.0 if stimulus.stopped else values["search_offset"])]
    for cycle, relative in sorted(stimulus.frequency_steps):
        time = (cycle + 0.5) * period
        step += [(time, step[-1][1]), (time + 1e-9, relative)]

    fref = values["fref_hz"]
    sharpness = values["sharpness"]
    shape = f"{vhalf}*(1+tanh({sharpness:g}*sin(2*pi*({fref:.9e}*(time-{{delay}})-v(refphase)))))"
    lines = [
        "Lipsq behavioural loop with the control logic co-simulated",
        f".model osc lipsq_band_osc f_top={values['f_top_hz']:.6e} band_step={values['band_step']:.6g}"
        f" fine_per_v={values['fine_per_v']:.6g} vmid={values['vmid_v']:.6g} vhigh={VHIGH}"
        f" window_low={values['window_low_v']:.6g} window_high={values['window_high_v']:.6g}"
        f" sharpness={sharpness:g} td={td:.6e} phase0={stimulus.phase0}"
        f" edge_step={values['edge_step_s']:.6e}",
        "",
        "* reference and its copy delayed by td",
        f"Vphase refphase 0 PWL({_pwl(phase)})",
        f"Bref refsrc 0 V={shape.format(delay=0)}",
        f"Brefd refdsrc 0 V={shape.format(delay=f'{td:.6e}')}",
        "Rref refsrc ref 100",
        "Rrefd refdsrc refd 100",
        "",
        "* oscillator and dividers",
        f"Vstep fstep 0 PWL({_pwl(step)})",
        "Nosc vctrl b0_a b1_a b2_a b3_a fstep 0 divi divq divid div8 cycles osc",
        "",
        "* edge capacitances, so that the time step follows every edge",
    ]
    for node in ("ref", "refd", "divi", "divq", "divid", "div8"):
        lines.append(f"C{node} {node} 0 5f")
    ip = values["ip_a"]
    lines += ["", *detector_lines(values), ""]
    lines += [
        "* frequency detector: tri-state PFD of REF and I, current only while OOR is high",
        f"Aadc [ref divi divq div8] [ref_d i_d q_d div8_d] sense",
        f".model sense adc_bridge in_low={vhalf} in_high={vhalf} rise_delay=1e-12 fall_delay=1e-12",
        "Aone one_d high",
        ".model high d_pullup",
        "Aupf one_d ref_d null pfd_reset upf upf_b flop",
        "Adnf one_d i_d null pfd_reset dnf dnf_b flop",
        "Aboth [upf dnf] pfd_reset reset_gate",
        "Aoor q_d ref_d null null oor_d oor_b flop",
        ".model flop d_dff clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=5e-12 fall_delay=5e-12",
        ".model reset_gate d_and rise_delay=30e-12 fall_delay=10e-12",
        "Aupg [upf oor_d fd_en_d] upg gate",
        "Adng [dnf oor_d fd_en_d] dng gate",
        ".model gate d_and rise_delay=5e-12 fall_delay=5e-12",
        f"Bfd 0 vctrl I={ip:.6e}*(v(upg_a)-v(dng_a))",
        "",
        "* filter and preset switch",
        f"Rz vctrl nz {values['r_ohm']:.6e}",
        f"C1 nz 0 {values['c1_f']:.6e}",
        f"C2 vctrl 0 {values['c2_f']:.6e}",
        f"Vpreset vpreset 0 {values['vctrl_start_v']:.6g}",
        f"Bpreset vctrl vpreset I=v(preset_a)*(v(vctrl)-v(vpreset))/{values['preset_r_ohm']:.6e}",
        "",
        "* control logic",
        *_bit_sources(stimulus, period),
        f"Aregs [rstn {' '.join(name + '_a' for name in LOGIC_INPUTS[4:])}]"
        f" [rstn_d {' '.join(LOGIC_INPUTS[4:])}] sense_bits",
        ".model sense_bits adc_bridge in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12",
        f"Actrl [{' '.join(LOGIC_INPUTS)}] [{' '.join(LOGIC_OUTPUTS)}] ctrl",
        f".model ctrl d_cosim simulation=\"{library}\" delay=10e-12",
        "Aback [b0 b1 b2 b3 preset_d pd_en_d upg dng] [b0_a b1_a b2_a b3_a preset_a pd_en_a upg_a dng_a] drive",
        ".model drive dac_bridge out_low=0 out_high=1 t_rise=20e-12 t_fall=20e-12",
        "",
        f".ic v(vctrl)={values['vctrl_start_v']:.6g} v(nz)={values['vctrl_start_v']:.6g}",
        f".option method={values['method']}",
        f".tran 1n {stop:.6e} 0 100p uic",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"eprvcd {' '.join(RECORDED)} > events.vcd",
        "linearize v(cycles) v(vctrl)",
        "wrdata wave.txt v(cycles) v(vctrl)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_vcd(text):
    """Events of each one-bit signal of a VCD, as lists of (time in s, value)."""
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise CosimError("VCD has no timescale")
    unit = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale.group(2)]
    unit *= int(scale.group(1))
    names = {}
    for code, name in re.findall(r"\$var\s+wire\s+1\s+(\S+)\s+(\S+)\s+\$end", text):
        names[code] = name
    if not names:
        raise CosimError("VCD declares no signal")
    body = text.split("$enddefinitions", 1)
    if len(body) != 2:
        raise CosimError("VCD has no end of definitions")
    events = {name: [] for name in names.values()}
    time = 0.0
    for token in body[1].split():
        if token.startswith("#"):
            try:
                time = int(token[1:]) * unit
            except ValueError as error:
                raise CosimError(f"bad VCD time {token}") from error
        elif token[0] in "01xzXZ" and token[1:] in names:
            value = {"0": 0, "1": 1}.get(token[0])
            if value is None:
                raise CosimError(f"signal {names[token[1:]]} is unknown at {time:.3e} s")
            events[names[token[1:]]].append((time, value))
        elif token.startswith("$"):
            continue
        else:
            raise CosimError(f"unparsed VCD token {token!r}")
    for name, changes in events.items():
        if not changes or changes[0][0] != 0.0:
            raise CosimError(f"signal {name} has no value at the start")
    return events


def level(events, name, time):
    """Value of a recorded signal just after time."""
    value = None
    for when, state in events[name]:
        if when > time:
            break
        value = state
    if value is None:
        raise CosimError(f"signal {name} has no value at {time:.3e} s")
    return value


def rises(events, name):
    changes = events[name]
    return [time for (time, value), (_, before) in zip(changes[1:], changes) if value == 1 and before == 0]


def read_wave(folder):
    path = Path(folder) / "wave.txt"
    if not path.is_file():
        raise CosimError(f"missing waveform {path}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise CosimError(f"unparsed waveform {path}: {error}") from error
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 10:
        raise CosimError(f"waveform {path} has the wrong shape {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise CosimError(f"waveform {path} holds a bad value or time")
    return data[:, 0], data[:, 1], data[:, 2]


def run(params, stimulus, folder, library=None):
    """Run one count-limited transient of the loop and read its events and phase."""
    library = library or logic_library()
    folder = Path(folder)
    for stale in ("events.vcd", "wave.txt"):
        (folder / stale).unlink(missing_ok=True)
    _, cpu = spice.run_timed(deck(params, stimulus, library), folder, "deck", [OSCILLATOR])
    vcd = folder / "events.vcd"
    if not vcd.is_file():
        raise CosimError(f"missing events {vcd}")
    events = parse_vcd(vcd.read_text())
    time, turns, vctrl = read_wave(folder)
    period = 1.0 / merged(params)["fref_hz"]
    if time[-1] < (stimulus.cycles - 1) * period:
        raise CosimError(f"run stopped at {time[-1]:.3e} s of {stimulus.cycles * period:.3e} s")
    return Result(events, time, turns, vctrl, merged(params), stimulus, cpu)


def reference_edges(result):
    """Rising reference edges and the phase of I at each, in cycles."""
    period = result.period
    count = int(result.time[-1] / period)
    cycles = np.arange(count, dtype=float)
    jumps = np.zeros_like(cycles)
    for cycle, jump in result.stimulus.phase_jumps:
        jumps[cycles > cycle + 1] += jump
    edges = (cycles + jumps) * period
    keep = (edges >= result.time[0]) & (edges <= result.time[-1])
    for stop in result.stimulus.reference_stops:
        start, end = stop_interval(stop, period)
        keep &= (edges < start) | (edges > end)
    return edges[keep], np.interp(edges[keep], result.time, result.turns)


def phase_errors(edges, turns, period):
    """Time from each reference edge to the nearest rising I edge; positive when I lags."""
    edges = np.asarray(edges, dtype=float)
    turns = np.asarray(turns, dtype=float)
    if edges.shape != turns.shape or edges.size < 2:
        raise CosimError("phase errors need matching edges and phases")
    return (np.round(turns) - turns) * period


def settled_time(edges, errors, limit=LOCK_ERROR_S, tail=64):
    """First edge after which every phase error stays within limit, to the end."""
    outside = np.nonzero(np.abs(errors) > limit)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if first > len(errors) - tail:
        raise CosimError(f"phase error not within {limit * 1e12:.0f} ps for the last {tail} cycles")
    return float(edges[first])


def lock_time(result):
    """Reset release to the later of LOCK rising and the phase error settling, in seconds."""
    lock = rises(result.events, "lock_d")
    if not lock:
        raise CosimError("LOCK never rose")
    if rises(result.events, "cal_fail_d"):
        raise CosimError("CAL_FAIL rose")
    edges, turns = reference_edges(result)
    settled = settled_time(edges, phase_errors(edges, turns, result.period))
    return max(lock[0], settled) - result.reset_release


def falls(events, name):
    changes = events[name]
    return [time for (time, value), (_, before) in zip(changes[1:], changes) if value == 0 and before == 1]


def merged_times(times, gap):
    """Times closer than gap to the one before count once."""
    kept = []
    for time in sorted(times):
        if not kept or time - kept[-1] > gap:
            kept.append(time)
    return kept


def ctrl_write(hold=False, monitor=True, manual=False, restart=False, enable=True):
    return (int(enable) | int(restart) << 1 | int(manual) << 2 | int(monitor) << 3 | int(hold) << 4)


# cycle of the HOLD write in the monitor runs, after lock at either reference end
HOLD_CYCLE = 1000
QUIET_WINDOWS = 8


def step_windows(result, step_cycle, hold_cycle=HOLD_CYCLE, since_cycle=None):
    """Monitor windows from a frequency step under HOLD to the alarm, counting alarms from since_cycle on."""
    period = result.period
    step_time = (step_cycle + 0.5) * period
    hold_time = (hold_cycle + 0.25) * period
    since_time = hold_time if since_cycle is None else (since_cycle + 0.25) * period
    if level(result.events, "lock_d", hold_time) != 1:
        raise CosimError("LOCK was not high when HOLD was written")
    alarms = [time for time in rises(result.events, "alarm_d") if time > since_time]
    if any(time < step_time for time in alarms):
        raise CosimError("ALARM rose under HOLD before the step")
    if not alarms:
        raise CosimError("no ALARM after the step")
    if any(hold_time < time < alarms[0] for time in rises(result.events, "lock_d")):
        raise CosimError("LOCK rose under HOLD")
    return (alarms[0] - step_time) / (MONITOR_CYCLES * period)


def monitor_stimulus(relative, hold_cycle=HOLD_CYCLE):
    # Step 0.55 of a window after HOLD, so that the first window misses the
    # alarm and the second one must catch it, the slow case of the two.
    step_cycle = hold_cycle + int(0.55 * MONITOR_CYCLES)
    stimulus = Stimulus(
        cycles=hold_cycle + 3 * MONITOR_CYCLES + 64,
        writes=[(hold_cycle, 0, ctrl_write(hold=True))],
        frequency_steps=[(step_cycle, relative)],
    )
    return stimulus, step_cycle


def both_steps_stimulus(hold_cycle):
    """HOLD, a +1 % step, the step undone and its ALARM cleared, then a -1 % step.

    Windows start at HOLD. Each step comes 0.55 of a window into its own
    window, as in monitor_stimulus, and the +1 % step is undone 0.2 of a
    window into the window after its alarm, which moves that window's count by
    4, too little to alarm.
    """
    up_step = hold_cycle + int(0.55 * MONITOR_CYCLES)
    undo = hold_cycle + 2 * MONITOR_CYCLES + int(0.2 * MONITOR_CYCLES)
    clear = undo + 16
    down_step = hold_cycle + 3 * MONITOR_CYCLES + int(0.55 * MONITOR_CYCLES)
    stimulus = Stimulus(
        cycles=hold_cycle + 6 * MONITOR_CYCLES + 64,
        writes=[(hold_cycle, 0, ctrl_write(hold=True)), (clear, 2, 1 << 3)],
        frequency_steps=[(up_step, 0.01), (undo, 0.0), (down_step, -0.01)],
    )
    return stimulus, up_step, clear, down_step


def quiet_alarms(result, windows=QUIET_WINDOWS):
    """Alarms and losses of lock over the windows that follow the first LOCK rise."""
    lock = rises(result.events, "lock_d")
    if not lock:
        raise CosimError("LOCK never rose")
    period = result.period
    stop = lock[0] + windows * MONITOR_CYCLES * period
    if result.time[-1] < stop:
        raise CosimError(f"run ends before {windows} monitor windows in lock")
    events = [time for time in rises(result.events, "alarm_d") + falls(result.events, "lock_d")
              if lock[0] < time <= stop]
    return len(merged_times(events, 4 * period))


def until(result, cycle):
    """The run up to a reference cycle, for figures that the stimulus after it would disturb."""
    keep = result.time <= cycle * result.period
    if keep.sum() < 10:
        raise CosimError(f"the run holds no waveform before cycle {cycle}")
    return Result(result.events, result.time[keep], result.turns[keep], result.vctrl[keep], result.params,
                  result.stimulus, result.cpu_s)


def loop_figures(params, folder, report=lambda line: None):
    """Lock time, monitor windows to the alarm and false alarms, from one run of the loop at 250 MHz.

    The run locks from reset and spends eight monitor windows in lock with
    HOLD low. It then takes a +1 % and a -1 % step under HOLD, each from the
    frequency of lock and each in windows of its own.
    """
    library = logic_library()
    params = {**params, "fref_hz": 250e6}
    hold = HOLD_CYCLE + QUIET_WINDOWS * MONITOR_CYCLES
    stimulus, up_step, clear, down_step = both_steps_stimulus(hold)

    # step from the oscillator's offset, which holds for the whole run
    offset = merged(params)["search_offset"]
    stimulus.frequency_steps = [(cycle, (1 + offset) * (1 + relative) - 1)
                                for cycle, relative in stimulus.frequency_steps]
    report("reset to lock at 250 MHz with the logic, eight monitor windows in lock, a +1 % and a -1 % step under HOLD")
    result = run(params, stimulus, Path(folder) / "monitor", library)
    settled = until(result, hold)
    windows = max(step_windows(result, up_step, hold), step_windows(result, down_step, hold, clear))
    return {"lock_time_us": lock_time(settled) * 1e6, "monitor_alarm_windows": windows,
            "monitor_false_alarms": quiet_alarms(settled), "cpu_s": result.cpu_s}


def register_value(events, time):
    """REG_RDATA just after time."""
    return sum(level(events, f"r{bit}", time) << bit for bit in range(8))


@dataclass
class Case:
    name: str
    about: str
    params: dict
    stimulus: Stimulus
    expect: dict
    kind: str = "loop"
    testbench: str = ""
    scenario: str = ""
    settings: dict = field(default_factory=dict)


ICARUS_EXPECTATIONS = {"register_failures", "register_checks_min"}
SCENARIO_EXPECTATIONS = {"failures", "checks_min"}
RESET_FIGURES = ("reset_unknowns", "register_checks", "register_failures")
SCENARIO_FIGURES = ("checks", "failures")


def run_icarus(testbench, folder, sources=None, figures=RESET_FIGURES, plusargs=()):
    """Run an Icarus testbench of lipsq_ctrl; return its printed figures."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [str(path) for path in (sources or RTL)]
    image = folder / "testbench.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(Path(testbench).parent), "-o", str(image),
                               *sources, str(testbench)],
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise CosimError(f"Icarus compile failed; see {folder / 'iverilog.log'}")
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True,
                         stdin=subprocess.DEVNULL, cwd=folder)
    (folder / "vvp.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise CosimError(f"Icarus run failed; see {folder / 'vvp.log'}")
    return parse_figures(ran.stdout, figures)


def plusargs(case):
    """Plusargs that select a scenario of the Icarus testbench and its settings."""
    return [f"+scenario={case.scenario}", *(f"+{key}={value}" for key, value in sorted(case.settings.items()))]


def run_icarus_case(case, folder):
    """Run one Icarus case and return its misses."""
    if not case.scenario:
        return judge_icarus(case, run_icarus(case.testbench, folder))
    figures = run_icarus(case.testbench, folder, figures=SCENARIO_FIGURES, plusargs=plusargs(case))
    return judge_scenario(case, figures)


def parse_figures(text, names):
    """Integer figures printed as name = value, each exactly once."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise CosimError(f"{name} printed {len(found)} times")
        try:
            figures[name] = int(found[0])
        except ValueError as error:
            raise CosimError(f"{name} is not an integer: {found[0]!r}") from error
    return figures


def judge_scenario(case, figures):
    misses = []
    if figures["failures"] > case.expect["failures"]:
        misses.append(f"{figures['failures']} checks of {case.scenario} failed")
    if figures["checks"] < case.expect["checks_min"]:
        misses.append(f"only {figures['checks']} checks of {case.scenario} ran")
    return misses


def judge_icarus(case, figures):
    misses = []
    expect = case.expect
    if figures["register_failures"] > expect["register_failures"]:
        misses.append(f"{figures['register_failures']} register checks failed")
    if figures["register_checks"] < expect["register_checks_min"]:
        misses.append(f"only {figures['register_checks']} register checks ran")
    return misses


EXPECTATIONS = {"lock", "cal_fail", "cal_fail_within", "band", "lock_time_max_us", "relock_after",
                "read_values", "alarm_step_cycle", "alarm_windows_max", "lock_low_between",
                "quiet_windows", "search_repeats", "lock_fall_div8_max", "relock_after_stops",
                "cal_fail_between"}
STIMULUS_KEYS = {"cycles", "writes", "reads", "frequency_steps", "phase_jumps", "stopped",
                 "reference_stops"}


def load_case(path):
    """One logic bench case from its TOML file."""
    import tomllib

    path = Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CosimError(f"case {path.name} can't be read: {error}") from error
    if data.get("kind") == "icarus":
        return _icarus_case(path, data)
    known = {"about", "params", "stimulus", "expect"}
    if set(data) - known or not {"about", "stimulus", "expect"} <= set(data):
        raise CosimError(f"case {path.name} needs about, stimulus and expect, and nothing else")
    stimulus = data["stimulus"]
    if set(stimulus) - STIMULUS_KEYS or "cycles" not in stimulus:
        raise CosimError(f"case {path.name} has a bad stimulus {sorted(stimulus)}")
    expect = data["expect"]
    if not expect or set(expect) - EXPECTATIONS:
        raise CosimError(f"case {path.name} has a bad expectation {sorted(set(expect) - EXPECTATIONS)}")
    params = data.get("params", {})
    period = 1.0 / merged(params)["fref_hz"]
    for stop in stimulus.get("reference_stops", []):
        if len(stop) != 3:
            raise CosimError(f"case {path.name} has a bad reference stop {stop!r}")
        stop_interval(stop, period)
    return Case(
        name=path.stem,
        about=data["about"],
        params=params,
        stimulus=Stimulus(
            cycles=int(stimulus["cycles"]),
            writes=[tuple(write) for write in stimulus.get("writes", [])],
            reads=[tuple(read) for read in stimulus.get("reads", [])],
            frequency_steps=[tuple(step) for step in stimulus.get("frequency_steps", [])],
            phase_jumps=[tuple(jump) for jump in stimulus.get("phase_jumps", [])],
            stopped=bool(stimulus.get("stopped", False)),
            reference_stops=[tuple(stop) for stop in stimulus.get("reference_stops", [])],
        ),
        expect=expect,
    )


def _icarus_case(path, data):
    expect = data.get("expect", {})
    scenario = data.get("scenario", "")
    settings = data.get("settings", {})
    wanted = SCENARIO_EXPECTATIONS if scenario else ICARUS_EXPECTATIONS
    known = {"about", "kind", "testbench", "expect", "scenario", "settings"}
    if (set(expect) != wanted or set(data) - known or not {"about", "testbench"} <= set(data)
            or not isinstance(scenario, str) or (settings and not scenario)):
        raise CosimError(f"case {path.name} is not a complete Icarus case")
    for key, value in settings.items():
        if not re.fullmatch(r"[a-z_]+", key) or isinstance(value, bool) or not isinstance(value, int):
            raise CosimError(f"case {path.name} has a bad setting {key} = {value!r}")
    testbench = spice.ROOT / data["testbench"]
    if not testbench.is_file():
        raise CosimError(f"case {path.name} names a missing testbench {data['testbench']}")
    return Case(path.stem, data["about"], {}, Stimulus(cycles=0), expect, "icarus", str(testbench),
                scenario, settings)


def div8_cycles(result, start, end):
    """DIV8 cycles between two times, from the oscillator's phase (two a cycle of I)."""
    if not result.time[0] <= start <= end <= result.time[-1]:
        raise CosimError(f"DIV8 cycles asked between {start:.3e} and {end:.3e} s, outside the run")
    turns = np.interp([start, end], result.time, result.turns)
    return 2.0 * float(turns[1] - turns[0])


def judge_stop(case, result, stop):
    """Misses of one reference stop: LOCK's fall after the last edge, and the relock after it."""
    events = result.events
    period = result.period
    start, end = stop_interval(stop, period)
    # The last edge before the freeze is a quarter of a cycle earlier at either level.
    last_edge = start - 0.25 * period
    misses = []
    if level(events, "lock_d", last_edge) != 1:
        return [f"LOCK was low when the reference stopped at cycle {stop[0]}"]
    fell = [time for time in falls(events, "lock_d") if time > last_edge]
    if not fell or fell[0] > end:
        return [f"LOCK stayed high through the stop at cycle {stop[0]}"]
    if "lock_fall_div8_max" in case.expect:
        cycles = div8_cycles(result, last_edge, fell[0])
        print(f"{case.name}: LOCK fell {cycles:.1f} DIV8 cycles after the last reference edge", flush=True)
        if cycles > case.expect["lock_fall_div8_max"]:
            misses.append(f"LOCK fell {cycles:.1f} DIV8 cycles after the reference stopped")
    if case.expect.get("relock_after_stops"):
        rose = [time for time in rises(events, "lock_d") if time > fell[0]]
        if rose and rose[0] < end:
            misses.append(f"LOCK rose while the reference was stopped at cycle {stop[0]}")
        elif not rose:
            misses.append(f"LOCK did not rise again after the stop at cycle {stop[0]}")
        else:
            print(f"{case.name}: lock again {(rose[0] - end) / period:.0f} cycles after the reference returned",
                  flush=True)
    return misses


def judge(case, result):
    """Misses of one case against its expectations; an empty list is a pass."""
    expect = case.expect
    events = result.events
    period = result.period
    misses = []
    lock = rises(events, "lock_d")
    cal_fail = rises(events, "cal_fail_d")

    # lock and calibration failure
    if "lock" in expect and bool(lock) != expect["lock"]:
        misses.append("LOCK rose" if lock else "LOCK never rose")
    if "cal_fail" in expect and bool(cal_fail) != expect["cal_fail"]:
        misses.append("CAL_FAIL rose" if cal_fail else "CAL_FAIL never rose")
    if "cal_fail_within" in expect:
        limit = result.reset_release + expect["cal_fail_within"] * period
        if not cal_fail or cal_fail[0] > limit:
            misses.append(f"CAL_FAIL not within {expect['cal_fail_within']} cycles of reset")
    if "band" in expect:
        band = sum(level(events, f"b{bit}", result.time[-1]) << bit for bit in range(4))
        if band != expect["band"]:
            misses.append(f"band {band}, expected {expect['band']}")
    if "lock_time_max_us" in expect:
        try:
            value = lock_time(result) * 1e6
            print(f"{case.name}: lock time {value:.3f} us", flush=True)
            if value > expect["lock_time_max_us"]:
                misses.append(f"lock time {value:.3f} us over {expect['lock_time_max_us']} us")
        except CosimError as error:
            misses.append(f"lock time: {error}")

    # loss of lock and relock
    if "relock_after" in expect:
        when = (expect["relock_after"] + 0.5) * period
        lost = [time for time in falls(events, "lock_d") if time > when]
        if level(events, "lock_d", when) != 1:
            misses.append("LOCK was low before the disturbance")
        elif not lost:
            misses.append("LOCK did not fall after the disturbance")
        elif not [time for time in lock if time > lost[0]]:
            misses.append("LOCK did not rise again")

    # register reads, each two edges after its address is set
    for cycle, value, mask in expect.get("read_values", []):
        seen = register_value(events, (cycle + 2.5) * period)
        if seen & mask != value & mask:
            misses.append(f"read at cycle {cycle} gave {seen:02x}, expected {value:02x} under {mask:02x}")

    # monitor
    if "alarm_windows_max" in expect:
        try:
            windows = step_windows(result, expect["alarm_step_cycle"])
            print(f"{case.name}: alarm after {windows:.2f} windows", flush=True)
            if windows > expect["alarm_windows_max"]:
                misses.append(f"alarm after {windows:.2f} windows")
        except CosimError as error:
            misses.append(f"alarm: {error}")
    for start, stop in expect.get("lock_low_between", []):
        begin, end = (start + 0.5) * period, (stop + 0.5) * period
        if level(events, "lock_d", begin) or any(begin < time < end for time in lock):
            misses.append(f"LOCK high between cycles {start} and {stop}")
    if "quiet_windows" in expect:
        try:
            alarms = quiet_alarms(result, expect["quiet_windows"])
            print(f"{case.name}: {alarms} alarms in {expect['quiet_windows']} windows", flush=True)
            if alarms:
                misses.append(f"{alarms} alarms in lock")
        except CosimError as error:
            misses.append(f"quiet windows: {error}")

    if "cal_fail_between" in expect:
        start, stop = expect["cal_fail_between"]
        if not cal_fail or not (start + 0.5) * period < cal_fail[0] < (stop + 0.5) * period:
            misses.append(f"CAL_FAIL did not rise between cycles {start} and {stop}")

    # reference stops
    if "lock_fall_div8_max" in expect or expect.get("relock_after_stops"):
        if not result.stimulus.reference_stops:
            misses.append("no reference stop to judge")
        for stop in result.stimulus.reference_stops:
            misses += judge_stop(case, result, stop)

    # search repeated after the second failure
    if expect.get("search_repeats"):
        closures = [time for time in falls(events, "preset_d") if time > result.reset_release]
        if len(closures) < 2:
            misses.append("the band search never repeated")
    return misses
