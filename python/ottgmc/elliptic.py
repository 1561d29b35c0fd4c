"""Ideal fifth-order elliptic target of the filter."""

from functools import cache
from typing import NamedTuple

import numpy as np
from scipy import optimize, signal

ORDER = 5
RIPPLE_DB = 0.1
STOPBAND_DB = 60.0

# figures of the prototype with its -3 dB edge at 1 rad/s
RIPPLE_EDGE = 0.898
STOPBAND_EDGE = 1.836
ATTENUATION_4X_DB = 62.2


class Section(NamedTuple):
    omega0: float
    q: float | None
    zero: float | None


def prototype():
    """Zeros, poles and gain with the -3 dB edge at 1 rad/s and 0 dB at DC."""
    zeros, poles, gain = _prototype()
    return zeros.copy(), poles.copy(), gain


@cache
def _prototype():
    zeros, poles, gain = signal.ellip(ORDER, RIPPLE_DB, STOPBAND_DB, 1.0, analog=True, output="zpk")

    def loss(omega):
        _, response = signal.freqs_zpk(zeros, poles, gain, worN=[omega])
        return 20 * np.log10(abs(response[0])) + 3.0

    # scipy puts the ripple edge at 1 rad/s, so the -3 dB point lies between 1 and the first zero at 2.14
    edge = optimize.brentq(loss, 1.0, 2.0, xtol=1e-14)
    zeros = zeros / edge
    poles = poles / edge
    gain = float(np.real(np.prod(-poles) / np.prod(-zeros)))
    return zeros, poles, gain


def response_db(freq, edge_hz):
    """Prototype gain in dB at freq (Hz) with its -3 dB edge at edge_hz."""
    zeros, poles, gain = _prototype()
    omega = np.asarray(freq, dtype=float) / edge_hz
    _, response = signal.freqs_zpk(zeros, poles, gain, worN=np.atleast_1d(omega))
    gain_db = 20 * np.log10(np.abs(response))
    return gain_db if np.ndim(freq) else float(gain_db[0])


def sections():
    """Biquad A, biquad B and first-order figures, normalized to the edge."""
    zeros, poles, _ = _prototype()
    pairs = sorted((pole for pole in poles if pole.imag > 0), key=lambda pole: abs(pole) / (-2 * pole.real))
    notches = sorted(abs(zero) for zero in zeros if zero.imag > 0)
    real_pole = min(poles, key=lambda pole: abs(pole.imag))

    # the lower-Q pair takes the lower zero
    biquads = [
        Section(float(abs(pole)), float(abs(pole) / (-2 * pole.real)), float(notch))
        for pole, notch in zip(pairs, notches)
    ]
    return {
        "biquad_a": biquads[0],
        "biquad_b": biquads[1],
        "first_order": Section(float(-real_pole.real), None, None),
    }
