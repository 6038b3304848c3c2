import pytest

from benches import temperature_drift


def test_drift_of_known_frequencies():
    assert temperature_drift.drift_pct([4.9e9, 5.0e9, 5.1e9]) == pytest.approx(4.0)
    assert temperature_drift.drift_pct([5.1e9, 5.0e9, 4.9e9]) == pytest.approx(4.0)


def test_drift_needs_two_positive_frequencies():
    with pytest.raises(ValueError):
        temperature_drift.drift_pct([5.0e9])
    with pytest.raises(ValueError):
        temperature_drift.drift_pct([5.0e9, 0.0])
