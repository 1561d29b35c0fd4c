"""Gain and THD of the 1 MHz tone that bench/tone.sp wrote, over two whole periods after the calibration."""

import os
from pathlib import Path

from ottgmc import data, post, tone

FREQUENCY = 1e6
START = 9.5e-6
PERIODS = 2


def main():
    curve = data.read_columns(Path(os.environ["SIGNOFF_DIR"]) / "tone.txt", 4)
    time, out, into = curve[:, 0], curve[:, 1], curve[:, 3]
    print(f"gain_db = {tone.gain_db(time, out, into, FREQUENCY, START, PERIODS):.6g}")
    print(f"thd_dbc = {tone.thd_dbc(time, out, FREQUENCY, START, PERIODS):.6g}")


if __name__ == "__main__":
    post.run_script(main)
