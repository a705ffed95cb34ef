"""The design map: its constraints at their limits, its picks, an infeasible request, and its
prediction at the first point against the schematic."""

import re
from dataclasses import replace

import numpy as np
import pytest

from conftest import FIRST_POINT, ROOT, edited, run_case, write_cell
from semblance import cli, ekv, model, optimise, oppoint, request
from test_crossings import run_corner

REQUEST = ROOT / "designs" / "uwb_tag.toml"


def figures(**values):
    base = {"s11_max_db": -12.0, "gain_min_db": 12.0, "nf_db": 4.0, "power_w": 1e-3, "compliant": 1.0}
    base.update(values)
    return {k: np.array([v]) for k, v in base.items()}


RESIDUAL = {"s11_max_db": 0.5, "gain_min_db": -1.2, "nf_db": 2.0}


@pytest.mark.parametrize("row, inside, outside", [
    ("s11_max_db", -10.5 - 1e-6, -10.5 + 1e-6),
    ("gain_min_db", 11.2 + 1e-6, 11.2 - 1e-6),
    ("nf_db", 4.5 - 1e-6, 4.5 + 1e-6),
    ("power_w", 2e-3 - 1e-9, 2e-3 + 1e-9),
])
def test_each_row_flips_just_past_its_limit_after_the_residual(req, row, inside, outside):
    assert optimise.meets(figures(**{row: inside}), RESIDUAL, req.spec)[0]
    assert not optimise.meets(figures(**{row: outside}), RESIDUAL, req.spec)[0]
    # without the residual the same points fall on the other side for the margin rows
    if row != "power_w":
        assert optimise.meets(figures(**{row: outside}), {}, req.spec)[0]


def test_a_stack_that_does_not_comply_is_never_feasible(req):
    assert not optimise.meets(figures(compliant=0.0), {}, req.spec)[0]


def test_shortfall_is_the_worst_rows_miss(req):
    assert optimise.shortfall(figures(), RESIDUAL, req.spec)[0] == 0.0
    got = optimise.shortfall(figures(gain_min_db=10.0, nf_db=4.7), RESIDUAL, req.spec)[0]
    assert got == pytest.approx(1.2)  # gain 10 - 1.2 against 10, NF 6.7 against 6.5


def test_best_takes_unequal_values_in_either_order():
    assert optimise.best(np.array([2.0, 3.0]), np.array([True, True])) == 1
    assert optimise.best(np.array([3.0, 2.0]), np.array([True, True])) == 0
    assert optimise.best(np.array([5.0, 3.0]), np.array([False, True])) == 1
    with pytest.raises(optimise.DesignError, match="usable"):
        optimise.best(np.array([1.0]), np.array([False]))


def tiny_map(gains: dict[str, list[float]]) -> optimise.Map:
    """Two single-stage points at two binding corners with the given least gains."""
    n = 2
    meta = {"body": np.array(["ac"] * n, dtype=object), "law": np.array([optimise.PICK_LAWS[0]] * n, dtype=object),
            "pn_scale": np.ones(n),
            "stages": np.ones(n), "w_n_m": np.full(n, 40e-6), "w_p_m": np.full(n, 80e-6),
            "l_m": np.full(n, 0.13e-6)}
    corner = lambda name: optimise.Corner(name, True, 27.0, {}, {}, 1.0, 1.0)
    figures = {name: {"s11_max_db": np.full(n, -12.0), "gain_min_db": np.array(g),
                      "nf_db": np.full(n, 5.0), "power_w": np.full(n, 1e-3),
                      "compliant": np.ones(n), "f_high_hz": np.full(n, 8e9)}
               for name, g in gains.items()}
    return optimise.Map(meta, figures, tuple(corner(c) for c in gains),
                        {c: {} for c in gains}, {}, {})


def pick_of(req, a: dict, b: dict, b_first: bool) -> tuple[int, bool, float, int]:
    """The pick among points a and b in the given order, and b's index."""
    points = [b, a] if b_first else [a, b]
    m = tiny_map({c: [p[c] for p in points] for c in ("tt", "ss_hot")})
    return (*optimise.pick(m, req.spec), points.index(b))


@pytest.mark.parametrize("b_first", [False, True])
def test_the_pick_judges_each_point_by_its_worst_corner(req, b_first):
    # point a is better at tt but misses at ss_hot; point b meets both
    k, met, miss, b = pick_of(req, {"tt": 12.0, "ss_hot": 9.5}, {"tt": 10.8, "ss_hot": 10.2}, b_first)
    assert met and miss == 0.0 and k == b


@pytest.mark.parametrize("b_first", [False, True])
def test_a_bias_law_that_is_not_built_is_never_picked(req, b_first):
    points = [{"tt": 12.0, "ss_hot": 11.0}, {"tt": 10.8, "ss_hot": 10.2}]
    m = tiny_map({c: [p[c] for p in points[::-1 if b_first else 1]] for c in ("tt", "ss_hot")})
    better = 1 if b_first else 0
    m.meta["law"][better] = "held_current"
    k, met, _ = optimise.pick(m, req.spec)
    assert met and k == 1 - better
    assert optimise.pick(m, req.spec, laws=optimise.LAWS)[0] == better


@pytest.mark.parametrize("b_first", [False, True])
def test_two_held_points_are_judged_by_their_worst_corner(req, b_first):
    # both points hold S11 and NF, so the held rule picks the greater least gain
    k, met, miss, b = pick_of(req, {"tt": 12.0, "ss_hot": 9.5}, {"tt": 9.7, "ss_hot": 10.5}, b_first)
    assert not met and k == b and miss == pytest.approx(0.3)


@pytest.mark.parametrize("b_first", [False, True])
def test_without_a_held_point_the_pick_is_the_least_worst_row_miss(req, b_first):
    # S11 at tt misses by 0.1 dB on both, so neither holds; a's worst row misses by 0.5 dB
    # (gain at ss_hot), b's by 0.3 dB
    a, b = {"tt": 12.0, "ss_hot": 9.5}, {"tt": 9.7, "ss_hot": 10.5}
    points = [b, a] if b_first else [a, b]
    m = tiny_map({c: [p[c] for p in points] for c in ("tt", "ss_hot")})
    m.figures["tt"]["s11_max_db"][:] = -9.9
    assert not optimise.holds(m, req.spec).any()
    k, met, miss = optimise.pick(m, req.spec)
    assert not met and k == points.index(b) and miss == pytest.approx(0.3)


@pytest.mark.parametrize("b_first", [False, True])
def test_the_held_pick_takes_s11_met_with_less_gain(req, b_first):
    # a misses S11 at ss_hot with more gain, b meets it with less; neither meets the gain row
    a, b = {"tt": 9.8, "ss_hot": 9.6}, {"tt": 9.0, "ss_hot": 8.8}
    points = [b, a] if b_first else [a, b]
    m = tiny_map({c: [p[c] for p in points] for c in ("tt", "ss_hot")})
    m.figures["ss_hot"]["s11_max_db"][points.index(a)] = -9.5
    k, met, miss = optimise.pick(m, req.spec)
    assert k == points.index(b) and not met and miss == pytest.approx(1.2)
    assert optimise.holds(m, req.spec).tolist() == [p is b for p in points]


@pytest.mark.parametrize("b_first", [False, True])
def test_the_held_pick_takes_the_greater_least_gain(req, b_first):
    # both hold S11 and NF; b's least gain (9.3 at ss_hot) beats a's (9.1 at tt)
    a, b = {"tt": 9.1, "ss_hot": 9.9}, {"tt": 9.5, "ss_hot": 9.3}
    points = [b, a] if b_first else [a, b]
    k, met, miss = optimise.pick(tiny_map({c: [p[c] for p in points] for c in ("tt", "ss_hot")}),
                                 req.spec)
    assert k == points.index(b) and not met and miss == pytest.approx(0.7)


def test_residuals_are_measured_minus_predicted_and_need_every_binding_corner():
    measured = {"tt": {"s11_max_db": -11.0, "gain_min_db": 9.0, "nf_db": 5.5}}
    predicted = {"tt": {"s11_max_db": -12.0, "gain_min_db": 10.0, "nf_db": 4.0}}
    assert optimise.residuals(measured, predicted, ("tt",)) == {
        "tt": {"s11_max_db": 1.0, "gain_min_db": -1.0, "nf_db": 1.5}}
    with pytest.raises(optimise.DesignError, match="ss_hot"):
        optimise.residuals(measured, predicted, ("tt", "ss_hot"))


def test_measured_file_refuses_garbled_figures(tmp_path):
    text = optimise.MEASURED.read_text()
    for old, new, message in (("nf_db = 5.57", 'nf_db = "5.57"', "not a number"),
                              ('name = "ss_hot"', 'name = "tt"', "name of its own")):
        with pytest.raises(optimise.DesignError, match=message):
            optimise.load_measured(edited(tmp_path, text, old, new))


def test_the_measured_file_names_its_built_point(tmp_path):
    assert optimise.measured_op_file() == ROOT / "designs" / "second_layout.op.toml"
    text = optimise.MEASURED.read_text()
    with pytest.raises(optimise.DesignError, match="op_file"):
        optimise.measured_op_file(edited(tmp_path, text, 'op_file = "designs/second_layout.op.toml"', ""))


def test_an_unknown_law_or_body_is_refused(req, corners):
    points = optimise.built_points(oppoint.load(FIRST_POINT))
    with pytest.raises(model.ModelError, match="bias law"):
        optimise.evaluate(points, corners[0], "held_hope", req, optimise.Allowances.none())
    with pytest.raises(model.ModelError, match="body"):
        optimise.evaluate(replace(points, body="floating"), corners[0], "held_gates", req,
                          optimise.Allowances.none())


def test_prediction_at_the_first_point_meets_the_schematic_at_tt(tmp_path, req, corners):
    # the map without allowances against ngspice on the first point's schematic
    op, cell = write_cell(tmp_path)
    got = optimise.evaluate(optimise.built_points(op), corners[0], "held_gates", req,
                            optimise.Allowances.none())
    schematic = run_case(tmp_path, "rin_gm_tt.sp", cell, ["gm_in_s", "i_stack_a", "r_in_ohm"])
    sparam = run_corner(tmp_path, "tt", "typ", 27)
    assert got["r_in_ohm"][0] == pytest.approx(schematic["r_in_ohm"], rel=0.15)
    assert got["gm_in_s"][0] == pytest.approx(schematic["gm_in_s"], rel=0.15)
    assert abs(got["gain_min_db"][0] - sparam["gain_min_db"]) <= 1.0, (got["gain_min_db"], sparam)


def test_an_infeasible_request_exits_non_zero_with_each_rows_best(tmp_path, capsys):
    text = REQUEST.read_text()
    assert "gain_min_db = 10.0" in text
    strict = tmp_path / "strict.toml"
    strict.write_text(text.replace("gain_min_db = 10.0", "gain_min_db = 20.0"))
    assert cli.main(["design", str(strict), "--out-dir", str(tmp_path / "design"), "--no-plot"]) == 1
    out = capsys.readouterr()
    assert "best figure of each row at each corner" in out.out
    assert "no point meets every binding row" in out.err
    made = oppoint.load(tmp_path / "design" / "op.toml")
    assert made.prediction["met"] is False and made.prediction["shortfall_db"] > 0


def _nf_pair(tmp_path, req, corners):
    op, cell = write_cell(tmp_path)
    got = optimise.evaluate(optimise.built_points(op), corners[0], "held_gates", req,
                            optimise.Allowances.none())
    return got["nf_db"][0], run_case(tmp_path, "nf_tt.sp", cell, ["nf_db"])["nf_db"]


def test_nf_of_the_map_at_the_first_point_is_within_a_factor_of_1_5_of_ngspice(tmp_path, req, corners):
    predicted, simulated = _nf_pair(tmp_path, req, corners)
    assert 1 / 1.5 <= 10 ** ((predicted - simulated) / 10) <= 1.5, (predicted, simulated)


def test_nf_of_the_map_at_the_first_point_is_within_1_db_of_ngspice(tmp_path, req, corners):
    predicted, simulated = _nf_pair(tmp_path, req, corners)
    assert abs(predicted - simulated) <= 1.0, (predicted, simulated)


# a small grid around the pick, so a whole run takes about a second
SMALL_GRID = {"IC_GRID": (1.5, 2.3, 4.0), "W_N_GRID_M": (45e-6,), "R_GRID_OHM": (620.0,),
              "C_1_GRID_F": (10e-12,), "FBB_GRID_V": ((0.2, 0.4),), "PN_FREE": (0.8,),
              "CS_W_M": (40e-6,), "CS_R_OHM": (450.0,), "CS_IC": (3.0,)}


@pytest.fixture
def small_grid(monkeypatch):
    for name, value in SMALL_GRID.items():
        monkeypatch.setattr(optimise, name, value)


def small_map(req) -> optimise.Map:
    return optimise.design_map(req, ekv.load(optimise.PARAMS), optimise.load_allowances(),
                               optimise.load_measured(), oppoint.load(optimise.measured_op_file()))


def with_l_min(tmp_path, l_min_m: float) -> request.DesignRequest:
    return request.load(edited(tmp_path, REQUEST.read_text(), "l_min_m = 0.13e-6",
                               f"l_min_m = {l_min_m!r}"))


@pytest.mark.parametrize("l_min_m, kept", [
    (0.13e-6, (0.13e-6, 0.18e-6)),
    (0.131e-6, (0.18e-6,)),
    (0.18e-6, (0.18e-6,)),
    (0.181e-6, ()),
])
def test_the_grid_keeps_the_lengths_at_or_above_the_least(tmp_path, l_min_m, kept):
    assert optimise.L_GRID_M == (0.13e-6, 0.18e-6)
    req = with_l_min(tmp_path, l_min_m)
    if kept:
        assert optimise.lengths(req) == kept
    else:
        with pytest.raises(request.RequestError, match="transistor.l_min_m: 0.181 um leaves no "
                           r"length of the map's grid \(0.13, 0.18 um\)"):
            optimise.lengths(req)


def test_the_shortest_kept_length_comes_first_in_either_grid_order(tmp_path, monkeypatch):
    req = with_l_min(tmp_path, 0.13e-6)
    monkeypatch.setattr(optimise, "L_GRID_M", (0.18e-6, 0.13e-6))
    assert optimise.lengths(req) == (0.13e-6, 0.18e-6)


def test_a_least_length_past_the_grid_stops_the_design_step(tmp_path, capsys):
    path = edited(tmp_path, REQUEST.read_text(), "l_min_m = 0.13e-6", "l_min_m = 0.181e-6")
    assert cli.main(["design", str(path), "--out-dir", str(tmp_path / "design"), "--no-plot"]) == 1
    assert f"semblance design: {path}: transistor.l_min_m: 0.181 um" in capsys.readouterr().err
    assert not (tmp_path / "design").exists()


def test_a_least_length_of_0_18_um_gives_a_pick_at_0_18_um(tmp_path, small_grid):
    full = small_map(request.load(REQUEST))
    assert set(full.meta["l_m"]) == {0.13e-6, 0.18e-6}
    assert full.meta["l_m"][optimise.pick(full, request.load(REQUEST).spec)[0]] == 0.13e-6

    req = with_l_min(tmp_path, 0.18e-6)
    m = small_map(req)
    assert set(m.meta["l_m"]) == {0.18e-6}
    k, met, miss = optimise.pick(m, req.spec)
    assert m.meta["l_m"][k] == 0.18e-6
    optimise.write_op(m, k, met, miss, oppoint.load(optimise.measured_op_file()), req,
                      tmp_path / "op.toml", "# test")
    assert oppoint.load(tmp_path / "op.toml").core.l_m == pytest.approx(0.18e-6)


# printed figures: a name, a number and then its unit
FIGURE = re.compile(r"\b(s11|gain|nf|power) (-?\d+\.\d+)(.{0,3})")


@pytest.mark.parametrize("no_plot", [False, True])
def test_the_design_step_prints_every_figure_with_its_unit(tmp_path, capsys, small_grid, no_plot):
    out_dir = tmp_path / "design"
    argv = ["design", str(REQUEST), "--out-dir", str(out_dir), "--op", str(tmp_path / "op.toml")]
    assert cli.main(argv + (["--no-plot"] if no_plot else [])) == 1
    out = capsys.readouterr().out
    shown = FIGURE.findall(out)
    assert {name for name, _, _ in shown} == {"s11", "gain", "nf", "power"}
    for name, value, unit in shown:
        assert unit == (" mW" if name == "power" else " dB"), (name, value, unit)
    assert "power_w" not in out and "_db" not in out
    assert "each row's best from its own point (a line is not one point)" in out

    closing = out.rstrip().splitlines()[-1]
    assert closing.startswith("design: ")
    assert closing.endswith(f"{out_dir / 'map.toml'}" if no_plot else f"{out_dir / 'map.png'}")
    assert (out_dir / "map.png").exists() != no_plot


def plot_map() -> optimise.Map:
    """Three points of one size at ICs 4, 1 and 2: the first meets every row at every corner,
    the second misses gain at the binding corners (after the residual), the third has a stack
    that does not comply at tt and too much power at ff_hot."""
    n = 3
    meta = {"l_m": np.full(n, 0.13e-6), "body": np.array(["ac"] * n, dtype=object),
            "vbs_n_v": np.zeros(n), "vbs_p_v": np.zeros(n), "pn_scale": np.ones(n),
            "law": np.array(["held_gm_rppd"] * n, dtype=object), "stages": np.ones(n),
            "cs_w_m": np.zeros(n), "cs_r_ohm": np.zeros(n), "cs_ic": np.zeros(n),
            "ic_tt": np.array([4.0, 1.0, 2.0]), "w_n_m": np.full(n, 45e-6),
            "w_p_m": np.full(n, 83e-6), "r_ohm": np.full(n, 620.0), "c_1_f": np.full(n, 10e-12)}

    def at(gain, compliant, power):
        return {"s11_max_db": np.full(n, -14.0), "gain_min_db": np.array(gain),
                "nf_db": np.full(n, 3.0), "power_w": np.array(power),
                "compliant": np.array(compliant)}

    figures = {"tt": at([14.0, 12.5, 14.0], [1.0, 1.0, 0.0], [1e-3] * 3),
               "ss_hot": at([13.5, 12.8, 13.5], [1.0, 1.0, 1.0], [1e-3] * 3),
               "ff_hot": at([14.0, 12.5, 14.0], [1.0, 1.0, 1.0], [1e-3, 1e-3, 2e-3])}
    residual = {"s11_max_db": 0.5, "gain_min_db": -1.0, "nf_db": 1.0}
    corners = (optimise.Corner("tt", True, 27.0, {}, {}, 1.0, 1.0),
               optimise.Corner("ss_hot", True, 125.0, {}, {}, 1.0, 1.0),
               optimise.Corner("ff_hot", False, 125.0, {}, {}, 1.0, 1.0))
    return optimise.Map(meta, figures, corners, {"tt": residual, "ss_hot": residual}, {}, {})


def test_the_map_plot_draws_the_limits_the_pick_and_which_points_meet_the_rows():
    req = request.load(ROOT / "tests" / "cases" / "request_6_8ghz.toml")
    m = plot_map()
    assert optimise.feasible(m, req.spec).tolist() == [True, False, False]
    fig = optimise.figure(m, req, (0, True, 0.0), "test")
    try:
        axes = fig.axes
        assert [ax.get_ylabel() for ax in axes] == [
            "least gain, 6-8 GHz (dB)", "worst S11, 6-8 GHz (dB)", "NF at 7 GHz (dB)", "power (mW)"]
        drawn = [{line.get_gid(): line for line in ax.get_lines()} for ax in axes]
        for ax, lines, limit in zip(axes, drawn, (12.0, -12.0, 5.0, 1.5)):
            assert list(lines["limit"].get_ydata()) == [limit, limit]
            for corner in ("tt", "ss_hot", "ff_hot"):
                assert list(lines[f"pick:{corner}"].get_xdata()) == [4.0]
            assert list(lines["meets:tt"].get_xdata()) == [4.0]
            assert list(lines["misses:tt"].get_xdata()) == [1.0, 2.0]
            assert list(lines["meets:ss_hot"].get_xdata()) == [2.0, 4.0]
            assert list(lines["meets:ff_hot"].get_xdata()) == [1.0, 4.0]
            assert lines["misses:tt"].get_markerfacecolor() == "none"
            assert lines["meets:tt"].get_markerfacecolor() != "none"
            feasible = [line for line in ax.get_lines() if line.get_gid() == "feasible"]
            assert [list(line.get_xdata()) for line in feasible] == [[4.0, 4.0]]
        # the residual is added at a binding corner and not at a crossing
        assert list(drawn[0]["pick:tt"].get_ydata()) == [13.0]
        assert list(drawn[0]["pick:ff_hot"].get_ydata()) == [14.0]
        assert list(drawn[3]["pick:tt"].get_ydata()) == [1.0]
        assert "3.1-5 GHz" not in " ".join(ax.get_ylabel() for ax in axes)
    finally:
        import matplotlib.pyplot as plt
        plt.close(fig)
