"""Supply power of code 7, averaged over the settled oscillation."""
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
