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


def agreement_pct(a, b):
    """100 |a - b| / |b|."""
    if b == 0:
        raise MeasurementError("reference value is zero")
    return 100.0 * abs(a - b) / abs(b)


def loaded_q(rp, w0, inductance):
    """Loaded Q of the tank, Rp / (w0 L)."""
    return rp / (w0 * inductance)
