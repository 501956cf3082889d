#!/usr/bin/env python3
"""Model bench: the Python model from block decks at this corner, against the channel at eight codes."""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import channel  # noqa: E402
from channel import BenchError, Corner, echoed, simulate  # noqa: E402
from model import biquad, budget, measure, trim  # noqa: E402

BENCHES = ROOT / "benches"
TESTED_CODES = (0, 7, 8, 15, 16, 23, 24, 31)
KB_CODES = (0, 16, 31)
CONFIG = ROOT / "signoff" / "channel.toml"
WIRE_ESTIMATE = BENCHES / "core_wire_estimate.inc"
SCHEMATIC_CELLS = ("ota_bd.spice", "bpf_core.spice", "sf_buf.spice")


def block_deck(corner, name, replace=None):
    """A block deck of benches/ as signoff runs it, with one '.param' line changed where asked."""
    text = (BENCHES / name).read_text()
    if replace:
        old, new = replace
        if len(re.findall(rf"^{re.escape(old)}\s*$", text, re.M)) != 1:
            raise BenchError(f"{name} has no single line '{old}'")
        text = re.sub(rf"^{re.escape(old)}\s*$", new, text, flags=re.M)
    return channel.core_deck_text(corner, text)


def schematic_core_deck(corner):
    """The core deck on the drawn core's schematic, with the wiring estimated before it was drawn."""
    title, *body = (BENCHES / "core.sp").read_text().splitlines()
    lines = [title, f'.include "{corner.header}"', f'.include "{WIRE_ESTIMATE}"']
    lines += [f'.include "{ROOT / "cells" / name}"' for name in SCHEMATIC_CELLS]
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = (BENCHES / words[1].strip('"')).resolve()
            if not path.is_file():
                raise BenchError(f"the core deck includes {words[1]}, which is not there")
            if path.name in SCHEMATIC_CELLS:
                continue
            line = f'.include "{path}"'
        lines.append(line)
    return "\n".join(lines) + "\n"


def dac_tail_currents(corner):
    """The OTA tail current at all 32 codes from the dac deck."""
    simulate(corner, "dac", block_deck(corner, "dac.sp"))
    return measure.read_dac_file(channel.wrdata_file(corner, "dac_currents.txt"))


def bulk_factors(corner, currents):
    """(tail current, kb) from the ota deck run at the tail currents of codes 0, 16 and 31."""
    points = []
    for code in KB_CODES:
        deck = block_deck(corner, "ota.sp", (".param it=7.5n", f".param it={currents[code]:.6e}"))
        log = simulate(corner, f"ota_k{code:02d}", deck)
        points.append((echoed(log, "itail_na") * 1e-9, echoed(log, "kb")))
    return points


def node_capacitances(corner):
    """Cbp and Clp in F from the core deck on the simulated core and on the schematic with estimated wiring."""
    drawn = simulate(corner, "core", block_deck(corner, "core.sp"))
    estimated = simulate(corner, "core_schematic", schematic_core_deck(corner))
    return ({node: echoed(drawn, f"c{node}_pf") * 1e-12 for node in ("bp", "lp")},
            {node: echoed(estimated, f"c{node}_pf") * 1e-12 for node in ("bp", "lp")})


def predicted_frequencies(corner, currents, points, capacitance):
    temperature = biquad.kelvin(corner.temp)
    kb_currents, factors = zip(*points)
    return [biquad.model_centre_frequency(current, biquad.bulk_factor_at(current, kb_currents, factors),
                                          capacitance["bp"], capacitance["lp"], temperature)
            for current in currents]


def worst_error(predicted, simulated):
    """(code, error in percent) of the largest |model - transistors| over the tested codes."""
    errors = {code: 100 * (predicted[code] / simulated[code] - 1) for code in simulated}
    code = max(errors, key=lambda key: abs(errors[key]))
    return code, errors[code], errors


def main():
    try:
        corner = Corner()
        corner.folder.mkdir(parents=True, exist_ok=True)

        # block decks at this corner
        currents = dac_tail_currents(corner)
        points = bulk_factors(corner, currents)
        drawn, estimated = node_capacitances(corner)
        predicted = predicted_frequencies(corner, currents, points, drawn)

        # channel at the tested codes
        responses = channel.ac_responses(corner, "model_channel", [(code, 2) for code in TESTED_CODES])
        simulated = {code: measure.peak(freq, h)[0] for code, (freq, h) in zip(TESTED_CODES, responses)}
        code, error, errors = worst_error(predicted, simulated)

        steps = biquad.coarse_boundary_steps(predicted)
        wire_shift = math.sqrt(estimated["bp"] * estimated["lp"] / (drawn["bp"] * drawn["lp"])) - 1
        ratios = [value / predicted[trim.REFERENCE_CODE] for value in predicted]
        result = budget.error_budget(predicted[trim.REFERENCE_CODE], ratios, trim.load_table(), wire_shift,
                                     budget.mismatch_allocation(CONFIG))
    except (BenchError, ValueError, OSError) as failure:
        print(f"model: {failure}", file=sys.stderr)
        return 1

    for (current, factor), kb_code in zip(points, KB_CODES):
        print(f"kb_k{kb_code:02d} = {factor:.5f}")
        print(f"itail_k{kb_code:02d}_na = {current * 1e9:.4f}")
    print(f"cbp_pf = {drawn['bp'] * 1e12:.4f}")
    print(f"clp_pf = {drawn['lp'] * 1e12:.4f}")
    for tested in TESTED_CODES:
        print(f"f0_model_k{tested:02d} = {predicted[tested]:.3f}")
        print(f"f0_channel_k{tested:02d} = {simulated[tested]:.3f}")
        print(f"error_k{tested:02d}_pct = {errors[tested]:.3f}")
    print(f"worst_code = {code}")
    print(f"f0_error_pct = {abs(error):.3f}")
    for boundary, step in steps.items():
        print(f"boundary_step_k{boundary:02d}_pct = {step:.3f}")
    print(f"boundary_step_min_pct = {min(steps.values()):.3f}")
    print(f"boundary_step_max_pct = {max(steps.values()):.3f}")
    print(f"f16_model_hz = {predicted[trim.REFERENCE_CODE]:.3f}")
    print(f"budget_untrimmed_pct = {result.untrimmed_pct:.3f}")
    print(f"budget_wire_pct = {result.wire_pct:.3f}")
    print(f"budget_trim_pct = {result.trim_pct:.3f}")
    print(f"budget_mismatch_pct = {result.mismatch_pct:.3f}")
    print(f"budget_pct = {result.total_pct:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
