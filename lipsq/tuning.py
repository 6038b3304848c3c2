"""Tuning-range figures of the band bank."""

import numpy as np


def _table(frequencies):
    table = np.asarray(frequencies, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] < 2:
        raise ValueError("need a band by control-voltage table with two bands and two voltages")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ValueError("frequency table holds a missing or non-positive value")
    return table


def fine_range_pct(frequencies):
    """Half the span of each band around its centre, in percent."""
    table = _table(frequencies)
    low, high = table.min(axis=1), table.max(axis=1)
    return 100 * (high - low) / (high + low)


def overlaps_pct(frequencies):
    """Overlap of each pair of adjacent bands, in percent of the boundary frequency.

    Rows are bands in code order, columns control voltages. Band order is taken
    from the frequencies, so the sign of the bank does not matter.
    """
    table = _table(frequencies)
    low, high = table.min(axis=1), table.max(axis=1)
    order = np.argsort((low + high) / 2)
    low, high = low[order], high[order]
    return 100 * (high[:-1] - low[1:]) / low[1:]


def tuning_sign(frequencies, voltages):
    """+1 where every band rises with control voltage, -1 where every band falls, else 0."""
    table = _table(frequencies)
    voltages = np.asarray(voltages, dtype=float)
    if voltages.shape != (table.shape[1],) or np.any(np.diff(voltages) <= 0):
        raise ValueError("voltages must rise and match the table's columns")
    steps = np.sign(np.diff(table, axis=1))
    if np.all(steps > 0):
        return 1
    if np.all(steps < 0):
        return -1
    return 0


def _frequencies(frequencies):
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("need two or more frequencies in a flat list")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("frequencies hold a missing or non-positive value")
    return values


def band_steps_pct(frequencies):
    """Steps between adjacent bands at one control voltage, in percent of the slower band."""
    values = np.sort(_frequencies(frequencies))
    return 100 * (values[1:] / values[:-1] - 1)


def nearest_band(frequencies, target):
    """Code of the band whose frequency lies nearest the target."""
    values = _frequencies(frequencies)
    if not np.isfinite(target) or target <= 0:
        raise ValueError("the target must be a positive frequency")
    return int(np.argmin(np.abs(values - target)))


def drift_pct(frequencies):
    """Span of the frequencies in percent of their mean."""
    values = _frequencies(frequencies)
    return 100 * (values.max() - values.min()) / values.mean()


def span_pct(frequencies):
    """Largest ratio between any two of the frequencies, less one, in percent."""
    values = _frequencies(frequencies)
    return float(100 * (values.max() / values.min() - 1))
