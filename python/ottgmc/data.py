"""Reading ngspice wrdata files."""

from pathlib import Path

import numpy as np


class DataError(ValueError):
    """Data that cannot give a figure."""


def read_columns(path, columns, min_rows=2):
    """Read a wrdata file of `columns` columns (x1 y1 x2 y2 ...) into a 2-D array.

    Every x column must be strictly increasing and equal to the first.
    """
    if columns < 2 or columns % 2:
        raise ValueError(f"columns must be an even number of at least 2, not {columns}")
    path = Path(path)

    # text
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError as error:
        raise DataError(f"{path}: no such file") from error
    except UnicodeDecodeError as error:
        raise DataError(f"{path}: not a text file") from error
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from error

    # rows
    rows = []
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise DataError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise DataError(f"{path}:{number}: not a number in {line.strip()!r}") from error
        if not all(np.isfinite(values)):
            raise DataError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
        lines.append(number)
    if not rows:
        raise DataError(f"{path}: empty")
    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    data = np.array(rows)

    # x columns
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        number = lines[int(np.flatnonzero(steps <= 0)[0]) + 1]
        raise DataError(f"{path}:{number}: x column not strictly increasing")
    for column in range(2, columns, 2):
        if not np.array_equal(data[:, column], data[:, 0]):
            raise DataError(f"{path}: x column {column + 1} differs from column 1")
    return data


def checked_curve(x, y, positive=False):
    """Return x and y as float arrays after checking that they form a sampled curve."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise DataError(f"x and y must be 1-D of one length, not {x.shape} and {y.shape}")
    if x.size < 2:
        raise DataError(f"{x.size} points, at least 2 needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise DataError("non-finite value in the data")
    if np.any(np.diff(x) <= 0):
        raise DataError("x not strictly increasing")
    if positive and x[0] <= 0:
        raise DataError(f"frequency {x[0]:g} Hz is not positive")
    return x, y
