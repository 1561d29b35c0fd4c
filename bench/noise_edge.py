"""Input-referred noise from 10 kHz to the -3 dB edge that bench/noise_edge.sp measured."""

import os
from pathlib import Path

from ottgmc import data, noise, post, response

TARGET = 20e6
LOW = 10e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    gain = data.read_columns(folder / "noise_gain", 2, post.MIN_AC_ROWS)
    density = data.read_columns(folder / "noise_input", 2, post.MIN_NOISE_ROWS)
    edge = response.edge(gain[:, 0], gain[:, 1], TARGET)
    rms = noise.integrated_rms(density[:, 0], density[:, 1], LOW, edge)
    print(f"edge_mhz = {edge / 1e6:.6g}")
    print(f"vin_uvrms = {rms * 1e6:.6g}")


if __name__ == "__main__":
    post.run_script(main)
