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
LOG = "build/crossings.log"

FIGURE = re.compile(r"^([A-Za-z_][\w.]*)=(\S+)$")
HIDDEN = re.compile(r"^(.*) and (\d+) more$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
RESULT = re.compile(r"^(\S+) (\S+)( mismatch)?: (.*)$")
LIMIT = re.compile(r"\(((?:at least|at most)[^)]*)\)")
SAMPLE = re.compile(r" sample (\d+)")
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
benches/crossings.toml includes signoff/channel.toml whole and adds only these corners, so `signoff sim` judges
every row of the channel at each crossing, its mismatch rows over their samples too. The verdicts below are
signoff's, copied from its output. A row that no run printed, a bench that failed, printed nothing or was cut
short, and a crossing missing from the log are shown as failed.
"""

BLOCKS_TEXT = """\
Most block decks have no rows of their own. A deck counts as working at a crossing when it ran and every headroom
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
        self.rows = {}
        self.mismatch = None


def read_config(path, seen=None):
    """A configuration with the files that it includes, lists added up."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        raise LogError(f"{path} is included twice")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LogError(f"cannot read {path}: {error}") from None
    merged = read_config(ROOT / data["include"], seen) if "include" in data else {}
    for key in ("corner", "bench", "cell", "spec"):
        merged[key] = merged.get(key, []) + data.get(key, [])
    merged["own_corner"] = data.get("corner", [])
    return merged


def load_config(path, bench_names):
    config = read_config(path)
    corners = config["own_corner"]
    if not corners:
        raise LogError(f"{path} has no corners of its own")
    benches = {bench["name"]: bench for bench in config["bench"]}
    missing = [name for name in bench_names if name not in benches]
    if missing:
        raise LogError(f"{path} has no bench {', '.join(missing)}")
    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    stretch = {row["name"] for row in config["spec"] if row.get("stretch")}
    expected = {name: [row["name"] for row in config["spec"] if row["figure"].partition(".")[0] == name]
                for name in bench_names}
    return corners, [benches[name] for name in bench_names], drawn, stretch, expected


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
            last[1].netlist = line[len("Not a sign-off."):].split("; runs in")[0].strip()
            last = None
            continue

        row = ROW.match(line)
        if row:
            if last is None:
                raise LogError(f"{where}: a row verdict follows no bench")
            corner, entry = last
            if f" at {corner}" not in row[3]:
                raise LogError(f"{where}: the verdict of {row[1]} is not at {corner}")
            if row[1] in entry.rows:
                raise LogError(f"{where}: a second verdict for {row[1]} at {corner}")
            entry.rows[row[1]] = (row[2].strip(), row[3].strip())
            continue

        match = RESULT.match(line)
        if not match:
            raise LogError(f"{where}: cannot read {line!r}")
        entry = result(match[1], match[2], where)
        if match[3]:
            if last is None or last[1] is not entry:
                raise LogError(f"{where}: a mismatch line before its bench's own")
            entry.mismatch = match[4].strip()
            continue
        if entry.printed:
            raise LogError(f"{where}: a second result for {match[1]} at {match[2]}")
        entry.printed = True
        last = (match[2], entry)
        rest = match[4].strip()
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


def verdict(status, stretch=False):
    """met, missed or failed, from signoff's status words; a stretch row gates nothing."""
    if stretch and status.startswith("missed"):
        return "stretch, missed"
    if status.startswith("met"):
        return "met"
    if status.startswith("missed"):
        return "missed"
    return "failed"


def status_of(entry, block, stretch, expected):
    """Status of one bench at one crossing, and its figures that are not positive."""
    if entry is None:
        return "failed: no result in the log", set()
    if entry.failure:
        return f"failed: {entry.failure}", set()
    if not entry.figures:
        return "failed: no figure printed", set()
    bad = [f"{name} is not a number ({text})" for name, text in entry.figures.items() if number(text) is None]
    if bad:
        return "failed: " + ", ".join(bad), set()
    if entry.hidden:
        return f"failed: {entry.hidden} figures cut from the line", set()

    judged = {name: verdict(status, name in stretch) for name, (status, _) in entry.rows.items()}
    judged.update({name: "failed" for name in expected if name not in entry.rows})
    failed = sorted(name for name, word in judged.items() if word == "failed")
    if failed:
        return "failed: " + ", ".join(f"{name} not judged" for name in failed), set()
    missed = sorted(name for name, word in judged.items() if word == "missed")
    if missed:
        return "missed: " + ", ".join(missed), set()
    if block:
        weak = {name for name, text in entry.figures.items()
                if (HEADROOM.search(name) or CURRENT.search(name)) and min(number(text)) <= 0}
        if weak:
            return "not working: " + ", ".join(sorted(weak)) + " not positive", weak
        return "working", set()
    return "met", set()


def value_of(detail):
    """The measured part of signoff's verdict text, with the sample where it says one."""
    value = detail.split(" (", 1)[0].split(" at ", 1)[0].strip()
    sample = SAMPLE.search(detail)
    return f"{value}, sample {sample[1]}" if sample else value


def cell(text):
    return text.replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(str(item)) for item in row) + " |" for row in rows]
    return lines


def row_names(results, bench, corner_names, expected):
    names = list(expected[bench])
    for corner in corner_names:
        entry = results.get((bench, corner))
        for name in (entry.rows if entry else {}):
            if name not in names:
                names.append(name)
    return names


def report(results, corners, benches, drawn, stretch, expected, command, log, run):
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

    statuses = {}
    for bench in benches:
        for corner in corner_names:
            statuses[bench["name"], corner] = status_of(results.get((bench["name"], corner)), "deck" in bench,
                                                        stretch, expected[bench["name"]])

    # summary of the rows
    lines += ["## Rows", "", ROWS_TEXT]
    summary = []
    for bench in benches:
        name = bench["name"]
        for row in row_names(results, name, corner_names, expected):
            limit, met, missed, failed = "", [], [], []
            for corner in corner_names:
                entry = results.get((name, corner))
                if entry is None or entry.failure or row not in entry.rows:
                    failed.append(corner)
                    continue
                status, detail = entry.rows[row]
                found = LIMIT.search(detail)
                limit = limit or (found[1] if found else "")
                {"met": met, "missed": missed, "stretch, missed": missed,
                 "failed": failed}[verdict(status, row in stretch)].append(corner)
            if len(met) == len(corner_names):
                status = "met at every crossing"
            else:
                parts = []
                if missed:
                    parts.append("missed at " + ", ".join(missed))
                if failed:
                    parts.append("not judged at " + ", ".join(failed))
                if met:
                    parts.append(f"met at {len(met)} of {len(corner_names)}")
                status = "; ".join(parts) + (" (stretch, gates nothing)" if row in stretch else "")
            summary.append([row, f"{name}", limit or "not printed", status])
    lines += table(["Row", "Bench", "Limit", "signoff sim"], summary) if summary else ["No row verdict in the log."]
    lines += [""]

    # a table per bench
    for section, block in (("Channel benches", False), ("Block decks", True)):
        lines += [f"## {section}", ""]
        if block:
            lines += [BLOCKS_TEXT]
        for bench in benches:
            if ("deck" in bench) != block:
                continue
            name = bench["name"]
            columns = []
            for corner in corner_names:
                entry = results.get((name, corner))
                for figure in (entry.figures if entry else {}):
                    if figure not in columns:
                        columns.append(figure)
            figure_rows = []
            for corner in corner_names:
                entry = results.get((name, corner))
                status, weak = statuses[name, corner]
                values = []
                for figure in columns:
                    text = entry.figures.get(figure) if entry and not entry.failure else None
                    if text is None:
                        values.append("failed" if status.startswith("failed") else "not printed")
                    elif number(text) is None:
                        values.append(f"failed ({text})")
                    elif figure in weak:
                        values.append(f"**{text} not positive**")
                    else:
                        values.append(text)
                figure_rows.append([corner, *values, status])
            lines += [f"### {name}", ""]
            lines += table(["Corner", *columns, "Status"], figure_rows)

            rows = row_names(results, name, corner_names, expected)
            if rows:
                verdicts = []
                for corner in corner_names:
                    entry = results.get((name, corner))
                    marks = []
                    for row in rows:
                        if entry is None or row not in entry.rows:
                            marks.append("failed, not printed")
                            continue
                        status, detail = entry.rows[row]
                        word = verdict(status, row in stretch)
                        marks.append(f"{word}, {value_of(detail)}" if word == "met" else
                                     f"**{word}**, {value_of(detail)}")
                    verdicts.append([corner, *marks])
                lines += ["", "Verdicts of signoff sim:", ""]
                lines += table(["Corner", *rows], verdicts)

            mismatch = [[corner, results[name, corner].mismatch] for corner in corner_names
                        if (name, corner) in results and results[name, corner].mismatch]
            if mismatch:
                lines += ["", "Mismatch runs, range over the samples as printed:", ""]
                lines += table(["Corner", "Figures"], mismatch)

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
    parser.add_argument("--benches", required=True, help="the benches that the run took, in order, space separated")
    parser.add_argument("--run", default="make crossings", help="the run that wrote the log, for the first line")
    parser.add_argument("--output", help="write here, and only when the log can be read")
    args = parser.parse_args(argv)

    command = "python3 benches/crossings_report.py " + " ".join(
        [args.log, "--benches", f"'{args.benches}'"]
        + (["--run", f"'{args.run}'"] if args.run != "make crossings" else [])
        + (["--output", args.output] if args.output else []))
    try:
        bench_names = args.benches.split()
        if not bench_names:
            raise LogError("no bench named")
        corners, benches, drawn, stretch, expected = load_config(args.config, bench_names)
        try:
            text = Path(args.log).read_text()
        except OSError as error:
            raise LogError(f"cannot read the log: {error}") from None
        results = parse_log(text, bench_names, [corner["name"] for corner in corners], args.log)
    except LogError as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        return 2

    benches.sort(key=lambda bench: "deck" in bench)
    document = report(results, corners, benches, drawn, stretch, expected, command, args.log, args.run)
    if args.output:
        Path(args.output).write_text(document)
    else:
        sys.stdout.write(document)
    return 0


if __name__ == "__main__":
    sys.exit(main())
