from pathlib import Path

import numpy as np
import pytest

from ottgmc.data import DataError, checked_curve, read_columns

CASES = Path(__file__).parent / "cases"


def test_good_file():
    data = read_columns(CASES / "ac_good.txt", 2, min_rows=10)
    assert data.shape == (401, 2)
    assert data[0, 0] == pytest.approx(1e4)
    assert data[-1, 0] == pytest.approx(1e8)


def test_four_columns(tmp_path):
    path = tmp_path / "tone.txt"
    path.write_text(" 0.0 1.0 0.0 2.0 \n 1e-9 1.5 1e-9 2.5 \n\n 2e-9 1.7 2e-9 2.7 \n")
    data = read_columns(path, 4)
    assert data.shape == (3, 4)
    assert data[2, 3] == 2.7


@pytest.mark.parametrize(
    "name, message",
    [
        ("ac_truncated.txt", "columns"),
        ("ac_garbled.txt", "not a number"),
        ("ac_nan.txt", "non-finite"),
        ("ac_unsorted.txt", "not strictly increasing"),
        ("empty.txt", "empty"),
    ],
)
def test_bad_cases(name, message):
    with pytest.raises(DataError, match=message):
        read_columns(CASES / name, 2)


def test_missing_file(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        read_columns(tmp_path / "absent.txt", 2)


def test_blank_file(tmp_path):
    path = tmp_path / "blank.txt"
    path.write_text("\n  \n")
    with pytest.raises(DataError, match="empty"):
        read_columns(path, 2)


def test_binary_file(tmp_path):
    path = tmp_path / "raw.bin"
    path.write_bytes(b"\x00\xff\xfe 1.0 2.0\n")
    with pytest.raises(DataError):
        read_columns(path, 2)


def test_too_few_rows(tmp_path):
    path = tmp_path / "few.txt"
    path.write_text("1 2\n2 3\n3 4\n")
    with pytest.raises(DataError, match="at least 10"):
        read_columns(path, 2, min_rows=10)


def test_infinite_value(tmp_path):
    path = tmp_path / "inf.txt"
    path.write_text("1 2\n2 inf\n3 4\n")
    with pytest.raises(DataError, match="non-finite"):
        read_columns(path, 2)


def test_repeated_x(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("1 2\n2 3\n2 4\n")
    with pytest.raises(DataError, match=":3: x column"):
        read_columns(path, 2)


def test_x_columns_differ(tmp_path):
    path = tmp_path / "differ.txt"
    path.write_text("0 1 0 2\n1 1 1 2\n2 1 3 2\n")
    with pytest.raises(DataError, match="differs"):
        read_columns(path, 4)


def test_wrong_column_count_for_four(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text("0 1\n1 2\n")
    with pytest.raises(DataError, match="expected 4"):
        read_columns(path, 4)


def test_odd_columns_refused():
    with pytest.raises(ValueError):
        read_columns(CASES / "ac_good.txt", 3)


@pytest.mark.parametrize(
    "x, y",
    [
        ([1.0], [1.0]),
        ([1.0, 2.0], [1.0]),
        ([1.0, np.nan], [1.0, 2.0]),
        ([1.0, 2.0], [1.0, np.inf]),
        ([2.0, 1.0], [1.0, 2.0]),
    ],
)
def test_checked_curve_refuses(x, y):
    with pytest.raises(DataError):
        checked_curve(x, y)


def test_checked_curve_positive():
    with pytest.raises(DataError, match="not positive"):
        checked_curve([0.0, 1.0], [1.0, 2.0], positive=True)
