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
