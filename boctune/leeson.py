"""Leeson estimate of the VCO phase noise. Every output here is an estimate."""

import math

import numpy as np

from boctune.waveform import MeasurementError

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def _kelvin(temp_c):
    kelvin = temp_c + ZERO_CELSIUS
    if not kelvin > 0:
        raise MeasurementError(f"temperature {temp_c} C is below absolute zero")
    return kelvin


def _db(power_ratio):
    with np.errstate(divide="ignore"):
        result = 10.0 * np.log10(power_ratio)
    return float(result) if np.ndim(result) == 0 else result


def noise_factor(s_pair, s_tail_2w0, rp, temp_c):
    """(F, F_pair, F_tail) referred to the tank loss 4kT/Rp.

    Both densities are in A^2/Hz as a differential current into the tank. The
    tail noise near 2 w0 is folded to w0 with the (2/pi)^2 of a switching pair.
    """
    if s_pair < 0 or s_tail_2w0 < 0:
        raise MeasurementError("a noise density is negative")
    if not rp > 0:
        raise MeasurementError(f"Rp = {rp} ohm is not positive")
    tank = 4.0 * BOLTZMANN * _kelvin(temp_c) / rp
    f_pair = s_pair / tank
    f_tail = (2.0 / math.pi) ** 2 * s_tail_2w0 / tank
    return 1.0 + f_pair + f_tail, f_pair, f_tail


def phase_noise(f0, df, noise_factor, amplitude, rp, inductance, rbias, kvco_hz_per_v, temp_c):
    """Phase noise at offset df as the tank (Leeson) term plus the tuning-line FM term.

    amplitude is the differential peak across the tank. The FM term takes rbias
    as each of two uncorrelated bias resistors, one per side, that move half the
    varactor capacitance each (4 k T Rbias K^2 / (4 wm^2)). A single resistor in
    series with the whole tuning line gives twice this (3 dB more).
    """
    if not (f0 > 0 and np.all(np.asarray(df) > 0) and amplitude > 0 and rp > 0 and inductance > 0):
        raise MeasurementError("f0, df, amplitude, Rp and L must be positive")
    if noise_factor < 1 or rbias < 0:
        raise MeasurementError("noise factor below 1 or negative bias resistance")
    kt = BOLTZMANN * _kelvin(temp_c)
    w0 = 2 * math.pi * f0
    q_loaded = rp / (w0 * inductance)
    psig = amplitude ** 2 / (2 * rp)
    df = np.asarray(df, dtype=float)

    tank = (2 * noise_factor * kt / psig) * (f0 / (2 * q_loaded * df)) ** 2
    k_rad = 2 * math.pi * kvco_hz_per_v
    fm = 4 * kt * rbias * k_rad ** 2 / (4 * (2 * math.pi * df) ** 2)

    return {
        "total_dbc": _db(tank + fm),
        "tank_dbc": _db(tank),
        "fm_dbc": _db(fm),
        "q_loaded": q_loaded,
        "psig_w": psig,
    }
