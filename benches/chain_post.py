"""VCO and divided frequencies, divided-edge count and the frequency step at each div_enable edge."""
import os
from pathlib import Path

import numpy as np

import project_path  # noqa: F401
from boctune import measure, waveform

run = Path(os.environ["SIGNOFF_DIR"])
NAMES = ["tank", "out", "in_phase", "quadrature"]
DISABLE, ENABLE, STATE = 4e-9, 8e-9, 4e-9

errors, swings = {}, {}
for code in (0, 7, 4):
    data = waveform.read_wrdata(run / f"chain_code{code}.txt", NAMES)
    time = data["time"]
    stop = DISABLE if code == 4 else time[-1]
    keep = time <= stop
    time, out, in_phase, quadrature = time[keep], data["out"][keep], data["in_phase"][keep], data["quadrature"][keep]

    start = measure.settle_time(time, data["tank"][keep])
    frequency = measure.frequency(time, out, start)
    print(f"f_code{code}_ghz = {frequency / 1e9:.4f}")

    # An output that never toggles counts no divided edge against every VCO edge.
    try:
        divided, half_vco = measure.edge_counts(time, out, in_phase, start)
    except waveform.MeasurementError:
        divided, half_vco = 0, measure.cycles_after(time, out, start) / 2
    errors[code] = abs(half_vco - divided)
    print(f"edges_divided_code{code} = {divided}")
    print(f"edges_half_vco_code{code} = {half_vco:g}")
    if errors[code]:
        swings[code] = 0.0
        continue
    swings[code] = min(measure.half_pp(time, in_phase, start), measure.half_pp(time, quadrature, start))
    print(f"f_divided_code{code}_ghz = {measure.frequency(time, in_phase, start, min_cycles=8) / 1e9:.4f}")
    print(f"iq_code{code}_v = {swings[code]:.4f}")
    print(f"quadrature_code{code}_deg = {measure.quadrature_error(time, in_phase, quadrature, start):.3f}")

print(f"edge_error = {measure.worst(errors, 'max')[1]:g}")
print(f"iq_v = {measure.worst(swings, 'min')[1]:.4f}")

# div_enable steps at code 4
# Each state's settled frequency is the mean of its last 10-cycle runs; the step is
# the largest excursion of a 10-cycle run after an edge from the state before it.
data = waveform.read_wrdata(run / "chain_code4.txt", [*NAMES, "current"])
time, out = data["time"], data["out"]
middles, frequencies = measure.window_frequencies(time, out, DISABLE - STATE / 2)
steps = []
for edge in (DISABLE, ENABLE):
    before = frequencies[(middles > edge - STATE / 2) & (middles < edge - 0.5e-9)]
    after = frequencies[(middles > edge + 0.5e-9) & (middles < edge + STATE - 0.5e-9)]
    if len(before) < 3 or len(after) < 3:
        raise waveform.MeasurementError(f"too few 10-cycle runs around the div_enable edge at {edge:g} s")
    steps.append(np.max(np.abs(after - np.mean(before))))
    print(f"step_{'off' if edge == DISABLE else 'on'}_mhz = {steps[-1] / 1e6:.3f}")
print(f"step_mhz = {max(steps) / 1e6:.3f}")

# supply current in each state, over its last 2 ns
for state, stop in (("on", DISABLE), ("off", ENABLE), ("on_again", time[-1])):
    current = measure.mean_over_window(time, data["current"], stop - 2e-9, stop)
    print(f"i_supply_div_{state}_ma = {current * 1e3:.3f}")
