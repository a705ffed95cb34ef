"""doc/design_review.rst: one row per finding, each with a severity, and every pending key
it names on signoff/pending."""

import re

from conftest import ROOT

RECORD = ROOT / "doc" / "design_review.rst"
PENDING = ROOT / "signoff" / "pending"
IDS = [f"DR{k}" for k in range(1, 27)] + ["second review, case 1"]


def rows(text: str) -> list[list[str]]:
    """The list-table's rows, each a list of its five cells' text."""
    table: list[list[str]] = []
    for line in text.splitlines():
        m = re.match(r"^   (\*| ) - (.*)$", line)
        if m:
            if m.group(1) == "*":
                table.append([])
            table[-1].append(m.group(2).strip())
        elif line.startswith("       ") and table:
            table[-1][-1] += " " + line.strip()
    return table


def test_every_finding_has_one_row_with_a_severity():
    table = rows(RECORD.read_text())
    assert table[0] == ["id", "failing case", "severity", "fix, or reason for none", "covered by"]
    assert [r[0] for r in table[1:]] == IDS
    for r in table[1:]:
        assert len(r) == 5, r
        assert r[2] in ("high", "medium", "low"), r


def test_pending_keys_named_in_the_record_are_on_the_pending_list():
    keys = {line.split()[0] for line in PENDING.read_text().splitlines() if line.strip()}
    named = set(re.findall(r"\b(uwb(?:_lna)?:[\w:-]+)", RECORD.read_text()))
    assert named, "the record names no pending key"
    assert named <= keys, sorted(named - keys)
