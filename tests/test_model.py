"""Each term of the stage model (src/semblance/model.py) against a small ngspice deck at one
point: the block's point at tt 27 C unless a test says otherwise."""

import re
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from conftest import ROOT, THIRD_POINT

from semblance import model, netlist, oppoint, optimise, request, spice, stage

sys.path.insert(0, str(ROOT / "studies" / "accuracy"))
import compare  # noqa: E402

WIDE_POINT = ROOT / "tests" / "cases" / "op_wide_n.toml"
WIRING = ROOT / "tests" / "cases" / "wiring_noise_ss_hot.toml"
F_HZ = np.array([0.5e9, 3.1e9, 4e9, 5e9])
AT_4G = 2
CORE = re.compile(r"(C1|CC)[A-Z]?|(RN|RP)\d*|MN|MP")
BODY_NETWORK = re.compile(r"CB[A-Z]?|RB\d*")
NOISE_NAMES = {"mn_channel": ["onoise_n.xcore.xmn.nsg13_lv_nmos"],
               "mp_channel": ["onoise_n.xcore.xmp.nsg13_lv_pmos"],
               "loads": ["onoise_n.xcore.xrn.nr1", "onoise_n.xcore.xrp.nr1"]}


@pytest.fixture(scope="module")
def gates(corners, req):
    return optimise.gate_networks(corners, req, model.Allowances.none())


# the core stage alone
def core_model(req, tt, body: str) -> dict:
    """The model's Z(X), gain and noise at F_HZ, no gate network and no wiring."""
    points = replace(model.points_of(oppoint.load(THIRD_POINT)), body=body)
    b = model.bias(points, tt, "held_gm_rppd", req)
    ss = model.small_signal(points, tt, b)
    nodes = model.node_capacitances(points, tt, model.Allowances.none())
    net = model.network(points, ss, nodes, req, F_HZ)
    result = model.band(net, req)
    f, shares = model.noise_factor(net, result, ss, nodes, points, req, tt.temp_c)
    gm = (ss.gm_n_s + ss.gm_p_s) / 2
    ro = 2 / (ss.gds_n_s + ss.gds_p_s)
    return {"v_gn_v": float(b.v_gn_v[0]), "v_gp_v": float(b.v_gp_v[0]), "i_a": float(b.i_a[0]),
            "r_x_ohm": result.z_x_ohm[0].real, "r_dc_ohm": float(stage.r_in_ohm(gm, nodes.r_n_ohm, ro)[0]),
            "gain_db": 20 * np.log10(2 * np.abs(result.h[0])), "nf_db": 10 * np.log10(f[0]),
            "shares": {k: float(v[0, AT_4G]) for k, v in shares.items()}}


def core_cell(run_dir: Path, body: str) -> Path:
    """The block's own MN, MP, loads, C_1 and C_c, with the gates brought out; RB and CB as the
    block draws them, or the wells tied to X."""
    op = oppoint.load(THIRD_POINT)
    lines = []
    for d in netlist.devices(op):
        if CORE.fullmatch(d.name) or (body == "ac" and BODY_NETWORK.fullmatch(d.name)):
            lines.append(d.line() if body == "ac" else d.line().replace(" BODY ", " X "))
    run_dir.mkdir(parents=True, exist_ok=True)
    cell = run_dir / "core.spice"
    cell.write_text("* the core of designs/third_layout.op.toml from netlist.devices()\n"
                    ".subckt core RFIN X OUT GN GP VDD VSS\n" + "\n".join(lines) + "\n.ends core\n")
    return cell


def run_core(run_dir: Path, case: str, body: str, figures: dict, names: list[str]) -> dict:
    deck = (ROOT / "tests" / "cases" / case).read_text()
    for key, value in (("{core}", str(core_cell(run_dir, body))),
                       ("{vgn}", f"{figures['v_gn_v']:.8g}"), ("{vgp}", f"{figures['v_gp_v']:.8g}")):
        deck = deck.replace(key, value)
    return spice.run(deck, run_dir / case.removesuffix(".sp"), names, timeout_s=60)


@pytest.fixture(scope="module")
def tied(req, corners):
    return core_model(req, corners[0], "source")


@pytest.fixture(scope="module")
def body_network(req, corners):
    return core_model(req, corners[0], "ac")


def noise_run(tmp_path_factory, body: str, figures: dict) -> dict:
    names = ["i_stack_a", "nf_db", "gain_4g_db", "onoise_rs"] + sum(NOISE_NAMES.values(), [])
    return run_core(tmp_path_factory.mktemp(f"noise_{body}"), "core_noise.sp", body, figures, names)


@pytest.fixture(scope="module")
def tied_spice(tmp_path_factory, tied):
    return noise_run(tmp_path_factory, "source", tied)


@pytest.fixture(scope="module")
def body_spice(tmp_path_factory, body_network):
    return noise_run(tmp_path_factory, "ac", body_network)


# 1. the nodal solve
@pytest.mark.parametrize("size", [4, 5])
def test_solve_matches_numpy_on_diagonally_dominant_systems(size):
    rng = np.random.default_rng(20261223 + size)
    for _ in range(3):
        a = rng.normal(size=(size, size)) + 1j * rng.normal(size=(size, size))
        a[(rng.random((size, size)) < 0.2) & ~np.eye(size, dtype=bool)] = 0.0
        a[np.diag_indices(size)] += 3 * size * (1 + 1j)
        b = rng.normal(size=size) + 1j * rng.normal(size=size)
        entries = {(i, j): np.full((1, 1), a[i, j]) for i in range(size) for j in range(size)
                   if a[i, j] != 0}
        got = model.solve(entries, size, {k: np.full((1, 1), b[k]) for k in range(size)})
        want = np.linalg.solve(a, b)
        assert np.allclose([got[k][0, 0] for k in range(size)], want, rtol=1e-12, atol=1e-14)


def test_solve_without_a_first_pivot_fails():
    entries = {(i, j): np.full((1, 1), 4.0 if i == j else 1.0) for i in range(4) for j in range(4)}
    del entries[(0, 0)]
    with pytest.raises(model.ModelError, match="node 0"):
        model.solve(entries, 4, {0: np.ones((1, 1))})


def test_solve_takes_a_missing_later_diagonal_as_zero():
    # elimination fills (2, 2) in before it is used as a pivot, so the system is solved
    a = np.full((4, 4), 1.0) + 3 * np.eye(4)
    a[2, 2] = 0.0
    entries = {(i, j): np.full((1, 1), a[i, j]) for i in range(4) for j in range(4) if a[i, j]}
    got = model.solve(entries, 4, {0: np.ones((1, 1))})
    assert np.allclose([got[k][0, 0] for k in range(4)], np.linalg.solve(a, [1, 0, 0, 0]))


@pytest.mark.parametrize("pivot", ["missing", "zero"])
def test_solve_without_a_usable_pivot_raises_model_error(pivot):
    entries = {(0, 1): np.ones((1, 1)), (1, 0): np.ones((1, 1)), (1, 1): np.ones((1, 1))}
    if pivot == "zero":
        entries[(0, 0)] = np.zeros((1, 1))
    with np.errstate(all="ignore"), pytest.raises(model.ModelError):
        model.solve(entries, 2, {0: np.ones((1, 1))})


# 2. Rin over the band with the output pole
def test_rin_over_the_band(tmp_path, tied):
    names = ["i_stack_a", "r_x_0g5_ohm", "r_x_3g1_ohm", "r_x_4g_ohm", "r_x_5g_ohm"]
    got = run_core(tmp_path, "core_zx.sp", "source", tied, names)
    r_spice = np.array([got[n] for n in names[1:]])
    assert got["i_stack_a"] == pytest.approx(tied["i_a"], rel=0.01)
    assert np.all(np.abs(tied["r_x_ohm"] / r_spice - 1) <= 0.03), (tied["r_x_ohm"], r_spice)

    # the DC form misses the output pole
    miss_dc = abs(tied["r_dc_ohm"] / r_spice[-1] - 1)
    miss_model = abs(tied["r_x_ohm"][-1] / r_spice[-1] - 1)
    assert miss_dc > miss_model + 0.03, (tied["r_dc_ohm"], tied["r_x_ohm"][-1], r_spice[-1])


# 3. noise through ro and the loads against the output impedance
def test_nf_of_the_core(tied, tied_spice):
    assert tied["nf_db"][AT_4G] == pytest.approx(tied_spice["nf_db"], abs=0.1)


@pytest.mark.parametrize("share", list(NOISE_NAMES))
def test_noise_shares_against_ngspice_contributions(tied, tied_spice, share):
    source = tied_spice["onoise_rs"] ** 2
    got = sum(tied_spice[n] ** 2 for n in NOISE_NAMES[share]) / source
    assert tied["shares"][share] == pytest.approx(got, rel=0.10)


# 4. the body network
def test_body_network_moves_gain_and_nf_as_ngspice(tied, body_network, tied_spice, body_spice):
    gain_model = body_network["gain_db"][AT_4G] - tied["gain_db"][AT_4G]
    gain_spice = body_spice["gain_4g_db"] - tied_spice["gain_4g_db"]
    nf_model = body_network["nf_db"][AT_4G] - tied["nf_db"][AT_4G]
    nf_spice = body_spice["nf_db"] - tied_spice["nf_db"]
    assert gain_model == pytest.approx(gain_spice, abs=0.05)
    assert nf_model == pytest.approx(nf_spice, abs=0.05)


# 5. the gate networks, on the block's own schematic
def test_gate_networks_bring_the_model_to_the_schematic(tmp_path, req, corners, gates):
    op = oppoint.load(THIRD_POINT)
    none = model.Allowances.none()
    tt = corners[0]
    with_gates = optimise.built_figures(op, (tt,), tt, req, none, gates)["tt"]
    without = optimise.built_figures(op, (tt,), tt, req, none, None)["tt"]
    got = compare.simulate(THIRD_POINT, next(c for c in req.corner if c.name == "tt"), tmp_path)
    for row in ("gain_min_db", "nf_db"):
        assert abs(with_gates[row] - without[row]) > 0.01
        assert with_gates[row] == pytest.approx(got[row], abs=0.1)
        assert abs(without[row] - got[row]) > abs(with_gates[row] - got[row])


# 6. the generator's stack current
def stack_current_a(run_dir: Path, point: Path, corner: request.Corner) -> float:
    run_dir.mkdir(parents=True, exist_ok=True)
    cell = run_dir / "uwb_lna.spice"
    cell.write_text(netlist.spice(oppoint.load(point), point.name))
    deck = (ROOT / "tests" / "cases" / "op_core_corner.sp").read_text()
    for key, value in {"{netlist}": str(cell), "{mos}": corner.process, "{res}": corner.res,
                       "{cap}": corner.cap, "{temp}": f"{corner.temp_c:g}"}.items():
        deck = deck.replace(key, value)
    return spice.run(deck, run_dir / "op", ["i_stack_a"], timeout_s=60)["i_stack_a"]


@pytest.mark.parametrize("point, name, tolerance", [
    (THIRD_POINT, "ss_hot", 0.01), (THIRD_POINT, "ff_cold", 0.01),
    (WIDE_POINT, "ss_hot", 0.03), (WIDE_POINT, "ff_cold", 0.03)])
def test_stack_current_with_the_generator(tmp_path, req, corners, gates, point, name, tolerance):
    op = oppoint.load(point)
    figures = optimise.built_figures(op, corners, corners[0], req, model.Allowances.none(), gates)
    got = stack_current_a(tmp_path, point, next(c for c in req.corner if c.name == name))
    assert figures[name]["i_core_a"] == pytest.approx(got, rel=tolerance)


# 7. the wiring resistance's noise
@pytest.mark.xfail(strict=True, reason="listed miss: at ss 125 C the model's wiring noise is "
                   "0.251 dB (6.775 against 6.524 dB) against the extraction's 0.382 dB; the "
                   "extraction's own noise of C_c's two straps alone is 0.066 of F, the model's "
                   "0.031, and the loads' straps add noise there where the model, which puts "
                   "them in series with the loads, takes a little away")
def test_wiring_noise_against_the_extraction(req, corners):
    case = tomllib.loads(WIRING.read_text())
    op = oppoint.load(ROOT / case["op_file"])
    allowances = optimise.load_allowances()
    no_wiring = replace(allowances, **{k: 0.0 for k in model.Allowances.__dataclass_fields__
                                       if k.endswith("_ohm")})
    nf = [optimise.built_figures(op, corners, corners[0], req, a)[case["corner"]]["nf_db"]
          for a in (allowances, no_wiring)]
    extracted = case["nf_extracted_db"] - case["nf_wiring_short_db"]
    assert nf[0] - nf[1] == pytest.approx(extracted, abs=0.1)
