"""The stage equations against hand values, each other and the review's case."""

import math

import numpy as np
import pytest

from semblance import ekv, stage

R_S = 50.0
L_P = 0.5e-9

# DR1's case: Wn 40 um, Wp 132 um, L 0.13 um, R 550 ohm, 0.6 mA, tt; ngspice gave Rin 83.7
# ohm and Av 10.3 dB, with 1/(gm,n + gm,p) = 67.9 ohm and gm/gds about 12
DR1_GM_S = 1 / (2 * 67.9)
DR1_RO_OHM = 12 / DR1_GM_S
DR1_R_OHM = 550.0


def test_full_rin_and_gain_meet_the_reviews_ngspice_figures():
    assert stage.r_in_ohm(DR1_GM_S, DR1_R_OHM, DR1_RO_OHM) == pytest.approx(83.7, rel=0.02)
    assert 20 * math.log10(stage.gain(DR1_GM_S, DR1_R_OHM, DR1_RO_OHM)) == pytest.approx(10.3, abs=0.2)


def test_short_forms_miss_the_reviews_case():
    r_in = stage.r_in_short_ohm(DR1_GM_S)
    assert abs(r_in / 83.7 - 1) > 0.15
    assert 20 * math.log10(stage.gain_short(DR1_GM_S, DR1_R_OHM)) - 10.3 > 1.5


def test_full_forms_tend_to_the_short_ones_for_a_large_ro():
    gm, r = 10e-3, 400.0
    assert stage.r_in_ohm(gm, r, 1e12) == pytest.approx(stage.r_in_short_ohm(gm), rel=1e-6)
    assert stage.gain(gm, r, 1e12) == pytest.approx(stage.gain_short(gm, r), rel=1e-6)


def test_s11_from_zin_equals_eq_39_without_c1():
    f = np.array([0.5e9, 3.1e9, 5e9, 20e9])
    assert stage.s11_db(f, 60.0, 150e-15, L_P, R_S) == pytest.approx(
        stage.s11_closed_db(f, 60.0, 150e-15, L_P, R_S), abs=1e-9)


def test_s11_at_low_frequency_is_eq_51_and_c1_lifts_it_to_0_db():
    assert stage.s11_db(1e3, 80.0, 100e-15, L_P, R_S) == pytest.approx(
        stage.s11_low_db(80.0, R_S), abs=1e-6)
    assert stage.s11_db(1e3, 80.0, 100e-15, L_P, R_S, c_1_f=6e-12) > -1e-3
    with pytest.raises(stage.StageError, match="c_1_f"):
        stage.z_in_ohm(1e9, 80.0, 100e-15, L_P, c_1_f=-1e-12)


def test_s11_band_edge_returns_to_the_low_frequency_value_and_eq_54_widens_it():
    r_in = 70.0
    c_best = stage.c_in_best_f(r_in, L_P)
    assert c_best == pytest.approx(L_P / r_in ** 2)
    f_edge = stage.f_s11_hz(r_in, c_best, L_P, R_S)
    assert stage.s11_closed_db(f_edge, r_in, c_best, L_P, R_S) == pytest.approx(
        stage.s11_low_db(r_in, R_S), abs=1e-6)
    for c in (0.95 * c_best, 1.05 * c_best):
        assert stage.f_s11_hz(r_in, c, L_P, R_S) < f_edge
    assert math.isnan(stage.f_s11_hz(r_in, 1e-18, L_P, R_S))


def test_rin_bounds_of_eq_52_give_the_target_s11():
    low, high = stage.r_in_bounds_ohm(-10.0, R_S)
    assert (low, high) == pytest.approx((25.97, 96.25), abs=0.01)
    assert stage.s11_low_db(low, R_S) == pytest.approx(-10.0)
    assert stage.s11_low_db(high, R_S) == pytest.approx(-10.0)
    with pytest.raises(stage.StageError, match="below 0 dB"):
        stage.r_in_bounds_ohm(0.0, R_S)


def test_rin_constraint_flips_just_past_each_bound():
    low, high = stage.r_in_bounds_ohm(-10.0, R_S)
    for inside in (low * (1 + 1e-6), high * (1 - 1e-6)):
        assert stage.meets_r_in(inside, -10.0, R_S)
    for outside in (low * (1 - 1e-6), high * (1 + 1e-6)):
        assert not stage.meets_r_in(outside, -10.0, R_S)


def test_gain_constraint_flips_just_past_eq_48():
    gm, a_min = 5e-3, 10 ** 0.5
    r = stage.r_least_gain_ohm(gm, a_min)
    assert r == pytest.approx(632.46, abs=0.01)
    assert stage.meets_gain(gm, r, a_min)
    assert not stage.meets_gain(gm, r * (1 - 1e-6), a_min)


def test_headroom_constraint_flips_just_past_eq_55():
    i_d, vdd, hr_max = 0.5e-3, 1.0, 0.3
    r = hr_max * vdd / i_d
    assert stage.headroom(i_d, r, vdd) == pytest.approx(0.3)
    assert stage.meets_headroom(i_d, r, vdd, hr_max)
    assert not stage.meets_headroom(i_d, r * (1 + 1e-6), vdd, hr_max)


def test_noise_constraint_flips_just_past_the_least_r():
    gm, gamma, f_max = 10e-3, 0.5, 10 ** 0.4
    r = stage.r_least_noise_ohm(gm, R_S, f_max, gamma)
    assert stage.noise_factor(gm, r, R_S, gamma) == pytest.approx(f_max, rel=1e-12)
    assert stage.meets_noise(gm, r, R_S, f_max, gamma)
    assert not stage.meets_noise(gm, r * (1 - 1e-5), R_S, f_max, gamma)


def test_nf_from_the_noise_densities_equals_eq_46b():
    gm, r, gamma, t = 8e-3, 500.0, 0.6, 290.0
    r_in = stage.r_in_short_ohm(gm)
    a_v0 = stage.gain_signal(gm, r, R_S, r_in)
    assert a_v0 == pytest.approx(stage.gain_noise(gm, r, R_S))
    total = stage.noise_pair_v2_per_hz(gm, r, R_S, gamma, t) + stage.noise_loads_v2_per_hz(r, t)
    f_46a = 1 + total / (4 * ekv.K_B * t * R_S * a_v0 ** 2)
    assert f_46a == pytest.approx(stage.noise_factor(gm, r, R_S, gamma), rel=1e-12)
    assert stage.noise_factor_excess(gm, r, R_S, gamma) == pytest.approx(f_46a - 1)


def test_eq_50_comes_from_46b_with_nfmax_minus_1():
    import sympy as sp

    expression, symbols = stage.derive_r_least_noise()
    derived = sp.lambdify(symbols, expression)
    for gm, gamma, f_max in ((10e-3, 0.5, 2.5), (6e-3, 0.8, 3.2)):
        assert derived(gm, R_S, gamma, f_max) == pytest.approx(
            stage.r_least_noise_ohm(gm, R_S, f_max, gamma), rel=1e-12)
        assert derived(gm, R_S, gamma, f_max) != pytest.approx(
            stage.r_least_noise_printed_ohm(gm, R_S, f_max, gamma), rel=0.05)


def test_eq_50_at_the_papers_low_noise_point_gives_400_not_200_ohm():
    # Table 1 NMOS: Ispec_sq 1.5 uA, n 1.5; IC 0.9, (W/L)n 450; gamma_w 0.5 with alpha_n 10m, 3m
    u_t = ekv.thermal_voltage_v(27.0)
    ispec = 450 * 1.5e-6
    gm = ekv.gm_s(0.9 * ispec, ispec, 1.5, u_t)
    gamma = stage.gamma_pair(ekv.gamma_n(0.9, 0.5, 0.01), ekv.gamma_n(0.9, 0.5, 0.003))
    f_max = 10 ** (4.0 / 10)
    assert stage.r_least_noise_ohm(gm, R_S, f_max, gamma) == pytest.approx(400, rel=0.02)
    assert stage.r_least_noise_printed_ohm(gm, R_S, f_max, gamma) == pytest.approx(200, rel=0.02)


def test_an_nf_row_out_of_reach_asks_an_infinite_r():
    assert math.isinf(stage.r_least_noise_ohm(1e-3, R_S, 1.2, 0.5))


def test_band_edges_and_figures_of_merit_by_hand():
    assert stage.f_high_hz(400.0, 73.6e-15) == pytest.approx(10.81e9, rel=1e-3)
    assert stage.f_low_hz(R_S, 50.0, 6e-12) == pytest.approx(265.3e6, rel=1e-3)
    fom1 = stage.fom1_ghz_per_mw(4.0, 10e9, 1.5, 0.5e-3)
    assert fom1 == pytest.approx(4.0 * 10 / (1.5 * 0.5))
    assert stage.fom2_ghz_per_mw_um2(4.0, 10e9, 1.5, 0.5e-3, 20e-12) == pytest.approx(fom1 / 20)
