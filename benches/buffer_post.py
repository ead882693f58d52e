"""Settled differential output amplitude of the buffer."""
import os
from pathlib import Path

import project_path  # noqa: F401
from boctune import measure, waveform

data = waveform.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "buffer_out.txt", ["out", "tail"])
time, out = data["time"], data["out"]

# window starts once the output holds within 1 % over ten cycles
start = measure.settle_time(time, out)
print(f"f_ghz = {measure.frequency(time, out, start, min_cycles=10) / 1e9:.4f}")
print(f"out_v = {measure.half_pp(time, out, start):.4f}")
print(f"tail_v = {measure.mean_over_window(time, data['tail'], start, time[-1]):.4f}")
