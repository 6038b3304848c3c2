"""Divider stage runs and their judgement."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lipsq import measure, spice

CELLS = ["clkbuf", "tspc_div2", "ms_div2"]


@dataclass(frozen=True)
class Stage:
    name: str
    cell: str
    nominal_ghz: tuple
    points_ghz: tuple
    margin_ghz: tuple

    def required(self, ghz):
        """True where the stage must divide: half its lowest to 1.2 times its highest input."""
        low, high = self.nominal_ghz
        return 0.5 * low - 1e-9 <= ghz <= 1.2 * high + 1e-9


# Input frequencies of each stage
# The points run from half its lowest to 1.2 times its highest nominal input.
# The margin points, a quarter of its lowest and 1.6 and 2 times its highest,
# run on request only.
STAGES = (
    Stage("stage1", "tspc_div2", (4.0, 5.0), (2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0),
          (1.0, 8.0, 10.0)),
    Stage("stage2", "tspc_div2", (2.0, 2.5), (1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5, 2.75, 3.0),
          (0.5, 4.0, 5.0)),
    Stage("stage3", "tspc_div2", (1.0, 1.25), (0.5, 0.625, 0.75, 0.875, 1.0, 1.125, 1.25, 1.375, 1.5),
          (0.25, 2.0, 2.5)),
    Stage("stage4", "ms_div2", (0.5, 0.625), (0.25, 0.3125, 0.375, 0.4375, 0.5, 0.5625, 0.625, 0.6875, 0.75),
          (0.125, 1.0, 1.25)),
)

SETTLE_CYCLES = 4
COUNT_CYCLES = 16
SWING_FRACTION = 0.1
# A driver that does not pass the source period is a fault of the bench, not of the stage.
PERIOD_TOLERANCE = 0.01
# Largest time step, 100 steps an input cycle up to 5 ps. At 10 ps the step
# collapsed on the first source edge at tt, and at 5 ps at ff. A run whose
# step collapses is rerun at half and at a quarter of its step. Breakpoints
# that kept the step short through each edge instead doubled the CPU time at tt.
STEPS_PER_CYCLE = 100
MAX_STEP_S = 5e-12
FALLBACK_DIVIDERS = (1, 2, 4)

TAP_HIGH_V = 0.5
TAP_EDGE_S = 30e-12
TAP_OHM = 300
SOURCE_EDGE_S = 30e-12
SOURCE_OHM = 500
OUTPUTS = {"tspc_div2": ("q", "qb"), "ms_div2": ("i", "ib", "q", "qb")}

COMMON = """
* 2-fin inverter, the output type of the stages
.subckt inverter VDD VSS A Y
Np Y A VDD VDD pmos_lvt l=20n nfin=2
Nn Y A VSS VSS nmos_lvt l=20n nfin=2
.ends inverter

* input devices of pdvi and fd on I and Q
* The OOR sampling gate of fd is held open, its heavier state.
.subckt detector_inputs VDD VSS I Q
Nppi pdvi_i_bar I VDD VDD pmos_lvt l=20n nfin=2
Nnpi pdvi_i_bar I VSS VSS nmos_lvt l=20n nfin=2
Nppq pdvi_q_bar Q VDD VDD pmos_lvt l=20n nfin=2
Nnpq pdvi_q_bar Q VSS VSS nmos_lvt l=20n nfin=2
Npfi fd_i_bar I VDD VDD pmos_lvt l=20n nfin=2
Nnfi fd_i_bar I VSS VSS nmos_lvt l=20n nfin=2
Npfc VDD I VDD VDD pmos_lvt l=20n nfin=4
Nnfc VSS I VSS VSS nmos_lvt l=20n nfin=4
Nnfs sampled VDD Q VSS nmos_lvt l=20n nfin=2
Npfs sampled VSS Q VDD pmos_lvt l=20n nfin=2
Npfh sampled_bar sampled VDD VDD pmos_lvt l=20n nfin=2
Nnfh sampled_bar sampled VSS VSS nmos_lvt l=20n nfin=2
Cw1 pdvi_i_bar VSS {0.15f*wire}
Cw2 pdvi_q_bar VSS {0.15f*wire}
Cw3 fd_i_bar VSS {0.15f*wire}
Cw4 sampled VSS {0.15f*wire}
Cw5 sampled_bar VSS {0.15f*wire}
.ends detector_inputs

* supplies
Vdriver driver 0 {vdd}
Vdut dut 0 {vdd}
Vload load 0 {vdd}
"""

TAP_DRIVER = """
* drive a ring tap through the tap buffer, as the first stage sees it
Vtap tap 0 pulse(0 TAP_HIGH 0 TAP_EDGE TAP_EDGE WIDTH PERIOD)
Rtap tap in TAP_OHM
Xfeed driver 0 in ck clkbuf
Cwck ck 0 {0.15f*wire}
"""

INVERTER_DRIVER = """
* drive through the output inverter of the stage before, with its complement inverter
Vclock source 0 pulse(0 {vdd} 0 SOURCE_EDGE SOURCE_EDGE WIDTH PERIOD)
Rclock source in SOURCE_OHM
Xshape driver 0 in shaped inverter
Xdrive driver 0 shaped ck inverter
Xcomplement driver 0 ck ck_bar inverter
Cwin in 0 {0.15f*wire}
Cwshaped shaped 0 {0.15f*wire}
Cwck ck 0 {0.15f*wire}
Cwckbar ck_bar 0 {0.15f*wire}
"""

TSPC_DUT = """
* stage under test
Xdut dut 0 ck q qb tspc_div2
Cwq q 0 {0.15f*wire}
Cwqb qb 0 {0.15f*wire}
"""

MS_DUT = """
* stage under test
Xdut dut 0 ck i ib q qb ms_div2
Cwi i 0 {0.15f*wire}
Cwib ib 0 {0.15f*wire}
Cwq q 0 {0.15f*wire}
Cwqb qb 0 {0.15f*wire}
"""

LOADS = {
    "stage1": """
* load with the second stage
Xnext load 0 q next next_bar tspc_div2
Cwnext next 0 {0.15f*wire}
Cwnextbar next_bar 0 {0.15f*wire}
.ic v(xdut.state)=0 v(xnext.state)=0
""",
    "stage2": """
* load with the third stage
Xnext load 0 q next next_bar tspc_div2
Cwnext next 0 {0.15f*wire}
Cwnextbar next_bar 0 {0.15f*wire}
.ic v(xdut.state)=0 v(xnext.state)=0
""",
    "stage3": """
* load DIV8 with the quadrature stage and, over a 1 fF route, one flip-flop input of the logic
Xnext load 0 q next_i next_ib next_q next_qb ms_div2
Xlogic load 0 q logic_bar inverter
Cwlogic q 0 {1f*wire}
Cwnexti next_i 0 {0.15f*wire}
Cwnextib next_ib 0 {0.15f*wire}
Cwnextq next_q 0 {0.15f*wire}
Cwnextqb next_qb 0 {0.15f*wire}
Cwlogicbar logic_bar 0 {0.15f*wire}
.ic v(xdut.state)=0 v(xnext.master)={vdd} v(xnext.slave)=0
""",
    "stage4": """
* load I and Q with the detector inputs
Xnext load 0 i q detector_inputs

* share DIV8 with one flip-flop input of the logic over a 1 fF route
Xlogic load 0 ck logic_bar inverter
Cwlogic ck 0 {1f*wire}
Cwlogicbar logic_bar 0 {0.15f*wire}
.ic v(xdut.master)={vdd} v(xdut.slave)=0
""",
}

CONTROL = """
.option method=trap
.control
set wr_singlescale
set wr_vecnames
tran STEP STOP 0 STEP uic
wrdata wave.txt VECTORS i(vdut)
.endc
.end
"""


def stage(name):
    for found in STAGES:
        if found.name == name:
            return found
    raise ValueError(f"no divider stage {name}")


def run_cycles():
    return SETTLE_CYCLES + COUNT_CYCLES + 1


def largest_step(ghz, divider=1):
    return min(MAX_STEP_S, 1e-9 / ghz / STEPS_PER_CYCLE) / divider


def deck(corner, stage_name, ghz, tap_bias=None, divider=1):
    """Deck of one stage at one input frequency.

    The first stage needs tap_bias, the operating point of the tap buffer's
    input and self-biased gate (see tap_bias_deck), so that its AC coupling
    starts settled.
    """
    found = stage(stage_name)
    if not (ghz > 0 and np.isfinite(ghz)):
        raise ValueError(f"input frequency {ghz} GHz is not positive")
    period = 1e-9 / ghz
    values = {
        "TAP_HIGH": f"{TAP_HIGH_V}", "TAP_EDGE": f"{TAP_EDGE_S:.4e}", "TAP_OHM": f"{TAP_OHM}",
        "SOURCE_EDGE": f"{SOURCE_EDGE_S:.4e}", "SOURCE_OHM": f"{SOURCE_OHM}",
        "WIDTH": f"{period / 2 - SOURCE_EDGE_S:.9e}", "PERIOD": f"{period:.9e}",
    }
    if found.name == "stage1":
        if tap_bias is None:
            raise ValueError("the first stage needs the tap buffer's bias")
        driver = TAP_DRIVER + (f".ic v(in)={tap_bias['in']:.6f} v(xfeed.gate)={tap_bias['gate']:.6f} "
                               f"v(xfeed.inverted)={tap_bias['gate']:.6f}\n")
        values["WIDTH"] = f"{period / 2 - TAP_EDGE_S:.9e}"
    else:
        driver = INVERTER_DRIVER
    for key, value in values.items():
        driver = driver.replace(key, value)
    dut = TSPC_DUT if found.cell == "tspc_div2" else MS_DUT
    stop = run_cycles() * period
    control = CONTROL.replace("STEP", f"{largest_step(ghz, divider):.3e}").replace("STOP", f"{stop:.6e}")
    control = control.replace("VECTORS", " ".join(f"v({node})" for node in ("ck",) + OUTPUTS[found.cell]))
    title = f"Divider {found.name} ({found.cell}) at {ghz:g} GHz"
    return "\n".join([title, spice.header(corner), spice.netlist(CELLS), COMMON, driver, dut,
                      LOADS[found.name], control])


TAP_BIAS_DECK = """
* hold the tap at its mean level
Vtap tap 0 TAP_MEAN
Rtap tap in TAP_OHM
Vdriver driver 0 {vdd}
Xfeed driver 0 in ck clkbuf
Cwck ck 0 {0.15f*wire}
.control
op
print v(in) v(xfeed.gate)
.endc
.end
"""


def tap_bias_deck(corner):
    """Operating point of the tap buffer with its tap at the mean of the tap clock."""
    body = TAP_BIAS_DECK.replace("TAP_MEAN", f"{TAP_HIGH_V / 2}").replace("TAP_OHM", f"{TAP_OHM}")
    return "\n".join(["Tap buffer bias at the mean tap level", spice.header(corner), spice.netlist(["clkbuf"]), body])


def read_tap_bias(log_text):
    found = {}
    for key, pattern in (("in", r"^v\(in\)\s*=\s*([-+.\deE]+)"), ("gate", r"^v\(xfeed\.gate\)\s*=\s*([-+.\deE]+)")):
        match = re.search(pattern, log_text, re.MULTILINE)
        if not match:
            raise spice.SpiceError(f"the tap buffer bias run printed no {key} voltage")
        found[key] = float(match.group(1))
    return found


def tap_bias(corner, folder):
    text, cpu = spice.run_timed(tap_bias_deck(corner), folder, "tap_bias")
    return read_tap_bias(text), cpu


def read_wave(path, outputs):
    """Time, clock and output columns of a wrdata file, and the DUT supply current."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"no waveform written at {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise spice.SpiceError(f"waveform {path} is garbled: {error}") from error
    if data.shape[1] != 3 + len(outputs) or data.shape[0] < 100:
        raise spice.SpiceError(f"waveform {path} is garbled: {data.shape[0]} rows of {data.shape[1]} columns")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise spice.SpiceError(f"waveform {path} is garbled: its time runs back or a value is not finite")

    # keep the first of equal times
    # ngspice ends a run with steps a few femtoseconds apart, which print alike.
    data = data[np.concatenate([[True], np.diff(data[:, 0]) > 0])]
    wave = {"time": data[:, 0], "ck": data[:, 1], "supply": -data[:, -1]}
    wave.update({name: data[:, index + 2] for index, name in enumerate(outputs)})
    return wave


def count_window(clock_edges, period, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Start and stop of the count, count input cycles after settle cycles.

    The window runs from one rising input edge to the one count cycles later,
    so it holds exactly count input cycles.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    if count < 2 or count % 2:
        raise ValueError("the count must be an even number of input cycles")
    if clock_edges.size < settle + count + 1:
        raise ValueError(f"the input made {clock_edges.size} rising edges, "
                         f"fewer than the {settle + count + 1} of the count")
    start, stop = clock_edges[settle], clock_edges[settle + count]
    spacing = (stop - start) / count
    if abs(spacing / period - 1) > PERIOD_TOLERANCE:
        raise ValueError(f"the input period is {spacing * 1e12:.1f} ps, not the source's {period * 1e12:.1f} ps")
    return start, stop


def swing(time, value, start, stop, vdd):
    """Highest low level and lowest high level over the whole half cycles in the window."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    level = vdd / 2
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    edges = sorted([(edge, "rise") for edge in rises if start <= edge < stop] +
                   [(edge, "fall") for edge in falls if start <= edge < stop])
    highs, lows = [], []
    for (begin, kind), (end, _) in zip(edges[:-1], edges[1:]):
        inside = (time > begin) & (time < end)
        if not np.any(inside):
            continue
        if kind == "rise":
            highs.append(float(value[inside].max()))
        else:
            lows.append(float(value[inside].min()))
    if not highs or not lows:
        raise ValueError("the output has no whole high and low half cycle in the window")
    return max(lows), min(highs)


def judge(wave, outputs, ghz, vdd, settle=SETTLE_CYCLES, count=COUNT_CYCLES):
    """Judge divide-by-two on every output of a stage.

    Each output must make exactly count/2 rising and count/2 falling edges in
    count input cycles, and reach within SWING_FRACTION of VDD of each rail in
    every half cycle.
    """
    if not vdd > 0:
        raise ValueError("VDD must be positive")
    period = 1e-9 / ghz
    time = wave["time"]
    start, stop = count_window(measure.crossings(time, wave["ck"], vdd / 2, "rise"), period, settle, count)
    result = {"start": start, "stop": stop, "divided": True, "outputs": {}, "reasons": []}
    for name in outputs:
        rises = measure.crossings(time, wave[name], vdd / 2, "rise")
        falls = measure.crossings(time, wave[name], vdd / 2, "fall")
        found = {
            "rises": int(np.count_nonzero((rises >= start) & (rises < stop))),
            "falls": int(np.count_nonzero((falls >= start) & (falls < stop))),
        }
        try:
            found["low"], found["high"] = swing(time, wave[name], start, stop, vdd)
        except ValueError:
            found["low"], found["high"] = float(np.min(wave[name])), float(np.max(wave[name]))
            result["reasons"].append(f"{name} has no whole half cycle")
        if found["rises"] != count // 2 or found["falls"] != count // 2:
            result["reasons"].append(f"{name} made {found['rises']} rises and {found['falls']} falls "
                                     f"in {count} input cycles")
        if found["low"] > SWING_FRACTION * vdd or found["high"] < (1 - SWING_FRACTION) * vdd:
            result["reasons"].append(f"{name} swings {found['low']:.3f} to {found['high']:.3f} V")
        result["outputs"][name] = found
    result["divided"] = not result["reasons"]
    return result


def quadrature_spacing(wave, start, stop, vdd):
    """Mean delay of each Q rise after the I rise before it, in degrees of the output period."""
    time = wave["time"]
    i_rises = measure.crossings(time, wave["i"], vdd / 2, "rise")
    q_rises = measure.crossings(time, wave["q"], vdd / 2, "rise")
    i_rises = i_rises[(i_rises >= start) & (i_rises < stop)]
    q_rises = q_rises[(q_rises > i_rises[0]) & (q_rises < stop)] if i_rises.size else q_rises[:0]
    if i_rises.size < 2 or q_rises.size < 1:
        raise ValueError("I and Q have too few rises for their spacing")
    period = measure.frequency(i_rises) ** -1
    spacings = []
    for edge in q_rises:
        before = i_rises[i_rises < edge]
        spacings.append((edge - before[-1]) / period)
    return 360 * float(np.mean(spacings))


def mean_power(wave, start, stop, vdd):
    return measure.mean_power(wave["time"], wave["supply"], vdd, start, stop)


def run_point(corner, folder, stage_name, ghz, tap_bias=None):
    """Run and judge one stage at one input frequency.

    A run that cannot complete at any step is returned as a failure with its
    error, never as a pass.
    """
    found = stage(stage_name)
    outputs = OUTPUTS[found.cell]
    vdd = spice.corners_vdd(corner)
    folder = Path(folder)
    cpu = 0.0
    error = None
    for divider in FALLBACK_DIVIDERS:
        try:
            _, used = spice.run_timed(deck(corner, stage_name, ghz, tap_bias, divider), folder, "divider")
            cpu += used
            break
        except spice.SpiceError as caught:
            error = caught
    else:
        return {"stage": stage_name, "ghz": ghz, "divided": False, "ran": False, "cpu_s": cpu,
                "reasons": [f"run failed at every step: {error}"], "outputs": {}}
    wave = read_wave(folder / "wave.txt", outputs)
    try:
        result = judge(wave, outputs, ghz, vdd)
    except ValueError as caught:
        result = {"divided": False, "reasons": [str(caught)], "outputs": {}}
    result.update({"stage": stage_name, "ghz": ghz, "ran": True, "cpu_s": cpu, "step_divider": divider})
    if result["divided"]:
        result["power_w"] = mean_power(wave, result["start"], result["stop"], vdd)
        if found.cell == "ms_div2":
            result["iq_deg"] = quadrature_spacing(wave, result["start"], result["stop"], vdd)
    return result
