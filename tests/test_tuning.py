import numpy as np
import pytest

from lipsq import tuning


def bank(centres, span=0.08):
    centres = np.asarray(centres, dtype=float)
    return np.column_stack([centres * (1 - span), centres, centres * (1 + span)])


def test_fine_range_of_a_known_bank():
    assert tuning.fine_range_pct(bank([5e9, 4.6e9])) == pytest.approx([8.0, 8.0])
    assert tuning.fine_range_pct(bank([5e9], span=0.04).repeat(2, axis=0)) == pytest.approx([4.0, 4.0])


def test_overlap_of_a_known_bank():
    table = bank([5.5e9, 5.0e9])
    expected = 100 * (5.0e9 * 1.08 - 5.5e9 * 0.92) / (5.5e9 * 0.92)
    assert tuning.overlaps_pct(table) == pytest.approx([expected])
    assert tuning.overlaps_pct(table[::-1]) == pytest.approx([expected])


def test_overlap_reports_a_gap_as_negative():
    table = bank([6.0e9, 5.0e9], span=0.02)
    assert tuning.overlaps_pct(table)[0] < 0


def test_least_overlap_is_found_in_either_order():
    table = bank([6.0e9, 5.5e9, 5.0e9])
    table[0] = [5.6e9, 6.0e9, 6.2e9]
    least = tuning.overlaps_pct(table).min()
    assert tuning.overlaps_pct(table[::-1]).min() == pytest.approx(least)
    assert least == pytest.approx(100 * (5.5e9 * 1.08 - 5.6e9) / 5.6e9)


def test_tuning_sign():
    voltages = [0.2, 0.325, 0.45]
    assert tuning.tuning_sign(bank([5e9, 4e9]), voltages) == 1
    assert tuning.tuning_sign(bank([5e9, 4e9])[:, ::-1], voltages) == -1
    mixed = bank([5e9, 4e9])
    mixed[1] = mixed[1, ::-1]
    assert tuning.tuning_sign(mixed, voltages) == 0


def test_garbled_tables_fail():
    with pytest.raises(ValueError):
        tuning.overlaps_pct([[5e9, 5.1e9]])
    with pytest.raises(ValueError):
        tuning.fine_range_pct([[5e9, float("nan")], [4e9, 4.2e9]])
    with pytest.raises(ValueError):
        tuning.tuning_sign(bank([5e9, 4e9]), [0.45, 0.325, 0.2])


def test_band_steps_of_a_known_bank():
    steps = tuning.band_steps_pct([5.5e9, 5.0e9, 4.6e9])
    assert steps == pytest.approx([100 * (5.0 / 4.6 - 1), 10.0])
    assert tuning.band_steps_pct([4.6e9, 5.0e9, 5.5e9]) == pytest.approx(steps)
    assert tuning.band_steps_pct([4.6e9, 5.5e9, 5.0e9]).max() == pytest.approx(10.0)


def test_nearest_band_picks_the_closer_code():
    bank = [5.6e9, 5.1e9, 4.7e9]
    assert tuning.nearest_band(bank, 5.0e9) == 1
    assert tuning.nearest_band(bank[::-1], 5.0e9) == 1
    assert tuning.nearest_band(bank, 5.4e9) == 0
    assert tuning.nearest_band(bank, 4.0e9) == 2


def test_drift_of_known_frequencies():
    assert tuning.drift_pct([4.9e9, 5.0e9, 5.1e9]) == pytest.approx(4.0)
    assert tuning.drift_pct([5.1e9, 4.9e9]) == pytest.approx(4.0)


def test_span_takes_the_largest_ratio_in_any_order():
    assert tuning.span_pct([5.0e9, 5.05e9, 4.9e9]) == pytest.approx(100 * (5.05 / 4.9 - 1))
    assert tuning.span_pct([4.9e9, 5.0e9, 5.05e9]) == pytest.approx(100 * (5.05 / 4.9 - 1))
    assert tuning.span_pct([5.1e9, 5.0e9]) == pytest.approx(2.0)
    assert tuning.span_pct([5.0e9, 5.1e9]) == pytest.approx(2.0)


def test_garbled_frequency_lists_fail():
    with pytest.raises(ValueError):
        tuning.band_steps_pct([5e9])
    with pytest.raises(ValueError):
        tuning.nearest_band([5e9, float("nan")], 5e9)
    with pytest.raises(ValueError):
        tuning.nearest_band([5e9, 4e9], -5e9)
    with pytest.raises(ValueError):
        tuning.drift_pct([5e9, 0.0])
    with pytest.raises(ValueError):
        tuning.span_pct([5e9, 0.0])
    with pytest.raises(ValueError):
        tuning.span_pct([5e9])
