"""Equations of the Gm-C band-pass biquad and its bias DACs."""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
DAC_STEP = 0.03
COARSE_GAIN = (1 + DAC_STEP) * (1 + 7 * DAC_STEP)
Q_DAC_RATIOS = (1.0, 2 / 3, 1 / 2, 1 / 3)
NOISE_SHAPE = 0.70


def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a finite positive number, got {value!r}")
    return float(value)


def thermal_voltage(temperature_k):
    """UT = kT/q in volts."""
    return BOLTZMANN * _positive("temperature_k", temperature_k) / CHARGE


UT = thermal_voltage


def kelvin(temperature_c):
    return temperature_c + 273.15


def ota_gm(tail_current, kappa, temperature_k):
    """Subthreshold OTA transconductance Gm = kb It / (2 UT)."""
    return _positive("kappa", kappa) * _positive("tail_current", tail_current) / (2 * thermal_voltage(temperature_k))


def centre_frequency(gm, c_bp, c_lp):
    """f0 = Gm / (2 pi sqrt(Cbp Clp))."""
    return _positive("gm", gm) / (2 * math.pi * math.sqrt(_positive("c_bp", c_bp) * _positive("c_lp", c_lp)))


def quality(gm, gm3, c_bp, c_lp):
    """Q = (Gm / Gm3) sqrt(Cbp / Clp)."""
    return _positive("gm", gm) / _positive("gm3", gm3) * math.sqrt(_positive("c_bp", c_bp) / _positive("c_lp", c_lp))


def passband_gain(gm1, gm3):
    """H0 = Gm1 / Gm3."""
    return _positive("gm1", gm1) / _positive("gm3", gm3)


def corrected_q(q, f0, f_pole):
    """Q' from 1/Q' = 1/Q - 2 f0 / fp, the excess phase of a parasitic pole at fp."""
    inverse = 1 / _positive("q", q) - 2 * _positive("f0", f0) / _positive("f_pole", f_pole)
    if inverse <= 0:
        raise ValueError(f"excess phase cancels the damping (1/Q' = {inverse:.3g}): the loop oscillates")
    return 1 / inverse


def dac_current(code, unit_current, step=DAC_STEP):
    """I(k) = I0 G^c (1 + n s) with k = 8c + n and G = (1 + s)(1 + 7s)."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 32:
        raise ValueError(f"code must be an integer in 0..31, got {code!r}")
    step = _positive("step", step)
    coarse, fine = divmod(code, 8)
    return _positive("unit_current", unit_current) * ((1 + step) * (1 + 7 * step)) ** coarse * (1 + fine * step)


def q_ratio(code):
    """Current ratio of the Q DAC at codes 0 to 3."""
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < len(Q_DAC_RATIOS):
        raise ValueError(f"Q code must be an integer in 0..{len(Q_DAC_RATIOS) - 1}, got {code!r}")
    return Q_DAC_RATIOS[code]


def input_noise_rms(capacitance, q, h0, kappa, temperature_k):
    """Thermal input noise in V rms: v^2 = 0.70 gamma (kT/C) (2Q + 2 + H0) / H0^2, gamma = 4/kb."""
    gamma = 4 / _positive("kappa", kappa)
    kt_over_c = BOLTZMANN * _positive("temperature_k", temperature_k) / _positive("capacitance", capacitance)
    q = _positive("q", q)
    h0 = _positive("h0", h0)
    return math.sqrt(NOISE_SHAPE * gamma * kt_over_c * (2 * q + 2 + h0) / h0 ** 2)
