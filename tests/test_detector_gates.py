"""Time-domain detector gates fitted to the measured gain."""

import dataclasses
import math

import numpy as np
import pytest

from lipsq import cosim, detector, model, spice

# pdvi at tt from the model bench, scaled to the replica's current
IP_A, TD_S, KPD = 11.733e-6, 13.40e-12, 4.5257e-6
SHARPNESS = 400.0


def loop(**changes):
    values = dict(fref_hz=250e6, kvco_hz_per_v=4.2e9, ip_a=IP_A, td_s=TD_S, kpd_a_per_rad=KPD,
                  r_ohm=4.6e3, c1_f=36e-12, c2_f=1.2e-12)
    values.update(changes)
    return model.Loop(**values)


def mean_current(loop_value, error_s):
    pulses = model._detector_pulses(loop_value, error_s)
    return sum((stop - start) * amps for start, stop, amps in pulses) / loop_value.period_s


def pulse_gain(loop_value, span_s=2e-12):
    slope = (mean_current(loop_value, span_s) - mean_current(loop_value, -span_s)) / (2 * span_s)
    return slope * loop_value.period_s / (2 * math.pi)


def test_pulses_give_the_measured_gain_near_lock():
    print("trajectory detector gain against the measured Kpd")
    assert pulse_gain(loop()) == pytest.approx(KPD, rel=1e-9)


def test_pulses_keep_the_outer_line():
    value = loop()
    for error in (40e-12, 200e-12):
        assert mean_current(value, error) == pytest.approx(IP_A * (error + TD_S) / value.period_s, rel=1e-9)
        assert mean_current(value, -error) == pytest.approx(-IP_A * (error + TD_S) / value.period_s, rel=1e-9)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_pulses_follow_a_gain_off_by_two(factor):
    changed = loop(kpd_a_per_rad=KPD * factor)
    assert pulse_gain(changed) == pytest.approx(KPD * factor, rel=1e-9)
    assert pulse_gain(changed) != pytest.approx(KPD, rel=0.3)


def test_plain_gates_stay_ip_over_pi():
    plain = loop(kpd_a_per_rad=IP_A / math.pi)
    assert plain.gates == pytest.approx((TD_S, 0.0), abs=1e-18)
    assert pulse_gain(plain) == pytest.approx(IP_A / math.pi, rel=1e-9)


def test_lagging_divider_charges_up_with_the_inner_pair():
    value = loop()
    assert mean_current(value, 3e-12) > 0 > mean_current(value, -3e-12)


@pytest.mark.parametrize("values", [(-IP_A, TD_S, KPD), (IP_A, float("nan"), KPD), (IP_A, TD_S, 0.0),
                                    (IP_A, TD_S, IP_A / (2 * math.pi))])
def test_garbled_detector_figures_fail(values):
    with pytest.raises(ValueError):
        model.detector_gates(*values)


def test_deck_gates_give_the_measured_gain_and_td():
    gate_td, inner = cosim.fit_gates(IP_A, TD_S, KPD, 250e6, SHARPNESS)
    kpd, td = cosim.gate_figures(250e6, gate_td, IP_A, inner, SHARPNESS)
    print(f"deck gates: delay {gate_td * 1e12:.2f} ps, inner {inner * 1e6:.3f} uA, "
          f"Kpd {kpd * 1e6:.4f} uA/rad, td {td * 1e12:.3f} ps")
    assert kpd == pytest.approx(KPD, rel=1e-6)
    assert td == pytest.approx(TD_S, rel=1e-4)


def test_deck_gates_at_half_the_gain_differ():
    fitted = cosim.fit_gates(IP_A, TD_S, KPD, 250e6, SHARPNESS)
    plain, _ = cosim.gate_figures(250e6, TD_S, IP_A, 0.0, SHARPNESS)
    assert cosim.gate_figures(250e6, *fitted[:1], IP_A, fitted[1], SHARPNESS)[0] / plain > 1.15


def test_slow_edges_cannot_hold_the_gain():
    with pytest.raises(cosim.CosimError, match="no gate delay"):
        cosim.fit_gates(13.1e-6, 9.1e-12, 4.83e-6, 250e6, cosim.SHARPNESS)


def test_unfitted_deck_keeps_plain_gates():
    values = cosim.merged({"ip_a": IP_A, "td_s": TD_S})
    assert values["gate_td_s"] == TD_S and values["inner_a"] == 0.0
    lines = cosim.detector_lines(values)
    assert len([line for line in lines if line.startswith("Bpd")]) == 1
    assert "divid" in lines[-1] and "inner" not in lines[-1]


def clock_source(name, node, lag_s, fref_hz, sharpness):
    return (f"B{name} {node} 0 V={cosim.VHIGH / 2}*(1+tanh({sharpness:g}*sin(2*pi*{fref_hz:.9e}*"
            f"(time-{lag_s:.6e}))))")


def deck_current(values, skew_s, cycles=1):
    """Mean current of the deck's detector lines into a held VCTRL, I lagging REF by skew_s."""
    fref, gate_td = values["fref_hz"], values["gate_td_s"]
    period = 1 / fref
    lines = [
        "Detector gates of the behavioural loop",
        clock_source("ref", "ref", 0.0, fref, values["sharpness"]),
        clock_source("refd", "refd", gate_td, fref, values["sharpness"]),
        clock_source("divi", "divi", skew_s, fref, values["sharpness"]),
        clock_source("divid", "divid", skew_s + gate_td, fref, values["sharpness"]),
        clock_source("divq", "divq", skew_s + period / 4, fref, values["sharpness"]),
        "Vpden pd_en_a 0 1",
        "Vhold vctrl 0 0.325",
        *cosim.detector_lines(values),
        f".tran 0.2p {(cycles + 0.6) * period:.6e} 0 0.2p",
        f".meas tran charge integ i(Vhold) from={period / 2:.6e} to={(cycles + 0.5) * period:.6e}",
        ".end",
    ]
    folder = spice.ROOT / "build" / "tests" / "detector_gates"
    log = spice.run("\n".join(lines) + "\n", folder, "gates")
    charge = detector.read_measures(log, ["charge"])["charge"]
    return charge / (cycles * period)


@pytest.mark.parametrize("kpd", [KPD, KPD * 1.15])
def test_deck_lines_in_ngspice_give_the_fitted_gain(kpd):
    print(f"ngspice runs of the detector lines, Kpd {kpd * 1e6:.3f} uA/rad")
    values = cosim.merged({"ip_a": IP_A, "td_s": TD_S, "kpd_a_per_rad": kpd, "sharpness": SHARPNESS})
    skews = list(detector.INNER_SKEWS_PS)
    currents = [deck_current(values, skew * 1e-12) for skew in skews]
    slope, _ = detector.fit_line(skews, currents)
    assert detector.gain_per_radian(slope * 1e6, values["fref_hz"]) == pytest.approx(kpd, rel=0.02)
    outer = deck_current(values, 200e-12)
    assert outer == pytest.approx(IP_A * (200e-12 + TD_S) * values["fref_hz"], rel=0.02)


def test_unknown_integration_method_fails():
    with pytest.raises(cosim.CosimError, match="neither"):
        cosim.merged({"method": "euler"})
    assert cosim.merged({"method": "trap"})["method"] == "trap"


def test_edge_step_is_off_by_default_and_never_negative():
    assert cosim.merged({})["edge_step_s"] == 0.0
    with pytest.raises(cosim.CosimError, match="edge_step_s"):
        cosim.merged({"edge_step_s": -1e-12})
