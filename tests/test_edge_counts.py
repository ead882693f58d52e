import numpy as np
import pytest

from boctune import measure, waveform

T = np.linspace(0.0, 10e-9, 20001)


def sine(frequency, phase=0.0):
    return np.sin(2 * np.pi * frequency * T + phase)


def test_divide_by_two_counts_half_the_clock_edges():
    divided, half_clock = measure.edge_counts(T, sine(10e9), sine(5e9, 0.7), 1e-9)
    assert divided == 44 and half_clock == 44


def test_a_slipped_output_counts_apart():
    divided, half_clock = measure.edge_counts(T, sine(10e9), sine(5.5e9), 1e-9)
    assert divided != half_clock


def test_clock_and_output_swapped_are_told_apart():
    divided, half_clock = measure.edge_counts(T, sine(5e9), sine(10e9), 1e-9)
    assert divided == 4 * half_clock


def test_a_still_output_is_refused():
    with pytest.raises(waveform.MeasurementError):
        measure.edge_counts(T, sine(10e9), np.full_like(T, 0.3), 1e-9)


def test_garbled_time_is_refused():
    with pytest.raises(waveform.MeasurementError):
        measure.edge_counts(T[::-1], sine(10e9), sine(5e9), 1e-9)
