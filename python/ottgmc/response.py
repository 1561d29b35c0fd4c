"""Edge, ripple and attenuation of an AC response."""

import numpy as np

from .data import DataError, checked_curve
from .elliptic import RIPPLE_EDGE

# points this close outside the data still count as covered, for rounding in the written file
COVER_TOLERANCE = 1e-9


def _gain_at(freq, gain_db, at_hz):
    low, high = freq[0] * (1 - COVER_TOLERANCE), freq[-1] * (1 + COVER_TOLERANCE)
    if not low <= at_hz <= high:
        raise DataError(f"{at_hz:g} Hz is outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    return float(np.interp(np.log10(at_hz), np.log10(freq), gain_db))


def reference_gain(freq, gain_db, target):
    """Gain in dB at target/100."""
    freq, gain_db = checked_curve(freq, gain_db, positive=True)
    return _gain_at(freq, gain_db, target / 100)


def edge(freq, gain_db, target):
    """First frequency above target/100 where the gain is 3 dB below its value there."""
    freq, gain_db = checked_curve(freq, gain_db, positive=True)
    start = target / 100
    reference = _gain_at(freq, gain_db, start)
    level = reference - 3.0

    # points from the reference on
    above = freq > start
    points = np.concatenate(([start], freq[above]))
    gains = np.concatenate(([reference], gain_db[above]))
    fallen = np.flatnonzero(gains <= level)
    if fallen.size == 0:
        raise DataError(f"gain never falls 3 dB below {reference:.4g} dB up to {freq[-1]:g} Hz")

    # cubic through the two points either side of the crossing, in log frequency
    # Straight lines between the points of a 100-a-decade sweep read the edge 0.03 to 0.06% low.
    i = fallen[0]
    chosen = np.arange(max(i - 2, 0), min(i + 2, points.size))
    logs = np.log10(points[chosen])
    shape = np.polynomial.Polynomial.fit(logs, gains[chosen] - level, deg=chosen.size - 1)
    low, high = np.log10(points[i - 1]), np.log10(points[i])
    roots = [root.real for root in shape.roots() if abs(root.imag) < 1e-9 and low <= root.real <= high]
    if not roots:
        fraction = (gains[i - 1] - level) / (gains[i - 1] - gains[i])
        roots = [low + fraction * (high - low)]
    return float(10 ** min(roots))


def edge_error_pct(edge_hz, target):
    """Edge error in percent of target."""
    if not (edge_hz > 0 and target > 0):
        raise DataError(f"edge {edge_hz:g} Hz and target {target:g} Hz must be positive")
    return 100.0 * (edge_hz / target - 1.0)


def ripple_db(freq, gain_db, target, edge_hz):
    """Peak-to-peak gain from target/100 to the ripple edge."""
    freq, gain_db = checked_curve(freq, gain_db, positive=True)
    start, stop = target / 100, RIPPLE_EDGE * edge_hz
    if stop <= start:
        raise DataError(f"ripple band {start:g} to {stop:g} Hz is empty")
    inside = gain_db[(freq > start) & (freq < stop)]
    gains = np.concatenate(([_gain_at(freq, gain_db, start), _gain_at(freq, gain_db, stop)], inside))
    return float(gains.max() - gains.min())


def attenuation_db(freq, gain_db, target, edge_hz):
    """Reference gain minus the gain at four times the edge."""
    freq, gain_db = checked_curve(freq, gain_db, positive=True)
    return _gain_at(freq, gain_db, target / 100) - _gain_at(freq, gain_db, 4.0 * edge_hz)
