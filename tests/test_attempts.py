"""doc/attempts.md holds three dated records naming their run for every gain row (DR26)."""

import pytest

from conftest import ROOT, edited
from semblance import attempts

CASES = ROOT / "tests" / "cases"
THREE = CASES / "attempts_three.md"


def test_the_project_record_passes():
    counted = attempts.check_file(ROOT / "doc" / "attempts.md")
    assert set(counted) == set(attempts.GAIN_ROWS)
    assert all(len(numbers) >= 3 for numbers in counted.values())


def test_three_records_pass():
    counted = attempts.check_file(THREE)
    assert counted == {"gain": [1, 2, 3], "gain_mismatch": [1, 2, 3], "gain_crossing": [1, 2, 3]}


def test_three_records_as_read():
    records = attempts.parse(THREE.read_text())
    assert [r.number for r in records] == [1, 2, 3]
    first = records[0]
    assert first.title == "first" and str(first.day) == "2026-12-21"
    assert first.commits == ("c18b887",)
    assert first.figures["gain_mismatch"]["tt"] == "9.26 to 9.34"
    assert first.figures["power"]["ss_hot"] == "not recorded"
    assert records[2].commits == ("e64bbb2", "3f1a187")


def test_two_records_fail():
    with pytest.raises(attempts.AttemptsError, match="gain has 2 of the 3 records needed"):
        attempts.check_file(CASES / "attempts_two.md")


@pytest.mark.parametrize("case, message", [
    ("attempts_garbled_no_date.md", r"attempt 2: no '- Date:' line"),
    ("attempts_garbled_bad_date.md", r"attempt 2, Date: '22 Dec 2026' is not a date"),
    ("attempts_garbled_no_run.md", r"attempt 2: no '- Run:' line"),
    ("attempts_garbled_figure.md", r"attempt 2, gain at ss_hot: 'about 8.7' is neither a figure"),
    ("attempts_garbled_no_table.md", r"attempt 2: no figures table"),
])
def test_a_garbled_record_fails(case, message):
    with pytest.raises(attempts.AttemptsError, match=message):
        attempts.check_file(CASES / case)


def test_a_row_missing_in_one_record_leaves_that_row_two():
    with pytest.raises(attempts.AttemptsError) as e:
        attempts.check_file(CASES / "attempts_row_missing.md")
    assert "gain_crossing has 2 of the 3 records needed (attempt 3 has no gain_crossing line)" in str(e.value)
    assert "gain has" not in str(e.value) and "gain_mismatch has" not in str(e.value)


def test_a_row_only_not_run_does_not_count(tmp_path):
    path = edited(tmp_path, THREE.read_text(), "| gain_crossing | - | 8.87 | 8.45 |",
                  "| gain_crossing | - | not run | not run |", "attempts.md")
    with pytest.raises(attempts.AttemptsError, match="attempt 3 has no gain_crossing figure"):
        attempts.check_file(path)


@pytest.mark.parametrize("old, new, message", [
    ("- Date: 2026-12-22", "- Date: 2026-02-30", "not a date of the calendar"),
    ("- Date: 2026-12-22", "- Date: 20261222", "not a date as YYYY-MM-DD"),
    ("- Run: `make third-layout` of 2026-12-22", "- Run: `make third-layout`", "the run names no date"),
    ("- Run: `make third-layout` of 2026-12-22", "- Run: a run of 2026-12-22",
     "neither a commit nor a make target"),
    ("- Layout commit: ee1e46d", "- Layout commit: the second one", "names no commit hash"),
    ("| gain_mismatch | 9.18 to 9.30 |", "| gain_mismatch | 9.30 to 9.18 |", "runs downwards"),
    ("| gain | 9.24 | 8.66 | - |", "| gain | 9.24 | 8.66 |", "has 2 cells for 3 cases"),
    ("| gain | 9.24 | 8.66 | - |", "| gain | 9.24 | | - |", "'' is neither a figure"),
    ("## Attempt 2: second", "## Attempt two: second", "is not a heading of the form"),
    ("## Attempt 2: second", "## Attempt 1: second", "attempt numbers repeat"),
])
def test_other_garbled_records_fail(tmp_path, old, new, message):
    path = edited(tmp_path, THREE.read_text(), old, new, "attempts.md")
    with pytest.raises(attempts.AttemptsError, match=message):
        attempts.check_file(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(attempts.AttemptsError, match="no such file"):
        attempts.check_file(tmp_path / "attempts.md")


def test_the_command_line(capsys):
    assert attempts.main([str(THREE)]) == 0
    assert capsys.readouterr().out.startswith("attempts: PASS")
    assert attempts.main([str(CASES / "attempts_two.md")]) == 1
    assert capsys.readouterr().out.startswith("attempts: FAIL: ")
    assert attempts.main([str(THREE), "--row", "power"]) == 1
    assert "power has 1 of the 3 records needed" in capsys.readouterr().out
