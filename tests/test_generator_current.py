"""The generator's stack current over the grid: the reader, the fit and one rerun of a point."""

import re

import numpy as np
import pytest

from conftest import ROOT, edited
from semblance import ekv, generator_current as gc, model, oppoint, optimise, request

REQUEST = ROOT / "designs" / "uwb_tag.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")


@pytest.fixture(scope="module")
def grid():
    return gc.load(gc.PARAMS, CORNERS)


def test_the_committed_grid_reads_with_every_corner(grid):
    assert len(grid) == len(gc.IC_TT) * len(gc.R_OHM) * len(gc.W_N_M)
    assert all(g.i_stack_a["tt"] > 0 for g in grid)


@pytest.mark.parametrize("old, new, message", [
    (r"^tt = (\S+)$", 'tt = "{}"', "no stack current at tt"),
    (r"^tt = (\S+)$", "tt = -{}", "no stack current at tt"),
    (r"^ng_n = (\d+)$", "ng_n = {}.5", "not a finger count"),
    (r"^r_load_ohm = (\S+)$", "r_load_ohm = 0", "not a positive number"),
    (r'^op_file = "(\S+)"$', "op_file = 3", "does not name a point"),
])
def test_a_garbled_grid_fails(tmp_path, old, new, message):
    # the first line of its kind, whatever the committed grid holds there
    text = gc.PARAMS.read_text()
    found = re.search(old, text, re.M)
    assert found, old
    path = edited(tmp_path, text, found.group(0), new.format(found.group(1)))
    with pytest.raises(gc.GeneratorError, match=message):
        gc.load(path, CORNERS)


def test_a_missing_grid_fails(tmp_path):
    with pytest.raises(gc.GeneratorError, match="make generator-current"):
        gc.load(tmp_path / "none.toml", CORNERS)


def test_the_fit_recovers_its_own_law_and_refuses_a_dead_point():
    rng = np.random.default_rng(20261223)
    terms = np.stack([rng.uniform(2, 3, 20), rng.uniform(0.1, 0.4, 20), rng.uniform(-10, -9, 20)],
                     axis=-1)
    x = model.current_features(terms)
    truth = np.array([0.1, -0.05, -0.6, 0.01, 0.2, 0.0, 0.03])
    coefficients, worst = gc.fit(np.exp(x @ truth), x)
    assert np.allclose(coefficients, truth, atol=1e-9) and worst < 1e-9
    ratio = np.exp(x @ truth)
    ratio[3] = 0.0
    with pytest.raises(gc.GeneratorError, match="not a positive number"):
        gc.fit(ratio, x)


def test_a_grid_point_scales_widths_and_current_with_wn():
    op = oppoint.load(ROOT / "designs" / "uwb_lna.op.toml")
    p = gc.point(op, 2.0, 500.0, 60e-6, 6e-7)
    assert (p.core.ng_n, p.core.w_n_m, p.core.r_load_ohm) == (12, 60e-6, 500.0)
    assert p.core.w_p_m / p.core.w_n_m == pytest.approx(op.core.w_p_m / op.core.w_n_m, rel=0.01)
    assert p.core.i_core_a == pytest.approx(2.0 * 60e-6 / op.core.l_m * 6e-7)


def test_the_first_grid_point_reruns_to_its_committed_current(grid, tmp_path):
    req = request.load(REQUEST)
    tt = next(c for c in req.corner if c.name == "tt")
    got = gc.run_one(grid[0].op, tt, tmp_path)
    assert got == pytest.approx(grid[0].i_stack_a["tt"], rel=1e-3)


def test_the_map_holds_the_grid_within_one_percent_at_the_binding_corners():
    req = request.load(REQUEST)
    cs = optimise.corners(ekv.load(optimise.PARAMS), req)
    gates = optimise.gate_networks(cs, req, model.Allowances.none())
    grid = gc.load(gc.PARAMS, CORNERS)
    tt = cs[0]
    for g in grid[::5]:
        points = optimise.built_at(g.op, tt, req, model.Allowances.none(), gates)
        for c in cs[:3]:
            got = model.evaluate(points, c, "held_gm_rppd", req, model.Allowances.none(),
                                 gates=gates[c.name])["i_core_a"][0]
            assert got == pytest.approx(g.i_stack_a[c.name], rel=0.01), (c.name, g.op.core)
