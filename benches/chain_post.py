"""VCO and divided frequencies, divided-edge count and the frequency step at each div_enable edge."""
import os
from pathlib import Path

import numpy as np

import project_path  # noqa: F401
from boctune import measure, waveform

run = Path(os.environ["SIGNOFF_DIR"])
NAMES = ["tank", "out", "in_phase", "quadrature"]
DISABLE, ENABLE = 4e-9, 7e-9
RESTART_WINDOW = 1e-9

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
# The step is the largest excursion of a 10-cycle run in the state after an edge
# from the mean of the runs in the state before it, the 0.5 ns around each edge left out.
data = waveform.read_wrdata(run / "chain_code4.txt", [*NAMES, "current"])
time, out, in_phase = data["time"], data["out"], data["in_phase"]
middles, frequencies = measure.window_frequencies(time, out, DISABLE - 2e-9)
steps = []
for edge, start, stop in ((DISABLE, DISABLE - 2e-9, ENABLE), (ENABLE, DISABLE, time[-1])):
    before = frequencies[(middles > start) & (middles < edge - 0.5e-9)]
    after = frequencies[(middles > edge + 0.5e-9) & (middles < stop - 0.5e-9)]
    if len(before) < 3 or len(after) < 3:
        raise waveform.MeasurementError(f"too few 10-cycle runs around the div_enable edge at {edge:g} s")
    steps.append(np.max(np.abs(after - np.mean(before))))
    print(f"step_{'off' if edge == DISABLE else 'on'}_mhz = {steps[-1] / 1e6:.3f}")
print(f"step_mhz = {max(steps) / 1e6:.3f}")

# restart: the first 1 ns window after div_enable rises whose I amplitude reaches
# half the amplitude before the divider was turned off, then the count from there on
restarted = None
for begin in np.arange(ENABLE, time[-1] - RESTART_WINDOW, 0.1e-9):
    keep = (time >= begin) & (time <= begin + RESTART_WINDOW)
    try:
        amplitude = measure.half_pp(time[keep], in_phase[keep], begin)
    except waveform.MeasurementError:
        continue
    if amplitude >= swings[4] / 2:
        restarted = begin + RESTART_WINDOW
        break
if restarted is None:
    print(f"restart_ns = {(time[-1] - ENABLE) * 1e9:.2f}")
    print("restart_edge_error = 1")
else:
    divided, half_vco = measure.edge_counts(time, out, in_phase, restarted)
    print(f"restart_ns = {(restarted - ENABLE) * 1e9:.2f}")
    print(f"restart_edge_error = {abs(half_vco - divided):g}")

# supply current in each state, over its last 1.5 ns
for state, stop in (("on", DISABLE), ("off", ENABLE), ("on_again", time[-1])):
    current = measure.mean_over_window(time, data["current"], stop - 1.5e-9, stop)
    print(f"i_supply_div_{state}_ma = {current * 1e3:.3f}")
