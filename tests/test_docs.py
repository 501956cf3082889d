"""The README's results table and the datasheet agree, and the datasheet's plots are there."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
HEADER = "| Row | Limit | Schematic, typical | Extracted, typical | Extracted, worst (where) | Bench |"


def results_table(text, source):
    """Rows of the results table, by row name."""
    if text.count(HEADER) != 1:
        raise ValueError(f"{source}: expected one results table, found {text.count(HEADER)}")
    lines = text[text.index(HEADER):].splitlines()[2:]
    rows = {}
    for line in lines:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 6:
            raise ValueError(f"{source}: {line!r} has {len(cells)} cells")
        if cells[0] in rows:
            raise ValueError(f"{source}: row {cells[0]!r} twice")
        rows[cells[0]] = cells[1:]
    if not rows:
        raise ValueError(f"{source}: empty results table")
    return rows


def test_readme_and_datasheet_agree():
    readme = results_table((ROOT / "README.md").read_text(), "README.md")
    datasheet = results_table((ROOT / "doc" / "datasheet.md").read_text(), "doc/datasheet.md")
    assert readme == datasheet


def test_every_plot_of_the_datasheet_is_committed():
    text = (ROOT / "doc" / "datasheet.md").read_text()
    plots = re.findall(r"!\[[^]]*\]\(([^)]+)\)", text)
    assert len(plots) >= 6
    for plot in plots:
        assert (ROOT / "doc" / plot).is_file(), plot


def test_results_table_reader():
    text = f"{HEADER}\n|---|---|---|---|---|---|\n| f0 | 1 | 2 | 3 | 4 | trim |\n\nafter\n"
    assert results_table(text, "case") == {"f0": ["1", "2", "3", "4", "trim"]}
    with pytest.raises(ValueError, match="cells"):
        results_table(text.replace("| 4 |", "|"), "case")
    with pytest.raises(ValueError, match="one results table"):
        results_table("no table", "case")
    with pytest.raises(ValueError, match="twice"):
        results_table(text.replace("\n\nafter", "\n| f0 | 1 | 2 | 3 | 4 | trim |\n"), "case")
