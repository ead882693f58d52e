"""Start-up times from the enable edge, the legs' gate error at 15 ns, the frequency's settling
after the edge, and the reference pin while disabled."""
import os
import re
import sys
from pathlib import Path

import project_path  # noqa: F401
import startup_deck
from boctune import measure, waveform

EDGE = 0.5e-9
LIMIT = 15e-9
AVERAGE = 0.5e-9
# The band search counts to about 0.1 %, so the frequency counts as settled there.
FREQUENCY_TOLERANCE = 1e-3

run = Path(os.environ["SIGNOFF_DIR"])


def gate_level(name):
    """The legs' gate at an operating point, as ngspice printed it."""
    path = run / name
    if not path.is_file():
        raise waveform.MeasurementError(f"{path} is missing")
    values = re.findall(r"^\s*gate\s*=\s*(\S+)\s*$", path.read_text(), re.M)
    if len(values) != 1:
        raise waveform.MeasurementError(f"{path}: expected one 'gate = value' line")
    return float(values[0])


def deck_codes():
    """The codes that the deck ran, which must be one of the decks' sets."""
    found = tuple(sorted(int(match.group(1)) for path in run.glob("startup_code*.txt")
                         if (match := re.fullmatch(r"startup_code(\d)\.txt", path.name))))
    if found not in (startup_deck.CODES, startup_deck.ALL_CODES):
        raise waveform.MeasurementError(f"start-up records of codes {found}, expected {startup_deck.CODES} "
                                        f"or {startup_deck.ALL_CODES}")
    return found


nominal = gate_level("startup_gate_nominal.txt")
# gate step of 1 % more tail current, every leg following the reference
percent = gate_level("startup_gate_raised.txt") - nominal
if not percent > 0:
    raise waveform.MeasurementError(f"the legs' gate moves {percent:g} V for 1 % more reference")

settle, gate, error, settled, iref_low, iref_peak = {}, {}, {}, {}, {}, {}
for code in deck_codes():
    reference = waveform.read_wrdata(run / f"startup_settled{code}.txt", ["tank"])
    start = measure.settle_time(reference["time"], reference["tank"])
    settled[code] = measure.peak(reference["time"], reference["tank"], start)

    data = waveform.read_wrdata(run / f"startup_code{code}.txt", ["tank", "gate", "v(iref)"])
    time, iref = data["time"], data["v(iref)"]
    settle[code] = measure.t90_to(time, data["tank"], EDGE, settled[code])
    gate[code] = measure.t90_toward(time, data["gate"], EDGE, nominal)
    if code == startup_deck.LONG_CODE:
        # The gate carries the tail's ripple at 2 w0 (about 2 mV peak to peak at ff_cold),
        # so its level is the mean over the last five cycles before the limit.
        level = measure.mean_over_window(time, data["gate"], LIMIT - AVERAGE, LIMIT)
        error[code] = abs(level - nominal) / percent
        print(f"gate_error_code{code}_pct = {error[code]:.3f}")

        # At ss_cold the off-bit nodes of the bank take longer than the sign-off record to
        # recharge, so there only the error at its end is printed, and the all-code
        # run outside CI, which runs code 0 for 80 ns, gives the settling time.
        final = measure.frequency(reference["time"], reference["tank"], start)
        offset, settling = measure.frequency_settling(time, data["tank"], EDGE + settle[code], final,
                                                      LIMIT, FREQUENCY_TOLERANCE, require_settled=False)
        print(f"f_settled_code{code}_ghz = {final / 1e9:.5f}")
        print(f"f_error_15ns_pct = {100 * offset:.3f}")
        if settling is None:
            _, frequencies = measure.window_frequencies(time, data["tank"], EDGE + settle[code])
            print(f"f_error_end_pct = {100 * (frequencies[-1] / final - 1):.3f}")
            print(f"frequency not within {100 * FREQUENCY_TOLERANCE:g} % by the end of the record, "
                  f"{time[-1] * 1e9:.1f} ns", file=sys.stderr)
        else:
            print(f"f_settle_ns = {(settling + settle[code]) * 1e9:.2f}")
    iref_low[code] = measure.mean_over_window(time, iref, 0.1e-9, EDGE)
    iref_peak[code] = float(iref.max())
    print(f"settled_code{code}_v = {settled[code]:.4f}")
    print(f"t90_code{code}_ns = {settle[code] * 1e9:.3f}")

if not error:
    raise waveform.MeasurementError(f"no run from the enable edge reaches {LIMIT * 1e9:g} ns")
print(f"gate_percent_mv = {percent * 1e3:.4f}")
print(f"t90_ns = {measure.worst(settle, 'max')[1] * 1e9:.3f}")
print(f"gate_t90_ns = {measure.worst(gate, 'max')[1] * 1e9:.3f}")
print(f"gate_error_pct = {measure.worst(error, 'max')[1]:.3f}")
print(f"iref_disabled_v = {measure.worst(iref_low, 'max')[1]:.4f}")
print(f"iref_peak_v = {measure.worst(iref_peak, 'max')[1]:.4f}")
