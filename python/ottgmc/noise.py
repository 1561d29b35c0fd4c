"""Integrated noise of a spectral density."""

import numpy as np

from .data import DataError, checked_curve
from .response import COVER_TOLERANCE


def integrated_rms(freq, density, f_low, f_high):
    """Rms over f_low to f_high of a density in V/sqrt(Hz)."""
    freq, density = checked_curve(freq, density, positive=True)
    if not 0 < f_low < f_high:
        raise DataError(f"band {f_low:g} to {f_high:g} Hz is empty")
    if f_low < freq[0] * (1 - COVER_TOLERANCE) or f_high > freq[-1] * (1 + COVER_TOLERANCE):
        raise DataError(f"band {f_low:g} to {f_high:g} Hz is outside the data, {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(density < 0):
        raise DataError("negative noise density")

    # band edges interpolated on the power density
    power = density**2
    inside = (freq > f_low) & (freq < f_high)
    ends = np.interp(np.log10([f_low, f_high]), np.log10(freq), power)
    points = np.concatenate(([f_low], freq[inside], [f_high]))
    powers = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    return float(np.sqrt(np.trapezoid(powers, points)))
