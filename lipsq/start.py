"""Ring start-up runs and their judgement."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lipsq import spice

DECK = spice.ROOT / "benches" / "ring_startup.sp"
CELLS = ["ringsrc", "ring", "clkbuf", "bias"]
TAPS = 8
LIMIT_STAGE_DELAYS = 200
SETTLED_CYCLES = 8
MIN_SWING = 0.6
FULL_SHARE = 0.9
COMMON_HIGH_V = 0.40

# A run lasts this many nominal stage delays after its start event, which
# leaves the limit, the supply turn-on and the settled cycles room for a
# corner a third slower than typical.
RUN_STAGE_DELAYS = 480

# Nominal band 0 and band 15 at the window centre, typical corner. The
# switched capacitance grows linearly with the code, so the period does too.
NOMINAL_BAND0_HZ = 6.9e9
NOMINAL_BAND15_HZ = 2.5e9

# A running state, from the taps of a settled run at VRING 0.40 V. The ring
# leaves it within a cycle, so the frequency is counted after SKIP_CYCLES. A
# run sized for SLOWEST_SHARE of the nominal band is rerun once at twice the
# length when it holds too few cycles.
RUNNING_V = [0.03, 0.006, 0.042, 0.228, 0.363, 0.379, 0.32, 0.152]
SKIP_CYCLES = 3
COUNT_CYCLES = 10
SLOWEST_SHARE = 0.8

SUPPLY_RAMP_S = 1e-9
ENABLE_AT_S = 0.2e-9

# The supply and enable starts also wait for the current path, which brings
# VRING up over tens of nanoseconds while it charges its filter at the Bias
# step, so they run this much longer. It is half the Bias step at 250 MHz.
CURRENT_ON_S = 64e-9

KINDS = ["low", "common", "supply", "enable"]
STARTS = {
    "low": {"params": {}, "ic": {f"p{tap}": 0.0 for tap in range(TAPS)}},
    "common": {"params": {}, "ic": {f"p{tap}": COMMON_HIGH_V if tap % 2 == 0 else 0.0 for tap in range(TAPS)}},
    "supply": {"params": {"supply_from": 0, "ramp": SUPPLY_RAMP_S}, "ic": {}},
    "enable": {"params": {"enable_from": 0, "enable_at": ENABLE_AT_S}, "ic": {}},
    "running": {"params": {"settling": 0}, "ic": {f"p{tap}": volts for tap, volts in enumerate(RUNNING_V)}},
}

# Operating-point options, tried in turn. Some corners of the bias block's
# start-up legs defeat the first Newton pass, and gmin stepping from the
# start then converges.
OP_OPTIONS = ["", ".option noopiter", ".option noopiter itl1=500 itl6=200"]

ANALYSIS_MARK = ".tran 1p"
ANALYSIS = """
.tran 1p {stop:.4e} 0 2p
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt {vectors}
.endc
.end
"""


@dataclass
class Start:
    """Outcome of one start.

    stage_delays counts from the ring supply reaching half its settled level to
    full swing, or is None when full swing never came. supply_delays counts from
    the start event to that supply level, the time that bias and current source
    take to turn on.
    """

    stage_delays: float | None
    stage_delay_s: float
    swing_ratio: float
    supply_delays: float = 0.0

    @property
    def passed(self):
        return self.stage_delays is not None and self.stage_delays <= LIMIT_STAGE_DELAYS


def nominal_hz(band):
    if not 0 <= band <= 15:
        raise ValueError(f"band {band} lies outside 0 to 15")
    period = 1 / NOMINAL_BAND0_HZ + band * (1 / NOMINAL_BAND15_HZ - 1 / NOMINAL_BAND0_HZ) / 15
    return 1 / period


def start_time(kind):
    return ENABLE_AT_S if kind == "enable" else 0.0


def set_params(text, values):
    """Deck text with each named .param line set to its new value."""
    for name, value in values.items():
        text, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"the deck has no single .param {name} line")
    return text


def with_supply(header, vdd):
    """Corner header with its supply replaced, for the supply ends of a corner."""
    text, count = re.subn(r"^\.param vdd=\S+$", f".param vdd={vdd}", header, flags=re.MULTILINE)
    if count != 1:
        raise ValueError("the corner header has no single .param vdd line")
    return text


def deck(kind, corner, band, control=0.325, temperature=None, vdd=None, length=1.0):
    """Deck of one start: low, common, supply, enable, or running for a frequency count."""
    if kind not in STARTS:
        raise ValueError(f"unknown start {kind!r}")
    start = STARTS[kind]
    title, _, body = DECK.read_text().partition("\n")
    body = set_params(body, {"band": band, "control": control, **start["params"]})
    if kind == "running":
        stop = length * (SKIP_CYCLES + COUNT_CYCLES + 1) / (SLOWEST_SHARE * nominal_hz(band))
    else:
        stop = start_time(kind) + RUN_STAGE_DELAYS / (TAPS * nominal_hz(band))
        if kind in ("supply", "enable"):
            stop += CURRENT_ON_S
    header = spice.header(corner, temperature=temperature)
    if vdd is not None:
        header = with_supply(header, vdd)
    lines = [title, header, spice.netlist(CELLS), body]
    if start["ic"]:
        lines.append(".ic " + " ".join(f"v({node})={value}" for node, value in start["ic"].items()))
    vectors = " ".join([f"v(p{tap})" for tap in range(TAPS)] + ["v(vring)"])
    lines.append(ANALYSIS.format(stop=stop, vectors=vectors))
    return "\n".join(lines)


def read_wave(path):
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"no waveform written at {path}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != TAPS + 2 or data.shape[0] < 100:
        raise spice.SpiceError(f"waveform at {path} is garbled")
    return data[:, 0], data[:, 1:TAPS + 1].T, data[:, TAPS + 1]


def judge(time, taps, vring, t0):
    """Stage delays from the ring supply turning on to the first of the full-swing cycles that last to the end.

    A cycle runs between rising zero crossings of P0 - P4, and its swing is
    that of its weakest tap relative to the mean ring supply over the cycle.
    The last settled cycles must swing MIN_SWING or more, and a cycle is at
    full swing from FULL_SHARE of their swing. The stage delay is an eighth of
    the period over those settled cycles. The count starts where VRING first
    reaches half its mean over them, at t0 or later.
    """
    time = np.asarray(time, dtype=float)
    taps = np.asarray(taps, dtype=float)
    vring = np.asarray(vring, dtype=float)
    if taps.ndim != 2 or taps.shape[0] != TAPS or taps.shape[1] != time.size or vring.shape != time.shape:
        raise ValueError(f"need {TAPS} tap traces and the ring supply on one time axis")
    if not (np.all(np.isfinite(taps)) and np.all(np.isfinite(vring))):
        raise ValueError("a trace holds a non-finite value")
    if not time[0] <= t0 < time[-1]:
        raise ValueError("the start event lies outside the run")
    edges = crossings_after(time, taps[0] - taps[4], t0)
    if edges.size < SETTLED_CYCLES + 1:
        return Start(None, math.nan, swing_of(time, taps, vring, time[0], time[-1]))
    ratios = np.array([swing_of(time, taps, vring, edges[i], edges[i + 1]) for i in range(edges.size - 1)])
    settled_swing = ratios[-SETTLED_CYCLES:].min()
    full = (ratios >= FULL_SHARE * settled_swing) & (settled_swing >= MIN_SWING)
    stage_delay = (edges[-1] - edges[-1 - SETTLED_CYCLES]) / (TAPS * SETTLED_CYCLES)
    settled = (time >= edges[-1 - SETTLED_CYCLES]) & (time <= edges[-1])
    powered = np.nonzero((time >= t0) & (vring >= 0.5 * np.mean(vring[settled])))[0]
    supply_delays = float((time[powered[0]] - t0) / stage_delay)
    if not full[-1]:
        return Start(None, stage_delay, float(ratios[-1]), supply_delays)
    first = full.size - int(np.argmin(full[::-1])) if not full.all() else 0
    if full.size - first < SETTLED_CYCLES:
        return Start(None, stage_delay, float(ratios[-1]), supply_delays)
    count = float((edges[first] - time[powered[0]]) / stage_delay)
    return Start(max(count, 0.0), stage_delay, float(ratios[first:].min()), supply_delays)


def crossings_after(time, value, t0):
    above = value >= 0
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    edges = time[index] - v0 * (time[index + 1] - time[index]) / (v1 - v0)
    return edges[edges > t0]


def swing_of(time, taps, vring, start, stop):
    """Least tap swing over a window, relative to the mean ring supply there."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("a cycle holds fewer than two samples")
    supply = float(np.mean(vring[inside]))
    if supply <= 0:
        return 0.0
    swing = taps[:, inside].max(axis=1) - taps[:, inside].min(axis=1)
    return float(swing.min() / supply)


def failures(results):
    """Number of starts that failed, and the slowest start in stage delays (inf if any never started)."""
    if not results:
        raise ValueError("no start was judged")
    counts = [result.stage_delays if result.stage_delays is not None else math.inf for result in results]
    return sum(not result.passed for result in results), max(counts)


def simulate(text, folder, name):
    """Run a deck, retrying with the next operating-point options when the operating point fails."""
    for options in OP_OPTIONS:
        try:
            return spice.run(text.replace(ANALYSIS_MARK, options + "\n" + ANALYSIS_MARK), folder, name)
        except spice.SpiceError as error:
            failure = error
            if "operating point" not in str(error) and "initial timepoint" not in str(error):
                raise
    raise failure


def run(kind, corner, band, folder, control=0.325, temperature=None):
    """Simulate one start and judge it."""
    folder = Path(folder)
    simulate(deck(kind, corner, band, control, temperature), folder, "start")
    time, taps, vring = read_wave(folder / "wave.txt")
    return judge(time, taps, vring, start_time(kind))


def counted_frequency(time, taps):
    """Frequency over COUNT_CYCLES of P0 - P4 after the first SKIP_CYCLES."""
    time = np.asarray(time, dtype=float)
    taps = np.asarray(taps, dtype=float)
    if taps.ndim != 2 or taps.shape[0] != TAPS or taps.shape[1] != time.size:
        raise ValueError(f"need {TAPS} tap traces on one time axis")
    if not np.all(np.isfinite(taps)):
        raise ValueError("a trace holds a non-finite value")
    edges = crossings_after(time, taps[0] - taps[4], time[0])
    if edges.size < SKIP_CYCLES + COUNT_CYCLES + 1:
        raise ValueError(f"only {edges.size} cycles ran, {SKIP_CYCLES + COUNT_CYCLES + 1} needed")
    counted = edges[SKIP_CYCLES:SKIP_CYCLES + COUNT_CYCLES + 1]
    return COUNT_CYCLES / (counted[-1] - counted[0])


def frequency(corner, band, control, folder, temperature=None, vdd=None):
    """Ring frequency at one band and VCTRL, counted from a running state."""
    folder = Path(folder)
    for length in (1.0, 2.0):
        simulate(deck("running", corner, band, control, temperature, vdd, length), folder, "running")
        time, taps, _ = read_wave(folder / "wave.txt")
        edges = crossings_after(time, taps[0] - taps[4], time[0])
        if edges.size >= SKIP_CYCLES + COUNT_CYCLES + 1:
            break
    return counted_frequency(time, taps)
