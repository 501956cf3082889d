#!/usr/bin/env python3
"""Write doc/crossings.md from the run folders of make crossings."""

import argparse
import csv
import math
import re
import sys
import tomllib
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"
LOG = "build/crossings.log"
RUNS = "build/crossings"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
# A block deck works when every headroom and every current it prints is positive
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
every row of the channel at each crossing, its mismatch rows over their samples too. Each bench runs at each
crossing into its own folder, CORNER/BENCH, and the verdicts below are copied from the spec/table.md that signoff
leaves there, with the values from its spec/values.csv. A value is the worst that signoff names, and a mismatch
row also gives the range over its samples. A row missing from the table, a row that was not measured, a missing
or unreadable folder and a run that signoff sim ended with an error are shown as failed.

The two Gm-ratio rows of the dac deck compare each part with the trim table, which holds the typical corner's
ratios, and CI holds them over the mismatch run at typical. At a crossing the mean of the samples is that corner's
own departure from the table, which the trim term of the model's error budget covers, while the trimmed centre
frequency itself is held there by f0_trimmed and f0_trimmed_mismatch. Their misses at the crossings are listed,
not mended (doc/notes/dac-ratio-rows-at-the-crossings.md).
"""

BLOCKS_TEXT = """\
Most block decks have no rows of their own. A deck counts as working at a crossing when it ran and every headroom
figure (vds_, vsd_ and margin) and every current (in nA) that it prints is positive. The figures are read from the
deck's own output in its run folder (run.log, and post.log where the bench has a post script). Figures that depend
on the corner, such as the centre frequency of the core at its fixed bench currents, are printed for review.
"""


class RunError(Exception):
    pass


Value = namedtuple("Value", "where value")
Verdict = namedtuple("Verdict", "status kind limit unit worst values least greatest")


# Configuration

def read_config(path, seen=None):
    """A configuration with the files that it includes, lists added up."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        raise RunError(f"{path} is included twice")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RunError(f"cannot read {path}: {error}") from None
    merged = read_config(ROOT / data["include"], seen) if "include" in data else {}
    for key in ("corner", "bench", "cell", "spec"):
        merged[key] = merged.get(key, []) + data.get(key, [])
    merged["own_corner"] = data.get("corner", [])
    return merged


def bench_rows(config, bench):
    return [row for row in config["spec"] if row["figure"].partition(".")[0] == bench]


# signoff's files in a run folder

def read_values(path):
    """row -> [(where, value)] of signoff's spec/values.csv."""
    path = Path(path)
    try:
        lines = list(csv.reader(path.read_text().splitlines()))
    except OSError:
        raise RunError(f"missing {path}") from None
    except csv.Error as error:
        raise RunError(f"{path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER) or not all(fields[:3]):
            raise RunError(f"{path}:{number}: cannot read {','.join(fields)!r}")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{path}:{number}: {fields[2]!r} is not a number")
        found.setdefault(fields[0], []).append(Value(fields[1], value))
    return found


def table_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    """Row label -> {column: text} of signoff's spec/table.md."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError:
        raise RunError(f"missing {path}") from None
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER or table_cells(lines[1]) != ["---"] * 8:
        raise RunError(f"{path} does not begin with signoff's header")
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER) or not cells[0] or not cells[-1]:
            raise RunError(f"{path}:{number}: cannot read {line!r}")
        if cells[0] in found:
            raise RunError(f"{path}:{number}: {cells[0]!r} is there twice")
        found[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return found


def kind(status):
    """met, missed, stretch (missed, but the row gates nothing) or failed, from signoff's status."""
    plain = status.removesuffix(" (stretch)")
    if plain.startswith(("met", "measured")):
        return "met"
    if plain.startswith("missed"):
        return "missed" if plain == status else "stretch"
    if plain == "not measured":
        return "failed"
    raise RunError(f"unknown status {status!r}")


def worst_value(name, line, values, where):
    """The value of values.csv that table.md names as the row's worst, checked against its range."""
    chosen = [value for value in values if value.where == line["Where"] and f"{value.value:.5g}" == line["Worst"]]
    if not chosen:
        raise RunError(f"{where}: the worst of {name}, {line['Worst']} at {line['Where']!r}, is not in values.csv")
    numbers = [value.value for value in values]
    if (f"{min(numbers):.5g}", f"{max(numbers):.5g}") != (line["Least"], line["Greatest"]):
        raise RunError(f"{where}: {name} ranges from {min(numbers):.5g} to {max(numbers):.5g} in values.csv, "
                       f"from {line['Least']} to {line['Greatest']} in table.md")
    return chosen[0]


def read_run(folder, rows, corners):
    """The verdict of every row from a run folder's spec/table.md, with its values from spec/values.csv."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise RunError(f"missing {spec}")
    values = read_values(spec / "values.csv")
    lines = read_table(spec / "table.md")
    labels = {}
    for row in rows:
        label = row.get("about") or row["name"]
        if label in labels:
            raise RunError(f"the rows {labels[label]['name']} and {row['name']} share the label {label!r}")
        labels[label] = row
    strangers = [label for label in lines if label not in labels]
    if strangers:
        raise RunError(f"{spec / 'table.md'} has rows that the configuration lacks: {', '.join(strangers)}")
    names = {row["name"] for row in rows}
    strangers = [name for name in values if name not in names]
    if strangers:
        raise RunError(f"{spec / 'values.csv'} has rows that the configuration lacks: {', '.join(strangers)}")
    for name, found in values.items():
        for value in found:
            if not any(re.match(rf"{re.escape(corner)}(\W|$)", value.where) for corner in corners):
                raise RunError(f"{spec / 'values.csv'}: {name} at {value.where!r} is at none of {', '.join(corners)}")

    verdicts = {}
    for label, row in labels.items():
        name, line = row["name"], lines.get(label)
        if line is None:
            verdicts[name] = Verdict("not in table.md", "failed", "", "", None, [], "", "")
            continue
        found = values.get(name, [])
        word = kind(line["Status"])
        if word == "failed" and found:
            raise RunError(f"{spec}: {name} is {line['Status']} in table.md but has values in values.csv")
        if word != "failed" and not found:
            raise RunError(f"{spec}: {name} is {line['Status']} in table.md but has no value in values.csv")
        worst = worst_value(name, line, found, spec) if found else None
        verdicts[name] = Verdict(line["Status"], word, line["Limit"], line["Unit"], worst, found, line["Least"],
                                 line["Greatest"])
    return verdicts


def shown(verdict, corner):
    """A verdict for a table: signoff's status, then the worst value, where it stands and the range."""
    if verdict.worst is None:
        text = verdict.status
    else:
        text = f"{verdict.status}, {verdict.worst.value:.6g} {verdict.unit}".rstrip()
        place = verdict.worst.where.removeprefix(corner).lstrip(", ")
        if place:
            text += f", {place}"
        if len(verdict.values) > 1:
            text += f"; {len(verdict.values)} values from {verdict.least} to {verdict.greatest}"
    return text if verdict.kind == "met" else f"**{text}**"


# Block decks' own output

def read_figures(folder):
    """name -> printed texts of a deck's run.log and post.log; a name printed twice keeps every text."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise RunError(f"missing {path}")
    figures = {}
    for name in ("run.log", "post.log"):
        if (Path(folder) / name).is_file():
            for line in (Path(folder) / name).read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    figures.setdefault(match[1].lower(), []).append(match[2])
    return figures


def figure_text(texts):
    return ", ".join(dict.fromkeys(texts))


def weak_figures(figures):
    """Headroom and currents that are not positive, and figures that are not numbers."""
    bad = sorted(name for name, texts in figures.items() if not all(NUMBER.match(text) for text in texts))
    weak = sorted(name for name, texts in figures.items() if name not in bad
                  and (HEADROOM.search(name) or CURRENT.search(name)) and min(map(float, texts)) <= 0)
    return bad, weak


# Log of make crossings

def read_failed(text, benches, corners, source=LOG):
    """(bench, corner) of the runs that signoff sim ended with an error, from the loop's FAILED lines."""
    failed = set()
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("FAILED"):
            continue
        words = line.split()
        if len(words) != 3 or words[1] not in benches or words[2] not in corners:
            raise RunError(f"{source}:{number}: expected 'FAILED BENCH CORNER' of the crossings, got {line!r}")
        failed.add((words[1], words[2]))
    return failed


# Document

class Entry:
    def __init__(self):
        self.failure = None
        self.rows = {}
        self.figures = {}
        self.exited = False


def read_entry(runs, bench, corner, rows, block, failed):
    entry = Entry()
    entry.exited = (bench, corner) in failed
    folder = Path(runs) / corner / bench
    try:
        if not folder.is_dir():
            raise RunError(f"missing {folder}")
        entry.rows = read_run(folder, rows, [corner])
        if block:
            entry.figures = read_figures(folder / "spec" / bench / corner)
    except RunError as error:
        entry.failure = str(error)
    return entry


def status_of(entry, block):
    if entry.failure:
        return f"failed: {entry.failure}"
    failed = [f"{name} {verdict.status}" for name, verdict in entry.rows.items() if verdict.kind == "failed"]
    if failed:
        return "failed: " + ", ".join(failed)
    missed = sorted(name for name, verdict in entry.rows.items() if verdict.kind == "missed")
    if missed:
        return "missed: " + ", ".join(missed)
    if entry.exited:
        return "failed: signoff sim ended with an error"
    if block:
        if not entry.figures:
            return "failed: no figure printed"
        bad, weak = weak_figures(entry.figures)
        if bad:
            return "failed: " + ", ".join(f"{name} is not a number ({figure_text(entry.figures[name])})"
                                          for name in bad)
        if weak:
            return "not working: " + ", ".join(weak) + " not positive"
        return "working"
    return "met" if entry.rows else "ran"


def cell(text):
    return str(text).replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(item) for item in row) + " |" for row in rows]
    return lines


def summary_status(verdicts, corner_names):
    met = [corner for corner in corner_names if verdicts[corner].kind == "met"]
    missed = [corner for corner in corner_names if verdicts[corner].kind in ("missed", "stretch")]
    failed = [corner for corner in corner_names if verdicts[corner].kind == "failed"]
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
        status = "; ".join(parts)
    if any(verdict.status.endswith("(stretch)") for verdict in verdicts.values()):
        status += " (stretch, gates nothing)"
    return status


def report(entries, config, benches, blocks, command, sources):
    corners = config["own_corner"]
    corner_names = [corner["name"] for corner in corners]
    lines = [f"*Generated by `{command}` from {sources}. Edit the generator, not this file.*", "", INTRO]
    lines += table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Res and cap"],
                   [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", corner["temp"],
                     corner.get("res", "typical")] for corner in corners])
    drawn = [entry["name"] for entry in config["cell"] if entry.get("layout")]
    if drawn:
        lines += ["", f"The configuration simulates {', '.join(drawn)} from the extraction of its layout, and every "
                  "other cell from its schematic."]
    else:
        lines += ["", "The configuration simulates every cell from its schematic."]
    lines += ["", "## Rows", "", ROWS_TEXT]

    unread = Verdict("failed, not read", "failed", "", "", None, [], "", "")
    summary = []
    for bench in benches + blocks:
        for row in bench_rows(config, bench):
            verdicts = {corner: entries[bench, corner].rows.get(row["name"], unread) for corner in corner_names}
            limit = next((verdict.limit for verdict in verdicts.values() if verdict.limit), "not in table.md")
            summary.append([row["name"], bench, limit, summary_status(verdicts, corner_names)])
    lines += table(["Row", "Bench", "Limit", "signoff sim"], summary) if summary else ["No bench has a row."]
    lines += [""]

    for title, names, block in (("Channel benches", benches, False), ("Block decks", blocks, True)):
        if not names:
            continue
        lines += [f"## {title}", ""]
        if block:
            lines += [BLOCKS_TEXT]
        for bench in names:
            rows = [row["name"] for row in bench_rows(config, bench)]
            lines += [f"### {bench}", ""]
            if block:
                columns = list(dict.fromkeys(name for corner in corner_names
                                             for name in entries[bench, corner].figures))
                figure_rows = []
                for corner in corner_names:
                    entry = entries[bench, corner]
                    _, weak = weak_figures(entry.figures)
                    values = []
                    for name in columns:
                        text = figure_text(entry.figures.get(name, []))
                        if not text:
                            values.append("failed" if entry.failure else "not printed")
                        elif not all(NUMBER.match(one) for one in entry.figures[name]):
                            values.append(f"failed ({text})")
                        elif name in weak:
                            values.append(f"**{text} not positive**")
                        else:
                            values.append(text)
                    figure_rows.append([corner, *values, status_of(entry, True)])
                lines += table(["Corner", *columns, "Status"], figure_rows)
                if rows:
                    lines += ["", "Rows, from signoff's files:", ""]
                    lines += table(["Corner", *rows], [
                        [corner, *(shown(entries[bench, corner].rows.get(row, unread), corner) for row in rows)]
                        for corner in corner_names])
            else:
                lines += table(["Corner", *rows, "Status"], [
                    [corner, *(shown(entries[bench, corner].rows.get(row, unread), corner) for row in rows),
                     status_of(entries[bench, corner], False)] for corner in corner_names])
            lines += [""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", nargs="?", default=LOG, help="the loop's log, for its FAILED lines")
    parser.add_argument("--runs", default=RUNS, help="the folder that holds CORNER/BENCH for every run")
    parser.add_argument("--config", default=str(ROOT / CONFIG))
    parser.add_argument("--benches", default="", help="the channel benches of the run, in order, space separated")
    parser.add_argument("--blocks", default="", help="the block decks of the run, in order, space separated")
    parser.add_argument("--run", default="make crossings", help="the run that wrote the folders, for the first line")
    parser.add_argument("--output", help="write here, and only when the configuration and log can be read")
    args = parser.parse_args(argv)

    command = "python3 benches/crossings_report.py " + " ".join(
        [args.log] + (["--runs", args.runs] if args.runs != RUNS else [])
        + (["--config", args.config] if args.config != str(ROOT / CONFIG) else [])
        + (["--benches", f"'{args.benches}'"] if args.benches else [])
        + (["--blocks", f"'{args.blocks}'"] if args.blocks else [])
        + (["--run", f"'{args.run}'"] if args.run != "make crossings" else [])
        + (["--output", args.output] if args.output else []))
    benches, blocks = args.benches.split(), args.blocks.split()
    try:
        if not benches + blocks:
            raise RunError("no bench named")
        config = read_config(args.config)
        if not config["own_corner"]:
            raise RunError(f"{args.config} has no corners of its own")
        known = {bench["name"] for bench in config["bench"]}
        unknown = [name for name in benches + blocks if name not in known]
        if unknown:
            raise RunError(f"{args.config} has no bench {', '.join(unknown)}")
        corner_names = [corner["name"] for corner in config["own_corner"]]
        try:
            text = Path(args.log).read_text()
        except OSError as error:
            raise RunError(f"cannot read the log: {error}") from None
        failed = read_failed(text, benches + blocks, corner_names, args.log)
    except RunError as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        return 2

    entries = {(bench, corner): read_entry(args.runs, bench, corner, bench_rows(config, bench), bench in blocks,
                                           failed)
               for bench in benches + blocks for corner in corner_names}
    sources = f"the run folders in {args.runs} and the FAILED lines of {args.log}, written by {args.run}"
    document = report(entries, config, benches, blocks, command, sources)
    if args.output:
        Path(args.output).write_text(document)
    else:
        sys.stdout.write(document)
    unread = sorted((bench, corner) for (bench, corner), entry in entries.items() if entry.failure)
    for bench, corner in unread:
        print(f"crossings_report: {bench} at {corner}: {entries[bench, corner].failure}", file=sys.stderr)
    return 1 if unread else 0


if __name__ == "__main__":
    sys.exit(main())
