import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from printed import figures

from ottgmc.post import main

CASES = Path(__file__).parent / "cases"
PACKAGE = Path(__file__).parent.parent / "python"


def run(capsys, *argv):
    code = main([str(arg) for arg in argv])
    output = capsys.readouterr()
    return code, output.out, output.err


def write_columns(path, *columns):
    rows = np.column_stack(columns)
    path.write_text("".join(" " + " ".join(f"{value:.8e}" for value in row) + " \n" for row in rows))
    return path


def test_ac_good(capsys):
    # the prototype at 2.6 MHz against a 2.5 MHz target
    code, out, err = run(capsys, "ac", CASES / "ac_good.txt", "--target", 2.5e6, "--tag", "2m5")
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["edge_2m5_hz", "edge_err_2m5_pct", "ripple_2m5_db", "atten_2m5_db"]
    assert found["edge_2m5_hz"] == pytest.approx(2.6e6, rel=2e-3)
    assert found["edge_err_2m5_pct"] == pytest.approx(4.0, abs=0.2)
    assert found["ripple_2m5_db"] == pytest.approx(0.1, abs=0.01)
    assert found["atten_2m5_db"] == pytest.approx(62.2, abs=0.1)


def test_six_significant_digits(capsys):
    code, out, _ = run(capsys, "ac", CASES / "ac_good.txt", "--target", 2.5e6, "--tag", "2m5")
    assert code == 0
    edge_line = out.splitlines()[0]
    assert re.fullmatch(r"edge_2m5_hz = \d\.\d{5}e\+06", edge_line), edge_line


@pytest.mark.parametrize(
    "name", ["ac_truncated.txt", "ac_short.txt", "ac_garbled.txt", "ac_nan.txt", "ac_unsorted.txt", "empty.txt", "absent.txt"]
)
def test_ac_bad_cases(capsys, name):
    code, out, err = run(capsys, "ac", CASES / name, "--target", 2.5e6, "--tag", "2m5")
    assert code != 0
    assert out == ""
    assert err.startswith("error:")


def test_ac_never_falls(capsys, tmp_path):
    freq = np.logspace(4, 8, 81)
    path = write_columns(tmp_path / "flat.txt", freq, np.zeros(freq.size))
    code, out, err = run(capsys, "ac", path, "--target", 2.5e6, "--tag", "2m5")
    assert code != 0
    assert out == ""
    assert err.startswith("error:") and "never falls" in err


def test_ac_missing_arguments(capsys):
    with pytest.raises(SystemExit) as exit_info:
        main(["ac", str(CASES / "ac_good.txt"), "--tag", "2m5"])
    assert exit_info.value.code != 0
    assert capsys.readouterr().err.startswith("error:")


def test_tone(capsys, tmp_path):
    time = np.linspace(0, 12e-6, 4801)
    output_value = 0.6 + 0.05 * np.sin(2e6 * np.pi * time) + 5e-4 * np.sin(4e6 * np.pi * time) + 2e-4 * np.cos(6e6 * np.pi * time)
    input_value = 0.5 + 0.05 * np.sin(2e6 * np.pi * time + 0.3)
    path = write_columns(tmp_path / "tone.txt", time, output_value, time, input_value)
    code, out, err = run(capsys, "tone", path, "--f0", 1e6, "--start", 2e-6, "--periods", 10)
    assert code == 0, err
    found = figures(out)
    assert list(found) == ["thd_dbc", "gain_db"]
    assert found["thd_dbc"] == pytest.approx(10 * np.log10((5e-4**2 + 2e-4**2) / 0.05**2), abs=0.2)
    assert found["gain_db"] == pytest.approx(0.0, abs=0.01)

    # a window past the end of the run
    code, out, err = run(capsys, "tone", path, "--f0", 1e6, "--start", 4e-6, "--periods", 10)
    assert code != 0 and out == "" and err.startswith("error:")


def test_tone_needs_four_columns(capsys):
    code, out, err = run(capsys, "tone", CASES / "ac_good.txt", "--f0", 1e6, "--start", 0, "--periods", 1)
    assert code != 0 and out == "" and err.startswith("error:")


def test_noise(capsys, tmp_path):
    freq = np.logspace(3, 9, 301)
    path = write_columns(tmp_path / "noise.txt", freq, np.full(freq.size, 100e-9))
    code, out, err = run(capsys, "noise", path, "--flow", 10e3, "--fhigh", 20e6)
    assert code == 0, err
    assert figures(out) == {"vin_uvrms": pytest.approx(100e-3 * np.sqrt(20e6 - 10e3), rel=1e-5)}

    code, out, err = run(capsys, "noise", path, "--flow", 10e3, "--fhigh", 2e9)
    assert code != 0 and out == "" and err.startswith("error:")


def test_module_entry_point(tmp_path):
    environment = dict(os.environ, PYTHONPATH=os.pathsep.join(filter(None, [str(PACKAGE), os.environ.get("PYTHONPATH")])))
    command = [sys.executable, "-m", "ottgmc.post", "ac"]
    good = subprocess.run(command + [str(CASES / "ac_good.txt"), "--target", "2.5e6", "--tag", "2m5"],
                          capture_output=True, text=True, env=environment)
    assert good.returncode == 0, good.stderr
    assert good.stdout.startswith("edge_2m5_hz = 2.59")

    bad = subprocess.run(command + [str(CASES / "ac_truncated.txt"), "--target", "2.5e6", "--tag", "2m5"],
                         capture_output=True, text=True, env=environment)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert bad.stderr.startswith("error:")


def test_run_script_turns_a_missing_record_into_exit_1(capsys):
    from ottgmc import data, post

    def main():
        data.read_columns("tests/cases/no_such_file.txt", 2)

    with pytest.raises(SystemExit) as caught:
        post.run_script(main)
    assert caught.value.code == 1
    assert capsys.readouterr().err.startswith("error:")
