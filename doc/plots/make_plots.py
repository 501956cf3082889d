#!/usr/bin/env python3
"""Datasheet plots of the band-pass channel, each drawn from the values of a named run."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable, NamedTuple

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = "doc/plots/make_plots.py"
PLOT_DIR = ROOT / "doc" / "plots"
RUN_DIR = Path("build/plots")
CONFIG = "signoff/channel.toml"
NOISE_CSV = Path("build/records/noise_density.csv")
THD_CSV = Path("build/records/thd_sweep.csv")
DRAWN = ["bpf_core", "fdac", "qdac", "bias_tree", "sf_buf", "slice_kick"]

CORNERS = ["typical", "slow_cold", "fast_hot", "slow_cold_caplow", "fast_hot_lowvdd_caphigh"]
THD_CORNERS = ["typical", "slow_cold", "fast_hot"]
CODES = 32
Q_CODES = 4
TARGET_HZ = 954.0
TOLERANCE = 0.04
THD_LIMIT_PCT = 1.0
NOISE_SPAN_HZ = (100.0, 10e3)
MAX_PNG_BYTES = 150_000
DPI = 100

# sky130 drawing layers, bottom to top; a block may leave out all but the first three after nwell
LAYERS = [
    ("nwell", 64, 20, "#9cc59c"),
    ("diff", 65, 20, "#2e8b57"),
    ("poly", 66, 20, "#d62728"),
    ("met1", 68, 20, "#1f77b4"),
    ("met2", 69, 20, "#9467bd"),
    ("met3", 70, 20, "#17becf"),
    ("capm", 89, 44, "#ff7f0e"),
    ("met4", 71, 20, "#8c564b"),
]
REQUIRED_LAYERS = ("diff", "poly", "met1")


class PlotError(Exception):
    pass


# Runs

class Run(NamedTuple):
    bench: str
    corner: str
    config: str = CONFIG

    @property
    def name(self):
        prefix = "" if self.config == CONFIG else f"{Path(self.config).stem}_"
        return f"{prefix}{self.bench}_{self.corner}"

    @property
    def out(self):
        return RUN_DIR / self.name

    def command(self):
        return ["signoff", "sim", self.config, self.bench, "--corner", self.corner]

    def full_command(self):
        # the mismatch rows would add 20 samples to some benches, and the plots use the nominal run
        return self.command() + ["--samples", "0", "-j", "1", "--out", str(self.out)]

    def text(self):
        return " ".join(self.command())

    def folder(self, root=ROOT):
        return Path(root) / self.out / "spec" / self.bench / self.corner


def make_run(run):
    """One signoff sim into build/plots; its printout goes to build/plots/NAME.log."""
    (ROOT / RUN_DIR).mkdir(parents=True, exist_ok=True)
    log = ROOT / RUN_DIR / f"{run.name}.log"
    print(f"running {' '.join(run.full_command())}", flush=True)
    done = subprocess.run(run.full_command(), cwd=ROOT, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if not measured(done.stdout + done.stderr, done.returncode):
        tail = "\n".join((done.stdout + done.stderr).strip().splitlines()[-5:])
        raise PlotError(f"'{' '.join(run.full_command())}' exited with {done.returncode}:\n{tail}")


def measured(text, returncode):
    """Whether a signoff sim measured every row: it passed, or it exited 1 only because a row was missed. The bank
    has rows that stand in signoff/pending, and a missed row still leaves its run's files for a plot."""
    if returncode == 0:
        return True
    rows = [line for line in text.splitlines() if line.startswith("row ")]
    return (returncode == 1 and bool(rows) and "exited with" not in text
            and all(", met" in line or ", missed" in line for line in rows))


def make_runs(runs, workers=2):
    """Each run once, two at a time; the runs that failed, each with its message."""
    failed = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {run: pool.submit(make_run, run) for run in runs}
        for run, future in futures.items():
            try:
                future.result()
            except (PlotError, OSError) as error:
                failed[run] = str(error)
    return failed


# Readers

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_text(path, maker=None):
    path = Path(path)
    if not path.is_file():
        hint = f"; `{maker}` writes it" if maker else ""
        raise PlotError(f"{path} is missing{hint}")
    return path.read_text(errors="replace")


def read_figures(path, names):
    """Values of 'name = number' lines of a bench's command.log; each name exactly once."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise PlotError(f"{path}:{number}: {match[1]} is printed twice")
        try:
            value = float(match[2])
        except ValueError:
            raise PlotError(f"{path}:{number}: {match[1]} is not a number: {match[2]!r}") from None
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: {match[1]} is {match[2]}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path}: no {', '.join(missing)}")
    return found


def read_code(path, figures):
    value = figures["code"]
    if value != int(value) or not 0 <= value < CODES:
        raise PlotError(f"{path}: code {value:g} is not a frequency code")
    return int(value)


def read_codes(folder):
    """f0 at codes 0 to 31 from a codes run."""
    sys.path.insert(0, str(ROOT))
    from model.make_trim_table import parse_codes

    path = Path(folder) / "command.log"
    try:
        return parse_codes(read_text(path), str(path))
    except ValueError as error:
        raise PlotError(str(error)) from None


class Trim(NamedTuple):
    f16_hz: float
    code: int
    f0_hz: float


def read_trim(folder):
    path = Path(folder) / "command.log"
    figures = read_figures(path, ["f16_hz", "code", "f0_hz"])
    return Trim(figures["f16_hz"], read_code(path, figures), figures["f0_hz"])


class QSweeps(NamedTuple):
    code: int
    q: list
    responses: list


def read_q(folder):
    """The trimmed code, Q at each Q code, and the four AC sweeps of a q run."""
    sys.path.insert(0, str(ROOT))
    from model import measure

    path = Path(folder) / "command.log"
    figures = read_figures(path, ["code"] + [f"q_code{qcode}" for qcode in range(Q_CODES)])
    responses = []
    for qcode in range(Q_CODES):
        path = Path(folder) / f"ac{qcode}.txt"
        try:
            columns = measure.read_wrdata(path, complex=True)
        except ValueError as error:
            raise PlotError(str(error)) from None
        if len(columns) != 2:
            raise PlotError(f"{path}: expected one complex vector, found {len(columns) - 1}")
        responses.append(columns)
    return QSweeps(read_code(path, figures), [figures[f"q_code{qcode}"] for qcode in range(Q_CODES)], responses)


class Startup(NamedTuple):
    time: object
    out: object
    bp: object
    lp: object
    vcm: object
    settle_ms: float


def read_startup(folder):
    sys.path.insert(0, str(ROOT))
    from model import measure

    path = Path(folder) / "startup.txt"
    try:
        columns = measure.read_wrdata(path)
    except ValueError as error:
        raise PlotError(str(error)) from None
    if len(columns) != 5:
        raise PlotError(f"{path}: expected time, out, bp, lp and vcm, found {len(columns)} columns")
    settle = read_figures(Path(folder) / "command.log", ["settle_ms"])["settle_ms"]
    return Startup(*columns, settle)


def read_table(path, columns, maker):
    """(line number, fields) of each row of a CSV file, in the order of columns, which its header must name.

    Other columns may stand beside them, and '#' lines above the header."""
    lines = read_text(path, maker).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    if start == len(lines):
        raise PlotError(f"{path} is empty")
    header = [field.strip() for field in next(csv.reader([lines[start]]))]
    missing = [name for name in columns if header.count(name) != 1]
    if missing:
        raise PlotError(f"{path}: the header {lines[start]!r} does not name {', '.join(missing)} once")
    picks = [header.index(name) for name in columns]
    rows = []
    for number, fields in enumerate(csv.reader(lines[start + 1:]), start=start + 2):
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        rows.append((number, [fields[pick].strip() for pick in picks]))
    if not rows:
        raise PlotError(f"{path} has no rows")
    return rows


def number(path, line, name, text, minimum=None, strict=True):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{path}:{line}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line}: {name} is {text}")
    if minimum is not None and (value <= minimum if strict else value < minimum):
        raise PlotError(f"{path}:{line}: {name} of {value:g} is out of range")
    return value


def read_noise_density(path=NOISE_CSV):
    """(freq_hz, vin_nv_rthz) lists over at least 100 Hz to 10 kHz, rising in frequency."""
    freq, density = [], []
    for line, (freq_text, density_text) in read_table(path, ["freq_hz", "vin_nv_rthz"], "make noise-density"):
        value = number(path, line, "freq_hz", freq_text, 0)
        if freq and value <= freq[-1]:
            raise PlotError(f"{path}:{line}: frequency {value:g} Hz does not rise")
        freq.append(value)
        density.append(number(path, line, "vin_nv_rthz", density_text, 0))
    low, high = NOISE_SPAN_HZ
    # a small slack, because a logarithmic sweep may land a hair inside its end points
    if freq[0] > low * 1.001 or freq[-1] < high * 0.999:
        raise PlotError(f"{path} spans {freq[0]:g} to {freq[-1]:g} Hz, not {low:g} to {high:g} Hz")
    return freq, density


def read_thd_sweep(path=THD_CSV):
    """corner -> (amplitudes in mVpp, THD in %) sorted by amplitude, for the three sweep corners."""
    sweeps = {}
    for line, (corner, amplitude_text, thd_text) in read_table(path, ["corner", "amplitude_mvpp", "thd_pct"],
                                                               "make thd-sweep"):
        if corner not in CORNERS:
            raise PlotError(f"{path}:{line}: no corner {corner!r}")
        amplitude = number(path, line, "amplitude_mvpp", amplitude_text, 0)
        thd = number(path, line, "thd_pct", thd_text, 0, strict=False)
        points = sweeps.setdefault(corner, {})
        if amplitude in points:
            raise PlotError(f"{path}:{line}: {corner} at {amplitude:g} mVpp is given twice")
        points[amplitude] = thd
    missing = [corner for corner in THD_CORNERS if len(sweeps.get(corner, {})) < 2]
    if missing:
        raise PlotError(f"{path}: fewer than two amplitudes at {', '.join(missing)}")
    return {corner: (sorted(sweeps[corner]), [sweeps[corner][key] for key in sorted(sweeps[corner])])
            for corner in THD_CORNERS}


# Layout

def dump_layout(gds, output):
    """The main layers of the top cell, merged and flattened, as polygons in um; run by the EDA Python."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{gds} has {len(tops)} top cells")
    top = tops[0]
    layers = {}
    for name, layer, datatype, _ in LAYERS:
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        layers[name] = [[[point.x * layout.dbu, point.y * layout.dbu]
                         for point in polygon.resolved_holes().each_point_hull()] for polygon in region.each()]
    box = top.dbbox()
    data = {"cell": top.name, "bbox": [box.left, box.bottom, box.right, box.top], "layers": layers}
    Path(output).write_text(json.dumps(data))


def read_layout(path):
    """The top cell's name, bounding box and polygons by layer from a dump of dump_layout."""
    text = read_text(path, "make layout")
    try:
        data = json.loads(text)
        cell = str(data["cell"])
        bbox = [float(value) for value in data["bbox"]]
        layers = data["layers"]
    except (ValueError, KeyError, TypeError) as error:
        raise PlotError(f"{path} cannot be read: {error}") from None
    if len(bbox) != 4 or not all(map(math.isfinite, bbox)) or bbox[2] <= bbox[0] or bbox[3] <= bbox[1]:
        raise PlotError(f"{path}: bad bounding box {bbox}")
    polygons = {}
    for name, *_ in LAYERS:
        if name not in layers:
            raise PlotError(f"{path}: no layer {name}")
        if name in REQUIRED_LAYERS and not layers[name]:
            raise PlotError(f"{path}: nothing on {name}")
        polygons[name] = []
        for polygon in layers[name]:
            try:
                points = [(float(x), float(y)) for x, y in polygon]
            except (ValueError, TypeError):
                raise PlotError(f"{path}: a polygon on {name} is garbled") from None
            if len(points) < 3 or not all(math.isfinite(value) for point in points for value in point):
                raise PlotError(f"{path}: a polygon on {name} is garbled")
            polygons[name].append(points)
    return cell, bbox, polygons


def gds_path(cell):
    return Path(f"build/gds/{cell}.gds")


def layout_dump(layout_python, cell):
    # klayout.db is in the EDA Python and matplotlib in ours, so the polygons cross over in a JSON file
    gds = ROOT / gds_path(cell)
    if not gds.is_file():
        raise PlotError(f"{gds_path(cell)} is missing; `make layout` writes it")
    output = ROOT / RUN_DIR / f"layout_{cell}.json"
    output.parent.mkdir(parents=True, exist_ok=True)
    output.unlink(missing_ok=True)
    done = subprocess.run([layout_python, str(ROOT / SCRIPT), "--dump-layout", str(gds), str(output)],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise PlotError(f"{layout_python} could not read {gds_path(cell)}: {(done.stdout + done.stderr).strip()}")
    return output


# Drawing

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.3", va="bottom", family="monospace")
    figure.savefig(path, dpi=DPI)
    pyplot().close(figure)
    size = Path(path).stat().st_size
    if size >= MAX_PNG_BYTES:
        Path(path).unlink()
        raise PlotError(f"{path} came out at {size} bytes, over {MAX_PNG_BYTES}")


def log_ticks(axis, ticks):
    from matplotlib.ticker import FixedLocator, FuncFormatter, NullFormatter
    axis.set_major_locator(FixedLocator(ticks))
    axis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axis.set_minor_formatter(NullFormatter())


def round_ticks(low, high):
    """Ticks at 1, 2 and 5 times a power of ten, or at every digit, so that at least three fall in low..high."""
    powers = range(math.floor(math.log10(low)), math.floor(math.log10(high)) + 1)
    for steps in ((1,), (1, 2, 5), range(1, 10)):
        ticks = [float(f"{step}e{power}") for power in powers for step in steps if low <= step * 10 ** power <= high]
        if len(ticks) >= 3:
            break
    return ticks


F0_CODES = [Run("codes", corner) for corner in CORNERS]
F0_TRIMS = [Run("trim", corner) for corner in CORNERS]


def draw_f0_vs_code(path):
    codes = {run.corner: read_codes(run.folder()) for run in F0_CODES}
    trims = {run.corner: read_trim(run.folder()) for run in F0_TRIMS}
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.2)
    axes.axhspan(TARGET_HZ * (1 - TOLERANCE), TARGET_HZ * (1 + TOLERANCE), color="0.88",
                 label="954 Hz \u00b14 %")
    for index, corner in enumerate(CORNERS):
        color = f"C{index}"
        trim = trims[corner]
        axes.plot(range(CODES), codes[corner], marker=".", markersize=3, linewidth=1, color=color,
                  label=f"{corner}, code {trim.code}")
        axes.plot(trim.code, trim.f0_hz, marker="o", markersize=8, markerfacecolor="none",
                  markeredgecolor=color, markeredgewidth=1.5)
    axes.plot([], [], marker="o", linestyle="none", markerfacecolor="none", markeredgecolor="0.3",
              label="trimmed code")
    axes.set_yscale("log")
    log_ticks(axes.yaxis, [500, 600, 700, 800, 900, 1000, 1200, 1400, 1600])
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_xlabel("Frequency code")
    axes.set_ylabel("f0 (Hz)")
    axes.set_title("Centre frequency against code, Q code 2, at each corner", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    save(figure, path, "signoff sim signoff/channel.toml codes --corner C\n"
                       "signoff sim signoff/channel.toml trim --corner C   (C: each corner shown)")


Q_RUN = Run("q", "typical")


def draw_q_response(path):
    import numpy as np

    sweeps = read_q(Q_RUN.folder())
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    figure.subplots_adjust(left=0.11, right=0.95, top=0.92, bottom=0.17)
    top = -math.inf
    for qcode, (freq, response) in enumerate(sweeps.responses):
        level = 20 * np.log10(np.abs(response))
        top = max(top, level.max())
        axes.semilogx(freq, level, linewidth=1.2, label=f"Q code {qcode}, Q = {sweeps.q[qcode]:.2f}")
    axes.axvline(TARGET_HZ, color="0.5", linestyle=":", linewidth=1)
    freq = sweeps.responses[0][0]
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(-40, 5 * math.ceil(top / 5 + 0.2))
    log_ticks(axes.xaxis, [50, 100, 200, 500, 1000, 2000, 5000, 10000, 20000])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|out/in| (dB)")
    axes.set_title(f"Response at each Q code, typical, trimmed code {sweeps.code}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower center")
    save(figure, path, Q_RUN.text())


BANK_RUN = Run("trim", "typical", "signoff/bank.toml")


def read_bank_responses(folder):
    """The trimmed bank's twelve responses from the trim bench's wrdata file, and each channel's code."""
    import numpy as np

    folder = Path(folder)
    path = folder / "trimmed0.txt"
    if not path.is_file():
        raise PlotError(f"no {path}; run {BANK_RUN.text()}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 36:
        raise PlotError(f"{path}: expected twelve complex outputs, found {data.shape[-1]} columns")
    freq = data[:, 0]
    responses = [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(12)]
    figures = read_figures(folder / "command.log", [f"code_ch{number:02d}" for number in range(1, 13)])
    return freq, responses, [int(figures[f"code_ch{number:02d}"]) for number in range(1, 13)]


def draw_bank_responses(path):
    import numpy as np

    freq, responses, codes = read_bank_responses(BANK_RUN.folder())
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(7.0, 4.2))
    figure.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.15)
    for number, response in enumerate(responses, start=1):
        axes.semilogx(freq, 20 * np.log10(np.abs(response)), linewidth=1.0,
                      label=f"{number}: code {codes[number - 1]}")
    axes.set_xlim(freq[0], freq[-1])
    axes.set_ylim(-40, 15)
    log_ticks(axes.xaxis, [50, 100, 200, 500, 1000, 2000, 5000, 10000, 20000])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|out/in| (dB)")
    axes.set_title("The twelve channels of the bank at their trimmed codes and own Q codes, typical", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=6, loc="lower center")
    save(figure, path, BANK_RUN.text())


def draw_noise_density(path):
    freq, density = read_noise_density(ROOT / NOISE_CSV)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    figure.subplots_adjust(left=0.12, right=0.95, top=0.92, bottom=0.17)
    axes.loglog(freq, density, linewidth=1.2, color="C0")
    axes.axvline(TARGET_HZ, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlim(*NOISE_SPAN_HZ)
    log_ticks(axes.xaxis, [100, 200, 500, 1000, 2000, 5000, 10000])
    log_ticks(axes.yaxis, round_ticks(min(density), max(density)))
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/\u221aHz)")
    axes.set_title("Input-referred noise density, typical", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    save(figure, path, f"make noise-density ({NOISE_CSV})")


def draw_thd_vs_amplitude(path):
    sweeps = read_thd_sweep(ROOT / THD_CSV)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.17)
    for index, corner in enumerate(THD_CORNERS):
        amplitudes, thd = sweeps[corner]
        axes.plot(amplitudes, thd, marker="o", markersize=3, linewidth=1.2, color=f"C{CORNERS.index(corner)}",
                  label=corner)
    axes.axhline(THD_LIMIT_PCT, color="C3", linestyle="--", linewidth=1, label="1 % limit")
    axes.set_yscale("log")
    values = [value for _, thd in sweeps.values() for value in thd if value > 0] + [THD_LIMIT_PCT]
    log_ticks(axes.yaxis, round_ticks(min(values), max(values)))
    axes.set_xlabel("Input amplitude (mVpp)")
    axes.set_ylabel("THD (%)")
    axes.set_title("THD against input amplitude", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    save(figure, path, f"make thd-sweep ({THD_CSV})")


STARTUP_RUN = Run("startup", "typical")


def draw_startup(path):
    import numpy as np

    record = read_startup(STARTUP_RUN.folder())
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6.4, 4.2))
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.17)
    milliseconds = np.asarray(record.time) * 1e3
    for trace, name in ((record.out, "out"), (record.bp, "bp"), (record.lp, "lp")):
        axes.plot(milliseconds, trace, linewidth=1.2, label=name)
    axes.plot(milliseconds, record.vcm, color="0.4", linestyle="--", linewidth=1, label="vcm")
    axes.axvline(record.settle_ms, color="0.5", linestyle=":", linewidth=1)
    axes.annotate(f"settled, {record.settle_ms:.2f} ms", (record.settle_ms, 0.05), xytext=(4, 0),
                  textcoords="offset points", fontsize=8, color="0.3")
    axes.set_xlim(0, milliseconds[-1])
    axes.set_xlabel("Time after the supply ramp starts (ms)")
    axes.set_ylabel("Voltage (V)")
    axes.set_title("Power-up with no signal, typical, code 16, Q code 3", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    save(figure, path, STARTUP_RUN.text())


def draw_layout(path, layout_python, block):
    from matplotlib.collections import PolyCollection
    from matplotlib.patches import Patch

    cell, bbox, polygons = read_layout(layout_dump(layout_python, block))
    if cell != block:
        raise PlotError(f"{gds_path(block)} holds the cell {cell}")
    plt = pyplot()
    width, height = bbox[2] - bbox[0], bbox[3] - bbox[1]
    figure, axes = plt.subplots(figsize=(8.0, 1.2 + 6.4 * height / width))
    figure.subplots_adjust(left=0.07, right=0.86, top=0.93, bottom=0.15)
    handles = []
    for name, _, _, color in LAYERS:
        if not polygons[name]:
            continue
        # capm lies exactly under the met4 top plates, so it is hatched to stay visible
        if name == "capm":
            style = {"facecolor": "none", "edgecolor": color, "hatch": "////"}
            line = 0.8
        else:
            style = {"facecolor": color, "edgecolor": color, "alpha": 0.45}
            line = 0.3
        axes.add_collection(PolyCollection(polygons[name], linewidth=line, **style))
        handles.append(Patch(label=name, **style))
    axes.set_xlim(bbox[0] - 2, bbox[2] + 2)
    axes.set_ylim(bbox[1] - 2, bbox[3] + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (\u00b5m)")
    axes.set_ylabel("y (\u00b5m)")
    axes.tick_params(labelsize=7)
    axes.set_title(f"{cell}, {width:.1f} \u00b5m \u00d7 {height:.1f} \u00b5m", fontsize=10)
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1))
    save(figure, path, f"make layout ({gds_path(block)}, written by layout/{block}.py)")


# Plots

class Plot(NamedTuple):
    draw: Callable
    shows: str
    runs: list
    source: str


PLOTS = {
    "f0_vs_code": Plot(draw_f0_vs_code, "The centre frequency at every frequency code and Q code 2 at the five "
                       "corners, with the code that the trim picks at each corner circled", F0_CODES + F0_TRIMS, ""),
    "q_response": Plot(draw_q_response, "The response from the source to out at the four Q codes, typical corner, "
                       "trimmed code", [Q_RUN], ""),
    "noise_density": Plot(draw_noise_density, "Input-referred noise density from 100 Hz to 10 kHz, typical corner",
                          [], f"{NOISE_CSV}, which `make noise-density` writes"),
    "thd_vs_amplitude": Plot(draw_thd_vs_amplitude, "THD against input amplitude at typical, slow_cold and "
                             "fast_hot, with the 1 % limit", [], f"{THD_CSV}, which `make thd-sweep` writes"),
    "bank_responses": Plot(draw_bank_responses, "The twelve channels of the bank at their trimmed codes and own Q "
                           "codes, typical corner", [BANK_RUN], ""),
    "startup": Plot(draw_startup, "The signals out, bp, lp and vcm from the start of the supply ramp, typical "
                    "corner, code 16, Q code 3", [STARTUP_RUN], ""),
}
PLOTS.update({f"layout_{cell}": Plot(draw_layout, f"The drawn {cell} by layer", [],
                                     f"{gds_path(cell)}, which `make layout` writes") for cell in DRAWN})


def write_readme(folder):
    lines = [
        f"*Generated by `python3 {SCRIPT}` (`make plots`). Edit the generator, not this file.*",
        "",
        "# Datasheet plots",
        "",
        "Every plot is drawn from the values of the runs listed under it. The signoff runs leave out the mismatch",
        f"samples and keep their folders under {RUN_DIR}/.",
    ]
    for name, plot in PLOTS.items():
        if not (Path(folder) / f"{name}.png").is_file():
            continue
        lines += ["", f"## {name}.png", "", f"{plot.shows}."]
        if plot.runs:
            lines += ["", *(f"    {' '.join(run.full_command())}" for run in plot.runs)]
        else:
            lines += ["", f"Made from {plot.source}."]
    (Path(folder) / "README.md").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)}; default all")
    parser.add_argument("--run", action="store_true", help="make the signoff runs first")
    parser.add_argument("--layout-python", default=os.environ.get("PYTHON_EXE") or "python3",
                        help="a Python with klayout.db")
    parser.add_argument("--output", default=str(PLOT_DIR), help="folder for the PNG files and README.md")
    parser.add_argument("--dump-layout", nargs=2, metavar=("GDS", "JSON"), help=argparse.SUPPRESS)
    arguments = parser.parse_args(argv)

    if arguments.dump_layout:
        try:
            dump_layout(*arguments.dump_layout)
        except (PlotError, RuntimeError, OSError) as error:
            print(f"make_plots: {error}", file=sys.stderr)
            return 1
        return 0

    unknown = [name for name in arguments.plots if name not in PLOTS]
    if unknown:
        print(f"make_plots: no plot {', '.join(unknown)}; the plots are {', '.join(PLOTS)}", file=sys.stderr)
        return 1
    chosen = arguments.plots or list(PLOTS)
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)

    failed = {}
    if arguments.run:
        runs = list(dict.fromkeys(run for name in chosen for run in PLOTS[name].runs))
        broken = make_runs(runs)
        for name in chosen:
            reasons = [broken[run] for run in PLOTS[name].runs if run in broken]
            if reasons:
                failed[name] = reasons[0]

    for name in chosen:
        if name in failed:
            continue
        path = output / f"{name}.png"
        try:
            if name.startswith("layout_"):
                draw_layout(path, arguments.layout_python, name[len("layout_"):])
            else:
                PLOTS[name].draw(path)
        except PlotError as error:
            failed[name] = str(error)
            continue
        print(f"wrote {path} ({path.stat().st_size} bytes)")

    write_readme(output)
    for name, reason in failed.items():
        print(f"make_plots: {name}: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
