"""Settling time of the bias after the supply ramp and after enable, from bench/startup.sp."""

import os
import sys
from pathlib import Path

from ottgmc import data, transient

BAND = 0.02
STARTS = {"startup_ramp.txt": 1.2e-6, "startup_enable.txt": 1.0e-6}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst = 0.0
    for name, start in STARTS.items():
        curve = data.read_columns(folder / name, 4)
        for column in (1, 3):
            # A bias that never settles in the record is given the record's length, which the row fails.
            try:
                settle = transient.settle_time(curve[:, 0], curve[:, column], start, BAND)
            except transient.NotSettled as error:
                print(f"{name}: {error}", file=sys.stderr)
                settle = error.lower_bound
            worst = max(worst, settle)
    print(f"settle_us = {worst * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (data.DataError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
