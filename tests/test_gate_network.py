"""The gate-network file's reader and accessors, the hand check of MDN, and the tt run."""

import math

import pytest
from conftest import BLOCK_POINT, FIRST_POINT, ROOT, edited

from semblance import gate_network, request
from semblance.gate_network import GateNetworkError
from semblance.oppoint import load as load_op

CASE = ROOT / "tests" / "cases" / "gate_networks_small.toml"
HAND_TOLERANCE = 0.35  # MDN's reactance against Cox W L; a factor of 2 must fail


def within(got: float, hand: float, tolerance: float) -> bool:
    return abs(got / hand - 1) <= tolerance


# the reader
def test_a_good_file_reads():
    networks = gate_network.load(CASE, ("tt", "ss_hot"))
    tt = networks.corner("tt")
    assert tt.i_stack_a == pytest.approx(4.985e-4)
    assert tt.z_gn_ohm[1] == complex(2.0, -8.0)
    assert networks.corner("ss_hot").z_gn_ohm[2] == complex(8.0, -12.0)
    assert networks.i_core_design_a == pytest.approx(4.71e-4)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(GateNetworkError, match="make gate-networks"):
        gate_network.load(tmp_path / "none.toml")


def test_a_garbled_file_fails(tmp_path):
    path = edited(tmp_path, CASE.read_text(), "f_hz = [3e9, 4e9, 5e9]", "f_hz = [3e9, 4e9,")
    with pytest.raises(GateNetworkError, match="not valid TOML"):
        gate_network.load(path)


def test_a_missing_corner_fails():
    with pytest.raises(GateNetworkError, match="no corner 'ff_cold'"):
        gate_network.load(CASE, ("tt", "ff_cold"))
    with pytest.raises(GateNetworkError, match="no corner 'ff_cold'"):
        gate_network.z_gn_ohm("ff_cold", 4e9, path=CASE)


@pytest.mark.parametrize("old, new", [("v2_gn_v2_per_hz = 8e-20", "v2_gn_v2_per_hz = nan"),
                                      ("z_gp_re_ohm = [0.5, 0.25", "z_gp_re_ohm = [0.5, inf"),
                                      ("i_stack_a = 0.0004985", "i_stack_a = -inf")])
def test_a_non_finite_value_fails(tmp_path, old, new):
    path = edited(tmp_path, CASE.read_text(), old, new)
    with pytest.raises(GateNetworkError, match="not finite"):
        gate_network.load(path)


@pytest.mark.parametrize("old, new, message", [
    ("r_ch_mdn_ohm = 144.0\n", "", "has no r_ch_mdn_ohm"),
    ("z_gn_im_ohm = [-10.0, -8.0, -6.0]", "z_gn_im_ohm = [-10.0, -8.0]", "has 2 values"),
    ("f_hz = [3e9, 4e9, 5e9]", "f_hz = [3e9, 5e9, 4e9]", "must rise"),
    ("v_gn_v = 1.138", 'v_gn_v = "1.138"', "not a number"),
    ('name = "ss_hot"', 'name = "tt"', "given twice")])
def test_a_broken_table_fails(tmp_path, old, new, message):
    path = edited(tmp_path, CASE.read_text(), old, new)
    with pytest.raises(GateNetworkError, match=message):
        gate_network.load(path)


# the accessors
def test_the_accessor_at_a_grid_frequency():
    assert gate_network.z_gn_ohm("tt", 4e9, path=CASE) == complex(2.0, -8.0)
    assert gate_network.z_gp_ohm("tt", 5e9, path=CASE) == complex(0.125, -4.0)
    assert gate_network.z_gn_ohm("tt", 3e9, nqs=True, path=CASE) == complex(50.0, -14.0)


def test_the_accessor_between_two_frequencies():
    assert gate_network.z_gn_ohm("tt", 3.5e9, path=CASE) == pytest.approx(complex(1.5, -9.0))
    assert gate_network.z_gn_ohm("ss_hot", 4.75e9, path=CASE) == pytest.approx(complex(7.0, -13.0))
    assert gate_network.z_gp_ohm("tt", 4.5e9, nqs=True, path=CASE) == pytest.approx(complex(28.5, -14.5))


@pytest.mark.parametrize("f_hz", [2.999e9, 5.001e9, math.nan])
def test_the_accessor_refuses_a_frequency_off_the_grid(f_hz):
    with pytest.raises(GateNetworkError, match="outside the grid"):
        gate_network.z_gp_ohm("tt", f_hz, path=CASE)


# the committed file
def test_the_committed_file_covers_the_request():
    req = request.load(ROOT / "designs" / "uwb_tag.toml")
    networks = gate_network.load(gate_network.PARAMS, tuple(c.name for c in req.corner))
    assert networks.op_file == "designs/uwb_lna.op.toml"


def test_hand_figures():
    z = gate_network.mos_cap_z_ohm(1e-12, 120.0, 1e9)
    assert z == pytest.approx(complex(10.0, -1 / (2 * math.pi * 1e9 * 1e-12)))
    assert gate_network.thermal_v2_per_hz(50.0, 26.85) == pytest.approx(4 * 1.380649e-23 * 300 * 50)
    with pytest.raises(GateNetworkError):
        gate_network.mos_cap_z_ohm(0.0, 120.0, 1e9)


def test_within_catches_a_factor_of_two():
    assert within(1 + HAND_TOLERANCE - 1e-3, 1.0, HAND_TOLERANCE)
    assert within(1 - HAND_TOLERANCE + 1e-3, 1.0, HAND_TOLERANCE)
    assert not within(1 + HAND_TOLERANCE + 1e-3, 1.0, HAND_TOLERANCE)
    assert not within(1 - HAND_TOLERANCE - 1e-3, 1.0, HAND_TOLERANCE)
    assert not within(2.0, 1.0, HAND_TOLERANCE)
    assert not within(0.5, 1.0, HAND_TOLERANCE)


def _tt_at_4ghz() -> tuple[complex, complex]:
    tt = gate_network.load(gate_network.PARAMS).corner("tt")
    hand = gate_network.mdn_hand_z_ohm(load_op(BLOCK_POINT), tt.r_ch_mdn_ohm, 4e9)
    return gate_network.z_gn_ohm("tt", 4e9), hand


def test_the_reactance_into_gn_matches_mdn_by_hand():
    # 2026-12-23: -9.857 ohm against -8.067 ohm for 4.93 pF
    got, hand = _tt_at_4ghz()
    assert within(got.imag, hand.imag, HAND_TOLERANCE), (got, hand)


@pytest.mark.xfail(strict=True, reason="2026-12-23: Re(Z_GN) 0.093 ohm against R_ch/12 = 12.0 ohm; "
                   "the decaps' quasi-static PSP (rfmode=0) has no channel resistance")
def test_the_resistance_into_gn_matches_mdn_by_hand():
    got, hand = _tt_at_4ghz()
    assert within(got.real, hand.real, HAND_TOLERANCE), (got, hand)


# the deck
def test_a_point_without_the_generator_fails():
    with pytest.raises(GateNetworkError, match="no generator"):
        gate_network.probe_cell(load_op(FIRST_POINT), "test")


def test_the_tt_run_reproduces_the_committed_file(tmp_path):
    op = load_op(BLOCK_POINT)
    networks = gate_network.load(gate_network.PARAMS)
    assert networks.op_sha256 == gate_network.hashlib.sha256(BLOCK_POINT.read_bytes()).hexdigest(), \
        "params/gate_networks.toml is not of today's designs/uwb_lna.op.toml: rerun make gate-networks"
    corner = next(c for c in request.load(ROOT / "designs" / "uwb_tag.toml").corner if c.name == "tt")
    row = gate_network.run_corner(op, "designs/uwb_lna.op.toml", corner, tmp_path)
    tt = networks.corner("tt")
    for key in ("i_stack_a", "v_gn_v", "v_gp_v", "v_x_v", "v2_gn_v2_per_hz", "v2_gp_v2_per_hz_nqs"):
        assert row[key] == pytest.approx(getattr(tt, key), rel=1e-4), key
    assert complex(row["z_gn_re_ohm"][15], row["z_gn_im_ohm"][15]) == pytest.approx(tt.z_gn_ohm[15], rel=1e-4)
    assert complex(row["z_gp_re_ohm_nqs"][15], row["z_gp_im_ohm_nqs"][15]) == \
        pytest.approx(tt.z_gp_nqs_ohm[15], rel=1e-4)
