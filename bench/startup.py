"""Settling time of the bias to 2% and 0.5% after the supply ramp and after enable, from bench/startup.sp."""

import os
import sys
from pathlib import Path

from ottgmc import data, post, transient

BANDS = {"settle_us": 0.02, "settle_fine_us": 0.005}
STARTS = {"startup_ramp.txt": 1.2e-6, "startup_enable.txt": 1.0e-6}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    curves = {name: data.read_columns(folder / name, 8) for name in STARTS}
    for figure, band in BANDS.items():
        worst = 0.0
        for name, start in STARTS.items():
            curve = curves[name]
            for column in (1, 3, 5, 7):
                # A bias that never settles in the record is given the record's length, which the row fails.
                try:
                    settle = transient.settle_time(curve[:, 0], curve[:, column], start, band)
                except transient.NotSettled as error:
                    print(f"{name}: {error}", file=sys.stderr)
                    settle = error.lower_bound
                worst = max(worst, settle)
        print(f"{figure} = {worst * 1e6:.6g}")


if __name__ == "__main__":
    post.run_script(main)
