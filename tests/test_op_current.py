"""ngspice .op of the schematic: the core current and the bias generator's against the models."""

import math

import numpy as np
import pytest
from conftest import BLOCK_POINT, ROOT, run_case, write_cell

from semblance import ekv, model, netlist, optimise, request, spice
from semblance.oppoint import load

TOLERANCE = 0.20  # docs/first-point.md: the hand calculation's core current within 20%
GENERATOR_TOLERANCE = 0.20  # the map's generator current, its own gates included
BRANCH_TOLERANCE = 0.10  # the generator's branch model fed the .op's reference and gates
REFERENCE_TOLERANCE = 0.15  # the reference's PTAT-over-rppd law
GENERATOR_CASE = ROOT / "tests" / "cases" / "op_generator.sp"
BINDING = ("tt", "ss_hot", "ff_cold")


@pytest.fixture(scope="module")
def req():
    return request.load(ROOT / "designs" / "uwb_tag.toml")


@pytest.fixture(scope="module")
def corners(req):
    return {c.name: c for c in optimise.corners(ekv.load(optimise.PARAMS), req)}


def within(measured: float, predicted: float, tolerance: float) -> bool:
    return abs(measured / predicted - 1) <= tolerance


@pytest.mark.parametrize("tolerance", [TOLERANCE, GENERATOR_TOLERANCE, BRANCH_TOLERANCE,
                                       REFERENCE_TOLERANCE])
def test_within_catches_a_factor_of_two(tolerance):
    i_a = 0.65e-3
    assert within(i_a * (1 + tolerance - 1e-3), i_a, tolerance)
    assert within(i_a * (1 - tolerance + 1e-3), i_a, tolerance)
    assert not within(i_a * (1 + tolerance + 1e-3), i_a, tolerance)
    assert not within(i_a * (1 - tolerance - 1e-3), i_a, tolerance)
    assert not within(2 * i_a, i_a, tolerance)
    assert not within(i_a / 2, i_a, tolerance)


def test_core_current_at_tt_matches_the_hand_calculation(tmp_path):
    op, cell = write_cell(tmp_path)
    got = run_case(tmp_path, "op_core_tt.sp", cell, ["i_stack_a", "i_stack_p_a", "i_vdd_a"])
    # one current flows through both core devices
    assert got["i_stack_a"] == pytest.approx(got["i_stack_p_a"], rel=1e-3)
    assert within(got["i_stack_a"], op.core.i_core_a, TOLERANCE), got
    # the dividers draw 2 x 40 uA beside the stack
    assert got["i_vdd_a"] - got["i_stack_a"] == pytest.approx(2 * op.bias.i_divider_a, rel=0.1)


# the bias generator's supply current
def test_generator_current_adds_up_its_branches():
    # reference 2 x 14 + 3, MK 28 and MD 20 / 5, GN's pull 30, GP's 20 twice (MM1, MM2)
    got = optimise.generator_current_a(14e-6, np.array(0.06), np.array(0.04), 2000.0)
    assert float(got) == pytest.approx(133e-6, rel=1e-9)
    # the top is counted once and the foot twice, so swapped margins differ
    swapped = optimise.generator_current_a(14e-6, np.array(0.04), np.array(0.06), 2000.0)
    assert float(swapped) == pytest.approx(133e-6 + 10e-6 + 2e-6, rel=1e-9)


@pytest.mark.parametrize("gn, gp, pulls_a", [(1e-3, -1e-3, 0.5e-6), (-1e-3, 1e-3, 1.1e-6),
                                             (-1e-3, -1e-3, 0.0)])
def test_a_gate_past_its_rail_draws_no_pull(gn, gp, pulls_a):
    still = 2 * 14e-6 + optimise.GEN_START_A + netlist.GEN_MIRROR * 14e-6
    got = optimise.generator_current_a(14e-6, np.array(gn), np.array(gp), 2000.0)
    assert float(got) == pytest.approx(still + pulls_a, rel=1e-9)


@pytest.mark.parametrize("i_ref_a, r_top_ohm", [(0.0, 2000.0), (-14e-6, 2000.0),
                                                (math.nan, 2000.0), (14e-6, 0.0),
                                                (14e-6, math.inf)])
def test_a_garbled_generator_input_fails(i_ref_a, r_top_ohm):
    with pytest.raises(model.ModelError, match="generator"):
        optimise.generator_current_a(i_ref_a, np.array(0.05), np.array(0.05), r_top_ohm)


def test_generator_model_matches_the_netlists_ratios():
    devices = {d.name: d for d in netlist.devices(load(BLOCK_POINT))}
    width = lambda name: devices[name].params["w"]
    assert width("MK") / width("MR1") == pytest.approx(netlist.GEN_MIRROR)
    assert width("MR3") == width("MR4")
    for pull in ("MC1", "MC2"):
        assert width(pull) / width("MD") == pytest.approx(netlist.GEN_PULL_OVER_ERROR)
    assert width("MM1") == width("MM2")


def test_the_reference_follows_temperature_over_rppd(corners):
    tt, hot, cold = corners["tt"], corners["ss_hot"], corners["ff_cold"]
    assert optimise.reference_a(tt) == pytest.approx(netlist.GEN_I_REF_A)
    assert optimise.reference_a(hot) == pytest.approx(
        netlist.GEN_I_REF_A * (125 + 273.15) / 300.15 / hot.r_scale)
    assert optimise.reference_a(hot) > optimise.reference_a(tt) > optimise.reference_a(cold)


def test_the_dividers_law_keeps_the_dividers_and_the_generators_law_the_generator(req, corners):
    block = load(BLOCK_POINT)
    tt = corners["tt"]
    points = optimise.built_at(block, tt, req, optimise.Allowances.none())
    dividers = optimise.evaluate(points, tt, "held_gates", req, optimise.Allowances.none())
    generator = optimise.evaluate(points, tt, "held_gm_rppd", req, optimise.Allowances.none())
    assert dividers["i_bias_a"][0] == pytest.approx(optimise.I_DIVIDERS_A)
    assert generator["i_bias_a"][0] > 100e-6
    for got in (dividers, generator):
        assert got["power_w"][0] == pytest.approx(
            (got["i_core_a"][0] + got["i_bias_a"][0]) * req.supply.vdd_v)


def _generator_op(tmp_path, corner: request.Corner) -> dict[str, float]:
    _, cell = write_cell(tmp_path, BLOCK_POINT)
    deck = GENERATOR_CASE.read_text()
    for key, value in {"{netlist}": str(cell), "{mos}": corner.process, "{res}": corner.res,
                       "{cap}": corner.cap, "{temp}": f"{corner.temp_c:g}"}.items():
        assert key in deck, key
        deck = deck.replace(key, value)
    return spice.run(deck, tmp_path / corner.name, ["i_vdd_a", "i_stack_a", "i_ref_a", "v_gn_v",
                                                    "v_gp_v", "i_limit_a"], timeout_s=120)


@pytest.mark.parametrize("name", BINDING)
def test_generator_current_of_the_map_matches_the_schematic(tmp_path, req, corners, name):
    # 2026-12-24, attempt 4's point, 3 kohm tops, whole - stack: 195.1, 220.2 and 223.2 uA
    # against the map's 208.1, 221.7 and 225.3 uA; fed the .op's own reference, limit and gates
    # the branches give 196.0, 220.6 and 222.4 uA (docs/design-map.md)
    op = load(BLOCK_POINT)
    corner = corners[name]
    got = _generator_op(tmp_path, next(c for c in req.corner if c.name == name))
    share = got["i_vdd_a"] - got["i_stack_a"]

    figures = optimise.built_figures(op, tuple(corners.values()), corners["tt"], req,
                                     optimise.load_allowances())[name]
    assert within(share, figures["i_bias_a"], GENERATOR_TOLERANCE), (share, figures["i_bias_a"])

    branches = optimise.generator_current_a(got["i_ref_a"], np.array(req.supply.vdd_v - got["v_gn_v"]),
                                            np.array(got["v_gp_v"]),
                                            op.bias.r_top_ohm * corner.r_scale, got["i_limit_a"],
                                            op.core.body == "fbb")
    assert within(share, float(branches), BRANCH_TOLERANCE), (share, float(branches))
    assert within(got["i_ref_a"], optimise.reference_a(corner), REFERENCE_TOLERANCE), got
