import numpy as np
import pytest

from ottgmc.data import DataError
from ottgmc.trim import OutsideBank, ideal_code

CODES = [0, 6, 12, 18, 24, 31]


def test_straight_line():
    errors = [-1.5 * (code - 14.2) for code in CODES]
    assert ideal_code(CODES, errors) == pytest.approx(14.2, abs=1e-9)


def test_interpolates_between_the_codes_either_side():
    # 2 at 12 and -1 at 18 cross two thirds of the way, at 16; half the step or a swapped sign gives 14
    errors = [9.0, 5.5, 2.0, -1.0, -7.0, -8.0]
    assert ideal_code(CODES, errors) == pytest.approx(16.0, abs=1e-9)


def test_rising_error():
    errors = [-9.0, -5.5, -2.0, 1.0, 7.0, 8.0]
    assert ideal_code(CODES, errors) == pytest.approx(16.0, abs=1e-9)


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5], [5, 4, 3, 2, 1, 0], [3, 0, 5, 1, 4, 2]])
def test_any_order_of_codes(order):
    errors = [9.0, 5.5, 2.0, -1.0, -7.0, -8.0]
    codes = [CODES[i] for i in order]
    assert ideal_code(codes, [errors[i] for i in order]) == pytest.approx(16.0, abs=1e-9)


def test_errors_follow_their_codes():
    # the same errors against the codes reversed cross between 12 and 18 from the other side
    errors = [9.0, 5.5, 2.0, -1.0, -7.0, -8.0]
    assert ideal_code(CODES[::-1], errors) == pytest.approx(14.0, abs=1e-9)


def test_zero_at_a_code():
    assert ideal_code(CODES, [6.0, 4.0, 2.0, 0.0, -2.0, -4.5]) == 18.0
    assert ideal_code(CODES, [0.0, -1.0, -2.0, -3.0, -4.0, -5.0]) == 0.0
    assert ideal_code(CODES, [5.0, 4.0, 3.0, 2.0, 1.0, 0.0]) == 31.0


@pytest.mark.parametrize(
    "errors, side, bound",
    [
        ([9.0, 8.0, 6.0, 5.0, 3.0, 1.0], "above", 31),
        ([-1.0, -3.0, -5.0, -6.0, -8.0, -9.0], "below", 0),
        ([1.0, 3.0, 5.0, 6.0, 8.0, 9.0], "below", 0),
        ([-9.0, -8.0, -6.0, -5.0, -3.0, -1.0], "above", 31),
    ],
)
def test_no_crossing(errors, side, bound):
    with pytest.raises(OutsideBank) as outside:
        ideal_code(CODES, errors)
    assert outside.value.side == side
    assert outside.value.bound == bound
    assert str(outside.value) == f"{side} {bound}"


def test_no_crossing_is_not_a_data_error():
    # a caller that turns data errors into a failed run must still see the code outside the bank
    with pytest.raises(OutsideBank):
        try:
            ideal_code(CODES, [9.0, 8.0, 6.0, 5.0, 3.0, 1.0])
        except DataError:
            pytest.fail("OutsideBank raised as DataError")


def test_no_crossing_and_no_trend():
    with pytest.raises(DataError, match="neither"):
        ideal_code(CODES, [3.0, 2.0, 4.0, 1.0, 5.0, 2.0])
    with pytest.raises(DataError, match="neither"):
        ideal_code(CODES, [2.0, 2.0, 2.0, 2.0, 2.0, 2.0])


def test_two_crossings():
    with pytest.raises(DataError, match="more than once"):
        ideal_code(CODES, [3.0, 1.0, -1.0, -2.0, 1.0, 2.0])


@pytest.mark.parametrize(
    "codes, errors, message",
    [
        (CODES, [1.0, -1.0], "one length"),
        ([0], [1.0], "at least 2"),
        ([], [], "at least 2"),
        (CODES, [9.0, 5.5, np.nan, -1.0, -7.0, -8.0], "non-finite"),
        (CODES, [9.0, 5.5, np.inf, -1.0, -7.0, -8.0], "non-finite"),
        ([0, 6, 12, 12, 24, 31], [9.0, 5.5, 2.0, -1.0, -7.0, -8.0], "twice"),
        ([[0, 6], [12, 18]], [[1.0, 0.5], [-0.5, -1.0]], "1-D"),
    ],
)
def test_bad_input(codes, errors, message):
    with pytest.raises(DataError, match=message):
        ideal_code(codes, errors)


def test_garbled_input():
    with pytest.raises(DataError, match="numbers"):
        ideal_code(CODES, ["9.0", "5.5", "2.x", "-1.0", "-7.0", "-8.0"])
    # numpy reads None as nan
    with pytest.raises(DataError, match="non-finite"):
        ideal_code(CODES, [9.0, 5.5, None, -1.0, -7.0, -8.0])
