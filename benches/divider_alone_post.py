"""I and Q amplitude of the divider alone over the last 20 input cycles."""
import os
from pathlib import Path

import project_path  # noqa: F401
from boctune import measure, waveform

CLOCK_HZ = 10e9
MEASURED_CYCLES = 20
# Half clock periods against output periods over about 9 output periods. Interpolated
# edges agree to about 1e-3 at 1 ps steps, and an output 0.5 % off half the clock
# frequency is out by 0.05.
COUNT_TOLERANCE = 0.05

data = waveform.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "divider_alone.txt",
                            ["clock", "in_phase", "quadrature"])
time = data["time"]
start = time[-1] - MEASURED_CYCLES / CLOCK_HZ

# An output that does not toggle, or toggles at the wrong rate, gets no amplitude.
divided = True
for name in ("in_phase", "quadrature"):
    try:
        periods, half_clock = measure.divided_edges(time, data["clock"], data[name], start)
        divided = divided and abs(half_clock - periods) <= COUNT_TOLERANCE
    except waveform.MeasurementError:
        divided = False

swing = 0.0
if divided:
    swing = min(measure.half_pp(time, data["in_phase"], start), measure.half_pp(time, data["quadrature"], start))
print(f"divided = {int(divided)}")
print(f"swing_v = {swing:.4f}")
