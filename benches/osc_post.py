"""Frequency and buffered swing from the osc transients."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from boctune import measure, waveform

run = Path(os.environ["SIGNOFF_DIR"])
swings = {}
for code in (0, 4, 7):
    data = waveform.read_wrdata(run / f"osc_code{code}.txt", ["tank", "out"])
    time, tank, out = data["time"], data["tank"], data["out"]

    # window starts once the tank envelope holds within 1 % over ten cycles
    start = measure.settle_time(time, tank)
    frequency = measure.frequency(time, out, start)
    swings[code] = measure.half_pp(time, out, start)
    print(f"f_code{code}_ghz = {frequency / 1e9:.4f}")
    print(f"tank_code{code}_v = {measure.peak(time, tank, start):.4f}")
    print(f"out_code{code}_v = {swings[code]:.4f}")
    if code == 4:
        print(f"f_ghz = {frequency / 1e9:.4f}")

code, least = measure.worst(swings, "min")
print(f"out_v = {least:.4f}")
