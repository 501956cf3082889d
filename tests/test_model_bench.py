"""benches/model_bench.py: block decks, prediction and the worst error."""

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
import model_bench  # noqa: E402


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bpf_core in vcm bp lp vtail vtailq vcasp vbn vcasn vdd vss\n.ends\n"
                       ".subckt sf_buf in out vbias vdd vss\n.ends\n")
    return SimpleNamespace(header=header, netlist=netlist, folder=tmp_path, temp=37.0, vdd=1.8, name="typical")


def test_worst_error_in_either_order():
    simulated = {0: 100.0, 31: 200.0}
    code, error, errors = model_bench.worst_error({0: 101.0, 31: 194.0}, simulated)
    assert (code, error) == (31, pytest.approx(-3.0))
    assert errors[0] == pytest.approx(1.0)
    code, error, _ = model_bench.worst_error({0: 97.0, 31: 202.0}, simulated)
    assert (code, error) == (0, pytest.approx(-3.0))
    code, error, _ = model_bench.worst_error({0: 99.0, 31: 204.0}, simulated)
    assert (code, error) == (31, pytest.approx(2.0))


def test_worst_error_needs_every_tested_code():
    with pytest.raises(KeyError):
        model_bench.worst_error({0: 100.0}, {0: 100.0, 7: 110.0})


def test_prediction_follows_the_tail_current(corner):
    # kb 0.2 at every current, 37 C, 5 pF: Gm = 0.2 I / (2 * 26.727 mV)
    points = [(4e-9, 0.2), (8e-9, 0.2), (12e-9, 0.2)]
    capacitance = {"bp": 5e-12, "lp": 5e-12}
    low, high = model_bench.predicted_frequencies(corner, [4e-9, 12e-9], points, capacitance)
    assert low == pytest.approx(0.2 * 4e-9 / (2 * 26.727e-3) / (2 * 3.14159265 * 5e-12), rel=1e-4)
    assert high == pytest.approx(3 * low)
    falling = [(4e-9, 0.21), (8e-9, 0.2), (12e-9, 0.19)]
    low, high = model_bench.predicted_frequencies(corner, [4e-9, 12e-9], falling, capacitance)
    assert high / low == pytest.approx(3 * 0.19 / 0.21)


def test_block_deck_changes_one_parameter(corner):
    text = model_bench.block_deck(corner, "ota.sp", (".param it=7.5n", ".param it=4.8e-09"))
    assert ".param it=4.8e-09" in text
    assert ".param it=7.5n" not in text
    assert text.splitlines()[1] == f'.include "{corner.header}"'
    with pytest.raises(channel.BenchError, match="no single line"):
        model_bench.block_deck(corner, "ota.sp", (".param itail=7.5n", ".param itail=1n"))


def test_schematic_core_deck_uses_the_schematic_and_the_estimate(corner):
    text = model_bench.schematic_core_deck(corner)
    assert str(corner.netlist) not in text
    assert str(model_bench.WIRE_ESTIMATE) in text
    for name in ("ota_bd.spice", "bpf_core.spice", "sf_buf.spice", "wire_loads.spice"):
        assert text.count(f"cells/{name}") == 1, name
    assert "xdut in vcm bp lp" in text


def test_drawn_core_deck_drops_the_simulated_cells(corner):
    text = model_bench.block_deck(corner, "core.sp")
    assert "cells/bpf_core.spice" not in text
    assert "cells/sf_buf.spice" not in text
    assert "cells/wire_loads.spice" in text
    assert str(model_bench.WIRE_ESTIMATE) not in text
