"""Supply power of code 7, averaged over the settled oscillation."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from boctune import measure, waveform

REFERENCE = 1e-3

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = waveform.read_wrdata(run / "power_code7.txt", ["tank", "current"])
time = data["time"]
start = measure.settle_time(time, data["tank"])
supply_current = measure.mean_over_window(time, data["current"], start, time[-1])

# The 1 mA reference is counted as if drawn from vdd, because the transceiver
# makes it from the same supply.
print(f"i_supply_ma = {supply_current * 1e3:.3f}")
print(f"p_mw = {(supply_current + REFERENCE) * vdd * 1e3:.3f}")
