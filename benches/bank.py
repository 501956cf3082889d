#!/usr/bin/env python3
"""Bank benches: bpf_bank, or one slice alone on bias_tree and bank_ref, at the corner that signoff sets."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
from channel import IREF, LOAD_FARADS, SOURCE_OHMS, VCM, BenchError, average_current, simulate, wrdata_file  # noqa: E402
from model import bank, measure, trim  # noqa: E402

BANK_PATH = ROOT / "cells" / "bpf_bank.spice"
PINS = ("f4", "f3", "f2", "f1", "f0", "q2", "q1", "q0")
NUMBERS = tuple(ch.number for ch in bank.CHANNELS)
BANK_SWEEP = "ac dec 200 40 20k"
INPUT_PEAK = 0.025


def pin_levels(number, code, qcode, vdd):
    """Source values of one channel's code pins, CMOS levels."""
    if not 0 <= qcode <= 7:
        raise BenchError(f"no such Q code {qcode}")
    bits = trim.code_bits(code)
    levels = {f"{pin}_{number}": vdd * bits[pin] for pin in PINS[:5]}
    for bit in range(3):
        levels[f"q{bit}_{number}"] = vdd * (qcode >> bit & 1)
    return levels


def own_codes(code=16):
    """Every channel at one frequency code and its own Q code."""
    return {ch.number: (code, ch.qcode) for ch in bank.CHANNELS}


def alter_codes(codes, vdd):
    lines = []
    for number, (code, qcode) in sorted(codes.items()):
        lines += [f"alter v{pin} dc = {level:.4f}" for pin, level in pin_levels(number, code, qcode, vdd).items()]
    return lines


# KLU solves the whole bank's AC sweeps and operating points about 2.5 times as fast as the default solver, to
# the same figures (5e-5 of each response at typical), but ngspice runs no .noise under it
SOLVERS = ("klu", "sparse")


def bank_deck(corner, title, codes, alone=None, stimulus="dc 0.75 ac 1", body="", ramp=None, solver="klu"):
    """The whole bank, or channel `alone` by itself on bias_tree, bank_ref and the bank's wiring, between 100 kOhm
    sources with 2 pF on every out. codes maps each channel in the deck to (code, Q code); a deck with a .noise
    analysis takes solver "sparse"."""
    if solver not in SOLVERS:
        raise BenchError(f"no such solver {solver!r}")
    numbers = NUMBERS if alone is None else (alone,)
    if sorted(codes) != sorted(numbers):
        raise BenchError(f"codes given for channels {sorted(codes)}, the deck holds {list(numbers)}")
    levels = {}
    for number in numbers:
        levels |= pin_levels(number, *codes[number], corner.vdd)

    def source(value):
        return f"dc {value:.6g}" if ramp is None or not value else f"pwl(0 0 {ramp} {value:.6g})"

    lines = [
        f"* {title} at {corner.name}",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{BANK_PATH}"',
        f".option {solver}",
        f"Vdd vdd 0 {source(corner.vdd)}",
        f"Iref vdd iref {source(IREF)}",
        f"Vin src 0 {stimulus}",
        f"Rin src in {SOURCE_OHMS:g}",
        f"Vcm cmsrc 0 {source(VCM)}",
        f"Rcm cmsrc vcm {SOURCE_OHMS:g}",
        *(f"V{pin} {pin} 0 {source(level)}" for pin, level in levels.items()),
        *(f"Cload{number} out{number} 0 {LOAD_FARADS:g}" for number in numbers),
    ]
    if alone is None:
        lines += ["Xbank in vcm iref vdd 0 " + " ".join(f"out{number}" for number in NUMBERS),
                  *(f"+ {' '.join(f'{pin}_{number}' for pin in PINS)}" for number in NUMBERS[:-1]),
                  f"+ {' '.join(f'{pin}_{NUMBERS[-1]}' for pin in PINS)} bpf_bank"]
    else:
        ch = bank.channel(alone)
        kicks = [f"kick{number}" if number == alone else "vdd" for number in NUMBERS]
        vnrefs = [f"vnref{number}" for number in NUMBERS]
        strap = "bp lp" if ch.full else "0 0"
        pins = " ".join(f"{pin}_{alone}" for pin in PINS)
        lines += [
            "Xtree iref vnref vcasn vcasp vbuf kick0 vdd 0 bias_tree",
            f"Xref vbuf vcasp {' '.join(kicks)} {' '.join(vnrefs)} vdd 0 bank_ref",
            f"Xch{alone} in vcm out{alone} bp lp {strap} vnref{alone} kick{alone} vcasn vcasp vbuf {pins} vdd 0 bpf_slice",
            f"Xwires in vcm vcasn vcasp vbuf {' '.join(vnrefs)} {' '.join(kicks)} 0 bank_wires",
        ]
    lines += [body, ".end"]
    return "\n".join(lines) + "\n"


# AC responses

def ac_responses(corner, title, runs, alone=None, sweep=BANK_SWEEP):
    """One deck, one AC sweep for each codes map in runs: a list of {channel: (freq, h)}."""
    numbers = NUMBERS if alone is None else (alone,)
    control = [".control", f"save {' '.join(f'v(out{number})' for number in numbers)}"]
    for index, codes in enumerate(runs):
        control += alter_codes(codes, corner.vdd)
        control += [sweep, f"wrdata {title}{index}.txt {' '.join(f'v(out{number})' for number in numbers)}"]
    control += [".endc"]
    simulate(corner, title, bank_deck(corner, title, runs[0], alone, body="\n".join(control)))
    return [bank_outputs(corner, f"{title}{index}.txt", numbers) for index in range(len(runs))]


def bank_outputs(corner, name, numbers=NUMBERS):
    """The complex responses that a deck wrote to name, one for each channel in numbers, by channel."""
    freq, *outs = measure.read_wrdata(wrdata_file(corner, name), complex=True)
    if len(outs) != len(numbers):
        raise BenchError(f"{name} holds {len(outs)} outputs, not {len(numbers)}")
    return {number: (freq, h) for number, h in zip(numbers, outs)}


def pick_codes(readings, alone=None):
    """The bank's trim: each channel's reading at code 16 against its own table, toward its own centre."""
    codes, refused = {}, 0
    for number, reading in sorted(readings.items()):
        ch = bank.channel(number)
        try:
            code = ch.pick_code(reading)
        except ValueError as error:
            # The trim refuses the part. The bench goes on at the nearer end code, so the trimmed rows show how
            # far off it lands, and the refusal is printed for its own row.
            print(f"channel {number}: {error}", file=sys.stderr)
            refused += 1
            code = 0 if reading > ch.centre_hz else trim.CODES - 1
        codes[number] = (code, ch.qcode)
    print(f"trim_refused{'' if alone is None else f'_ch{alone:02d}'} = {refused}")
    return codes


def worst(values, name, unit_format="{:.3f}"):
    """Print each channel's figure and the largest and smallest of them."""
    for number, value in sorted(values.items()):
        print(f"{name}_ch{number:02d} = {unit_format.format(value)}")
    print(f"{name}_max = {unit_format.format(max(values.values()))}")
    print(f"{name}_min = {unit_format.format(min(values.values()))}")


# Benches

def bench_table(corner):
    """Every channel at all 32 codes, for its trim table (model/make_trim_table.py --bank)."""
    responses = ac_responses(corner, "table", [own_codes(code) for code in range(trim.CODES)])
    for number in NUMBERS:
        for code in range(trim.CODES):
            print(f"f0_ch{number:02d}_k{code:02d} = {measure.peak(*responses[code][number])[0]:.4f}")


def readings(corner):
    """Every channel at codes 0, 16 and 31, with reach and centring printed: the readings at code 16."""
    low, middle, high = ac_responses(corner, "readings", [own_codes(code) for code in (0, trim.REFERENCE_CODE, 31)])
    reach_low, reach_high, centring, found = {}, {}, {}, {}
    for number in NUMBERS:
        centre = bank.channel(number).centre_hz
        found[number] = measure.peak(*middle[number])[0]
        reach_low[number] = measure.peak(*low[number])[0] / centre
        reach_high[number] = measure.peak(*high[number])[0] / centre
        centring[number] = 100 * (found[number] / centre - 1)
    worst(reach_low, "reach_low", "{:.4f}")
    worst(reach_high, "reach_high", "{:.4f}")
    worst(centring, "centring_pct")
    return found


def trimmed_codes(corner):
    """The bank's trim from one AC reading of every channel at code 16."""
    middle, = ac_responses(corner, "reading16", [own_codes(trim.REFERENCE_CODE)])
    return pick_codes({number: measure.peak(*middle[number])[0] for number in NUMBERS})


def noise_body():
    """.control lines of the noise deck: a .noise sweep at each out, then the AC sweep that refers it to the input."""
    outs = " ".join(f"v(out{number})" for number in NUMBERS)
    lines = [".control"]
    # The noise sweeps come first, because a save list ahead of them leaves .noise nothing to write.
    for index, number in enumerate(NUMBERS):
        centre = bank.channel(number).centre_hz
        lines += [f"noise v(out{number}) Vin dec 100 {0.6 * centre:.4g} {1.65 * centre:.4g}",
                  f"setplot noise{2 * index + 1}",
                  f"wrdata noise{number}.txt onoise_spectrum"]
    lines += [f"save {outs}", BANK_SWEEP, f"wrdata noise_ac.txt {outs}", ".endc"]
    return "\n".join(lines)


def trimmed_body(meters):
    """.control lines of the trimmed bank: its AC sweep, and a short quiet transient from the operating point with
    every instance's supply current."""
    outs = " ".join(f"v(out{number})" for number in NUMBERS)
    branches = " ".join(f"v.xbank.{meters[name]}#branch" for name in sorted(meters))
    lines = [".control", f"save {outs} vdd#branch vsupref#branch {branches}", BANK_SWEEP,
             f"wrdata trimmed.txt {outs}", f"tran 20u {POWER_STOP} 0 20u",
             f"wrdata supply.txt i(Vdd) i(Vsupref) {branches}", ".endc"]
    return "\n".join(lines)


# The transient starts from the operating point that the AC sweep used, so a few milliseconds show the idle current
POWER_STOP, POWER_START = 4e-3, 2e-3


def split_deck(corner, codes, body):
    """The bank deck at these codes with every instance of bpf_bank and the reference on its own ammeter."""
    split, meters = channel.split_supply(BANK_PATH.read_text(), "bpf_bank", by_instance=True)
    (corner.folder / "bpf_bank_split.spice").write_text(split)
    return channel.metered(bank_deck(corner, "trimmed", codes, body=body(meters)), "bpf_bank", BANK_PATH), meters


def bench_trim(corner):
    """The bank's trim at this corner: reach and centring, then f0 and Q of the trimmed bank against the centres
    and Table 3.1."""
    codes = pick_codes(readings(corner))
    response, = ac_responses(corner, "trimmed", [codes])
    errors, q_errors = {}, {}
    for number in NUMBERS:
        ch = bank.channel(number)
        f0, _, _, q = measure.bandwidth_q(*response[number])
        print(f"code_ch{number:02d} = {codes[number][0]}")
        print(f"f0_ch{number:02d}_hz = {f0:.3f}")
        print(f"q_ch{number:02d} = {q:.4f}")
        errors[number] = 100 * (f0 / ch.centre_hz - 1)
        q_errors[number] = 100 * (q / ch.table_q - 1)
    worst(errors, "error_pct")
    worst(q_errors, "q_error_pct")


def bench_noise(corner):
    """The trimmed bank's input noise, 0.629 to 1.593 of each centre, referred to the input by the gain at the peak
    of the same deck."""
    codes = trimmed_codes(corner)
    simulate(corner, "noise", bank_deck(corner, "noise", codes, body=noise_body(), solver="sparse"))
    response = bank_outputs(corner, "noise_ac.txt")
    noise = {}
    for number in NUMBERS:
        centre = bank.channel(number).centre_hz
        gain = measure.peak(*response[number])[1]
        nfreq, density = measure.read_wrdata(wrdata_file(corner, f"noise{number}.txt"))
        noise[number] = 1e6 * measure.noise_vin(nfreq, density, gain, 0.629 * centre, 1.593 * centre)
    worst(noise, "vin_uvrms", "{:.2f}")


def bench_trimmed(corner):
    """The trimmed bank's supply current by block and channel, and each channel against its slice alone on
    bias_tree and bank_ref at the same codes (isolation)."""
    codes = trimmed_codes(corner)
    deck, meters = split_deck(corner, codes, trimmed_body)
    simulate(corner, "trimmed", deck)
    response = bank_outputs(corner, "trimmed.txt")

    # supply current
    time, total, reference, *by_instance = measure.read_wrdata(wrdata_file(corner, "supply.txt"))
    drawn = -average_current(time, total, POWER_START)
    if not drawn > 0:
        raise BenchError(f"the supply delivers no current ({drawn:g} A)")
    parts = {"iref": average_current(time, reference, POWER_START)}
    for name, current in zip(sorted(meters), by_instance):
        parts[name] = average_current(time, current, POWER_START)
    if abs(sum(parts.values()) - drawn) > 0.01 * drawn:
        raise BenchError(f"the blocks draw {sum(parts.values()) * 1e9:.3f} nA of the supply's {drawn * 1e9:.3f} nA")
    print(f"idd_iref_na = {parts['iref'] * 1e9:.3f}")
    print(f"idd_bias_tree_na = {parts['xbias'] * 1e9:.3f}")
    print(f"idd_bank_ref_na = {parts['xref'] * 1e9:.3f}")
    worst({number: parts[f"xch{number}"] * 1e9 for number in NUMBERS}, "idd_na")
    print(f"idd_na = {drawn * 1e9:.3f}")
    print(f"power_nw = {drawn * corner.vdd * 1e9:.3f}")

    # isolation: each slice alone on bias_tree and bank_ref at the same codes
    isolation = {}
    for number in NUMBERS:
        alone, = ac_responses(corner, f"alone_ch{number}", [{number: codes[number]}], alone=number)
        isolation[number] = isolation_db(response[number], alone[number])
    worst(isolation, "isolation_db")


def tone_thd(corner, number, code, qcode, f0):
    """THD in percent of channel `number` alone, INPUT_PEAK at f0."""
    periods, settle = 12, 8
    stop = (periods + settle) / f0
    step = 1 / (f0 * 400)
    name = f"thd_ch{number}_q{qcode}"
    body = "\n".join([".control", f"save v(out{number})", f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
                      f"wrdata {name}.txt v(out{number})", ".endc"])
    stimulus = f"dc {VCM} sin({VCM} {INPUT_PEAK} {f0:.4f})"
    simulate(corner, name, bank_deck(corner, name, {number: (code, qcode)}, number, stimulus=stimulus, body=body))
    time, vout = measure.read_wrdata(wrdata_file(corner, f"{name}.txt"))
    keep = time >= settle / f0
    return measure.thd(time[keep], vout[keep], f0)


def bench_thd(corner, numbers):
    """THD of each channel alone at 50 mVpp at its centre, trimmed, at the lowest Q code and at its own."""
    lowest, own = {}, {}
    for number in numbers:
        ch = bank.channel(number)
        sweep = f"ac dec 200 {ch.centre_hz / 8:.4g} {ch.centre_hz * 8:.4g}"
        reading, = ac_responses(corner, f"trim16_ch{number}", [{number: (16, ch.qcode)}], alone=number, sweep=sweep)
        code = pick_codes({number: measure.peak(*reading[number])[0]}, alone=number)[number][0]
        low, mine = ac_responses(corner, f"thd_f0_ch{number}", [{number: (code, 0)}, {number: (code, ch.qcode)}],
                                 alone=number, sweep=sweep)
        f0_low = measure.peak(*low[number])[0]
        f0_own = measure.peak(*mine[number])[0]
        lowest[number] = tone_thd(corner, number, code, 0, f0_low)
        own[number] = tone_thd(corner, number, code, ch.qcode, f0_own)
        print(f"code_ch{number:02d} = {code}")
    worst(lowest, "thd_pct", "{:.4f}")
    worst(own, "thd_own_pct", "{:.4f}")


ISOLATION_POINTS = np.geomspace(50, 10e3, 48)


def gain_db(freq, h, points):
    return np.interp(np.log(points), np.log(freq), 20 * np.log10(np.abs(h)))


def isolation_db(bank_response, alone_response, points=ISOLATION_POINTS, window_db=30):
    """Largest |bank - alone| gain in dB at the points where the alone gain is within window_db of its peak."""
    alone = gain_db(*alone_response, points)
    in_bank = gain_db(*bank_response, points)
    near = alone >= alone.max() - window_db
    if near.sum() < 3:
        raise BenchError("fewer than three isolation points near the peak")
    return float(np.max(np.abs(in_bank[near] - alone[near])))


RAMP = 100e-6
STARTUP_STOP = 55e-3


def bench_startup(corner):
    """Power-up of the whole bank from 0 V at code 16 and each channel's Q code: when out, bp and lp settle.

    The run stops at STARTUP_STOP, before channel 1's 80 ms, so a channel that has not settled by then fails
    even where its own limit is longer."""
    stop = STARTUP_STOP
    probes = []
    for number in NUMBERS:
        probes += [f"v(out{number})", f"v(xbank.bp{number})", f"v(xbank.lp{number})"]
    kicks = [f"v(xbank.kick{number})" for number in NUMBERS]
    body = "\n".join([
        ".control",
        f"save v(vcm) {' '.join(probes)} {' '.join(kicks)}",
        f"tran 50u {stop:.4g} 0 50u uic",
        f"wrdata startup.txt v(vcm) {' '.join(probes)}",
        f"wrdata kicks.txt {' '.join(kicks)}",
        ".endc",
    ])
    deck = bank_deck(corner, "startup", own_codes(16), stimulus=f"pwl(0 0 {RAMP} {VCM})", body=body, ramp=RAMP)
    simulate(corner, "startup", deck)
    time, vcm, *traces = measure.read_wrdata(wrdata_file(corner, "startup.txt"))
    kick_time, *kick_traces = measure.read_wrdata(wrdata_file(corner, "kicks.txt"))
    tail = time >= time[-1] * 0.95
    settle, ratio, offset, kick = {}, {}, {}, {}
    for index, number in enumerate(NUMBERS):
        out, bp, lp = traces[3 * index:3 * index + 3]
        try:
            settle[number] = max(measure.settle_time(time, trace, tolerance=0.005) for trace in (out, bp, lp))
        except ValueError as error:
            raise BenchError(f"channel {number}: {error}") from None
        ratio[number] = settle[number] / bank.startup_limit_s(bank.channel(number).centre_hz)
        offset[number] = 1e3 * max(abs(bp[tail].mean() - vcm[tail].mean()), abs(lp[tail].mean() - vcm[tail].mean()))
        kick[number] = float(np.interp(RAMP, kick_time, kick_traces[index]))
    worst({number: value * 1e3 for number, value in settle.items()}, "settle_ms")
    worst(ratio, "settle_ratio", "{:.4f}")
    worst(offset, "offset_mv", "{:.2f}")
    worst(kick, "kick_v", "{:.4f}")


BENCHES = {
    "table": bench_table,
    "trim": bench_trim,
    "trimmed": bench_trimmed,
    "noise": bench_noise,
    "thd_a": lambda corner: bench_thd(corner, (1, 2, 3)),
    "thd_b": lambda corner: bench_thd(corner, (4, 5, 6)),
    "thd_c": lambda corner: bench_thd(corner, (7, 8, 9)),
    "thd_d": lambda corner: bench_thd(corner, (10, 11, 12)),
    "startup": bench_startup,
}

if __name__ == "__main__":
    sys.exit(channel.main(benches=BENCHES, description=__doc__))
