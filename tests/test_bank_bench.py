"""benches/bank.py and model/bank.py: code pins, decks, the bank's split and its measurements."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bank as bench  # noqa: E402
from model import bank, trim  # noqa: E402


def corner(tmp_path):
    return SimpleNamespace(name="typical", vdd=1.8, header=tmp_path / "header.spice",
                           netlist=tmp_path / "cells.spice", folder=tmp_path)


# The plan of the bank

def test_channels_follow_the_table():
    assert [ch.centre_hz for ch in bank.CHANNELS][:6] == [125, 216, 335, 490, 692, 954]
    assert bank.channel(6).qcode == 0b011 and bank.channel(6).full
    assert bank.channel(3).qcode == 0b110
    assert not any(ch.full for ch in bank.CHANNELS[6:])
    assert all(later.centre_hz > earlier.centre_hz for earlier, later in zip(bank.CHANNELS, bank.CHANNELS[1:]))


@pytest.mark.parametrize("number", [0, 13, 1.0, True, "6"])
def test_no_such_channel(number):
    with pytest.raises(ValueError):
        bank.channel(number)


def test_startup_limit_is_the_longer_of_ten_ms_and_ten_periods():
    assert bank.startup_limit_s(1306) == pytest.approx(10e-3)
    assert bank.startup_limit_s(954) == pytest.approx(10.482e-3, rel=1e-3)
    assert bank.startup_limit_s(125) == pytest.approx(80e-3)
    with pytest.raises(ValueError):
        bank.startup_limit_s(0)


def test_each_channel_trims_to_its_own_centre():
    table = [1.03 ** (code - 16) for code in range(32)]
    ch = bank.channel(1)
    assert ch.pick_code(125.0, table) == 16
    assert ch.pick_code(125.0 / 1.03 ** 2, table) == 18
    with pytest.raises(ValueError, match="cannot be trimmed"):
        ch.pick_code(62.5, table)


# Code pins and decks

def test_pin_levels_place_every_bit():
    levels = bench.pin_levels(3, 16, 0b110, 1.8)
    assert levels == {"f4_3": 1.8, "f3_3": 0, "f2_3": 0, "f1_3": 0, "f0_3": 0, "q0_3": 0, "q1_3": 1.8, "q2_3": 1.8}
    assert bench.pin_levels(12, 1, 0b001, 1.62)["f0_12"] == pytest.approx(1.62)


@pytest.mark.parametrize("code, qcode", [(32, 0), (-1, 0), (16, 8)])
def test_pin_levels_refuse_codes_that_do_not_exist(code, qcode):
    with pytest.raises((bench.BenchError, ValueError)):
        bench.pin_levels(1, code, qcode, 1.8)


def test_bank_deck_holds_every_channel(tmp_path):
    deck = bench.bank_deck(corner(tmp_path), "t", bench.own_codes(16))
    assert deck.count("Cload") == 12
    assert "Xbank in vcm iref vdd 0 out1 " in deck
    assert deck.rstrip().endswith(".end")
    assert deck.count(" bpf_bank\n") == 1
    assert "Vq2_3 q2_3 0 dc 1.8" in deck


def test_alone_deck_holds_one_slice_with_its_strap(tmp_path):
    full = bench.bank_deck(corner(tmp_path), "t", {2: (16, 2)}, alone=2)
    half = bench.bank_deck(corner(tmp_path), "t", {9: (16, 3)}, alone=9)
    assert "Xch2 in vcm out2 bp lp bp lp vnref2 kick2" in full
    assert "Xch9 in vcm out9 bp lp 0 0 vnref9 kick9" in half
    assert full.count("bpf_slice") == 1 and "bpf_bank\n" not in full
    # only its own reference diode is kicked
    assert "Xref vbuf vcasp vdd kick2 vdd" in full


def test_deck_refuses_codes_for_other_channels(tmp_path):
    with pytest.raises(bench.BenchError, match="codes given"):
        bench.bank_deck(corner(tmp_path), "t", {1: (16, 1)}, alone=2)
    with pytest.raises(bench.BenchError, match="codes given"):
        bench.bank_deck(corner(tmp_path), "t", {1: (16, 1)})


def test_deck_names_its_solver(tmp_path):
    assert ".option klu\n" in bench.bank_deck(corner(tmp_path), "t", bench.own_codes(16))
    sparse = bench.bank_deck(corner(tmp_path), "t", {4: (16, 6)}, alone=4, solver="sparse")
    assert ".option sparse\n" in sparse and "klu" not in sparse
    with pytest.raises(bench.BenchError, match="no such solver"):
        bench.bank_deck(corner(tmp_path), "t", bench.own_codes(16), solver="nosolver")


def test_noise_body_runs_every_noise_sweep_before_its_save_line():
    lines = bench.noise_body().splitlines()
    noise = [index for index, line in enumerate(lines) if line.startswith("noise v(out")]
    save = next(index for index, line in enumerate(lines) if line.startswith("save "))
    assert len(noise) == 12 and max(noise) < save
    assert "noise v(out1) Vin dec 100 75 206.2" in lines
    # each .noise run makes two plots, so channel k's spectrum is in plot noise(2k-1)
    assert lines[lines.index("noise v(out12) Vin dec 100 3454 9497") + 1] == "setplot noise23"
    assert lines[-2] == "wrdata noise_ac.txt " + " ".join(f"v(out{n})" for n in range(1, 13))


def test_trimmed_body_runs_no_noise():
    body = bench.trimmed_body({"xbias": "vsup_xbias", "xch1": "vsup_xch1"})
    assert "noise" not in body
    assert "v.xbank.vsup_xbias#branch v.xbank.vsup_xch1#branch" in body


def write_outputs(path, count):
    freq = np.geomspace(40, 20e3, 5)
    columns = []
    for number in range(count):
        columns += [freq, np.full(5, number + 1.0), np.full(5, -0.5)]
    np.savetxt(path, np.column_stack(columns))


def test_bank_outputs_reads_each_channel_in_order(tmp_path):
    write_outputs(tmp_path / "twelve.txt", 12)
    outputs = bench.bank_outputs(corner(tmp_path), "twelve.txt")
    assert sorted(outputs) == list(range(1, 13))
    assert outputs[1][1][0] == pytest.approx(1 - 0.5j) and outputs[12][1][-1] == pytest.approx(12 - 0.5j)
    write_outputs(tmp_path / "one.txt", 1)
    assert list(bench.bank_outputs(corner(tmp_path), "one.txt", (7,))) == [7]
    with pytest.raises(bench.BenchError, match="12 outputs, not 1"):
        bench.bank_outputs(corner(tmp_path), "twelve.txt", (7,))


def test_bank_outputs_refuse_a_short_or_missing_file(tmp_path):
    write_outputs(tmp_path / "eleven.txt", 11)
    with pytest.raises(bench.BenchError, match="11 outputs"):
        bench.bank_outputs(corner(tmp_path), "eleven.txt")
    with pytest.raises(bench.BenchError, match="wrote no"):
        bench.bank_outputs(corner(tmp_path), "none.txt")


def test_ramp_deck_ramps_the_supply_and_the_high_pins(tmp_path):
    deck = bench.bank_deck(corner(tmp_path), "t", bench.own_codes(16), ramp=1e-4)
    assert "Vdd vdd 0 pwl(0 0 0.0001 1.8)" in deck
    assert "Vf4_1 f4_1 0 pwl(0 0 0.0001 1.8)" in deck
    assert "Vf3_1 f3_1 0 dc 0" in deck


# The bank's supply split

SPLIT_CASE = """* a tree and two slices
.subckt bpf_bank in vcm iref vdd vss out1
+ out2
xbias iref vnref vdd vss bias_tree
xch1 in out1 vnref vdd vss bpf_slice
xch2 in out2 vnref vdd
+ vss bpf_slice
xwires in vss bank_wires
.ends bpf_bank
"""


def test_split_gives_every_instance_its_meter():
    text, meters = bench.channel.split_supply(SPLIT_CASE, "bpf_bank", by_instance=True)
    assert meters == {"xbias": "vsup_xbias", "xch1": "vsup_xch1", "xch2": "vsup_xch2"}
    lines = text.splitlines()
    assert lines[0] == ".subckt bpf_bank_split in vcm iref vdd vss out1 out2"
    assert "xch2 in out2 vnref vdd_xch2 vss bpf_slice" in lines
    assert "xwires in vss bank_wires" in lines


@pytest.mark.parametrize("text, message", [
    (SPLIT_CASE.replace("bpf_bank", "other"), "no subcircuit bpf_bank"),
    (SPLIT_CASE.replace("iref vdd vss out1", "iref vss out1"), "no vdd port"),
])
def test_split_refuses_what_it_cannot_split(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.channel.split_supply(text, "bpf_bank", by_instance=True)


# Measurements

def peaked(freq, f0, q):
    s = 1j * freq / f0
    return freq, (s / q) / (s * s + s / q + 1)


def test_isolation_of_equal_responses_is_zero():
    freq = np.geomspace(40, 20e3, 600)
    response = peaked(freq, 954, 3)
    assert bench.isolation_db(response, response) == pytest.approx(0, abs=1e-9)


def test_isolation_reads_a_known_gain_change_in_both_orders():
    freq = np.geomspace(40, 20e3, 600)
    alone = peaked(freq, 954, 3)
    louder = (freq, alone[1] * 10 ** (0.3 / 20))
    assert bench.isolation_db(louder, alone) == pytest.approx(0.3, rel=1e-6)
    assert bench.isolation_db(alone, louder) == pytest.approx(0.3, rel=1e-6)


def test_isolation_looks_only_near_the_peak():
    freq = np.geomspace(40, 20e3, 600)
    alone = peaked(freq, 954, 3)
    far = np.where(freq < 60, alone[1] * 10, alone[1])
    assert bench.isolation_db((freq, far), alone) == pytest.approx(0, abs=1e-9)
    with pytest.raises(bench.BenchError, match="fewer than three"):
        bench.isolation_db(alone, alone, points=np.array([50.0, 10e3]))


def test_worst_prints_every_channel_and_both_ends(capsys):
    bench.worst({1: 2.0, 2: -3.0, 3: 1.0}, "error_pct")
    bench.worst({1: -3.0, 2: 2.0}, "other")
    lines = capsys.readouterr().out.splitlines()
    assert "error_pct_ch01 = 2.000" in lines and "error_pct_ch02 = -3.000" in lines
    assert "error_pct_max = 2.000" in lines and "error_pct_min = -3.000" in lines
    assert "other_max = 2.000" in lines and "other_min = -3.000" in lines


def test_own_codes_use_each_channels_q_code():
    codes = bench.own_codes(5)
    assert codes[3] == (5, 0b110) and codes[12] == (5, 0b011)
    assert sorted(codes) == list(range(1, 13))
    assert trim.CODES == 32


def test_pick_codes_follow_each_channels_table(monkeypatch, capsys):
    table = [1.03 ** (code - 16) for code in range(32)]
    monkeypatch.setattr(bank.Channel, "table", lambda self: table)
    codes = bench.pick_codes({1: 125.0, 6: 954.0 * 1.03 ** 2})
    assert codes == {1: (16, 0b001), 6: (14, 0b011)}
    assert "trim_refused = 0" in capsys.readouterr().out


def test_pick_codes_go_on_at_the_end_code_when_the_trim_refuses(monkeypatch, capsys):
    table = [1.03 ** (code - 16) for code in range(32)]
    monkeypatch.setattr(bank.Channel, "table", lambda self: table)
    codes = bench.pick_codes({9: 2381.0 / 2, 10: 3199.0 * 2, 11: 4293.0}, alone=None)
    assert codes[9] == (31, 0b011) and codes[10] == (0, 0b011) and codes[11] == (16, 0b011)
    captured = capsys.readouterr()
    assert "trim_refused = 2" in captured.out
    assert "channel 9" in captured.err and "channel 10" in captured.err
    bench.pick_codes({4: 490.0}, alone=4)
    assert "trim_refused_ch04 = 0" in capsys.readouterr().out
