#!/usr/bin/env python3
"""Record benches of the channel, too long for CI, run through benches/records.toml."""

import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import channel  # noqa: E402
from channel import (VCM, BenchError, ac_responses, centre, channel_deck, measure,  # noqa: E402
                     pnp_lines, simulate, trimmed_code, wrdata_file)

ROOT = HERE.parent

# THD sweep
SWEEP_MVPP = (10, 20, 35, 50, 70, 100, 140, 200)
THD_LEVEL_PCT = 1.0
SWEEP_SETTLE_PERIODS = 8
SWEEP_PERIODS = 12
SWEEP_STEPS = 400

# Noise density
NOISE_GRID = "dec 50 100 10k"
NOISE_QCODE = 2
NOISE_CLASSES = {
    "input": "input pairs",
    "sink": "fold sinks",
    "mirror": "mirrors",
    "tail": "tails",
    "cascode": "cascodes",
    "bias": "DACs and bias tree",
    "buffer": "buffer",
    "source": "100 kOhm sources",
}
BIAS_INSTANCES = ("xbias", "xfdac", "xqdac")
SOURCE_RESISTORS = ("rin", "rcm")
CORE_PORTS = ("in", "vcm", "bp", "lp", "bp2", "lp2", "vtail", "vtailq", "vcasp", "vbn", "vbnq", "vcasn", "vdd", "vss")
# ota_bd's devices by name, which give the schematic's count of each class
OTA_DEVICE_CLASSES = {
    "xmp": "input", "xmn": "input",
    "xmsp": "sink", "xmsn": "sink",
    "xmt": "tail",
    "xmtc": "cascode", "xmcp": "cascode", "xmcn": "cascode", "xmldc": "cascode", "xmloc": "cascode",
    "xmld": "mirror", "xmlo": "mirror",
}
SHARE_TOLERANCE = 1e-3

# Overload
OVERLOAD_MVPP = 150
SMALL_MVPP = 10
OVERLOAD_MS = 20
OVERLOAD_QCODE = 3
RECOVERY_PERIODS = 30
WINDOW_PERIODS = 2
WINDOW_STEPS = 8
OVERLOAD_STEPS = 200
RECOVERY_TOLERANCE = 0.05
LINEAR_SCALE = 5


# THD against amplitude

Crossing = namedtuple("Crossing", "amplitude status")


def thd_crossing(amplitudes, thd_pct, level=THD_LEVEL_PCT):
    """Where THD first reaches the level, interpolated on log amplitude and log THD.

    status is "inside" with the amplitude, "not reached" when every point lies below the level, and "below the
    range" when the smallest amplitude already reaches it."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    thd_pct = np.asarray(thd_pct, dtype=float)
    if amplitudes.ndim != 1 or amplitudes.size < 2 or amplitudes.shape != thd_pct.shape:
        raise ValueError(f"need two or more amplitudes with a THD each, got {amplitudes.size} and {thd_pct.size}")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(thd_pct))):
        raise ValueError("the sweep holds a value that is not finite")
    if np.any(amplitudes <= 0) or np.any(np.diff(amplitudes) <= 0):
        raise ValueError("amplitudes must be positive and increasing")
    if np.any(thd_pct <= 0):
        raise ValueError("THD must be positive at every amplitude")
    if not level > 0:
        raise ValueError(f"the level must be positive, got {level}")
    if thd_pct[0] >= level:
        return Crossing(None, "below the range")
    above = np.nonzero(thd_pct >= level)[0]
    if above.size == 0:
        return Crossing(None, "not reached")
    high = int(above[0])
    x = np.log(amplitudes[high - 1:high + 1])
    y = np.log(thd_pct[high - 1:high + 1])
    fraction = (math.log(level) - y[0]) / (y[1] - y[0])
    return Crossing(float(math.exp(x[0] + fraction * (x[1] - x[0]))), "inside")


def bench_thd_sweep(corner):
    """THD at out for each amplitude of SWEEP_MVPP at the source, trimmed, Q code 0, at f0 of Q code 0."""
    code = trimmed_code(corner)
    f0 = centre(corner, "sweep_f0", code, 0)
    step = 1 / (f0 * SWEEP_STEPS)
    stop = (SWEEP_SETTLE_PERIODS + SWEEP_PERIODS) / f0
    control = [".control"]
    for amplitude in SWEEP_MVPP:
        control += [f"alter @vin[sin] = [ {VCM} {amplitude / 2000:.6g} {f0:.4f} ]",
                    f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                    f"wrdata sweep{amplitude:03d}.txt v(out)"]
    control += [".endc"]
    stimulus = f"dc {VCM} sin({VCM} {SWEEP_MVPP[0] / 2000:.6g} {f0:.4f})"
    simulate(corner, "sweep", channel_deck(corner, "sweep", code, 0, stimulus=stimulus, body="\n".join(control)))

    values = []
    for amplitude in SWEEP_MVPP:
        time, vout = measure.read_wrdata(wrdata_file(corner, f"sweep{amplitude:03d}.txt"))
        keep = time >= SWEEP_SETTLE_PERIODS / f0
        values.append(measure.thd(time[keep], vout[keep], f0, periods=SWEEP_PERIODS))
    print(f"f0_q0_hz = {f0:.3f}")
    for amplitude, value in zip(SWEEP_MVPP, values):
        print(f"thd_{amplitude:03d}mvpp_pct = {value:.5f}")
    crossing = thd_crossing(SWEEP_MVPP, values)
    print(f"thd_1pct_reached = {int(crossing.status == 'inside')}")
    if crossing.amplitude is not None:
        print(f"thd_1pct_mvpp = {crossing.amplitude:.2f}")


# Noise: raw files, device classes and shares

def read_raw(path):
    """The plot name and the vectors of an ngspice ASCII raw file with one real plot."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"raw file not found: {path}")
    lines = path.read_text().splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise ValueError(f"{path}: no Variables section")
    if header.get("Flags") != "real":
        raise ValueError(f"{path}: expected a real plot, the flags are {header.get('Flags')!r}")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: the header gives no count of variables and points") from None
    if count < 2 or points < 1:
        raise ValueError(f"{path}: {count} variables over {points} points")

    names = []
    for offset, line in enumerate(lines[index + 1:index + 1 + count]):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(offset):
            raise ValueError(f"{path}: cannot read variable line {line!r}")
        names.append(fields[1])
    if len(names) != count or len(set(names)) != count:
        raise ValueError(f"{path}: expected {count} distinct variables, read {len(set(names))}")
    index += 1 + count
    if index >= len(lines) or lines[index].strip() != "Values:":
        raise ValueError(f"{path}: no Values section after the variables")

    fields = " ".join(lines[index + 1:]).split()
    if len(fields) != points * (count + 1):
        raise ValueError(f"{path}: {len(fields)} numbers where {points} points of {count} variables need "
                         f"{points * (count + 1)}")
    try:
        table = np.array(fields, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise ValueError(f"{path}: the points are not numbered 0 to {points - 1}")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not finite")
    return header.get("Plotname", ""), {name: table[:, column + 1] for column, name in enumerate(names)}


def device_noise(vectors):
    """Each noisy device's output density (V/rtHz) from the vectors of a noise plot with a summary at every point.

    ngspice names a device's total onoise.<device> (MOS) or onoise_<device> (resistors) and its parts
    <total>.<part> or <total>_<part>. A total must be the root sum of squares of its parts, and the totals
    that of onoise_spectrum, so a device left out or counted twice shows."""
    if "onoise_spectrum" not in vectors:
        raise ValueError("no onoise_spectrum in the noise plot")
    total = vectors["onoise_spectrum"]
    names = {}
    for name in vectors:
        if name.startswith(("onoise.", "onoise_")) and not name.startswith(("onoise_spectrum", "onoise_total")):
            names[name[len("onoise."):]] = vectors[name]
    devices = {}
    for key in names:
        parts = [other for other in names if other != key and other.startswith((key + ".", key + "_"))]
        if parts:
            devices[key] = (names[key], parts)
    if not devices:
        raise ValueError("the noise plot has no device contributions; pts_per_summary may be missing")
    parts_seen = set()
    for key, (density, parts) in devices.items():
        summed = np.sqrt(sum(names[part] ** 2 for part in parts))
        if not np.allclose(summed, density, rtol=SHARE_TOLERANCE, atol=1e-30):
            raise ValueError(f"the parts of {key} do not add up to its total")
        parts_seen.update(parts)
    loose = sorted(set(names) - set(devices) - parts_seen)
    if loose:
        raise ValueError(f"noise vectors that belong to no device: {', '.join(loose[:4])}")
    summed = np.sqrt(sum(density ** 2 for density, _ in devices.values()))
    if not np.allclose(summed, total, rtol=SHARE_TOLERANCE, atol=1e-30):
        worst = float(np.max(np.abs(summed / total - 1)))
        raise ValueError(f"the devices' noise differs from onoise_spectrum by up to {worst:.2%}")
    return {key: density for key, (density, _) in devices.items()}


def _mos_words(line):
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    params = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words[1:] if "=" in word}
    return words[0].lower(), nodes, params


def terminal_class(nodes, ports=CORE_PORTS):
    """Class of one MOS of the core from its terminals (drain, gate, source, bulk, model) and the core's ports."""
    if len(nodes) != 5:
        raise ValueError(f"expected drain, gate, source, bulk and model, got {nodes}")
    drain, gate, source, bulk, model = nodes
    model = model.lower()
    if "nfet" in model:
        if gate in ("vbn", "vbnq"):
            return "sink"
        if gate == "vcasn":
            return "cascode"
    elif "pfet" in model:
        if gate == "vcasp":
            return "cascode"
        if gate in ("vtail", "vtailq"):
            return "tail"
        if gate == "vss" and bulk in ("in", "vcm", "bp", "lp"):
            return "input"
        if gate not in ports and "vdd" in (drain, source) and bulk == "vdd":
            return "mirror"
    raise ValueError(f"no class for a {model} with drain {drain}, gate {gate}, source {source}, bulk {bulk}")


def core_body(netlist_text):
    """Element lines of the bpf_core subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(r"(?ims)^\.subckt\s+bpf_core\s([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise ValueError("no subcircuit bpf_core in the netlist")
    ports = tuple(word for word in match[1].split() if "=" not in word)
    if ports != CORE_PORTS:
        raise ValueError(f"bpf_core has the ports {ports}, expected {CORE_PORTS}")
    return [line.strip() for line in match[2].splitlines() if line.strip() and line.strip()[0] not in "*."]


def core_classes(netlist_text):
    """Class of each transistor of a flat bpf_core (as extracted) by its terminals: instance name -> class.

    Capacitors and other devices without noise are left out. Every class must hold transistors of one size."""
    classes = {}
    sizes = {}
    for line in core_body(netlist_text):
        name, nodes, params = _mos_words(line)
        if nodes and nodes[-1].lower() == "ota_bd":
            raise ValueError("the core keeps its ota_bd instances, so it is not the extracted one")
        if len(nodes) < 5 or "fet" not in nodes[4].lower():
            continue
        if name[0] != "x":
            raise ValueError(f"{name} is not a kit device instance")
        kind = terminal_class(nodes[:5])
        classes[name] = kind
        sizes.setdefault(kind, set()).add((params.get("w"), params.get("l")))
    mixed = {kind: found for kind, found in sizes.items() if len(found) > 1}
    if mixed:
        raise ValueError(f"classes with more than one size: {mixed}")
    if not classes:
        raise ValueError("bpf_core holds no transistor")
    return classes


def schematic_counts(ota_text, core_text):
    """Transistors of each class in the schematic core, from ota_bd's device names and its instances."""
    match = re.search(r"(?ims)^\.subckt\s+ota_bd\s[^\n]*\n(.*?)^\.ends", ota_text)
    if not match:
        raise ValueError("no subcircuit ota_bd")
    per_ota = {}
    for line in match[1].splitlines():
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        name = words[0].lower()
        if name not in OTA_DEVICE_CLASSES:
            raise ValueError(f"ota_bd holds {words[0]}, which has no class")
        # an instance with m above 1 is drawn, and so extracted, as that many devices
        copies = _mos_words(line)[2].get("m", "1")
        if not copies.isdigit() or int(copies) < 1:
            raise ValueError(f"{words[0]} of ota_bd has m={copies}")
        per_ota[OTA_DEVICE_CLASSES[name]] = per_ota.get(OTA_DEVICE_CLASSES[name], 0) + int(copies)
    otas = sum(1 for line in core_text.splitlines() if line.split() and line.split()[-1].lower() == "ota_bd"
               and line.split()[0][0] in "xX")
    if not otas:
        raise ValueError("the schematic core has no ota_bd")
    return {kind: count * otas for kind, count in per_ota.items()}


def noise_class(device, core):
    """Class key of one noisy device of the bench, named as ngspice names it (m.xch.xslice.xcore.x8.msky130_...)."""
    path = device.split(".")
    if len(path) == 1:
        if device in SOURCE_RESISTORS:
            return "source"
        raise ValueError(f"no class for the bench device {device}")
    if len(path) < 4 or path[1] != "xch":
        raise ValueError(f"no class for {device}")
    if path[2] == "xslice":
        # the channel's blocks other than the tree sit one level down, in its slice
        path = path[:2] + path[3:]
        if len(path) < 4:
            raise ValueError(f"no class for {device}")
    block = path[2]
    if block in BIAS_INSTANCES:
        return "bias"
    if block == "xbuf":
        return "buffer"
    if block == "xcore":
        if path[3] in core:
            return core[path[3]]
        raise ValueError(f"{device} is no transistor of the simulated core")
    raise ValueError(f"no class for {device} in {block}")


def class_shares(devices, core):
    """Share of each class in the output noise power, per point: class key -> array of fractions."""
    powers = {}
    for device, density in devices.items():
        kind = noise_class(device, core)
        powers[kind] = powers.get(kind, 0) + density ** 2
    total = sum(powers.values())
    if np.any(total <= 0):
        raise ValueError("no output noise at some point")
    return {kind: powers.get(kind, np.zeros_like(total)) / total for kind in NOISE_CLASSES}


def noise_plot(path, freq=None):
    plotname, vectors = read_raw(path)
    if plotname != "Noise Spectral Density Curves" or "frequency" not in vectors:
        raise ValueError(f"{path} holds the plot {plotname!r}, not the noise densities")
    if freq is not None and (vectors["frequency"].size != np.size(freq)
                             or not np.allclose(vectors["frequency"], freq, rtol=1e-6)):
        raise ValueError(f"{path} is not on the expected frequencies")
    return vectors


def bench_noise_density(corner):
    """Input-referred noise density from 100 Hz to 10 kHz, trimmed, Q code 2, and each device class's share."""
    code = trimmed_code(corner)
    (freq, h), = ac_responses(corner, "density_peak", [(code, NOISE_QCODE)])
    f0, gain_f0 = measure.peak(freq, h)
    core = core_classes(corner.netlist.read_text())
    counts = {kind: sum(1 for value in core.values() if value == kind) for kind in set(core.values())}
    expected = schematic_counts((ROOT / "cells" / "ota_bd.spice").read_text(),
                                (ROOT / "cells" / "bpf_core.spice").read_text())
    if counts != expected:
        raise BenchError(f"the simulated core has the transistor classes {counts}, the schematic {expected}")

    body = "\n".join([
        ".control",
        "set filetype=ascii",
        f"ac {NOISE_GRID}",
        "wrdata density_gain.txt v(out)",
        f"noise v(out) Vin {NOISE_GRID} 1",
        "setplot noise1",
        "write density.raw",
        f"noise v(out) Vin lin 1 {f0:.4f} {f0:.4f} 1",
        "setplot noise3",
        "write density_f0.raw",
        ".endc",
    ])
    simulate(corner, "density", channel_deck(corner, "density", code, NOISE_QCODE, body=body))
    grid, response = measure.read_wrdata(wrdata_file(corner, "density_gain.txt"), complex=True)
    try:
        vectors = noise_plot(wrdata_file(corner, "density.raw"), grid)
        at_f0 = noise_plot(wrdata_file(corner, "density_f0.raw"), [f0])
        gain = np.abs(response)
        vin = vectors["onoise_spectrum"] / gain
        if not np.allclose(vin, vectors["inoise_spectrum"], rtol=0.01):
            raise BenchError("onoise over the AC gain differs from ngspice's inoise_spectrum")
        shares = class_shares(device_noise(vectors), core)
        shares_f0 = class_shares(device_noise(at_f0), core)
    except ValueError as error:
        raise BenchError(str(error)) from None

    lines = ["freq_hz,gain,onoise_nv_rthz,vin_nv_rthz,vin_f0gain_nv_rthz"]
    lines += [f"{f:.4f},{g:.6g},{o * 1e9:.6g},{v * 1e9:.6g},{o / gain_f0 * 1e9:.6g}"
              for f, g, o, v in zip(grid, gain, vectors["onoise_spectrum"], vin)]
    (corner.folder / "density.csv").write_text("\n".join(lines) + "\n")
    lines = ["class,share_100hz_pct,share_f0_pct,share_10khz_pct"]
    lines += [f"{key},{shares[key][0] * 100:.4f},{shares_f0[key][0] * 100:.4f},{shares[key][-1] * 100:.4f}"
              for key in NOISE_CLASSES]
    (corner.folder / "shares.csv").write_text("\n".join(lines) + "\n")

    onoise_f0 = at_f0["onoise_spectrum"][0]
    print(f"f0_hz = {f0:.3f}")
    print(f"gain_f0 = {gain_f0:.4f}")
    print(f"vin_f0_nv_rthz = {onoise_f0 / gain_f0 * 1e9:.3f}")
    print(f"vin_band_uvrms = {measure.noise_vin(grid, vectors['onoise_spectrum'], gain_f0) * 1e6:.2f}")
    for key in NOISE_CLASSES:
        print(f"share_{key}_pct = {shares_f0[key][0] * 100:.3f}")


# Overload and recovery

def excursion(time, v, reference, start, stop):
    """Lowest and highest of v - reference between start and stop, in V."""
    time = np.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two points between {start:g} and {stop:g} s")
    gap = (np.asarray(v, dtype=float) - np.asarray(reference, dtype=float))[inside]
    return float(gap.min()), float(gap.max())


def window_amplitudes(time, v, f, start, periods=WINDOW_PERIODS, steps=WINDOW_STEPS):
    """Amplitude of the tone at f over windows of whole periods that start at or after start, each moved on by
    1/steps of a period: (window ends, amplitudes)."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    period = 1 / f
    end = start + periods * period
    ends, amplitudes = [], []
    while end <= time[-1] * (1 + 1e-9):
        keep = time <= end * (1 + 1e-9)
        amplitudes.append(measure.tone_amplitude(time[keep], v[keep], f, periods=periods))
        ends.append(end)
        end += period / steps
    if not ends:
        raise ValueError(f"the record ends before one window of {periods} periods after {start:g} s")
    return np.array(ends), np.array(amplitudes)


def recovery_time(ends, amplitudes, reference, drop, tolerance=RECOVERY_TOLERANCE):
    """Time from the drop to the end of the first window from which every window's amplitude stays within
    tolerance of the reference's; None when the last window is still outside."""
    ends = np.asarray(ends, dtype=float)
    ratio = np.asarray(amplitudes, dtype=float) / np.asarray(reference, dtype=float)
    if ends.size == 0 or ratio.shape != ends.shape:
        raise ValueError("windows and amplitudes do not match")
    if not np.all(np.isfinite(ratio)):
        raise ValueError("an amplitude or reference is not finite")
    outside = np.abs(ratio - 1) > tolerance
    if outside[-1]:
        return None
    first = int(np.nonzero(outside)[0][-1]) + 1 if outside.any() else 0
    return float(ends[first] - drop)


def bench_overload(corner):
    """150 mVpp at f0 for 20 ms then 10 mVpp, trimmed, Q code 3, PNPs attached: bp and lp from the common mode
    during the overload, and the recovery of the small-signal gain. The same burst at a fifth of the level shows
    the filter's own settling."""
    code = trimmed_code(corner)
    f0 = centre(corner, "overload_f0", code, OVERLOAD_QCODE)
    drop = math.ceil(OVERLOAD_MS * 1e-3 * f0) / f0
    stop = drop + RECOVERY_PERIODS / f0
    step = 1 / (f0 * OVERLOAD_STEPS)
    # the burst rides on the small tone in a series source; both start at a zero crossing and the burst ends at one
    runs = {
        "overload": (SMALL_MVPP, OVERLOAD_MVPP - SMALL_MVPP),
        "clean": (SMALL_MVPP, 0),
        "linear": (SMALL_MVPP / LINEAR_SCALE, (OVERLOAD_MVPP - SMALL_MVPP) / LINEAR_SCALE),
        "linear_clean": (SMALL_MVPP / LINEAR_SCALE, 0),
    }
    control = [".control"]
    for name, (small, burst) in runs.items():
        control += [f"alter @vin[sin] = [ {VCM} {small / 2000:.6g} {f0:.4f} ]",
                    f"alter vburst dc = {burst / 2000:.6g}",
                    f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                    f"wrdata {name}.txt v(out) v(xch.bp) v(xch.lp) v(vcm)"]
    control += [".endc"]
    body = "\n".join([
        pnp_lines(corner),
        "Vburst burstamp 0 dc 0",
        f"Bburst burst src V = v(burstamp) * sin({2 * math.pi * f0:.6f} * time) * (1 - u(time - {drop:.9g}))",
        *control,
    ])
    deck = channel_deck(corner, "overload", code, OVERLOAD_QCODE, stimulus=f"dc {VCM} sin({VCM} 0 {f0:.4f})",
                        body=body)
    source_line = re.search(r"(?m)^Rin src in ", deck)
    if not source_line:
        raise BenchError("the channel deck has no source resistor 'Rin src in'")
    deck = deck[:source_line.start()] + "Rin burst in " + deck[source_line.end():]
    simulate(corner, "overload", deck)

    waves = {name: measure.read_wrdata(wrdata_file(corner, f"{name}.txt")) for name in runs}
    time, out, bp, lp, vcm = waves["overload"]
    print(f"f0_q3_hz = {f0:.3f}")
    print(f"drop_ms = {drop * 1e3:.3f}")
    for node, trace in (("bp", bp), ("lp", lp)):
        low, high = excursion(time, trace, vcm, 0, drop)
        print(f"{node}_low_mv = {low * 1e3:.2f}")
        print(f"{node}_high_mv = {high * 1e3:.2f}")

    # out's tone over the last whole periods of the overload, against the clean gain
    before = time <= drop * (1 + 1e-9)
    clean_time, clean_out = waves["clean"][:2]
    overload_amplitude = measure.tone_amplitude(time[before], out[before], f0, periods=4)
    clean_amplitude = measure.tone_amplitude(clean_time, clean_out, f0, periods=4)
    print(f"out_overload_mvpp = {overload_amplitude * 2e3:.2f}")
    print(f"out_clean_mvpp = {clean_amplitude * 2e3:.3f}")
    print(f"compression_pct = {100 * (1 - overload_amplitude / clean_amplitude / (OVERLOAD_MVPP / SMALL_MVPP)):.2f}")

    for name, reference in (("overload", "clean"), ("linear", "linear_clean")):
        ends, amplitudes = window_amplitudes(waves[name][0], waves[name][1], f0, drop)
        reference_ends, references = window_amplitudes(waves[reference][0], waves[reference][1], f0, drop)
        if not np.allclose(ends, reference_ends):
            raise BenchError(f"the {name} and {reference} records end at different times")
        settled = recovery_time(ends, amplitudes, references, drop)
        print(f"{name}_recovered = {int(settled is not None)}")
        if settled is not None:
            print(f"{name}_recovery_ms = {settled * 1e3:.3f}")
    print(f"record_after_drop_ms = {(stop - drop) * 1e3:.3f}")


BENCHES = {name[len("bench_"):]: function for name, function in globals().items() if name.startswith("bench_")}


if __name__ == "__main__":
    sys.exit(channel.main(benches=BENCHES, description=__doc__))
