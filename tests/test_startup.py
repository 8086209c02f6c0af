import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "startup.py"
SUPPLY = 1.2
BUDGET = 11.5e-3


def ramp(time, ramp_time):
    return SUPPLY * np.clip(time / ramp_time, 0.0, 1.0)


def step(time, at, level=BUDGET):
    return np.where(time >= at, level, 0.1 * BUDGET)


def write(path, time, supply, current):
    np.savetxt(path, np.column_stack([time, supply, time, current]), fmt="%.8e")
    return path


def run(path, *extra, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), "--supply", str(SUPPLY),
                             "--budget", str(BUDGET), *extra], capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return result, figures


def assert_fails(result, text):
    assert result.returncode != 0
    assert "start_us" not in result.stdout
    assert text in result.stderr


def test_fast_ramp_late_start(tmp_path):
    time = np.linspace(0, 20e-6, 20001)
    # supply reaches 90% at 0.09 us, current starts at 5.09 us
    path = write(tmp_path / "fast.txt", time, ramp(time, 0.1e-6), step(time, 5.09e-6))
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["start_us"] == pytest.approx(5.0, abs=0.01)


def test_slow_ramp_already_above(tmp_path):
    time = np.linspace(0, 200e-6, 20001)
    # current passes half its budget at 40 us, supply reaches 90% at 90 us
    current = BUDGET * np.clip(time / 80e-6, 0.0, 1.0)
    path = write(tmp_path / "slow.txt", time, ramp(time, 100e-6), current)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["start_us"] == 0.0


def test_dip_after_first_crossing(tmp_path):
    time = np.linspace(0, 20e-6, 20001)
    current = step(time, 2.09e-6)
    current[(time > 4e-6) & (time < 7.09e-6)] = 0.2 * BUDGET
    path = write(tmp_path / "dip.txt", time, ramp(time, 0.1e-6), current)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["start_us"] == pytest.approx(7.0, abs=0.01)


def test_half_budget_threshold(tmp_path):
    time = np.linspace(0, 20e-6, 20001)
    # 0.4 of the budget stays below half, so only the later step counts
    current = step(time, 2.09e-6, 0.4 * BUDGET) + step(time, 8.09e-6, 0.6 * BUDGET) - 0.1 * BUDGET
    path = write(tmp_path / "half.txt", time, ramp(time, 0.1e-6), current)
    result, figures = run(path)
    assert result.returncode == 0, result.stderr
    assert figures["start_us"] == pytest.approx(8.0, abs=0.01)


def test_never_starts(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    path = write(tmp_path / "dead.txt", time, ramp(time, 0.1e-6), np.full_like(time, 0.05 * BUDGET))
    result, _ = run(path)
    assert_fails(result, "not above half")


def test_supply_never_reaches_ninety_percent(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    path = write(tmp_path / "low.txt", time, 0.85 * ramp(time, 0.1e-6), step(time, 1e-6))
    result, _ = run(path)
    assert_fails(result, "never reaches 90%")


def test_swapped_columns(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    path = write(tmp_path / "swap.txt", time, step(time, 1e-6), ramp(time, 0.1e-6))
    result, _ = run(path)
    assert_fails(result, "swapped")


def test_current_sign(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    path = write(tmp_path / "sign.txt", time, ramp(time, 0.1e-6), -step(time, 1e-6))
    result, _ = run(path)
    assert_fails(result, "positive into the circuit")


def test_signoff_dir(tmp_path):
    time = np.linspace(0, 20e-6, 20001)
    write(tmp_path / "fast.txt", time, ramp(time, 0.1e-6), step(time, 3.09e-6))
    result, figures = run("fast.txt", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert figures["start_us"] == pytest.approx(3.0, abs=0.01)


def test_missing_file(tmp_path):
    result, _ = run(tmp_path / "absent.txt")
    assert_fails(result, "cannot read")


def test_garbled_line(tmp_path):
    time = np.linspace(0, 20e-6, 2001)
    path = write(tmp_path / "bad.txt", time, ramp(time, 0.1e-6), step(time, 1e-6))
    lines = path.read_text().splitlines()
    lines[500] = lines[500][:20] + " #?"
    path.write_text("\n".join(lines) + "\n")
    result, _ = run(path)
    assert_fails(result, ":501:")
