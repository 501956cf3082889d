"""The control-language measurements that benches/reach.sp, function.sp and stability.sp include."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import measure

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)
FAULT = re.compile(r"^\s*(error|fatal)\b|error:", re.I | re.M)


class Run:
    def __init__(self, log):
        self.log = log
        self.faults = [line for line in log.splitlines() if FAULT.search(line)]
        self.figures = {}
        for name, value in FIGURE.findall(log):
            self.figures.setdefault(name.lower(), []).append(value)

    def figure(self, name):
        values = self.figures.get(name, [])
        assert len(values) == 1, f"{name} printed {len(values)} times\n{self.log}"
        return float(values[0])

    def clean(self):
        assert not self.faults, "\n".join(self.faults)
        return self


def run_deck(folder, text):
    # A missing ngspice fails here rather than skipping
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    (folder / "case.sp").write_text(text)
    done = subprocess.run([ngspice, "-b", "-n", "case.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    return Run(done.stdout + done.stderr)


def decade_sweep(points, start, stop):
    """The frequencies of ngspice's ac dec sweep, which it spreads evenly from start to exactly stop."""
    return np.geomspace(start, stop, int(points * math.log10(stop / start)) + 1)


def deck(title, circuit, control, include):
    return "\n".join([title, *circuit, ".control", *control, ".endc", f".include {BENCHES / include}", ".end", ""])


# Centre frequency

def rlc(name, node, f0, q, capacitance=100e-9):
    """Series RLC across the source, read across R: a band-pass that peaks at exactly f0."""
    inductance = 1 / ((2 * math.pi * f0) ** 2 * capacitance)
    resistance = math.sqrt(inductance / capacitance) / q
    return [f"L{name} in m{name} {inductance!r}", f"C{name} m{name} {node} {capacitance!r}",
            f"R{name} {node} 0 {resistance!r}"]


def rlc_response(freq, f0, q):
    s = 1j * freq / f0
    return (s / q) / (s * s + s / q + 1)


def centre_deck(circuit, responses):
    control = ["ac dec 200 50 20k", *(f"let response_{name} = v({node})" for name, node in responses),
               f"set centre_responses = ( {' '.join(name for name, _ in responses)} )"]
    return deck("Centre frequency cases", ["Vac in 0 dc 0 ac 1", *circuit], control, "measure_centre.inc")


@pytest.mark.parametrize("q", [1.0, 2.0, 3.0])
def test_centre_of_two_band_passes(tmp_path, q):
    circuit = rlc("low", "low", 616.8, q) + rlc("high", "high", 1360.5, q)
    run = run_deck(tmp_path, centre_deck(circuit, [("lowest", "low"), ("highest", "high")])).clean()
    freq = decade_sweep(200, 50, 20e3)
    for name, f0 in (("lowest", 616.8), ("highest", 1360.5)):
        assert run.figure(f"f0_{name}_hz") == pytest.approx(f0, rel=1e-4)
        assert run.figure(f"f0_{name}_hz") == pytest.approx(measure.peak(freq, rlc_response(freq, f0, q))[0], rel=1e-6)


def test_centre_follows_the_named_vector(tmp_path):
    circuit = rlc("low", "low", 616.8, 2) + rlc("high", "high", 1360.5, 2)
    run = run_deck(tmp_path, centre_deck(circuit, [("lowest", "high"), ("highest", "low")])).clean()
    assert run.figure("f0_lowest_hz") == pytest.approx(1360.5, rel=1e-4)
    assert run.figure("f0_highest_hz") == pytest.approx(616.8, rel=1e-4)


@pytest.mark.parametrize("circuit", [
    ["Rlp in lp 1k", "Clp lp 0 1u"],
    ["Chp in lp 1n", "Rhp lp 0 1k"],
], ids=["low_pass", "high_pass"])
def test_centre_with_the_peak_at_an_edge_fails(tmp_path, circuit):
    run = run_deck(tmp_path, centre_deck(circuit, [("lowest", "lp")]))
    assert run.faults
    assert "f0_lowest_hz" not in run.figures


def test_centre_of_a_dead_response_fails(tmp_path):
    text = centre_deck(rlc("low", "low", 616.8, 2), [("lowest", "low")]).replace("ac 1", "ac 0")
    run = run_deck(tmp_path, text)
    assert run.faults
    assert "f0_lowest_hz" not in run.figures


def test_centre_of_a_missing_response_fails(tmp_path):
    text = centre_deck(rlc("low", "low", 616.8, 2), [("lowest", "low")])
    text = text.replace("( lowest )", "( lowest highest )")
    run = run_deck(tmp_path, text)
    assert run.faults
    assert "f0_highest_hz" not in run.figures


# Tones

LOW, F0, HIGH = 954 / 8, 954, 954 * 8
GAINS = (0.13, 1.96, 0.097)
# 1 / (40 HIGH) cut to six digits, so each window falls a rounding short of whole periods
STEP = 3.27568e-6


def tones_deck(gains=GAINS, settle=10e-3, linearize=True, substeps=10):
    """Tones of known gain over 10 mV on 0.75 V, run as long as in function.sp, the largest step cut by substeps."""
    terms = " + ".join(f"{0.01 * gain!r}*sin(2*pi*{hz!r}*time + {phase})"
                       for gain, hz, phase in zip(gains, (LOW, F0, HIGH), (0.3, 1.1, -0.7)))
    stop = 10e-3 + 2 / LOW
    control = [f"tran {STEP!r} {stop!r} 0 {STEP / substeps!r}"]
    control += ["linearize v(out)"] if linearize else []
    control += ["let record = v(out)", f"let tone_low_hz = {LOW!r}", f"let tone_f0_hz = {F0!r}",
                f"let tone_high_hz = {HIGH!r}", "let tone_peak = 0.01", f"let settle = {settle!r}"]
    return deck("Tone cases", [f"Bsig out 0 V = 0.75 + {terms}", "Rout out 0 1k"], control, "measure_tones.inc")


@pytest.mark.parametrize("gains", [GAINS, GAINS[::-1]], ids=["low_larger", "high_larger"])
def test_tones_and_selectivity(tmp_path, gains):
    run = run_deck(tmp_path, tones_deck(gains)).clean()
    for name, gain in zip(("gain_low", "gain_f0", "gain_high"), gains):
        assert run.figure(name) == pytest.approx(gain, rel=1e-4)
    assert run.figure("select_db") == pytest.approx(20 * math.log10(1.96 / 0.13), abs=1e-3)


def test_tones_at_the_deck_sampling(tmp_path):
    # 40 steps a period of the high tone and no finer, as the channel runs, so linearize reads it about 0.25 % low
    run = run_deck(tmp_path, tones_deck(substeps=1)).clean()
    assert run.figure("gain_low") == pytest.approx(0.13, rel=1e-4)
    assert run.figure("gain_f0") == pytest.approx(1.96, rel=1e-3)
    assert run.figure("gain_high") == pytest.approx(0.097, rel=5e-3)


@pytest.mark.parametrize("change", [{"linearize": False}, {"settle": 30e-3}, {"gains": (0.13, 1.96, 0.0)}],
                         ids=["not_linearized", "settle_past_the_end", "missing_side_tone"])
def test_tones_with_a_bad_record_fail(tmp_path, change):
    run = run_deck(tmp_path, tones_deck(**change))
    assert run.faults
    assert "select_db" not in run.figures


# Phase margin

def omega(hz):
    return 2 * math.pi * hz


def two_pole(s):
    """Integrator with a pole at 15 kHz, unity near 8.66 kHz: exactly 60 degrees."""
    return omega(10e3) / (s * (1 + s / omega(15e3)))


def band(s):
    """Rises through 1 at about 200 Hz, as OTA3's loop does, then falls through 1 near 77 kHz."""
    return (s / omega(200)) / ((1 + s / omega(1e3)) * (1 + s / omega(20e3)) * (1 + s / omega(100e3)))


def resonant(qz, qp, delay):
    """Integrator times a 20 kHz peak that lifts |T| above 1 again, so it falls through 1 twice."""
    def loop(s):
        wr = omega(20e3)
        peak = (s * s + s * wr / qz + wr * wr) / (s * s + s * wr / qp + wr * wr)
        return omega(4e3) / s * peak * np.exp(-s * delay)
    return loop


SPICE_LOOPS = {
    "two_pole": "2 * pi * 10e3 / (s * (1 + s / (2 * pi * 15e3)))",
    "inverted": "-2 * pi * 10e3 / (s * (1 + s / (2 * pi * 15e3)))",
    "band": "(s / (2 * pi * 200)) / ((1 + s / (2 * pi * 1e3)) * (1 + s / (2 * pi * 20e3))"
            " * (1 + s / (2 * pi * 100e3)))",
    "late_worse": "2 * pi * 4e3 / s * (s * s + s * wr / 0.5 + wr * wr) / (s * s + s * wr / 4 + wr * wr)",
    "early_worse": "2 * pi * 4e3 / s * (s * s + s * wr / 1 + wr * wr) / (s * s + s * wr / 5 + wr * wr) * exp(s * 4e-6)",
    "below_one": "0.5 / (1 + s / (2 * pi * 1e3))",
    "above_one": "10 + 0 * s",
}

PYTHON_LOOPS = {
    "two_pole": two_pole,
    "inverted": lambda s: -two_pole(s),
    "band": band,
    "late_worse": resonant(0.5, 4, 0),
    "early_worse": resonant(1, 5, -4e-6),
}


def falling_margins(loop, low=50.0, high=1e6):
    """Phase margin at each falling unity crossing, found by bisection on a fine grid."""
    freq = np.logspace(math.log10(low), math.log10(high), 200001)
    values = loop(2j * np.pi * freq)
    level = np.abs(values)
    phase = np.degrees(np.unwrap(np.angle(values)))
    margins = []
    for index in np.nonzero((level[:-1] > 1) & (level[1:] <= 1))[0]:
        below, above = freq[index], freq[index + 1]
        for _ in range(80):
            middle = math.sqrt(below * above)
            below, above = (middle, above) if abs(loop(2j * math.pi * middle)) > 1 else (below, middle)
        at = loop(2j * math.pi * below)
        crossing = phase[index] + math.degrees(np.angle(at / values[index]))
        margin = (180 + crossing) % 360
        margins.append(margin - 360 if margin > 180 else margin)
    return margins


def margin_deck(names):
    control = ["ac dec 100 50 1meg", "let s = j(2 * pi * real(frequency))", "let wr = 2 * pi * 20e3"]
    control += [f"let loop_{name} = {SPICE_LOOPS[name]}" for name in names]
    control += [f"set margin_loops = ( {' '.join(names)} )"]
    return deck("Phase margin cases", ["Vac in 0 dc 0 ac 1", "Rin in 0 1k"], control, "measure_margin.inc")


def test_known_loops_have_the_expected_crossings():
    assert falling_margins(two_pole) == [pytest.approx(60, abs=1e-6)]
    assert falling_margins(lambda s: -two_pole(s)) == [pytest.approx(-120, abs=1e-6)]
    assert len(falling_margins(band)) == 1
    late, early = falling_margins(resonant(0.5, 4, 0)), falling_margins(resonant(1, 5, -4e-6))
    assert len(late) == len(early) == 2
    assert late[1] < late[0] - 10 and early[0] < early[1] - 10


@pytest.mark.parametrize("name", sorted(PYTHON_LOOPS))
def test_margin_of_a_known_loop(tmp_path, name):
    run = run_deck(tmp_path, margin_deck([name])).clean()
    freq = decade_sweep(100, 50, 1e6)
    sampled = measure.falling_crossing_phase_margin(freq, PYTHON_LOOPS[name](2j * np.pi * freq))
    # on 100 points a decade the 20 kHz peak moves the crossing's phase by about 0.1 degree
    assert run.figure(f"pm_{name}_deg") == pytest.approx(min(falling_margins(PYTHON_LOOPS[name])), abs=0.2)
    assert run.figure(f"pm_{name}_deg") == pytest.approx(sampled, abs=1e-3)
    assert run.figure("phase_margin_deg") == pytest.approx(sampled, abs=1e-3)


@pytest.mark.parametrize("names", [["two_pole", "band"], ["band", "two_pole"]])
def test_smallest_margin_over_loops_in_either_order(tmp_path, names):
    run = run_deck(tmp_path, margin_deck(names)).clean()
    expected = {name: min(falling_margins(PYTHON_LOOPS[name])) for name in names}
    assert expected["two_pole"] < expected["band"] - 5
    for name in names:
        assert run.figure(f"pm_{name}_deg") == pytest.approx(expected[name], abs=0.01)
    assert run.figure("phase_margin_deg") == pytest.approx(expected["two_pole"], abs=0.01)


@pytest.mark.parametrize("bad", ["below_one", "above_one"])
def test_loop_that_never_falls_through_one_fails(tmp_path, bad):
    run = run_deck(tmp_path, margin_deck(["two_pole", bad]))
    assert run.faults
    assert f"pm_{bad}_deg" not in run.figures
    assert "phase_margin_deg" not in run.figures


def test_missing_loop_fails(tmp_path):
    text = margin_deck(["two_pole"]).replace("( two_pole )", "( two_pole absent )")
    run = run_deck(tmp_path, text)
    assert run.faults
    assert "phase_margin_deg" not in run.figures
