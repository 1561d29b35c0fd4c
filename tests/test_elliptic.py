import numpy as np
import pytest
from scipy import optimize

from ottgmc import elliptic


def gain(omega):
    return elliptic.response_db(omega, 1.0)


def test_prototype_shape():
    zeros, poles, _ = elliptic.prototype()
    assert len(poles) == 5
    assert len(zeros) == 4
    assert np.all(poles.real < 0)
    assert np.allclose(zeros.real, 0)


def test_edge_and_dc_gain():
    assert gain(0.0) == pytest.approx(0.0, abs=1e-9)
    assert gain(1.0) == pytest.approx(-3.0, abs=1e-9)
    assert elliptic.response_db(5e6, 5e6) == pytest.approx(-3.0, abs=1e-9)
    assert elliptic.response_db(np.array([1e3, 5e6]), 5e6)[1] == pytest.approx(-3.0, abs=1e-9)


def test_prototype_is_a_copy():
    zeros, poles, _ = elliptic.prototype()
    poles[:] = 0
    assert gain(1.0) == pytest.approx(-3.0, abs=1e-9)


def test_passband_ripple():
    omega = np.linspace(0, 0.85, 20001)
    assert gain(omega).max() == pytest.approx(0.0, abs=1e-6)
    assert gain(omega).min() == pytest.approx(-elliptic.RIPPLE_DB, abs=1e-4)


def test_ripple_edge():
    # last -0.1 dB crossing before the edge
    ripple_edge = optimize.brentq(lambda omega: gain(omega) + elliptic.RIPPLE_DB, 0.85, 1.0)
    assert ripple_edge == pytest.approx(elliptic.RIPPLE_EDGE, rel=5e-3)
    assert gain(0.95) < -elliptic.RIPPLE_DB


def test_stopband_edge():
    stopband_edge = optimize.brentq(lambda omega: gain(omega) + elliptic.STOPBAND_DB, 1.0, 1.9)
    assert stopband_edge == pytest.approx(elliptic.STOPBAND_EDGE, rel=5e-3)
    omega = np.linspace(stopband_edge, 100, 200001)
    assert gain(omega).max() == pytest.approx(-elliptic.STOPBAND_DB, abs=0.01)


def test_attenuation_at_four_times_edge():
    assert -gain(4.0) == pytest.approx(elliptic.ATTENUATION_4X_DB, abs=0.1)


# figures of the section table, as printed to four or five digits
@pytest.mark.parametrize(
    "name, omega0, q, zero",
    [
        ("biquad_a", 0.7517, 0.9746, 1.9179),
        ("biquad_b", 0.9723, 3.8628, 2.9898),
        ("first_order", 0.5282, None, None),
    ],
)
def test_sections(name, omega0, q, zero):
    section = elliptic.sections()[name]
    assert section.omega0 == pytest.approx(omega0, rel=5e-4)
    assert section.q == (None if q is None else pytest.approx(q, rel=5e-4))
    assert section.zero == (None if zero is None else pytest.approx(zero, rel=5e-4))


def test_sections_rebuild_prototype():
    omega = np.logspace(-2, 2, 401)
    s = 1j * omega
    total = np.ones(omega.size, dtype=complex)
    for section in elliptic.sections().values():
        if section.q is None:
            total *= section.omega0 / (s + section.omega0)
        else:
            poles = s**2 + s * section.omega0 / section.q + section.omega0**2
            total *= (s**2 + section.zero**2) / poles * section.omega0**2 / section.zero**2
    assert 20 * np.log10(np.abs(total)) == pytest.approx(gain(omega), abs=1e-6)
