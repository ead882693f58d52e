"""Supply power of code 7, averaged over the settled oscillation, and the standby current."""
import os
from pathlib import Path

import project_path  # noqa: F401
from boctune import measure, waveform

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
reference = 1e-3 * float(os.environ.get("SIGNOFF_IREF_SCALE", 1)) * kelvin / 300.15
data = waveform.read_wrdata(run / "power_code7.txt", ["tank", "current"])
time = data["time"]
start = measure.settle_time(time, data["tank"])
supply_current = measure.mean_over_window(time, data["current"], start, time[-1])

# The reference is counted as if drawn from vdd, because the transceiver makes
# it from the same supply.
print(f"i_supply_ma = {supply_current * 1e3:.3f}")
print(f"p_mw = {(supply_current + reference) * vdd * 1e3:.3f}")

# standby, enable low
# The reference is left out here, because the steering device sinks it to vss
# and none of it comes from vdd.
standby = {}
for code in (7, 0):
    data = waveform.read_wrdata(run / f"standby_code{code}.txt", ["current"])
    time, current = data["time"], data["current"]
    end = time[-1]
    early = measure.mean_over_window(time, current, 0.5 * end, 0.75 * end)
    late = measure.mean_over_window(time, current, 0.75 * end, end)
    # A move under 5 nA, a thousandth of the standby limit, is no drift.
    if abs(late - early) > max(0.01 * abs(late), 5e-9):
        raise waveform.MeasurementError(
            f"standby current of code {code} still moves: {early * 1e6:.3f} uA, then {late * 1e6:.3f} uA")
    standby[code] = measure.mean_over_window(time, current, 0.5 * end, end)
    print(f"standby_code{code}_ua = {standby[code] * 1e6:.3f}")

print(f"standby_ua = {measure.worst(standby, 'max')[1] * 1e6:.3f}")
