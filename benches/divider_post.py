"""Division, I and Q amplitude, I/Q phase error and current of the divider at each input frequency."""
import os
from pathlib import Path

import project_path  # noqa: F401
from boctune import measure, waveform

run = Path(os.environ["SIGNOFF_DIR"])
POINTS = {"8p5": 8.5e9, "9p0": 9.0e9, "10p0": 10.0e9, "10p5": 10.5e9, "11p2": 11.2e9}
MEASURED_CYCLES = 16
# Over the 6 or 7 output periods that the window encloses, a locked output's
# periods and half the clock's agree within about 1e-3, and an output 1 % off
# half the clock frequency misses by about 0.06.
COUNT_TOLERANCE = 0.05

# each input frequency
fails, swings, errors, currents = 0, {}, {}, {}
for name, frequency in POINTS.items():
    data = waveform.read_wrdata(run / f"divider_{name}.txt", ["clock", "in_phase", "quadrature", "current"])
    time = data["time"]
    start = time[-1] - MEASURED_CYCLES / frequency
    # A point whose outputs do not toggle, or toggle at the wrong rate, gets no
    # amplitude and the largest phase error, so no row can pass on it.
    try:
        divided, half_clock = measure.divided_edges(time, data["clock"], data["in_phase"], start)
        missed = abs(half_clock - divided) > COUNT_TOLERANCE
    except waveform.MeasurementError:
        missed = True
    fails += missed
    if missed:
        swings[name], errors[name] = 0.0, 180.0
    else:
        swings[name] = min(measure.half_pp(time, data["in_phase"], start), measure.half_pp(time, data["quadrature"], start))
        errors[name] = measure.quadrature_error(time, data["in_phase"], data["quadrature"], start)
    currents[name] = measure.mean_over_window(time, data["current"], start, time[-1])
    print(f"divided_{name} = {0 if missed else 1}")
    print(f"swing_{name}_v = {swings[name]:.4f}")
    print(f"quadrature_{name}_deg = {errors[name]:.3f}")
    print(f"current_{name}_ma = {currents[name] * 1e3:.3f}")

print(f"fails = {fails}")
print(f"swing_v = {measure.worst(swings, 'min')[1]:.4f}")
print(f"quadrature_deg = {measure.worst(errors, 'max')[1]:.3f}")
print(f"current_ma = {measure.worst(currents, 'max')[1] * 1e3:.3f}")
