"""The extraction's fits and checks without the kit: own sweeps, limits, bounds and picks."""

import math
from pathlib import Path

import numpy as np
import pytest

from conftest import FIRST_POINT
from semblance import ekv, extract
from semblance import kit as kitcards
from semblance.extract import ExtractError, GmIdFit
from semblance.oppoint import load

U_T = ekv.thermal_voltage_v(27.0)


def write_sweep(path: Path, polarity: int, n: float = 1.35, ispec_a: float = 50e-6,
                vt0_v: float = 0.40, lambda_c: float = 0.1, gm_scale=None) -> Path:
    """An EKV device swept like the DC deck does: |VGS| -0.2 .. 1.2 V in 5 mV steps."""
    vgs = np.arange(-0.2, 1.2 + 1e-9, 0.005)
    ic = ekv.ic_of_vgs(vgs, vt0_v, n, U_T, lambda_c)
    i_d = ic * ispec_a
    gm = ekv.gm_s(i_d, ispec_a, n, U_T, lambda_c)
    if gm_scale is not None:
        gm = gm * gm_scale
    rows = [f" {polarity * v:.6e} {polarity * i:.6e} {polarity * v:.6e} {g:.6e} "
            f"{polarity * v:.6e} {1e-3 * i:.6e}" for v, i, g in zip(vgs, i_d, gm)]
    path.write_text("\n".join(rows) + "\n")
    return path


def test_fit_recovers_an_ekv_device(tmp_path):
    sweep = extract.read_sweep(write_sweep(tmp_path / "s.dat", +1), +1)
    fit = extract.fit_gm_id(sweep, U_T)
    assert fit.n == pytest.approx(1.35, rel=2e-3)
    assert fit.ispec_a == pytest.approx(50e-6, rel=5e-3)
    assert fit.lambda_c == pytest.approx(0.1, abs=0.011)
    assert fit.rms_error < 2e-3
    vt0, residual = extract.fit_vt0(sweep, fit, U_T)
    assert vt0 == pytest.approx(0.40, abs=1e-3) and residual < 1e-3


def test_pmos_sweep_reads_in_magnitudes(tmp_path):
    nmos = extract.read_sweep(write_sweep(tmp_path / "n.dat", +1), +1)
    pmos = extract.read_sweep(write_sweep(tmp_path / "p.dat", -1), -1)
    assert np.allclose(nmos.id_a, pmos.id_a) and np.allclose(nmos.vgs_v, pmos.vgs_v)


def test_sweep_of_the_other_polarity_fails(tmp_path):
    with pytest.raises(ExtractError, match="other device type"):
        extract.read_sweep(write_sweep(tmp_path / "p.dat", -1), +1)


def test_noisy_sweep_fails_the_fit_limit(tmp_path):
    noise = 1 + 0.12 * np.random.default_rng(7).standard_normal(281)
    sweep = extract.read_sweep(write_sweep(tmp_path / "s.dat", +1, gm_scale=noise), +1)
    fit = extract.fit_gm_id(sweep, U_T)
    with pytest.raises(ExtractError, match="exceeds 5%"):
        extract.check_fit(fit, "noisy")


def test_garbled_sweep_fails(tmp_path):
    p = write_sweep(tmp_path / "s.dat", +1)
    lines = p.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(ExtractError, match="unparsed line"):
        extract.read_sweep(p, +1)


def test_sweep_cut_mid_row_fails(tmp_path):
    p = write_sweep(tmp_path / "s.dat", +1)
    text = p.read_text()
    p.write_text(text[: len(text) // 2])
    with pytest.raises(ExtractError, match="columns, expected 6"):
        extract.read_sweep(p, +1)


def test_sweep_cut_short_fails_the_fit(tmp_path):
    p = write_sweep(tmp_path / "s.dat", +1)
    p.write_text("\n".join(p.read_text().splitlines()[:160]) + "\n")  # |VGS| up to 0.595 V
    sweep = extract.read_sweep(p, +1)
    with pytest.raises(ExtractError, match="sits at the edge"):
        extract.fit_gm_id(sweep, U_T)


def test_falling_current_fails(tmp_path):
    p = write_sweep(tmp_path / "s.dat", +1)
    lines = p.read_text().splitlines()
    cells = lines[150].split()
    cells[1] = "1.0e-12"
    lines[150] = " ".join(cells)
    p.write_text("\n".join(lines) + "\n")
    with pytest.raises(ExtractError, match="does not rise"):
        extract.read_sweep(p, +1)


def _fit(rms: float) -> GmIdFit:
    return GmIdFit(1e-6, 1.3, 0.0, rms, rms, np.ones(3), np.ones(3))


def test_fit_limit_just_past_five_percent():
    extract.check_fit(_fit(0.0499), "just inside")
    with pytest.raises(ExtractError, match="5.01% RMS exceeds 5%"):
        extract.check_fit(_fit(0.0501), "just past")


GOOD = {"n": 1.3, "vt0_v": 0.4, "ispec_sq_a": 6e-7}


@pytest.mark.parametrize("name, value", [("n", 2.01), ("n", 0.99), ("vt0_v", -0.01),
                                         ("vt0_v", 1.01), ("ispec_sq_a", 2e-4),
                                         ("ispec_sq_a", 5e-10)])
def test_bounds_just_past(name, value):
    extract.check_bounds(GOOD, "good")
    with pytest.raises(ExtractError, match=f"{name} = .* lies outside"):
        extract.check_bounds(dict(GOOD, **{name: value}), "bad")


def test_bounds_at_their_edges_pass():
    extract.check_bounds({"n": 2.0, "vt0_v": 0.0, "ispec_sq_a": 1e-4}, "edge")
    extract.check_bounds({"n": 1.0, "vt0_v": 1.0, "ispec_sq_a": 1e-9}, "edge")


def test_pair_check_in_both_orders():
    nmos, pmos = {"ispec_sq_a": 6e-7}, {"ispec_sq_a": 3e-7}
    extract.check_pair(nmos, pmos, "right way")
    with pytest.raises(ExtractError, match="ratio inverted"):
        extract.check_pair(pmos, nmos, "swapped")
    with pytest.raises(ExtractError, match="ratio inverted"):
        extract.check_pair(pmos, pmos, "both PMOS")


def test_pair_ratio_just_past_its_limit():
    pmos = {"ispec_sq_a": 3e-7}
    extract.check_pair({"ispec_sq_a": 3e-7 * 1.2001}, pmos, "just inside")
    with pytest.raises(ExtractError, match="1.2 times"):
        extract.check_pair({"ispec_sq_a": 3e-7 * 1.1999}, pmos, "just past")


def test_pick_better_in_both_orders():
    low, high = (0.02, 1e-6, 1.3, 0.1), (0.03, 2e-6, 1.4, 0.0)
    assert extract.pick_better(low, high) == low
    assert extract.pick_better(high, low) == low
    tie = (0.02, 3e-6, 1.2, 0.2)
    assert extract.pick_better(low, tie) == low  # the first (lambda_c = 0) wins a tie


def test_run_refuses_bad_requests(tmp_path):
    with pytest.raises(ExtractError, match="unknown corner"):
        extract.run(["sf"], [0.13e-6], tmp_path, 1)
    with pytest.raises(ExtractError, match="outside the kit's 0.13 .. 10 um"):
        extract.run(["tt"], [0.12e-6], tmp_path, 1)
    with pytest.raises(ExtractError, match="at least one worker"):
        extract.run(["tt"], [0.13e-6], tmp_path, 0)


def test_fingers_are_the_layouts():
    core = load(FIRST_POINT).core
    nmos, pmos = extract.DEVICES
    assert nmos.w_finger_m == pytest.approx(core.w_n_m / core.ng_n)
    assert pmos.w_finger_m == pytest.approx(core.w_p_m / core.ng_p)
    assert (nmos.ng, pmos.ng) == (core.ng_n, core.ng_p)


ENTRY = {"ispec_sq_a": 6e-7, "n": 1.39, "lambda_c": 0.0, "gm_id_rms_error": 0.028,
         "vt0_v": 0.434, "vt0_rms_error_v": 0.002, "x1_f_per_m2": 1e-3, "x2_f_per_m2": 7.8e-3,
         "cgs_rms_error": 0.05, "cgd0_f_per_m": 4.2e-10, "cgd0_rms_error": 0.04,
         "cjd_f_per_m": 2e-10, "cjs_f_per_m": 2.7e-10, "gamma_w": 0.66, "alpha_n": 0.0125,
         "gamma_rms_error": 0.11, "gds_over_id_per_v": [[1.0, 2.0], [3.0, 4.0]],
         "gm_over_gds": [[10.0, 12.0], [14.0, 16.0]],
         "ispec_sq_at_vbs_a": [6e-7, 7e-7], "n_at_vbs": [1.39, 1.45],
         "gm_id_rms_error_at_vbs": [0.02, 0.03], "vt0_at_vbs_v": [0.434, 0.38],
         "vt0_rms_error_at_vbs_v": [0.001, 0.002], "gmb_over_gm_at_vbs": [0.11, 0.18],
         "gm_over_id_at_vds_per_v": [[16.0, 12.0], [17.0, 13.0]],
         "gamma_4ghz_at_vds": [[0.76, 0.80], [0.78, 0.82]],
         "cgd_at_vds_f_per_m": [[4.4e-10, 4.5e-10], [4.3e-10, 4.4e-10]],
         "vgs_at_vds_v": [[0.50, 0.56], [0.49, 0.55]],
         "vdsat_at_vds_v": [[0.11, 0.14], [0.12, 0.15]],
         "cjd_area_f_per_m2": 9.1e-4, "cjd_perimeter_f_per_m": 2.4e-11}


@pytest.mark.parametrize("name, inside, past", [
    ("ispec_sq_a", 6e-7 * 1.0279, 6e-7 * 1.0281),
    ("ispec_sq_a", 6e-7 * 0.9721, 6e-7 * 0.9719),
    ("n", 1.39 * 1.0279, 1.39 * 1.0281),
    ("vt0_v", 0.4359, 0.4361),
    ("vt0_v", 0.4321, 0.4319),
    ("lambda_c", 0.0199, 0.0201),
    ("cgd0_f_per_m", 4.2e-10 * 1.0399, 4.2e-10 * 1.0401),
    ("cjd_f_per_m", 2e-10 * 1.00099, 2e-10 * 1.00101),
    ("cjd_area_f_per_m2", 9.1e-4 * 1.00099, 9.1e-4 * 1.00101),
    ("cjd_perimeter_f_per_m", 2.4e-11 * 0.99901, 2.4e-11 * 0.99899),
])
def test_regression_tolerance_just_past(name, inside, past):
    assert extract.regressions(dict(ENTRY, **{name: inside}), ENTRY) == []
    moved = extract.regressions(dict(ENTRY, **{name: past}), ENTRY)
    assert len(moved) == 1 and moved[0].startswith(name)


def test_regression_of_curves_and_tables():
    assert extract.regressions(ENTRY, ENTRY) == []
    assert extract.regressions(dict(ENTRY, x2_f_per_m2=2 * 7.8e-3), ENTRY)[0].startswith("Cgs")
    assert extract.regressions(dict(ENTRY, alpha_n=0.0), dict(ENTRY, alpha_n=0.1))[0].startswith("gamma")
    assert extract.regressions(dict(ENTRY, gds_over_id_per_v=[[1.0, 2.0], [3.0, 4.0039]]),
                               ENTRY) == []
    moved = extract.regressions(dict(ENTRY, gds_over_id_per_v=[[1.0, 2.0], [3.0, 4.0041]]), ENTRY)
    assert moved[0].startswith("gds")
    assert "shape" in extract.regressions(dict(ENTRY, gm_over_gds=[[1.0]]), ENTRY)[0]


def test_toml_values():
    assert extract._toml_value(3.0) == "3.0" and extract._toml_value(1e-7) == "1e-07"
    assert extract._toml_value([[1.5, 2.0]]) == "[[1.5, 2.0]]"
    with pytest.raises(ExtractError):
        extract._toml_value(math.nan)


def test_regression_of_the_body_bias_tables_just_past():
    inside = dict(ENTRY, n_at_vbs=[1.39, 1.45 * 1.0299])
    assert extract.regressions(inside, ENTRY) == []
    moved = extract.regressions(dict(ENTRY, n_at_vbs=[1.39, 1.45 * 1.0301]), ENTRY)
    assert len(moved) == 1 and moved[0].startswith("n_at_vbs")
    assert extract.regressions(dict(ENTRY, vt0_at_vbs_v=[0.434, 0.3819]), ENTRY) == []
    moved = extract.regressions(dict(ENTRY, vt0_at_vbs_v=[0.434, 0.3779]), ENTRY)
    assert len(moved) == 1 and moved[0].startswith("vt0_at_vbs_v")
    moved = extract.regressions(dict(ENTRY, gmb_over_gm_at_vbs=[0.18, 0.11]), ENTRY)
    assert len(moved) == 1 and moved[0].startswith("gmb_over_gm_at_vbs")


@pytest.mark.parametrize("name", extract.VDS_TABLES)
def test_regression_of_the_vds_tables_just_past(name):
    table = ENTRY[name]
    inside = [[table[0][0], table[0][1]], [table[1][0], table[1][1] * 1.00099]]
    past = [[table[0][0], table[0][1]], [table[1][0], table[1][1] * 0.99899]]
    assert extract.regressions(dict(ENTRY, **{name: inside}), ENTRY) == []
    moved = extract.regressions(dict(ENTRY, **{name: past}), ENTRY)
    assert len(moved) == 1 and moved[0].startswith(name)
    assert "shape" in extract.regressions(dict(ENTRY, **{name: [table[0]]}), ENTRY)[0]


def test_regression_against_a_file_without_the_vds_tables():
    old = {k: v for k, v in ENTRY.items() if k not in ("gamma_4ghz_at_vds", "cjd_area_f_per_m2")}
    moved = extract.regressions(ENTRY, old)
    assert sorted(moved) == ["cjd_area_f_per_m2: not in the committed entry",
                             "gamma_4ghz_at_vds: not in the committed entry"]


# the VDS tables as the design map reads them
GRID = {"conditions": {"gds_vds_v": [0.1, 0.3, 0.6], "gds_ic": [1.0, 3.0, 10.0]}}
AT_VDS = {"model": "sg13_lv_nmos",
          "gm_over_id_at_vds_per_v": [[15.7, 10.3, 5.0], [16.5, 12.0, 7.6], [16.3, 11.8, 7.8]],
          "gamma_4ghz_at_vds": [[0.92, 1.24, 2.27], [0.76, 0.80, 0.89], [0.81, 0.84, 0.84]],
          "cgd_at_vds_f_per_m": [[4.9e-10, 5.6e-10, 6.7e-10], [4.4e-10, 4.5e-10, 4.8e-10],
                                 [4.2e-10, 4.3e-10, 4.4e-10]],
          "vgs_at_vds_v": [[0.48, 0.53, 0.62], [0.46, 0.51, 0.60], [0.45, 0.50, 0.59]],
          "vdsat_at_vds_v": [[0.10, 0.13, 0.19], [0.11, 0.14, 0.20], [0.11, 0.14, 0.21]],
          "cjd_area_f_per_m2": 9.1e-4, "cjd_perimeter_f_per_m": 2.4e-11}


def test_vds_tables_read_and_interpolate():
    t = extract.read_at_vds(GRID, AT_VDS, "case")
    assert t.gm_over_id_per_v.shape == t.gamma_4ghz.shape == t.cgd_f_per_m.shape == (3, 3)
    assert t.at(t.gamma_4ghz, 0.3, 3.0) == pytest.approx(0.80)
    assert t.at(t.gamma_4ghz, 0.2, 3.0) == pytest.approx((1.24 + 0.80) / 2)
    assert t.at(t.gamma_4ghz, 0.3, math.sqrt(3.0)) == pytest.approx((0.76 + 0.80) / 2)
    assert t.at(t.gamma_4ghz, 0.6, 10.0) == pytest.approx(0.84)
    for vds, ic in ((0.0999, 3.0), (0.6001, 3.0), (0.3, 0.999), (0.3, 10.01)):
        with pytest.raises(ekv.ParamsError, match="outside the grid"):
            t.at(t.gamma_4ghz, vds, ic)


def test_drain_junction_by_area_and_perimeter():
    # MN as the block draws it: 45 um in 9 fingers, ad 9.3 um2 and pd 53.72 um by the kit
    t = extract.read_at_vds(GRID, AT_VDS, "case")
    assert t.drain_junction_f(45e-6, 9) == pytest.approx(9.1e-4 * 9.3e-12 + 2.4e-11 * 53.72e-6)


@pytest.mark.parametrize("name, value, message", [
    ("gamma_4ghz_at_vds", None, "no gamma_4ghz_at_vds"),
    ("cgd_at_vds_f_per_m", [[4.4e-10, 4.5e-10, 4.8e-10]] * 2, "is not 3 rows"),
    ("gm_over_id_at_vds_per_v", [[15.7, 10.3], [16.5, 12.0], [16.3, 11.8]], "of 3 positive"),
    ("gamma_4ghz_at_vds", [[0.92, 1.24, 2.27], [0.76, "0.80", 0.89], [0.81, 0.84, 0.84]], "positive"),
    ("gamma_4ghz_at_vds", [[0.92, 1.24, 2.27], [0.76, -0.80, 0.89], [0.81, 0.84, 0.84]], "positive"),
    ("cgd_at_vds_f_per_m", [[4.9e-10, 5.6e-10, math.nan]] + [[4.4e-10] * 3] * 2, "positive"),
    ("gamma_4ghz_at_vds", 0.8, "is not 3 rows"),
    ("cjd_area_f_per_m2", None, "cjd_area_f_per_m2 = None"),
    ("cjd_perimeter_f_per_m", -2.4e-11, "is not a positive number"),
    ("cjd_perimeter_f_per_m", True, "is not a positive number"),
    ("model", "sg13_hv_nmos", "not one of the extracted devices"),
])
def test_garbled_or_missing_vds_table_fails(name, value, message):
    entry = {k: v for k, v in AT_VDS.items() if not (k == name and value is None)}
    if value is not None:
        entry[name] = value
    with pytest.raises(ekv.ParamsError, match=message):
        extract.read_at_vds(GRID, entry, "case")


@pytest.mark.parametrize("grid", [[0.1, 0.6, 0.3], [0.3], "0.1 .. 0.6", [0.1, True]])
def test_garbled_grid_fails(grid):
    raw = {"conditions": dict(GRID["conditions"], gds_vds_v=grid)}
    with pytest.raises(ekv.ParamsError, match="gds_vds_v = .* is not a rising list"):
        extract.read_at_vds(raw, AT_VDS, "case")


def test_junction_split_recovers_area_and_perimeter():
    # two synthetic junctions of known per-area and per-perimeter capacitance
    dev = extract.DEVICES[0]
    area, perimeter = 9.1e-4, 2.4e-11
    drawn = kitcards.mos_diffusion(dev.model, dev.w_m, dev.ng)
    narrow = kitcards.mos_diffusion(dev.model, extract.JUNCTION_FINGER_M * dev.ng, dev.ng)
    got = extract.junction_split(dev, area * drawn.ad_m2 + perimeter * drawn.pd_m,
                                 area * narrow.ad_m2 + perimeter * narrow.pd_m, "case")
    assert got == pytest.approx((area, perimeter), rel=1e-9)
    # a perimeter term that the drawn device does not show splits into a negative area
    with pytest.raises(ExtractError, match="not both positive"):
        extract.junction_split(dev, perimeter * drawn.pd_m, area * narrow.ad_m2 + perimeter * narrow.pd_m,
                               "case")
    with pytest.raises(ExtractError, match="is not positive"):
        extract.junction_split(dev, 0.0, 1e-15, "case")
    with pytest.raises(ExtractError, match="is not positive"):
        extract.junction_split(dev, 1e-15, -1e-15, "case")


def test_bias_check_just_past_two_percent():
    extract.check_bias(1.0199e-3, 1e-3, "inside")
    extract.check_bias(0.9801e-3, 1e-3, "inside")
    with pytest.raises(ExtractError, match="more than 2% apart"):
        extract.check_bias(1.0201e-3, 1e-3, "past")
    with pytest.raises(ExtractError, match="more than 2% apart"):
        extract.check_bias(0.9799e-3, 1e-3, "past")
