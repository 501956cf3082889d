#!/usr/bin/env python3
"""Write doc/crossings.md from the run folders of make crossings."""

import argparse
import re
import shlex
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HEADER = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|"]
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|\S+)\s*$")
# headroom and currents, which must be positive for a block deck to work
WEAK = re.compile(r"^(vds|vsd)_|margin|_na$")

INTRO = """\
# Crossings of the supply and temperature ranges

The specification holds the channel over 1.62 to 1.98 V and 0 to 70 C at every process corner of the kit. CI
judges the rows at the five corners of signoff/channel.limits.toml, which pair slow transistors with the cold end
and fast ones with the hot end, so we also run the crossings below once, outside CI, with every block deck and the
channel benches of the main rows. The passives go against the transistors, high where these are slow and low where
they are fast. The kit's sf corner slows the PMOS that carry the signal (it moves the threshold of pfet_01v8 by
37 mV), so sf takes the high passives and fs the low ones. The slow corner is also run hot at the low supply, and
the fast corner cold at the high supply.
"""

SUMMARY = """\
benches/crossings.toml adds only these corners to signoff/channel.toml, so `signoff sim` judges every row of the
channel at each crossing, its mismatch rows too. Each bench runs at each crossing into its own folder, CORNER/BENCH,
and the row tables further down are the spec/table.md that signoff leaves there. The two Gm-ratio rows of the dac
deck compare each part with the typical corner's trim table, so at a crossing they also take in that corner's own
departure from it, which the trim term of the model's error budget covers. Their misses are listed, not mended
(doc/notes/dac-ratio-rows-at-the-crossings.md).
"""

BLOCKS = """\
Most block decks have no rows of their own. A deck works at a crossing when it ran and every headroom figure
(vds_, vsd_ and margin) and every current (in nA) that it prints in run.log or post.log is positive. Figures that
depend on the corner, such as the centre frequency of the core at its fixed bench currents, are for review."""


class RunError(Exception):
    pass


def kind(status):
    """met, missed or failed, from signoff's status. A missed stretch row gates nothing, so it counts as met."""
    for word, starts in (("met", ("met", "measured")), ("missed", ("missed",)), ("failed", ("not measured",))):
        if status.startswith(starts):
            return "met" if status.endswith(" (stretch)") else word
    raise RunError(f"unknown status {status!r}")


def read_table(folder, corners):
    path = Path(folder) / "spec" / "table.md"
    lines = path.read_text().splitlines() if path.is_file() else []
    if lines[:2] != HEADER:
        raise RunError(f"{path} is missing or does not begin with signoff's header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line)]
        # a row at another corner would be a folder left from another run
        where = re.split(r"[ ,]", cells[5])[0] if len(cells) == 10 else None
        if len(cells) != 10 or cells[0] or cells[-1] or not cells[1] or where not in ["", *corners]:
            raise RunError(f"{path}:{number}: cannot read {line!r} as a row at {', '.join(corners)}")
        rows.append((line, cells[1], cells[8], kind(cells[8])))
    return rows


def read_figures(folder, names=("run.log", "post.log"), strict=False):
    """name -> printed texts of a run's output files, and the names whose text is not a number (an error if strict)."""
    if not (Path(folder) / names[0]).is_file():
        raise RunError(f"missing {Path(folder) / names[0]}")
    figures, bad = {}, []
    for path in (Path(folder) / name for name in names if (Path(folder) / name).is_file()):
        for match in filter(None, map(FIGURE.match, path.read_text(errors="replace").splitlines())):
            figures.setdefault(match[1].lower(), []).append(match[2])
            bad += [] if match[3] else [match[1].lower()]
    if strict and (bad or not figures):
        raise RunError(f"{Path(folder) / names[0]}: {', '.join(bad) or 'no figure'} is not a number")
    return figures, bad


def table(header, rows):
    lines = ["| " + " | ".join(map(str, header)) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(item).replace("|", "\\|") for item in row) + " |" for row in rows]


def figure_table(found, last=()):
    names = list(dict.fromkeys(name for figures in found.values() for name in figures))
    rows = [[name, *(", ".join(dict.fromkeys(figures.get(name, ["not printed"]))) for figures in found.values())]
            for name in names]
    return table(["Figure", *found], rows + ([last] if last else []))


def judge(runs, bench, corner, block, failed):
    folder, rows, figures, bad, failure = Path(runs) / corner / bench, [], {}, [], None
    try:
        rows = read_table(folder, [corner])
        figures, bad = read_figures(folder / "spec" / bench / corner) if block else ({}, [])
    except RunError as error:
        failure = str(error)
    weak = [name for name, texts in figures.items() if WEAK.search(name) and name not in bad
            and min(map(float, texts)) <= 0]
    bad = [f"{name} is not a number" for name in bad] + [f"{row} {text}" for _, row, text, word in rows
                                                         if word == "failed"]
    missed = [row for _, row, _, word in rows if word == "missed"]
    if failure or bad or (block and not figures):
        status = f"failed: {failure or ', '.join(bad) or 'no figure printed'}"
    elif missed or f"FAILED {bench} {corner}" in failed:
        status = f"missed: {', '.join(missed)}" if missed else "failed: signoff sim ended with an error"
    else:
        status = f"not working: {', '.join(weak)} not positive" if weak else "working" if block else "met"
    return {"rows": rows, "figures": figures, "failure": failure, "status": status}


def report(entries, corners, benches, blocks, first, runs, failed):
    lines = [first, "", INTRO] + table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Res and cap"], [
        [corner["name"], corner["process"], f"{corner['vdd']:.2f}", corner["temp"], corner.get("res", "typical")]
        for corner in corners]) + ["", "## Summary", "", SUMMARY]
    corners = [corner["name"] for corner in corners]

    # rows not met at every crossing, with where signoff gives each status
    missed = []
    for bench in benches + blocks:
        statuses = {}
        for corner in corners:
            for _, row, text, _ in entries[bench, corner]["rows"]:
                statuses.setdefault(row, {})[corner] = "met" if text.startswith(("met", "measured")) else text
        for row, found in statuses.items():
            texts = [found.get(corner, "not read") for corner in corners]
            where = [f"{text} at {', '.join(c for c, t in zip(corners, texts) if t == text)}"
                     for text in dict.fromkeys(texts) if text != "met"]
            if where:
                missed.append([row, bench, "; ".join(where + [f"met at {texts.count('met')} of {len(corners)}"])])
    lines += table(["Row", "Bench", "signoff sim"], missed) + ["", "Every other row is met at every crossing."] \
        if missed else ["Every row is met at every crossing."]
    if failed:
        lines += ["", "The FAILED lines of the log, one for each run that missed a row or failed:", "", "```", *failed,
                  "```"]
    broken = [f"- {bench} at {corner}: {entry['status']}" for (bench, corner), entry in entries.items()
              if entry["status"].startswith(("failed", "not working"))]
    lines += ["", "These runs failed or do not work:", "", *broken] if broken else [
        "", "No run failed otherwise, and every block deck works at every crossing."]

    for title, names in (("Channel benches", benches), ("Block decks", blocks)):
        lines += ["", f"## {title}"] + (["", BLOCKS] if names is blocks and names else [])
        for bench in names:
            lines += ["", f"### {bench}"]
            if names is blocks:
                lines += ["", *figure_table({corner: entries[bench, corner]["figures"] for corner in corners},
                                            ["Status", *(entries[bench, corner]["status"] for corner in corners)])]
            rows = [row[0] for corner in corners for row in entries[bench, corner]["rows"]]
            if rows:
                lines += ["", f"Rows of {runs}/CORNER/{bench}/spec/table.md, one crossing after the other:", "",
                          *HEADER, *rows]
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="the loop's log, for its FAILED lines")
    parser.add_argument("--runs", default="build/crossings", help="the folder that holds CORNER/BENCH of every run")
    parser.add_argument("--config", default=str(ROOT / "benches" / "crossings.toml"), help="for its corners")
    parser.add_argument("--benches", default="", help="the channel benches of the run, in order")
    parser.add_argument("--blocks", default="", help="the block decks of the run, in order")
    parser.add_argument("--output", help="write here, and only when the configuration and log can be read")
    args = parser.parse_args(argv)
    benches, blocks = args.benches.split(), args.blocks.split()
    try:
        corners = tomllib.loads(Path(args.config).read_text()).get("corner", [])
        failed = [line for line in Path(args.log).read_text().splitlines() if line.startswith("FAILED")]
        if not corners or not benches + blocks:
            raise RunError(f"{args.config} has no corners of its own, or no bench is named")
        for line in failed:
            if line.split()[1:] not in [[bench, corner["name"]] for bench in benches + blocks for corner in corners]:
                raise RunError(f"{args.log}: expected 'FAILED BENCH CORNER' of the crossings, got {line!r}")
    except (OSError, tomllib.TOMLDecodeError, RunError) as error:
        print(f"crossings_report: {error}", file=sys.stderr)
        return 2

    entries = {(bench, corner["name"]): judge(args.runs, bench, corner["name"], bench in blocks, failed)
               for bench in benches + blocks for corner in corners}
    first = (f"*Generated by `{shlex.join(['python3', 'benches/crossings_report.py', *argv])}` after make crossings. "
             "Edit the generator, not this file.*")
    document = report(entries, corners, benches, blocks, first, args.runs, failed)
    if args.output:
        Path(args.output).write_text(document)
    else:
        sys.stdout.write(document)
    for (bench, corner), entry in entries.items():
        if entry["failure"]:
            print(f"crossings_report: {bench} at {corner}: {entry['failure']}", file=sys.stderr)
    return 1 if any(entry["failure"] for entry in entries.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
