"""Oscillator runs and ledger of the ring bench."""

import concurrent.futures
import re
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lipsq import measure, spice, tuning

CELLS = ["ringsrc", "ring", "clkbuf", "bias", "lpf"]
BANDS = 16
VMID = 0.325
WINDOW = (0.20, 0.45)
VOLTAGES = (WINDOW[0], VMID, WINDOW[1])
TARGET_HZ = 5.0e9
TEMPERATURE_ENDS = (-40, 125)
SUPPLY_ENDS = (0.665, 0.735)
SEARCH_COUNT = 128
SPARE_PCT = 1.0
# Bias step, 32 reference cycles at the fastest reference, 312.5 MHz
BIAS_STEP_S = 32 / 312.5e6
SETTLE_WINDOW_S = 1e-9

# A band's period from its bank code, for the run length and time step only.
# The fit follows the ring at typical (7.5 GHz at band 0, 9.7 % more capacitance
# a code); the measured frequency never depends on it.
NOMINAL_BAND0_HZ = 7.5e9
NOMINAL_CODE_STEP = 0.097
# Steps a cycle of the starts, and fewer for the frequency runs. 40 steps lowered
# bands 0, 3 and 15 alike by 0.055 % from 50 at tt and 35 steps by 0.10 %, so
# ranges, overlaps and drifts keep their values.
STEPS_PER_CYCLE = 40
FREQUENCY_STEPS_PER_CYCLE = 35
SETTLE_CYCLES = 4
MEASURE_CYCLES = 4
# Expected periods of a frequency run, enough for a ring a third slower than
# expected, and fewer where a measured frequency sizes the run. A run that still
# comes short is rerun once at twice the length.
RUN_PERIODS = 12
MEASURED_RUN_PERIODS = 10
# A ring this much faster than expected is rerun at its own period, because
# fewer steps a cycle bias the frequency low (0.5 % at 25 steps).
FAST_LIMIT = 1.2

# Starts must reach full swing within this many stage delays of a ring at 5.0 GHz.
START_STAGE_DELAYS = 200
START_CHECK_CYCLES = 8
START_MIN_CYCLES = 4
RAMP_S = 1e-9
# The bias block's current comes up some 20 ns after the supply at typical, so
# the ramp runs this long after it, and the stage delays of a start that brings
# the ring current up are counted from the moment it reaches half its final value.
RAMP_RUN_S = 40e-9
# At slow and cold corners the current comes up so late that the check window
# passes the end of the ramp run, and a cut window counts too few cycles, so
# such a run is repeated at twice the length, up to this many times as long.
RAMP_LENGTH_MAX = 4
EDGE_S = 20e-12
# The time step collapsed at the enable edge at tt and ff. Breakpoints this far
# apart through the edge and for EDGE_HOLD_S after it keep the step short there
# only, so the rest of the Bias step runs at the full step.
EDGE_POINT_S = 2e-12
EDGE_HOLD_S = 50e-12
# Starts run at the slowest band, where a ring leaves a balanced state most slowly.
# It also halves the cost of the Bias step run, the longest of the bench. At
# 25 steps a cycle that run collapsed its time step or took more Newton iterations.
START_BAND = 15
# Finer steps that a run falls back to when the time step collapses
FALLBACK_DIVIDERS = [1, 2, 4]

STARTS = ("low", "common_mode", "ramp", "enable")
KINDS = ("frequency", "settled") + STARTS

# The band lines carry up to 1024 switch fins and SETTLE several hundred. With
# 2-fin drivers the band lines bounced and the time step collapsed on them.
DRIVER = """* logic driver
.subckt driver VDD VSS IN OUT
Np OUT IN VDD VDD pmos_lvt l=20n nfin=16
Nn OUT IN VSS VSS nmos_lvt l=20n nfin=16
.ends driver
"""

DETECTOR_LOADS = """* detector bias loads of pdvi and fd, drains at the window centre
Vpdrain pdrain 0 0.325
Vndrain ndrain 0 0.325
Npu1 pdrain ipb vdd vdd pmos_lvt l=40n nfin=4
Npu2 pdrain ipb vdd vdd pmos_lvt l=40n nfin=4
Nnu1 ndrain inb 0 0 nmos_lvt l=40n nfin=4
Nnu2 ndrain inb 0 0 nmos_lvt l=40n nfin=4
"""

BENCH = DRIVER + """
* supply
Vdd vdd 0 SUPPLY

* band code, enables and filter preset, each from a driver
Xdb0 vdd 0 NB0 b0 driver
Xdb1 vdd 0 NB1 b1 driver
Xdb2 vdd 0 NB2 b2 driver
Xdb3 vdd 0 NB3 b3 driver
Vnbias nbias 0 NBIAS
Vnsettle nsettle 0 NSETTLE
Xdbias vdd 0 nbias bias_en driver
Xdsettle vdd 0 nsettle settle driver
Xdpreset vdd 0 NPRESET preset driver

* bias, current source, filter and ring
Xbias vdd 0 bias_en settle vmid icoarse bias
Xsrc vdd 0 vctrl vmid icoarse bias_en vring_source ipb inb ringsrc
Viring vring_source vring 0
Xlpf vctrl vmid preset 0 lpf
Xring vring 0 b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 ring
CONTROL

* load every tap with one buffer and 10 fF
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

""" + DETECTOR_LOADS + """
* wire load on the nets between blocks
Cwvctrl vctrl 0 {0.15f*wire}
Cwvmid vmid 0 {0.15f*wire}
Cwicoarse icoarse 0 {0.15f*wire}
Cwipb ipb 0 {0.15f*wire}
Cwinb inb 0 {0.15f*wire}
Cwb0 b0 0 {0.15f*wire}
Cwb1 b1 0 {0.15f*wire}
Cwb2 b2 0 {0.15f*wire}
Cwb3 b3 0 {0.15f*wire}
Cwbias bias_en 0 {0.15f*wire}
Cwsettle settle 0 {0.15f*wire}
Cwpreset preset 0 {0.15f*wire}

INITIAL
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vring) v(vctrl) v(vmid) i(viring)
.option method=trap rshunt=1e12 OPTIONS
.tran STEP STOP 0 STEP UIC
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vring) v(vctrl) v(vmid) i(viring)
.endc
.end
"""

COLUMNS = [f"p{tap}" for tap in range(8)] + ["vring", "vctrl", "vmid", "iring"]


class RingError(spice.SpiceError):
    pass


@dataclass(frozen=True)
class Point:
    """Frequency of a running ring, with its mean current and supply over the measured cycles."""
    frequency: float
    iring: float
    vring: float


# Corner header

def header(corner, temperature=None, vdd=None):
    """Corner header, with another temperature or supply where given."""
    text = spice.header(corner, temperature=temperature)
    if vdd is None:
        return text
    text, count = re.subn(r"^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd}", text, flags=re.MULTILINE)
    if count != 1:
        raise RingError("the corner header has no single vdd parameter")
    return text


def nominal_period(band, cscale=1.0):
    return (1 + NOMINAL_CODE_STEP * band) * cscale / NOMINAL_BAND0_HZ


# Decks

def _driver_input(high):
    """Driver input node for a static level; the driver inverts."""
    return "0" if high else "vdd"


def deck(corner, band, kind, vctrl=VMID, temperature=None, vdd=None, period=None, step_divider=1,
         length=1, periods=RUN_PERIODS, source_stepping=False, shunts=False):
    """One ring run of a kind in KINDS.

    frequency runs at a fixed VCTRL, settled runs with everything enabled and
    VCTRL preset to VMID, and the starts as named. period is the expected
    period, which sets the time step, and a frequency or settled run lasts
    periods of it; length stretches the run. source_stepping finds the
    operating point by source stepping instead of gmin stepping, and shunts
    puts 1 GOhm instead of 1 TOhm from every node to ground.
    """
    if not 0 <= band < BANDS:
        raise RingError(f"band {band} lies outside 0 to {BANDS - 1}")
    if kind not in KINDS:
        raise RingError(f"unknown run kind {kind!r}")
    replace = {f"NB{index}": _driver_input((band >> index) & 1) for index in range(4)}
    replace.update({"SUPPLY": "{vdd}", "NBIAS": "0", "NSETTLE": "{vdd}", "NPRESET": "vdd", "UIC": "",
                    "OPTIONS": "gminsteps=0" if source_stepping else ""})
    if period is None:
        period = nominal_period(band)

    # frequency run from a running state
    # P0 and P4 start apart and the latches set the other taps, so the first
    # cycle comes at once and every bias node starts settled.
    if kind == "frequency":
        if not WINDOW[0] - 1e-9 <= vctrl <= WINDOW[1] + 1e-9:
            raise RingError(f"VCTRL {vctrl} V lies outside the control window")
        step = period / FREQUENCY_STEPS_PER_CYCLE
        stop = periods * period * length
        control = f"Vctl vctl_source 0 {vctrl}\nRctl vctl_source vctrl 10k"
        initial = ".ic v(p0)=0 v(p4)=0.4 " + f"v(vctrl)={vctrl} v(xlpf.nz)={vctrl}"
    elif kind == "settled":
        step = period / STEPS_PER_CYCLE
        stop = periods * period * length
        control = ""
        replace["NPRESET"] = "0"
        initial = ".ic v(p0)=0 v(p4)=0.4"
    else:
        step = period / STEPS_PER_CYCLE
        deadline = start_deadline()
        check = START_CHECK_CYCLES * period
        control = ""
        replace["NPRESET"] = "0"
        if kind == "low":
            initial = ".ic " + " ".join(f"v(p{tap})=0" for tap in range(8))
            stop = deadline + check
        elif kind == "common_mode":
            initial = ".ic " + " ".join(f"v(p{tap})={0.40 if tap % 2 == 0 else 0}" for tap in range(8))
            stop = deadline + check
        elif kind == "ramp":
            # the supply rises in the Bias step, so SETTLE is high with BIAS_EN
            replace["SUPPLY"] = f"pwl(0 0 {RAMP_S:.4e} {{vdd}})"
            replace["NSETTLE"] = "0"
            replace["UIC"] = "uic"
            initial = ""
            stop = RAMP_S + RAMP_RUN_S * length
        else:
            # BIAS_EN rises at the first edge and SETTLE stays high to the end of the Bias step
            start = enable_time()
            replace["NBIAS"] = enable_source(start)
            end = start + BIAS_STEP_S
            replace["NSETTLE"] = settle_source(start)
            initial = ""
            stop = end + 0.1e-9
    step /= step_divider
    replace.update({
        "CONTROL": control,
        "INITIAL": initial,
        "STEP": f"{step:.4e}",
        "STOP": f"{stop:.4e}",
    })
    body = BENCH
    for key, value in replace.items():
        body = body.replace(key, value)
    title = f"Lipsq ring, band {band}, {kind}" + (f" at VCTRL {vctrl} V" if kind == "frequency" else "")
    text = "\n".join([title, header(corner, temperature, vdd), spice.netlist(CELLS), body])
    return spice.shunted(text) if shunts else text


def enable_source(start):
    """PWL of the BIAS_EN driver input, falling at start, with breakpoints through the edge and after it."""
    points = [(0.0, "{vdd}"), (start, "{vdd}")]
    count = max(1, int(round(EDGE_S / EDGE_POINT_S)))
    for index in range(1, count + 1):
        points.append((start + EDGE_S * index / count, f"{{vdd*{1 - index / count:.4f}}}"))
    for index in range(1, int(round(EDGE_HOLD_S / EDGE_POINT_S)) + 1):
        points.append((start + EDGE_S + index * EDGE_POINT_S, "0"))
    return "pwl(" + " ".join(f"{time:.4e} {value}" for time, value in points) + ")"


def settle_source(start):
    """PWL of the SETTLE driver input, which holds SETTLE high from start to the end of the Bias step."""
    end = start + BIAS_STEP_S
    return f"pwl(0 {{vdd}} {start:.4e} {{vdd}} {start + EDGE_S:.4e} 0 {end:.4e} 0 {end + EDGE_S:.4e} {{vdd}})"


def start_deadline():
    return START_STAGE_DELAYS / (8 * TARGET_HZ)


def enable_time():
    return 0.1e-9


def read_wave(folder):
    path = Path(folder) / "wave.txt"
    if not path.is_file():
        raise RingError(f"no waveform written in {folder}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise RingError(f"waveform in {folder} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != 1 + len(COLUMNS) or data.shape[0] < 50:
        raise RingError(f"waveform in {folder} is garbled")
    wave = {"time": data[:, 0]}
    for index, name in enumerate(COLUMNS):
        wave[name] = data[:, index + 1]
    return wave


# Measurements

def tap_frequency(time, tap, settle_cycles=SETTLE_CYCLES, cycles=MEASURE_CYCLES):
    """Frequency of a tap over its last cycles, after at least settle_cycles earlier cycles."""
    time = np.asarray(time, dtype=float)
    tap = np.asarray(tap, dtype=float)
    later = tap[time >= time[0] + (time[-1] - time[0]) / 2]
    if later.size < 2:
        raise RingError("the run is too short to measure the tap")
    level = (later.min() + later.max()) / 2
    edges = measure.crossings(time, tap, level)
    if edges.size < settle_cycles + cycles + 1:
        raise RingError(f"the tap gave {edges.size} rising edges, {settle_cycles + cycles + 1} are needed")
    return measure.frequency(edges[-(cycles + 1):])


def full_swing_cycles(time, tap, supply, start, stop, low=0.2, high=0.8):
    """Cycles of a tap between start and stop that span low to high of its supply.

    The supply is the ring supply VRING, whose mean over the window sets the
    levels, so a ring that stops with VRING up and its taps at mid-level
    counts no cycle.
    """
    time, tap = measure._trace(time, tap)
    _, supply = measure._trace(time, supply)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise RingError("the check window holds no samples")
    rail = float(np.mean(supply[inside]))
    if rail <= 0:
        return 0
    edges = measure.crossings(time[inside], tap[inside], rail / 2)
    count = 0
    for first, second in zip(edges[:-1], edges[1:]):
        cycle = tap[(time >= first) & (time <= second)]
        if cycle.size and cycle.min() <= low * rail and cycle.max() >= high * rail:
            count += 1
    return count


def supply_time(time, current, stop):
    """First time the ring current reaches half its mean over the nanosecond before stop."""
    time, current = measure._trace(time, current)
    final = mean_between(time, current, stop - SETTLE_WINDOW_S, stop)
    if final <= 0:
        return float(stop)
    reached = np.nonzero(current >= final / 2)[0]
    return float(time[reached[0]])


def settle_pct(value, settled):
    """Distance of a value from its settled value, in percent of the settled value."""
    if not (np.isfinite(value) and np.isfinite(settled)) or settled == 0:
        raise ValueError("settling needs a finite value and a finite, non-zero settled value")
    return float(100 * abs(value - settled) / abs(settled))


def mean_between(time, value, start, stop):
    grid, samples = measure.window(time, value, start, stop)
    return float(np.mean(samples))


def cycle_mean(time, value, tap, start, stop):
    """Mean of a value over the whole tap cycles between start and stop.

    A tap with fewer than two rising edges there has no ripple to cancel, so
    the mean is then taken over the whole window.
    """
    time, value = measure._trace(time, value)
    _, tap = measure._trace(time, tap)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise RingError("the averaging window holds no samples")
    level = (tap[inside].min() + tap[inside].max()) / 2
    edges = measure.crossings(time[inside], tap[inside], level)
    if edges.size >= 2:
        start, stop = edges[0], edges[-1]
    return mean_between(time, value, start, stop)


def running_current(wave):
    """Ring current over the last MEASURE_CYCLES cycles of a running ring."""
    frequency = tap_frequency(wave["time"], wave["p0"])
    return cycle_mean(wave["time"], wave["iring"], wave["p0"],
                      wave["time"][-1] - MEASURE_CYCLES / frequency, wave["time"][-1])


# Ledger of the fine range

def search_error_pct(vmid_frequencies, count=SEARCH_COUNT):
    """Worst error that the band search leaves: half the largest band step plus one count."""
    if count <= 0:
        raise ValueError("the search count must be positive")
    return float(tuning.band_steps_pct(vmid_frequencies).max() / 2 + 100 / count)


def hold_margin_pct(fine_min, search_error, drift, spare=SPARE_PCT):
    """Fine range left once the search error, the drift and the spare are taken."""
    terms = [fine_min, search_error, drift, spare]
    if not all(np.isfinite(term) for term in terms):
        raise ValueError("a term of the hold ledger is missing")
    if fine_min <= 0 or search_error < 0 or drift < 0 or spare < 0:
        raise ValueError("a term of the hold ledger has the wrong sign")
    return float(fine_min - search_error - drift - spare)


def range_extremes(band15_low, band0_high):
    """Highest frequency of band 15 at the window's low end and lowest of band 0 at its high end."""
    low = tuning._frequencies(np.append(band15_low, 1.0))[:-1]
    high = tuning._frequencies(np.append(band0_high, 1.0))[:-1]
    return float(low.max()), float(high.min())


# Runs

class Runner:
    """ngspice runs of one corner, at most two at once."""

    def __init__(self, corner, folder, jobs=2):
        self.corner = corner
        self.folder = Path(folder)
        data = spice.corners()[corner]
        self.temperature = float(data["temp"])
        self.vdd = spice.corners_vdd(corner)
        self.cscale = float(data.get("params", {}).get("cscale", 1.0))
        self.pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
        self.lock = threading.Lock()
        self.decks = 0
        self.cpu = {}
        self.cache = {}
        self.gmin_temperatures = set()

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)

    def condition(self, temperature=None, vdd=None):
        """Override of temperature and supply, or None where it is the corner's own."""
        if temperature is not None and float(temperature) == self.temperature:
            temperature = None
        if vdd is not None and abs(float(vdd) - self.vdd) < 1e-9:
            vdd = None
        return temperature, vdd

    def label(self, temperature=None, vdd=None):
        temperature = self.temperature if temperature is None else temperature
        vdd = self.vdd if vdd is None else vdd
        return f"{temperature:g} C, {vdd:g} V"

    def _run(self, name, band, kind, vctrl=VMID, temperature=None, vdd=None, period=None, length=1,
             periods=RUN_PERIODS):
        """Run one deck; on a collapsing time step, rerun it at a finer step.

        A frequency run finds its operating point by source stepping, which
        takes a quarter of the iterations of gmin stepping to the same point,
        and falls back to gmin stepping where that fails. Source stepping
        failed at -40 C, so a temperature where it failed once keeps to gmin
        stepping.
        """
        folder = self.folder / name
        with self.lock:
            stepping = kind == "frequency" and temperature not in self.gmin_temperatures
        shunts = False
        divider_index = 0
        while True:
            divider = FALLBACK_DIVIDERS[divider_index]
            text = deck(self.corner, band, kind, vctrl, temperature, vdd, period, divider, length, periods,
                        stepping, shunts)
            with self.lock:
                self.decks += 1
            try:
                _, cpu = spice.run_timed(text, folder, "deck")
                with self.lock:
                    self.cpu[name] = self.cpu.get(name, 0.0) + cpu
                return read_wave(folder)
            except spice.SpiceError as error:
                message = str(error).lower()
                if stepping and "operating point" in message:
                    stepping = False
                    with self.lock:
                        self.gmin_temperatures.add(temperature)
                    (folder / "deck.log").rename(folder / "source_stepping.log")
                    print(f"  {name}: source stepping failed, rerun with gmin stepping", flush=True)
                    continue
                # gmin stepping met a NaN in the device model at ff_slow_passives, -40 C,
                # and 1 GOhm shunts found the point
                if not shunts and "operating point" in message:
                    shunts = True
                    (folder / "deck.log").rename(folder / "gmin_stepping.log")
                    print(f"  {name}: gmin stepping failed, rerun with 1 GOhm shunts", flush=True)
                    continue
                if "timestep too small" not in message or divider == FALLBACK_DIVIDERS[-1]:
                    raise RingError(f"{name}: {error}") from None
                (folder / "deck.log").rename(folder / f"collapsed_{divider}.log")
                print(f"  {name}: time step collapsed, rerun at a finer step", flush=True)
                divider_index += 1

    def _frequency(self, name, band, vctrl, temperature, vdd, period, periods=RUN_PERIODS):
        print(f"ring {self.corner}: band {band} at VCTRL {vctrl} V, {self.label(temperature, vdd)}", flush=True)
        length = 1
        for attempt in range(2):
            wave = self._run(name, band, "frequency", vctrl, temperature, vdd, period, length, periods)
            try:
                frequency = tap_frequency(wave["time"], wave["p0"])
            except RingError as error:
                if attempt or "rising edges" not in str(error):
                    raise RingError(f"{name}: {error}") from None
                print(f"  {name}: {error}, rerun at twice the length", flush=True)
                length = 2
                continue
            if attempt or frequency * period < FAST_LIMIT:
                break
            # rerun a ring far faster than expected, at its own period
            print(f"  {name}: {frequency / 1e9:.3f} GHz, rerun at {FREQUENCY_STEPS_PER_CYCLE} steps of its cycle",
                  flush=True)
            period = 1 / frequency
        stop = wave["time"][-1]
        start = stop - MEASURE_CYCLES / frequency
        vctrl_seen = mean_between(wave["time"], wave["vctrl"], start, stop)
        if abs(vctrl_seen - vctrl) > 1e-3:
            raise RingError(f"{name}: VCTRL sat at {vctrl_seen:.4f} V, not {vctrl} V")
        return Point(frequency, cycle_mean(wave["time"], wave["iring"], wave["p0"], start, stop),
                     cycle_mean(wave["time"], wave["vring"], wave["p0"], start, stop))

    def frequency(self, band, vctrl, temperature=None, vdd=None, expected=None):
        """Future of the Point of one band at one VCTRL, run once per condition.

        expected is a measured frequency the run is sized for; by default the
        bank's nominal frequency scaled by the corner's capacitors, which can
        lie a quarter off, sizes a longer run.
        """
        temperature, vdd = self.condition(temperature, vdd)
        key = (band, round(vctrl, 4), temperature, vdd)
        period = nominal_period(band, self.cscale) if expected is None else 1 / expected
        periods = RUN_PERIODS if expected is None else MEASURED_RUN_PERIODS
        name = f"b{band:02d}_{vctrl * 1000:.0f}mv"
        if temperature is not None or vdd is not None:
            name += "_" + self.label(temperature, vdd).replace(" C, ", "c_").replace(" V", "v")
        with self.lock:
            if key not in self.cache:
                self.cache[key] = self.pool.submit(self._frequency, name, band, vctrl, temperature, vdd, period,
                                                   periods)
            return self.cache[key]

    def _settled(self, band, period):
        print(f"ring {self.corner}: band {band} settled, VCTRL preset to VMID", flush=True)
        return running_current(self._run("settled", band, "settled", period=period))

    def settled(self, band, expected):
        """Future of the ring current with everything enabled and settled, VCTRL preset to VMID."""
        return self.pool.submit(self._settled, band, 1 / expected)

    def _start(self, band, kind, period):
        print(f"ring {self.corner}: start {kind.replace('_', ' ')} at band {band}", flush=True)
        length = 1
        while True:
            wave = self._run(f"start_{kind}", band, kind, period=period, length=length)
            supplied = 0.0
            if kind in ("ramp", "enable"):
                stop = wave["time"][-1] if kind == "ramp" else enable_time() + BIAS_STEP_S
                supplied = supply_time(wave["time"], wave["iring"], stop)
            begin = supplied + start_deadline()
            end = begin + START_CHECK_CYCLES * period
            if kind not in ("ramp", "enable") or end <= wave["time"][-1]:
                break
            if kind == "enable" or length >= RAMP_LENGTH_MAX:
                print(f"  start_{kind}: ring current up at {supplied * 1e9:.1f} ns, check window cut at the end "
                      f"of the run ({wave['time'][-1] * 1e9:.1f} ns)", flush=True)
                break

            # lengthen a ramp run whose check window is cut
            length *= 2
            print(f"  start_{kind}: ring current up at {supplied * 1e9:.1f} ns and the check window cut, "
                  f"rerun {length} times as long", flush=True)
        cycles = full_swing_cycles(wave["time"], wave["p0"], wave["vring"], begin, end)
        return cycles, wave

    def start(self, band, kind, expected):
        """Future of (full-swing cycles after the deadline, waveform) of one start.

        expected is the band's frequency at the corner, which sets the time
        step and the length of the check after the deadline.
        """
        return self.pool.submit(self._start, band, kind, 1 / expected)
