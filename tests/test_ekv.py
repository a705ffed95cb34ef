"""The EKV equations (1)-(18) at points worked by hand, and the parameter file's loader."""

import math

import numpy as np
import pytest

from semblance import ekv

GOLDEN = (math.sqrt(5) - 1) / 2  # qs at IC = 1 with lambda_c = 0


def test_qs_at_ic_one():
    assert ekv.qs(1.0) == pytest.approx(GOLDEN)
    # eq. (4) back from (6), with and without velocity saturation
    for lam in (0.0, 0.3):
        ic = np.logspace(-3, 2, 11)
        assert ekv.ic_of_qs(ekv.qs(ic, lam), lam) == pytest.approx(ic, rel=1e-9)


def test_gm_id_limits():
    assert ekv.gm_id_norm(1e-6) == pytest.approx(1.0, rel=1e-5)
    assert ekv.gm_id_norm(1.0) == pytest.approx(GOLDEN)
    # strong inversion: 1 / sqrt(IC)
    assert ekv.gm_id_norm(1e4) == pytest.approx(1e-2, rel=1e-2)
    # velocity saturation lowers gm/ID in strong inversion only
    assert ekv.gm_id_norm(30.0, 0.3) < ekv.gm_id_norm(30.0)
    assert ekv.gm_id_norm(1e-4, 0.3) == pytest.approx(ekv.gm_id_norm(1e-4), rel=1e-3)


def test_gm_of_one_device():
    # IC = 1, Ispec 10 uA, n 1.4, UT 25.85 mV: Gm = Ispec qs / (n UT)
    u_t = ekv.thermal_voltage_v(27.0)
    assert u_t == pytest.approx(0.025865, rel=1e-4)
    gm = ekv.gm_s(10e-6, 10e-6, 1.4, u_t)
    assert gm == pytest.approx(10e-6 * GOLDEN / (1.4 * u_t))


def test_vgs_and_its_inverse():
    u_t = ekv.thermal_voltage_v(27.0)
    assert ekv.vgs_v(1.0, 0.4, 1.4, u_t) == pytest.approx(
        0.4 + 1.4 * u_t * (2 * GOLDEN + math.log(GOLDEN)))
    ic = np.logspace(-3, 2, 21)
    for lam in (0.0, 0.2):
        v = ekv.vgs_v(ic, 0.4, 1.4, u_t, lam)
        assert ekv.ic_of_vgs(v, 0.4, 1.4, u_t, lam) == pytest.approx(ic, rel=1e-9)


def test_cint0_limits():
    n = 1.5
    assert ekv.cint0(1e-9, n) == pytest.approx((n - 1) / n, rel=1e-6)
    assert ekv.cint0(1e9, n) == pytest.approx((n - 1 / 3) / n, rel=1e-3)
    assert ekv.cgs0_f_per_m2(1e9, n, -0.3e-3, 19.8e-3) == pytest.approx(
        -0.3e-3 + 19.8e-3 * (n - 1 / 3) / n, rel=1e-3)


def test_cgd_and_gamma():
    assert ekv.cgd_f(10e-6, 0.4e-9) == pytest.approx(4e-15)
    assert ekv.gamma_n(3.0, 0.5, 0.01) == pytest.approx(0.53)


def test_ispec_per_square():
    assert ekv.ispec_a(40e-6, 0.13e-6, 0.6e-6) == pytest.approx(0.6e-6 * 40 / 0.13)
    assert ekv.ispec_sq_a(1.5, 0.03, 0.01, 0.025) == pytest.approx(2 * 1.5 * 0.03 * 0.01 * 0.025 ** 2)


ENTRY = """
[conditions]
vbs_v = [0.0, 0.25, 0.5]

[[device]]
model = "sg13_lv_nmos"
corner = "tt"
temp_c = 27.0
l_m = 1.3e-07
w_m = 4e-05
ng = 8
ispec_sq_a = 6e-07
n = 1.39
lambda_c = 0.0
vt0_v = 0.434
x1_f_per_m2 = 0.001
x2_f_per_m2 = 0.0078
cgd0_f_per_m = 4.2e-10
cjd_f_per_m = 2e-10
cjs_f_per_m = 2.7e-10
gamma_w = 0.66
alpha_n = 0.0125
vt0_at_vbs_v = [0.434, 0.41, 0.38]
n_at_vbs = [1.39, 1.42, 1.47]
ispec_sq_at_vbs_a = [6e-07, 6.6e-07, 7.5e-07]
gmb_over_gm_at_vbs = [0.11, 0.14, 0.18]
"""


def test_load_reads_an_entry(tmp_path):
    p = tmp_path / "p.toml"
    p.write_text(ENTRY)
    d = ekv.load(p).device("sg13_lv_nmos", "tt", 0.13e-6)
    assert d.ispec_sq_a == 6e-7 and d.ng == 8
    with pytest.raises(ekv.ParamsError, match="no entry for sg13_lv_pmos"):
        ekv.load(p).device("sg13_lv_pmos", "tt", 0.13e-6)
    with pytest.raises(ekv.ParamsError, match="L = 0.5 um"):
        ekv.load(p).device("sg13_lv_nmos", "tt", 0.5e-6)


@pytest.mark.parametrize("text, message", [
    (ENTRY.replace("n = 1.39\n", ""), "lacks n"),
    (ENTRY.replace("vt0_v = 0.434", 'vt0_v = "0.434"'), "vt0_v = '0.434' is not a number"),
    (ENTRY.replace("vt0_v = 0.434", "vt0_v = nan"), "vt0_v = nan is not a number"),
    (ENTRY.replace("ng = 8", "ng = 0"), "ng = 0"),
    (ENTRY.replace("n = 1.39", "n = 1.39.2"), "not valid TOML"),
    ("kit = 'ihp-sg13g2'\n", "no \\[\\[device\\]\\] entries"),
    (ENTRY.replace("vbs_v = [0.0, 0.25, 0.5]", ""), "needs vbs_v"),
    (ENTRY.replace("vbs_v = [0.0, 0.25, 0.5]", "vbs_v = [0.0, 0.5, 0.25]"), "does not rise"),
    (ENTRY.replace("n_at_vbs = [1.39, 1.42, 1.47]", "n_at_vbs = [1.39, 1.42]"), "needs 3 numbers"),
    (ENTRY.replace("n_at_vbs = [1.39, 1.42, 1.47]", 'n_at_vbs = [1.39, "x", 1.47]'),
     "needs 3 numbers"),
])
def test_load_refuses_a_bad_file(tmp_path, text, message):
    p = tmp_path / "p.toml"
    p.write_text(text)
    with pytest.raises(ekv.ParamsError, match=message):
        ekv.load(p)


def test_load_of_a_missing_file_fails(tmp_path):
    with pytest.raises(ekv.ParamsError, match="no such parameter file"):
        ekv.load(tmp_path / "none.toml")


def test_body_bias_tables_interpolate_between_grid_points(tmp_path):
    p = tmp_path / "p.toml"
    p.write_text(ENTRY)
    d = ekv.load(p).device("sg13_lv_nmos", "tt", 0.13e-6)
    assert d.at_vbs(0.0) == pytest.approx((0.434, 1.39, 6e-7))
    assert d.at_vbs(0.375) == pytest.approx((0.395, 1.445, 7.05e-7))
    ic = 3.0
    i_d = ic * ekv.ispec_a(40e-6, 0.13e-6, 7.5e-7)
    assert d.vgs_v(i_d, 40e-6, 0.5) == pytest.approx(
        float(ekv.vgs_v(ic, 0.38, 1.47, d.u_t_v)))
    for bad in (-0.01, 0.51):
        with pytest.raises(ekv.ParamsError, match="outside"):
            d.at_vbs(bad)
