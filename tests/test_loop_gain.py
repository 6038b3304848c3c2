import math

import pytest

from lipsq import measure

LOW = {"f_hz": 4.9e9, "iring_a": 3.4e-3, "ip_a": 10.0e-6}
HIGH = {"f_hz": 5.1e9, "iring_a": 3.6e-3, "ip_a": 10.6e-6}


def test_factors_known_answer():
    figures = measure.loop_gain_factors(LOW, HIGH, 0.05, 4600.0)
    assert figures["kvco_hz_per_v"] == pytest.approx(4.0e9)
    assert figures["fine_per_v"] == pytest.approx(0.8)
    assert figures["dlnf_dlni"] == pytest.approx(math.log(5.1 / 4.9) / math.log(3.6 / 3.4))
    assert figures["fine_siemens"] == pytest.approx(4.0e-3)
    assert figures["ip_per_iring"] == pytest.approx(10.3e-6 / 3.5e-3)
    assert figures["loop_gain_hz"] == pytest.approx(4.0e9 * 10.3e-6 * 4600.0)


def test_factors_follow_the_resistance_and_the_step():
    base = measure.loop_gain_factors(LOW, HIGH, 0.05, 4600.0)
    wider = measure.loop_gain_factors(LOW, HIGH, 0.10, 9200.0)
    assert wider["kvco_hz_per_v"] == pytest.approx(base["kvco_hz_per_v"] / 2)
    assert wider["loop_gain_hz"] == pytest.approx(base["loop_gain_hz"])


def test_swapped_runs_fail():
    with pytest.raises(ValueError):
        measure.loop_gain_factors(HIGH, LOW, 0.05, 4600.0)


def test_missing_or_garbled_figures_fail():
    with pytest.raises(ValueError):
        measure.loop_gain_factors({"f_hz": 4.9e9, "iring_a": 3.4e-3}, HIGH, 0.05, 4600.0)
    with pytest.raises(ValueError):
        measure.loop_gain_factors(dict(LOW, ip_a=float("nan")), HIGH, 0.05, 4600.0)
    with pytest.raises(ValueError):
        measure.loop_gain_factors(dict(LOW, iring_a=-3.4e-3), HIGH, 0.05, 4600.0)
    with pytest.raises(ValueError):
        measure.loop_gain_factors(LOW, HIGH, 0.0, 4600.0)
