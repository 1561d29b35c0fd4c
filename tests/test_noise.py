import numpy as np
import pytest

from ottgmc.data import DataError
from ottgmc.noise import integrated_rms


def grid(low=1e3, high=1e8, per_decade=50):
    return np.logspace(np.log10(low), np.log10(high), int(per_decade * np.log10(high / low)) + 1)


def test_white_noise():
    freq = grid()
    density = np.full(freq.size, 10e-9)
    expected = 10e-9 * np.sqrt(20e6 - 10e3)
    assert integrated_rms(freq, density, 10e3, 20e6) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(44.70e-6, rel=1e-3)


def test_flicker_and_white_noise():
    freq = grid()
    corner = 200e3
    density = 10e-9 * np.sqrt(1 + corner / freq)
    expected = 10e-9 * np.sqrt((20e6 - 10e3) + corner * np.log(20e6 / 10e3))
    assert integrated_rms(freq, density, 10e3, 20e6) == pytest.approx(expected, rel=1e-3)


def test_band_limits_matter():
    freq = grid()
    density = 10e-9 * np.sqrt(freq / 1e6)
    expected = 10e-9 * np.sqrt((5e6**2 - 1e6**2) / 2e6)
    assert integrated_rms(freq, density, 1e6, 5e6) == pytest.approx(expected, rel=1e-3)


def test_band_not_covered():
    freq = grid(1e5, 1e7)
    density = np.full(freq.size, 10e-9)
    with pytest.raises(DataError, match="outside"):
        integrated_rms(freq, density, 10e3, 5e6)
    with pytest.raises(DataError, match="outside"):
        integrated_rms(freq, density, 2e5, 20e6)


@pytest.mark.parametrize("f_low, f_high", [(20e6, 10e3), (1e6, 1e6), (0.0, 1e6)])
def test_empty_band(f_low, f_high):
    freq = grid()
    with pytest.raises(DataError, match="empty"):
        integrated_rms(freq, np.full(freq.size, 1e-9), f_low, f_high)


def test_bad_density():
    freq = grid()
    density = np.full(freq.size, 1e-9)
    density[10] = -1e-9
    with pytest.raises(DataError, match="negative"):
        integrated_rms(freq, density, 10e3, 20e6)
    density[10] = np.nan
    with pytest.raises(DataError, match="non-finite"):
        integrated_rms(freq, density, 10e3, 20e6)
