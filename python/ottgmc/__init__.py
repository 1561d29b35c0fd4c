"""Measurements and ideal target for the ottgmc benches."""

from .data import DataError

__all__ = ["DataError"]
