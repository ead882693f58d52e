"""Parallel-resistance budget of the LC tank at resonance."""

import math

import numpy as np

from boctune.waveform import MeasurementError


def _finite(*values):
    for value in values:
        if not np.all(np.isfinite(value)):
            raise MeasurementError(f"value {value} is not finite")


def parallel(*resistances):
    """1 / sum(1 / r). An infinite term adds nothing and a zero term shorts the rest."""
    if not resistances:
        raise MeasurementError("no resistances")
    conductance = 0.0
    for r in resistances:
        r = float(r)
        if math.isnan(r):
            raise MeasurementError("resistance is NaN")
        if r == 0.0:
            return 0.0
        conductance += 1.0 / r
    if conductance == 0.0:
        return math.inf
    return 1.0 / conductance


def term(y):
    """Parallel resistance 1 / Re(y) of an admittance, with its sign."""
    g = complex(y).real
    _finite(g)
    return math.inf if g == 0.0 else 1.0 / g


def capacitance(y, w0):
    """Parallel capacitance Im(y) / w0, with w0 in rad/s."""
    return complex(y).imag / w0


def _single_crossing(x, y, what):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise MeasurementError(f"{what}: need two equal 1-D arrays of at least 2 points")
    _finite(x, y)
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) == 0):
        raise MeasurementError(f"{what}: repeated abscissa")
    return x, y


def resonance(freq, y_total):
    """Angular frequency (rad/s) where Im(y_total) rises through zero; freq is in Hz.

    A parallel resonance is the rising crossing. A sweep with no such crossing,
    or with more than one, is refused.
    """
    f, b = _single_crossing(freq, np.imag(np.asarray(y_total)), "resonance")
    index = np.flatnonzero((b[:-1] < 0) & (b[1:] >= 0))
    if index.size != 1:
        raise MeasurementError(f"Im(Y) rises through zero {index.size} times in the sweep")
    i = int(index[0])
    f0 = f[i] - b[i] * (f[i + 1] - f[i]) / (b[i + 1] - b[i])
    return float(2 * math.pi * f0)


def coil_capacitance(w0, inductance):
    """Capacitance that resonates with the coil at w0: 1 / (w0^2 L)."""
    return 1.0 / (w0 ** 2 * inductance)


def series_rc_to_parallel(r, c, w0):
    """Exact parallel (Rp, Cp) of a series R-C at w0."""
    x = w0 * r * c
    rp = (1.0 + x ** 2) / (r * (w0 * c) ** 2)
    cp = c / (1.0 + x ** 2)
    return rp, cp


def gate_term(rg_finger, c_finger, fingers_per_side, w0):
    """Differential parallel resistance from the gate resistance of a pair.

    Every finger is a series Rg-C with C = Cgs + 2 Cgd (the caller sums them),
    the fingers of a side are in parallel and the two sides are in series.
    """
    if fingers_per_side < 1:
        raise MeasurementError("a side needs at least one finger")
    finger, _ = series_rc_to_parallel(rg_finger, c_finger, w0)
    return 2.0 * finger / fingers_per_side


def critical_current(currents, re_y):
    """Current where Re(Y) crosses zero, interpolated linearly; one crossing only."""
    i, g = _single_crossing(currents, re_y, "critical current")
    sign = np.sign(g)
    index = np.flatnonzero(sign[:-1] * sign[1:] < 0)
    exact = np.flatnonzero(g == 0)
    if exact.size + index.size != 1:
        raise MeasurementError(f"Re(Y) changes sign {exact.size + index.size} times over the sweep")
    if exact.size:
        return float(i[exact[0]])
    k = int(index[0])
    return float(i[k] - g[k] * (i[k + 1] - i[k]) / (g[k + 1] - g[k]))


def _inverse_quadratic(points):
    """Zero of the quadratic through three (level, value) points, fitted as level against value."""
    (x0, y0), (x1, y1), (x2, y2) = points
    if len({y0, y1, y2}) < 3:
        return None
    return (x0 * y1 * y2 / ((y0 - y1) * (y0 - y2)) + x1 * y0 * y2 / ((y1 - y0) * (y1 - y2))
            + x2 * y0 * y1 / ((y2 - y0) * (y2 - y1)))


class CrossingSearch:
    """Bracketed secant search for the level where a simulated value changes sign.

    Both ends are simulated first and must differ in sign. Every later level is the secant
    estimate inside the tightest bracket, or the inverse quadratic through the last three
    runs where that falls inside it. The search ends once the bracket is narrower than
    tolerance times its lower level. A value of exactly zero counts as positive.
    """

    LIMIT = 16

    def __init__(self, low, high, tolerance):
        if not 0 < low < high:
            raise MeasurementError(f"search range {low} to {high} is not positive and rising")
        if not 0 < tolerance < 1:
            raise MeasurementError(f"tolerance {tolerance} is not between 0 and 1")
        self.ends = (float(low), float(high))
        self.tolerance = tolerance
        self.points = []
        self.widths = []

    def add(self, level, value):
        level, value = float(level), float(value)
        _finite(level, value)
        if any(level == known for known, _ in self.points):
            raise MeasurementError(f"level {level} was simulated twice")
        self.points.append((level, value))
        if len(self.points) > 2:
            low, high = self.bracket()
            self.widths.append(high - low)

    def _neighbours(self):
        ordered = sorted(self.points)
        changes = [(a, b) for a, b in zip(ordered, ordered[1:]) if (a[1] >= 0) != (b[1] >= 0)]
        if len(changes) != 1:
            span = f"{ordered[0][0]:g} to {ordered[-1][0]:g}" if ordered else "no levels"
            raise MeasurementError(f"value changes sign {len(changes)} times over {span}")
        return changes[0]

    def bracket(self):
        """Levels of the two neighbouring points whose values differ in sign."""
        (low, _), (high, _) = self._neighbours()
        return low, high

    def done(self):
        if len(self.points) < 2:
            return False
        low, high = self.bracket()
        return high - low <= self.tolerance * low

    def pending(self):
        """Levels to simulate next, none once the search has ended."""
        if not self.points:
            return list(self.ends)
        if self.done():
            return []
        if len(self.points) >= self.LIMIT:
            low, high = self.bracket()
            raise MeasurementError(f"crossing still between {low:g} and {high:g} after {self.LIMIT} runs")
        (low, g_low), (high, g_high) = self._neighbours()
        width = high - low
        level = low - g_low * width / (g_high - g_low)
        if len(self.points) > 2:
            curved = _inverse_quadratic(self.points[-3:])
            if curved is not None and low < curved < high:
                level = curved

        # Secant steps that keep landing on one side leave the far end where it is,
        # so the next level steps just across the estimate to close the bracket.
        recent = [value >= 0 for _, value in self.points[2:][-2:]]
        if len(recent) == 2 and recent[0] == recent[1]:
            step = 0.45 * self.tolerance * level
            level += step if recent[-1] == (g_low >= 0) else -step

        # bisect where three runs have not halved the bracket
        if len(self.widths) >= 4 and self.widths[-1] > 0.5 * self.widths[-4]:
            level = 0.5 * (low + high)
        margin = 0.01 * width
        return [min(max(level, low + margin), high - margin)]

    def crossing(self):
        """Level of the crossing, interpolated inside the final bracket."""
        if not self.done():
            raise MeasurementError("the search has not bracketed the crossing within its tolerance")
        (low, g_low), (high, g_high) = self._neighbours()
        return critical_current([low, high], [g_low, g_high])


def agreement_pct(a, b):
    """100 |a - b| / |b|."""
    if b == 0:
        raise MeasurementError("reference value is zero")
    return 100.0 * abs(a - b) / abs(b)


def loaded_q(rp, w0, inductance):
    """Loaded Q of the tank, Rp / (w0 L)."""
    return rp / (w0 * inductance)
