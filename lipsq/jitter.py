"""Jitter budget of the Lipsq loop."""

import math
from dataclasses import dataclass, field

import numpy as np

BAND_HZ = (1e4, 1e8)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# How each kind of source reaches the output phase:
#   oscillator  phase density of the free-running ring (rad^2/Hz), high-passed by 1/(1+L)
#   control     voltage density at VCTRL with the loop open (V^2/Hz), through Kvco/(jf) and 1/(1+L)
#   detector    current density into the filter (A^2/Hz), through Z, Kvco/(jf) and 1/(1+L)
#   reference   phase density at the detector input (rad^2/Hz), times N and low-passed by L/(1+L)
#   output      phase density added after the loop (rad^2/Hz), unshaped
KINDS = ("oscillator", "control", "detector", "reference", "output")


class BudgetError(ValueError):
    pass


@dataclass
class Source:
    name: str
    kind: str
    psd: np.ndarray
    note: str = ""

    def __post_init__(self):
        if self.kind not in KINDS:
            raise BudgetError(f"{self.name}: unknown kind {self.kind!r}")
        self.psd = np.asarray(self.psd, dtype=float)
        if not np.all(np.isfinite(self.psd)) or np.any(self.psd < 0):
            raise BudgetError(f"{self.name}: a noise density must be finite and not negative (a dBc figure?)")


@dataclass
class Allowance:
    """Jitter of a source that is not simulated, in ps rms over the band."""
    name: str
    rms_ps: float
    note: str

    def __post_init__(self):
        if not (math.isfinite(self.rms_ps) and self.rms_ps >= 0):
            raise BudgetError(f"{self.name}: an allowance must be a finite, non-negative jitter")


@dataclass
class Budget:
    total_ps: float
    shares_ps: dict
    notes: dict
    freq_hz: np.ndarray = field(repr=False)
    output_psd: dict = field(repr=False)

    def percent(self, name):
        """Share of the total variance."""
        return 100 * self.shares_ps[name] ** 2 / self.total_ps ** 2


# ---------------------------------------------------------------------------
# unit conversions

def phase_psd_from_dbc(dbc):
    """One-sided phase density (rad^2/Hz) from single-sideband phase noise (dBc/Hz)."""
    return 2 * 10 ** (np.asarray(dbc, dtype=float) / 10)


def dbc_from_phase_psd(psd):
    psd = np.asarray(psd, dtype=float)
    if np.any(psd <= 0):
        raise BudgetError("phase noise needs a positive density")
    return 10 * np.log10(psd / 2)


def current_noise_dbc(carrier_hz, gain, relative_noise, offset_hz):
    """Phase noise of an oscillator tuned by its supply current.

    relative_noise is the current noise over the current (1/rtHz) and gain is
    d ln f / d ln I.
    """
    _check_carrier(carrier_hz)
    if offset_hz <= 0 or relative_noise <= 0:
        raise BudgetError("offset and noise must be positive")
    if not 0.05 < abs(gain) < 5:
        raise BudgetError(f"d ln f / d ln I of {gain} is not a ring's")
    return 10 * math.log10(0.5 * (carrier_hz * gain * relative_noise / offset_hz) ** 2)


def current_noise_phase_psd(freq_hz, carrier_hz, gain, relative_psd):
    """Phase density (rad^2/Hz) of the free-running ring from its relative current density (1/Hz)."""
    freq = _grid(freq_hz)
    return (carrier_hz * gain) ** 2 * np.asarray(relative_psd, dtype=float) / freq ** 2


def edge_jitter_psd(freq_hz, reference_hz, sigma_s):
    """Phase density (rad^2/Hz) at the detector of a white time error of sigma_s rms on each reference edge.

    One sample a reference cycle spreads the variance evenly from 0 to fref/2.
    """
    freq = _grid(freq_hz)
    if not (math.isfinite(sigma_s) and sigma_s >= 0 and reference_hz > 0):
        raise BudgetError("edge jitter needs a finite, non-negative time error and a positive reference")
    if sigma_s > 0.1 / reference_hz:
        raise BudgetError(f"an edge jitter of {sigma_s} s is a tenth of the cycle or more; give it in s")
    return np.full(freq.shape, 8 * math.pi ** 2 * reference_hz * sigma_s ** 2)


def supply_noise_phase_psd(freq_hz, pushing_hz_per_v, noise_v_rthz):
    """Phase density (rad^2/Hz) of the free-running ring from a white supply noise through its pushing."""
    freq = _grid(freq_hz)
    if not (math.isfinite(pushing_hz_per_v) and math.isfinite(noise_v_rthz) and noise_v_rthz >= 0):
        raise BudgetError("supply noise needs a finite pushing and a non-negative density")
    return (pushing_hz_per_v * noise_v_rthz) ** 2 / freq ** 2


def phase_floor_psd(freq_hz, dbc):
    """A flat phase floor, as for a reference given in dBc/Hz."""
    return np.full(_grid(freq_hz).shape, float(phase_psd_from_dbc(dbc)))


# ---------------------------------------------------------------------------
# filter and loop

def filter_impedance(freq_hz, resistance, c1, c2):
    """R in series with C1, shunted by C2."""
    s = 2j * math.pi * _grid(freq_hz)
    series = resistance + 1 / (s * c1)
    return series / (1 + s * c2 * series)


def resistor_noise_at_control(freq_hz, resistance, c1, c2, celsius):
    """Open-loop voltage density at VCTRL (V^2/Hz) from the thermal noise of the filter resistor."""
    s = 2j * math.pi * _grid(freq_hz)
    divider = (1 / (s * c2)) / (resistance + 1 / (s * c1) + 1 / (s * c2))
    return 4 * BOLTZMANN * (celsius + KELVIN) * resistance * np.abs(divider) ** 2


def charge_pump_open_loop(kpd_a_per_rad, kvco_hz_per_v, resistance, c1, c2, divide=16, pole_hz=None):
    """Open-loop gain L(f) of the loop equations, detector to divided phase.

    The pole stands for the ring current path. The loop model builds its own
    gain; this one serves benches that run without it.
    """
    _check_gains(kvco_hz_per_v, kpd_a_per_rad)

    def gain(freq_hz):
        freq = _grid(freq_hz)
        s = 2j * math.pi * freq
        value = kpd_a_per_rad * filter_impedance(freq, resistance, c1, c2) * 2 * math.pi * kvco_hz_per_v / (s * divide)
        if pole_hz:
            value = value / (1 + s / (2 * math.pi * pole_hz))
        return value

    return gain


def check_open_loop(freq_hz, gain):
    """Reject a loop gain that is not a stable type-II loop, such as one of swapped sign."""
    freq = _grid(freq_hz)
    gain = np.asarray(gain, dtype=complex)
    if gain.shape != freq.shape or not np.all(np.isfinite(gain)):
        raise BudgetError("the open-loop gain must be finite at every frequency")
    if not (abs(gain[0]) > 1 and gain[0].real < 0):
        raise BudgetError("the open-loop gain at the lowest frequency is not a large negative real; "
                          "a swapped sign or a wrong unit")
    below = np.nonzero(np.abs(gain) < 1)[0]
    if below.size == 0:
        raise BudgetError("the open-loop gain does not cross unity in the band")
    crossing = below[0]
    margin = 180 + np.degrees(np.angle(gain[crossing]))
    if not 0 < margin < 180:
        raise BudgetError(f"phase margin of {margin:.1f} deg; the loop is not stable")
    return margin


def shaping(kind, freq_hz, open_loop, divide, kvco_hz_per_v, kpd_a_per_rad, impedance):
    """|H|^2 from a source of the given kind to the output phase."""
    freq = _grid(freq_hz)
    loop = np.zeros(freq.shape, dtype=complex) if open_loop is None else np.asarray(open_loop, dtype=complex)
    high_pass = np.abs(1 / (1 + loop)) ** 2
    if kind == "oscillator":
        return high_pass
    if kind == "output":
        return np.ones(freq.shape)
    if kind == "reference":
        return np.abs(divide * loop / (1 + loop)) ** 2
    if kvco_hz_per_v is None:
        raise BudgetError(f"a {kind} source needs Kvco")
    tuning = (kvco_hz_per_v / freq) ** 2
    if kind == "control":
        return tuning * high_pass
    if impedance is None:
        raise BudgetError("a detector source needs the filter impedance")
    return np.abs(impedance) ** 2 * tuning * high_pass


# ---------------------------------------------------------------------------
# integration

def grid(points_per_decade=200, band=BAND_HZ):
    decades = math.log10(band[1] / band[0])
    return np.logspace(math.log10(band[0]), math.log10(band[1]), int(round(decades * points_per_decade)) + 1)


def integrate(freq_hz, sources, open_loop_gain, carrier_hz, divide=16, kvco_hz_per_v=None,
              kpd_a_per_rad=None, filter_impedance=None, allowances=(), band=BAND_HZ):
    """Integrated rms jitter (ps) over the band and the share of each source.

    open_loop_gain is a callable of frequency (Hz) giving L, or None for a
    free-running oscillator. filter_impedance is a callable of frequency
    giving the filter's impedance (ohm) at VCTRL. Each source's density is
    given on freq_hz.
    """
    _check_carrier(carrier_hz)
    freq = _grid(freq_hz)
    if freq[0] > band[0] * 1.0001 or freq[-1] < band[1] * 0.9999:
        raise BudgetError("the frequency grid does not span the band")
    if kvco_hz_per_v is not None or kpd_a_per_rad is not None:
        _check_gains(kvco_hz_per_v, kpd_a_per_rad)
    if divide < 1:
        raise BudgetError("the divide ratio must be 1 or more")
    loop = None
    if open_loop_gain is not None:
        loop = np.asarray(open_loop_gain(freq), dtype=complex)
        check_open_loop(freq, loop)
    impedance = None if filter_impedance is None else np.asarray(filter_impedance(freq), dtype=complex)

    inside = (freq >= band[0] * 0.9999) & (freq <= band[1] * 1.0001)
    names = [source.name for source in sources] + [allowance.name for allowance in allowances]
    if len(set(names)) != len(names):
        raise BudgetError("two sources share a name")
    shares, notes, output = {}, {}, {}
    for source in sources:
        if source.psd.shape != freq.shape:
            raise BudgetError(f"{source.name}: density and frequency grid differ in length")
        psd = source.psd * shaping(source.kind, freq, loop, divide, kvco_hz_per_v, kpd_a_per_rad, impedance)
        output[source.name] = psd
        variance = np.trapezoid(psd[inside] * freq[inside], np.log(freq[inside]))
        shares[source.name] = math.sqrt(variance) / (2 * math.pi * carrier_hz) * 1e12
        notes[source.name] = source.note
    for allowance in allowances:
        shares[allowance.name] = allowance.rms_ps
        notes[allowance.name] = allowance.note
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return Budget(total, shares, notes, freq, output)


def _grid(freq_hz):
    freq = np.asarray(freq_hz, dtype=float)
    if freq.ndim == 0:
        freq = freq.reshape(1)
    if freq.ndim != 1 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise BudgetError("frequencies must be positive and finite")
    if freq.size > 1 and np.any(np.diff(freq) <= 0):
        raise BudgetError("frequencies must rise")
    return freq


def _check_carrier(carrier_hz):
    if not 1e8 <= carrier_hz <= 1e11:
        raise BudgetError(f"a carrier of {carrier_hz} Hz; give it in Hz")


def _check_gains(kvco_hz_per_v, kpd_a_per_rad):
    if kvco_hz_per_v is not None and not 1e7 <= abs(kvco_hz_per_v) <= 1e12:
        raise BudgetError(f"Kvco of {kvco_hz_per_v}; give it in Hz/V")
    if kpd_a_per_rad is not None and not 1e-8 <= abs(kpd_a_per_rad) <= 1e-2:
        raise BudgetError(f"Kpd of {kpd_a_per_rad}; give it in A/rad")
