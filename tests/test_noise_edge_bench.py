import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from printed import figures

from ottgmc import elliptic

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "bench" / "noise_edge.py"

# the deck's sweeps: 200 points a decade, response to 100 MHz, noise to 40 MHz
GAIN_FREQ = np.logspace(4, 8, 801)
NOISE_FREQ = np.logspace(4, np.log10(40e6), int(round(200 * np.log10(40e6 / 1e4))) + 1)


def write(path, freq, values):
    path.write_text("".join(f" {f:.8e} {v:.8e} \n" for f, v in zip(freq, values)))


def write_run(folder, edge_hz, density):
    write(folder / "noise_gain", GAIN_FREQ, elliptic.response_db(GAIN_FREQ, edge_hz))
    write(folder / "noise_input", NOISE_FREQ, density(NOISE_FREQ))


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "python"), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)


def test_white_noise_to_the_edge(tmp_path):
    write_run(tmp_path, 20.4e6, lambda f: np.full(f.size, 100e-9))
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert list(found) == ["edge_mhz", "vin_uvrms"]
    assert found["edge_mhz"] == pytest.approx(20.4, rel=1e-3)
    assert found["vin_uvrms"] == pytest.approx(100e-3 * np.sqrt(20.4e6 - 10e3), rel=1e-3)
    assert found["vin_uvrms"] == pytest.approx(451.6, abs=0.5)


def test_band_follows_the_edge(tmp_path):
    # a density rising with frequency weighs the top of the band, so a lower edge gives less noise
    rising = lambda f: 100e-9 * np.sqrt(f / 10e6)
    totals = {}
    for edge_hz in (19e6, 21e6):
        folder = tmp_path / f"edge_{edge_hz:g}"
        folder.mkdir()
        write_run(folder, edge_hz, rising)
        result = run(folder)
        assert result.returncode == 0, result.stderr
        totals[edge_hz] = figures(result.stdout)["vin_uvrms"]
    for edge_hz, total in totals.items():
        expected = 100e-3 * np.sqrt((edge_hz**2 - 10e3**2) / (2 * 10e6))
        assert total == pytest.approx(expected, rel=1e-3)
    assert totals[19e6] < totals[21e6]


@pytest.mark.parametrize("broken", ["noise_gain", "noise_input"])
def test_missing_record_fails(tmp_path, broken):
    write_run(tmp_path, 20e6, lambda f: np.full(f.size, 100e-9))
    (tmp_path / broken).unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no such file" in result.stderr


@pytest.mark.parametrize("broken", ["noise_gain", "noise_input"])
def test_truncated_record_fails(tmp_path, broken):
    write_run(tmp_path, 20e6, lambda f: np.full(f.size, 100e-9))
    text = (tmp_path / broken).read_text()
    (tmp_path / broken).write_text(text[: len(text) // 2 - 7])
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error:")


def test_noise_short_of_the_edge_fails(tmp_path):
    # a noise sweep that stops below the edge cannot give the band
    write_run(tmp_path, 20e6, lambda f: np.full(f.size, 100e-9))
    keep = NOISE_FREQ < 15e6
    write(tmp_path / "noise_input", NOISE_FREQ[keep], np.full(keep.sum(), 100e-9))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "outside the data" in result.stderr
