"""benches/channel.py: code pins, PNP placement and log reading."""

import sys
from types import SimpleNamespace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402

CASES = ROOT / "tests" / "cases"
CHANNEL = channel.channel_levels()
PAIRS = (CASES / "pair_netlist.spice").read_text()
FLAT = (CASES / "flat_core_netlist.spice").read_text()


def test_code_levels_place_each_bit():
    levels = channel.code_levels(16, 2, 1.8)
    assert levels == {"f4": 1.8, "f3": 0, "f2": 0, "f1": 0, "f0": 0, "q2": 0, "q1": 1.8, "q0": 0}
    levels = channel.code_levels(9, 1, 1.62)
    assert (levels["f4"], levels["f3"], levels["f2"], levels["f1"], levels["f0"]) == (0, 1.62, 0, 0, 1.62)
    assert (levels["q1"], levels["q0"]) == (0, 1.62)


@pytest.mark.parametrize("code, qcode", [(32, 0), (-1, 0), (0, 4)])
def test_code_levels_reject_missing_codes(code, qcode):
    with pytest.raises(channel.BenchError):
        channel.code_levels(code, qcode, 1.8)


def test_pnps_land_on_the_pair_sources():
    found = channel.input_pair_sources(PAIRS, CHANNEL, PAIRS)
    assert len(found) == 8
    places = [(device.emitter, device.well, device.area) for device in found]
    assert ("xch.xslice.xcore.xota1.sp", "in", 1.16) in places
    assert ("xch.xslice.xcore.xota1.sn", "vcm", 2.32) in places
    assert ("xch.xslice.xcore.xota3.sn", "xch.bp", 2.32) in places
    assert ("xch.xslice.xcore.xota4.sn", "xch.lp", 2.32) in places
    assert ("xch.xslice.xcore.xota2.sp", "xch.bp", 1.16) in places
    first = next(device for device in found if device.well == "in")
    assert first.device == "xch.xslice.xcore.xota1.xinp"
    assert first.probe(first.junction) == "@m.xch.xslice.xcore.xota1.xinp.msky130_fd_pr__pfet_01v8[ibs]"


def test_pnps_land_on_a_core_placed_in_the_channel_itself():
    direct = """.subckt bpf_channel in vcm out iref vdd vss
xbias iref vnref vcasn vcasp vbuf kick vdd vss bias_tree
xcore in vcm bp lp bp lp vtail vtailq vcasp vbn vbnq vcasn vdd vss bpf_core
.ends bpf_channel
"""
    found = channel.input_pair_sources(PAIRS, direct, PAIRS)
    places = [(device.emitter, device.well) for device in found]
    assert ("xch.xcore.xota1.sp", "in") in places
    assert ("xch.xcore.xota3.sn", "xch.bp") in places


def test_pnps_fail_when_the_channel_has_no_core():
    empty = ".subckt bpf_channel in vcm out iref vdd vss\nxbias iref vnref vdd vss bias_tree\n.ends bpf_channel\n"
    with pytest.raises(channel.BenchError, match="no bpf_core"):
        channel.input_pair_sources(PAIRS, empty, PAIRS)


def test_pnps_fail_when_ota_bd_is_missing():
    flat = "\n".join(line for line in (CASES / "pair_netlist.spice").read_text().splitlines()
                     if "ota_bd" not in line or "xota" in line)
    with pytest.raises(channel.BenchError, match="ota_bd"):
        channel.input_pair_sources(flat, CHANNEL, PAIRS)


def test_pnps_fail_when_the_pair_source_is_a_port():
    text = (CASES / "pair_netlist.spice").read_text().replace("fold1 vss sp inp", "fold1 vss vtail inp")
    with pytest.raises(channel.BenchError, match="port"):
        channel.input_pair_sources(text, CHANNEL, PAIRS)


def test_pnps_fail_without_source_area():
    text = (CASES / "pair_netlist.spice").read_text().replace("as=2.32 ", "")
    with pytest.raises(channel.BenchError, match="area"):
        channel.input_pair_sources(text, CHANNEL, PAIRS)


def test_pnps_land_on_a_flat_core():
    found = channel.input_pair_sources(FLAT, CHANNEL, PAIRS)
    assert len(found) == 8
    places = [(device.emitter, device.well, device.area) for device in found]
    assert ("xch.xslice.xcore.xota1_source", "in", 2.9) in places
    assert ("xch.xslice.xcore.xota1_source", "vcm", 2.9) in places
    assert ("xch.xslice.xcore.xota4_source", "xch.lp", 3.5) in places
    # drain and source swapped: the shared terminal, its area and its junction still win
    swapped = next(device for device in found if device.device == "xch.xslice.xcore.x3")
    assert (swapped.emitter, swapped.well, swapped.area, swapped.junction) == \
        ("xch.xslice.xcore.xota2_source", "vcm", 3.1, "ibd")
    assert next(device for device in found if device.device == "xch.xslice.xcore.x2").junction == "ibs"
    assert sorted(device.well for device in found) == sorted(device.well for device in
                                                             channel.input_pair_sources(PAIRS, CHANNEL, PAIRS))


def test_flat_core_with_a_missing_input_device_fails():
    text = "\n".join(line for line in FLAT.splitlines() if not line.startswith("X5 "))
    with pytest.raises(channel.BenchError):
        channel.input_pair_sources(text, CHANNEL, PAIRS)


def test_flat_core_with_a_well_on_the_wrong_net_fails():
    text = FLAT.replace("xota1_source in sky130", "xota1_source bp sky130")
    with pytest.raises(channel.BenchError, match="wells"):
        channel.input_pair_sources(text, CHANNEL, PAIRS)


def test_flat_core_pair_source_on_a_port_fails():
    text = FLAT.replace("xota3_source", "vtailq")
    with pytest.raises(channel.BenchError, match="port"):
        channel.input_pair_sources(text, CHANNEL, PAIRS)


def test_flat_core_without_the_source_area_fails():
    text = FLAT.replace("ad=3.1 pd=20.58 as=1.5", "pd=20.58 as=1.5")
    with pytest.raises(channel.BenchError, match="area"):
        channel.input_pair_sources(text, CHANNEL, PAIRS)


def test_flat_core_with_no_input_devices_fails():
    text = "\n".join(line for line in FLAT.splitlines() if "pfet" not in line or " vdd sky130" in line)
    with pytest.raises(channel.BenchError, match="signal well"):
        channel.input_pair_sources(text, CHANNEL, PAIRS)


def test_ngspice_faults_are_seen():
    assert channel.NGSPICE_FAULT.search("Error: no such vector v(xch.bp)")
    assert channel.NGSPICE_FAULT.search("doAnalyses: TRAN:  Timestep too small; time = 1e-3")
    assert not channel.NGSPICE_FAULT.search("No. of Data Rows : 112")


def test_printed_values(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("i(vwp) = 1.500000e-12\ni(vtail) = 7.5e-09\n")
    assert channel._printed_values(path) == {"i(vwp)": 1.5e-12, "i(vtail)": 7.5e-9}
    path.write_text("garbled\n")
    with pytest.raises(channel.BenchError):
        channel._printed_values(path)


# Node capacitances

def test_node_capacitance_from_a_known_admittance():
    omega = 2 * np.pi * channel.NODE_HZ
    assert channel.node_capacitance_pf(1 / (1j * omega * 4.2e-12)) == pytest.approx(4.2, rel=1e-9)
    # a conductance beside it does not count
    assert channel.node_capacitance_pf(1 / (30e-9 + 1j * omega * 2.1e-12)) == pytest.approx(2.1, rel=1e-9)
    # an inductive node reads negative, not as a capacitor
    assert channel.node_capacitance_pf(1j * omega * 1e-3) < 0


def test_echoed_values():
    text = "vbp = 0.75\ncbp_pf = 4.1175\nclp_pf = 4.0827\n"
    assert channel.echoed(text, "cbp_pf") == 4.1175
    assert channel.echoed(text, "clp_pf") == 4.0827
    with pytest.raises(channel.BenchError, match="0 times"):
        channel.echoed(text, "cout_pf")
    with pytest.raises(channel.BenchError, match="2 times"):
        channel.echoed(text + "cbp_pf = 4.2\n", "cbp_pf")
    with pytest.raises(channel.BenchError, match="not a number"):
        channel.echoed("cbp_pf = nope\n", "cbp_pf")


def _corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bpf_core a b\n.ends\n.subckt sf_buf a b\n.ends\n")
    return SimpleNamespace(header=header, netlist=netlist)


def test_core_deck_takes_the_simulated_cells(tmp_path):
    deck = channel.core_deck_text(_corner(tmp_path), channel.CORE_DECK.read_text())
    lines = deck.splitlines()
    assert lines[0].startswith("Band-pass core")
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == f'.include "{tmp_path / "cells.spice"}"'
    includes = [line for line in lines if line.startswith(".include")]
    assert not any("bpf_core.spice" in line or "sf_buf.spice" in line for line in includes)
    assert f'.include "{ROOT / "cells" / "wire_loads.spice"}"' in includes
    assert f'.include "{ROOT / "benches" / "bench_bias.inc"}"' in includes


def test_core_deck_with_a_missing_include_fails(tmp_path):
    text = channel.CORE_DECK.read_text().replace("wire_loads.spice", "no_such_loads.spice")
    with pytest.raises(channel.BenchError, match="no_such_loads"):
        channel.core_deck_text(_corner(tmp_path), text)


def test_core_deck_without_a_title_fails(tmp_path):
    text = "\n".join(channel.CORE_DECK.read_text().splitlines()[1:])
    with pytest.raises(channel.BenchError, match="title"):
        channel.core_deck_text(_corner(tmp_path), text)


# Junction leak

def _printed(leaks, currents):
    values = {}
    for index, device in enumerate(channel.input_pair_sources(FLAT, CHANNEL, PAIRS)):
        values[device.probe(device.junction).lower()] = leaks[index]
        values[f"i(vemit{index})"] = 0.0
        values[device.probe("id").lower()] = currents[index]
    return values


def test_junction_leak_over_the_pair_tail():
    devices = channel.input_pair_sources(FLAT, CHANNEL, PAIRS)
    leaks = [0.0] * 8
    currents = [5e-9] * 8
    currents[3] = -5e-9    # a swapped device reads its drain current negative
    leaks[2] = 0.1e-9      # 1 % of OTA2's 10 nA
    found = channel.junction_leaks(devices, _printed(leaks, currents))
    leak, tail, well = max(found)
    assert leak == pytest.approx(0.01)
    assert tail == pytest.approx(10e-9)
    assert well == "xch.bp"
    # a reverse-biased junction reads negative and is never the worst
    leaks[2] = -0.1e-9
    leaks[6] = 0.05e-9
    leak, _, well = max(channel.junction_leaks(devices, _printed(leaks, currents)))
    assert (leak, well) == (pytest.approx(0.005), "vcm")


def test_junction_leak_with_a_missing_probe_fails():
    devices = channel.input_pair_sources(FLAT, CHANNEL, PAIRS)
    values = _printed([0.0] * 8, [5e-9] * 8)
    del values["i(vemit5)"]
    with pytest.raises(channel.BenchError, match="vemit5"):
        channel.junction_leaks(devices, values)


def test_junction_leak_with_a_dead_pair_fails():
    devices = channel.input_pair_sources(FLAT, CHANNEL, PAIRS)
    currents = [5e-9] * 8
    currents[0] = currents[1] = 0.0
    with pytest.raises(channel.BenchError, match="no current"):
        channel.junction_leaks(devices, _printed([0.0] * 8, currents))


# Supply split by block

SPLIT_CASE = """* two blocks and a load
.subckt bpf_channel in out vdd vss
xone in mid vdd vss first
xtwo mid out vdd
+ vss second
xwires mid vss wire_loads
.ends bpf_channel
"""


def test_split_supply_gives_each_block_its_meter():
    text, meters = channel.split_supply(SPLIT_CASE)
    assert meters == {"first": "vsup_xone", "second": "vsup_xtwo"}
    lines = text.splitlines()
    assert lines[0] == ".subckt bpf_channel_split in out vdd vss"
    assert "vsup_xone vdd vdd_xone dc 0" in lines
    assert "xone in mid vdd_xone vss first" in lines
    assert "xtwo mid out vdd_xtwo vss second" in lines
    assert "xwires mid vss wire_loads" in lines
    assert lines[-1] == ".ends bpf_channel_split"


@pytest.mark.parametrize("text, message", [
    (SPLIT_CASE.replace("bpf_channel", "other"), "no subcircuit bpf_channel"),
    (SPLIT_CASE.replace(" vdd vss\n", " vss\n", 1), "no vdd port"),
    (SPLIT_CASE.replace(" vdd ", " vsup ").replace("vdd\n", "vsup\n"), "no vdd port"),
])
def test_split_supply_refuses_a_channel_it_cannot_split(text, message):
    with pytest.raises(channel.BenchError, match=message):
        channel.split_supply(text)


def test_average_current_over_the_window():
    time = np.linspace(0, 2e-3, 201)
    current = np.where(time < 1e-3, 5e-9, 2e-9) + 1e-9 * np.sin(2 * np.pi * 10e3 * time)
    assert channel.average_current(time, current, 1e-3) == pytest.approx(2e-9, rel=1e-3)
    assert channel.average_current(time, -current, 1e-3) == pytest.approx(-2e-9, rel=1e-3)


def test_average_current_needs_points_in_the_window():
    time = np.linspace(0, 1e-3, 101)
    with pytest.raises(channel.BenchError, match="too few points"):
        channel.average_current(time, np.ones_like(time), 0.995e-3)


METER_CASE = """* deck
.include "/cells/bpf_bank.spice"
Iref vdd iref dc 5e-09
Xbank in vcm iref vdd 0 out1
+ f4_1 bpf_bank
.end
"""


def test_metered_deck_moves_the_reference_onto_its_meter():
    deck = channel.metered(METER_CASE, "bpf_bank", "/cells/bpf_bank.spice")
    assert "Vsupref vdd irefsup dc 0\nIref irefsup iref dc 5e-09" in deck
    assert "+ f4_1 bpf_bank_split\n" in deck
    assert '.include "/cells/bpf_bank.spice"\n.include "bpf_bank_split.spice"' in deck


@pytest.mark.parametrize("text", [METER_CASE.replace("5e-09", "6e-09"), METER_CASE + "Xtwo a b bpf_bank\n"])
def test_metered_deck_needs_one_reference_and_one_instance(text):
    with pytest.raises(channel.BenchError, match="single reference"):
        channel.metered(text, "bpf_bank", "/cells/bpf_bank.spice")


def test_split_supply_by_instance_keeps_slices_apart():
    text, meters = channel.split_supply(SPLIT_CASE.replace("second", "first"), by_instance=True)
    assert meters == {"xone": "vsup_xone", "xtwo": "vsup_xtwo"}
