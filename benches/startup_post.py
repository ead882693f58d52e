"""Start-up times from the enable edge, and the reference pin while disabled."""
import os
from pathlib import Path

import project_path  # noqa: F401
from boctune import measure, waveform

EDGE = 0.5e-9

run = Path(os.environ["SIGNOFF_DIR"])
settle, gate, iref_low, iref_peak = {}, {}, {}, {}
for code in range(8):
    data = waveform.read_wrdata(run / f"startup_code{code}.txt", ["tank", "v(iref)"])
    time, iref = data["time"], data["v(iref)"]
    settle[code] = measure.t90(time, data["tank"], EDGE)
    gate[code] = measure.t90_level(time, iref, EDGE)
    iref_low[code] = measure.mean_over_window(time, iref, 0.1e-9, EDGE)
    iref_peak[code] = float(iref.max())
    print(f"t90_code{code}_ns = {settle[code] * 1e9:.3f}")

print(f"t90_ns = {measure.worst(settle, 'max')[1] * 1e9:.3f}")
print(f"gate_t90_ns = {measure.worst(gate, 'max')[1] * 1e9:.3f}")
print(f"iref_disabled_v = {measure.worst(iref_low, 'max')[1]:.4f}")
print(f"iref_peak_v = {measure.worst(iref_peak, 'max')[1]:.4f}")
