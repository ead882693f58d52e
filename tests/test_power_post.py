import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parents[1] / "benches" / "power_post.py"
REFERENCE = 1e-3


def write(path, time, columns):
    lines = ["time " + " ".join(columns)]
    for row in zip(time, *columns.values()):
        lines.append(" ".join(f"{value:.12e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def oscillating(folder, current=8.5e-3):
    time = np.arange(0, 4e-9, 1e-12)
    tank = 0.95 * np.sin(2 * math.pi * 9e9 * time + 0.3)
    write(folder / "power_code7.txt", time, {"tank": tank, "current": np.full_like(time, current)})


def standby(folder, code, level, ring=20e-6, drift=0.0):
    # a ring at the package resonance that dies out, as in the bench
    time = np.arange(0, 20e-9, 10e-12)
    current = level + ring * np.exp(-time / 3e-9) * np.sin(2 * math.pi * 2.25e9 * time) + drift * time / time[-1]
    write(folder / f"standby_code{code}.txt", time, {"current": current})


def run_post(folder):
    environment = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27.0",
                   "PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(POST)], cwd=POST.parents[1], env=environment,
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def test_power_and_standby(tmp_path):
    oscillating(tmp_path)
    standby(tmp_path, 7, 118.8e-6)
    standby(tmp_path, 0, 92.85e-6)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["i_supply_ma"] == pytest.approx(8.5, abs=1e-3)
    assert figures["p_mw"] == pytest.approx((8.5e-3 + REFERENCE) * 1.2e3, abs=1e-3)
    assert figures["standby_code7_ua"] == pytest.approx(118.8, abs=0.02)
    assert figures["standby_code0_ua"] == pytest.approx(92.85, abs=0.02)
    assert figures["standby_ua"] == figures["standby_code7_ua"]


def test_standby_still_moving_is_refused(tmp_path):
    oscillating(tmp_path)
    standby(tmp_path, 7, 118.8e-6, drift=20e-6)
    standby(tmp_path, 0, 92.85e-6)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "still moves" in result.stderr
    assert "standby_ua" not in figures


def test_missing_standby_record_is_refused(tmp_path):
    oscillating(tmp_path)
    standby(tmp_path, 7, 118.8e-6)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "standby_code0.txt" in result.stderr
    assert "standby_ua" not in figures


def test_standby_below_resolution_may_drift_a_nanoampere(tmp_path):
    oscillating(tmp_path)
    standby(tmp_path, 7, 0.061e-6, ring=0.0, drift=-4e-9)
    standby(tmp_path, 0, 0.43e-6, ring=0.0)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["standby_code7_ua"] == pytest.approx(0.059, abs=0.002)
    assert figures["standby_ua"] == pytest.approx(0.43, abs=0.002)


def test_standby_worst_code_in_either_order(tmp_path):
    oscillating(tmp_path)
    standby(tmp_path, 7, 1.2e-6)
    standby(tmp_path, 0, 2.5e-6)
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["standby_ua"] == pytest.approx(2.5, abs=0.01)


def test_small_standby_still_moving_is_refused(tmp_path):
    oscillating(tmp_path)
    standby(tmp_path, 7, 1.0e-6, ring=0.0, drift=0.1e-6)
    standby(tmp_path, 0, 0.5e-6, ring=0.0)
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert "still moves" in result.stderr
