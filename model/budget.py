"""Error budget of the trimmed centre frequency."""

import math
import tomllib
from pathlib import Path
from typing import NamedTuple

import numpy as np

from model import trim

LIMIT_PCT = 4.0
MISMATCH_ROWS = ("dac_ratio_k00_mismatch", "dac_ratio_k31_mismatch")


class Budget(NamedTuple):
    untrimmed_pct: float    # f0 at code 16 against the target, before trim
    wire_pct: float         # the extraction against the schematic's wiring estimate, at code 16
    trim_pct: float         # worst error after trim over those readings: quantisation and ratio departure
    worst_reading_hz: float
    mismatch_pct: float     # 3 sigma ratio error that the dac rows hold
    total_pct: float


def trimmed_error(reading, ratios, table, target=trim.TARGET_HZ):
    """(error in percent, code) when the trim reads f0 at code 16 and the part's own ratios f0(k)/f0(16) apply."""
    ratios = np.asarray(ratios, dtype=float)
    if ratios.shape != (trim.CODES,) or not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise ValueError(f"expected {trim.CODES} finite positive ratios of the part, got {ratios!r}")
    code = trim.pick_code(reading, table, target)
    return 100 * (reading * ratios[code] / target - 1), code


def worst_trimmed_error(f16, ratios, table, spread, target=trim.TARGET_HZ, points=801):
    """Largest |error| after trim for readings from f16 (1 - spread) to f16 (1 + spread)."""
    if isinstance(spread, bool) or not isinstance(spread, (int, float)) or not 0 <= spread < 0.5:
        raise ValueError(f"spread must lie in 0..0.5, got {spread!r}")
    readings = np.geomspace(f16 * (1 - spread), f16 * (1 + spread), points) if spread else np.array([f16])
    errors = [abs(trimmed_error(float(reading), ratios, table, target)[0]) for reading in readings]
    worst = int(np.argmax(errors))
    return errors[worst], float(readings[worst])


def mismatch_allocation(config_path, rows=MISMATCH_ROWS):
    """The 3 sigma ratio error allowed by the dac deck's mismatch rows, in percent, read from the configuration."""
    config_path = Path(config_path)
    if not config_path.is_file():
        raise ValueError(f"configuration not found: {config_path}")
    with config_path.open("rb") as handle:
        config = tomllib.load(handle)
    specs = {spec.get("name"): spec for spec in config.get("spec", [])}
    limits = []
    for name in rows:
        if name not in specs:
            raise ValueError(f"{config_path}: no row {name}")
        spec = specs[name]
        if spec.get("statistic") != "3sigma" or "max" not in spec:
            raise ValueError(f"{config_path}: row {name} must hold a 3sigma statistic to a max")
        limits.append(float(spec["max"]))
    return max(limits)


def error_budget(f16, ratios, table, wire_shift, mismatch_pct, target=trim.TARGET_HZ):
    """Worst trimmed error at one corner.

    Process, supply and temperature set f16 and the part's ratios. The wiring moves every code alike, so the
    reading can lie that far either side of f16, and the trim takes it out to within the quantisation and the
    ratios' departure from the table. Mismatch adds the 3 sigma ratio error of the farthest codes."""
    if isinstance(mismatch_pct, bool) or not isinstance(mismatch_pct, (int, float)) or not mismatch_pct >= 0:
        raise ValueError(f"mismatch must be zero or positive, got {mismatch_pct!r}")
    if not math.isfinite(wire_shift):
        raise ValueError(f"wire shift must be finite, got {wire_shift!r}")
    trim_pct, reading = worst_trimmed_error(f16, ratios, table, abs(wire_shift), target)
    return Budget(100 * (f16 / target - 1), 100 * wire_shift, trim_pct, reading, mismatch_pct,
                  trim_pct + mismatch_pct)
