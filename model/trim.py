"""Trim of the frequency code from one measurement of f0 at code 16."""

import sys
from pathlib import Path

import numpy as np

TABLE_PATH = Path(__file__).with_name("trim_table.csv")
TARGET_HZ = 954.0
CODES = 32
REFERENCE_CODE = 16


def load_table(path=TABLE_PATH):
    """The 32 committed ratios f0(k) / f0(16)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"trim table not found: {path}")
    rows = [line.strip() for line in path.read_text().splitlines()]
    rows = [line for line in rows if line and not line.startswith("#")]
    if not rows or rows[0].replace(" ", "") != "code,ratio":
        raise ValueError(f"{path}: expected a 'code,ratio' header")

    ratios = []
    for number, row in enumerate(rows[1:]):
        fields = [field.strip() for field in row.split(",")]
        if len(fields) != 2:
            raise ValueError(f"{path}: expected 'code,ratio', got {row!r}")
        try:
            code = int(fields[0])
            ratio = float(fields[1])
        except ValueError:
            raise ValueError(f"{path}: cannot parse {row!r}") from None
        if code != number:
            raise ValueError(f"{path}: code {code} out of order, expected {number}")
        ratios.append(ratio)
    return check_table(ratios, str(path))


def check_table(ratios, source="trim table"):
    ratios = np.asarray(ratios, dtype=float)
    if ratios.ndim != 1 or ratios.size != CODES:
        raise ValueError(f"{source}: expected {CODES} ratios, got {ratios.size}")
    if not np.all(np.isfinite(ratios)) or np.any(ratios <= 0):
        raise ValueError(f"{source}: every ratio must be finite and positive")
    if abs(ratios[REFERENCE_CODE] - 1) > 1e-12:
        raise ValueError(f"{source}: ratio at code {REFERENCE_CODE} is {ratios[REFERENCE_CODE]!r}, not 1")
    if np.any(np.diff(ratios) <= 0):
        code = int(np.nonzero(np.diff(ratios) <= 0)[0][0]) + 1
        raise ValueError(f"{source}: ratios do not increase at code {code}")
    return ratios


def pick_code(f16_hz, table, target=TARGET_HZ):
    """The code whose tabulated ratio brings f0 nearest the target on a log scale."""
    table = check_table(table)
    for name, value in (("f16_hz", f16_hz), ("target", target)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.number)):
            raise ValueError(f"{name} must be a number, got {value!r}")
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be finite and positive, got {value!r}")
    error = np.abs(np.log(f16_hz * table / target))
    code = int(np.argmin(error))

    # A reading past either end would get an end code that leaves f0 more than half a step off
    low, high = trim_range(table, target)
    if not low <= f16_hz <= high:
        raise ValueError(f"a reading of {f16_hz:.2f} Hz at code {REFERENCE_CODE} cannot be trimmed to {target:g} Hz: "
                         f"the table trims readings from {low:.2f} to {high:.2f} Hz (a wrong code, a wrong part "
                         "or a broken channel)")
    return code


def trim_range(table, target=TARGET_HZ):
    """Readings at code 16 that some code brings within half a step of the target."""
    table = check_table(table)
    half_low = np.sqrt(table[1] / table[0])
    half_high = np.sqrt(table[-1] / table[-2])
    return target / (table[-1] * half_high), target * half_low / table[0]


def code_bits(code):
    """Control bits f4..f0 of a frequency code (coarse f4 f3, fine f2 f1 f0)."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)):
        raise ValueError(f"code must be an integer, got {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"code must lie in 0..{CODES - 1}, got {code}")
    return {f"f{bit}": (int(code) >> bit) & 1 for bit in range(4, -1, -1)}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        target = TARGET_HZ
        if len(argv) == 1:
            table_path = TABLE_PATH
        elif len(argv) == 3 and argv[1] == "--table":
            table_path = argv[2]
        elif len(argv) == 3 and argv[1] == "--channel":
            from model import bank

            try:
                channel = bank.channel(int(argv[2]))
            except ValueError:
                raise ValueError(f"no channel {argv[2]!r} in the bank") from None
            table_path, target = channel.table_path, channel.centre_hz
        else:
            raise ValueError("usage: python3 -m model.trim F16_HZ [--table FILE | --channel N]")
        try:
            f16 = float(argv[0])
        except ValueError:
            raise ValueError(f"F16_HZ must be a number, got {argv[0]!r}") from None
        code = pick_code(f16, load_table(table_path), target)
    except (ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
