"""Closed-loop transfer of the behavioural loop under a small reference phase modulation."""

import concurrent.futures
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lipsq import cosim, model, spice

# reference cycles before the tone starts, past lock at either reference end
START_CYCLES = 1000
SETTLE_PERIODS = 2
MEASURE_PERIODS = 4
# reference phase amplitude, a third of td, so the detector stays in its linear zone
AMPLITUDE_S = 5e-12


@dataclass
class Point:
    freq_hz: float
    measured: complex
    modelled: complex
    cpu_s: float

    @property
    def measured_db(self):
        return 20 * math.log10(abs(self.measured))

    @property
    def modelled_db(self):
        return 20 * math.log10(abs(self.modelled))


def tone_deck(params, freq_hz, library):
    """The co-simulated loop with the reference phase swept by a sine from START_CYCLES on."""
    values = cosim.merged(params)
    period = 1 / values["fref_hz"]
    cycles = START_CYCLES + math.ceil((SETTLE_PERIODS + MEASURE_PERIODS) / freq_hz / period) + 2
    text = cosim.deck(params, cosim.Stimulus(cycles=cycles), library)
    lines = text.split("\n")
    found = [index for index, line in enumerate(lines) if line.startswith("Vphase refphase 0 PWL(")]
    if len(found) != 1:
        raise cosim.CosimError("the loop deck has no single reference phase source")
    amplitude = AMPLITUDE_S / period
    lines[found[0]] = f"Vphase refphase 0 SIN(0 {amplitude:.6e} {freq_hz:.6e} {START_CYCLES * period:.6e})"
    return "\n".join(lines), cycles


def sine_fit(time, value, freq_hz):
    """Complex amplitude of the tone at freq_hz, with an offset and a slope taken out."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 16:
        raise ValueError("the fit needs matching traces of 16 points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the trace holds a non-finite value")
    angle = 2 * math.pi * freq_hz * time
    span = time - time.mean()
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(time), span])
    coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
    return complex(coefficients[1], -coefficients[0])


def transfer(time, turns, params, freq_hz):
    """Output phase over N against reference phase, both in reference periods, at freq_hz."""
    values = cosim.merged(params)
    fref = values["fref_hz"]
    start = START_CYCLES / fref + SETTLE_PERIODS / freq_hz
    stop = start + MEASURE_PERIODS / freq_hz
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 16 or time[-1] < stop:
        raise cosim.CosimError(f"the run does not cover the tone at {freq_hz / 1e6:.3f} MHz")
    time = time[keep]

    # divider lag in reference periods; the oscillator model counts divided cycles
    output = fref * time - turns[keep]
    reference = AMPLITUDE_S * fref * np.sin(2 * math.pi * freq_hz * (time - START_CYCLES / fref))
    return sine_fit(time, output, freq_hz) / sine_fit(time, reference, freq_hz)


def locked_loop(params, vlock_v):
    """The model of the behavioural loop at its lock point, with the deck's Kpd and no ring current pole."""
    values = cosim.merged(params)
    fine = values["fine_per_v"]
    kvco = 16 * values["fref_hz"] * fine / (1 + fine * (vlock_v - values["vmid_v"]))
    return model.Loop(fref_hz=values["fref_hz"], kvco_hz_per_v=kvco, ip_a=values["ip_a"], td_s=values["td_s"],
                      kpd_a_per_rad=values["kpd_a_per_rad"], r_ohm=values["r_ohm"], c1_f=values["c1_f"],
                      c2_f=values["c2_f"], pole_hz=math.inf, vlock_v=vlock_v)


def run_tone(params, freq_hz, folder, library):
    text, cycles = tone_deck(params, freq_hz, library)
    folder = Path(folder)
    for stale in ("events.vcd", "wave.txt"):
        (folder / stale).unlink(missing_ok=True)
    _, cpu = spice.run_timed(text, folder, "deck", [cosim.OSCILLATOR])
    events = cosim.parse_vcd((folder / "events.vcd").read_text())
    if not cosim.rises(events, "lock_d"):
        raise cosim.CosimError(f"LOCK never rose in the run at {freq_hz / 1e6:.3f} MHz")
    time, turns, vctrl = cosim.read_wave(folder)
    fref = cosim.merged(params)["fref_hz"]
    before = (time > (START_CYCLES - 100) / fref) & (time < START_CYCLES / fref)
    if not np.any(before):
        raise cosim.CosimError("the run holds no trace before the tone")
    return transfer(time, turns, params, freq_hz), float(np.mean(vctrl[before])), cpu


def sweep(params, relative, folder, workers=2):
    """Measured and modelled transfer at frequencies relative to the model's bandwidth."""
    folder = Path(folder)
    library = cosim.logic_library()
    guess = model.bandwidth_hz(locked_loop(params, cosim.merged(params)["vmid_v"]))
    freqs = [guess * factor for factor in relative]
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(run_tone, params, freq, folder / f"tone{index}", library)
                for index, freq in enumerate(freqs)]
        results = [job.result() for job in jobs]
    vlock = float(np.mean([result[1] for result in results]))
    loop = locked_loop(params, vlock)
    points = [Point(freq, measured, complex(model.closed_loop(loop, np.array([freq]))[0]), cpu)
              for freq, (measured, _, cpu) in zip(freqs, results)]
    return points, loop


def bandwidth_from_points(points):
    """-3 dB frequency between the last point above it and the first below, log-interpolated."""
    points = sorted(points, key=lambda point: point.freq_hz)
    if len(points) < 2:
        raise ValueError("the bandwidth needs two points or more")
    levels = [abs(point.measured) ** 2 - 0.5 for point in points]
    for low, high, above, below in zip(points[:-1], points[1:], levels[:-1], levels[1:]):
        if above >= 0 > below:
            fraction = above / (above - below)
            return math.exp(math.log(low.freq_hz) + fraction * (math.log(high.freq_hz) - math.log(low.freq_hz)))
    raise ValueError("the points do not straddle -3 dB")
