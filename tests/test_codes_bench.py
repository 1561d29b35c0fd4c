import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from printed import figures

from ottgmc import elliptic

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
SCRIPT = ROOT / "bench" / "codes.py"
CODES = (0, 6, 12, 18, 24, 31)
MODES = {0: 20e6, 3: 2.5e6}

# the bench's sweep, 100 points a decade from 10 kHz to 200 MHz
FREQ = np.logspace(4, np.log10(2e8), int(round(100 * np.log10(2e8 / 1e4))) + 1)


def write_responses(folder, crossings, slopes):
    # edge error in percent = slope * (code - crossing), through the prototype's response
    for mode, target in MODES.items():
        for code in CODES:
            edge_hz = target * (1 + slopes[mode] * (code - crossings[mode]) / 100)
            gain = elliptic.response_db(FREQ, edge_hz)
            rows = "".join(f" {f:.8e} {g:.8e} \n" for f, g in zip(FREQ, gain))
            (folder / f"ac_mode_{mode}_code_{code}").write_text(rows)


def run(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    environment["PYTHONPATH"] = os.pathsep.join(filter(None, [str(ROOT / "python"), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=ROOT)


def test_both_modes_in_the_bank(tmp_path):
    write_responses(tmp_path, {0: 14.2, 3: 9.5}, {0: -1.5, 3: -1.4})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    found = figures(result.stdout)
    errors = [f"edge_err_{tag}_c{code}_pct" for tag in ("20m", "2m5") for code in CODES]
    assert list(found) == errors + ["ideal_code_20m", "ideal_code_2m5", "split_codes"]
    assert found["edge_err_20m_c0_pct"] == pytest.approx(-1.5 * (0 - 14.2), abs=0.01)
    assert found["edge_err_2m5_c31_pct"] == pytest.approx(-1.4 * (31 - 9.5), abs=0.01)
    assert found["ideal_code_20m"] == pytest.approx(14.2, abs=0.01)
    assert found["ideal_code_2m5"] == pytest.approx(9.5, abs=0.01)
    assert found["split_codes"] == pytest.approx(4.7, abs=0.02)


@pytest.mark.parametrize("crossing, side", [(40.0, "above 31"), (-5.0, "below 0")])
def test_ideal_code_outside_the_bank(tmp_path, crossing, side):
    write_responses(tmp_path, {0: 14.2, 3: crossing}, {0: -1.5, 3: -1.0})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert len([name for name in found if name.startswith("edge_err_")]) == 12
    assert found["ideal_code_20m"] == pytest.approx(14.2, abs=0.01)
    assert "ideal_code_2m5" not in found
    assert "split_codes" not in found
    assert result.stderr == f"note: ideal code of mode 3 (2.5 MHz) lies {side}\n"


def test_both_modes_outside_the_bank(tmp_path):
    write_responses(tmp_path, {0: 40.0, 3: -5.0}, {0: -1.0, 3: -1.0})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert not {"ideal_code_20m", "ideal_code_2m5", "split_codes"} & set(figures(result.stdout))
    assert result.stderr.splitlines() == [
        "note: ideal code of mode 0 (20 MHz) lies above 31",
        "note: ideal code of mode 3 (2.5 MHz) lies below 0",
    ]


def test_missing_response(tmp_path):
    write_responses(tmp_path, {0: 14.2, 3: 9.5}, {0: -1.5, 3: -1.4})
    (tmp_path / "ac_mode_3_code_18").unlink()
    result = run(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error:") and "ac_mode_3_code_18: no such file" in result.stderr


@pytest.mark.parametrize("name", ["ac_garbled.txt", "ac_truncated.txt", "ac_nan.txt", "empty.txt"])
def test_garbled_response(tmp_path, name):
    write_responses(tmp_path, {0: 14.2, 3: 9.5}, {0: -1.5, 3: -1.4})
    shutil.copy(CASES / name, tmp_path / "ac_mode_0_code_24")
    result = run(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error:")


def test_two_crossings(tmp_path):
    write_responses(tmp_path, {0: 14.2, 3: 9.5}, {0: -1.5, 3: -1.4})
    shutil.copy(tmp_path / "ac_mode_0_code_0", tmp_path / "ac_mode_0_code_31")
    result = run(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "more than once" in result.stderr


def test_no_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["PYTHONPATH"] = str(ROOT / "python")
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("error:")
