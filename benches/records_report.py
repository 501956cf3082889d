#!/usr/bin/env python3
"""Write one record's section of doc/records.md, and its CSV, from the run folder of its make target."""

import argparse
import math
import re
import shlex
import sys
from collections import Counter, namedtuple
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import records  # noqa: E402
from crossings_report import RunError as ReportError  # noqa: E402
from crossings_report import bench_rows, read_config, read_run, table  # noqa: E402

ROOT = HERE.parent
CONFIG = ROOT / "benches" / "records.toml"
SCRIPT = "benches/records_report.py"
TARGET_HZ = 954.0

Record = namedtuple("Record", "target title bench corners samples")
RECORDS = {
    "mc200": Record("mc200", "Trim over 200 mismatch samples", "trim", ("typical",), 200),
    "thd-sweep": Record("thd-sweep", "THD against input amplitude", "thd_sweep",
                        ("typical", "slow_cold", "fast_hot"), 0),
    "noise-density": Record("noise-density", "Input-referred noise density", "noise_density", ("typical",), 0),
    "overload": Record("overload", "Overload and recovery", "overload", ("typical", "fast_hot"), 0),
}

COMMAND = re.compile(r"^\$ (.*)$")
ELAPSED = re.compile(r"^elapsed (\d+) s$")
FAILED = re.compile(r"^FAILED (\S+) (\S+)$")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
SAMPLE = re.compile(r"^typical sample (\d+)$")

INTRO = """\
# Records outside CI

The channel is trimmed once, by one AC reading of f0 at code 16 and the ratio table model/trim_table.csv, and
then runs at its trimmed frequency code with one of four Q codes. CI judges the rows of
signoff/channel.limits.toml at five corners. The four records below take too long for CI, so we run them with
their own make targets and keep the results here.

Every record simulates the channel as signoff/channel.toml does, each block from its layout where it has one.
benches/records.toml includes signoff/channel.toml whole and adds only the benches of benches/records.py, which
build their decks as the channel benches of benches/channel.py do: 100 kOhm sources on in and vcm, 2 pF on out,
and the wire loads of cells/wire_loads.spice between the blocks. Each section is rewritten by its own target from the run folder that
its `signoff sim` leaves in build/records/, so the sections may come from different runs. Row values and verdicts
are signoff's, from the spec/values.csv and spec/table.md of that folder. The sweeps and per-sample figures are
the benches' own files in the folder of each corner and sample.
"""

PENDING = "Not run yet. `make {target}` writes this section."


# Log of a make target

class Run:
    def __init__(self):
        self.commands = []
        self.failed = []
        self.seconds = 0
        self.folder = None
        self.verdicts = {}
        self.failures = []


def parse_log(text, source="log"):
    """The command, wall time and FAILED lines that the make target adds to signoff's output."""
    run = Run()
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.rstrip()
        match = COMMAND.match(line)
        if match:
            run.commands.append(match[1])
        elif line.startswith("elapsed"):
            match = ELAPSED.match(line)
            if not match:
                raise ReportError(f"{source}:{number}: cannot read {line!r}")
            run.seconds += int(match[1])
        elif line.startswith("FAILED"):
            match = FAILED.match(line)
            if not match:
                raise ReportError(f"{source}:{number}: cannot read {line!r}")
            run.failed.append((match[1], match[2]))
    if len(run.commands) != 1:
        raise ReportError(f"{source}: {len(run.commands)} commands in the log, expected one")
    return run


def check_command(record, command):
    """The run folder that the command names with --out, and what differs from the record's own run."""
    try:
        words = shlex.split(command)
    except ValueError as error:
        raise ReportError(f"cannot read the command {command!r}: {error}") from None
    options = {}
    for index, word in enumerate(words):
        if word.startswith("--"):
            options[word] = words[index + 1] if index + 1 < len(words) else ""
    if not options.get("--out"):
        raise ReportError(f"the command {command!r} names no run folder with --out")
    failures = []
    if words[1:4] != ["sim", "benches/records.toml", record.bench]:
        failures.append(f"the command {command!r} is not a signoff sim of {record.bench} in benches/records.toml")
    if options.get("--corner") != ",".join(record.corners):
        failures.append(f"the command runs the corners {options.get('--corner')}, the record has "
                        f"{','.join(record.corners)}")
    if record.samples and options.get("--samples") != str(record.samples):
        failures.append(f"the command runs {options.get('--samples')} samples, the record has {record.samples}")
    if "--schematic" in options:
        failures.append("the command simulates the schematic of the core")
    return Path(options["--out"]), failures


def read_figures(path):
    """name = number lines of a bench's command.log; any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: cannot read {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {match[1]} is {match[2]}")
        if match[1] in figures:
            raise ReportError(f"{path}:{number}: {match[1]} printed twice")
        figures[match[1]] = value
    if not figures:
        raise ReportError(f"{path} holds no figure")
    return figures


def need(figures, name, where):
    if name not in figures:
        raise ReportError(f"{where} has no {name}")
    return figures[name]


def corner_figures(record, run):
    """corner -> the figures of its command.log; a corner without one is a failure."""
    found = {}
    for corner in record.corners:
        path = run.folder / "spec" / record.bench / corner / "command.log"
        if path.is_file():
            found[corner] = read_figures(path), path
        else:
            run.failures.append(f"{record.bench} at {corner}: no {path}")
    return found


def corner_words(corner, config):
    """The corner as the configuration sets it: process, supply, temperature and passives."""
    found = [entry for entry in config["corner"] if entry["name"] == corner]
    if len(found) != 1:
        raise ReportError(f"the configuration has no corner {corner}")
    entry = found[0]
    passives = f", {entry['res']} R and {entry['cap']} C" if "res" in entry else ""
    return f"{corner} ({entry['process']}, {entry['vdd']:.2f} V, {entry['temp']} C{passives})"


def netlist_words(record, config):
    """The bench's cells, drawn ones from their extraction and the others from their schematics."""
    found = [entry for entry in config["bench"] if entry["name"] == record.bench]
    if len(found) != 1:
        raise ReportError(f"the configuration has no bench {record.bench}")
    cells = found[0].get("cell", [])
    drawn = [entry["name"] for entry in config["cell"] if entry.get("layout") and entry["name"] in cells]
    plain = [name for name in cells if name not in drawn]
    parts = [f"{words(drawn)} extracted from {'its layout' if len(drawn) == 1 else 'their layouts'}"] if drawn else []
    parts += [f"{words(plain)} from {'its schematic' if len(plain) == 1 else 'their schematics'}"] if plain else []
    return ", ".join(parts) or "none named"


# Tables

def words(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def run_table(record, run, config):
    corners = ", ".join(corner_words(corner, config) for corner in record.corners)
    if not run.seconds:
        wall = "not logged"
    else:
        wall = f"{run.seconds} s" if run.seconds < 120 else f"{run.seconds / 60:.1f} min"
    rows = [["Make target", f"`make {record.target}`"],
            ["Configuration", "benches/records.toml"],
            ["Corners" if len(record.corners) > 1 else "Corner", corners],
            ["Netlist", netlist_words(record, config)],
            ["Run folder", str(run.folder)],
            ["Wall time", wall]]
    rows += [["Command", f"`{command}`"] for command in run.commands]
    return table(["Run", ""], rows)


# mc200

def mc_statistics(f0_by_sample):
    """Mean, sample standard deviation, and the lowest and highest with their samples."""
    if len(f0_by_sample) < 2:
        raise ReportError(f"{len(f0_by_sample)} samples are too few for a spread")
    samples = sorted(f0_by_sample)
    values = np.array([f0_by_sample[sample] for sample in samples])
    lowest = samples[int(np.argmin(values))]
    highest = samples[int(np.argmax(values))]
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "lowest": (f0_by_sample[lowest], lowest), "highest": (f0_by_sample[highest], highest)}


def sample_values(verdict):
    """sample -> value of a mismatch row, from its lines in values.csv."""
    found = {}
    for value in verdict.values:
        match = SAMPLE.match(value.where)
        if not match:
            raise ReportError(f"values.csv: {value.where!r} names no sample of the typical corner")
        if int(match[1]) in found:
            raise ReportError(f"values.csv: sample {match[1]} is there twice")
        found[int(match[1])] = value.value
    return found


def section_mc200(record, run, csv_path, config):
    lines = ["Each mismatch sample of the kit at the typical corner is trimmed as model/trim.py does it. One AC "
             "reading of f0 at code 16 and Q code 2 picks the code from the table, and f0 is then measured at that "
             "code and Q code 2. This is the channel's own trim bench, run with 200 samples in place of the 20 of "
             "CI. signoff draws the samples with fixed seeds, so a sample keeps its number from run to run. The "
             "trimmed f0 of every sample is signoff's value of the row f0_trimmed_mismatch, and its f16 and code "
             "come from the bench's command.log in the folder of that sample.", ""]
    lines += run_table(record, run, config) + [""]
    nominal, spread = (run.verdicts.get(name) for name in ("f0_trimmed", "f0_trimmed_mismatch"))
    if not nominal or not spread or nominal.worst is None or spread.worst is None:
        return lines

    f0s = sample_values(spread)
    if sorted(f0s) != list(range(1, record.samples + 1)):
        run.failures.append(f"values.csv holds samples {min(f0s)} to {max(f0s)} ({len(f0s)} of them) of "
                            f"f0_trimmed_mismatch, the record has 1 to {record.samples}")
    samples = {}
    for sample, f0 in sorted(f0s.items()):
        where = run.folder / "spec" / record.bench / f"typical_sample_{sample}" / "command.log"
        if not where.is_file():
            run.failures.append(f"sample {sample}: no {where}")
            continue
        figures = read_figures(where)
        if not math.isclose(need(figures, "f0_hz", where), f0, rel_tol=1e-9):
            raise ReportError(f"sample {sample}: f0 {figures['f0_hz']} in {where} against {f0} in values.csv")
        samples[sample] = (need(figures, "f16_hz", where), need(figures, "code", where), f0)
    if not samples:
        return lines

    path = run.folder / "spec" / record.bench / "typical" / "command.log"
    head = read_figures(path)
    stats = mc_statistics({sample: entry[2] for sample, entry in samples.items()})
    codes = Counter(int(entry[1]) for entry in samples.values())
    f16 = np.array([entry[0] for entry in samples.values()])
    lines += ["### Results", ""]
    lines += table(["Figure", "Value"], [
        ["Samples", len(samples)],
        ["Nominal run (no mismatch)", f"f16 {need(head, 'f16_hz', path):.2f} Hz, code {int(need(head, 'code', path))}"
                                      f", f0 {nominal.worst.value:.2f} Hz"],
        ["Mean of the trimmed f0", f"{stats['mean']:.2f} Hz"],
        ["Sigma (sample standard deviation)", f"{stats['sigma']:.2f} Hz"],
        ["Lowest", f"{stats['lowest'][0]:.2f} Hz, sample {stats['lowest'][1]}"],
        ["Highest", f"{stats['highest'][0]:.2f} Hz, sample {stats['highest'][1]}"],
        ["f16 before trim", f"{f16.mean():.1f} Hz mean, {f16.std(ddof=1):.1f} Hz sigma, "
                            f"{f16.min():.1f} to {f16.max():.1f} Hz"],
        ["signoff's row f0_trimmed", f"{nominal.status} ({nominal.limit})"],
        ["signoff's row f0_trimmed_mismatch", f"{spread.status} ({spread.limit})"],
    ])
    lines += ["", "Codes chosen by the trim:", ""]
    chosen = sorted(codes)
    lines += table(["Code", *map(str, chosen)], [["Samples", *(codes[code] for code in chosen)]])
    lines += ["", "Trimmed f0 of every sample in Hz, ten samples a row:", ""]
    ordered = sorted(samples)
    rows = []
    for start in range(0, len(ordered), 10):
        group = ordered[start:start + 10]
        rows.append([f"{group[0]} to {group[-1]}", *(f"{samples[sample][2]:.2f}" for sample in group)])
    lines += table(["Samples", *(f"+{offset}" for offset in range(10))], rows)
    if csv_path:
        text = [f"# Generated by {SCRIPT} from {run.commands[0]}", "sample,f16_hz,code,f0_hz"]
        text += [f"{sample},{samples[sample][0]},{int(samples[sample][1])},{samples[sample][2]}"
                 for sample in ordered]
        Path(csv_path).write_text("\n".join(text) + "\n")
        lines += ["", f"The same figures are written to {csv_path}."]
    return lines


# thd-sweep

def sweep_points(figures, where):
    """(amplitude in mVpp, THD in %) from a thd_sweep run's figures, in rising amplitude."""
    points = []
    for name, value in figures.items():
        match = re.match(r"^thd_(\d+)mvpp_pct$", name)
        if match:
            points.append((int(match[1]), value))
    if len(points) != len(records.SWEEP_MVPP):
        raise ReportError(f"{where} holds {len(points)} amplitudes, the sweep has {len(records.SWEEP_MVPP)}")
    return sorted(points)


def section_thd_sweep(record, run, csv_path, config):
    lines = ["The channel is trimmed and set to Q code 0, and f0 of that Q code is measured at each corner. A sine "
             "at that f0 drives the source through the 100 kOhm resistor, one amplitude after the other in one "
             f"ngspice deck. Each amplitude runs {records.SWEEP_SETTLE_PERIODS + records.SWEEP_PERIODS} periods at "
             f"{records.SWEEP_STEPS} steps a period, and THD at out is taken from harmonics 2 to 9 over the last "
             f"{records.SWEEP_PERIODS} whole periods, as the thd bench of CI takes it at 50 mVpp. The amplitude "
             f"at {records.THD_LEVEL_PCT:g} % THD is interpolated between the two sweep points around it, on log "
             "amplitude and log THD.", ""]
    lines += run_table(record, run, config) + [""]

    sweeps = {}
    heads = {}
    for corner, (figures, where) in corner_figures(record, run).items():
        points = sweep_points(figures, where)
        crossing = records.thd_crossing([a for a, _ in points], [t for _, t in points])
        printed = need(figures, "thd_1pct_reached", where)
        if printed != int(crossing.status == "inside") or (
                crossing.amplitude is not None and abs(need(figures, "thd_1pct_mvpp", where) - crossing.amplitude)
                > 0.01):
            raise ReportError(f"{where}: the bench's 1 % point disagrees with the sweep it printed")
        sweeps[corner] = points
        heads[corner] = (figures, crossing)

    if sweeps:
        corners = [corner for corner in record.corners if corner in sweeps]
        lines += ["### Results", ""]
        rows = [["Trimmed code", *(int(heads[c][0]["code"]) for c in corners)],
                ["f0 at Q code 0 (Hz)", *(f"{heads[c][0]['f0_q0_hz']:.1f}" for c in corners)]]
        for index, amplitude in enumerate(records.SWEEP_MVPP):
            rows.append([f"THD at {amplitude} mVpp (%)", *(f"{sweeps[c][index][1]:.4f}" for c in corners)])
        top = records.SWEEP_MVPP[-1]
        rows.append([f"Amplitude at {records.THD_LEVEL_PCT:g} % THD",
                     *(f"{heads[c][1].amplitude:.1f} mVpp" if heads[c][1].status == "inside" else
                       f"not reached up to {top} mVpp" if heads[c][1].status == "not reached" else
                       f"below {records.SWEEP_MVPP[0]} mVpp" for c in corners)])
        lines += table(["", *corners], rows)
        unreached = [c for c in corners if heads[c][1].status == "not reached"]
        if unreached:
            lines += ["", f"THD stays below {records.THD_LEVEL_PCT:g} % over the whole sweep at "
                      f"{words(unreached)}, so the {records.THD_LEVEL_PCT:g} % point lies above {top} mVpp there "
                      "and is not given."]
        if csv_path:
            text = [f"# Generated by {SCRIPT} from the runs of make {record.target}",
                    "corner,amplitude_mvpp,thd_pct"]
            text += [f"{corner},{amplitude},{thd}" for corner in corners for amplitude, thd in sweeps[corner]]
            Path(csv_path).write_text("\n".join(text) + "\n")
            lines += ["", f"The sweep is written to {csv_path}."]
    return lines


# noise-density

DENSITY_POINTS_HZ = (100, 200, 300, 500, 700, 1000, 1500, 2000, 3000, 5000, 10000)


def read_csv(path, header):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0].split(",") != header:
        raise ReportError(f"{path}: expected the header {','.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(header):
            raise ReportError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        rows.append(fields)
    if not rows:
        raise ReportError(f"{path} has no rows")
    return rows


def numbers(rows, path):
    try:
        table_ = np.array(rows, dtype=float)
    except ValueError:
        raise ReportError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table_)):
        raise ReportError(f"{path}: a value is not finite")
    return table_


def section_noise_density(record, run, csv_path, config):
    lines = ["ngspice's noise analysis gives the density at out, trimmed and at Q code 2, and we refer it to the "
             "source in two ways. Divided by the gain at each frequency it is the density of a source that would "
             "give the same output. Divided by the gain at f0 it is the output density scaled to the centre of "
             "the band, which is how the noise row of CI integrates it. The share of a device class is its part "
             "of the output noise power, summed from ngspice's contribution of every noisy device.", "",
             "The extraction renames the core's transistors, so they are classed by their terminals, and the "
             "count of each class must equal the schematic's, each instance counted m times. Input pairs have their "
             "bulk on a signal well, fold sinks their gate on vbn or vbnq, tails on vtail or vtailq and cascodes on "
             "vcasp or vcasn, and mirrors are gated from inside the core. The cascodes include the tail cascode of "
             "each OTA.", ""]
    lines += run_table(record, run, config) + [""]
    found = corner_figures(record, run)
    if "typical" in found:
        figures, where = found["typical"]
        folder = where.parent
        path = folder / "density.csv"
        density = numbers(read_csv(path, ["freq_hz", "gain", "onoise_nv_rthz", "vin_nv_rthz",
                                          "vin_f0gain_nv_rthz"]), path)
        if np.any(np.diff(density[:, 0]) <= 0) or density[0, 0] > 100.1 or density[-1, 0] < 9990:
            raise ReportError(f"{path} does not rise from 100 Hz to 10 kHz")
        path = folder / "shares.csv"
        share_rows = read_csv(path, ["class", "share_100hz_pct", "share_f0_pct", "share_10khz_pct"])
        if [row[0] for row in share_rows] != list(records.NOISE_CLASSES):
            raise ReportError(f"{path} does not list the classes {', '.join(records.NOISE_CLASSES)}")
        shares = numbers([row[1:] for row in share_rows], path)
        if np.any(np.abs(shares.sum(axis=0) - 100) > 0.05):
            raise ReportError(f"{path}: the shares do not add up to 100 %")

        f0 = need(figures, "f0_hz", folder / "command.log")
        lines += ["### Results", ""]
        lines += table(["Figure", "Value"], [
            ["Trimmed code", int(need(figures, "code", folder))],
            ["f0 at Q code 2", f"{f0:.1f} Hz"],
            ["Gain at f0, source to out", f"{need(figures, 'gain_f0', folder):.3f}"],
            ["Input-referred density at f0", f"{need(figures, 'vin_f0_nv_rthz', folder):.0f} nV/rtHz"],
            ["Over 600 to 1520 Hz with the gain at f0, as the noise row takes it",
             f"{need(figures, 'vin_band_uvrms', folder):.1f} uVrms"],
        ])
        lines += ["", "Input-referred density in nV/rtHz at points of the sweep (50 points a decade):", ""]
        rows = []
        for target in DENSITY_POINTS_HZ:
            index = int(np.argmin(np.abs(np.log(density[:, 0] / target))))
            freq, gain, _, vin, vin_f0 = density[index]
            rows.append([f"{freq:.0f}", f"{gain:.4f}", f"{vin:.0f}", f"{vin_f0:.0f}"])
        lines += table(["Frequency (Hz)", "Gain", "Over the gain there", "Over the gain at f0"], rows)
        lines += ["", "Share of the output noise power by device class, in %:", ""]
        rows = [[records.NOISE_CLASSES[row[0]], *(f"{value:.2f}" for value in shares[index])]
                for index, row in enumerate(share_rows)]
        lines += table(["Class", "100 Hz", f"f0 ({f0:.0f} Hz)", "10 kHz"], rows)
        lines += ["", "The DACs and bias tree are fdac, qdac and bias_tree, and the 100 kOhm sources are the "
                  "bench's resistors on in and vcm."]
        largest = int(np.argmax(shares[:, 1]))
        lines += ["", f"At f0 the {records.NOISE_CLASSES[share_rows[largest][0]]} give the largest share, "
                  f"{shares[largest, 1]:.0f} % of the output noise power."]
        if csv_path:
            text = [f"# Generated by {SCRIPT} from {run.commands[0]}",
                    "freq_hz,vin_nv_rthz,vin_f0gain_nv_rthz,gain"]
            text += [f"{freq:.4f},{vin:.6g},{vin_f0:.6g},{gain:.6g}" for freq, gain, _, vin, vin_f0 in density]
            Path(csv_path).write_text("\n".join(text) + "\n")
            lines += ["", f"The whole sweep is written to {csv_path}."]
    return lines


# overload

def section_overload(record, run, csv_path, config):
    period_ms = 1e3 / TARGET_HZ
    lines = [f"The channel is trimmed and set to Q code {records.OVERLOAD_QCODE}, and the vertical PNPs of the "
             "input pairs are attached as in the startup bench. The source gives a tone at f0 of that Q code, "
             f"{records.OVERLOAD_MVPP} mVpp from time 0 to the first zero crossing at or after "
             f"{records.OVERLOAD_MS} ms, then {records.SMALL_MVPP} mVpp for {records.RECOVERY_PERIODS} more "
             f"periods. The transient step is held at 1/{records.OVERLOAD_STEPS} of a period. bp and lp are taken "
             "against v(vcm) over the overload.", "",
             f"We call the channel recovered at the end of the first window of {records.WINDOW_PERIODS} whole "
             f"periods, started after the drop, from which the {records.SMALL_MVPP} mVpp tone at out stays within "
             f"{records.RECOVERY_TOLERANCE * 100:g} % of a clean {records.SMALL_MVPP} mVpp run in the same window. "
             f"The windows move on by 1/{records.WINDOW_STEPS} period, so the recovery never reads less than "
             f"{records.WINDOW_PERIODS} periods (about {records.WINDOW_PERIODS * period_ms:.1f} ms). The same "
             f"burst at a fifth of the level ({records.OVERLOAD_MVPP / records.LINEAR_SCALE:g} mVpp, then "
             f"{records.SMALL_MVPP / records.LINEAR_SCALE:g} mVpp) is measured against its own clean run and "
             "shows how long the filter itself rings down.", ""]
    lines += run_table(record, run, config) + [""]
    results = {}
    for corner, (figures, where) in corner_figures(record, run).items():
        results[corner] = figures
        for name in ("code", "f0_q3_hz", "drop_ms", "bp_low_mv", "bp_high_mv", "lp_low_mv", "lp_high_mv",
                     "out_overload_mvpp", "out_clean_mvpp", "compression_pct", "overload_recovered",
                     "linear_recovered", "record_after_drop_ms"):
            need(results[corner], name, where)

    def recovery(figures, name):
        if figures[f"{name}_recovered"]:
            return f"{need(figures, f'{name}_recovery_ms', name):.2f} ms"
        return f"not within {figures['record_after_drop_ms']:.1f} ms"

    if results:
        corners = [corner for corner in record.corners if corner in results]
        rows = [
            ["Trimmed code", *(int(results[c]["code"]) for c in corners)],
            ["f0 at Q code 3 (Hz)", *(f"{results[c]['f0_q3_hz']:.1f}" for c in corners)],
            ["Drop to the small tone (ms)", *(f"{results[c]['drop_ms']:.2f}" for c in corners)],
            ["bp from vcm, lowest and highest (mV)",
             *(f"{results[c]['bp_low_mv']:+.0f} to {results[c]['bp_high_mv']:+.0f}" for c in corners)],
            ["lp from vcm, lowest and highest (mV)",
             *(f"{results[c]['lp_low_mv']:+.0f} to {results[c]['lp_high_mv']:+.0f}" for c in corners)],
            ["Tone at out, last 4 periods of the overload (mVpp)",
             *(f"{results[c]['out_overload_mvpp']:.0f}" for c in corners)],
            ["Tone at out, clean small-signal run (mVpp)", *(f"{results[c]['out_clean_mvpp']:.1f}" for c in corners)],
            ["Gain in the overload below the small-signal gain (%)",
             *(f"{results[c]['compression_pct']:.1f}" for c in corners)],
            ["Recovery after the drop", *(recovery(results[c], "overload") for c in corners)],
            ["Ring-down of the fifth-level burst", *(recovery(results[c], "linear") for c in corners)],
        ]
        lines += ["### Results", ""]
        lines += table(["", *corners], rows)
        slack = 1e3 / TARGET_HZ / records.WINDOW_STEPS
        slower = [c for c in corners if not results[c]["overload_recovered"] or (
            results[c]["linear_recovered"]
            and results[c]["overload_recovery_ms"] > results[c]["linear_recovery_ms"] + slack)]
        if slower:
            lines += ["", f"At {words(slower)} the overloaded channel takes longer than the fifth-level burst, so "
                      "the overload itself holds the channel off its small-signal gain there."]
        else:
            lines += ["", "At every corner the overloaded channel is back no later than the fifth-level burst, so "
                      "the overload adds nothing to the filter's own ring-down."]
    return lines


SECTIONS = {"mc200": section_mc200, "thd-sweep": section_thd_sweep, "noise-density": section_noise_density,
            "overload": section_overload}


# Document

def split_document(text):
    """Title -> body of each record's section in an existing document; other headings are an error."""
    titles = {record.title for record in RECORDS.values()}
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("## "):
            title = line[3:].strip()
            if title not in titles:
                raise ReportError(f"the document has a section {title!r} that no record writes")
            if title in sections:
                raise ReportError(f"the document has the section {title!r} twice")
            current = title
            sections[current] = []
        elif current is not None:
            sections[current].append(line)
    return {title: "\n".join(body).strip("\n") for title, body in sections.items()}


def document(old_text, name, body):
    sections = split_document(old_text) if old_text else {}
    sections[RECORDS[name].title] = body
    lines = [f"*Generated by {SCRIPT}. Each section is written from its own run, as its first line says. Edit the "
             "generator, not this file.*", "", INTRO]
    for record in RECORDS.values():
        lines += [f"## {record.title}", "", sections.get(record.title) or PENDING.format(target=record.target), ""]
    return "\n".join(lines).rstrip() + "\n"


def read_section(record, log_path, csv_path):
    """The section's lines and its failures; a file that cannot be read raises ReportError."""
    try:
        text = Path(log_path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read the log: {error}") from None
    run = parse_log(text, str(log_path))
    run.failures += [f"{bench} at {corners}: signoff sim ended with an error" for bench, corners in run.failed]
    run.folder, differences = check_command(record, run.commands[0])
    run.failures += differences
    try:
        config = read_config(CONFIG)
        run.verdicts = read_run(run.folder, bench_rows(config, record.bench), record.corners)
    except ReportError as error:
        raise ReportError("; ".join([*run.failures, str(error)])) from None
    run.failures += [f"row {name}: {verdict.status}" for name, verdict in run.verdicts.items()
                     if verdict.kind == "failed"]
    lines = SECTIONS[record.target](record, run, csv_path, config)
    return lines, run.failures


def section(name, log_path, csv_path, command):
    record = RECORDS[name]
    head = [f"*Written by `{command}` from {log_path}, the log of `make {record.target}`, and the run folder that "
            "its command names.*", ""]
    readable = True
    try:
        lines, failures = read_section(record, log_path, csv_path)
    except ReportError as error:
        lines, failures, readable = ["The run could not be read, so this record has no result."], [str(error)], False
    while lines and not lines[-1]:
        lines.pop()
    if failures:
        lines += ["", "### Failures", "", *(f"- {failure}" for failure in failures)]
    return "\n".join(head + lines), failures, readable


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=sorted(RECORDS))
    parser.add_argument("log")
    parser.add_argument("--output", help="the document to write this record's section into")
    parser.add_argument("--csv", help="where to write the record's figures as CSV")
    args = parser.parse_args(argv)
    command = shlex.join(["python3", SCRIPT, args.record, args.log]
                         + (["--output", args.output] if args.output else [])
                         + (["--csv", args.csv] if args.csv else []))
    try:
        body, failures, readable = section(args.record, args.log, args.csv, command)
        if args.output:
            output = Path(args.output)
            old = output.read_text() if output.is_file() else ""
            output.write_text(document(old, args.record, body))
        else:
            sys.stdout.write(body + "\n")
    except ReportError as error:
        print(f"records_report: {error}", file=sys.stderr)
        return 2
    for failure in failures:
        print(f"records_report: {failure}", file=sys.stderr)
    if not readable:
        return 2
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
