import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "iip3.py"
STEP = 10e-12
TONE_DBM = -30.0
A1 = 4.0
A3 = -2.0


def intercept_amplitude(a1, a3):
    return math.sqrt(4 / 3 * abs(a1 / a3))


def write_two_tone(path, amplitude, a1=A1, a3=A3, span=60e-9, spurs=(), step=STEP, columns=1):
    time = np.arange(int(round(span / step)) + 1) * step
    x = amplitude * (np.cos(2 * np.pi * 3.50e9 * time) + np.cos(2 * np.pi * 3.52e9 * time))
    y = a1 * x + a3 * x ** 3
    for frequency, level in spurs:
        y = y + level * np.cos(2 * np.pi * frequency * time)
    if columns == 1:
        table = np.column_stack([time, y])
    else:
        table = np.column_stack([time, 0.6 + y / 2, time, 0.6 - y / 2])
    np.savetxt(path, table, fmt="%.8e")
    return path


def run(*args, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return result, figures


def expected_dbm(amplitude, a1=A1, a3=A3):
    return TONE_DBM + 20 * math.log10(intercept_amplitude(a1, a3) / amplitude)


@pytest.mark.parametrize("backoff_db", [25.0, 35.0])
def test_known_intercept(tmp_path, backoff_db):
    amplitude = intercept_amplitude(A1, A3) * 10 ** (-backoff_db / 20)
    path = write_two_tone(tmp_path / "tone.txt", amplitude)
    result, figures = run(path, "--tone-dbm", TONE_DBM)
    assert result.returncode == 0, result.stderr
    assert figures["iip3_dbm"] == pytest.approx(expected_dbm(amplitude), abs=0.1)
    assert figures["iip3_low_dbm"] == pytest.approx(figures["iip3_high_dbm"], abs=0.01)


def test_amplitude_factor_of_two_moves_result(tmp_path):
    amplitude = intercept_amplitude(A1, A3) / 30
    _, single = run(write_two_tone(tmp_path / "a.txt", amplitude), "--tone-dbm", TONE_DBM)
    _, double = run(write_two_tone(tmp_path / "b.txt", 2 * amplitude), "--tone-dbm", TONE_DBM)
    assert single["iip3_dbm"] - double["iip3_dbm"] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_cubic_four_times_larger_halves_intercept(tmp_path):
    amplitude = intercept_amplitude(A1, A3) / 60
    _, weak = run(write_two_tone(tmp_path / "a.txt", amplitude), "--tone-dbm", TONE_DBM)
    _, strong = run(write_two_tone(tmp_path / "b.txt", amplitude, a3=4 * A3), "--tone-dbm", TONE_DBM)
    assert weak["iip3_dbm"] - strong["iip3_dbm"] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_outp_and_outn_columns(tmp_path):
    amplitude = intercept_amplitude(A1, A3) / 30
    path = write_two_tone(tmp_path / "tone.txt", amplitude, columns=2)
    result, figures = run(path, "--tone-dbm", TONE_DBM)
    assert result.returncode == 0, result.stderr
    assert figures["iip3_dbm"] == pytest.approx(expected_dbm(amplitude), abs=0.1)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_worse_side_is_reported(tmp_path, worse):
    amplitude = intercept_amplitude(A1, A3) / 30
    im3 = 0.75 * abs(A3) * amplitude ** 3
    frequency = 3.48e9 if worse == "low" else 3.54e9
    # an in-phase spur triples that IM3 line, so that side loses 4.77 dB
    sign = -1.0 if A3 < 0 else 1.0
    path = write_two_tone(tmp_path / "tone.txt", amplitude, spurs=[(frequency, sign * 2 * im3)])
    result, figures = run(path, "--tone-dbm", TONE_DBM)
    assert result.returncode == 0, result.stderr
    other = "high" if worse == "low" else "low"
    assert figures[f"iip3_{worse}_dbm"] == pytest.approx(expected_dbm(amplitude) - 10 * math.log10(3), abs=0.1)
    assert figures[f"iip3_{other}_dbm"] == pytest.approx(expected_dbm(amplitude), abs=0.1)
    assert figures["iip3_dbm"] == figures[f"iip3_{worse}_dbm"]


def test_signoff_dir_and_environment_power(tmp_path):
    amplitude = intercept_amplitude(A1, A3) / 30
    write_two_tone(tmp_path / "tone.txt", amplitude)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), TONE_DBM="-20")
    result, figures = run("tone.txt", env=env)
    assert result.returncode == 0, result.stderr
    assert figures["iip3_dbm"] == pytest.approx(expected_dbm(amplitude) + 10, abs=0.1)


def assert_fails(result, text):
    assert result.returncode != 0
    assert "iip3_dbm" not in result.stdout
    assert text in result.stderr


def test_missing_file(tmp_path):
    result, _ = run(tmp_path / "absent.txt", "--tone-dbm", TONE_DBM)
    assert_fails(result, "cannot read")


def test_garbled_line(tmp_path):
    path = write_two_tone(tmp_path / "tone.txt", 0.01)
    lines = path.read_text().splitlines()
    lines[100] = "1.0e-9 nan? 3"
    path.write_text("\n".join(lines) + "\n")
    result, _ = run(path, "--tone-dbm", TONE_DBM)
    assert_fails(result, ":101:")


def test_short_record(tmp_path):
    path = write_two_tone(tmp_path / "tone.txt", 0.01, span=45e-9)
    result, _ = run(path, "--tone-dbm", TONE_DBM)
    assert_fails(result, "window needs 50 ns")


def test_non_uniform_grid(tmp_path):
    path = write_two_tone(tmp_path / "tone.txt", 0.01)
    table = np.loadtxt(path)
    table[3000, 0] += 0.3 * STEP
    np.savetxt(path, table, fmt="%.8e")
    result, _ = run(path, "--tone-dbm", TONE_DBM)
    assert_fails(result, "not uniform")


def test_linear_output_has_no_intercept(tmp_path):
    path = write_two_tone(tmp_path / "tone.txt", 0.01, a3=0.0)
    result, _ = run(path, "--tone-dbm", TONE_DBM)
    assert_fails(result, "floor")


def test_missing_tone_power(tmp_path):
    path = write_two_tone(tmp_path / "tone.txt", 0.01)
    env = {key: value for key, value in os.environ.items() if key != "TONE_DBM"}
    result, _ = run(path, env=env)
    assert_fails(result, "--tone-dbm")
