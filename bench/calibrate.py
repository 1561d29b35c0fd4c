"""Edge, ripple and attenuation of the four modes that bench/calibrate.sp wrote."""

import os
from pathlib import Path

from ottgmc import data, post, response

MODES = {"20m": (0, 20e6), "10m": (1, 10e6), "5m": (2, 5e6), "2m5": (3, 2.5e6)}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for tag, (mode, target) in MODES.items():
        curve = data.read_columns(folder / f"ac_mode_{mode}", 2)
        freq, gain = curve[:, 0], curve[:, 1]
        edge = response.edge(freq, gain, target)
        print(f"edge_err_{tag}_pct = {response.edge_error_pct(edge, target):.6g}")
        print(f"atten_{tag}_db = {response.attenuation_db(freq, gain, target, edge):.6g}")
        if tag == "20m":
            print(f"ripple_20m_db = {response.ripple_db(freq, gain, target, edge):.6g}")


if __name__ == "__main__":
    post.run_script(main)
