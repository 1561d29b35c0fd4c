"""Ideal trim code from the edge error at a few forced codes."""

import numpy as np

from .data import DataError, checked_curve


class OutsideBank(Exception):
    """The error does not cross zero over the swept codes."""

    def __init__(self, side, bound):
        super().__init__(f"{side} {bound:g}")
        self.side = side
        self.bound = bound


def ideal_code(codes, errors):
    """Code at which the error crosses zero, interpolated linearly between the two codes either side.

    Raises OutsideBank, naming the side, when the error keeps one sign over the swept codes.
    """
    try:
        codes = np.asarray(codes, dtype=float)
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError) as error:
        raise DataError(f"codes and errors must be numbers ({error})") from error

    # ascending codes, then the checks of any sampled curve
    if codes.ndim == 1 and codes.shape == errors.shape:
        order = np.argsort(codes, kind="stable")
        codes, errors = codes[order], errors[order]
        repeated = codes[1:][np.diff(codes) == 0]
        if repeated.size:
            raise DataError(f"code {repeated[0]:g} appears twice")
    codes, errors = checked_curve(codes, errors)

    # crossings at a code or between two
    crossings = set(codes[errors == 0])
    for i in np.flatnonzero(errors[:-1] * errors[1:] < 0):
        fraction = errors[i] / (errors[i] - errors[i + 1])
        crossings.add(codes[i] + fraction * (codes[i + 1] - codes[i]))
    if len(crossings) > 1:
        found = ", ".join(f"{code:.4g}" for code in sorted(crossings))
        raise DataError(f"the error crosses zero more than once, at codes {found}")
    if crossings:
        return float(crossings.pop())

    # no crossing, so the trend says which side of the bank
    steps = np.diff(errors)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise DataError("the error neither crosses zero nor moves one way with the code")
    if np.sign(errors[0]) == np.sign(steps[0]):
        raise OutsideBank("below", codes[0])
    raise OutsideBank("above", codes[-1])
