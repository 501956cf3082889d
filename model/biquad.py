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


# Bulk factor against tail current

def bulk_factor_at(tail_current, currents, factors, reach=0.05):
    """kb at a tail current, interpolated in log current between measured (current, kb) points.

    Moderate inversion lowers kb by about 3 % over the DAC's span, so one point is not enough. A current up to
    reach (a fraction of the measured span in log current) beyond the end points is extrapolated linearly."""
    tail_current = _positive("tail_current", tail_current)
    currents = [_positive("current", value) for value in currents]
    factors = [_positive("kb", value) for value in factors]
    if len(currents) != len(factors) or len(currents) < 2:
        raise ValueError(f"need two or more (current, kb) points, got {len(currents)} currents and {len(factors)} kb")
    order = sorted(range(len(currents)), key=currents.__getitem__)
    logs = [math.log(currents[index]) for index in order]
    values = [factors[index] for index in order]
    if any(upper <= lower for lower, upper in zip(logs, logs[1:])):
        raise ValueError("the measured tail currents must differ")
    where = math.log(tail_current)
    margin = reach * (logs[-1] - logs[0])
    if not logs[0] - margin <= where <= logs[-1] + margin:
        raise ValueError(f"tail current {tail_current:.4g} A lies outside the measured "
                         f"{currents[order[0]]:.4g} to {currents[order[-1]]:.4g} A")
    segment = 0
    while segment < len(logs) - 2 and where > logs[segment + 1]:
        segment += 1
    lower, upper = logs[segment], logs[segment + 1]
    share = (where - lower) / (upper - lower)
    return values[segment] + share * (values[segment + 1] - values[segment])


def model_centre_frequency(tail_current, kappa, c_bp, c_lp, temperature_k):
    """f0 of the channel from its OTA tail current: Gm = kb It / (2 UT), f0 = Gm / (2 pi sqrt(Cbp Clp))."""
    return centre_frequency(ota_gm(tail_current, kappa, temperature_k), c_bp, c_lp)


def coarse_boundary_steps(frequencies):
    """Steps in percent across the coarse boundaries 7-8, 15-16 and 23-24 of a 32-code sequence."""
    if len(frequencies) != 32:
        raise ValueError(f"expected 32 values, one a code, got {len(frequencies)}")
    values = [_positive(f"f0 at code {code}", value) for code, value in enumerate(frequencies)]
    return {code: 100 * (values[code] / values[code - 1] - 1) for code in (8, 16, 24)}


# Flicker noise

NOISE_BAND = (600.0, 1520.0)


def flicker_fit(f_low, density_low, f_high, density_high):
    """White density and 1/f corner of S(f) = S_w (1 + fc / f), from the power densities at two frequencies."""
    f_low, f_high = _positive("f_low", f_low), _positive("f_high", f_high)
    density_low, density_high = _positive("density_low", density_low), _positive("density_high", density_high)
    if not f_low < f_high:
        raise ValueError(f"f_low ({f_low:g} Hz) must lie below f_high ({f_high:g} Hz)")
    flicker = (density_low - density_high) / (1 / f_low - 1 / f_high)
    white = density_high - flicker / f_high
    if flicker < 0 or white <= 0:
        raise ValueError(f"densities {density_low:.4g} at {f_low:g} Hz and {density_high:.4g} at {f_high:g} Hz "
                         "are not white plus 1/f noise")
    return white, flicker / white


def flicker_share(corner_hz, f0, q, band=NOISE_BAND, points=2001):
    """Flicker over thermal power in the band, both shaped by a band-pass of f0 and Q.

    Every OTA's noise reaches the input through a response that peaks at f0, so the 1/f part adds the band-pass
    weighted mean of fc/f to the thermal part."""
    if isinstance(corner_hz, bool) or not isinstance(corner_hz, (int, float)) or not corner_hz >= 0:
        raise ValueError(f"corner_hz must be zero or positive, got {corner_hz!r}")
    f0, q = _positive("f0", f0), _positive("q", q)
    low, high = (_positive("band edge", edge) for edge in band)
    if not low < high:
        raise ValueError(f"empty band {band!r}")
    weight_sum = flicker_sum = 0.0
    for index in range(points):
        f = low * (high / low) ** (index / (points - 1))
        x = f / f0 - f0 / f
        weight = f / (1 + (q * x) ** 2)
        weight_sum += weight
        flicker_sum += weight * corner_hz / f
    return flicker_sum / weight_sum


def total_input_noise(thermal_rms, share):
    """Thermal and flicker together: v = v_thermal sqrt(1 + flicker share)."""
    if isinstance(share, bool) or not isinstance(share, (int, float)) or not share >= 0:
        raise ValueError(f"flicker share must be zero or positive, got {share!r}")
    return _positive("thermal_rms", thermal_rms) * math.sqrt(1 + share)
