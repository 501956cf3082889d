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
    stats = report.mc_statistics({1: 950.0, 2: 960.0, 3: 910.0, 4: 915.84})
    assert stats["mean"] == pytest.approx(933.96)
    assert stats["sigma"] == pytest.approx(np.std([950, 960, 910, 915.84], ddof=1))
    assert stats["lowest"] == (910.0, 3)
    assert stats["highest"] == (960.0, 2)


def test_mc_statistics_worst_in_both_orders():
    stats = report.mc_statistics({1: 995.0, 2: 940.0, 3: 990.0})
    assert stats["lowest"] == (940.0, 2) and stats["highest"] == (995.0, 1)
    stats = report.mc_statistics({1: 940.0, 2: 995.0, 3: 990.0})
    assert stats["lowest"] == (940.0, 1) and stats["highest"] == (995.0, 2)


def test_mc_statistics_needs_a_spread():
    with pytest.raises(report.ReportError):
        report.mc_statistics({1: 950.0})


# Logs, commands and figures

@pytest.fixture(autouse=True)
def record_config(monkeypatch):
    monkeypatch.setattr(report, "CONFIG", CASES / "records_config.toml")


def test_parse_log_known():
    run = report.parse_log((CASES / "records_known.log").read_text())
    assert run.commands == ["signoff sim benches/records.toml trim --corner typical --samples 3 -j 2 "
                            "--out build/records/mc200"]
    assert run.seconds == 412
    assert run.failed == []
    run = report.parse_log("$ signoff sim x\nelapsed 30 s\nFAILED trim typical\nelapsed 12 s\n")
    assert run.seconds == 42 and run.failed == [("trim", "typical")]


@pytest.mark.parametrize("text, message", [
    ((CASES / "records_garbled.log").read_text(), "cannot read 'elapsed 412 seconds'"),
    ("trim typical: f0_hz=950\n", "0 commands"),
    ("$ signoff sim a\n$ signoff sim b\n", "2 commands"),
    ("$ signoff sim a\nFAILED trim\n", "cannot read 'FAILED trim'"),
])
def test_parse_log_rejects_garbled(text, message):
    with pytest.raises(report.ReportError, match=message):
        report.parse_log(text)


def test_check_command():
    record = report.RECORDS["mc200"]
    folder, failures = report.check_command(
        record, "signoff sim benches/records.toml trim --corner typical --samples 200 -j 2 --out build/records/mc200")
    assert folder == Path("build/records/mc200") and failures == []
    _, failures = report.check_command(
        record, "signoff sim signoff/channel.toml trim --corner slow_cold --samples 20 --schematic --out x")
    assert len(failures) == 4
    assert "not a signoff sim of trim in benches/records.toml" in failures[0]
    assert "corners slow_cold" in failures[1] and "20 samples" in failures[2] and "schematic" in failures[3]
    with pytest.raises(report.ReportError, match="--out"):
        report.check_command(record, "signoff sim benches/records.toml trim --corner typical --samples 200")
    with pytest.raises(report.ReportError, match="cannot read the command"):
        report.check_command(record, "signoff sim 'benches/records.toml")


@pytest.mark.parametrize("text, message", [
    ("f0_hz = 950\ncode = 17\nf0_hz = 951\n", "twice"),
    ("f0_hz = 950\nsomething odd\n", "cannot read"),
    ("f0_hz = nan\n", "is nan"),
    ("f0_hz = 9x0\n", "not a number"),
    ("\n", "no figure"),
])
def test_read_figures_rejects(tmp_path, text, message):
    path = tmp_path / "command.log"
    path.write_text(text)
    with pytest.raises(report.ReportError, match=message):
        report.read_figures(path)
    with pytest.raises(report.ReportError, match="missing"):
        report.read_figures(tmp_path / "none.log")


# Sections from run folders

SWEEP_CORNERS = ("typical", "slow_cold", "fast_hot")


def spec_files(spec, name="records_norows"):
    """signoff's values.csv and table.md of a run folder, from the case files."""
    spec.mkdir(parents=True, exist_ok=True)
    for suffix in ("values.csv", "table.md"):
        (spec / suffix).write_text((CASES / f"{name}.{suffix}").read_text())


def sweep_run(tmp_path, corners=SWEEP_CORNERS, scale=None):
    """A thd-sweep log and run folders with THD = scale * A^2 at each corner."""
    scale = scale or {"typical": 1e-5, "slow_cold": 1e-4, "fast_hot": 4e-5}
    spec = tmp_path / "thd_sweep" / "spec"
    spec_files(spec)
    lines = [f"$ signoff sim benches/records.toml thd_sweep --corner {','.join(SWEEP_CORNERS)} -j 2 "
             f"--out {spec.parent}"]
    for corner in corners:
        folder = spec / "thd_sweep" / corner
        folder.mkdir(parents=True)
        values = [scale[corner] * amplitude ** 2 for amplitude in records.SWEEP_MVPP]
        crossing = records.thd_crossing(records.SWEEP_MVPP, values)
        figures = {"f16_hz": 930.75, "code": 17, "f0_q0_hz": 958.52}
        figures.update({f"thd_{a:03d}mvpp_pct": f"{v:.6g}" for a, v in zip(records.SWEEP_MVPP, values)})
        figures["thd_1pct_reached"] = int(crossing.status == "inside")
        if crossing.amplitude:
            figures["thd_1pct_mvpp"] = f"{crossing.amplitude:.2f}"
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
        lines.append(f"thd_sweep {corner}: " + ", ".join(f"{name}={value}" for name, value in figures.items()))
    lines += [f"Not a sign-off. Schematic of bias_tree, fdac, qdac, sf_buf; runs in {spec}", "elapsed 240 s"]
    log = tmp_path / "thd_sweep.log"
    log.write_text("\n".join(lines) + "\n")
    return log


def test_thd_sweep_section_and_csv(tmp_path):
    log = sweep_run(tmp_path)
    output, csv = tmp_path / "records.md", tmp_path / "thd_sweep.csv"
    assert report.main(["thd-sweep", str(log), "--output", str(output), "--csv", str(csv)]) == 0
    text = output.read_text()
    assert text.startswith("*Generated by benches/records_report.py")
    assert "Not run yet. `make mc200` writes this section." in text
    section = text.split("## THD against input amplitude", 1)[1].split("\n## ", 1)[0]
    assert "| Netlist | bpf_core extracted from its layout, bias_tree, fdac, qdac and sf_buf from their schematics |" \
        in section
    assert f"| Run folder | {tmp_path / 'thd_sweep'} |" in section
    assert "| Wall time | 4.0 min |" in section
    # 1e-5 A^2 reaches 1 % at 316 mVpp, beyond the sweep; 1e-4 A^2 at 100 mVpp, 4e-5 A^2 at 158 mVpp
    assert "| Amplitude at 1 % THD | not reached up to 200 mVpp | 100.0 mVpp | 158.1 mVpp |" in section
    assert "| THD at 10 mVpp (%) | 0.0010 | 0.0100 | 0.0040 |" in section
    rows = csv.read_text().splitlines()
    assert rows[0].startswith("# Generated by benches/records_report.py")
    assert rows[1] == "corner,amplitude_mvpp,thd_pct"
    assert rows[2] == "typical,10,0.001" and rows[-1] == "fast_hot,200,1.6"
    assert len(rows) == 2 + 3 * len(records.SWEEP_MVPP)


def test_thd_sweep_section_keeps_other_sections(tmp_path):
    output = tmp_path / "records.md"
    first = sweep_run(tmp_path / "first")
    assert report.main(["thd-sweep", str(first), "--output", str(output)]) == 0
    text = output.read_text().replace("Not run yet. `make overload` writes this section.", "Overload as run before.")
    output.write_text(text)
    second = sweep_run(tmp_path / "second", scale={"typical": 2e-5, "slow_cold": 1e-4, "fast_hot": 4e-5})
    assert report.main(["thd-sweep", str(second), "--output", str(output)]) == 0
    text = output.read_text()
    assert "Overload as run before." in text
    assert str(second) in text and str(first) not in text
    output.write_text(text + "\n## Something else\n")
    assert report.main(["thd-sweep", str(second), "--output", str(output)]) == 2


def test_thd_sweep_section_with_a_missing_corner(tmp_path, capsys):
    log = sweep_run(tmp_path, corners=("typical", "fast_hot"))
    log.write_text(log.read_text() + "FAILED thd_sweep typical,slow_cold,fast_hot\n")
    output = tmp_path / "records.md"
    assert report.main(["thd-sweep", str(log), "--output", str(output)]) == 1
    text = output.read_text()
    assert "- thd_sweep at typical,slow_cold,fast_hot: signoff sim ended with an error" in text
    assert "- thd_sweep at slow_cold: no " in text
    assert "| THD at 10 mVpp (%) | 0.0010 | 0.0040 |" in text
    assert "slow_cold" in capsys.readouterr().err


def test_thd_sweep_section_with_a_garbled_run(tmp_path):
    log = sweep_run(tmp_path)
    path = tmp_path / "thd_sweep" / "spec" / "thd_sweep" / "fast_hot" / "command.log"
    path.write_text(path.read_text().replace("thd_1pct_reached = 1", "thd_1pct_reached = 0"))
    output = tmp_path / "records.md"
    assert report.main(["thd-sweep", str(log), "--output", str(output)]) == 2
    assert "disagrees with the sweep" in output.read_text()
    log.write_text(log.read_text().replace("elapsed 240 s", "elapsed some time"))
    assert report.main(["thd-sweep", str(log), "--output", str(output)]) == 2
    assert "cannot read 'elapsed some time'" in output.read_text()
    assert report.main(["thd-sweep", str(tmp_path / "none.log"), "--output", str(output)]) == 2
    assert "cannot read the log" in output.read_text()


@pytest.mark.parametrize("name, text, message", [
    ("values.csv", None, "missing"),
    ("table.md", None, "missing"),
    ("values.csv", "", "header"),
    ("table.md", "", "header"),
    ("values.csv", "row,where,value,unit,netlist\nf0_trimmed,typical,950,Hz,layout\n", "the configuration lacks"),
    ("table.md", "| Row | Limit |\n|---|---|\n", "header"),
])
def test_sections_need_signoffs_files(tmp_path, name, text, message):
    log = sweep_run(tmp_path)
    path = tmp_path / "thd_sweep" / "spec" / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    output = tmp_path / "records.md"
    assert report.main(["thd-sweep", str(log), "--output", str(output)]) == 2
    section = output.read_text().split("## THD against input amplitude", 1)[1]
    assert "The run could not be read, so this record has no result." in section
    assert message in section and "### Results" not in section


def mc_run(tmp_path, case="records_mc"):
    """An mc200 log over 3 samples, with signoff's files from the case and each sample's command.log."""
    spec = tmp_path / "mc200" / "spec"
    spec_files(spec, case)
    values = {row.where: row.value for row in report.read_run(
        spec.parent, report.bench_rows(report.read_config(report.CONFIG), "trim"), ["typical"])
        ["f0_trimmed_mismatch"].values}
    for sample in range(4):
        folder = spec / "trim" / ("typical" if sample == 0 else f"typical_sample_{sample}")
        folder.mkdir(parents=True)
        f0 = values.get(f"typical sample {sample}", 956.76)
        code = 17 if sample % 2 else 16
        (folder / "command.log").write_text(f"f16_hz = {900 + sample}\ncode = {code}\nf0_hz = {f0}\n")
    log = tmp_path / "mc200.log"
    log.write_text(
        f"$ signoff sim benches/records.toml trim --corner typical --samples 3 -j 2 --out {spec.parent}\n"
        "trim typical: f16_hz=900, code=16, f0_hz=956.76\n"
        f"Not a sign-off. Schematic of bias_tree, fdac, qdac, sf_buf; runs in {spec}\n"
        "elapsed 30 s\n")
    return log


@pytest.fixture
def three_samples(monkeypatch):
    monkeypatch.setitem(report.RECORDS, "mc200", report.RECORDS["mc200"]._replace(samples=3))


def test_mc200_section(tmp_path, three_samples):
    log = mc_run(tmp_path)
    output, csv = tmp_path / "records.md", tmp_path / "mc200.csv"
    assert report.main(["mc200", str(log), "--output", str(output), "--csv", str(csv)]) == 0
    text = output.read_text()
    assert "| Nominal run (no mismatch) | f16 900.00 Hz, code 16, f0 956.76 Hz |" in text
    assert "| Lowest | 930.25 Hz, sample 3 |" in text
    assert "| Highest | 984.00 Hz, sample 2 |" in text
    assert "| Mean of the trimmed f0 | 954.92 Hz |" in text
    assert "| signoff's row f0_trimmed_mismatch | met on the schematic (at least 915.84, at most 992.16) |" in text
    assert "| Code | 16 | 17 |" in text and "| Samples | 1 | 2 |" in text
    assert "| 1 to 3 | 950.50 | 984.00 | 930.25 |" in text
    assert csv.read_text().splitlines()[1:3] == ["sample,f16_hz,code,f0_hz", "1,901.0,17,950.5"]


def test_mc200_section_with_a_missed_row(tmp_path, three_samples):
    log = mc_run(tmp_path)
    table = tmp_path / "mc200" / "spec" / "table.md"
    table.write_text(table.read_text().replace("| 984 | Hz | typical sample 2 | 930.25 | 984 | met on the schematic |",
                                               "| 984 | Hz | typical sample 2 | 930.25 | 984 | missed on the schematic |"))
    log.write_text(log.read_text() + "FAILED trim typical\n")
    output = tmp_path / "records.md"
    assert report.main(["mc200", str(log), "--output", str(output)]) == 1
    text = output.read_text()
    assert "| signoff's row f0_trimmed_mismatch | missed on the schematic (at least 915.84, at most 992.16) |" in text
    assert "- trim at typical: signoff sim ended with an error" in text


def test_mc200_section_with_a_missing_sample(tmp_path, monkeypatch):
    monkeypatch.setitem(report.RECORDS, "mc200", report.RECORDS["mc200"]._replace(samples=4))
    log = mc_run(tmp_path)
    (tmp_path / "mc200" / "spec" / "trim" / "typical_sample_2" / "command.log").unlink()
    output = tmp_path / "records.md"
    assert report.main(["mc200", str(log), "--output", str(output)]) == 1
    text = output.read_text()
    assert "- values.csv holds samples 1 to 3 (3 of them) of f0_trimmed_mismatch, the record has 1 to 4" in text
    assert "- the command runs 3 samples, the record has 4" in text
    assert "- sample 2: no " in text
    assert "| Samples | 2 |" in text


def test_mc200_section_with_a_failed_sample(tmp_path, three_samples):
    log = mc_run(tmp_path)
    spec = tmp_path / "mc200" / "spec"
    values = spec / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if "sample" not in line))
    table = spec / "table.md"
    table.write_text(table.read_text().replace("| 984 | Hz | typical sample 2 | 930.25 | 984 | met on the schematic |",
                                               "|  | Hz |  |  |  | not measured |"))
    log.write_text(log.read_text() + "FAILED trim typical\n")
    output = tmp_path / "records.md"
    assert report.main(["mc200", str(log), "--output", str(output)]) == 1
    section = output.read_text()
    assert "- row f0_trimmed_mismatch: not measured" in section
    assert "- trim at typical: signoff sim ended with an error" in section
    assert "### Results" not in section


def test_mc200_section_with_a_row_missing_from_the_table(tmp_path, three_samples):
    log = mc_run(tmp_path)
    spec = tmp_path / "mc200" / "spec"
    table = spec / "table.md"
    table.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    values = spec / "values.csv"
    values.write_text("".join(line + "\n" for line in values.read_text().splitlines() if "sample" not in line))
    output = tmp_path / "records.md"
    assert report.main(["mc200", str(log), "--output", str(output)]) == 1
    assert "- row f0_trimmed_mismatch: not in table.md" in output.read_text()
    assert "### Results" not in output.read_text()


@pytest.mark.parametrize("change, message", [
    (lambda spec: (spec / "trim" / "typical_sample_3" / "command.log").write_text(
        "f16_hz = 903\ncode = 17\nf0_hz = 930.5\n"), "against 930.25 in values.csv"),
    (lambda spec: (spec / "values.csv").write_text((spec / "values.csv").read_text().replace(
        "typical sample 1,", "typical sample one,")), "names no sample"),
    (lambda spec: (spec / "values.csv").write_text((spec / "values.csv").read_text().replace("984.0", "948.0")),
     "is not in values.csv"),
])
def test_mc200_section_with_garbled_files(tmp_path, three_samples, change, message):
    log = mc_run(tmp_path)
    change(tmp_path / "mc200" / "spec")
    output = tmp_path / "records.md"
    assert report.main(["mc200", str(log), "--output", str(output)]) == 2
    assert message in output.read_text()


def single_run(tmp_path, bench, corners, files):
    """A log of one bench over some corners, with the given files in each corner's run folder."""
    spec = tmp_path / bench / "spec"
    spec_files(spec)
    lines = [f"$ signoff sim benches/records.toml {bench} --corner {','.join(corners)} -j 2 --out {spec.parent}"]
    for corner in corners:
        folder = spec / bench / corner
        folder.mkdir(parents=True)
        for name, text in files[corner].items():
            (folder / name).write_text(text)
    lines += [f"Not a sign-off. Schematic of bias_tree, fdac, qdac, sf_buf; runs in {spec}", "elapsed 60 s"]
    log = tmp_path / f"{bench}.log"
    log.write_text("\n".join(lines) + "\n")
    return log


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
    command = "f16_hz = 930.75\ncode = 17\nf0_hz = 956.76\ngain_f0 = 2.0\nvin_f0_nv_rthz = 500\nvin_band_uvrms = 15.2\n"
    return {"typical": {"command.log": command, "density.csv": "\n".join(density) + "\n",
                        "shares.csv": "\n".join(shares) + "\n"}}


def test_noise_density_section_and_csv(tmp_path):
    log = single_run(tmp_path, "noise_density", ["typical"], density_files())
    output, csv = tmp_path / "records.md", tmp_path / "noise_density.csv"
    assert report.main(["noise-density", str(log), "--output", str(output), "--csv", str(csv)]) == 0
    text = output.read_text()
    assert "| Input-referred density at f0 | 500 nV/rtHz |" in text
    assert "| 1000 | 1.9867 | 503 | 500 |" in text
    assert "| fold sinks | 100.00 | 75.00 | 0.00 |" in text
    assert "At f0 the fold sinks give the largest share, 75 %" in text
    rows = csv.read_text().splitlines()
    assert rows[1] == "freq_hz,vin_nv_rthz,vin_f0gain_nv_rthz,gain"
    assert rows[2].startswith("100.0000,8176.1")
    assert len(rows) == 2 + 101


def test_noise_density_section_rejects_shares_that_miss(tmp_path):
    log = single_run(tmp_path, "noise_density", ["typical"], density_files(shares_f0=(15, 70, 9.5, 0, 0, 0.3, 0.2, 0)))
    output = tmp_path / "records.md"
    assert report.main(["noise-density", str(log), "--output", str(output)]) == 2
    assert "do not add up to 100 %" in output.read_text()


OVERLOAD_FIGURES = ("f16_hz = 930.75\ncode = 17\nf0_q3_hz = 956.3\ndrop_ms = 20.914\nbp_low_mv = -214.7\n"
                    "bp_high_mv = 220.4\nlp_low_mv = -197.7\nlp_high_mv = -5.2\nout_overload_mvpp = 408.9\n"
                    "out_clean_mvpp = 29.2\ncompression_pct = 6.7\n")


def test_overload_section(tmp_path):
    files = {"typical": {"command.log": OVERLOAD_FIGURES + "overload_recovered = 1\noverload_recovery_ms = 5.228\n"
                         "linear_recovered = 1\nlinear_recovery_ms = 6.666\nrecord_after_drop_ms = 31.37\n"},
             "fast_hot": {"command.log": OVERLOAD_FIGURES + "overload_recovered = 0\nlinear_recovered = 1\n"
                          "linear_recovery_ms = 6.1\nrecord_after_drop_ms = 31.37\n"}}
    log = single_run(tmp_path, "overload", ["typical", "fast_hot"], files)
    output = tmp_path / "records.md"
    assert report.main(["overload", str(log), "--output", str(output)]) == 0
    text = output.read_text()
    assert "| Recovery after the drop | 5.23 ms | not within 31.4 ms |" in text
    assert "| lp from vcm, lowest and highest (mV) | -198 to -5 | -198 to -5 |" in text
    assert "At fast_hot the overloaded channel takes longer than the fifth-level burst" in text
    # a recovery flagged but not given
    path = tmp_path / "overload" / "spec" / "overload" / "typical" / "command.log"
    path.write_text(path.read_text().replace("overload_recovery_ms = 5.228\n", ""))
    assert report.main(["overload", str(log), "--output", str(output)]) == 2


def test_section_refuses_another_configuration(tmp_path):
    log = sweep_run(tmp_path)
    log.write_text(log.read_text().replace("benches/records.toml thd_sweep", "signoff/channel.toml thd_sweep"))
    output = tmp_path / "records.md"
    assert report.main(["thd-sweep", str(log), "--output", str(output)]) == 1
    assert "is not a signoff sim of thd_sweep in benches/records.toml" in output.read_text()
