import math

import numpy as np
import pytest

from boctune import measure
from boctune.waveform import MeasurementError

F_CLOCK = 10e9
POINTS = 200
START = 1.6e-9


def clock_record(cycles=32):
    t = np.arange(int(cycles * POINTS) + 1) / (F_CLOCK * POINTS)
    return t, 0.7 * np.sin(2 * math.pi * F_CLOCK * t + 0.3)


def tone(t, frequency, lag_deg=0.0, amplitude=0.4):
    return amplitude * np.sin(2 * math.pi * frequency * t - math.radians(lag_deg))


# divided_edges

def test_divide_by_two_at_any_phase():
    # the clock's rising edges after START span 15 periods, 7.5 output periods, of
    # which the output's own rising edges enclose 6 or 7 depending on its phase
    t, clock = clock_record()
    for lag in (0.0, 37.0, 90.0, 180.0, 271.0, 359.0):
        divided, half_clock = measure.divided_edges(t, clock, tone(t, F_CLOCK / 2, lag), START)
        assert divided in (6, 7)
        assert half_clock == pytest.approx(divided, abs=1e-3)


def test_output_edges_on_the_clock_edges():
    # every output edge lands on a clock edge, where a count of whole edges would
    # take or drop one at either end of the window
    t, clock = clock_record()
    lag = -math.degrees(0.3) / 2
    divided, half_clock = measure.divided_edges(t, clock, tone(t, F_CLOCK / 2, lag), START)
    assert half_clock == pytest.approx(divided, abs=1e-3)


def test_known_count():
    # output rising edges at 1.75, 1.95 ... 3.15 ns, inside the clock's first and
    # last rising edges after START (1.695 and 3.195 ns): 8 edges, 7 periods
    t, clock = clock_record()
    divided, half_clock = measure.divided_edges(t, clock, tone(t, F_CLOCK / 2, 270.0), START)
    assert divided == 7
    assert half_clock == pytest.approx(7.0, abs=1e-3)


def test_wrong_ratio_shows():
    t, clock = clock_record()
    divided, half_clock = measure.divided_edges(t, clock, tone(t, F_CLOCK), START)
    assert divided == pytest.approx(2 * half_clock, abs=1e-3)
    divided, half_clock = measure.divided_edges(t, clock, tone(t, F_CLOCK / 4, 10.0), START)
    assert half_clock == pytest.approx(2 * divided, abs=1e-3)


def test_output_off_half_the_clock_frequency():
    # 1 % slow over 7 output periods leaves the clock 0.07 of a half period ahead
    t, clock = clock_record()
    divided, half_clock = measure.divided_edges(t, clock, tone(t, 0.99 * F_CLOCK / 2, 30.0), START)
    assert half_clock - divided == pytest.approx(divided * (1 / 0.99 - 1), rel=0.05)


def test_slipped_cycle():
    # the output stops for one of its periods in the middle of the window
    t, clock = clock_record()
    slip = 2 * math.pi * np.clip((t - 2.4e-9) / 0.2e-9, 0.0, 1.0)
    divided, half_clock = measure.divided_edges(t, clock, 0.4 * np.sin(math.pi * F_CLOCK * t - slip - 0.5), START)
    assert half_clock - divided == pytest.approx(1.0, abs=0.02)


def test_divided_edges_rejects_bad_input():
    t, clock = clock_record()
    out = tone(t, F_CLOCK / 2)
    with pytest.raises(MeasurementError):
        measure.divided_edges(t, clock, np.zeros_like(t), START)
    with pytest.raises(MeasurementError):
        measure.divided_edges(t, np.zeros_like(t), out, START)
    with pytest.raises(MeasurementError):
        measure.divided_edges(t, clock, out[:-1], START)
    garbled = out.copy()
    garbled[4000] = np.nan
    with pytest.raises(MeasurementError):
        measure.divided_edges(t, clock, garbled, START)
    with pytest.raises(MeasurementError):
        measure.divided_edges(t, clock, out, 3.1e-9)
    with pytest.raises(MeasurementError):
        measure.divided_edges(t[::-1], clock, out, START)


# quadrature_error

def quadrature(lag_deg, shape=lambda v: v):
    t, _ = clock_record()
    i = shape(tone(t, F_CLOCK / 2, 20.0))
    q = shape(tone(t, F_CLOCK / 2, 20.0 + lag_deg))
    return t, i, q


def test_known_lag_either_side():
    assert measure.quadrature_error(*quadrature(93.0), START) == pytest.approx(3.0, abs=0.01)
    assert measure.quadrature_error(*quadrature(84.0), START) == pytest.approx(6.0, abs=0.01)


def test_square_outputs():
    limited = lambda v: np.tanh(8 * v)
    assert measure.quadrature_error(*quadrature(91.0, limited), START) == pytest.approx(1.0, abs=0.01)


def test_leading_q_reads_180():
    # Q swapped to lead I, as with its output pins exchanged
    assert measure.quadrature_error(*quadrature(-90.0), START) == pytest.approx(180.0, abs=0.01)
    t, i, q = quadrature(90.0)
    assert measure.quadrature_error(t, i, -q, START) == pytest.approx(180.0, abs=0.01)


def test_q_at_the_wrong_rate_fails():
    t, i, _ = quadrature(90.0)
    with pytest.raises(MeasurementError):
        measure.quadrature_error(t, i, tone(t, F_CLOCK, 45.0), START)
    with pytest.raises(MeasurementError):
        measure.quadrature_error(t, i, tone(t, F_CLOCK / 4, 45.0), START)


def test_quadrature_error_rejects_bad_input():
    t, i, q = quadrature(90.0)
    with pytest.raises(MeasurementError):
        measure.quadrature_error(t, i, np.zeros_like(t), START)
    with pytest.raises(MeasurementError):
        measure.quadrature_error(t, i, q[:100], START)
    garbled = q.copy()
    garbled[5000] = np.inf
    with pytest.raises(MeasurementError):
        measure.quadrature_error(t, i, garbled, START)
    # the last 0.25 ns hold one rising edge of I and no full cycle
    with pytest.raises(MeasurementError):
        measure.quadrature_error(t, i, q, 2.95e-9)
