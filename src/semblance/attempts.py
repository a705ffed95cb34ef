"""Check of doc/attempts.md: three dated records naming their run for every gain row."""

from __future__ import annotations

import argparse
import re
import sys
from collections.abc import Sequence
from dataclasses import dataclass
from datetime import date
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RECORDS = ROOT / "doc" / "attempts.md"
GAIN_ROWS = ("gain", "gain_mismatch", "gain_crossing")
LEAST = 3
FIELDS = ("Date", "Layout commit", "Run")
NO_FIGURE = ("not run", "not recorded", "-")

NUMBER = r"[-+]?\d+(?:\.\d+)?"
FIGURE = re.compile(rf"({NUMBER})(?: to ({NUMBER}))?")
ISO_DATE = re.compile(r"\d{4}-\d{2}-\d{2}")
COMMIT = re.compile(r"\b[0-9a-f]{7,40}\b")
HEADING = re.compile(r"## Attempt (\d+): (\S.*)")
FIELD = re.compile(r"- ([A-Za-z ]+): (.*)")


class AttemptsError(ValueError):
    """A record file that is missing, garbled or short of records."""


@dataclass(frozen=True)
class Record:
    number: int
    title: str
    day: date
    commits: tuple[str, ...]
    run: str
    figures: dict[str, dict[str, str]]  # row: {case: cell}

    def has_figure(self, row: str) -> bool:
        return any(FIGURE.fullmatch(cell) for cell in self.figures.get(row, {}).values())


def iso_date(text: str, where: str) -> date:
    if not ISO_DATE.fullmatch(text):
        raise AttemptsError(f"{where}: '{text}' is not a date as YYYY-MM-DD")
    try:
        return date.fromisoformat(text)
    except ValueError:
        raise AttemptsError(f"{where}: '{text}' is not a date of the calendar") from None


def cells(line: str) -> list[str]:
    return [c.strip() for c in line.strip().strip("|").split("|")]


def figure_cell(text: str, where: str) -> str:
    if text in NO_FIGURE:
        return text
    m = FIGURE.fullmatch(text)
    if not m:
        raise AttemptsError(f"{where}: '{text}' is neither a figure nor one of "
                            + ", ".join(f"'{w}'" for w in NO_FIGURE))
    if m.group(2) is not None and float(m.group(2)) < float(m.group(1)):
        raise AttemptsError(f"{where}: the range '{text}' runs downwards")
    return text


def figures_table(lines: list[str], where: str) -> dict[str, dict[str, str]]:
    """The record's first table, which must be its figures: a header starting with 'row',
    the rule line, then one line per row."""
    start = next((k for k, line in enumerate(lines) if line.startswith("|")), None)
    if start is None:
        raise AttemptsError(f"{where}: no figures table")
    table = []
    for line in lines[start:]:
        if not line.startswith("|"):
            break
        table.append(cells(line))

    header = table[0]
    if header[0] != "row" or len(header) < 2:
        raise AttemptsError(f"{where}: the first table's header is not 'row' and its cases")
    cases = header[1:]
    if len(set(cases)) != len(cases) or "" in cases:
        raise AttemptsError(f"{where}: the table's cases are empty or repeated: {cases}")
    if len(table) < 3 or not all(set(c) <= set("-: ") and c for c in table[1]):
        raise AttemptsError(f"{where}: the figures table has no rule line or no rows")

    rows: dict[str, dict[str, str]] = {}
    for line in table[2:]:
        name = line[0]
        if not name or name in rows:
            raise AttemptsError(f"{where}: row '{name}' is empty or repeated")
        if len(line) != len(header):
            raise AttemptsError(f"{where}: row '{name}' has {len(line) - 1} cells "
                                f"for {len(cases)} cases")
        rows[name] = {case: figure_cell(text, f"{where}, {name} at {case}")
                      for case, text in zip(cases, line[1:])}
    return rows


def record(heading: str, body: list[str]) -> Record:
    m = HEADING.fullmatch(heading)
    if not m:
        raise AttemptsError(f"'{heading}' is not a heading of the form '## Attempt N: title'")
    where = f"attempt {m.group(1)}"

    fields: dict[str, str] = {}
    for line in body:
        f = FIELD.fullmatch(line)
        if f and f.group(1) in FIELDS:
            if f.group(1) in fields:
                raise AttemptsError(f"{where}: '{f.group(1)}' given twice")
            fields[f.group(1)] = f.group(2).strip()
    for name in FIELDS:
        if not fields.get(name):
            raise AttemptsError(f"{where}: no '- {name}:' line")

    day = iso_date(fields["Date"], f"{where}, Date")
    commits = tuple(COMMIT.findall(fields["Layout commit"]))
    if not commits:
        raise AttemptsError(f"{where}: the layout commit names no commit hash")

    # a run is named by its date and the commit or make target it ran at
    run = fields["Run"]
    run_dates = re.findall(r"\b\d{4}-\d{2}-\d{2}\b", run)
    if not run_dates:
        raise AttemptsError(f"{where}: the run names no date")
    for text in run_dates:
        iso_date(text, f"{where}, Run")
    if not COMMIT.search(run) and "make " not in run:
        raise AttemptsError(f"{where}: the run names neither a commit nor a make target")

    return Record(int(m.group(1)), m.group(2).strip(), day, commits, run, figures_table(body, where))


def parse(text: str) -> list[Record]:
    """Every '## Attempt' section of the file; other sections are skipped."""
    sections: list[tuple[str, list[str]]] = []
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith("## "):
            sections.append((line, []))
        elif sections:
            sections[-1][1].append(line.strip())

    records = [record(h, body) for h, body in sections if re.match(r"## attempt\b", h, re.I)]
    numbers = [r.number for r in records]
    if len(set(numbers)) != len(numbers):
        raise AttemptsError(f"attempt numbers repeat: {numbers}")
    return records


def check(records: Sequence[Record], rows: Sequence[str] = GAIN_ROWS,
          least: int = LEAST) -> dict[str, list[int]]:
    """The attempts that count for each row; raises when a row has fewer than `least`."""
    if not rows:
        raise AttemptsError("no rows to check")
    counted = {row: [r.number for r in records if r.has_figure(row)] for row in rows}
    short = []
    for row, numbers in counted.items():
        if len(numbers) >= least:
            continue
        reasons = [f"attempt {r.number} has no {row} line" if row not in r.figures
                   else f"attempt {r.number} has no {row} figure"
                   for r in records if r.number not in numbers]
        short.append(f"{row} has {len(numbers)} of the {least} records needed"
                     + (f" ({'; '.join(reasons)})" if reasons else ""))
    if short:
        raise AttemptsError("; ".join(short))
    return counted


def check_file(path: str | Path = RECORDS, rows: Sequence[str] = GAIN_ROWS) -> dict[str, list[int]]:
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AttemptsError(f"{path}: no such file") from None
    try:
        return check(parse(text), rows)
    except AttemptsError as e:
        raise AttemptsError(f"{path}: {e}") from None


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m semblance.attempts", description=__doc__.split("\n")[0])
    ap.add_argument("path", nargs="?", default=str(RECORDS))
    ap.add_argument("--row", action="append", dest="rows", help="a row to check (default: the gain rows)")
    a = ap.parse_args(argv)
    try:
        counted = check_file(a.path, a.rows or GAIN_ROWS)
    except AttemptsError as e:
        print(f"attempts: FAIL: {e}")
        return 1
    print(f"attempts: PASS: {a.path}: "
          + ", ".join(f"{row} in attempts {', '.join(map(str, n))}" for row, n in counted.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
