#!/usr/bin/env python3
"""Channel benches: bpf_channel in its bench, run by ngspice at the corner that signoff sets."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import biquad, measure, trim  # noqa: E402

IREF = 5e-9
VCM = 0.75
SOURCE_OHMS = 100e3
LOAD_FARADS = 2e-12

# Lines of an ngspice log that void its results
NGSPICE_FAULT = re.compile(
    r"^\s*(error|fatal)\b|error:|simulation\(s\) aborted|timestep too small|no such vector|"
    r"unable to open|undefined parameter|could not find|singular matrix|too (few|many) parameters",
    re.I | re.M)


class BenchError(Exception):
    pass


class Corner:
    """What signoff tells a command bench through its environment."""

    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.name = environ.get("SIGNOFF_CORNER", "")
        except (KeyError, ValueError) as error:
            raise BenchError(f"signoff's corner is not in the environment: {error}") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.runs = 0


def code_levels(code, qcode, vdd):
    """Source values for the frequency and Q code pins, CMOS levels."""
    if not 0 <= code <= 31 or not 0 <= qcode <= 3:
        raise BenchError(f"no such code {code} or Q code {qcode}")
    bits = trim.code_bits(code)
    levels = {name: vdd * bits[name] for name in ("f4", "f3", "f2", "f1", "f0")}
    levels["q2"] = 0.0  # every row of the specification holds q2 low
    levels["q1"] = vdd * (qcode >> 1 & 1)
    levels["q0"] = vdd * (qcode & 1)
    return levels


def alter_codes(code, qcode, vdd):
    """.control lines that move the code pins."""
    return [f"alter v{name} dc = {level:.4f}" for name, level in code_levels(code, qcode, vdd).items()]


def channel_deck(corner, title, code, qcode, stimulus="dc 0.75 ac 1", body="", ramp=None):
    """A deck of the whole channel: 100 kOhm sources on in and vcm, 2 pF on out, code pins at CMOS levels."""
    levels = code_levels(code, qcode, corner.vdd)
    if ramp is None:
        supply = f"Vdd vdd 0 dc {corner.vdd}"
        reference = f"Iref vdd iref dc {IREF}"
        common = f"Vcm cmsrc 0 dc {VCM}"
        pins = [f"V{name} {name} 0 dc {level:.4f}" for name, level in levels.items()]
    else:
        # power-up: supply, reference, common mode and high code pins all rise together
        def pwl(value):
            return f"pwl(0 0 {ramp} {value})"
        supply = f"Vdd vdd 0 {pwl(corner.vdd)}"
        reference = f"Iref vdd iref {pwl(IREF)}"
        common = f"Vcm cmsrc 0 {pwl(VCM)}"
        pins = [f"V{name} {name} 0 {pwl(level) if level else 'dc 0'}" for name, level in levels.items()]
    lines = [
        f"* {title} at {corner.name}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{ROOT}/cells/bpf_channel.spice"',
        supply,
        reference,
        f"Vin src 0 {stimulus}",
        f"Rin src in {SOURCE_OHMS:g}",
        common,
        f"Rcm cmsrc vcm {SOURCE_OHMS:g}",
        *pins,
        "Xch in vcm out iref f4 f3 f2 f1 f0 q2 q1 q0 vdd 0 bpf_channel",
        f"Cload out 0 {LOAD_FARADS:g}",
        body,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(corner, name, deck):
    """Run one deck in the run folder; any ngspice fault stops the bench."""
    corner.runs += 1
    path = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    faults = NGSPICE_FAULT.findall(text)
    if done.returncode != 0 or faults:
        first = next((line for line in text.splitlines() if NGSPICE_FAULT.search(line)), f"exit {done.returncode}")
        raise BenchError(f"ngspice failed in {path.name}: {first.strip()}")
    return text


def wrdata_file(corner, name):
    path = corner.folder / name
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path}")
    return path


# AC responses

AC_SWEEP = "ac dec 200 50 20k"


def ac_responses(corner, title, runs):
    """One deck, one AC sweep of out against the source for each (code, qcode) in runs."""
    first_code, first_q = runs[0]
    control = [".control"]
    for index, (code, qcode) in enumerate(runs):
        control += alter_codes(code, qcode, corner.vdd)
        control += [AC_SWEEP, f"wrdata ac{index}.txt v(out)"]
    control += [".endc"]
    simulate(corner, title, channel_deck(corner, title, first_code, first_q, body="\n".join(control)))
    responses = []
    for index in range(len(runs)):
        freq, h = measure.read_wrdata(wrdata_file(corner, f"ac{index}.txt"), complex=True)
        responses.append((freq, h))
    return responses


def centre(corner, title, code, qcode=2):
    (freq, h), = ac_responses(corner, title, [(code, qcode)])
    return measure.peak(freq, h)[0]


def trimmed_code(corner):
    """The trim procedure: one reading at code 16, Q code 2, then the table."""
    f16 = centre(corner, "trim16", 16)
    code = trim.pick_code(f16, trim.load_table())
    print(f"f16_hz = {f16:.3f}")
    print(f"code = {code}")
    return code


# Benches

def bench_codes(corner):
    responses = ac_responses(corner, "codes", [(code, 2) for code in range(32)])
    for code, (freq, h) in enumerate(responses):
        print(f"f0_k{code:02d} = {measure.peak(freq, h)[0]:.4f}")


def bench_trim(corner):
    code = trimmed_code(corner)
    print(f"f0_hz = {centre(corner, 'trimmed', code):.3f}")


def bench_q(corner):
    code = trimmed_code(corner)
    responses = ac_responses(corner, "q", [(code, qcode) for qcode in range(4)])
    values = [measure.bandwidth_q(freq, h) for freq, h in responses]
    for qcode, result in enumerate(values):
        print(f"q_code{qcode} = {result[3]:.4f}")
        print(f"f0_q{qcode}_hz = {result[0]:.3f}")
    print(f"q_lowest = {values[0][3]:.4f}")
    print(f"q_highest = {values[3][3]:.4f}")


def bench_noise(corner):
    code = trimmed_code(corner)
    body = "\n".join([
        ".control",
        AC_SWEEP,
        "wrdata gain.txt v(out)",
        "noise v(out) Vin dec 100 300 3k",
        "setplot noise1",
        "wrdata noise.txt onoise_spectrum",
        ".endc",
    ])
    simulate(corner, "noise", channel_deck(corner, "noise", code, 2, body=body))
    freq, h = measure.read_wrdata(wrdata_file(corner, "gain.txt"), complex=True)
    f0, gain = measure.peak(freq, h)[:2]
    nfreq, density = measure.read_wrdata(wrdata_file(corner, "noise.txt"))
    vin = measure.noise_vin(nfreq, density, gain)
    estimate = model_noise(corner, f0)
    print(f"gain_f0 = {gain:.4f}")
    print(f"vin_uvrms = {vin * 1e6:.2f}")
    print(f"flicker_corner_hz = {estimate['corner_hz']:.1f}")
    print(f"vin_model_thermal_uvrms = {estimate['thermal'] * 1e6:.2f}")
    print(f"vin_model_uvrms = {estimate['total'] * 1e6:.2f}")


def model_noise(corner, f0, qcode=2):
    """The model's input noise at Q code 2, thermal from kb and the node capacitance, flicker from the OTA's
    1/f corner, with kb, the corner and Cbp, Clp from the ota and core decks at this corner."""
    ota = simulate(corner, "noise_ota", core_deck_text(corner, (ROOT / "benches" / "ota.sp").read_text()))
    core = simulate(corner, "noise_core", core_deck_text(corner, CORE_DECK.read_text()))
    c_bp, c_lp = (echoed(core, f"c{node}_pf") * 1e-12 for node in ("bp", "lp"))
    kappa = echoed(ota, "kb")
    h0 = 1 / biquad.q_ratio(qcode)
    q = h0 * np.sqrt(c_bp / c_lp)
    thermal = biquad.input_noise_rms(float(np.sqrt(c_bp * c_lp)), float(q), h0, kappa, biquad.kelvin(corner.temp))
    _, corner_hz = biquad.flicker_fit(echoed(ota, "vn_low_hz"), echoed(ota, "vn_low_nv") ** 2,
                                      echoed(ota, "vn_high_hz"), echoed(ota, "vn_high_nv") ** 2)
    total = biquad.total_input_noise(thermal, biquad.flicker_share(corner_hz, f0, float(q)))
    return {"thermal": thermal, "corner_hz": corner_hz, "total": total}


def bench_thd(corner):
    code = trimmed_code(corner)
    f0 = centre(corner, "thd_f0", code, 0)
    periods, settle = 12, 8
    stop = (periods + settle) / f0
    step = 1 / (f0 * 400)
    body = "\n".join([
        ".control",
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        "wrdata thd.txt v(out)",
        ".endc",
    ])
    stimulus = f"dc 0.75 sin(0.75 0.025 {f0:.4f})"
    simulate(corner, "thd", channel_deck(corner, "thd", code, 0, stimulus=stimulus, body=body))
    time, vout = measure.read_wrdata(wrdata_file(corner, "thd.txt"))
    keep = time >= settle / f0
    print(f"f0_q0_hz = {f0:.3f}")
    print(f"thd_pct = {measure.thd(time[keep], vout[keep], f0):.4f}")


def split_supply(channel_text, name="bpf_channel", children=(), by_instance=False):
    """The subcircuit name with each block on its own supply node behind a 0 V ammeter, as name_split, and the
    instances of the subcircuits in children switched to their own _split. Returns the subcircuit text and the
    ammeter of each block instance, keyed by the block's cell or, where several share one cell, by instance."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", re.sub(r"\n\+", " ", channel_text))
    if not match:
        raise BenchError(f"no subcircuit {name} to split")
    ports = match[1].split()
    if "vdd" not in ports:
        raise BenchError(f"{name} has no vdd port")
    lines, meters = [], {}
    for line in match[2].splitlines():
        words = line.split()
        if words and words[0][0].lower() == "x" and "vdd" in words[1:-1]:
            block = words[-1].lower()
            if "=" in block:
                raise BenchError(f"{words[0]} in {name} is a device, not a block, so it has no meter of its own")
            if by_instance:
                block = words[0].lower()
            node = f"vdd_{words[0].lower()}"
            meters[block] = f"vsup_{words[0].lower()}"
            cell = f"{words[-1]}_split" if words[-1].lower() in children else words[-1]
            lines += [f"{meters[block]} vdd {node} dc 0",
                      " ".join([words[0]] + [node if word == "vdd" else word for word in words[1:-1]] + [cell])]
        else:
            lines.append(line)
    if not meters:
        raise BenchError(f"no block of {name} takes vdd")
    text = "\n".join([f".subckt {name}_split {' '.join(ports)}", *lines, f".ends {name}_split"]) + "\n"
    return text, meters


def metered(deck, cell, path):
    """A deck with its reference current on its own 0 V ammeter, Vsupref, and its one instance of cell switched to
    cell_split, which the bench writes to cell_split.spice in its run folder."""
    source_line = f"Iref vdd iref dc {IREF:g}"
    if deck.count(source_line) != 1 or deck.count(f" {cell}\n") != 1:
        raise BenchError(f"the deck has no single reference source or {cell} instance to split")
    deck = deck.replace(source_line, f"Vsupref vdd irefsup dc 0\nIref irefsup iref dc {IREF:g}")
    return deck.replace(f" {cell}\n", f" {cell}_split\n").replace(
        f'.include "{path}"', f'.include "{path}"\n.include "{cell}_split.spice"')


def average_current(time, current, start):
    """Mean of a current over time >= start, trapezoidal."""
    keep = time >= start
    if keep.sum() < 10:
        raise BenchError("too few points in the averaging window")
    return np.trapezoid(current[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def bench_power(corner):
    """Supply current of the trimmed channel at Q code 2, whole and by block, averaged over a quiet transient."""
    code = trimmed_code(corner)
    stop, start = 40e-3, 20e-3
    # the tree and the slice, then the slice's own blocks
    split, meters = split_supply(CHANNEL_PATH.read_text(), children=("bpf_slice",))
    slice_split, slice_meters = split_supply(SLICE_PATH.read_text(), "bpf_slice")
    (corner.folder / "bpf_channel_split.spice").write_text(split + slice_split)
    if "bpf_slice" not in meters:
        raise BenchError("bpf_channel has no bpf_slice")
    slice_meter = meters.pop("bpf_slice")
    slice_instance = next(line.split()[0].lower() for line in split.splitlines() if line.lower().endswith(" bpf_slice_split"))
    probes = {block: f"v.xch.{meter}#branch" for block, meter in meters.items()}
    probes |= {block: f"v.xch.{slice_instance}.{meter}#branch" for block, meter in slice_meters.items()}
    probes["bpf_slice"] = f"v.xch.{slice_meter}#branch"
    blocks = sorted(probes)
    body = "\n".join([
        ".control",
        f"tran 20u {stop} 0 20u",
        f"wrdata supply.txt i(Vdd) i(Vsupref) {' '.join(probes[block] for block in blocks)}",
        ".endc",
    ])
    deck = metered(channel_deck(corner, "power", code, 2, stimulus="dc 0.75", body=body), "bpf_channel", CHANNEL_PATH)
    simulate(corner, "power", deck)
    time, total, reference, *by_block = measure.read_wrdata(wrdata_file(corner, "supply.txt"))
    # ngspice counts a source's current into its positive node, so the supply's own is negative
    drawn = -average_current(time, total, start)
    if not drawn > 0:
        raise BenchError(f"the supply delivers no current ({drawn:g} A)")
    parts = {"iref": average_current(time, reference, start)}
    for block, current in zip(blocks, by_block):
        parts[block] = average_current(time, current, start)
    slice_total = parts.pop("bpf_slice")
    inside = sum(parts[block] for block in slice_meters)
    if abs(inside - slice_total) > 0.01 * slice_total:
        raise BenchError(f"the slice's blocks draw {inside * 1e9:.3f} nA of its {slice_total * 1e9:.3f} nA")
    if abs(sum(parts.values()) - drawn) > 0.01 * drawn:
        raise BenchError(f"the blocks draw {sum(parts.values()) * 1e9:.3f} nA of the supply's {drawn * 1e9:.3f} nA")
    for block, current in parts.items():
        print(f"idd_{block}_na = {current * 1e9:.3f}")
    print(f"idd_na = {drawn * 1e9:.3f}")
    print(f"power_nw = {drawn * corner.vdd * 1e9:.3f}")


# Node capacitances, the channel against the core deck

NODE_HZ = 100e3
CORE_DECK = ROOT / "benches" / "core.sp"
CHANNEL_PATH = ROOT / "cells" / "bpf_channel.spice"
SLICE_PATH = ROOT / "cells" / "bpf_slice.spice"


def node_capacitance_pf(admittance_v):
    """Capacitance in pF from the voltage that 1 A of AC current raises at NODE_HZ."""
    return 1e12 * (1 / admittance_v).imag / (2 * np.pi * NODE_HZ)


def core_deck_text(corner, deck_text):
    """The core deck as signoff runs it: the simulated cells in place of its own includes of them."""
    simulated = set(subcircuits(corner.netlist.read_text()))
    title, *body = deck_text.splitlines() or [""]
    if not title.strip() or title.lstrip()[0] in ".*":
        raise BenchError("the core deck has no title line")
    lines = [title]
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = (CORE_DECK.parent / words[1].strip('"')).resolve()
            if path.stem.lower() in simulated:
                continue
            if not path.is_file():
                raise BenchError(f"the core deck includes {words[1]}, which is not there")
            line = f'.include "{path}"'
        lines.append(line)
    return "\n".join([lines[0], f'.include "{corner.header}"', f'.include "{corner.netlist}"', *lines[1:]]) + "\n"


def echoed(text, name):
    """The value of a 'name = number' line that a deck echoed; missing or garbled is an error."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise BenchError(f"{name} is not a number: {found[0]!r}") from None


def bench_nodes(corner):
    """Cbp and Clp of the whole channel at code 16, and of the core deck that the model reads them from."""
    body = "\n".join([
        "Iinjbp 0 xch.bp dc 0 ac 1",
        "Iinjlp 0 xch.lp dc 0 ac 0",
        ".control",
        f"ac lin 1 {NODE_HZ:g} {NODE_HZ:g}",
        "wrdata nodebp.txt v(xch.bp)",
        "alter iinjbp acmag = 0",
        "alter iinjlp acmag = 1",
        f"ac lin 1 {NODE_HZ:g} {NODE_HZ:g}",
        "wrdata nodelp.txt v(xch.lp)",
        ".endc",
    ])
    simulate(corner, "nodes", channel_deck(corner, "nodes", 16, 2, stimulus="dc 0.75 ac 0", body=body))
    channel_pf = {}
    for node in ("bp", "lp"):
        _, voltage = measure.read_wrdata(wrdata_file(corner, f"node{node}.txt"), complex=True)
        channel_pf[node] = node_capacitance_pf(voltage[0])
    core_log = simulate(corner, "core", core_deck_text(corner, CORE_DECK.read_text()))
    core_pf = {node: echoed(core_log, f"c{node}_pf") for node in ("bp", "lp")}
    for node in ("bp", "lp"):
        print(f"c{node}_channel_pf = {channel_pf[node]:.4f}")
        print(f"c{node}_core_pf = {core_pf[node]:.4f}")
        gap = 100 * (core_pf[node] - channel_pf[node]) / channel_pf[node]
        print(f"c{node}_gap_pct = {gap:.3f}")


# Vertical PNPs at the input pairs

PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
PNP_EMITTER_UM2 = 0.68 * 0.68


def subcircuits(text):
    """The .subckt blocks of a netlist: name -> (ports, element lines), continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends", text):
        ports = [word for word in match[2].split() if "=" not in word]
        lines = [line.strip() for line in match[3].split("\n") if line.strip() and line.strip()[0] not in "*."]
        found[match[1].lower()] = (ports, lines)
    return found


def _parameter(words, key):
    for word in words:
        if word.lower().startswith(key + "="):
            return word.split("=", 1)[1].strip("'{}")
    return None


def input_pair(cells):
    """The bulk-driven pair of ota_bd: well port -> (source node, source area in um2, device name)."""
    ota_ports, ota_lines = cells["ota_bd"]
    pair = {}
    for line in ota_lines:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and len(nodes) >= 5 and "pfet" in nodes[4].lower() and nodes[3] in ("inp", "inn"):
            if nodes[2] in ota_ports:
                raise BenchError(f"the {nodes[3]} device of ota_bd has its source on a port")
            area = _parameter(words, "as")
            if area is None:
                raise BenchError(f"the {nodes[3]} device of ota_bd has no source area")
            pair[nodes[3]] = (nodes[2], float(area), words[0].lower())
    if sorted(pair) != ["inn", "inp"]:
        raise BenchError("ota_bd has no bulk-driven pair on inp and inn")
    return pair


SIGNAL_WELLS = ("in", "vcm", "bp", "lp")


class InputDevice(NamedTuple):
    """One bulk-driven input device, named from the top of the bench."""
    emitter: str    # the pair's source node, where the PNP's emitter goes
    well: str
    area: float     # of the diffusion on the pair's source, um2
    device: str     # the kit device's instance path
    junction: str   # ibs or ibd, whichever faces the pair's source

    def probe(self, quantity):
        return f"@m.{self.device}.msky130_fd_pr__pfet_01v8[{quantity}]"


def core_instance(cells):
    """bpf_core's instance line in the channel, directly or through a bpf_slice, the path of the level that holds
    it from the top of the bench, where the channel is instance Xch, and a function naming a net of that level
    from the top."""
    name, path = "bpf_channel", "xch"

    def outer(net):
        return net

    while True:
        ports, lines = cells[name]

        def here(net, ports=ports, path=path, outer=outer):
            return outer(net) if net in ports else f"{path}.{net}"

        instances = {line.split()[-1].lower(): line.split() for line in lines}
        if "bpf_core" in instances:
            return instances["bpf_core"], path, here
        if name != "bpf_channel" or "bpf_slice" not in instances:
            raise BenchError(f"{name} has no bpf_core")
        if "bpf_slice" not in cells:
            raise BenchError("no subcircuit bpf_slice in the simulated netlist")
        line = instances["bpf_slice"]
        nets = dict(zip(cells["bpf_slice"][0], line[1:-1]))
        name, path = "bpf_slice", f"{path}.{line[0]}"

        def outer(net, nets=nets, here=here):
            return here(nets[net])


def input_pair_sources(netlist_text, channel_text, schematic_text):
    """Each bulk-driven input device of the core as an InputDevice, named from the top of the bench, where the
    channel is instance Xch. A node that the simulated core does not have is an error,
    because ngspice would make a new floating node of it and the PNP would steal nothing.

    A hierarchical core is read through its ota_bd instances. An extracted core is flat, so there each PMOS whose
    bulk is a signal well is an input device, and its pair's source is the terminal it shares with the other device
    of the pair. The wells found must be those of the schematic, one for one."""
    cells = subcircuits(netlist_text) | subcircuits(channel_text)
    for needed in ("bpf_core", "bpf_channel"):
        if needed not in cells:
            raise BenchError(f"no subcircuit {needed} in the simulated netlist, so the PNPs have no place")
    core_line, path, in_channel = core_instance(cells)
    core_ports, core_lines = cells["bpf_core"]
    core_nets = dict(zip(core_ports, core_line[1:-1]))
    instance = f"{path}.{core_line[0]}"

    if any(line.split()[-1].lower() == "ota_bd" for line in core_lines):
        found = _hierarchical_pairs(cells, core_lines, core_nets, instance, in_channel)
    else:
        found = _flat_pairs(core_ports, core_lines, core_nets, instance, in_channel)
        schematic = subcircuits(schematic_text) | {name: cells[name] for name in ("bpf_channel", "bpf_slice")
                                                   if name in cells}
        if "bpf_core" not in schematic:
            raise BenchError("the schematic has no bpf_core")
        schematic_ports, schematic_lines = schematic["bpf_core"]
        schematic_nets = dict(zip(schematic_ports, core_line[1:-1]))
        expected = sorted(device.well for device in
                          _hierarchical_pairs(schematic, schematic_lines, schematic_nets, instance, in_channel))
        wells = sorted(device.well for device in found)
        if wells != expected:
            raise BenchError(f"the simulated core has input devices on the wells {wells}, the schematic on {expected}")
    if len(found) != 8:
        raise BenchError(f"expected four OTAs with two input devices each in bpf_core, found {len(found)} devices")
    return found


def _hierarchical_pairs(cells, core_lines, core_nets, instance, in_channel):
    if "ota_bd" not in cells:
        raise BenchError("no subcircuit ota_bd in the simulated netlist, so the PNPs have no place")
    ota_ports, _ = cells["ota_bd"]
    pair = input_pair(cells)
    found = []
    for line in core_lines:
        words = [word for word in line.split() if "=" not in word]
        if words[-1].lower() != "ota_bd":
            continue
        nets = dict(zip(ota_ports, words[1:-1]))
        for side, (source, area, device) in sorted(pair.items()):
            well = nets[side]
            well = in_channel(core_nets[well]) if well in core_nets else f"{instance}.{well}"
            path = f"{instance}.{words[0]}".lower()
            found.append(InputDevice(f"{path}.{source}", well, area, f"{path}.{device}", "ibs"))
    return found


def _flat_pairs(core_ports, core_lines, core_nets, instance, in_channel):
    devices = []
    for line in core_lines:
        words = line.split()
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0].lower() == "x" and len(nodes) >= 5 and "pfet" in nodes[4].lower() and nodes[3] in SIGNAL_WELLS:
            devices.append((words, nodes[0], nodes[2], nodes[3]))
    if not devices:
        raise BenchError("the flat core has no PMOS with its bulk on a signal well")
    uses = {}
    for _, drain, source, _ in devices:
        for net in {drain, source}:
            uses[net] = uses.get(net, 0) + 1
    found = []
    for words, drain, source, well in devices:
        shared = [net for net in (source, drain) if uses[net] == 2]
        if len(shared) != 1:
            raise BenchError(f"cannot tell the pair's source of {words[0]} (well {well}): terminals {drain} and {source}")
        net = shared[0]
        if net in core_ports:
            raise BenchError(f"the pair's source of {words[0]} is the port {net}")
        area = _parameter(words, "as" if net == source else "ad")
        if area is None:
            raise BenchError(f"{words[0]} (well {well}) has no area on its pair-source terminal")
        found.append(InputDevice(f"{instance}.{net}", in_channel(core_nets[well]), float(area),
                                 f"{instance}.{words[0]}".lower(), "ibs" if net == source else "ibd"))
    return found


def channel_levels():
    """bpf_channel and its slice, the levels above the blocks."""
    return CHANNEL_PATH.read_text() + SLICE_PATH.read_text()


def core_schematic():
    return "\n".join((ROOT / "cells" / name).read_text() for name in ("ota_bd.spice", "bpf_core.spice"))


def pnp_lines(corner, collector="0"):
    """Bench-only vertical PNPs: emitter at each input device's source, base at its well, collector at vss."""
    lines = []
    pairs = input_pair_sources(corner.netlist.read_text(), channel_levels(), core_schematic())
    for index, device in enumerate(pairs):
        lines.append(f"Xpnp{index} {collector} {device.well} {device.emitter} {PNP} "
                     f"m={device.area / PNP_EMITTER_UM2:.3f}")
    return "\n".join(lines)


def bench_startup(corner):
    """Power-up from 0 V with no signal, PNPs attached, at Q code 3: when out, bp and lp have settled, and where."""
    ramp, stop = 100e-6, 30e-3
    body = "\n".join([
        pnp_lines(corner),
        ".control",
        f"tran 10u {stop} 0 10u uic",
        "wrdata startup.txt v(out) v(xch.bp) v(xch.lp) v(vcm)",
        ".endc",
    ])
    deck = channel_deck(corner, "startup", 16, 3, stimulus=f"pwl(0 0 {ramp} {VCM})", body=body, ramp=ramp)
    simulate(corner, "startup", deck)
    time, out, bp, lp, vcm = measure.read_wrdata(wrdata_file(corner, "startup.txt"))
    settles = [measure.settle_time(time, trace, tolerance=0.005) for trace in (out, bp, lp)]
    tail = time >= time[-1] * 0.95
    print(f"bp_offset_mv = {(bp[tail].mean() - vcm[tail].mean()) * 1e3:.2f}")
    print(f"lp_offset_mv = {(lp[tail].mean() - vcm[tail].mean()) * 1e3:.2f}")
    print(f"out_v = {out[tail].mean():.4f}")
    print(f"settle_ms = {max(settles) * 1e3:.3f}")


INPUT_PEAK = 0.025


def well_swing(corner, code, qcode):
    """Largest peak of bp or lp over the band for INPUT_PEAK at the source, from one AC sweep."""
    body = "\n".join([".control", AC_SWEEP, "wrdata swing.txt v(xch.bp) v(xch.lp)", ".endc"])
    simulate(corner, "swing", channel_deck(corner, "swing", code, qcode, body=body))
    _, bp, lp = measure.read_wrdata(wrdata_file(corner, "swing.txt"), complex=True)
    return INPUT_PEAK * max(np.abs(bp).max(), np.abs(lp).max())


def bench_junction(corner):
    """Leak of each input device to its well and the substrate at code 31, with the wells at the signal peak.

    The largest well swing of normal operation is on bp and lp at Q code 3, where the band-pass gain of 3 turns the
    50 mVpp input into about 75 mV peak. The bench measures that peak at this corner, then holds bp and lp on
    sources and moves in, bp and lp by it, one at a time and both ways, in DC operating points of the whole channel.
    Each pair has one moving well and one on vcm, so these six points hold every pair at both peaks. The PNPs sit
    on the simulated core with an ammeter at each emitter, and the device's own junction current is read by name."""
    peak = well_swing(corner, 31, 3)
    if not INPUT_PEAK < peak < 0.5:
        raise BenchError(f"the well swing of {peak * 1e3:.1f} mV peak is out of reason")
    devices = input_pair_sources(corner.netlist.read_text(), channel_levels(), core_schematic())
    lines = ["Vholdbp xch.bp 0 dc 0.75", "Vholdlp xch.lp 0 dc 0.75"]
    for index, device in enumerate(devices):
        lines += [f"Vemit{index} {device.emitter} emit{index} dc 0",
                  f"Xjpnp{index} 0 {device.well} emit{index} {PNP} m={device.area / PNP_EMITTER_UM2:.3f}"]
    probes = []
    for index, device in enumerate(devices):
        probes += [f"i(vemit{index})", device.probe(device.junction), device.probe("id")]
    lines.append(".control")
    held = {"vin": VCM, "vholdbp": VCM, "vholdlp": VCM}
    cases = [(source, sign * peak) for source in held for sign in (1, -1)]
    for index, (moved, offset) in enumerate(cases):
        lines += [f"alter {source} dc = {level + (offset if source == moved else 0):.5f}"
                  for source, level in held.items()]
        lines += ["op", f"print {' '.join(probes)} > junction{index}.txt"]
    lines.append(".endc")
    simulate(corner, "junction", channel_deck(corner, "junction", 31, 3, stimulus=f"dc {VCM}",
                                              body="\n".join(lines)))
    worst = {}
    for index in range(len(cases)):
        values = _printed_values(wrdata_file(corner, f"junction{index}.txt"))
        for leak, tail, well in junction_leaks(devices, values):
            name = well.split(".")[-1]
            if name not in worst or leak > worst[name][0]:
                worst[name] = (leak, tail)
    print(f"well_peak_mv = {peak * 1e3:.2f}")
    print(f"itail_na = {min(tail for _, tail in worst.values()) * 1e9:.3f}")
    for name in SIGNAL_WELLS:
        print(f"leak_{name}_pct = {worst[name][0] * 100:.4f}")
    print(f"leak_pct = {max(leak for leak, _ in worst.values()) * 100:.4f}")


def junction_leaks(devices, values):
    """(leak, tail in A, well) of every input device: its junction plus PNP emitter current over its pair's tail,
    which is the sum of both devices' drain currents."""
    def value(name):
        if name.lower() not in values:
            raise BenchError(f"{name} was not printed")
        return values[name.lower()]

    tails = {}
    for device in devices:
        tails[device.emitter] = tails.get(device.emitter, 0) + abs(value(device.probe("id")))
    if any(sum(1 for other in devices if other.emitter == emitter) != 2 for emitter in tails):
        raise BenchError("every pair source must feed exactly two input devices")
    found = []
    for index, device in enumerate(devices):
        tail = tails[device.emitter]
        if not tail > 0:
            raise BenchError(f"the pair at {device.emitter} carries no current")
        leak = (value(device.probe(device.junction)) + value(f"i(vemit{index})")) / tail
        found.append((leak, tail, device.well))
    return found


def _printed_values(path):
    """name = value lines that ngspice's print writes for scalars."""
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(\S+)\s*=\s*(\S+)", line)
        if match:
            values[match[1].lower()] = float(match[2])
    if not values:
        raise BenchError(f"nothing printed in {path}")
    return values

BENCHES = {name[len("bench_"):]: function for name, function in globals().items() if name.startswith("bench_")}


def main(argv=None, benches=None, description=__doc__):
    benches = BENCHES if benches is None else benches
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("bench", choices=sorted(benches))
    args = parser.parse_args(argv)
    try:
        corner = Corner()
        corner.folder.mkdir(parents=True, exist_ok=True)
        benches[args.bench](corner)
    except (BenchError, ValueError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
