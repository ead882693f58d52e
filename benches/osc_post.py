"""Frequency and buffered swing from the osc transients."""
import os
from pathlib import Path

import project_path  # noqa: F401
from boctune import measure, waveform

run = Path(os.environ["SIGNOFF_DIR"])
swings, tanks = {}, {}
for code in (0, 4, 7):
    data = waveform.read_wrdata(run / f"osc_code{code}.txt", ["tank", "out"])
    time, tank, out = data["time"], data["tank"], data["out"]

    # window starts once the tank envelope holds within 1 % over ten cycles
    start = measure.settle_time(time, tank)
    frequency = measure.frequency(time, out, start)
    swings[code] = measure.half_pp(time, out, start)
    print(f"f_code{code}_ghz = {frequency / 1e9:.4f}")
    tanks[code] = measure.peak(time, tank, start)
    print(f"tank_code{code}_v = {tanks[code]:.4f}")
    print(f"out_code{code}_v = {swings[code]:.4f}")
    if code == 4:
        print(f"f_ghz = {frequency / 1e9:.4f}")

print(f"out_v = {measure.worst(swings, 'min')[1]:.4f}")
print(f"tank_min_v = {measure.worst(tanks, 'min')[1]:.4f}")
print(f"tank_max_v = {measure.worst(tanks, 'max')[1]:.4f}")
