"""Block measurements and fits of the loop model."""

import math
import re
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lipsq import measure, spice

RING_CELLS = ["bias", "ringsrc", "ring", "clkbuf"]
TARGET_HZ = 5.0e9
VMID = 0.325
BANDS = 16
KVCO_VOLTS = (0.30, 0.35)
PUSH_VOLTS = 0.010
SKIP_CYCLES = 3
COUNT_CYCLES = 4
# Band 0 of the slowest ring runs near 4.9 GHz, so the first run is sized for 4.4 GHz.
FIRST_GUESS_HZ = 4.4e9
# Band 15 is sized from band 0 for a bank of 2.95:1, wider than any corner's.
GUESS_STEP = 0.13
# size every run from the frequency expected of it, with 8 % to spare
RUN_MARGIN = 0.92
# A neighbour of the chosen band is simulated unless the band law puts it
# farther from the target than the chosen band by this fraction of the target.
TRUST_MARGIN = 0.01
# 100 steps a cycle at 5.0 GHz, which moves frequency by 0.02 % and Kvco by 0.06 % from 1 ps
RING_STEP = "2p"
JOBS = 2
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

RING_DECK = """Ring frequency at band BAND, VCTRL VCTRL_V V, supply offset OFFSET_V V
HEADER
NETLIST
.param supply={vdd+OFFSET_V}

* supply, control through a small source resistance, band bits from the rails
Vsupply vdd 0 {supply}
Vcontrol control_source 0 VCTRL_V
Rcontrol control_source vctrl 100
BAND_SOURCES

* bias, current source and ring, in operation
Vsettle settle 0 0
Xbias vdd 0 vdd settle vmid icoarse bias
Xsource vdd 0 vctrl vmid icoarse vdd vring ipb inb ringsrc
Xring vring 0 b0 b1 b2 b3 p0 p1 p2 p3 p4 p5 p6 p7 ring

* load every tap with a buffer driving 10 fF
LOADS

* probe the detector bias with one unit device each, drain at the window centre
Vprobep probe_p 0 0.325
Vproben probe_n 0 0.325
Nprobep probe_p ipb vdd vdd pmos_lvt l=40n nfin=4
Nproben probe_n inb 0 0 nmos_lvt l=40n nfin=4

* start running, the taps 45 degrees apart
* A start from rest costs about 4 ns of ring before the count, so the taps are
* set on a running pattern and the first cycles are skipped instead.
INITIAL
.option method=trap rshunt=1e12
.tran RING_STEP STOP_S 0 RING_STEP
.control
set wr_singlescale
run
wrdata taps.txt v(p0)-v(p4) i(vprobep) i(vproben)
.endc
.end
"""


def ring_deck(corner, band, vctrl, stop_s, supply_offset=0.0):
    """Deck of bias, ringsrc, ring and eight clkbuf loads, started on a running pattern."""
    if not 0 <= band < BANDS or int(band) != band:
        raise ValueError(f"band must be 0 to {BANDS - 1}, not {band!r}")
    if not (0.0 < vctrl < 0.7 and stop_s > 0):
        raise ValueError("control voltage or run length out of range")
    bits = [(band >> index) & 1 for index in range(4)]
    sources = "\n".join(f"Vb{index} b{index} 0 {{{bit}*supply}}" for index, bit in enumerate(bits))
    loads = "\n".join(f"Xbuf{tap} vdd 0 p{tap} o{tap} clkbuf\nCload{tap} o{tap} 0 10f" for tap in range(8))
    taps = " ".join(f"v(p{tap})={0.21 + 0.2 * math.cos(tap * math.pi / 4):.4f}" for tap in range(8))
    replace = {
        "HEADER": spice.header(corner),
        "NETLIST": spice.netlist(RING_CELLS),
        "BAND_SOURCES": sources,
        "LOADS": loads,
        "INITIAL": f".ic {taps}",
        "RING_STEP": RING_STEP,
        "STOP_S": f"{stop_s:.4e}",
        "BAND": str(band),
        "VCTRL_V": f"{vctrl:.4f}",
        "OFFSET_V": f"{supply_offset:.4f}",
    }
    text = RING_DECK
    for key, value in replace.items():
        text = text.replace(key, value)
    return text


def counted_window(time, difference, skip=SKIP_CYCLES, count=COUNT_CYCLES):
    """First and last rising edge of P0 - P4 through zero over count cycles, after skip cycles."""
    edges = measure.crossings(time, difference, 0.0, "rise")
    if edges.size < skip + count + 1:
        raise ValueError(f"only {edges.size} rising edges, {skip + count + 1} needed")
    return edges[skip], edges[skip + count]


def tap_frequency(time, difference, skip=SKIP_CYCLES, count=COUNT_CYCLES):
    """Frequency over count cycles of P0 - P4 rising through zero, after skip cycles."""
    first, last = counted_window(time, difference, skip, count)
    return count / (last - first)


def mean_over(time, value, start, stop):
    """Time average of a trace from start to stop, by the trapezoid rule on its own points."""
    time, value = np.asarray(time, dtype=float), np.asarray(value, dtype=float)
    if not (time[0] <= start < stop <= time[-1]) or not np.all(np.isfinite(value)):
        raise ValueError("the window lies outside the trace or the trace is not finite")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def read_taps(folder):
    """Time, P0 - P4 and the two probe currents of a ring run."""
    path = Path(folder) / "taps.txt"
    if not path.is_file():
        raise spice.SpiceError(f"no tap waveform written in {folder}")
    try:
        data = np.loadtxt(path)
    except ValueError as error:
        raise spice.SpiceError(f"tap waveform in {folder} is garbled: {error}") from error
    if data.ndim != 2 or data.shape[1] != 4 or data.shape[0] < 100:
        raise spice.SpiceError(f"tap waveform in {folder} is garbled")
    return data.T


def choose_band(frequency_of, target_hz, bands=BANDS):
    """Binary search for the band nearest the target, band 0 the fastest."""
    seen = {}

    def at(band):
        if band not in seen:
            seen[band] = frequency_of(band)
        return seen[band]

    low, high = 0, bands - 1
    while low < high:
        middle = (low + high) // 2
        if at(middle) > target_hz:
            low = middle + 1
        else:
            high = middle
    best = low
    if low > 0 and abs(at(low - 1) - target_hz) < abs(at(low) - target_hz):
        best = low - 1
    return best, seen


def fit_band_law(frequencies):
    """f_top and step of f(band) = f_top/(1 + step·band), from {band: Hz} at VMID."""
    bands = np.array(sorted(frequencies), dtype=float)
    values = np.array([frequencies[int(band)] for band in bands], dtype=float)
    if bands.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("the band law needs two or more bands with positive frequencies")
    slope, intercept = np.polyfit(bands, 1 / values, 1)
    if intercept <= 0 or slope <= 0:
        raise ValueError("frequency does not fall with the band code")
    return 1 / intercept, slope / intercept


def band_law(f_top_hz, step, band):
    return f_top_hz / (1 + step * np.asarray(band, dtype=float))


def nearest_band(f_top_hz, step, target_hz, bands=BANDS):
    return int(np.argmin(np.abs(band_law(f_top_hz, step, np.arange(bands)) - target_hz)))


def header_parameter(header_text, name):
    """Value of a .param in a corner header."""
    found = re.findall(rf"^\.param\b.*?\b{name}\s*=\s*({NUMBER})", header_text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise spice.SpiceError(f"the corner header sets {name} {len(found)} times, not once")
    return float(found[0])


class RingRuns:
    """Ring runs at one corner, each sized from the frequency expected of it."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.cpu = 0.0
        self.probes = {}
        self.lock = threading.Lock()

    def frequency(self, name, band, vctrl, expected_hz, supply_offset=0.0, retried=False):
        stop = (SKIP_CYCLES + COUNT_CYCLES + 1.5) / (expected_hz * RUN_MARGIN)
        folder = self.folder / name
        print(f"  ring {self.corner}: {name}, band {band}, VCTRL {vctrl:.3f} V, "
              f"supply {supply_offset * 1e3:+.0f} mV, {stop * 1e9:.2f} ns", flush=True)
        _, cpu = spice.run_timed(ring_deck(self.corner, band, vctrl, stop, supply_offset), folder, "ring")
        with self.lock:
            self.cpu += cpu
        time, difference, probe_p, probe_n = read_taps(folder)
        try:
            first, last = counted_window(time, difference)
        except ValueError:
            # rerun once, sized from the edges of the short run, when the ring was slower than expected
            edges = measure.crossings(time, difference, 0.0, "rise")
            if edges.size < 3 or retried:
                raise
            return self.frequency(name, band, vctrl, measure.frequency(edges), supply_offset, retried=True)

        # The NMOS probe draws its current out of its drain source, so its sign is flipped.
        probes = (mean_over(time, probe_p, first, last), -mean_over(time, probe_n, first, last))
        if min(probes) <= 0:
            raise spice.SpiceError(f"{name}: a detector bias probe carries no current")
        self.probes[name] = probes
        return COUNT_CYCLES / (last - first)


def next_bands(seen, targets_hz, bands=BANDS, trust=TRUST_MARGIN):
    """Bands still to simulate, and the band chosen for each target once none are left.

    The end bands come first, then the band law steers the search. A target's
    band is the nearest one by frequency, and it is always simulated. Its
    neighbour across the target is simulated too, unless the law puts that
    neighbour farther from the target than the band by trust of the target.
    """
    for end in (0, bands - 1):
        if end not in seen:
            return [end], {}
    f_top, step = fit_band_law(seen)
    law = {band: float(band_law(f_top, step, band)) for band in range(bands)}
    frequency = {**law, **seen}
    needed, chosen = set(), {}
    for target in targets_hz:
        band = min(range(bands), key=lambda code: abs(frequency[code] - target))
        if band not in seen:
            needed.add(band)
            continue
        chosen[target] = band
        across = band + 1 if seen[band] > target else band - 1
        if 0 <= across < bands and across not in seen:
            if abs(law[across] - target) - abs(seen[band] - target) < trust * target:
                needed.add(across)
    if needed:
        return sorted(needed), {}
    return [], chosen


def measure_ring(corner, folder, target_hz=TARGET_HZ, vmid=VMID, other_targets_hz=(), pushing=True):
    """Band for the target at VMID, bands of the other targets, band law, Kvco and pushing at the target's band.

    Without pushing, the two supply runs are left out and the result has no
    pushing_hz_per_v.
    """
    runs = RingRuns(corner, folder)
    seen = {}
    targets = [target_hz, *other_targets_hz]

    # size each run from the law of the bands before it
    def expected(band):
        if len(seen) >= 2:
            return float(band_law(*fit_band_law(seen), band))
        if seen:
            known, value = next(iter(seen.items()))
            return value * (1 + GUESS_STEP * known) / (1 + GUESS_STEP * band)
        return FIRST_GUESS_HZ

    # search the bands, two runs at a time
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        while True:
            todo, chosen = next_bands(seen, targets)
            if not todo:
                break
            jobs = {band: pool.submit(runs.frequency, f"band{band:02d}", band, vmid, expected(band)) for band in todo}
            seen.update({band: job.result() for band, job in jobs.items()})
    band = chosen[target_hz]
    f_top, step = fit_band_law(seen)

    # gain and pushing at the chosen band, two runs at a time
    f_band = seen[band]
    low, high = KVCO_VOLTS
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {
            "low": pool.submit(runs.frequency, "kvco_low", band, low, f_band),
            "high": pool.submit(runs.frequency, "kvco_high", band, high, f_band),
        }
        gain = {key: job.result() for key, job in jobs.items()}
        if pushing:
            jobs = {
                "down": pool.submit(runs.frequency, "supply_down", band, vmid, f_band, -PUSH_VOLTS),
                "up": pool.submit(runs.frequency, "supply_up", band, vmid, f_band, PUSH_VOLTS),
            }
            supply = {key: job.result() for key, job in jobs.items()}
    kvco = (gain["high"] - gain["low"]) / (high - low)
    result = {
        "band": band,
        "f_band_hz": f_band,
        "bands_hz": dict(sorted(seen.items())),
        "chosen": chosen,
        "f_top_hz": f_top,
        "band_step": step,
        "kvco_hz_per_v": kvco,
        "fine_per_v": kvco / f_band,
        "unit_up_a": runs.probes[f"band{band:02d}"][0],
        "unit_dn_a": runs.probes[f"band{band:02d}"][1],
        "cpu_s": runs.cpu,
    }
    if pushing:
        result["pushing_hz_per_v"] = (supply["up"] - supply["down"]) / (2 * PUSH_VOLTS)
    return result


# Unit device of the detector bias, as in ringsrc and the detector bench
UNIT_BIAS_UA = 13.0


def detector_at_replica(figures, unit_up_a, unit_dn_a, bench_bias_ua=UNIT_BIAS_UA):
    """Detector figures moved from the bench's own bias to the current of the ring's replica.

    The detector bench feeds its unit diodes with a fixed current, while the
    loop biases them from the replica of IRING. UP follows the PMOS unit and DN
    the NMOS unit, so each branch is scaled by its own unit current.
    """
    required = ("ip_up_ua", "ip_dn_ua", "td_ps", "kpd_a_per_rad")
    missing = [name for name in required if name not in figures]
    if missing:
        raise ValueError(f"detector figures lack {', '.join(missing)}")
    if not (unit_up_a > 0 and unit_dn_a > 0 and bench_bias_ua > 0):
        raise ValueError("unit currents must be positive")
    up = unit_up_a * 1e6 / bench_bias_ua
    dn = unit_dn_a * 1e6 / bench_bias_ua
    ip_up, ip_dn = figures["ip_up_ua"] * up, figures["ip_dn_ua"] * dn
    result = {
        "ip_up_ua": ip_up,
        "ip_dn_ua": ip_dn,
        "ip_ua": (ip_up + ip_dn) / 2,
        "td_ps": figures["td_ps"],
        "kpd_a_per_rad": figures["kpd_a_per_rad"] * (up + dn) / 2,
        "replica_up_scale": up,
        "replica_dn_scale": dn,
    }
    if "ip_spread_pct" in figures:
        result["ip_spread_pct"] = figures["ip_spread_pct"]
    return result


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (4.6k, 36p, 1.2e-12)."""
    found = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def subcircuit(netlist_text, name):
    found = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise spice.SpiceError(f"the netlist has no subcircuit {name}")
    return found.group(0)


def filter_values(netlist_text, rscale, cscale):
    """R, C1 and C2 of the loop filter at the corner, read from the lpf subcircuit.

    R is the one resistor, C2 the scaled capacitor on VCTRL and C1 the other
    scaled capacitor.
    """
    body = subcircuit(netlist_text, "lpf")
    resistors, on_control, others = [], [], []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0][0].lower() not in "rc":
            continue
        value = re.fullmatch(r"\{\s*(\S+?)\s*\*\s*(rscale|cscale)\s*\}", fields[3])
        if not value:
            continue
        number = spice_number(value.group(1))
        if fields[0][0].lower() == "r" and value.group(2) == "rscale":
            resistors.append(number * rscale)
        elif fields[0][0].lower() == "c" and value.group(2) == "cscale":
            nodes = {fields[1].upper(), fields[2].upper()}
            (on_control if "VCTRL" in nodes else others).append(number * cscale)
    if len(resistors) != 1 or len(on_control) != 1 or len(others) != 1:
        raise spice.SpiceError("the lpf subcircuit does not hold exactly one R, one C on VCTRL and one other C")
    return resistors[0], others[0], on_control[0]
