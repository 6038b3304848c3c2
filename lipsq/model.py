"""Loop model of Lipsq."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

SAMPLING = ("impulse", "hold", "delay", "none")
HARMONICS = 64


@dataclass
class Loop:
    fref_hz: float
    kvco_hz_per_v: float
    ip_a: float
    td_s: float
    kpd_a_per_rad: float
    r_ohm: float
    c1_f: float
    c2_f: float
    divide: int = 16
    pole_hz: float = 300e6
    # The detector's charge arrives in a pulse of a few tens of ps at each
    # reference edge, so the loop is impulse-sampled: the gain around the
    # sampled loop is L summed over the reference harmonics, and the output
    # follows L/(1 + that sum). A half-period delay or a zero-order hold
    # ("delay", "hold") would add 3.4 deg of lag at fc = fref/53 and raise the
    # bandwidth by about 8 %, which the time-stepped loop does not show.
    sampling: str = "impulse"
    vlock_v: float = 0.325
    frequency_detector: bool = True

    def __post_init__(self):
        # Only the ring current pole may be infinite, for the known-answer loops.
        for name in ("fref_hz", "kvco_hz_per_v", "ip_a", "td_s", "kpd_a_per_rad", "r_ohm", "c1_f", "pole_hz"):
            value = getattr(self, name)
            if name != "pole_hz" and isinstance(value, float) and math.isinf(value):
                raise ValueError(f"{name} must be finite")
            if not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
                raise ValueError(f"{name} must be positive, not {value!r}")
        if not math.isfinite(self.c2_f) or self.c2_f < 0:
            raise ValueError(f"c2_f must be zero or positive, not {self.c2_f!r}")
        if int(self.divide) != self.divide or self.divide < 1:
            raise ValueError(f"divide must be a positive integer, not {self.divide!r}")
        if self.sampling not in SAMPLING:
            raise ValueError(f"sampling must be one of {SAMPLING}, not {self.sampling!r}")

    @property
    def period_s(self):
        return 1.0 / self.fref_hz

    @property
    def gates(self):
        """Gate delay and inner current of the time-domain detector, from Ip, td and Kpd."""
        return detector_gates(self.ip_a, self.td_s, self.kpd_a_per_rad)

    @property
    def zero_hz(self):
        return 1.0 / (2 * math.pi * self.r_ohm * self.c1_f)

    @property
    def pole_filter_hz(self):
        if self.c2_f == 0:
            return math.inf
        series = self.c1_f * self.c2_f / (self.c1_f + self.c2_f)
        return 1.0 / (2 * math.pi * self.r_ohm * series)


def _frequencies(freq_hz):
    freq = np.asarray(freq_hz, dtype=float)
    if not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("frequencies must be positive and finite")
    return freq


def _impedance(loop, s):
    return (1 + s * loop.r_ohm * loop.c1_f) / (s * (loop.c1_f + loop.c2_f)
                                              * (1 + s / (2 * math.pi * loop.pole_filter_hz)))


def filter_impedance(loop, freq_hz):
    """Transimpedance of R in series with C1, shunted by C2, in ohm."""
    return _impedance(loop, 2j * math.pi * _frequencies(freq_hz))


def nominal_crossover_hz(loop):
    """fc = Kpd·R·Kvco/N, which is k·fref·R/(π·M·Rvi) with Kpd = Ip/π."""
    return loop.kpd_a_per_rad * loop.r_ohm * loop.kvco_hz_per_v / loop.divide


def sampling_factor(loop, freq_hz):
    """Transfer of a hold or delay model of the sampling; one for impulse sampling and none."""
    freq = _frequencies(freq_hz)
    s = 2j * math.pi * freq
    period = loop.period_s
    if loop.sampling == "hold":
        return np.exp(-s * period / 2) * np.sinc(freq * period)
    if loop.sampling == "delay":
        return np.exp(-s * period / 2)
    return np.ones_like(s)


def continuous_gain(loop, freq_hz):
    """Kpd·Z(s)·2π·Kvco/(s·N) with the ring current pole, unsampled, at any nonzero frequency."""
    s = 2j * math.pi * np.asarray(freq_hz, dtype=float)
    impedance = _impedance(loop, s)
    current_path = 1 / (1 + s / (2 * math.pi * loop.pole_hz))
    oscillator = 2 * math.pi * loop.kvco_hz_per_v / s
    return loop.kpd_a_per_rad * impedance * current_path * oscillator / loop.divide


def open_loop_gain(loop, freq_hz):
    """L(j2πf) around the sampled loop, the sampling model included."""
    freq = _frequencies(freq_hz)
    if loop.sampling != "impulse":
        return continuous_gain(loop, freq) * sampling_factor(loop, freq)
    harmonics = np.arange(-HARMONICS, HARMONICS + 1) * loop.fref_hz
    return continuous_gain(loop, freq[..., None] + harmonics).sum(axis=-1)


def closed_loop(loop, freq_hz):
    """Output phase over N against reference phase."""
    freq = _frequencies(freq_hz)
    forward = continuous_gain(loop, freq) * sampling_factor(loop, freq)
    return forward / (1 + open_loop_gain(loop, freq))


def open_loop_phase_deg(loop, freq_hz):
    """Phase of L in degrees, summed from its factors so that it never wraps."""
    freq = _frequencies(freq_hz)
    phase = -180.0 + np.degrees(np.arctan(freq / loop.zero_hz) - np.arctan(freq / loop.pole_filter_hz)
                                - np.arctan(freq / loop.pole_hz))
    if loop.sampling in ("hold", "delay"):
        phase = phase - 180.0 * freq * loop.period_s
    if loop.sampling == "impulse":
        phase = phase + np.degrees(np.angle(open_loop_gain(loop, freq) / continuous_gain(loop, freq)))
    return phase


def _grid(loop):
    return np.geomspace(loop.fref_hz * 1e-5, loop.fref_hz / 2, 2000)


def _first_fall(function, grid):
    """Lowest frequency of the grid where function falls through zero, refined."""
    values = function(grid)
    falls = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    if falls.size == 0:
        raise ValueError("no crossing below half the reference frequency")
    index = falls[0]
    return optimize.brentq(lambda f: float(function(np.array([f]))[0]), grid[index], grid[index + 1],
                           xtol=1e-6, rtol=1e-12)


def crossover_hz(loop):
    """Open-loop unity-gain frequency fc."""
    return _first_fall(lambda f: np.abs(open_loop_gain(loop, f)) - 1.0, _grid(loop))


def bandwidth_hz(loop):
    """Closed-loop -3 dB frequency, above any peaking."""
    return _first_fall(lambda f: np.abs(closed_loop(loop, f)) ** 2 - 0.5, _grid(loop))


def phase_margin_deg(loop):
    return float(180.0 + open_loop_phase_deg(loop, np.array([crossover_hz(loop)]))[0])


def detector_gates(ip_a, td_s, kpd_a_per_rad):
    """Gate delay in s and inner current in A that give the merged detector its measured shape.

    The measured detector keeps the outer line Ip·(|Δt| + td)/T, but its
    slope near lock is steeper than the 2·Ip/T of plain gates. The gates
    therefore run on a shorter delay, td/(g - 1), and a third pair of windows
    (REF·!I·!REFd and I·!REF·!Id) adds (g - 2)·Ip within that delay, where
    g = 2π·Kpd/Ip. The mean current then rises as g·Ip·Δt/T up to the delay
    and follows the outer line beyond it.
    """
    values = (ip_a, td_s, kpd_a_per_rad)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise ValueError(f"Ip, td and Kpd must be positive and finite, not {values!r}")
    slope = 2 * math.pi * kpd_a_per_rad / ip_a
    if slope <= 1.05:
        raise ValueError(f"a near-lock gain of {slope:.3f} Ip/(2π) lies under the outer slope; "
                         "Kpd and Ip do not describe one detector")
    return td_s / (slope - 1), (slope - 2) * ip_a


def _detector_pulses(loop, error_s):
    """Current pulses of one reference cycle as (start, stop, amps), times from the reference edge.

    UP = REF·!Id·!Q and DN = I·!REFd·!Q, with the divider edge at error_s (a
    positive error lags) and the gate delay of detector_gates. The inner pair
    adds its current from the first edge to the second, for at most the gate
    delay. Q from the previous divider cycle cuts the windows beyond ±90°,
    where the frequency detector adds Ip from edge to edge.
    """
    period, ip = loop.period_s, loop.ip_a
    td, inner = loop.gates
    quarter, half = period / 4, period / 2
    error = (error_s + half) % period - half
    pulses = [
        (max(0.0, error - quarter), min(half, error + td), ip),
        (max(error, td - half), min(td, error + quarter), -ip),
        (max(0.0, error - quarter), min(error, td), inner) if error > 0 else (error, min(0.0, error + td), -inner),
    ]
    if loop.frequency_detector and abs(error) > quarter:
        pulses.append((0.0, error, ip) if error > 0 else (error, 0.0, -ip))
    return [(start, stop, amps) for start, stop, amps in pulses if stop > start and amps != 0]


class _Segment:
    """Exact response of filter, ring current path and divider phase over one constant current.

    The state is the charge on C1 and C2 (q), VCTRL less VC1 (d), the control
    that the ring sees through its current path pole (u), and the phase error
    (e). Voltages are taken from vlock_v.
    """

    def __init__(self, loop, offset_hz):
        self.c1, self.c2, self.r = loop.c1_f, loop.c2_f, loop.r_ohm
        self.total = self.c1 + self.c2
        self.relax = math.inf if self.c2 == 0 else self.total / (self.r * self.c1 * self.c2)
        self.ring = 2 * math.pi * loop.pole_hz
        if math.isfinite(self.relax) and math.isfinite(self.ring) and abs(self.ring - self.relax) < 1e-9 * self.ring:
            self.ring *= 1 + 1e-6
        self.error_rate = loop.period_s / loop.divide
        self.kvco = loop.kvco_hz_per_v
        self.offset = offset_hz

    def vctrl(self, state):
        q, d, _, _ = state
        return (q + self.c1 * d) / self.total

    def advance(self, state, duration, amps):
        if duration <= 0:
            return state
        q, d, u, e = state
        t = duration

        # split VCTRL into a ramp and one decay
        if math.isfinite(self.relax):
            settled = amps / (self.c2 * self.relax)
            decay = math.exp(-self.relax * t)
            gamma = self.c1 * (d - settled) / self.total
        else:
            settled, decay, gamma = amps * self.r, 0.0, 0.0
        alpha = (q + self.c1 * settled) / self.total
        beta = amps / self.total
        d_end = settled + (d - settled) * decay
        q_end = q + amps * t

        # filter the ramp and decay through the ring current pole, and integrate
        if math.isfinite(self.relax):
            decay_area = (1 - decay) / self.relax
        else:
            decay_area = 0.0
        if math.isinf(self.ring):
            u_end = alpha + beta * t + gamma * decay
            area = alpha * t + beta * t * t / 2 + gamma * decay_area
        else:
            w = self.ring
            follow = gamma * w / (w - self.relax) if math.isfinite(self.relax) else 0.0
            rest = u - (alpha - beta / w + follow)
            ring_decay = math.exp(-w * t)
            u_end = alpha + beta * (t - 1 / w) + follow * decay + rest * ring_decay
            area = ((alpha - beta / w) * t + beta * t * t / 2 + follow * decay_area
                    + rest * (1 - ring_decay) / w)
        e_end = e - self.error_rate * (self.kvco * area + self.offset * t)
        return (q_end, d_end, u_end, e_end)


def phase_step_trajectory(loop, step_s, start, cycles):
    """Divider phase error in seconds at each reference edge after a reference phase step.

    A positive step_s advances the reference, so the divider lags by that
    much more at the first edge. start holds phase_error_s (before the step,
    positive when the divider lags), vctrl_v, vc1_v and freq_offset_hz, the
    oscillator's offset from f_lock + Kvco·(VCTRL - vlock). The error is not
    wrapped, so a cycle slip shows as a whole reference period.
    """
    required = ("phase_error_s", "vctrl_v", "vc1_v", "freq_offset_hz")
    missing = [key for key in required if key not in start]
    if missing:
        raise ValueError(f"start lacks {', '.join(missing)}")
    values = [float(start[key]) for key in required]
    if not all(math.isfinite(value) for value in values) or not math.isfinite(step_s):
        raise ValueError("start and step must be finite")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles must be a positive integer, not {cycles!r}")
    error, vctrl, vc1, offset = values
    segment = _Segment(loop, offset)

    # start with the ring current settled at VCTRL
    u2, u1 = vctrl - loop.vlock_v, vc1 - loop.vlock_v
    state = (loop.c1_f * u1 + loop.c2_f * u2, u2 - u1, u2, error + step_s)
    period = loop.period_s
    now = 0.0
    errors = np.empty(int(cycles))
    for cycle in range(int(cycles)):
        edge = cycle * period

        # read the error at the reference edge
        at_edge = segment.advance(state, edge - now, 0.0)
        errors[cycle] = at_edge[3]
        pulses = _detector_pulses(loop, at_edge[3])
        if not pulses:
            state, now = at_edge, edge
            continue

        # integrate through the windows
        # A window that opens before the reference edge (a leading divider)
        # starts from the state at its own opening, never before the last cycle.
        times = sorted({edge + max(time, now - edge) for pulse in pulses for time in pulse[:2]})
        state = segment.advance(state, times[0] - now, 0.0)
        for begin, end in zip(times[:-1], times[1:]):
            middle = (begin + end) / 2 - edge
            amps = sum(a for lo, hi, a in pulses if lo <= middle < hi)
            state = segment.advance(state, end - begin, amps)
        now = times[-1]
    return errors


def supply_step_error_deg(loop, pushing_hz_per_v, step_v=0.02):
    """Peak phase error at the reference for a supply step in lock, in degrees of the reference.

    The step is taken as an oscillator frequency step of pushing·step_v, held
    for four zero time constants of the filter.
    """
    if not (math.isfinite(pushing_hz_per_v) and math.isfinite(step_v)):
        raise ValueError("pushing and step must be finite")
    cycles = int(math.ceil(4 * loop.r_ohm * loop.c1_f * loop.fref_hz)) + 64
    start = {"phase_error_s": 0.0, "vctrl_v": loop.vlock_v, "vc1_v": loop.vlock_v,
             "freq_offset_hz": pushing_hz_per_v * step_v}
    errors = phase_step_trajectory(loop, 0.0, start, cycles)
    return float(np.max(np.abs(errors)) * 360.0 * loop.fref_hz)
