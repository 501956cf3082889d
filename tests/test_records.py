"""benches/records.py and benches/records_report.py: measurements, device classes and the record logs."""

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import records  # noqa: E402
import records_report as report  # noqa: E402

CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23


# THD crossing

def test_thd_crossing_power_law():
    # THD = 1e-4 A^2 % reaches 1 % at exactly 100 mVpp, which log-log interpolation finds between 70 and 140
    amplitudes = [10, 20, 35, 50, 70, 140, 200]
    crossing = records.thd_crossing(amplitudes, [1e-4 * a ** 2 for a in amplitudes])
    assert crossing.status == "inside"
    assert crossing.amplitude == pytest.approx(100, rel=1e-9)
    # twice the distortion crosses at 100 / sqrt(2)
    crossing = records.thd_crossing(amplitudes, [2e-4 * a ** 2 for a in amplitudes])
    assert crossing.amplitude == pytest.approx(100 / math.sqrt(2), rel=1e-9)


def test_thd_crossing_takes_the_first_rise():
    crossing = records.thd_crossing([10, 20, 40, 80], [0.5, 2.0, 0.8, 4.0])
    assert crossing.amplitude == pytest.approx(10 * 2 ** 0.5, rel=1e-9)


def test_thd_crossing_outside_the_sweep():
    assert records.thd_crossing([10, 100, 200], [0.02, 0.2, 0.4]) == (None, "not reached")
    assert records.thd_crossing([10, 100, 200], [1.5, 2.0, 3.0]) == (None, "below the range")


@pytest.mark.parametrize("amplitudes, thd", [
    ([10, 20], [0.1]),
    ([20, 10], [0.1, 0.2]),
    ([10, 20], [0.1, float("nan")]),
    ([10, 20], [0.1, -0.2]),
    ([10], [0.1]),
])
def test_thd_crossing_rejects(amplitudes, thd):
    with pytest.raises(ValueError):
        records.thd_crossing(amplitudes, thd)


# Raw files and noise shares

def test_noise_shares_of_a_divider():
    # tests/cases/make_records_cases.py: 1k over 3k, so 75 % and 25 % of 4kT (1k || 3k)
    plotname, vectors = records.read_raw(CASES / "records_noise_raw.txt")
    assert plotname == "Noise Spectral Density Curves"
    assert vectors["frequency"] == pytest.approx([100, 1000, 10000])
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 750)
    assert vectors["onoise_spectrum"] == pytest.approx([expected] * 3, rel=1e-3)

    devices = records.device_noise(vectors)
    assert sorted(devices) == ["m.xch.xcore.x8.msky130_fd_pr__pfet_01v8", "r.xch.xbias.r1", "r.xch.xbuf.r1"]
    shares = records.class_shares(devices, {"x8": "input"})
    assert shares["bias"] == pytest.approx([0.75] * 3, rel=1e-4)
    assert shares["buffer"] == pytest.approx([0.25] * 3, rel=1e-4)
    assert shares["input"] == pytest.approx([0] * 3, abs=1e-9)
    assert sum(shares.values()) == pytest.approx([1] * 3)


def test_noise_shares_need_every_device():
    _, vectors = records.read_raw(CASES / "records_noise_raw.txt")
    short = {name: value for name, value in vectors.items() if not name.startswith("onoise_r.xch.xbuf")}
    with pytest.raises(ValueError, match="differs from onoise_spectrum"):
        records.device_noise(short)
    orphan = {name: value for name, value in vectors.items() if name != "onoise_r.xch.xbias.r1"}
    with pytest.raises(ValueError, match="belong to no device"):
        records.device_noise(orphan)
    with pytest.raises(ValueError, match="no device contributions"):
        records.device_noise({"frequency": vectors["frequency"], "onoise_spectrum": vectors["onoise_spectrum"]})


def test_noise_class_rejects_an_unknown_device():
    devices = records.device_noise(records.read_raw(CASES / "records_noise_raw.txt")[1])
    with pytest.raises(ValueError, match="no transistor of the simulated core"):
        records.class_shares(devices, {"x9": "input"})
    assert records.noise_class("rin", {}) == "source"
    assert records.noise_class("m.xch.xfdac.xs1a.msky130_fd_pr__pfet_01v8", {}) == "bias"
    assert records.noise_class("m.xch.xbuf.xmb.msky130_fd_pr__pfet_01v8", {}) == "buffer"
    for name in ("rload", "r.xch.xwires.r1", "m.xother.x1.m"):
        with pytest.raises(ValueError):
            records.noise_class(name, {})


def test_read_raw_rejects_garbled(tmp_path):
    text = (CASES / "records_noise_raw.txt").read_text()
    cases = {
        "truncated": text[:text.rindex("\n", 0, len(text) - 2)],
        "word": text.replace("1.000000000000000e+02", "one hundred", 1),
        "complex": text.replace("Flags: real", "Flags: complex"),
        "count": text.replace("No. Variables: 23", "No. Variables: 24"),
    }
    for name, garbled in cases.items():
        path = tmp_path / f"{name}.raw"
        path.write_text(garbled)
        with pytest.raises(ValueError):
            records.read_raw(path)
    with pytest.raises(ValueError, match="not found"):
        records.read_raw(tmp_path / "missing.raw")


def test_noise_plot_checks_its_frequencies():
    path = CASES / "records_noise_raw.txt"
    assert records.noise_plot(path, [100, 1000, 10000])["frequency"].size == 3
    with pytest.raises(ValueError, match="expected frequencies"):
        records.noise_plot(path, [954])


# Classes of the core's transistors

def flatten_core():
    """The schematic core flattened, each device with its ota_bd name: (class by name, flat line)."""
    ota = (ROOT / "cells" / "ota_bd.spice").read_text()
    core = (ROOT / "cells" / "bpf_core.spice").read_text()
    header = re.search(r"(?m)^\.subckt ota_bd (.*)$", ota)[1].split()
    body = ota.split(header[-1], 1)[1].split(".ends")[0]
    devices = [line.split() for line in body.splitlines() if line.strip() and line.strip()[0] not in "*."]
    found = []
    for line in core.splitlines():
        words = line.split()
        if not words or words[-1] != "ota_bd":
            continue
        nets = dict(zip(header, words[1:-1]))
        for device in devices:
            nodes = [nets.get(node, f"{words[0]}_{node}") for node in device[1:5]]
            found.append((records.OTA_DEVICE_CLASSES[device[0].lower()],
                          " ".join([f"X{len(found)}", *nodes, *device[5:]])))
    return found


def test_terminal_classes_match_the_schematic_names():
    flat = flatten_core()
    assert len(flat) == 48
    for kind, line in flat:
        nodes = [word for word in line.split()[1:] if "=" not in word]
        assert records.terminal_class(nodes) == kind, line

    netlist = ".subckt bpf_core " + " ".join(records.CORE_PORTS) + "\n"
    netlist += "\n".join(line for _, line in flat) + "\n.ends\n"
    classes = records.core_classes(netlist)
    counts = {kind: list(classes.values()).count(kind) for kind in set(classes.values())}
    assert counts == {"input": 8, "sink": 8, "tail": 4, "cascode": 20, "mirror": 8}
    # each tail instance carries m=5, so the drawn core has five tail devices an OTA
    assert records.schematic_counts((ROOT / "cells" / "ota_bd.spice").read_text(),
                                    (ROOT / "cells" / "bpf_core.spice").read_text()) == {**counts, "tail": 20}


def test_schematic_counts_weigh_copies():
    ota = ".subckt ota_bd a b\nxmt t g a a pfet w=4 l=20 m=3 mult=3\nxmp x y t a pfet w=1 l=1\n.ends ota_bd\n"
    core = "xota1 a b ota_bd\nxota2 a b ota_bd\n"
    assert records.schematic_counts(ota, core) == {"tail": 6, "input": 2}
    with pytest.raises(ValueError, match="m=x"):
        records.schematic_counts(ota.replace("m=3", "m=x"), core)


def test_core_classes_refuse_the_schematic():
    text = (ROOT / "cells" / "bpf_core.spice").read_text()
    with pytest.raises(ValueError, match="not the extracted one"):
        records.core_classes(text)


def test_core_classes_of_the_flat_case():
    # the hand-written extraction has drain and source swapped on X3 and X7, and capacitors beside
    classes = records.core_classes((CASES / "flat_core_netlist.spice").read_text())
    assert classes == {**{f"x{index}": "input" for index in range(8)}, "x8": "cascode", "x9": "tail",
                       "x10": "sink", "x12": "sink"}


@pytest.mark.parametrize("change, message", [
    (("X10 xota1_foldp vbn", "X10 xota1_foldp vdd"), "no class"),
    (("X9 xota1_ntail vtail vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8",
      "X9 xota1_ntail vtail vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=8\n"
      "X12 xota2_ntail vtailq vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4"), "more than one size"),
    ((".subckt bpf_core", ".subckt bpf_other"), "no subcircuit bpf_core"),
    (("vcasn vdd vss", "vdd vss"), "ports"),
])
def test_core_classes_reject(change, message):
    text = (CASES / "flat_core_netlist.spice").read_text().replace(*change)
    with pytest.raises(ValueError, match=message):
        records.core_classes(text)


# Overload measurements

F = 1000.0
PERIOD = 1 / F


def tone(envelope, stop, steps=200):
    time = np.arange(int(round(stop / PERIOD * steps)) + 1) * (PERIOD / steps)
    return time, envelope(time) * np.sin(2 * np.pi * F * time)


def test_recovery_of_a_step_in_amplitude():
    # three times the amplitude until 3 periods after the drop: the first clean window of two periods ends at 5
    drop = 20 * PERIOD
    settle = drop + 3 * PERIOD
    time, v = tone(lambda t: np.where(t < settle, 3.0, 1.0), drop + 20 * PERIOD)
    ends, amplitudes = records.window_amplitudes(time, v, F, drop)
    assert ends[0] == pytest.approx(drop + 2 * PERIOD)
    assert amplitudes[0] == pytest.approx(3, rel=1e-3)
    assert amplitudes[-1] == pytest.approx(1, rel=1e-3)
    assert records.recovery_time(ends, amplitudes, np.ones_like(amplitudes), drop) == pytest.approx(5 * PERIOD)


def test_recovery_of_a_decay():
    # an excess of 14 exp(-t / tau): its mean over a window of two periods falls to 5 % once the window starts
    # tau ln(121) = 4.8 ms after the drop, so the first clean window ends near 6.8 ms
    drop, tau = 20 * PERIOD, 1e-3
    time, v = tone(lambda t: 1 + np.where(t < drop, 14, 14 * np.exp(-(t - drop) / tau)), drop + 30 * PERIOD)
    ends, amplitudes = records.window_amplitudes(time, v, F, drop)
    found = records.recovery_time(ends, amplitudes, np.ones_like(amplitudes), drop)

    def excess(end):
        return 14 * tau / (2 * PERIOD) * (np.exp(-(end - 2 * PERIOD - drop) / tau) - np.exp(-(end - drop) / tau))

    expected = next(end for end in ends if excess(end) <= 0.05) - drop
    assert found == pytest.approx(expected, abs=PERIOD / 8 + 1e-9)
    assert 6.5e-3 < found < 7.1e-3
    # a looser tolerance recovers sooner
    assert records.recovery_time(ends, amplitudes, np.ones_like(amplitudes), drop, tolerance=0.10) < found


def test_recovery_takes_the_last_excursion_in_either_order():
    ends = np.arange(1, 6) * 1e-3
    reference = np.ones(5)
    assert records.recovery_time(ends, [1.2, 1.0, 0.9, 1.01, 1.0], reference, 0) == pytest.approx(4e-3)
    assert records.recovery_time(ends, [1.0, 1.01, 0.9, 1.0, 1.2], reference, 0) is None
    assert records.recovery_time(ends, [1.0, 1.0, 1.0, 1.0, 1.0], reference, 0) == pytest.approx(1e-3)


@pytest.mark.parametrize("amplitudes, reference", [([1, 1], [1, 1, 1]), ([1, float("nan"), 1], [1, 1, 1])])
def test_recovery_rejects(amplitudes, reference):
    with pytest.raises(ValueError):
        records.recovery_time([1, 2, 3][:len(amplitudes)], amplitudes, reference, 0)


def test_window_needs_a_whole_window():
    time, v = tone(lambda t: np.ones_like(t), 3 * PERIOD)
    with pytest.raises(ValueError, match="ends before one window"):
        records.window_amplitudes(time, v, F, 2 * PERIOD)


def test_excursion_keeps_its_sign():
    time = np.linspace(0, 10 * PERIOD, 2001)
    reference = np.full_like(time, 0.75)
    above = reference + 0.1 + 0.3 * np.sin(2 * np.pi * F * time)
    low, high = records.excursion(time, above, reference, 0, 10 * PERIOD)
    assert (low, high) == (pytest.approx(-0.2, abs=1e-4), pytest.approx(0.4, abs=1e-4))
    low, high = records.excursion(time, 2 * reference - above, reference, 0, 10 * PERIOD)
    assert (low, high) == (pytest.approx(-0.4, abs=1e-4), pytest.approx(0.2, abs=1e-4))
    # only inside the window
    step = np.where(time < 5 * PERIOD, 1.0, 0.75)
    assert records.excursion(time, step, reference, 6 * PERIOD, 10 * PERIOD) == (0, 0)
    with pytest.raises(ValueError):
        records.excursion(time, step, reference, 11 * PERIOD, 12 * PERIOD)


# Trim statistics

def test_mc_statistics_known():
    mean, sigma, lowest, highest = report.mc_statistics({1: 950.0, 2: 960.0, 3: 910.0, 4: 915.84})
    assert mean == pytest.approx(933.96)
    assert sigma == pytest.approx(np.std([950, 960, 910, 915.84], ddof=1))
    assert (lowest, highest) == ((910.0, 3), (960.0, 2))


def test_mc_statistics_worst_in_both_orders():
    assert report.mc_statistics({1: 995.0, 2: 940.0, 3: 990.0})[2:] == ((940.0, 2), (995.0, 1))
    assert report.mc_statistics({1: 940.0, 2: 995.0, 3: 990.0})[2:] == ((940.0, 1), (995.0, 2))


def test_mc_statistics_needs_a_spread():
    with pytest.raises(report.RunError):
        report.mc_statistics({1: 950.0})


# Record sections from a log and the run folder that its command names

# the parts of signoff's header.spice that give a corner's conditions
HEADER_SPICE = {
    "typical": "* typical\n.include /pdk/corners/tt.spice\n.include /pdk/corners/tt/specialized_cells.spice\n"
               ".include /pdk/rescap/res_typical__cap_typical__lin.spice\n.temp 37\n.param vdd=1.8\n",
    "slow_cold": "* slow_cold\n.include /pdk/corners/ss.spice\n.include /pdk/rescap/res_high__cap_high.spice\n"
                 ".include /pdk/rescap/res_high__cap_high__lin.spice\n.temp 0\n.param vdd=1.62\n"}


def record_run(tmp_path, bench, corners, figures, samples=0, table="records_norows", extra=""):
    """A record's log and run folder, with signoff's table.md from a case and a command.log for each of figures."""
    out = tmp_path / bench
    (out / "spec").mkdir(parents=True)
    (out / "spec" / "table.md").write_text((CASES / f"{table}.table.md").read_text())
    for name, text in figures.items():
        (out / "spec" / bench / name).mkdir(parents=True)
        (out / "spec" / bench / name / "command.log").write_text(text)
        (out / "spec" / bench / name / "header.spice").write_text(HEADER_SPICE.get(name, ""))
    command = f"signoff sim benches/records.toml {bench} --corner {','.join(corners)}"
    command += f" --samples {samples}" if samples else ""
    log = tmp_path / f"{bench}.log"
    log.write_text(f"$ {command} -j 2 --out {out}\n{bench} typical: code=16\nNot a sign-off.\nelapsed 150 s\n{extra}")
    return log


def write(target, log, *options):
    output = log.parent / "records.md"
    code = report.main([target, str(log), "--output", str(output), *options])
    return code, output.read_text()


def section(text, title):
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


def figures_text(**figures):
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


SWEEP_CORNERS = ("typical", "slow_cold", "fast_hot")


def sweep_run(tmp_path, corners=SWEEP_CORNERS, scale=None, extra=""):
    """A thd-sweep run with THD = scale * A^2 at each corner."""
    scale = scale or {"typical": 1e-5, "slow_cold": 1e-4, "fast_hot": 4e-5}
    files = {}
    for corner in corners:
        values = [scale[corner] * amplitude ** 2 for amplitude in records.SWEEP_MVPP]
        crossing = records.thd_crossing(records.SWEEP_MVPP, values)
        files[corner] = figures_text(f16_hz=930.75, code=17, f0_q0_hz=958.52, **{
            f"thd_{a:03d}mvpp_pct": f"{v:.6g}" for a, v in zip(records.SWEEP_MVPP, values)},
            thd_1pct_reached=int(crossing.status == "inside"))
    return record_run(tmp_path, "thd_sweep", SWEEP_CORNERS, files, extra=extra)


def test_thd_sweep_section_and_csv(tmp_path):
    csv = tmp_path / "thd_sweep.csv"
    code, text = write("thd-sweep", sweep_run(tmp_path), "--csv", str(csv))
    assert code == 0
    assert text.startswith("*Generated by `python3 benches/records_report.py RECORD LOG")
    assert "Edit the generator, not this file.*" in text.splitlines()[0]
    assert section(text, "Overload and recovery").strip() == "Not run yet."
    part = section(text, "THD against input amplitude")
    assert "*Written by `python3 benches/records_report.py thd-sweep " in part
    assert ("| Corners | typical (tt, res_typical__cap_typical, temp 37, vdd=1.8), slow_cold (ss, res_high__cap_high, "
            "temp 0, vdd=1.62), fast_hot (no header.spice) |") in part
    assert "| Wall time | 2.5 min |" in part
    assert "runs 8 periods to\nsettle and 12 more at 400 steps a period" in part
    # the bench's figures as printed, one corner a column
    assert "The bench has no rows, so " in part
    assert "| Figure | typical | slow_cold | fast_hot |" in part
    assert "| thd_010mvpp_pct | 0.001 | 0.01 | 0.004 |" in part
    assert "| thd_1pct_reached | 0 | 1 | 1 |" in part
    # 1e-5 A^2 stays below 1 % up to 200 mVpp; 1e-4 A^2 and 4e-5 A^2 reach it
    assert "THD stays below 1 % over the whole sweep at typical, so that point lies above 200 mVpp" in part
    rows = csv.read_text().splitlines()
    assert rows[0] == "corner,amplitude_mvpp,thd_pct"
    assert rows[1] == "typical,10,0.001" and rows[-1] == "fast_hot,200,1.6"
    assert len(rows) == 1 + 3 * len(records.SWEEP_MVPP)


def test_thd_sweep_takes_the_highest_point_in_either_order(tmp_path):
    # a sweep that reaches 1 % only at one end, first at the low end and then at the high end
    for first, last in ((1.5, 0.1), (0.1, 1.5)):
        values = [first] + [0.2] * (len(records.SWEEP_MVPP) - 2) + [last]
        points = {f"thd_{amplitude:03d}mvpp_pct": thd for amplitude, thd in zip(records.SWEEP_MVPP, values)}
        files = {corner: figures_text(code=16, **points) for corner in SWEEP_CORNERS}
        code, text = write("thd-sweep", record_run(tmp_path / str(first), "thd_sweep", SWEEP_CORNERS, files))
        assert code == 0 and "THD stays below" not in text


def test_a_section_keeps_the_others(tmp_path):
    code, text = write("thd-sweep", sweep_run(tmp_path / "first"))
    output = tmp_path / "records.md"
    output.write_text(text.replace("Not run yet.", "Overload as run before.", 1))
    assert report.main(["thd-sweep", str(sweep_run(tmp_path / "second")), "--output", str(output)]) == 0
    text = output.read_text()
    assert section(text, "Trim over 200 mismatch samples").strip() == "Overload as run before."
    assert str(tmp_path / "second") in text and str(tmp_path / "first") not in text
    assert text.count("# Records outside CI") == 1


def test_a_missing_corner_and_a_failed_run_are_listed(tmp_path, capsys):
    log = sweep_run(tmp_path, corners=("typical", "fast_hot"), extra="FAILED thd_sweep typical,slow_cold,fast_hot\n")
    code, text = write("thd-sweep", log)
    assert code == 1
    assert "- FAILED thd_sweep typical,slow_cold,fast_hot: signoff sim ended with an error" in text
    assert "- thd_sweep at slow_cold: no " in text
    assert "| thd_010mvpp_pct | 0.001 | 0.004 |" in text
    assert "slow_cold" in capsys.readouterr().err


@pytest.mark.parametrize("change", [
    lambda log: log.write_text(log.read_text().replace("elapsed 150 s", "elapsed some time")),
    lambda log: log.write_text(log.read_text() + "FAILED thd_sweep\n"),
    lambda log: log.write_text(log.read_text().replace("$ ", "")),
    lambda log: log.write_text(log.read_text() + "$ signoff sim again\n"),
    lambda log: log.write_text(log.read_text().replace(" --out ", " ")),
    lambda log: log.unlink(),
    lambda log: (log.parent / "thd_sweep" / "spec" / "table.md").unlink(),
    lambda log: (log.parent / "thd_sweep" / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n"),
    lambda log: (log.parent / "thd_sweep" / "spec" / "thd_sweep" / "fast_hot" / "command.log").write_text(
        "code = 16\nthd_010mvpp_pct = abc\n"),
    lambda log: (log.parent / "thd_sweep" / "spec" / "thd_sweep" / "fast_hot" / "command.log").write_text(
        "code = 16\n"),
])
def test_a_garbled_or_missing_input_fails(tmp_path, change):
    log = sweep_run(tmp_path)
    change(log)
    code, text = write("thd-sweep", log)
    assert code == 2
    assert "The run could not be read, so this record has no result." in text and "### Results" not in text


def test_the_garbled_log_case(capsys):
    assert report.main(["mc200", str(CASES / "records_garbled.log")]) == 2
    out = capsys.readouterr().out
    assert out.startswith("*Written by `python3 benches/records_report.py mc200 ")
    assert "The run could not be read, so this record has no result." in out and "elapsed 412 seconds" not in out


# mc200

def mc_run(tmp_path, samples=3, extra=""):
    f0s = {1: 950.5, 2: 984.0, 3: 930.25}
    files = {"typical": figures_text(f16_hz=900.0, code=16, f0_hz=956.76)}
    files.update({f"typical_sample_{sample}": figures_text(f16_hz=900 + sample, code=16 + sample % 2, f0_hz=f0)
                  for sample, f0 in f0s.items()})
    return record_run(tmp_path, "trim", ["typical"], files, samples=samples, table="records_mc", extra=extra)


def test_mc200_section(tmp_path):
    code, text = write("mc200", mc_run(tmp_path))
    assert code == 0
    # signoff's table.md, quoted whole
    assert "\n".join((CASES / "records_mc.table.md").read_text().splitlines()) in text
    assert "| f16_hz | 900.0 |" in text and "| f0_hz | 956.76 |" in text
    assert "| Samples | 3 |" in text and "| Mean of the trimmed f0 | 954.92 Hz |" in text
    assert "| Lowest | 930.25 Hz, sample 3 |" in text and "| Highest | 984.00 Hz, sample 2 |" in text
    assert "| f16 before trim | 902.0 Hz mean, 1.0 Hz sigma, 901.0 to 903.0 Hz |" in text
    assert "| Code | 16 | 17 |" in text and "| Samples | 1 | 2 |" in text
    assert "| 1 to 3 | 950.50 | 984.00 | 930.25 |" in text


def test_mc200_section_with_a_missing_sample_and_a_failed_run(tmp_path):
    code, text = write("mc200", mc_run(tmp_path, samples=4, extra="FAILED trim typical\n"))
    assert code == 1
    assert "- trim at typical_sample_4: no " in text
    assert "- FAILED trim typical: signoff sim ended with an error" in text
    assert "| 1 to 3 | 950.50 | 984.00 | 930.25 |" in text


def test_a_row_not_measured_is_a_failure(tmp_path):
    log = mc_run(tmp_path)
    table = tmp_path / "trim" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 984 | Hz | typical sample 2 | 930.25 | 984 | met on the schematic |",
                                               "|  | Hz |  |  |  | not measured |"))
    code, text = write("mc200", log)
    assert code == 1
    assert "- Centre frequency after trim across the mismatch run: not measured" in text


# noise-density

def density_files(shares_f0=(15, 75, 9.5, 0, 0, 0.3, 0.2, 0)):
    freq = np.logspace(2, 4, 101)
    gain = 2 / (1 + (np.log10(freq / 954) * 4) ** 2)
    onoise = 1e-6 * np.ones_like(freq)
    density = ["freq_hz,gain,onoise_nv_rthz,vin_nv_rthz,vin_f0gain_nv_rthz"]
    density += [f"{f:.4f},{g:.6g},{o * 1e9:.6g},{o / g * 1e9:.6g},{o / 2 * 1e9:.6g}"
                for f, g, o in zip(freq, gain, onoise)]
    shares = ["class,share_100hz_pct,share_f0_pct,share_10khz_pct"]
    shares += [f"{key},{100 if key == 'sink' else 0},{value},{100 if key == 'bias' else 0}"
               for key, value in zip(records.NOISE_CLASSES, shares_f0)]
    return figures_text(code=17, f0_hz=956.76, gain_f0=2.0, vin_f0_nv_rthz=500, vin_band_uvrms=15.2), \
        "\n".join(density) + "\n", "\n".join(shares) + "\n"


def noise_run(tmp_path, **options):
    command, density, shares = density_files(**options)
    log = record_run(tmp_path, "noise_density", ["typical"], {"typical": command})
    folder = tmp_path / "noise_density" / "spec" / "noise_density" / "typical"
    (folder / "density.csv").write_text(density)
    (folder / "shares.csv").write_text(shares)
    return log


def test_noise_density_section_and_csv(tmp_path):
    csv = tmp_path / "noise_density.csv"
    code, text = write("noise-density", noise_run(tmp_path), "--csv", str(csv))
    assert code == 0
    assert "| vin_f0_nv_rthz | 500 |" in text
    assert "| 1000 | 1.9867 | 503 | 500 |" in text
    assert "| fold sinks | 100.00 | 75.00 | 0.00 |" in text
    assert "At f0 the fold sinks give the largest share, 75 %" in text
    assert csv.read_text() == density_files()[1]


def test_noise_density_picks_the_largest_share_in_either_order(tmp_path):
    code, text = write("noise-density", noise_run(tmp_path / "a", shares_f0=(75, 15, 9.5, 0, 0, 0.3, 0.2, 0)))
    assert "At f0 the input pairs give the largest share, 75 %" in text
    code, text = write("noise-density", noise_run(tmp_path / "b", shares_f0=(15, 9.5, 75, 0, 0, 0.3, 0.2, 0)))
    assert "At f0 the mirrors give the largest share, 75 %" in text


@pytest.mark.parametrize("name, change", [
    ("shares.csv", lambda text: text.replace(",75,", ",70,")),
    ("shares.csv", lambda text: text.replace("sink,", "sinks,")),
    ("density.csv", lambda text: text.replace("vin_nv_rthz", "vin")),
    ("density.csv", lambda text: text.replace("\n100.0000,0.", "\n100.0000,abc", 1)),
    ("density.csv", lambda text: ""),
])
@pytest.mark.filterwarnings("ignore:genfromtxt")
def test_noise_density_section_rejects_garbled_files(tmp_path, name, change):
    log = noise_run(tmp_path)
    path = tmp_path / "noise_density" / "spec" / "noise_density" / "typical" / name
    path.write_text(change(path.read_text()))
    assert write("noise-density", log)[0] == 2


# overload

OVERLOAD = figures_text(f16_hz=930.75, code=17, f0_q3_hz=956.3, drop_ms=20.914, bp_low_mv=-214.7, bp_high_mv=220.4,
                        compression_pct=6.7, record_after_drop_ms=31.37)


@pytest.mark.parametrize("typical, fast_hot, slower", [
    ("overload_recovered = 1\noverload_recovery_ms = 5.2\nlinear_recovered = 1\nlinear_recovery_ms = 6.7\n",
     "overload_recovered = 0\nlinear_recovered = 1\nlinear_recovery_ms = 6.1\n", "fast_hot"),
    ("overload_recovered = 1\noverload_recovery_ms = 7.2\nlinear_recovered = 1\nlinear_recovery_ms = 6.7\n",
     "overload_recovered = 1\noverload_recovery_ms = 6.1\nlinear_recovered = 1\nlinear_recovery_ms = 6.1\n",
     "typical"),
    ("overload_recovered = 1\noverload_recovery_ms = 6.8\nlinear_recovered = 1\nlinear_recovery_ms = 6.7\n",
     "overload_recovered = 1\noverload_recovery_ms = 5.0\nlinear_recovered = 0\n", None),
])
def test_overload_section(tmp_path, typical, fast_hot, slower):
    log = record_run(tmp_path, "overload", ["typical", "fast_hot"],
                     {"typical": OVERLOAD + typical, "fast_hot": OVERLOAD + fast_hot})
    code, text = write("overload", log)
    assert code == 0
    assert "| bp_low_mv | -214.7 | -214.7 |" in text
    if slower:
        assert f"At {slower} the overload itself holds the channel off its small-signal gain" in text
    else:
        assert "At every corner the overloaded channel is back no later than the smaller burst" in text


def test_overload_section_needs_its_recovery(tmp_path):
    log = record_run(tmp_path, "overload", ["typical"], {"typical": OVERLOAD + "overload_recovered = 1\n"})
    assert write("overload", log)[0] == 2
