"""Waveform measurements for the Lipsq benches."""

import math

import numpy as np


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")
    if time.size < 2:
        raise ValueError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("trace holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times where the trace crosses level, linearly interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, value = _trace(time, value)
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency of a train of like edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("frequency needs at least two edges")
    span = edges[-1] - edges[0]
    if span <= 0:
        raise ValueError("edges must rise in time")
    return (edges.size - 1) / span


def phase_errors(reference, divider):
    """Divider edge minus the nearest reference edge, one value a reference edge.

    A positive value means the divider lags. Reference edges with no divider
    edge within half a reference period are dropped at the ends only.
    """
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    if reference.size < 2 or divider.size < 1:
        raise ValueError("phase errors need two reference edges and a divider edge")
    period = np.median(np.diff(reference))
    errors = []
    for edge in reference:
        nearest = divider[np.argmin(np.abs(divider - edge))]
        if abs(nearest - edge) <= period / 2:
            errors.append((edge, nearest - edge))
    if not errors:
        raise ValueError("no divider edge lies near a reference edge")
    times, values = zip(*errors)
    return np.array(times), np.array(values)


def drift(errors, cycles=10):
    """Peak-to-peak phase error over the last cycles reference cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise ValueError(f"drift needs {cycles} cycles, got {errors.size}")
    tail = errors[-cycles:]
    if not np.all(np.isfinite(tail)):
        raise ValueError("phase error holds a non-finite value")
    return float(tail.max() - tail.min())


def window(time, value, start, stop):
    """Trace resampled on a uniform grid from start to stop."""
    time, value = _trace(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError("window lies outside the trace")
    points = max(256, int(np.sum((time >= start) & (time <= stop))))
    grid = np.linspace(start, stop, points, endpoint=False)
    return grid, np.interp(grid, time, value)


def tone_amplitude(time, value, tone, start, periods):
    """Peak amplitude of the component at tone over whole periods from start.

    A straight-line trend is removed first, because the tail of the settling
    would otherwise leak into the tone.
    """
    if tone <= 0 or periods < 1:
        raise ValueError("tone and periods must be positive")
    stop = start + periods / tone
    grid, samples = window(time, value, start, stop)
    slope, offset = np.polyfit(grid - start, samples, 1)
    samples = samples - (offset + slope * (grid - start))
    phasor = np.exp(-2j * math.pi * tone * grid)
    return float(2 * abs(np.mean(samples * phasor)))


def spur_dbc(kvco, ripple, reference):
    """Sideband of a sinusoidal control ripple through the oscillator gain (Hz/V)."""
    if kvco <= 0 or ripple < 0 or reference <= 0:
        raise ValueError("spur needs a positive gain and reference and a non-negative ripple")
    if ripple == 0:
        raise ValueError("a ripple of exactly zero is not a measurement")
    return 20 * math.log10(kvco * ripple / (2 * reference))


def mean_power(time, current, volts, start, stop):
    """Mean power drawn by a supply whose current leaves its positive node."""
    grid, samples = window(time, current, start, stop)
    power = volts * float(np.mean(samples))
    if power <= 0:
        raise ValueError("supply delivers no power in the window")
    return power


def loop_gain_factors(low, high, step_v, resistance_ohm):
    """Factors of the loop gain from two ring runs of one band, step_v apart in VCTRL.

    Each run is a dict of the ring frequency f_hz, the ring current iring_a and
    the detector unit current ip_a. The figures are taken at the mean of the
    two runs, and loop_gain_hz is Kvco·Ip·R, which sets the crossover together
    with the detector's slope near lock.
    """
    keys = ("f_hz", "iring_a", "ip_a")
    for run in (low, high):
        missing = [key for key in keys if key not in run]
        if missing:
            raise ValueError(f"a ring run lacks {', '.join(missing)}")
        if not all(math.isfinite(run[key]) and run[key] > 0 for key in keys):
            raise ValueError("ring figures must be positive and finite")
    if not (step_v > 0 and resistance_ohm > 0):
        raise ValueError("the VCTRL step and the resistance must be positive")
    if not (high["f_hz"] > low["f_hz"] and high["iring_a"] > low["iring_a"]):
        raise ValueError("frequency and ring current must rise with VCTRL")
    frequency = (low["f_hz"] + high["f_hz"]) / 2
    iring = (low["iring_a"] + high["iring_a"]) / 2
    ip = (low["ip_a"] + high["ip_a"]) / 2
    kvco = (high["f_hz"] - low["f_hz"]) / step_v
    return {
        "f_hz": frequency,
        "iring_a": iring,
        "ip_a": ip,
        "kvco_hz_per_v": kvco,
        "fine_per_v": kvco / frequency,
        "dlnf_dlni": math.log(high["f_hz"] / low["f_hz"]) / math.log(high["iring_a"] / low["iring_a"]),
        "fine_siemens": (high["iring_a"] - low["iring_a"]) / step_v,
        "ip_per_iring": ip / iring,
        "loop_gain_hz": kvco * ip * resistance_ohm,
    }
