import math
from pathlib import Path

import numpy as np
import pytest

from boctune import measure
from boctune.waveform import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
F0 = 10e9


def sine(cycles=40, points=200, amplitude=0.3, offset=0.0, phase=0.3):
    t = np.arange(int(cycles * points) + 1) / (F0 * points)
    return t, offset + amplitude * np.sin(2 * math.pi * F0 * t + phase)


def test_frequency_of_lc_ringing(generated):
    data = read_wrdata(generated / "tank_ring.txt", ["v(top)"])
    f_lc = 1 / (2 * math.pi * math.sqrt(1e-9 * 253.302959e-15))
    f = measure.frequency(data["time"], data["v(top)"], 0.1e-9)
    assert f == pytest.approx(f_lc, rel=1e-3)


def test_frequency_of_sine():
    t, v = sine(points=37)
    assert measure.frequency(t, v, 1e-10) == pytest.approx(F0, rel=1e-6)
    with pytest.raises(MeasurementError):
        measure.frequency(t, v, 3e-9)


def test_cycles_after():
    # 4 ns of 10 GHz with phase 0.3 rad: rising zero crossings fall 4.8 ps before
    # each 0.1 ns, so 2.5 ns leaves those from 2.595 to 3.995 ns, 15 crossings and
    # 14 full cycles
    t, v = sine(points=37)
    assert measure.cycles_after(t, v, 2.5e-9) == 14
    assert measure.cycles_after(t, v, 0.0) == 39
    assert measure.cycles_after(t, v, 3.95e-9) == 0


def test_peak_and_half_pp_with_offset():
    t, v = sine(amplitude=0.3, offset=0.6, points=25)
    assert measure.peak(t, v, 0.5e-9) == pytest.approx(0.9, rel=1e-4)
    assert measure.half_pp(t, v, 0.5e-9) == pytest.approx(0.3, rel=1e-4)


def test_settle_time():
    t, v = sine(cycles=200)
    tau = 2e-9
    envelope = np.where(t < 5e-9, 1 - 0.5 * np.exp(-t / tau), 1.0)
    # the 1 % band is entered at tau ln 50 = 7.82 ns, cut short by the step at 5 ns
    assert measure.settle_time(t, v * envelope) == pytest.approx(5e-9, abs=0.11e-9)
    growing = np.where(t < 5e-9, 1.0, 1 + 0.5 * (t - 5e-9) / 15e-9)
    with pytest.raises(MeasurementError):
        measure.settle_time(t, v * growing)


def test_t90_of_exponential_envelope():
    t, v = sine(cycles=300)
    tau, t0 = 3e-9, 2e-9
    grow = np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0)
    assert measure.t90(t, v * grow, t0) == pytest.approx(tau * math.log(10), rel=5e-3)


def test_t90_to_a_given_amplitude():
    t, v = sine(cycles=300)
    tau, t0 = 3e-9, 2e-9
    grow = np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0)
    assert measure.t90_to(t, v * grow, t0, 0.3) == pytest.approx(tau * math.log(10), rel=5e-3)
    # a record that creeps on to twice the level is timed against the given amplitude
    assert measure.t90_to(t, 2 * v * grow, t0, 0.6) == pytest.approx(tau * math.log(10), rel=5e-3)
    assert measure.t90_to(t, 2 * v * grow, t0, 0.3) == pytest.approx(tau * math.log(20 / 11), rel=5e-3)
    # a dip below 90 % after the first reach counts from the dip
    dip = np.where((t > 12e-9) & (t < 13e-9), 0.5, 1.0)
    assert measure.t90_to(t, v * grow * dip, t0, 0.3) == pytest.approx(13e-9 - t0, abs=0.1e-9)
    with pytest.raises(MeasurementError):
        measure.t90_to(t, 0.5 * v * grow, t0, 0.3)
    with pytest.raises(MeasurementError):
        measure.t90_to(t, v * grow, t0, 0.0)


def test_t90_level_of_exponential():
    t = np.linspace(0, 100e-9, 20001)
    tau, t0 = 5e-9, 10e-9
    v = 0.4 + 0.25 * np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0)
    assert measure.t90_level(t, v, t0) == pytest.approx(tau * math.log(10), rel=1e-3)
    assert measure.t90_level(t, 1.0 - v, t0) == pytest.approx(tau * math.log(10), rel=1e-3)


def test_t90_toward_a_known_level_and_value_at():
    t = np.linspace(0, 100e-9, 20001)
    tau, t0 = 5e-9, 10e-9
    rising = 0.4 + 0.25 * np.where(t > t0, 1 - np.exp(-(t - t0) / tau), 0.0)
    assert measure.t90_toward(t, rising, t0, 0.65) == pytest.approx(tau * math.log(10), rel=1e-3)
    falling = 1.0 - rising
    assert measure.t90_toward(t, falling, t0, 0.35) == pytest.approx(tau * math.log(10), rel=1e-3)
    # a final value twice as far is covered to 90 % only later, by the exponential's own law
    assert measure.t90_toward(t, rising, t0, 0.4 + 0.25 / 0.95) == pytest.approx(
        tau * math.log(1 / (1 - 0.9 / 0.95)), rel=1e-3)
    with pytest.raises(MeasurementError):
        measure.t90_toward(t, rising, t0, 0.4 + 0.25 / 0.8)
    assert measure.value_at(t, rising, t0 + tau) == pytest.approx(0.4 + 0.25 * (1 - math.exp(-1)), rel=1e-4)
    with pytest.raises(MeasurementError):
        measure.value_at(t, rising, 200e-9)


def test_worst_in_both_orders():
    low_first = {"tt": 0.52, "ss_hot": 0.41, "ff_cold": 0.66}
    low_last = dict(reversed(list(low_first.items())))
    for values in (low_first, low_last):
        assert measure.worst(values, "min") == ("ss_hot", 0.41)
        assert measure.worst(values, "max") == ("ff_cold", 0.66)
    with pytest.raises(MeasurementError):
        measure.worst(low_first, "mean")


def test_band_overlaps():
    bands = {0: (10.4e9, 11.0e9), 1: (10.0e9, 10.5e9), 2: (9.7e9, 9.95e9)}
    expected = {"0/1": 0.1e9, "1/2": -0.05e9}
    for given in (bands, dict(reversed(list(bands.items())))):
        result = measure.band_overlaps(given)
        assert result.keys() == expected.keys()
        for key in expected:
            assert result[key] == pytest.approx(expected[key])
    with pytest.raises(MeasurementError):
        measure.band_overlaps({0: (10.4e9, 11.0e9), 1: (10.5e9, 10.0e9)})
    with pytest.raises(MeasurementError):
        measure.band_overlaps({0: (9.7e9, 9.95e9), 1: (10.0e9, 10.5e9)})


def test_mean_over_window():
    t = np.array([0.0, 1.0, 3.0, 4.0])
    x = np.array([0.0, 2.0, 2.0, 6.0])
    assert measure.mean_over_window(t, x, 0.0, 4.0) == pytest.approx(9.0 / 4.0)
    assert measure.mean_over_window(t, x, 0.5, 3.5) == pytest.approx((0.75 + 4.0 + 1.5) / 3.0)
    with pytest.raises(MeasurementError):
        measure.mean_over_window(t, x, 1.0, 5.0)


def settling_chirp(offset=7e-3, tau=5e-9, length=40e-9, points=50):
    """A tone whose frequency starts `offset` high and decays to F0 with time constant tau."""
    t = np.arange(int(length * F0 * points) + 1) / (F0 * points)
    phase = 2 * math.pi * F0 * (t + offset * tau * (1 - np.exp(-t / tau)))
    return t, np.sin(phase)


def test_frequency_settling_of_a_known_chirp():
    t, v = settling_chirp()
    error, settled = measure.frequency_settling(t, v, 0.0, F0, 15e-9)
    # 0.7 % decaying with 5 ns: 0.0349 % at 15 ns, inside 0.1 % after 5 ns ln 7 = 9.73 ns
    assert error == pytest.approx(7e-3 * math.exp(-3), rel=0.05)
    assert settled == pytest.approx(5e-9 * math.log(7), abs=0.15e-9)


def test_frequency_settling_sign_and_reference():
    t, v = settling_chirp(offset=-7e-3)
    error, _ = measure.frequency_settling(t, v, 0.0, F0, 15e-9)
    assert error < 0
    # a reference twice too high reads every window far off, so nothing settles
    with pytest.raises(MeasurementError):
        measure.frequency_settling(t, v, 0.0, 2 * F0, 15e-9)


def test_frequency_settling_needs_a_settled_end():
    t, v = settling_chirp(tau=30e-9)
    with pytest.raises(MeasurementError):
        measure.frequency_settling(t, v, 0.0, F0, 15e-9)
    # the same record may be read for its error alone: 0.7 % decaying with 30 ns
    # is 0.425 % at 15 ns, and its settling time is not known
    error, settled = measure.frequency_settling(t, v, 0.0, F0, 15e-9, require_settled=False)
    assert error == pytest.approx(7e-3 * math.exp(-0.5), rel=0.05)
    assert settled is None
    t, v = settling_chirp(length=12e-9)
    with pytest.raises(MeasurementError):
        measure.frequency_settling(t, v, 0.0, F0, 15e-9)
    with pytest.raises(MeasurementError):
        measure.frequency_settling(t, v, 0.0, 0.0, 5e-9)
