import numpy as np
import pytest

from ottgmc.data import DataError
from ottgmc.transient import NotSettled, settle_time


def exponential(tau, final, start=1e-6, stop=20e-6, points=20001):
    time = np.linspace(0, stop, points)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def test_rising_exponential_known_answer():
    # 2% band of a first-order step: tau ln(50)
    time, value = exponential(0.5e-6, 0.4)
    assert settle_time(time, value, 1e-6, 0.02) == pytest.approx(0.5e-6 * np.log(50), rel=0.01)


def test_band_halves_time_does_not():
    time, value = exponential(0.5e-6, 0.4)
    wide = settle_time(time, value, 1e-6, 0.04)
    narrow = settle_time(time, value, 1e-6, 0.02)
    assert narrow - wide == pytest.approx(0.5e-6 * np.log(2), rel=0.02)


def test_falling_and_rising_give_the_same_time():
    time, value = exponential(0.3e-6, 0.5)
    rising = settle_time(time, value, 1e-6, 0.02)
    falling = settle_time(time, 1.0 - value, 1e-6, 0.02)
    expected_falling = 0.3e-6 * np.log(0.5 / (0.02 * 0.5))
    assert rising == pytest.approx(0.3e-6 * np.log(50), rel=0.01)
    assert falling == pytest.approx(expected_falling, rel=0.01)


def test_late_ringing_counts():
    time, value = exponential(0.2e-6, 0.4)
    value = value + np.where((time > 5e-6) & (time < 5.2e-6), 0.05, 0.0)
    assert settle_time(time, value, 1e-6, 0.02) == pytest.approx(4.2e-6, abs=2e-9)


def test_record_too_short_fails_with_its_length_as_bound():
    time, value = exponential(5e-6, 0.4, stop=6e-6)
    with pytest.raises(NotSettled) as caught:
        settle_time(time, value, 1e-6, 0.02)
    assert caught.value.lower_bound == pytest.approx(5e-6)


def test_value_that_never_starts_is_not_settled():
    time = np.linspace(0, 8e-6, 801)
    value = np.where(time < 7.5e-6, 1e-3, 0.4)
    with pytest.raises(NotSettled):
        settle_time(time, value, 1e-6, 0.02)


def test_start_outside_record_fails():
    time, value = exponential(0.5e-6, 0.4)
    with pytest.raises(DataError):
        settle_time(time, value, 30e-6, 0.02)


def test_garbled_values_fail():
    time, value = exponential(0.5e-6, 0.4)
    value[100] = np.nan
    with pytest.raises(DataError):
        settle_time(time, value, 1e-6, 0.02)
