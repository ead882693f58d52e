"""Settled frequency and tank amplitude of the drawn core."""
import os
from pathlib import Path

import project_path  # noqa: F401
from boctune import bench, waveform

data = waveform.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "core_code4.txt", ["tank"])
_, frequency, amplitude = bench.oscillation(data)
print(f"f_ghz = {frequency / 1e9:.4f}")
print(f"tank_v = {amplitude:.4f}")
