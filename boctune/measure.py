"""Time-domain measurements on transient waveforms (t in s, v in V)."""

import math

import numpy as np

from boctune.waveform import MeasurementError


def _signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasurementError(f"time and value shapes differ: {t.shape} and {v.shape}")
    if t.size < 3:
        raise MeasurementError(f"{t.size} samples, at least 3 are needed")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time is not monotonic")
    return t, v


def _window(t, v, t_start, t_stop=math.inf):
    keep = (t >= t_start) & (t <= t_stop)
    if np.count_nonzero(keep) < 3:
        raise MeasurementError(f"fewer than 3 samples in [{t_start:g}, {t_stop:g}] s")
    return t[keep], v[keep]


def _crossings(t, v, level=0.0, edge="rising"):
    # A sample sitting exactly on the level belongs to the segment that reaches it,
    # so it is counted once.
    above = v >= level
    if edge == "rising":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "falling":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        index = np.flatnonzero(above[:-1] != above[1:])
    v0, v1 = v[index] - level, v[index + 1] - level
    return index, t[index] + (t[index + 1] - t[index]) * (-v0) / (v1 - v0)


def _vertex(t, v, i):
    # Refine a sampled extremum with a parabola through its neighbours, because
    # coarse output steps clip the peak (20 points a cycle lose about 1.2 %).
    if i <= 0 or i >= len(v) - 1:
        return t[i], v[i]
    t0, t1, t2 = t[i - 1] - t[i], 0.0, t[i + 1] - t[i]
    v0, v1, v2 = v[i - 1], v[i], v[i + 1]
    if t0 == 0.0 or t2 == 0.0:
        return t[i], v[i]
    a = ((v2 - v1) / t2 - (v0 - v1) / t0) / (t2 - t0)
    b = (v2 - v1) / t2 - a * t2
    if a == 0.0:
        return t[i], v[i]
    shift = -b / (2 * a)
    if not t0 <= shift <= t2:
        return t[i], v[i]
    return t[i] + shift, v1 + b * shift / 2


def _cycle_extremes(t, v, level, min_cycles):
    index, times = _crossings(t, v, level, "rising")
    if len(index) - 1 < min_cycles:
        raise MeasurementError(f"{max(len(index) - 1, 0)} full cycles, at least {min_cycles} are needed")
    starts, highs, lows = [], [], []
    for first, last, start in zip(index[:-1], index[1:], times[:-1]):
        segment = slice(first + 1, last + 1)
        top = first + 1 + int(np.argmax(v[segment]))
        bottom = first + 1 + int(np.argmin(v[segment]))
        starts.append(start)
        highs.append(_vertex(t, v, top)[1])
        lows.append(_vertex(t, v, bottom)[1])
    return np.array(starts), np.array(highs), np.array(lows), times[-1]


def _midline(t, v):
    return 0.5 * (np.max(v) + np.min(v))


def settle_time(t, v, tol=0.01, cycles=10):
    """First time after which every per-cycle amplitude stays within tol of the settled one.

    The settled amplitude is the mean of the last `cycles` cycles, which must
    themselves lie within tol of it. Cycles run between rising zero crossings.
    """
    t, v = _signal(t, v)
    starts, highs, lows, _ = _cycle_extremes(t, v, 0.0, cycles)
    amplitude = 0.5 * (highs - lows)
    final = float(np.mean(amplitude[-cycles:]))
    if final <= 0.0:
        raise MeasurementError("no swing in the last cycles")
    inside = np.abs(amplitude / final - 1.0) <= tol
    if not np.all(inside[-cycles:]):
        raise MeasurementError(f"amplitude has not settled to {tol:g} over the last {cycles} cycles")
    outside = np.flatnonzero(~inside)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return float(starts[first])


def cycles_after(t, v, t_start):
    """Full cycles of v, between rising zero crossings, after t_start."""
    t, v = _signal(t, v)
    t, v = _window(t, v, t_start)
    _, times = _crossings(t, v, 0.0, "rising")
    return max(len(times) - 1, 0)


def frequency(t, v, t_start, min_cycles=20):
    """Frequency from the rising zero crossings of v after t_start."""
    t, v = _signal(t, v)
    t, v = _window(t, v, t_start)
    _, times = _crossings(t, v, 0.0, "rising")
    if len(times) - 1 < min_cycles:
        raise MeasurementError(
            f"{max(len(times) - 1, 0)} full cycles after {t_start:g} s, at least {min_cycles} are needed")
    return float((len(times) - 1) / (times[-1] - times[0]))


def peak(t, v, t_start, min_cycles=3):
    """Mean of the per-cycle maxima after t_start."""
    t, v = _signal(t, v)
    t, v = _window(t, v, t_start)
    _, highs, _, _ = _cycle_extremes(t, v, _midline(t, v), min_cycles)
    return float(np.mean(highs))


def half_pp(t, v, t_start, min_cycles=3):
    """Mean of the per-cycle (max - min) / 2 after t_start."""
    t, v = _signal(t, v)
    t, v = _window(t, v, t_start)
    _, highs, lows, _ = _cycle_extremes(t, v, _midline(t, v), min_cycles)
    return float(np.mean(0.5 * (highs - lows)))


def envelope(t, v):
    """Peak |v| of every half cycle between zero crossings, with its time."""
    t, v = _signal(t, v)
    index, _ = _crossings(t, v, 0.0, "both")
    if len(index) < 2:
        raise MeasurementError(f"{len(index)} zero crossings, no full half cycle")
    times, peaks = [], []
    magnitude = np.abs(v)
    for first, last in zip(index[:-1], index[1:]):
        top = first + 1 + int(np.argmax(magnitude[first + 1:last + 1]))
        when, value = _vertex(t, magnitude, top)
        times.append(when)
        peaks.append(value)
    return np.array(times), np.array(peaks)


def _first_reach(times, values, t0, target):
    # Interpolate between envelope points, because a point per half cycle is
    # too coarse for a start-up of a few tens of cycles.
    after = np.flatnonzero(times > t0)
    if after.size == 0:
        raise MeasurementError(f"no data after {t0:g} s")
    reached = after[values[after] >= target]
    if reached.size == 0:
        raise MeasurementError("the level is never reached after t0")
    j = int(reached[0])
    if j == 0:
        raise MeasurementError("the level is already reached at the first sample")
    if values[j - 1] >= target:
        return 0.0
    fraction = (target - values[j - 1]) / (values[j] - values[j - 1])
    when = times[j - 1] + fraction * (times[j] - times[j - 1])
    return max(0.0, float(when - t0))


def t90(t, v, t0, cycles=10, settle_tol=0.02):
    """Time from t0 until the envelope first reaches 90 % of its settled value.

    The settled value is the mean envelope over the last `cycles` cycles. Their
    first and second halves must agree within settle_tol.
    """
    times, peaks = envelope(t, v)
    count = 2 * cycles
    if np.count_nonzero(times > t0) < count:
        raise MeasurementError(f"fewer than {cycles} cycles after {t0:g} s")
    tail = peaks[-count:]
    final = float(np.mean(tail))
    early, late = np.mean(tail[:cycles]), np.mean(tail[cycles:])
    if final <= 0.0 or abs(late - early) > settle_tol * final:
        raise MeasurementError(f"envelope has not settled to {settle_tol:g} over the last {cycles} cycles")
    return _first_reach(times, peaks, t0, 0.9 * final)


def t90_to(t, v, t0, final, hold_cycles=5):
    """Time from t0 until the envelope holds 90 % of a settled amplitude taken from another run.

    Holding means staying at or above the level to the end of the record, which must
    carry at least hold_cycles cycles after that time.
    """
    if not final > 0:
        raise MeasurementError(f"settled amplitude {final} is not positive")
    times, peaks = envelope(t, v)
    target = 0.9 * final
    after = np.flatnonzero(times > t0)
    if after.size == 0:
        raise MeasurementError(f"no data after {t0:g} s")
    below = after[peaks[after] < target]
    if below.size == 0:
        raise MeasurementError("the envelope is above 90 % from t0 on, so no start is seen")
    last = int(below[-1])
    if last + 2 * hold_cycles >= len(peaks):
        raise MeasurementError(f"fewer than {hold_cycles} cycles at 90 % before the record ends")
    fraction = (target - peaks[last]) / (peaks[last + 1] - peaks[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t0)


def t90_level(t, v, t0, settle_tol=0.02):
    """Time from t0 until a slowly settling level covers 90 % of its step.

    The final value is the time average of the last 5 % of the record, and the
    record must end flat to settle_tol of the step. The step is taken with its
    sign, so an excursion the wrong way does not count.
    """
    t, v = _signal(t, v)
    if not t[0] <= t0 < t[-1]:
        raise MeasurementError(f"t0 = {t0:g} s is outside the record")
    start = float(np.interp(t0, t, v))
    tail_start = t[-1] - 0.05 * (t[-1] - t[0])
    final = mean_over_window(t, v, tail_start, t[-1])
    step = final - start
    if step == 0.0:
        raise MeasurementError("level does not move after t0")
    drift = float(v[-1] - np.interp(tail_start, t, v))
    if abs(drift) > settle_tol * abs(step):
        raise MeasurementError(f"level still moves {drift:g} V over the last 5 % of the record")
    progress = (v - start) / step
    return _first_reach(t, progress, t0, 0.9)


def value_at(t, x, when):
    """x interpolated at one time inside the record."""
    t, x = _signal(t, x)
    if not t[0] <= when <= t[-1]:
        raise MeasurementError(f"{when:g} s is outside the record [{t[0]:g}, {t[-1]:g}] s")
    return float(np.interp(when, t, x))


def t90_toward(t, x, t0, final):
    """Time from t0 until x covers 90 % of its step from its value at t0 toward a known final value
    and stays there to the end of the record."""
    start = value_at(t, x, t0)
    step = final - start
    if step == 0:
        raise MeasurementError("no step toward the final value")
    t, x = _signal(t, x)
    covered = (x - start) / step
    after = t > t0
    short = np.flatnonzero(after & (covered < 0.9))
    if short.size == 0:
        return 0.0
    last = int(short[-1])
    if last + 1 >= len(t):
        raise MeasurementError("the level never holds 90 % of its step before the record ends")
    fraction = (0.9 - covered[last]) / (covered[last + 1] - covered[last])
    return float(t[last] + fraction * (t[last + 1] - t[last]) - t0)


def worst(values, mode):
    """(label, value) of the smallest ('min') or largest ('max') value."""
    if mode not in ("min", "max"):
        raise MeasurementError(f"mode must be 'min' or 'max', not {mode!r}")
    if not values:
        raise MeasurementError("no values")
    best = None
    for label, value in values.items():
        value = float(value)
        if not math.isfinite(value):
            raise MeasurementError(f"{label}: value {value} is not finite")
        if best is None or (value < best[1] if mode == "min" else value > best[1]):
            best = (label, value)
    return best


def band_overlaps(bands):
    """Overlap f_high(k+1) - f_low(k) of adjacent codes in Hz, negative for a gap.

    Code 0 is the fastest, so every band must sit below the one before it.
    """
    try:
        codes = sorted(bands)
    except TypeError as error:
        raise MeasurementError(f"band codes must be integers ({error})") from error
    if len(codes) < 2 or codes != list(range(len(codes))):
        raise MeasurementError(f"band codes must run 0, 1, 2, ... without a hole, got {codes}")
    edges = {}
    for code in codes:
        low, high = (float(value) for value in bands[code])
        if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
            raise MeasurementError(f"code {code}: band ({low:g}, {high:g}) is not low < high")
        edges[code] = (low, high)
    overlaps = {}
    for code in codes[:-1]:
        low, high = edges[code]
        next_low, next_high = edges[code + 1]
        if next_low >= low or next_high >= high:
            raise MeasurementError(f"code {code + 1} is not below code {code}")
        overlaps[f"{code}/{code + 1}"] = next_high - low
    return overlaps


def mean_over_window(t, x, t_start, t_stop):
    """Trapezoidal time average of x over [t_start, t_stop]."""
    t, x = _signal(t, x)
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise MeasurementError(
            f"window [{t_start:g}, {t_stop:g}] s is empty or outside [{t[0]:g}, {t[-1]:g}] s")
    inner = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inner], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, x)], x[inner], [np.interp(t_stop, t, x)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (t_stop - t_start))


def window_frequencies(t, v, t_start, cycles=10):
    """Frequency of every run of `cycles` cycles after t_start, with the run's middle time.

    Runs step one cycle at a time between rising zero crossings.
    """
    t, v = _signal(t, v)
    t, v = _window(t, v, t_start)
    _, times = _crossings(t, v, 0.0, "rising")
    if len(times) - 1 < cycles:
        raise MeasurementError(f"{max(len(times) - 1, 0)} full cycles after {t_start:g} s, at least {cycles} are needed")
    first, last = times[:-cycles], times[cycles:]
    return 0.5 * (first + last), cycles / (last - first)


def frequency_settling(t, v, t0, final, when, tol=1e-3, cycles=10, require_settled=True):
    """Relative frequency error at time `when` and the time from t0 until it stays within tol.

    The error is that of the run of `cycles` cycles centred nearest `when`, against a
    settled frequency taken from another run. A record that ends outside tol leaves
    the settling time unknown: an error, or None with require_settled False.
    """
    if not final > 0:
        raise MeasurementError(f"settled frequency {final} is not positive")
    middles, frequencies = window_frequencies(t, v, t0, cycles)
    error = frequencies / final - 1.0
    if not middles[0] <= when <= middles[-1]:
        raise MeasurementError(f"no run of {cycles} cycles is centred near {when:g} s")
    at_when = float(error[int(np.argmin(np.abs(middles - when)))])
    outside = np.flatnonzero(np.abs(error) > tol)
    if outside.size and outside[-1] == len(error) - 1:
        if require_settled:
            raise MeasurementError(f"frequency is still {error[-1]:+.2e} off at the end of the record")
        return at_when, None
    settled = 0.0 if outside.size == 0 else float(middles[outside[-1] + 1] - t0)
    return at_when, settled


def divided_edges(t, clock, out, t_start):
    """Output periods and half the clock periods between the output's first and last rising edges.

    The clock periods are counted to a fraction by interpolating between its rising
    zero crossings, so a divide-by-two gives two equal numbers whatever its phase to
    the clock, and an output that slips or runs off half the clock frequency does not.
    """
    t, clock = _signal(t, clock)
    t, out = _signal(t, out)
    t_clock, clock = _window(t, clock, t_start)
    t_out, out = _window(t, out, t_start)
    _, clock_times = _crossings(t_clock, clock, 0.0, "rising")
    _, out_times = _crossings(t_out, out, 0.0, "rising")
    if len(clock_times) < 2:
        raise MeasurementError(f"{len(clock_times)} clock edges after {t_start:g} s, at least 2 are needed")

    # only output edges that clock edges enclose, so the count needs no extrapolation
    out_times = out_times[(out_times >= clock_times[0]) & (out_times <= clock_times[-1])]
    if len(out_times) < 3:
        raise MeasurementError(f"{len(out_times)} output edges inside the clock's, at least 3 are needed")
    first, last = np.interp(out_times[[0, -1]], clock_times, np.arange(len(clock_times)))
    return len(out_times) - 1, float(last - first) / 2


def quadrature_error(t, i, q, t_start, min_cycles=3):
    """Mean distance in degrees of Q's lag behind I from 90 degrees.

    Every I period between rising zero crossings must hold exactly one rising Q edge.
    A Q that leads I by 90 degrees reads 180.
    """
    t, i = _signal(t, i)
    t, q = _signal(t, q)
    t_i, i = _window(t, i, t_start)
    t_q, q = _window(t, q, t_start)
    _, i_times = _crossings(t_i, i, 0.0, "rising")
    _, q_times = _crossings(t_q, q, 0.0, "rising")
    errors = []
    for first, last in zip(i_times[:-1], i_times[1:]):
        following = q_times[(q_times >= first) & (q_times < last)]
        if len(following) != 1:
            raise MeasurementError(f"{len(following)} Q edges in the I cycle at {first:g} s, 1 is needed")
        lag = 360.0 * (following[0] - first) / (last - first)
        errors.append(abs((lag - 90.0 + 180.0) % 360.0 - 180.0))
    if len(errors) < min_cycles:
        raise MeasurementError(f"{len(errors)} I cycles after {t_start:g} s, at least {min_cycles} are needed")
    return float(np.mean(errors))


def edge_counts(t, clock, out, t_start):
    """Rising output edges and half the rising clock edges, both counted from the output's first rising edge after t_start.

    The window runs from that edge to the output's last rising edge, so a clean
    divide-by-two counts n output periods against 2 n clock edges, whatever the
    clock's phase to the output.
    """
    t, clock = _signal(t, clock)
    t, out = _signal(t, out)
    t_clock, clock = _window(t, clock, t_start)
    t_out, out = _window(t, out, t_start)
    _, out_times = _crossings(t_out, out, 0.0, "rising")
    if len(out_times) < 3:
        raise MeasurementError(f"{len(out_times)} output edges after {t_start:g} s, at least 3 are needed")
    _, clock_times = _crossings(t_clock, clock, 0.0, "rising")
    inside = np.count_nonzero((clock_times >= out_times[0]) & (clock_times < out_times[-1]))
    return len(out_times) - 1, inside / 2
