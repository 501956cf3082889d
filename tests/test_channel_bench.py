"""benches/channel.py: code pins, PNP placement and log reading."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402

CASES = ROOT / "tests" / "cases"
CHANNEL = (ROOT / "cells" / "bpf_channel.spice").read_text()


def test_code_levels_place_each_bit():
    levels = channel.code_levels(16, 2, 1.8)
    assert levels == {"f4": 1.8, "f3": 0, "f2": 0, "f1": 0, "f0": 0, "q1": 1.8, "q0": 0}
    levels = channel.code_levels(9, 1, 1.62)
    assert (levels["f4"], levels["f3"], levels["f2"], levels["f1"], levels["f0"]) == (0, 1.62, 0, 0, 1.62)
    assert (levels["q1"], levels["q0"]) == (0, 1.62)


@pytest.mark.parametrize("code, qcode", [(32, 0), (-1, 0), (0, 4)])
def test_code_levels_reject_missing_codes(code, qcode):
    with pytest.raises(channel.BenchError):
        channel.code_levels(code, qcode, 1.8)


def test_pnps_land_on_the_pair_sources():
    found = channel.input_pair_sources((CASES / "pair_netlist.spice").read_text(), CHANNEL)
    assert len(found) == 8
    assert ("xch.xcore.xota1.sp", "in", 1.16) in found
    assert ("xch.xcore.xota1.sn", "vcm", 2.32) in found
    assert ("xch.xcore.xota3.sn", "xch.bp", 2.32) in found
    assert ("xch.xcore.xota4.sn", "xch.lp", 2.32) in found
    assert ("xch.xcore.xota2.sp", "xch.bp", 1.16) in found


def test_pnps_fail_on_a_flat_core():
    flat = "\n".join(line for line in (CASES / "pair_netlist.spice").read_text().splitlines()
                     if "ota_bd" not in line or "xota" in line)
    with pytest.raises(channel.BenchError, match="ota_bd"):
        channel.input_pair_sources(flat, CHANNEL)


def test_pnps_fail_when_the_pair_source_is_a_port():
    text = (CASES / "pair_netlist.spice").read_text().replace("fold1 vss sp inp", "fold1 vss vtail inp")
    with pytest.raises(channel.BenchError, match="port"):
        channel.input_pair_sources(text, CHANNEL)


def test_pnps_fail_without_source_area():
    text = (CASES / "pair_netlist.spice").read_text().replace("as=2.32 ", "")
    with pytest.raises(channel.BenchError, match="area"):
        channel.input_pair_sources(text, CHANNEL)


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
