#!/usr/bin/env python3
"""Write doc/crossings.md from the log of make crossings."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
ROWS = "signoff/channel.toml"
LOG = "build/crossings.log"

FIGURE = re.compile(r"^([A-Za-z_][\w.]*)=(\S+)$")
HIDDEN = re.compile(r"^(.*) and (\d+) more$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# A deck works when every headroom and every current it prints is positive
HEADROOM = re.compile(r"^(vds|vsd)_|margin")
CURRENT = re.compile(r"_na$")

INTRO = """\
# Crossings of the supply and temperature ranges

The specification holds the channel over supplies of 1.62 to 1.98 V and temperatures of 0 to 70 C at every
process corner of the kit. CI judges the rows at the five corners of signoff/channel.limits.toml, which pair slow
transistors with the cold end and fast ones with the hot end. Before the corners count as closed we also run the
crossings below once, outside CI, with every block deck and the channel benches of the main rows.

In each crossing the passives go against the transistors. Resistance and capacitance are taken high where the
transistors are slow and low where they are fast. The kit's sf corner slows the PMOS that carry the signal (it
moves the threshold of pfet_01v8 by 37 mV), so sf takes the high passives and fs the low ones. The slow corner is
also run hot at the low supply, and the fast corner cold at the high supply.
"""

ROWS_TEXT = """\
Each row is judged at every crossing with the limits of signoff/channel.limits.toml and signoff/channel.toml.
Mismatch rows and rows held at named corners are left out. A figure is judged as printed by signoff sim, which
rounds to five digits. A bench that failed, printed nothing or was cut short, a figure that is not a number, and a
crossing that is missing from the log all count as failed.
"""

BLOCKS_TEXT = """\
The block decks have no rows of their own. A deck counts as working at a crossing when it ran and every headroom
figure (vds_, vsd_ and margin) and every current (in nA) that it prints is positive. Figures that depend on the
corner, such as the centre frequency of the core at its fixed bench currents, are printed for review.
"""


class LogError(Exception):
    pass


class Result:
    def __init__(self):
        self.figures = {}
        self.hidden = 0
        self.failure = None
        self.printed = False
        self.netlist = None


def load_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LogError(f"cannot read {path}: {error}") from None
    corners = config.get("corner", [])
    benches = config.get("bench", [])
    if not corners or not benches:
        raise LogError(f"{path} has no corners or no benches")
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    return corners, benches, drawn


def load_rows(path, benches):
    """Limits of the rows that hold at every corner, by figure, included files first."""
    def read(file, seen):
        if file in seen:
            return []
        seen.add(file)
        try:
            data = tomllib.loads(file.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise LogError(f"cannot read {file}: {error}") from None
        included = read(ROOT / data["include"], seen) if "include" in data else []
        return included + data.get("spec", [])

    rows = read(Path(path), set())
    rows.sort(key=lambda row: benches.index(row["figure"].partition(".")[0])
              if row["figure"].partition(".")[0] in benches else len(benches))
    limits = {}
    for row in rows:
        if "samples" in row or "corners" in row or row.get("stretch"):
            continue
        bench, _, name = row["figure"].partition(".")
        if bench not in benches:
            continue
        limit = limits.setdefault((bench, name), {"rows": [], "min": None, "max": None, "unit": row.get("unit", "")})
        limit["rows"].append(row["name"])
        if "min" in row:
            limit["min"] = row["min"] if limit["min"] is None else max(limit["min"], row["min"])
        if "max" in row:
            limit["max"] = row["max"] if limit["max"] is None else min(limit["max"], row["max"])
    return limits


def parse_figures(text, where):
    """name=value pairs of one line of signoff sim, and how many it left unprinted."""
    hidden = 0
    match = HIDDEN.match(text)
    if match:
        text, hidden = match[1], int(match[2])
    figures = {}
    for piece in text.split(", "):
        found = FIGURE.match(piece.strip())
        if not found:
            raise LogError(f"{where}: cannot read {piece!r} as a figure")
        if found[1] in figures:
            raise LogError(f"{where}: {found[1]} printed twice")
        figures[found[1]] = found[2]
    return figures, hidden


def parse_log(text, benches, corners, source=LOG):
    results = {}
    error = None
    last = None

    def result(bench, corner, where):
        if bench not in benches or corner not in corners:
            raise LogError(f"{where}: no bench {bench!r} or corner {corner!r} in the crossings")
        return results.setdefault((bench, corner), Result())

    for number, line in enumerate(text.splitlines(), start=1):
        where = f"{source}:{number}"
        line = line.rstrip()
        if not line.strip() or line.startswith("note:"):
            continue

        if line.startswith("FAILED "):
            words = line.split()
            if len(words) != 3:
                raise LogError(f"{where}: expected 'FAILED BENCH CORNER', got {line!r}")
            entry = result(words[1], words[2], where)
            entry.failure = entry.failure or error or "signoff sim exited with an error"
            error = None
            continue

        if line.startswith("SIGNOFF ERROR:"):
            error = line
            continue

        if line.startswith("Not a sign-off."):
            if last is None:
                raise LogError(f"{where}: 'Not a sign-off.' follows no bench")
            last.netlist = line[len("Not a sign-off."):].split("; runs in")[0].strip()
            last = None
            continue

        match = re.match(r"^(\S+) (\S+): (.*)$", line)
        if not match:
            raise LogError(f"{where}: cannot read {line!r}")
        entry = result(match[1], match[2], where)
        if entry.printed:
            raise LogError(f"{where}: a second result for {match[1]} at {match[2]}")
        entry.printed = True
        last = entry
        rest = match[3].strip()
        if FIGURE.match(rest.split(", ")[0]):
            entry.figures, entry.hidden = parse_figures(rest, where)
        else:
            entry.failure = rest

    if error:
        raise LogError(f"{source}: {error!r} is followed by no FAILED line")
    if not results:
        raise LogError(f"{source}: no bench result in the log")
    return results


def number(text):
    """A printed figure as one or two floats; None where it is not a number."""
    ends = text.split("..") if ".." in text else [text]
    if len(ends) > 2 or not all(NUMBER.match(end) for end in ends):
        return None
    values = [float(end) for end in ends]
    return values if all(math.isfinite(value) for value in values) else None


def within(values, limit):
    low, high = limit["min"], limit["max"]
    return all((low is None or value >= low) and (high is None or value <= high) for value in values)


def judge(bench, entry, limits, block):
    """Status of one bench at one crossing, and its figures that missed a limit or are not positive."""
    if entry is None:
        return "failed: no result in the log", {}
    if entry.failure:
        return f"failed: {entry.failure}", {}
    if not entry.figures:
        return "failed: no figure printed", {}

    problems, missed, weak = [], {}, []
    for name, text in entry.figures.items():
        if number(text) is None:
            problems.append(f"{name} is not a number ({text})")
    for (row_bench, name), limit in limits.items():
        if row_bench != bench:
            continue
        if name not in entry.figures:
            problems.append(f"{name} not printed")
        elif number(entry.figures[name]) is not None and not within(number(entry.figures[name]), limit):
            missed[name] = "missed"
    if problems:
        return "failed: " + ", ".join(problems), missed
    if entry.hidden:
        return f"failed: {entry.hidden} figures cut from the line", missed
    if missed:
        return "missed: " + ", ".join(sorted(missed)), missed
    if block:
        for name, text in entry.figures.items():
            if (HEADROOM.search(name) or CURRENT.search(name)) and min(number(text)) <= 0:
                weak.append(name)
        if weak:
            return "not working: " + ", ".join(weak) + " not positive", dict.fromkeys(weak, "not positive")
        return "working", {}
    return "met", {}


def limit_text(limit):
    unit = f" {limit['unit']}" if limit["unit"] else ""
    low, high = limit["min"], limit["max"]
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return f"at most {high:g}{unit}"


def cell(text):
    return text.replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(str(item)) for item in row) + " |" for row in rows]
    return lines


def worst(values, limit):
    """The printed figure furthest past, or nearest to, its limit."""
    def margin(item):
        value = item[1]
        spans = []
        if limit["min"] is not None:
            spans.append(min(value) - limit["min"])
        if limit["max"] is not None:
            spans.append(limit["max"] - max(value))
        return min(spans)
    return min(values, key=margin)


def report(results, corners, benches, drawn, limits, command, log, run):
    corner_names = [corner["name"] for corner in corners]
    lines = [f"*Generated by `{command}` from {log}, written by {run}. Edit the generator, not this file.*",
             "", INTRO]

    lines += table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Res and cap"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", corner["temp"],
                     corner.get("res", "typical")] for corner in corners])
    if drawn:
        lines += ["", f"The configuration simulates {', '.join(drawn)} from the extraction of its layout, and every "
                  "other cell from its schematic."]
    else:
        lines += ["", "The configuration simulates every cell from its schematic."]
    lines += [""]

    judged = {}
    for bench in benches:
        block = "command" not in bench
        for corner in corner_names:
            judged[bench["name"], corner] = judge(bench["name"], results.get((bench["name"], corner)), limits, block)

    # summary of the rows
    lines += ["## Rows", "", ROWS_TEXT]
    summary = []
    for (bench, name), limit in limits.items():
        printed = []
        for corner in corner_names:
            entry = results.get((bench, corner))
            value = number(entry.figures.get(name, "")) if entry and not entry.failure else None
            if value is not None:
                printed.append((corner, value, entry.figures[name]))
        failed = [corner for corner in corner_names if judged[bench, corner][0].startswith("failed")]
        missed = [corner for corner in corner_names if name in judged[bench, corner][1]]
        if printed:
            corner, _, text = worst(printed, limit)
            worst_text = f"{text} ({corner})"
        else:
            worst_text = "none"
        status = []
        if missed:
            status.append("missed at " + ", ".join(missed))
        if len(failed) == len(corner_names):
            status.append("failed at every crossing")
        elif failed:
            status.append(f"failed at {len(failed)} of {len(corner_names)}: " + ", ".join(failed))
        summary.append([", ".join(limit["rows"]), f"{bench}.{name}", limit_text(limit), worst_text,
                        "; ".join(status) or "met"])
    lines += table(["Row", "Figure", "Limit", "Worst", "Status"], summary)
    lines += [""]

    # a table per bench
    for section, block in (("Channel benches", False), ("Block decks", True)):
        lines += [f"## {section}", ""]
        if block:
            lines += [BLOCKS_TEXT]
        for bench in benches:
            if ("command" not in bench) != block:
                continue
            name = bench["name"]
            columns = []
            for corner in corner_names:
                entry = results.get((name, corner))
                for figure in (entry.figures if entry else {}):
                    if figure not in columns:
                        columns.append(figure)
            for (row_bench, figure) in limits:
                if row_bench == name and figure not in columns:
                    columns.append(figure)
            rows = []
            for corner in corner_names:
                entry = results.get((name, corner))
                status, marked = judged[name, corner]
                values = []
                for figure in columns:
                    text = entry.figures.get(figure) if entry and not entry.failure else None
                    if text is None:
                        values.append("failed" if status.startswith("failed") else "not printed")
                    elif number(text) is None:
                        values.append(f"failed ({text})")
                    elif figure in marked:
                        values.append(f"**{text} {marked[figure]}**")
                    else:
                        values.append(text)
                rows.append([corner, *values, status])
            lines += [f"### {name}", ""]
            lines += table(["Corner", *columns, "Status"], rows)
            bounded = [(figure, limit) for (row_bench, figure), limit in limits.items() if row_bench == name]
            if bounded:
                bounds = ", ".join(f"{figure} {limit_text(limit)}" for figure, limit in bounded)
                lines += ["", f"Limits: {bounds}."]
            netlists = []
            for corner in corner_names:
                entry = results.get((name, corner))
                if entry and entry.netlist and entry.netlist not in netlists:
                    netlists.append(entry.netlist)
            lines += ["", "Netlists: " + (", then ".join(netlists) if netlists else "none named in the log") + "."]
            lines += [""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", default=LOG)
    parser.add_argument("--config", default=str(ROOT / CONFIG))
    parser.add_argument("--rows", default=str(ROOT / ROWS),
                        help="configuration whose rows, and those of the file it includes, set the limits")
    parser.add_argument("--run", default="make crossings", help="the run that wrote the log, for the first line")
    parser.add_argument("--output", help="write here, and only when the log can be read")
    args = parser.parse_args(argv)

    command = "python3 benches/crossings_report.py " + " ".join(
        [args.log] + (["--run", f"'{args.run}'"] if args.run != "make crossings" else [])
        + (["--output", args.output] if args.output else []))
    try:
        corners, benches, drawn = load_config(args.config)
        bench_names = [bench["name"] for bench in benches]
        channel_first = sorted(bench_names, key=lambda name: "command" not in benches[bench_names.index(name)])
        limits = load_rows(args.rows, channel_first)
        try:
            text = Path(args.log).read_text()
        except OSError as error:
            raise LogError(f"cannot read the log: {error}") from None
        results = parse_log(text, bench_names, [corner["name"] for corner in corners], args.log)
    except LogError as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        return 2

    document = report(results, corners, benches, drawn, limits, command, args.log, args.run)
    if args.output:
        Path(args.output).write_text(document)
    else:
        sys.stdout.write(document)
    return 0


if __name__ == "__main__":
    sys.exit(main())
