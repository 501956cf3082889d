"""Write model/trim_table.csv from the typical run of the channel's codes bench, or with --bank one table per
channel under model/bank_trim/ from the typical run of the bank at all 32 codes."""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model.trim import CODES, REFERENCE_CODE, TABLE_PATH, check_table

ROOT = Path(__file__).resolve().parents[1]
RUN_DIR = Path("build/trim_table")
COMMAND = ["signoff", "sim", "signoff/channel.toml", "codes", "--corner", "typical", "--out", str(RUN_DIR)]
BANK_RUN_DIR = Path("build/bank_trim_tables")
BANK_COMMAND = ["signoff", "sim", "benches/bank_tables.toml", "table", "--corner", "typical", "--out", str(BANK_RUN_DIR)]
BANK_FIGURE = re.compile(r"^f0_ch(\d+)_k(\d+)\s*=\s*(\S+)$")
STEP = 0.03
COARSE_GAIN = (1 + STEP) * (1 + 7 * STEP)

NAME = re.compile(r"f0_k(\d+)")
FIGURE = re.compile(r"^(f0_k(\d+))\s*=\s*(\S+)$")
PREFIX = re.compile(r"^[\w.-]+( [\w.-]+)*: ")
TRUNCATED = re.compile(r"\band (\d+) more\s*$")


def parse_codes(text, source):
    """The 32 centre frequencies from 'f0_kNN = value' lines of a signoff sim output or command log."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not NAME.search(line):
            continue
        where = f"{source}:{number}"
        line = PREFIX.sub("", line.strip())
        if TRUNCATED.search(line):
            raise ValueError(f"{where}: the printed list is cut short ('{TRUNCATED.search(line).group(0).strip()}'); "
                             "parse the bench's command.log instead")
        for piece in line.split(","):
            piece = piece.strip()
            match = FIGURE.match(piece)
            if not match:
                raise ValueError(f"{where}: cannot parse {piece!r}")
            code = int(match.group(2))
            try:
                value = float(match.group(3))
            except ValueError:
                raise ValueError(f"{where}: {match.group(1)} is not a number: {match.group(3)!r}") from None
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"{where}: {match.group(1)} must be a positive frequency, got {value!r}")
            if code >= CODES:
                raise ValueError(f"{where}: no code {code} in a {CODES}-code DAC")
            if code in values and values[code] != value:
                raise ValueError(f"{where}: {match.group(1)} given twice, {values[code]!r} and {value!r}")
            values[code] = value

    missing = [code for code in range(CODES) if code not in values]
    if missing:
        raise ValueError(f"{source}: missing f0 at codes {', '.join(str(code) for code in missing)}")
    return [values[code] for code in range(CODES)]


def parse_bank_codes(text, channels, source):
    """{channel: its 32 centre frequencies} from 'f0_chNN_kMM = value' lines of the bank's codes bench log."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = BANK_FIGURE.match(line.strip())
        if not match:
            if line.strip().startswith("f0_ch"):
                raise ValueError(f"{source}:{number}: cannot parse {line.strip()!r}")
            continue
        channel, code = int(match.group(1)), int(match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            raise ValueError(f"{source}:{number}: not a number: {match.group(3)!r}") from None
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{source}:{number}: f0 must be a positive frequency, got {value!r}")
        if channel not in channels or code >= CODES:
            raise ValueError(f"{source}:{number}: no channel {channel} or code {code} in the bank")
        if (channel, code) in values:
            raise ValueError(f"{source}:{number}: channel {channel} code {code} given twice")
        values[channel, code] = value
    missing = [f"{channel}/{code}" for channel in channels for code in range(CODES) if (channel, code) not in values]
    if missing:
        raise ValueError(f"{source}: missing f0 at channel/code {', '.join(missing[:8])}"
                         f"{' and more' if len(missing) > 8 else ''}")
    return {channel: [values[channel, code] for code in range(CODES)] for channel in channels}


def nominal_ratios():
    return [COARSE_GAIN ** (code // 8 - 2) * (1 + (code % 8) * STEP) for code in range(CODES)]


def measured_ratios(frequencies, source):
    reference = frequencies[REFERENCE_CODE]
    ratios = [value / reference for value in frequencies]
    return check_table(ratios, source)


def run_bench(command=COMMAND, run_dir=RUN_DIR, bench="codes"):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"'{' '.join(command)}' exited with {result.returncode}:\n"
                         f"{result.stdout}{result.stderr}")

    # signoff sim cuts long lists short and rounds to five digits, so read the command log
    logs = sorted((ROOT / run_dir).glob(f"spec/{bench}/*/command.log"))
    if len(logs) != 1:
        raise ValueError(f"expected one command.log under {run_dir}/spec/{bench}, found {len(logs)}")
    return logs[0]


def write_bank_tables(log, origin):
    from model import bank

    numbers = [ch.number for ch in bank.CHANNELS]
    frequencies = parse_bank_codes(log.read_text(errors="replace"), numbers, str(log))
    bank.TABLES.mkdir(exist_ok=True)
    for ch in bank.CHANNELS:
        found = frequencies[ch.number]
        ratios = measured_ratios(found, f"{log}, channel {ch.number}")
        note = (f"Channel {ch.number}, centre {ch.centre_hz:g} Hz, Q code {ch.qcode}; "
                f"f0 at code {REFERENCE_CODE} on that run: {found[REFERENCE_CODE]:.6g} Hz")
        write_table(ch.table_path, ratios, origin, note)
        print(f"wrote {ch.table_path.relative_to(ROOT)}")


def write_table(path, ratios, origin, note=None):
    lines = [f"# Generated by model/make_trim_table.py from {origin}. Do not edit by hand."]
    if note:
        lines.append(f"# {note}")
    lines.append("code,ratio")
    lines += [f"{code},{ratio:.9f}" for code, ratio in enumerate(ratios)]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    source = parser.add_mutually_exclusive_group()
    source.add_argument("--from-log", metavar="FILE", help="parse a saved signoff sim output or command.log")
    source.add_argument("--nominal", action="store_true", help="use the nominal DAC law")
    parser.add_argument("--bank", action="store_true", help="write every channel's table of the bank")
    parser.add_argument("--output", default=str(TABLE_PATH), help="table to write")
    arguments = parser.parse_args(argv)

    try:
        if arguments.bank:
            if arguments.nominal:
                raise ValueError("the bank's tables come from its codes bench, never from the nominal law")
            if arguments.from_log:
                log, origin = Path(arguments.from_log), f"the saved output {arguments.from_log}"
            else:
                log = run_bench(BANK_COMMAND, BANK_RUN_DIR, "table")
                origin = f"'{' '.join(BANK_COMMAND[:6])}' (typical transistor run)"
            if not log.is_file():
                raise ValueError(f"log not found: {log}")
            write_bank_tables(log, origin)
            return 0
        if arguments.nominal:
            ratios = check_table(nominal_ratios(), "nominal law")
            origin = f"the nominal DAC law G^(c-2) (1 + n s), s = {STEP}, G = (1+s)(1+7s)"
            note = "This stands in until the codes bench exists, and is to be regenerated from the typical transistor run."
            write_table(arguments.output, ratios, origin, note)
        else:
            if arguments.from_log:
                log = Path(arguments.from_log)
                origin = f"the saved output {arguments.from_log}"
            else:
                log = run_bench()
                origin = f"'{' '.join(COMMAND[:6])}' (typical transistor run)"
            if not log.is_file():
                raise ValueError(f"log not found: {log}")
            frequencies = parse_codes(log.read_text(errors="replace"), str(log))
            ratios = measured_ratios(frequencies, str(log))
            note = f"f0 at code {REFERENCE_CODE} on that run: {frequencies[REFERENCE_CODE]:.6g} Hz"
            write_table(arguments.output, ratios, origin, note)
    except (ValueError, OSError) as error:
        print(f"make_trim_table: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
