"""The stage model against ngspice on the schematic at two points that are not the one its
terms were found on (DR24): the design map's pick (Wn 70 um, R 450 ohm) and the pick at Wn 50 um
and R 500 ohm."""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies" / "accuracy"))

import compare  # noqa: E402
from semblance import ekv, model, optimise  # noqa: E402

PICK = ROOT / "tests" / "cases" / "accuracy_pick.op.toml"
AWAY = ROOT / "tests" / "cases" / "accuracy_away.op.toml"
FBB = ROOT / "tests" / "cases" / "accuracy_fbb.op.toml"
CORNERS = ("tt", "ss_hot")
FIGURES = tuple(compare.TARGETS)

DEEP_MATCH = ("listed miss: the pick's match is deep (S11 near -17 dB at tt), where 1-2% of Rin "
              "moves S11 by 0.2-0.3 dB; the model is 0.30 dB above ngspice, past 0.2 dB")
BODY_BIAS = ("listed miss: with forward body bias the model's least gain is 0.13 dB (tt) and "
             "0.37 dB (ss_hot) above ngspice once gm/ID, gds/ID and VDsat follow VBS; the rest is "
             "not found, and the map adds it from params/fbb_model_error.toml")


@pytest.fixture(scope="module")
def runs(req, tmp_path_factory):
    """ngspice and the model at both points and corners, once."""
    cs = optimise.corners(ekv.load(optimise.PARAMS), req)
    gates = optimise.gate_networks(cs, req, model.Allowances.none())
    compare.GATES.clear()
    compare.GATES.update(gates)
    by_name = {c.name: c for c in req.corner}
    out = {}
    for point in (PICK, AWAY, FBB):
        predicted = compare.predict(point, list(CORNERS), req)
        for name in CORNERS:
            simulated = compare.simulate(point, by_name[name],
                                         tmp_path_factory.mktemp(f"{point.stem}_{name}"))
            out[point.name.split(".")[0], name] = (predicted[name], simulated)
    return out, gates


MISSED = {("accuracy_pick", "tt"): ("s11_max_db",), ("accuracy_pick", "ss_hot"): (),
          ("accuracy_away", "tt"): (), ("accuracy_away", "ss_hot"): (),
          ("accuracy_fbb", "tt"): ("gain_min_db",), ("accuracy_fbb", "ss_hot"): ("gain_min_db",)}


def _cases():
    for (point, corner), missed in MISSED.items():
        reason = BODY_BIAS if point == "accuracy_fbb" else DEEP_MATCH
        for figure in FIGURES:
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if figure in missed else []
            yield pytest.param(point, corner, figure, marks=marks, id=f"{point}-{corner}-{figure}")


@pytest.mark.parametrize("point, corner, figure", list(_cases()))
def test_the_map_meets_each_target_at_both_points(runs, point, corner, figure):
    predicted, simulated = runs[0][point, corner]
    assert figure not in compare.misses(predicted, simulated), (predicted[figure], simulated[figure])


@pytest.mark.parametrize("point, corner", list(MISSED))
def test_the_generators_stack_current_is_the_schematics(runs, point, corner):
    # the generator's error fitted on params/generator_current.toml's grid (DR25's law)
    predicted, simulated = runs[0][point, corner]
    assert simulated["i_core_a"] / predicted["i_core_a"] == pytest.approx(1, abs=0.01)


@pytest.mark.parametrize("name, kind, limit", [(k, *v) for k, v in compare.TARGETS.items()])
@pytest.mark.parametrize("sign", [+1, -1])
def test_each_target_flips_just_past_its_limit(name, kind, limit, sign):
    base = {"gain_min_db": 9.0, "nf_db": 6.0, "s11_max_db": -11.0, "r_in_ohm": 80.0}
    inside, past = dict(base), dict(base)
    if kind == "db":
        inside[name] += sign * (limit - 1e-6)
        past[name] += sign * (limit + 1e-6)
    else:
        inside[name] *= 1 + sign * (limit - 1e-6)
        past[name] *= 1 + sign * (limit + 1e-6)
    assert compare.misses(base, inside) == {}
    assert list(compare.misses(base, past)) == [name]


@pytest.mark.parametrize("broken", [None, float("nan")])
def test_a_missing_or_garbled_figure_fails(broken):
    base = {"gain_min_db": 9.0, "nf_db": 6.0, "s11_max_db": -11.0, "r_in_ohm": 80.0}
    bad = dict(base, nf_db=broken) if broken is not None else {k: v for k, v in base.items() if k != "nf_db"}
    with pytest.raises(compare.AccuracyError, match="nf_db"):
        compare.misses(base, bad)
    with pytest.raises(compare.AccuracyError, match="nf_db"):
        compare.misses(bad, base)


def test_a_garbled_noise_output_fails(tmp_path):
    from semblance import spice
    with pytest.raises(spice.SpiceError, match="nf_db"):
        spice.parse("i_stack_a = 5e-4\nnf_db = nan\n", ["i_stack_a", "nf_db"], "case")
    with pytest.raises(spice.SpiceError, match="no line for nf_db"):
        spice.parse("i_stack_a = 5e-4\n", ["i_stack_a", "nf_db"], "case")


@pytest.fixture(scope="module")
def passives(req, tmp_path_factory):
    """The stack current at the passives corners, model and schematic, at the block's point
    and the pick (DR25). The generator's error is a fit on a grid around the block's point
    (params/generator_current.toml); the pick lies past the grid's widest Wn."""
    cs = optimise.corners(ekv.load(optimise.PARAMS), req)
    compare.GATES.clear()
    compare.GATES.update(optimise.gate_networks(cs, req, model.Allowances.none()))
    by_name = {c.name: c for c in req.corner}
    names = [c.name for c in req.corner if not c.binding and c.res != {"ss": "wcs", "ff": "bcs"}[c.process]]
    out = {}
    for point in (ROOT / "designs" / "uwb_lna.op.toml", PICK):
        predicted = compare.predict(point, names, req)
        for name in names:
            got = compare.simulate(point, by_name[name], tmp_path_factory.mktemp(name))
            out[point.name.split(".")[0], name] = (predicted[name]["i_core_a"], got["i_core_a"])
    return out


@pytest.mark.parametrize("point, corner", [
    ("uwb_lna", "ss_hot_res_bcs"), ("uwb_lna", "ff_cold_res_wcs"),
    ("accuracy_pick", "ss_hot_res_bcs"), ("accuracy_pick", "ff_cold_res_wcs")])
def test_the_bias_law_at_the_passives_corners_holds_the_schematics_current(passives, point, corner):
    predicted, simulated = passives[point, corner]
    assert simulated / predicted == pytest.approx(1, abs=0.03), (predicted, simulated)


@pytest.mark.parametrize("corner, mos, res_cap, temp_c", [
    ("tt", "tt", "typ", 27), ("ss_hot", "ss", "wcs", 125), ("ff_cold", "ff", "bcs", -40)])
def test_each_devices_room_over_vdsat_is_the_kits(req, tmp_path, corner, mos, res_cap, temp_c):
    # the model's VDS - VDsat at the block's point against VDS - vdss of PSP on its schematic
    from test_crossings import run_corner
    got = run_corner(tmp_path, mos, res_cap, temp_c, point=ROOT / "designs" / "uwb_lna.op.toml")
    cs = {c.name: c for c in optimise.corners(ekv.load(optimise.PARAMS), req)}
    gates = optimise.gate_networks(tuple(cs.values()), req, model.Allowances.none())
    op = compare.oppoint.load(ROOT / "designs" / "uwb_lna.op.toml")
    points = optimise.built_at(op, cs["tt"], req, model.Allowances.none(), gates)
    f = model.evaluate(points, cs[corner], "held_gm_rppd", req, model.Allowances.none(),
                       gates=gates[corner])
    assert f["vds_margin_n_v"][0] * 1e3 == pytest.approx(got["mn_vds_margin_mv"], abs=15)
    assert f["vds_margin_p_v"][0] * 1e3 == pytest.approx(got["mp_vds_margin_mv"], abs=15)
