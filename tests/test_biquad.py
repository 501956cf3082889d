import math

import pytest

from model import biquad


def test_thermal_voltage():
    assert biquad.UT(300.0) == pytest.approx(25.852e-3, rel=1e-4)
    assert biquad.UT(biquad.kelvin(37)) == pytest.approx(26.727e-3, rel=1e-4)


def test_ota_gm():
    assert biquad.ota_gm(10e-9, 0.7, 310.15) == pytest.approx(0.7 * 10e-9 / (2 * 26.7267e-3), rel=1e-4)
    assert biquad.ota_gm(20e-9, 0.7, 310.15) == pytest.approx(2 * biquad.ota_gm(10e-9, 0.7, 310.15))


def test_centre_frequency_and_q():
    assert biquad.centre_frequency(1e-8, 1e-12, 1e-12) == pytest.approx(1e4 / (2 * math.pi), rel=1e-12)
    assert biquad.centre_frequency(1e-8, 4e-12, 1e-12) == pytest.approx(1e4 / (4 * math.pi), rel=1e-12)
    assert biquad.quality(2e-9, 1e-9, 4e-12, 1e-12) == pytest.approx(4.0)
    assert biquad.quality(2e-9, 1e-9, 1e-12, 4e-12) == pytest.approx(1.0)
    assert biquad.passband_gain(1.5e-9, 1e-9) == pytest.approx(1.5)


def test_corrected_q():
    assert biquad.corrected_q(2.0, 954.0, 954.0 * 40) == pytest.approx(1 / 0.45)
    assert biquad.corrected_q(2.0, 954.0, 1e12) == pytest.approx(2.0, rel=1e-6)
    with pytest.raises(ValueError, match="oscillates"):
        biquad.corrected_q(2.0, 954.0, 954.0 * 4)


def test_dac_current():
    assert biquad.dac_current(0, 1e-9) == pytest.approx(1e-9)
    assert biquad.dac_current(7, 1e-9) == pytest.approx(1.21e-9)
    assert biquad.dac_current(8, 1e-9) == pytest.approx(1.2463e-9)
    assert biquad.dac_current(31, 1e-9) == pytest.approx(1.2463 ** 3 * 1.21e-9)
    for code in (-1, 32, 2.0, True):
        with pytest.raises(ValueError):
            biquad.dac_current(code, 1e-9)


def test_q_ratios():
    assert [biquad.q_ratio(code) for code in range(4)] == pytest.approx([1, 2 / 3, 1 / 2, 1 / 3])
    with pytest.raises(ValueError):
        biquad.q_ratio(4)


def test_input_noise():
    kt_over_c = 1.380649e-23 * 310.15 / 10e-12
    expected = math.sqrt(0.70 * (4 / 0.7) * kt_over_c * 7)
    assert biquad.input_noise_rms(10e-12, 2.0, 1.0, 0.7, 310.15) == pytest.approx(expected, rel=1e-12)
    assert biquad.input_noise_rms(10e-12, 2.0, 1.0, 0.7, 310.15) == pytest.approx(109.5e-6, rel=1e-3)
    assert biquad.input_noise_rms(20e-12, 2.0, 1.0, 0.7, 310.15) == pytest.approx(expected / math.sqrt(2))
    assert biquad.input_noise_rms(10e-12, 2.0, 2.0, 0.7, 310.15) == pytest.approx(math.sqrt(0.70 * (4 / 0.7) * kt_over_c * 8 / 4))


@pytest.mark.parametrize("arguments", [(0, 0.7, 300), (1e-9, -0.7, 300), (1e-9, 0.7, float("nan")), (1e-9, 0.7, None)])
def test_rejects(arguments):
    with pytest.raises(ValueError):
        biquad.ota_gm(*arguments)


# Bulk factor against tail current

def test_bulk_factor_interpolates_in_log_current():
    currents, factors = (4e-9, 8e-9, 16e-9), (0.20, 0.18, 0.17)
    assert biquad.bulk_factor_at(8e-9, currents, factors) == pytest.approx(0.18)
    assert biquad.bulk_factor_at(math.sqrt(32) * 1e-9, currents, factors) == pytest.approx(0.19)
    assert biquad.bulk_factor_at(math.sqrt(128) * 1e-9, currents, factors) == pytest.approx(0.175)
    assert biquad.bulk_factor_at(math.sqrt(32) * 1e-9, currents[::-1], factors[::-1]) == pytest.approx(0.19)


def test_bulk_factor_extrapolates_only_a_little():
    currents, factors = (4e-9, 16e-9), (0.20, 0.18)
    assert biquad.bulk_factor_at(4e-9 / 2 ** 0.05, currents, factors) == pytest.approx(0.2005)
    for current in (3e-9, 20e-9):
        with pytest.raises(ValueError, match="outside"):
            biquad.bulk_factor_at(current, currents, factors)


@pytest.mark.parametrize("currents, factors", [((4e-9,), (0.2,)), ((4e-9, 4e-9), (0.2, 0.2)),
                                                ((4e-9, 8e-9), (0.2,)), ((4e-9, -8e-9), (0.2, 0.2)),
                                                ((4e-9, 8e-9), (0.2, float("nan")))])
def test_bulk_factor_rejects(currents, factors):
    with pytest.raises(ValueError):
        biquad.bulk_factor_at(5e-9, currents, factors)


def test_model_centre_frequency():
    # kb 0.2, 10 nA, 300 K: Gm = 0.2 * 10n / (2 * 25.852 mV) = 38.68 nS, on 5 pF that is 1231.3 Hz
    assert biquad.model_centre_frequency(10e-9, 0.2, 5e-12, 5e-12, 300.0) == pytest.approx(1231.3, rel=1e-3)
    assert biquad.model_centre_frequency(20e-9, 0.2, 5e-12, 5e-12, 300.0) == pytest.approx(2462.6, rel=1e-3)
    assert biquad.model_centre_frequency(10e-9, 0.2, 5e-12, 5e-12, 600.0) == pytest.approx(615.65, rel=1e-3)


def test_coarse_boundary_steps():
    law = [biquad.dac_current(code, 1.0) for code in range(32)]
    steps = biquad.coarse_boundary_steps(law)
    assert list(steps) == [8, 16, 24]
    assert all(step == pytest.approx(3.0) for step in steps.values())
    law[7] = 1 + 8 * biquad.DAC_STEP
    assert biquad.coarse_boundary_steps(law)[8] == pytest.approx(100 * (1.2463 / 1.24 - 1))
    law[8] = 1.2
    assert biquad.coarse_boundary_steps(law)[8] < 0
    for bad in (law[:31], law[:7] + [0.0] + law[8:], law[:7] + [float("nan")] + law[8:]):
        with pytest.raises(ValueError):
            biquad.coarse_boundary_steps(bad)


# Flicker noise

def test_flicker_fit():
    white, corner = 1e-12, 200.0

    def density(f):
        return white * (1 + corner / f)

    assert biquad.flicker_fit(100, density(100), 10e3, density(10e3)) == pytest.approx((white, corner))
    assert biquad.flicker_fit(10, density(10), 1e3, density(1e3)) == pytest.approx((white, corner))
    assert biquad.flicker_fit(100, white, 10e3, white) == pytest.approx((white, 0.0))


@pytest.mark.parametrize("arguments", [(10e3, 2e-12, 100, 1e-12), (100, 1e-12, 10e3, 2e-12), (100, 0, 10e3, 1e-12),
                                       (100, 1e-12, 100, 1e-12), (100, None, 10e3, 1e-12)])
def test_flicker_fit_rejects(arguments):
    with pytest.raises(ValueError):
        biquad.flicker_fit(*arguments)


def test_flicker_share():
    assert biquad.flicker_share(0.0, 954.0, 2.0) == 0.0
    # a narrow band around f0 weighs fc/f at f0
    assert biquad.flicker_share(100.0, 1000.0, 2.0, band=(999.0, 1001.0)) == pytest.approx(0.1, rel=1e-3)
    share = biquad.flicker_share(200.0, 954.0, 2.0)
    assert 200.0 / 1520.0 < share < 200.0 / 600.0
    assert share == pytest.approx(200.0 / 954.0, rel=0.1)
    assert biquad.flicker_share(400.0, 954.0, 2.0) == pytest.approx(2 * share)
    for bad in ((-1.0, 954.0, 2.0), (100.0, 0.0, 2.0), (100.0, 954.0, -2.0)):
        with pytest.raises(ValueError):
            biquad.flicker_share(*bad)
    with pytest.raises(ValueError):
        biquad.flicker_share(100.0, 954.0, 2.0, band=(1520.0, 600.0))


def test_total_input_noise():
    assert biquad.total_input_noise(100e-6, 0.0) == pytest.approx(100e-6)
    assert biquad.total_input_noise(100e-6, 3.0) == pytest.approx(200e-6)
    for bad in ((100e-6, -0.1), (0.0, 0.2), (100e-6, None)):
        with pytest.raises(ValueError):
            biquad.total_input_noise(*bad)
