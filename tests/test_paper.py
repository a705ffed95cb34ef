"""The reference paper's 65 nm analytical columns, rerun: each figure that reproduces within
2% is held there; the FoM2 search and the fixture loader."""

import numpy as np
import pytest

from conftest import edited
from semblance import cli, paper

PAPER = paper.load()
ROWS = {(d.name, r.key): r for d in PAPER.designs for r in paper.compare(PAPER, d)}
REPRODUCED = sorted(k for k, r in ROWS.items() if r.reproduced)
NOT_REPRODUCED = sorted(k for k, r in ROWS.items() if not r.reproduced)


def test_both_designs_and_every_figure_are_compared():
    assert {d.name for d in PAPER.designs} == {"high_bandwidth", "low_noise"}
    assert len(ROWS) == 2 * len(paper.FIGURES)


@pytest.mark.parametrize("design, key", REPRODUCED)
def test_reproduced_figure_stays_within_2_percent(design, key):
    row = ROWS[(design, key)]
    assert row.ours == pytest.approx(row.paper, rel=paper.TOLERANCE)


def test_every_figure_not_reproduced_carries_a_reason():
    for key in NOT_REPRODUCED:
        assert ROWS[key].reason, key


def test_pick_best_takes_the_greatest_feasible_fom_in_either_order():
    assert paper.pick_best(np.array([2.0, 3.0]), np.array([True, True])) == 1
    assert paper.pick_best(np.array([3.0, 2.0]), np.array([True, True])) == 0
    assert paper.pick_best(np.array([5.0, 3.0]), np.array([False, True])) == 1
    assert paper.pick_best(np.array([3.0, 5.0]), np.array([True, False])) == 0
    assert paper.pick_best(np.array([np.nan, 1.0]), np.array([True, True])) == 1


def test_pick_best_refuses_an_empty_set_and_a_shape_mismatch():
    with pytest.raises(paper.PaperError, match="no point"):
        paper.pick_best(np.array([1.0, 2.0]), np.array([False, False]))
    with pytest.raises(paper.PaperError, match="against"):
        paper.pick_best(np.array([1.0, 2.0]), np.array([True]))


def test_search_beats_or_meets_the_papers_pick_under_its_constraints():
    for design in PAPER.designs:
        best = paper.search(PAPER, design.constraints)
        at_pick = paper.evaluate(PAPER, design.constraints, design.results["ic"][0],
                                 design.results["w_over_l_n"][0])
        assert best["feasible"] and bool(at_pick["feasible"])
        assert best["fom2_ghz_per_mw_um2"] >= float(at_pick["fom2_ghz_per_mw_um2"])


def test_a_point_past_the_rin_bound_is_infeasible():
    # IC 3.2 with (W/L)n 90 gives Rin of about 106 ohm, over eq. (52)'s 96.2 for -10 dB
    c = PAPER.designs[0].constraints
    point = paper.evaluate(PAPER, c, 3.2, 90.0)
    assert float(point["r_in_ohm"]) > 96.25
    assert not bool(point["meets Rin (52)"]) and not bool(point["feasible"])


def test_loader_names_what_is_missing_or_garbled(tmp_path):
    with pytest.raises(paper.PaperError, match="no such fixture"):
        paper.load(tmp_path / "absent.toml")
    text = paper.FIXTURE.read_text()
    for old, new, message in (("n = 1.5\n", "", "no n"),
                              ("vt0_v = 0.38", 'vt0_v = "0.38"', "not a number"),
                              ("[design.low_noise.results]", "[design.low_noise.other]",
                               "constraints and results")):
        with pytest.raises(paper.PaperError, match=message):
            paper.load(edited(tmp_path, text, old, new))


def test_cli_prints_both_columns_and_fails_on_a_missing_fixture(capsys, tmp_path):
    assert cli.main(["paper"]) == 0
    out = capsys.readouterr().out
    assert "high_bandwidth (Tables 2 and 3)" in out and "low_noise (Tables 4 and 5)" in out
    assert "grid search of FoM2" in out
    assert cli.main(["paper", "--fixture", str(tmp_path / "absent.toml")]) == 1
