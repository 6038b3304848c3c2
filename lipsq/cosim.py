"""Behavioural loop of Lipsq with the control logic co-simulated."""

import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lipsq import spice

RTL = [spice.ROOT / "rtl" / "lipsq_div_count.sv", spice.ROOT / "rtl" / "lipsq_ctrl.sv"]
WRAPPER = spice.ROOT / "rtl" / "cosim" / "lipsq_ctrl_cosim.v"
LOGIC_BUILD = spice.ROOT / "build" / "logic" / "cosim"
OSCILLATOR = spice.VERILOG_A / "lipsq_band_osc.osdi"

DEFAULTS = {
    "fref_hz": 250e6,
    "f_top_hz": 6.5e9,
    "band_step": 0.0933,
    "fine_per_v": 0.96,
    "vmid_v": 0.325,
    "ip_a": 13e-6,
    "td_s": 15e-12,
    "r_ohm": 4.6e3,
    "c1_f": 36e-12,
    "c2_f": 1.2e-12,
    # preset switch resistance and the voltage on both capacitors at reset
    "preset_r_ohm": 1e3,
    "vctrl_start_v": None,
}

VHIGH = 0.7
SHARPNESS = 60.0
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
    frequency_steps: list = field(default_factory=list)
    phase_jumps: list = field(default_factory=list)
    stopped: bool = False
    phase0: float = 0.37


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
    for key, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CosimError(f"loop parameter {key} is not a number: {value!r}")
    for key in ("fref_hz", "f_top_hz", "ip_a", "r_ohm", "c1_f", "c2_f", "preset_r_ohm"):
        if values[key] <= 0:
            raise CosimError(f"loop parameter {key} must be positive")
    return values


def build_logic(folder=LOGIC_BUILD, sources=None):
    """Compile lipsq_ctrl for d_cosim through ngspice's vlnggen; return the library."""
    sources = [Path(path) for path in (sources or [*RTL, WRAPPER])]
    folder = Path(folder)
    library = folder / f"{Path(sources[-1]).stem}.so"
    if library.is_file() and all(library.stat().st_mtime > path.stat().st_mtime for path in sources):
        return library
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*_obj_dir"):
        subprocess.run(["rm", "-rf", str(stale)], check=True)
    command = ["ngspice", "vlnggen", "--", "--top-module", sources[-1].stem, *map(str, sources)]
    with open(folder / "vlnggen.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL).returncode
    if status != 0 or not library.is_file():
        raise CosimError(f"Verilator build of the logic failed; see {folder / 'vlnggen.log'}")
    return library


def _pwl(points):
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def _bit_sources(stimulus, period):
    """PWL lines for the reset and the register port."""
    release = RESET_CYCLES * period
    lines = [f"Vrstn rstn 0 PWL(0 0 {release:.6e} 0 {release + 20e-12:.6e} 1)"]
    levels = {name: [(0.0, 0.0)] for name in LOGIC_INPUTS[4:]}
    edge = 20e-12
    for cycle, address, data in sorted(stimulus.writes):
        if not (0 <= address < 8 and 0 <= data < 256):
            raise CosimError(f"bad register write {address}, {data}")
        # change a quarter cycle after a rising edge, so that one edge samples the write
        start = (cycle + 0.25) * period
        stop = start + period
        bits = {"we_d": 1}
        bits.update({f"a{i}": (address >> i) & 1 for i in range(3)})
        bits.update({f"w{i}": (data >> i) & 1 for i in range(8)})
        for name, value in bits.items():
            last = levels[name][-1][1]
            if value != last:
                levels[name] += [(start, last), (start + edge, value)]
        levels["we_d"] += [(stop, 1), (stop + edge, 0)]
    for name, points in levels.items():
        lines.append(f"V{name} {name}_a 0 PWL({_pwl(points)})")
    return lines


def deck(params, stimulus, library):
    values = merged(params)
    period = 1.0 / values["fref_hz"]
    stop = stimulus.cycles * period
    vhalf = VHIGH / 2
    td = values["td_s"]

    # reference phase in cycles, stepped by the phase jumps
    phase = [(0.0, 0.0)]
    for cycle, jump in sorted(stimulus.phase_jumps):
        time = (cycle + 0.5) * period
        phase += [(time, phase[-1][1]), (time + 50e-12, phase[-1][1] + jump)]
    step = [(0.0, -1.0 if stimulus.stopped else 0.0)]
    for cycle, relative in sorted(stimulus.frequency_steps):
        time = (cycle + 0.5) * period
        step += [(time, step[-1][1]), (time + 1e-9, relative)]

    fref = values["fref_hz"]
    shape = f"{vhalf}*(1+tanh({SHARPNESS}*sin(2*pi*({fref:.9e}*(time-{{delay}})-v(refphase)))))"
    lines = [
        "Lipsq behavioural loop with the control logic co-simulated",
        f".model osc lipsq_band_osc f_top={values['f_top_hz']:.6e} band_step={values['band_step']:.6g}"
        f" fine_per_v={values['fine_per_v']:.6g} vmid={values['vmid_v']:.6g} vhigh={VHIGH}"
        f" sharpness={SHARPNESS} td={td:.6e} phase0={stimulus.phase0}",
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
    lines += [
        "",
        "* merged detector as gate logic: UP = REF.!Id.!Q, DN = I.!REFd.!Q",
        f"Bpd 0 vctrl I={ip:.6e}*v(pd_en_a)*(1-v(divq)/{VHIGH})*("
        f"v(ref)/{VHIGH}*(1-v(divid)/{VHIGH})-v(divi)/{VHIGH}*(1-v(refd)/{VHIGH}))",
        "",
        "* frequency detector: tri-state PFD of REF and I, current only while OOR is high",
        f"Aadc [ref divi divq div8] [ref_d i_d q_d div8_d] sense",
        f".model sense adc_bridge in_low={vhalf} in_high={vhalf} rise_delay=1e-12 fall_delay=1e-12",
        "Aone one_d high",
        ".model high d_pullup",
        "Aupf one_d ref_d null pfd_reset upf upf_b flop",
        "Adnf one_d i_d null pfd_reset dnf dnf_b flop",
        "Aboth [upf dnf] pfd_reset reset_gate",
        "Aoor q_d ref_d null null oor_d oor_b flop",
        ".model flop d_dff clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12",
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
        f"Vmid vmid 0 {values['vmid_v']:.6g}",
        f"Bpreset vctrl vmid I=v(preset_a)*(v(vctrl)-v(vmid))/{values['preset_r_ohm']:.6e}",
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
        ".option method=gear",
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
    library = library or build_logic()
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
LOCK_RUN_CYCLES = 1250
QUIET_WINDOWS = 8


def lock_time_us(params, folder):
    """Reset release to lock at a 250 MHz reference, band search included, in microseconds."""
    result = run({**params, "fref_hz": 250e6}, Stimulus(cycles=LOCK_RUN_CYCLES), Path(folder) / "lock")
    return lock_time(result) * 1e6


def step_windows(result, step_cycle):
    """Monitor windows from a frequency step under HOLD to the alarm."""
    period = result.period
    step_time = (step_cycle + 0.5) * period
    hold_time = (HOLD_CYCLE + 0.25) * period
    if level(result.events, "lock_d", hold_time) != 1:
        raise CosimError("LOCK was not high when HOLD was written")
    alarms = [time for time in rises(result.events, "alarm_d") if time > hold_time]
    if any(time < step_time for time in alarms):
        raise CosimError("ALARM rose under HOLD before the step")
    if not alarms:
        raise CosimError("no ALARM after the step")
    if any(hold_time < time < alarms[0] for time in rises(result.events, "lock_d")):
        raise CosimError("LOCK rose under HOLD")
    return (alarms[0] - step_time) / (MONITOR_CYCLES * period)


def monitor_stimulus(relative):
    # Step 0.55 of a window after HOLD, so that the first window misses the
    # alarm and the second one must catch it, the slow case of the two.
    step_cycle = HOLD_CYCLE + int(0.55 * MONITOR_CYCLES)
    stimulus = Stimulus(
        cycles=HOLD_CYCLE + 3 * MONITOR_CYCLES + 64,
        writes=[(HOLD_CYCLE, 0, ctrl_write(hold=True))],
        frequency_steps=[(step_cycle, relative)],
    )
    return stimulus, step_cycle


def monitor_alarm_windows(params, folder):
    """Windows from a +1 % and a -1 % oscillator step under HOLD to the alarm, the worse."""
    worst = 0.0
    for name, relative in (("up", 0.01), ("down", -0.01)):
        stimulus, step_cycle = monitor_stimulus(relative)
        result = run(params, stimulus, Path(folder) / f"monitor_{name}")
        worst = max(worst, step_windows(result, step_cycle))
    return worst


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


def monitor_false_alarms(params, folder):
    """Alarms over eight monitor windows in lock with the loop closed and HOLD low."""
    stimulus = Stimulus(cycles=HOLD_CYCLE + QUIET_WINDOWS * MONITOR_CYCLES)
    return quiet_alarms(run(params, stimulus, Path(folder) / "quiet"))
