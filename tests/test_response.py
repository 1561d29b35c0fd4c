import numpy as np
import pytest
from scipy import signal

from ottgmc import elliptic
from ottgmc.data import DataError
from ottgmc.response import attenuation_db, edge, edge_error_pct, reference_gain, ripple_db


def grid(low=1e3, high=1e9, per_decade=200):
    return np.logspace(np.log10(low), np.log10(high), int(per_decade * np.log10(high / low)) + 1)


def first_order_db(freq, pole_hz):
    return -10 * np.log10(1 + (freq / pole_hz) ** 2)


def butterworth_db(freq, pole_hz, order):
    return -10 * np.log10(1 + (freq / pole_hz) ** (2 * order))


def three_db_point(pole_hz, target, power):
    # where the loss is 3 dB more than at target/100, for |H|^2 = 1/(1 + (f/pole)^power)
    reference = 1 + (target / 100 / pole_hz) ** power
    return pole_hz * (reference * 10**0.3 - 1) ** (1 / power)


def test_reference_gain_interpolates_in_log_frequency():
    freq = np.array([1e3, 1e4, 1e5])
    gain = np.array([0.0, -2.0, -4.0])
    assert reference_gain(freq, gain, 1e5 * np.sqrt(10)) == pytest.approx(-1.0)


def test_reference_gain_outside_data():
    freq = grid(1e5, 1e8)
    with pytest.raises(DataError, match="outside"):
        reference_gain(freq, first_order_db(freq, 2.5e6), 2.5e6)


def test_edge_on_cubic_in_log_frequency():
    # gain = -(log10 f - 4)^3 on a grid of a quarter decade, which the interpolation follows exactly
    freq = 10 ** np.arange(4.0, 8.01, 0.25)
    gain = -((np.log10(freq) - 4) ** 3)
    target = 10**6.5
    expected = 10 ** (4 + (0.5**3 + 3) ** (1 / 3))
    assert edge(freq, gain, target) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(10**5.462009, rel=1e-6)
    # straight lines between the points read 1.4% low here


@pytest.mark.parametrize("pole_hz", [2.5e6, 5e6, 10e6, 20e6])
def test_edge_first_order(pole_hz):
    freq = grid()
    expected = three_db_point(pole_hz, pole_hz, 2)
    assert edge(freq, first_order_db(freq, pole_hz), pole_hz) == pytest.approx(expected, rel=1e-4)
    assert expected == pytest.approx(pole_hz, rel=5e-3)


@pytest.mark.parametrize("order", [2, 4, 7])
def test_edge_butterworth(order):
    freq = grid()
    _, response = signal.freqs(*signal.butter(order, 2 * np.pi * 10e6, analog=True), worN=2 * np.pi * freq)
    gain = 20 * np.log10(np.abs(response))
    assert gain == pytest.approx(butterworth_db(freq, 10e6, order), abs=1e-9)
    expected = three_db_point(10e6, 10e6, 2 * order)
    assert edge(freq, gain, 10e6) == pytest.approx(expected, rel=1e-4)
    assert edge(freq, gain, 10e6) == pytest.approx(10e6, rel=5e-3)


def test_edge_elliptic_at_5_mhz():
    freq = grid()
    assert edge(freq, elliptic.response_db(freq, 5e6), 5e6) == pytest.approx(5e6, rel=5e-3)


@pytest.mark.parametrize("target", [2.5e6, 20e6])
def test_edge_at_sweep_density_matches_dense_grid(target):
    # the benches sweep 100 points a decade; straight-line interpolation read 3e-4 low there
    sparse, dense = grid(1e4, 2e8, 100), grid(1e4, 2e8, 20000)
    exact = edge(dense, elliptic.response_db(dense, target), target)
    assert edge(sparse, elliptic.response_db(sparse, target), target) == pytest.approx(exact, rel=2e-5)


def test_edge_measured_from_reference_not_from_zero_db():
    # a 6 dB gain offset must not move the edge
    freq = grid()
    gain = elliptic.response_db(freq, 5e6) + 6.0
    assert edge(freq, gain, 5e6) == pytest.approx(5e6, rel=5e-3)


def test_edge_ignores_dip_below_reference():
    freq = grid()
    gain = first_order_db(freq, 2.5e6) - 10.0 * np.exp(-(np.log10(freq / 2e3) ** 2) / 0.01)
    assert gain[freq < 2.5e4].min() < -9
    assert edge(freq, gain, 2.5e6) == pytest.approx(three_db_point(2.5e6, 2.5e6, 2), rel=1e-4)


@pytest.mark.parametrize("edge_hz, error_pct", [(5.2e6, 4.0), (4.8e6, -4.0), (5.5e6, 10.0), (2.5e6, -50.0)])
def test_edge_error_sign(edge_hz, error_pct):
    freq = grid()
    measured = edge(freq, elliptic.response_db(freq, edge_hz), 5e6)
    assert edge_error_pct(measured, 5e6) == pytest.approx(error_pct, abs=0.05)


def test_edge_error_refuses_nonpositive():
    with pytest.raises(DataError):
        edge_error_pct(0.0, 5e6)


def test_edge_never_falls():
    freq = grid()
    with pytest.raises(DataError, match="never falls"):
        edge(freq, np.full(freq.size, -0.5), 5e6)
    with pytest.raises(DataError, match="never falls"):
        edge(freq, np.where(freq > 1e7, -2.9, 0.0), 5e6)


def test_edge_refuses_data_after_reference():
    freq = grid(1e6, 1e9)
    with pytest.raises(DataError, match="outside"):
        edge(freq, first_order_db(freq, 5e6), 5e6)


def test_edge_refuses_nan():
    freq = grid()
    gain = first_order_db(freq, 5e6)
    gain[freq.size // 2] = np.nan
    with pytest.raises(DataError, match="non-finite"):
        edge(freq, gain, 5e6)


def test_ripple_and_attenuation_of_prototype():
    freq = grid(1e4, 1e8, 2000)
    gain = elliptic.response_db(freq, 2.5e6)
    edge_hz = edge(freq, gain, 2.5e6)
    assert ripple_db(freq, gain, 2.5e6, edge_hz) == pytest.approx(0.1, abs=0.005)
    assert attenuation_db(freq, gain, 2.5e6, edge_hz) == pytest.approx(62.2, abs=0.1)


def test_ripple_of_chebyshev():
    # 0.5 dB ripple, even order, so DC sits at -0.5 dB and two peaks at 0 dB lie in the band
    freq = grid(1e4, 1e9, 2000)
    _, response = signal.freqs(*signal.cheby1(4, 0.5, 2 * np.pi * 10e6, analog=True), worN=2 * np.pi * freq)
    gain = 20 * np.log10(np.abs(response))
    edge_hz = edge(freq, gain, 10e6)
    assert edge_hz > 10e6
    assert ripple_db(freq, gain, 10e6, edge_hz) == pytest.approx(0.5, abs=0.005)


def test_ripple_ends_at_ripple_edge():
    # a step of 1 dB just above 0.898 of the edge is outside the band, just below it is inside
    freq = grid()
    gain = np.zeros(freq.size)
    gain[freq > 0.91 * 1e6] = -1.0
    assert ripple_db(freq, gain, 1e6, 1e6) == pytest.approx(0.0)
    gain[freq > 0.88 * 1e6] = -1.0
    assert ripple_db(freq, gain, 1e6, 1e6) == pytest.approx(1.0)


def test_attenuation_of_first_order():
    freq = grid()
    gain = first_order_db(freq, 1e6)
    expected = first_order_db(1e4, 1e6) - first_order_db(4e6, 1e6)
    assert attenuation_db(freq, gain, 1e6, 1e6) == pytest.approx(expected, abs=1e-3)
    assert expected == pytest.approx(12.3, abs=0.01)


def test_ripple_and_attenuation_need_coverage():
    freq = grid(1e4, 5e6)
    gain = elliptic.response_db(freq, 2.5e6)
    with pytest.raises(DataError, match="outside"):
        attenuation_db(freq, gain, 2.5e6, 2.5e6)
    with pytest.raises(DataError, match="outside"):
        ripple_db(freq[freq < 2e6], gain[freq < 2e6], 2.5e6, 2.5e6)
    with pytest.raises(DataError, match="empty"):
        ripple_db(freq, gain, 2.5e6, 2e4)
