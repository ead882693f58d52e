import math

import pytest

from boctune import bench, waveform


def test_coil_reads_both_halves():
    inductance, resistance, tc1 = bench.coil()
    assert inductance == pytest.approx(0.7e-9)
    assert resistance == pytest.approx(2 * 1.833)
    assert tc1 == pytest.approx(3.9e-3)


def test_kick_is_amplitude_over_coil_q(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    expected = 1.0 * 3.666 / (2 * math.pi * 10e9 * 0.7e-9)
    assert bench.kick(10e9, 1.0) == pytest.approx(expected, rel=1e-6)

    # the coil's resistance follows temperature, so a cold tank needs a smaller kick
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert bench.kick(10e9, 1.0) == pytest.approx(expected * (1 - 3.9e-3 * 67), rel=1e-6)


def test_kick_scales_inversely_with_frequency(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert bench.kick(5e9, 1.0) == pytest.approx(2 * bench.kick(10e9, 1.0))


def test_coil_without_two_halves_is_refused(tmp_path, monkeypatch):
    broken = tmp_path / "coil.spice"
    broken.write_text(".subckt vco_coil a b c\nl1 a c 0.7n\nr1 c b 3.6 tc1=3.9e-3\n.ends\n")
    monkeypatch.setattr(bench, "COIL", broken)
    with pytest.raises(waveform.MeasurementError):
        bench.coil()


def test_expected_frequency_falls_with_code_and_vtune():
    assert bench.expected_frequency(7, 0.95) < bench.expected_frequency(7, 0.15)
    assert bench.expected_frequency(7, 0.15) < bench.expected_frequency(0, 0.15)
