"""The stage model against ngspice on the schematic at two points that are not the one its
terms were found on (DR24): the design map's pick and the pick at Wn 50 um and R 500 ohm."""

import sys
from dataclasses import replace

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "studies" / "accuracy"))

import compare  # noqa: E402
from semblance import ekv, model, optimise, request  # noqa: E402

PICK = ROOT / "tests" / "cases" / "accuracy_pick.op.toml"
AWAY = ROOT / "tests" / "cases" / "accuracy_away.op.toml"
CORNERS = ("tt", "ss_hot")
FIGURES = tuple(compare.TARGETS)

# Model minus ngspice at these points is set by the generator's stack current: its replica
# holds MQP's VSD at the loop's node, not at X - I R, so the replica error moves with I R
# (5.8% at the block's point, 15 to 17% here). With the schematic's current the same model
# comes within 0.05 dB of gain and NF (test_..._with_the_schematics_current).
GENERATOR = ("listed miss: the generator's stack current, which the map carries as its error "
             "at the block's point (5.8%), is {:.1%} higher on the schematic here")


@pytest.fixture(scope="module")
def req():
    return request.load(ROOT / "designs" / "uwb_tag.toml")


@pytest.fixture(scope="module")
def runs(req, tmp_path_factory):
    """ngspice and the model at both points and corners, once."""
    cs = optimise.corners(ekv.load(optimise.PARAMS), req)
    gates = optimise.gate_networks(cs, req, model.Allowances.none())
    compare.GATES.clear()
    compare.GATES.update(gates)
    by_name = {c.name: c for c in req.corner}
    out = {}
    for point in (PICK, AWAY):
        predicted = compare.predict(point, list(CORNERS), req)
        for name in CORNERS:
            simulated = compare.simulate(point, by_name[name],
                                         tmp_path_factory.mktemp(f"{point.stem}_{name}"))
            out[point.name.split(".")[0], name] = (predicted[name], simulated)
    return out, gates


# measured on 2026-12-23: (ngspice / model current, and which targets miss at the map's current)
SCHEMATIC_CURRENT = {("accuracy_pick", "tt"): 1.088, ("accuracy_pick", "ss_hot"): 1.103,
                     ("accuracy_away", "tt"): 1.103, ("accuracy_away", "ss_hot"): 1.119}
MISSED = {("accuracy_pick", "tt"): ("gain_min_db", "nf_db", "s11_max_db"),
          ("accuracy_pick", "ss_hot"): ("gain_min_db", "nf_db", "s11_max_db", "r_in_ohm"),
          ("accuracy_away", "tt"): ("gain_min_db", "nf_db", "s11_max_db", "r_in_ohm"),
          ("accuracy_away", "ss_hot"): ("gain_min_db", "nf_db", "s11_max_db", "r_in_ohm")}


def _cases():
    for (point, corner), ratio in SCHEMATIC_CURRENT.items():
        for figure in FIGURES:
            marks = ([pytest.mark.xfail(strict=True, reason=GENERATOR.format(ratio - 1))]
                     if figure in MISSED[point, corner] else [])
            yield pytest.param(point, corner, figure, marks=marks, id=f"{point}-{corner}-{figure}")


@pytest.mark.parametrize("point, corner, figure", list(_cases()))
def test_the_map_meets_each_target_at_both_points(runs, point, corner, figure):
    predicted, simulated = runs[0][point, corner]
    assert figure not in compare.misses(predicted, simulated), (predicted[figure], simulated[figure])


@pytest.mark.parametrize("point, corner", list(SCHEMATIC_CURRENT))
def test_the_generators_current_is_what_the_model_misses(runs, point, corner):
    predicted, simulated = runs[0][point, corner]
    assert simulated["i_core_a"] / predicted["i_core_a"] == pytest.approx(
        SCHEMATIC_CURRENT[point, corner], abs=0.01)


def _with_current(runs, req, point, corner):
    """The model at a point with the generator's error set to the schematic's current."""
    predicted, simulated = runs[0][point, corner]
    gates = runs[1]
    ratio = simulated["i_core_a"] / predicted["i_core_a"]
    compare.GATES.clear()
    compare.GATES.update({k: replace(v, current_ratio=v.current_ratio * (ratio if k == corner else 1.0))
                          for k, v in gates.items()})
    try:
        again = compare.predict(PICK if point == "accuracy_pick" else AWAY, [corner], req)[corner]
    finally:
        compare.GATES.clear()
        compare.GATES.update(gates)
    return again, simulated


@pytest.mark.parametrize("point, corner", [
    pytest.param("accuracy_pick", "tt", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: S11 -17.77 dB against -18.14 dB, 0.37 dB at a deep "
        "match (Rin 62 ohm), past 0.2 dB")),
    pytest.param("accuracy_pick", "ss_hot", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: S11 -14.95 dB against -15.25 dB, 0.30 dB, past 0.2 dB")),
    ("accuracy_away", "tt"), ("accuracy_away", "ss_hot")])
def test_with_the_schematics_current_every_target_is_met(runs, req, point, corner):
    again, simulated = _with_current(runs, req, point, corner)
    assert compare.misses(again, simulated) == {}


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
    and the pick (DR25). At the block's point the generator's error is read from
    params/gate_networks.toml at each corner, so it agrees there by construction; the pick is
    the case that tests the law."""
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
    pytest.param("accuracy_pick", "ss_hot_res_bcs", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the generator's error at the pick, the model's 693 uA "
        "against the schematic's 778 uA (12%)")),
    pytest.param("accuracy_pick", "ff_cold_res_wcs", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the generator's error at the pick, the model's 532 uA "
        "against the schematic's 573 uA (8%)"))])
def test_the_bias_law_at_the_passives_corners_holds_the_schematics_current(passives, point, corner):
    predicted, simulated = passives[point, corner]
    assert simulated / predicted == pytest.approx(1, abs=0.03), (predicted, simulated)
