"""NF by ngspice .noise (the method of studies/cs_stage and of the noise bench to come)
against the reference paper's eq. (46b) at the first point, tt: one point, tight enough to
catch a factor of 2 in noise power (3 dB)."""

import math

from conftest import run_case, write_cell

R_S_OHM = 50.0
GAMMA = 0.8  # S_id / (4 k T gm) of the core devices from one .op (docs/first-point.md section 4)
TOLERANCE_DB = 0.5


def nf_46b_db(gm_s: float, r_ohm: float, gamma: float, r_s_ohm: float = R_S_OHM) -> float:
    """Eq. (46b) with the paper's per-device Gm."""
    f = 1 + (gm_s * r_ohm * gamma + (1 + 2 * gm_s * r_s_ohm) ** 2) / (2 * gm_s ** 2 * r_s_ohm * r_ohm)
    return 10 * math.log10(f)


def agree(a_db: float, b_db: float) -> bool:
    return abs(a_db - b_db) <= TOLERANCE_DB


def test_agree_limits_both_orders():
    assert agree(5.0, 5.49) and agree(5.49, 5.0)
    assert not agree(5.0, 5.51) and not agree(5.51, 5.0)
    assert not agree(5.0, 5.0 + 10 * math.log10(2))


def test_46b_moves_the_right_way():
    # a swapped term would turn one of these round: more R lowers the load's share, more Gm
    # the devices'
    assert nf_46b_db(7e-3, 600, 0.8) < nf_46b_db(7e-3, 400, 0.8)
    assert nf_46b_db(9e-3, 540, 0.8) < nf_46b_db(7e-3, 540, 0.8)


def test_noise_analysis_matches_46b_at_tt(tmp_path):
    op, cell = write_cell(tmp_path)
    got = run_case(tmp_path, "nf_tt.sp", cell, ["gm_n_s", "gm_p_s", "nf_db"])
    hand = nf_46b_db((got["gm_n_s"] + got["gm_p_s"]) / 2, op.core.r_load_ohm, GAMMA)
    assert agree(got["nf_db"], hand), (got, hand)
