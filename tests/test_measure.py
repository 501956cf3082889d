import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from model import measure, trim

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


def band_pass(freq, f0, q, gain=1.0):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    return gain * (w0 / q) * s / (s ** 2 + (w0 / q) * s + w0 ** 2)


def band_edges(f0, q):
    root = math.sqrt(1 + 1 / (4 * q * q))
    return f0 * (root - 1 / (2 * q)), f0 * (root + 1 / (2 * q))


def uneven_time(stop, count, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5, 1.5, count)
    return np.concatenate(([0.0], np.cumsum(steps))) * stop / np.sum(steps)


# wrdata files

def test_read_wrdata_complex_single_vector():
    freq, v = measure.read_wrdata(CASES / "rc_ac.txt", complex=True)
    assert freq.size == v.size == 401
    assert np.iscomplexobj(v)
    at_corner = np.interp(1000.0, freq, np.abs(v))
    assert at_corner == pytest.approx(1 / math.sqrt(2), rel=2e-3)
    assert np.angle(v[freq == 1000.0][0], deg=True) == pytest.approx(-45, abs=0.1)


def test_read_wrdata_several_vectors():
    freq, band, low = measure.read_wrdata(CASES / "rlc_ac.txt", complex=True)
    assert freq.size == band.size == low.size
    assert np.abs(low[0]) == pytest.approx(1, rel=1e-3)
    assert np.abs(band[0]) < 0.01


def test_read_wrdata_real():
    time, v = measure.read_wrdata(CASES / "step_tran.txt")
    assert time[0] == 0 and time[-1] == pytest.approx(20e-3)
    assert v[-1] == pytest.approx(1, abs=1e-6)


def test_read_wrdata_vector_names(tmp_path):
    path = tmp_path / "named.txt"
    path.write_text(" frequency  v(out)  v(out)\n 1.0e+01  1.0e+00 -2.0e-01\n 2.0e+01  5.0e-01 -1.0e-01\n")
    freq, v = measure.read_wrdata(path, complex=True)
    assert list(freq) == [10, 20]
    assert v[1] == pytest.approx(0.5 - 0.1j)


def test_read_wrdata_wrong_kind():
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(CASES / "rc_ac.txt")
    with pytest.raises(ValueError, match="scale"):
        measure.read_wrdata(CASES / "rlc_ac.txt")


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n\n", "empty"),
    (" 1.0 2.0\n 2.0 x.5\n", "cannot parse"),
    (" 1.0 2.0\n 2.0\n", "columns"),
    (" 1.0 2.0\n 2.0 nan\n", "non-finite"),
    (" 1.0 2.0\n\n 1.0 3.0\n", "blank line"),
    (" 1.0 2.0\n time v\n", "cannot parse"),
])
def test_read_wrdata_garbled(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(path)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        measure.read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(ValueError):
        measure.read_wrdata(None)


# Peak, bandwidth and Q

@pytest.mark.parametrize("f0, q, gain", [(954.0, 2.0, 1.0), (954.0, 4.0, 2.5), (700.0, 1.0, 0.5)])
def test_bandwidth_q_analytic(f0, q, gain):
    freq = np.logspace(2, 4, 401)
    result = measure.bandwidth_q(freq, band_pass(freq, f0, q, gain))
    low, high = band_edges(f0, q)
    assert result.f0 == pytest.approx(f0, rel=1e-3)
    assert result.f_low == pytest.approx(low, rel=2e-3)
    assert result.f_high == pytest.approx(high, rel=2e-3)
    assert result.q == pytest.approx(q, rel=5e-3)


def test_peak_refined_between_points():
    freq = np.logspace(2, 4, 41)
    h = band_pass(freq, 954.0, 2.0, 1.7)
    grid_best = freq[np.argmax(np.abs(h))]
    result = measure.peak(freq, h)
    assert abs(grid_best / 954 - 1) > 0.02
    assert result.f0 == pytest.approx(954, rel=5e-3)
    assert result.magnitude == pytest.approx(1.7, rel=5e-3)


def test_peak_takes_magnitude():
    freq = np.logspace(2, 4, 401)
    h = band_pass(freq, 1100.0, 3.0, 2.0)
    assert measure.peak(freq, np.abs(h)).f0 == pytest.approx(measure.peak(freq, h).f0)
    assert measure.peak(freq, np.abs(h)).magnitude == pytest.approx(2.0, rel=1e-3)


def test_bandwidth_q_from_ngspice():
    freq, band, _ = measure.read_wrdata(CASES / "rlc_ac.txt", complex=True)
    result = measure.bandwidth_q(freq, band)
    assert result.f0 == pytest.approx(954, rel=2e-3)
    assert result.q == pytest.approx(2, rel=5e-3)


def test_peak_at_sweep_edge_fails():
    freq, low_pass = measure.read_wrdata(CASES / "rc_ac.txt", complex=True)
    with pytest.raises(ValueError, match="no peak"):
        measure.peak(freq, low_pass)
    with pytest.raises(ValueError, match="no peak"):
        measure.bandwidth_q(freq, low_pass)


def test_missing_band_edge_fails():
    freq = np.logspace(np.log10(900), 4, 200)
    with pytest.raises(ValueError, match="below"):
        measure.bandwidth_q(freq, band_pass(freq, 954, 2))
    freq = np.logspace(2, np.log10(1100), 200)
    with pytest.raises(ValueError, match="above"):
        measure.bandwidth_q(freq, band_pass(freq, 954, 2))


@pytest.mark.parametrize("function", [measure.peak, measure.bandwidth_q])
def test_response_garbled(function):
    freq = np.logspace(2, 4, 101)
    h = band_pass(freq, 954, 2)
    with pytest.raises(ValueError):
        function(freq, h[:-1])
    with pytest.raises(ValueError):
        function(freq[::-1], h)
    with pytest.raises(ValueError):
        function(freq, np.where(freq > 2000, np.nan, h))
    with pytest.raises(ValueError):
        function(freq, h.reshape(1, -1))
    with pytest.raises(ValueError):
        function(np.array([]), np.array([]))
    with pytest.raises(ValueError):
        function(None, h)
    with pytest.raises(ValueError):
        function(freq, -np.abs(h))
    with pytest.raises(ValueError):
        function(freq, ["a"] * freq.size)


# THD

def distorted(time, f0, second, third):
    phase = 2 * np.pi * f0 * time
    return 0.3 + np.sin(phase + 0.2) + second * np.sin(2 * phase + 1.0) + third * np.sin(3 * phase - 0.7)


def test_thd_known_harmonics():
    time = uneven_time(10e-3, 20000)
    v = distorted(time, 1000.0, 0.02, 0.01)
    assert measure.thd(time, v, 1000.0) == pytest.approx(100 * math.hypot(0.02, 0.01), abs=0.005)
    assert measure.thd(time, v, 1000.0, harmonics=2) == pytest.approx(2.0, abs=0.005)


def test_thd_pure_sine():
    time = uneven_time(5e-3, 10000)
    assert measure.thd(time, distorted(time, 954.0, 0, 0), 954.0) < 1e-3


def test_thd_uses_end_of_record():
    time = uneven_time(20e-3, 40000)
    v = distorted(time, 1000.0, 0.02, 0.0)
    v[time < 5e-3] *= 3
    assert measure.thd(time, v, 1000.0, periods=10) == pytest.approx(2.0, abs=0.005)


def test_thd_from_ngspice():
    time, v = measure.read_wrdata(CASES / "dist_tran.txt")
    assert measure.thd(time, v, 1000.0) == pytest.approx(100 * math.hypot(0.02, 0.01), abs=0.01)


def test_thd_rejects_short_or_garbled():
    time = np.linspace(0, 2.5e-3, 2000)
    v = distorted(time, 1000.0, 0.02, 0.01)
    with pytest.raises(ValueError, match="periods"):
        measure.thd(time, v, 1000.0)
    time = np.linspace(0, 10e-3, 5000)
    v = distorted(time, 1000.0, 0.02, 0.01)
    with pytest.raises(ValueError):
        measure.thd(time, v[:-1], 1000.0)
    with pytest.raises(ValueError):
        measure.thd(time, v, 0.0)
    with pytest.raises(ValueError):
        measure.thd(time, v, 1000.0, harmonics=1)
    with pytest.raises(ValueError):
        measure.thd(time, np.zeros_like(time), 1000.0)
    with pytest.raises(ValueError):
        measure.thd(time, v, 1000.0, periods=20)
    with pytest.raises(ValueError, match="coarse"):
        measure.thd(np.linspace(0, 10e-3, 12), np.zeros(12), 1000.0)


# Tone amplitude and selectivity

def test_tone_amplitude():
    time = uneven_time(16e-3, 30000)
    phase = 2 * np.pi * 1000.0 * time
    v = 0.05 + 0.3 * np.sin(phase + 0.4) + 0.07 * np.sin(8 * phase)
    assert measure.tone_amplitude(time, v, 1000.0) == pytest.approx(0.3, rel=1e-3)
    assert measure.tone_amplitude(time, v, 8000.0) == pytest.approx(0.07, rel=1e-3)
    assert measure.tone_amplitude(time, v, 3000.0) < 1e-4


def test_tone_amplitude_three_tones_cut_window():
    low, centre, high = 954 / 8, 954.0, 954 * 8
    settle = 10e-3
    # ends exactly at the stop time, as ngspice does
    time = np.linspace(0, settle + 2 / low, int((settle + 2 / low) * high * 40) + 1)
    v = 0.02 * np.sin(2 * np.pi * low * time) + 0.5 * np.sin(2 * np.pi * centre * time + 1) \
        + 0.01 * np.sin(2 * np.pi * high * time - 1)
    keep = time >= settle
    amplitudes = [measure.tone_amplitude(time[keep], v[keep], tone) for tone in (low, centre, high)]
    assert amplitudes == pytest.approx([0.02, 0.5, 0.01], rel=1e-3)


def test_tone_amplitude_rejects():
    time = np.linspace(0, 0.8e-3, 1000)
    with pytest.raises(ValueError, match="periods"):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 1000 * time), 1000.0)
    with pytest.raises(ValueError):
        measure.tone_amplitude(time, np.sin(2 * np.pi * 1000 * time), -1000.0)


def test_select_db():
    assert measure.select_db(1.0, 0.1, 0.2) == pytest.approx(20 * math.log10(5))
    assert measure.select_db(1.0, 0.2, 0.1) == pytest.approx(20 * math.log10(5))
    assert measure.select_db(0.5, 1.0, 0.1) == pytest.approx(-6.0206, abs=1e-4)
    for bad in [(0.0, 0.1, 0.1), (1.0, -0.1, 0.1), (1.0, 0.1, float("nan")), (1.0, None, 0.1), (1.0, "x", 0.1)]:
        with pytest.raises(ValueError):
            measure.select_db(*bad)


# Noise

def test_noise_white():
    freq = np.logspace(1, 5, 801)
    density = np.full(freq.size, 100e-9)
    expected = math.sqrt(920) * 100e-9 / 2
    assert measure.noise_vin(freq, density, 2.0) == pytest.approx(expected, rel=1e-6)


def test_noise_flicker_band_edges():
    freq = np.logspace(1, 5, 1001)
    density = 1e-6 / np.sqrt(freq)
    expected = 1e-6 * math.sqrt(math.log(2000 / 450))
    assert measure.noise_vin(freq, density, 1.0, f_low=450, f_high=2000) == pytest.approx(expected, rel=1e-3)


def test_noise_from_ngspice():
    freq, density = measure.read_wrdata(CASES / "rc_noise.txt")
    corner = 1 / (2 * math.pi * 1e3 * 159.155e-9)
    power = 4 * BOLTZMANN * 300.15 * 1e3 * corner * (math.atan(1520 / corner) - math.atan(600 / corner))
    assert measure.noise_vin(freq, density, 1.0) == pytest.approx(math.sqrt(power), rel=5e-3)


def test_noise_rejects():
    freq = np.logspace(1, 5, 801)
    density = np.full(freq.size, 100e-9)
    with pytest.raises(ValueError, match="inside"):
        measure.noise_vin(freq[freq > 700], density[freq > 700], 1.0)
    with pytest.raises(ValueError, match="inside"):
        measure.noise_vin(freq[freq < 1500], density[freq < 1500], 1.0)
    with pytest.raises(ValueError, match="empty"):
        measure.noise_vin(freq, density, 1.0, f_low=1520, f_high=600)
    with pytest.raises(ValueError):
        measure.noise_vin(freq, density, 0.0)
    with pytest.raises(ValueError):
        measure.noise_vin(freq, -density, 1.0)
    with pytest.raises(ValueError):
        measure.noise_vin(freq, density[1:], 1.0)
    with pytest.raises(ValueError):
        measure.noise_vin(freq, np.full(freq.size, np.inf), 1.0)


# Settling

def test_settle_first_order():
    tau = 1e-3
    time = uneven_time(20 * tau, 20000)
    v = 1 - np.exp(-time / tau)
    assert measure.settle_time(time, v, final=1.0, tolerance=1e-3) == pytest.approx(tau * math.log(1000), rel=1e-3)
    assert measure.settle_time(time, v, tolerance=1e-3) == pytest.approx(tau * math.log(1000), rel=1e-3)


def test_settle_falling():
    tau = 2e-3
    time = uneven_time(30 * tau, 20000)
    v = 1 + 0.5 * np.exp(-time / tau)
    assert measure.settle_time(time, v, tolerance=1e-3) == pytest.approx(tau * math.log(500), rel=1e-3)


def test_settle_takes_last_exit():
    time = np.linspace(0, 10, 10001)
    v = np.interp(time, [0, 1, 5, 5.5, 6, 10], [0, 1, 1, 1.1, 1, 1])
    assert measure.settle_time(time, v, tolerance=0.01) == pytest.approx(5.95, abs=1e-6)
    assert measure.settle_time(time, 2 - v, tolerance=0.01) == pytest.approx(5.95, abs=1e-6)


def test_settle_from_ngspice():
    time, v = measure.read_wrdata(CASES / "step_tran.txt")
    assert measure.settle_time(time, v, final=1.0, tolerance=1e-3) == pytest.approx(1e-3 * math.log(1000), rel=2e-3)


def test_settle_rejects():
    time = np.linspace(0, 1, 1001)
    with pytest.raises(ValueError, match="not settled"):
        measure.settle_time(time, time, tolerance=1e-3)
    with pytest.raises(ValueError, match="not settled"):
        measure.settle_time(time, 1 - np.exp(-time / 0.1), final=1.0, tolerance=1e-6)
    with pytest.raises(ValueError, match="tolerance"):
        measure.settle_time(time, np.ones_like(time))
    with pytest.raises(ValueError):
        measure.settle_time(time, np.ones(10), tolerance=1e-3)
    with pytest.raises(ValueError):
        measure.settle_time(time[::-1], np.ones_like(time), tolerance=1e-3)


# Frequency DAC

def currents_with_steps(steps_pct):
    return 100e-9 * np.concatenate(([1.0], np.cumprod(1 + np.asarray(steps_pct) / 100)))


@pytest.mark.parametrize("high_at, low_at", [(10, 20), (25, 3)])
def test_dac_steps_known(high_at, low_at):
    steps = np.full(31, 3.0)
    steps[high_at] = 4.5
    steps[low_at] = -0.5
    result = measure.dac_steps(currents_with_steps(steps))
    assert result.step_max_pct == pytest.approx(4.5)
    assert result.step_min_pct == pytest.approx(-0.5)


def test_dac_steps_nominal_law():
    codes = np.arange(32)
    currents = 1.246300 ** (codes // 8) * (1 + 0.03 * (codes % 8))
    result = measure.dac_steps(currents)
    assert result.step_max_pct == pytest.approx(3.0)
    assert result.step_min_pct == pytest.approx(3 / 1.18, rel=1e-6)


@pytest.mark.parametrize("currents", [
    np.ones(31), np.ones(33), np.array([]), np.concatenate(([0.0], np.ones(31))),
    np.concatenate((np.ones(31), [-1.0])), np.concatenate((np.ones(31), [np.nan])), np.ones((32, 1)), None,
])
def test_dac_steps_rejects(currents):
    with pytest.raises(ValueError):
        measure.dac_steps(currents)


def run_measure(*arguments):
    return subprocess.run([sys.executable, "-m", "model.measure", *arguments],
                          cwd=ROOT, capture_output=True, text=True)


def write_gm_file(path, errors=None):
    """Gm at each code on the trim table's ratios, off by errors[code] percent where given."""
    errors = errors or {}
    table = trim.load_table()
    path.write_text("".join(f"{code} {25e-9 * ratio * (1 + errors.get(code, 0) / 100):.9e}\n"
                            for code, ratio in enumerate(table)))
    return path


def test_dac_ratio_errors():
    table = trim.load_table()
    gm = table * 25e-9
    gm[0] *= 1.01
    gm[31] *= 0.98
    assert measure.dac_ratio_errors(gm, table) == pytest.approx({0: 1.0, 31: -2.0})
    gm[16] *= 1.02
    errors = measure.dac_ratio_errors(gm, table)
    assert errors[0] == pytest.approx(100 * (1.01 / 1.02 - 1))
    assert errors[31] == pytest.approx(100 * (0.98 / 1.02 - 1))
    assert measure.dac_ratio_errors(gm, table, codes=(31, 0))[31] == pytest.approx(errors[31])


@pytest.mark.parametrize("fault", ["short", "negative", "nan"])
def test_dac_ratio_errors_rejects(fault):
    table = trim.load_table()
    gm = table * 25e-9
    if fault == "short":
        gm = gm[:-1]
    elif fault == "negative":
        gm[4] = -gm[4]
    else:
        gm[4] = np.nan
    with pytest.raises(ValueError):
        measure.dac_ratio_errors(gm, table)


def test_dac_steps_command(tmp_path):
    steps = np.full(31, 2.0)
    steps[7] = 4.0
    steps[30] = 1.0
    path = tmp_path / "dac.txt"
    path.write_text("".join(f"{code} {current:.9e}\n" for code, current in enumerate(currents_with_steps(steps))))
    gm = write_gm_file(tmp_path / "gm.txt", {0: 1.0, 31: -2.0})
    result = run_measure("dac_steps", str(path), str(gm))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "step_max_pct", "step_min_pct", "ratio_error_k00_pct", "ratio_error_k31_pct", "boundary_step_k08_pct",
        "boundary_step_k16_pct", "boundary_step_k24_pct", "boundary_step_min_pct", "boundary_step_max_pct"]
    values = [float(line.split(" = ")[1]) for line in lines]
    table = trim.load_table()
    boundaries = [100 * (table[code] / table[code - 1] - 1) for code in (8, 16, 24)]
    assert values == pytest.approx([4.0, 1.0, 1.0, -2.0, *boundaries, min(boundaries), max(boundaries)], rel=1e-5)


def test_boundary_steps_known_answer():
    gm = np.array([1.03 ** code for code in range(32)])
    gm[8:] *= 1.02
    gm[16:] /= 1.05
    steps = measure.boundary_steps(gm)
    assert steps[8] == pytest.approx(100 * (1.03 * 1.02 - 1))
    assert steps[16] == pytest.approx(100 * (1.03 / 1.05 - 1))
    assert steps[24] == pytest.approx(3.0)


@pytest.mark.parametrize("gm", [np.ones(31), np.r_[np.ones(31), 0.0], np.r_[np.ones(31), np.nan]])
def test_boundary_steps_refuse_a_bad_record(gm):
    with pytest.raises(ValueError):
        measure.boundary_steps(gm)


def test_dac_steps_command_reads_the_table_it_is_given(tmp_path):
    table = tmp_path / "table.csv"
    ratios = [1.02 ** (code - 16) for code in range(32)]
    table.write_text("code,ratio\n" + "".join(f"{code},{ratio:.9f}\n" for code, ratio in enumerate(ratios)))
    currents = tmp_path / "dac.txt"
    currents.write_text("".join(f"{code} {1e-9 * ratio:.9e}\n" for code, ratio in enumerate(ratios)))
    gm = tmp_path / "gm.txt"
    gm.write_text("".join(f"{code} {1e-9 * ratio * (1.01 if code == 0 else 1):.9e}\n"
                          for code, ratio in enumerate(ratios)))
    result = run_measure("dac_steps", str(currents), str(gm), "--table", str(table))
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["ratio_error_k00_pct"]) == pytest.approx(1.0, rel=1e-4)
    assert float(values["ratio_error_k31_pct"]) == pytest.approx(0.0, abs=1e-5)
    missing = run_measure("dac_steps", str(currents), str(gm), "--table", str(tmp_path / "none.csv"))
    assert missing.returncode != 0 and "not found" in missing.stderr


@pytest.mark.parametrize("fault", ["short", "order", "garbled", "header", "blank", "zero", "missing", "usage",
                                   "gm_garbled", "gm_missing", "gm_absent"])
def test_dac_steps_command_fails(tmp_path, capsys, fault):
    rows = [f"{code} {1e-7 * 1.03 ** code:.6e}" for code in range(32)]
    if fault == "short":
        rows = rows[:-1]
    elif fault == "order":
        rows[3], rows[4] = rows[4], rows[3]
    elif fault == "garbled":
        rows[9] = "9 1.2e-0x7"
    elif fault == "header":
        rows.insert(0, "code current")
    elif fault == "blank":
        rows.insert(5, "")
    elif fault == "zero":
        rows[0] = "0 0"
    path = tmp_path / "dac.txt"
    path.write_text("\n".join(rows) + "\n")
    gm = write_gm_file(tmp_path / "gm.txt")
    if fault == "missing":
        path = tmp_path / "absent.txt"
    elif fault == "gm_garbled":
        gm.write_text(gm.read_text().replace("16 ", "16 x", 1))
    elif fault == "gm_absent":
        gm = tmp_path / "absent_gm.txt"
    arguments = ["dac_steps", str(path), str(gm)]
    if fault == "usage":
        arguments[0] = "dac_step"
    elif fault == "gm_missing":
        arguments = arguments[:2]
    assert measure.main(arguments) == 1
    output = capsys.readouterr()
    assert output.err.strip()
    assert output.out == ""


def test_dac_steps_command_exit_code(tmp_path):
    path = tmp_path / "dac.txt"
    path.write_text("0 1e-7\n")
    result = run_measure("dac_steps", str(path), str(write_gm_file(tmp_path / "gm.txt")))
    assert result.returncode == 1
    assert "expected 32 lines" in result.stderr
    assert result.stdout == ""


# Phase margin

def test_phase_margin_two_poles():
    freq = np.logspace(0, 7, 1401)
    s = 2j * np.pi * freq
    loop = 1000 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 2e5)))

    def excess(f):
        return abs(1000 / ((1 + 1j * f / 100) * (1 + 1j * f / 2e5))) - 1

    crossing = brentq(excess, 1e3, 1e6)
    expected = 180 - math.degrees(math.atan(crossing / 100) + math.atan(crossing / 2e5))
    assert measure.falling_crossing_phase_margin(freq, loop) == pytest.approx(expected, abs=0.1)


def test_phase_margin_with_delay():
    freq = np.logspace(2, 6, 801)
    crossing = 1e4
    delay = math.radians(30) / (2 * np.pi * crossing)
    s = 2j * np.pi * freq
    loop = (2 * np.pi * crossing / s) * np.exp(-s * delay)
    assert measure.falling_crossing_phase_margin(freq, loop) == pytest.approx(60, abs=0.05)


def two_crossing_loop(first_phase, second_phase):
    freq = np.logspace(2, 5, 601)
    x = np.log10(freq)
    level = -40 * (x - 3) * (x - 3.5) * (x - 4)
    phase = np.where(freq < 3e3, first_phase, second_phase)
    return freq, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, second", [(-100, -150), (-150, -100)])
def test_phase_margin_smallest_of_several(first, second):
    freq, loop = two_crossing_loop(first, second)
    assert measure.falling_crossing_phase_margin(freq, loop) == pytest.approx(30, abs=1e-9)


def test_phase_margin_rejects():
    freq = np.logspace(2, 5, 301)
    with pytest.raises(ValueError, match="never falls"):
        measure.falling_crossing_phase_margin(freq, 10 * np.exp(-1j * freq / 1e5))
    with pytest.raises(ValueError, match="never falls"):
        measure.falling_crossing_phase_margin(freq, (freq / 1e3) * np.exp(-1j * 0.5))
    with pytest.raises(ValueError, match="complex"):
        measure.falling_crossing_phase_margin(freq, 1e4 / freq)
    with pytest.raises(ValueError):
        measure.falling_crossing_phase_margin(freq, np.zeros(freq.size, complex))
    with pytest.raises(ValueError):
        measure.falling_crossing_phase_margin(freq[:-1], 1e4j / freq)


def test_phase_margin_of_a_loop_that_turns_through_a_resonance():
    # starts at +90 degrees, passes 180 at a resonance and falls through unity near -93 (unwrapped +267)
    freq = np.logspace(1, 4, 301)
    phase = np.radians(np.interp(np.log10(freq), [1, 2.9, 3.1, 4], [90, 100, 267, 267]))
    level = np.interp(np.log10(freq), [1, 3, 4], [-30, 20, -30])
    loop = 10 ** (level / 20) * np.exp(1j * phase)
    assert measure.falling_crossing_phase_margin(freq, loop) == pytest.approx(180 + 267 - 360, abs=1)


@pytest.mark.parametrize("crossing, margin", [(-120, 60), (-200, -20), (0, 180), (-90, 90)])
def test_phase_margin_wraps_to_one_turn(crossing, margin):
    freq = np.logspace(1, 3, 201)
    level = np.interp(np.log10(freq), [1, 3], [20, -20])
    loop = 10 ** (level / 20) * np.exp(1j * np.radians(np.full(freq.size, float(crossing))))
    assert measure.falling_crossing_phase_margin(freq, loop) == pytest.approx(margin, abs=0.01)
