import math

import pytest

from lipsq import current, spice


def test_parse_measures_reads_last_value():
    log = "f_ghz = 4.0\nother = 1\nf_ghz = 5.0e+00 from=1\n"
    assert current.parse_measures(log, ["f_ghz"]) == {"f_ghz": 5.0}


def test_parse_measures_missing_name_fails():
    with pytest.raises(spice.SpiceError):
        current.parse_measures("iring_ma = 3.7\n", ["f_ghz"])


def test_drift_pct_known_span():
    assert current.drift_pct([4.9, 5.0, 5.1]) == pytest.approx(4.0)
    assert current.drift_pct([5.1, 4.9]) == pytest.approx(4.0)


def test_drift_pct_rejects_bad_input():
    with pytest.raises(ValueError):
        current.drift_pct([5.0])
    with pytest.raises(ValueError):
        current.drift_pct([5.0, 0.0])


def test_current_gain_sign_and_size():
    assert current.current_gain(4.0, 4.0 * 2 ** 0.5, 1.0, 2.0) == pytest.approx(0.5)
    assert current.current_gain(4.0 * 2 ** 0.5, 4.0, 2.0, 1.0) == pytest.approx(0.5)
    with pytest.raises(ValueError):
        current.current_gain(4.0, 5.0, 1.0, 1.0)


def test_phase_noise_known_answer():
    # 1e-8 of 1 A at 5 GHz, gain 1, 1 MHz: deviation 50 Hz, L = 10 log10(0.5 * 2.5e-9)
    value = current.phase_noise_dbc(5e9, 1.0, 1e-8, 1.0, 1e6)
    assert value == pytest.approx(10 * math.log10(0.5 * (50 / 1e6) ** 2))
    assert current.phase_noise_dbc(5e9, 1.0, 2e-8, 1.0, 1e6) == pytest.approx(value + 20 * math.log10(2))


def test_worst_abs_either_order():
    assert current.worst_abs([-3e-9, 2e-9]) == 3e-9
    assert current.worst_abs([2e-9, -3e-9]) == 3e-9
    with pytest.raises(ValueError):
        current.worst_abs([])


def test_spectrum_at_picks_nearest_and_fails_when_far():
    log = "0\t1.000000e+05\t2.0e-09\n1\t1.000000e+06\t1.0e-09\n"
    assert current.spectrum_at(log, 1e6) == 1e-9
    with pytest.raises(spice.SpiceError):
        current.spectrum_at(log, 1e8)
    with pytest.raises(spice.SpiceError):
        current.spectrum_at("garbled", 1e6)


def test_noise_groups_split_by_instance():
    log = ("onoise_r.xbias.rmf = 3e-11\nonoise_r.xbias.rmf_thermal = 3e-11\nonoise_n.xbias.npd = 4e-11\n"
           "onoise_n.xsrc.npt2 = 3e-11\nonoise_n.xsrc.nns2 = 4e-11\nonoise_spectrum = 9e-11\n")
    groups = current.group_noise(current.noise_contributions(log))
    assert groups["vmid"] == pytest.approx(3e-11)
    assert groups["bias"] == pytest.approx(4e-11)
    assert groups["ringsrc"] == pytest.approx(5e-11)


def test_noise_contributions_missing_fails():
    with pytest.raises(spice.SpiceError):
        current.noise_contributions("onoise_spectrum = 1e-10\n")


def test_peak_step_either_direction():
    assert current.peak_step_pct(1.0, 1.02, 0.99) == pytest.approx(2.0)
    assert current.peak_step_pct(1.0, 1.01, 0.97) == pytest.approx(3.0)
    with pytest.raises(ValueError):
        current.peak_step_pct(0.0, 1.0, 0.5)


def test_ring_deck_sets_band_and_control():
    text = current.ring_deck("tt", 9, 0.2, temperature=125, vdd=0.665)
    assert ".param band=9" in text and ".param vctrl=0.2" in text
    assert ".param vdd=0.665" in text and ".temp 125" in text
    assert ".param band=7" not in text


def test_header_rejects_unknown_corner():
    with pytest.raises(KeyError):
        current.header("nokit")
