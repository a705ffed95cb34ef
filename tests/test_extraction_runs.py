"""The extraction against the kit: a rerun at tt on a short L grid against the committed
parameters, a hand calculation at the first point's bias, and second simulations (.op device
variables) of every other kind of figure it reports."""

import math
from pathlib import Path

import numpy as np
import pytest

from conftest import FIRST_POINT, ROOT
from semblance import ekv, extract, spice
from semblance.oppoint import load

PARAMS = ROOT / "params" / "sg13g2_lv.toml"
SHORT_GRID_M = [0.13e-6, 0.5e-6]
HAND_TOLERANCE = 0.05  # ID and gm of a fresh .op within 5%
CAP_TOLERANCE = 0.15  # Cgs fits to 5% RMS at 0.13 um; a factor of 2 or a lost overlap still fails
GAMMA_TOLERANCE = 0.25  # the line of eq. (18) fits the NMOS to 11% RMS; a factor of 2 still fails
GDS_TOLERANCE = 0.10


@pytest.fixture(scope="session")
def fresh(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("extract")
    return run_dir, extract.run(["tt"], SHORT_GRID_M, run_dir, jobs=2)


@pytest.fixture(scope="session")
def committed():
    return ekv.load(PARAMS)


def _entry(params: ekv.Params, model: str, corner: str, l_m: float) -> dict:
    for e in params.raw["device"]:
        if e["model"] == model and e["corner"] == corner and math.isclose(e["l_m"], l_m):
            return e
    raise AssertionError(f"{PARAMS} has no {model} {corner} {l_m}")


def test_rerun_at_tt_matches_the_committed_file(fresh, committed):
    _, results = fresh
    assert len(results) == 2 * len(SHORT_GRID_M)
    for r in results:
        old = _entry(committed, r.device.model, "tt", r.l_m)
        assert extract.regressions(r.entry, old) == [], r.where


def test_committed_file_holds_every_corner_and_length(committed):
    for d in extract.DEVICES:
        for c in extract.CORNERS:
            for l_m in extract.L_GRID_M:
                e = _entry(committed, d.model, c, l_m)
                assert e["gm_id_rms_error"] <= extract.GM_ID_RMS_LIMIT
    assert {c["name"] for c in committed.raw["corner"]} == set(extract.CORNERS)


def test_written_file_reads_back(fresh, tmp_path):
    _, results = fresh
    p = tmp_path / "p.toml"
    p.write_text(extract.render(results, ["tt"], "test", "2026-01-01", "none"))
    params = ekv.load(p)
    for r in results:
        d = params.device(r.device.model, "tt", r.l_m)
        assert d.ispec_sq_a == pytest.approx(r.entry["ispec_sq_a"], rel=1e-5)
        assert d.vt0_v == pytest.approx(r.entry["vt0_v"], abs=1e-6)


def _pmos_at_013(results) -> dict:
    return next(r.entry for r in results if r.device.polarity < 0 and math.isclose(r.l_m, 0.13e-6))


def test_pmos_in_the_nmos_deck_fails_the_pair_check(fresh, tmp_path):
    # the DC and AC decks written with the PMOS model on the NMOS's fingers
    _, results = fresh
    nmos = extract.DEVICES[0]
    wrong = extract.Device("sg13_lv_pmos", -1, nmos.w_finger_m, nmos.ng)
    got = extract.extract_one(wrong, extract.CORNERS["tt"], 0.13e-6, tmp_path)
    with pytest.raises(extract.ExtractError, match="ratio inverted or lost"):
        extract.check_pair(got.entry, _pmos_at_013(results), "PMOS model in the NMOS deck")


def test_raw_pmos_sweep_read_as_the_nmos_fails(fresh):
    run_dir, _ = fresh
    with pytest.raises(extract.ExtractError, match="other device type"):
        extract.read_sweep(run_dir / "pmos_tt_130nm" / "dc" / "sweep0.dat", +1)


@pytest.mark.xfail(strict=True, reason="listed miss: at X = 0.5 the PMOS's wider fingers carry "
                   "about the NMOS's current, so its sweep with the signs flipped, divided by "
                   "the NMOS's squares, passes the bounds (docs/extraction.md)")
def test_flipped_pmos_sweep_as_the_nmos_fails_the_pair_check(fresh):
    run_dir, results = fresh
    pmos_file = run_dir / "pmos_tt_130nm" / "dc" / "sweep0.dat"
    flipped = run_dir / "flipped.dat"
    rows = [" ".join(f"{-float(x):.9e}" if k % 2 == 0 else x for k, x in enumerate(line.split()))
            for line in pmos_file.read_text().splitlines() if line.strip()]
    flipped.write_text("\n".join(rows) + "\n")
    fit = extract.fit_gm_id(extract.read_sweep(flipped, +1), ekv.thermal_voltage_v(27.0))
    as_nmos = {"ispec_sq_a": fit.ispec_a / (extract.DEVICES[0].w_m / 0.13e-6)}
    with pytest.raises(extract.ExtractError, match="ratio inverted"):
        extract.check_pair(as_nmos, _pmos_at_013(results), "flipped PMOS sweep as the NMOS")


def test_a_negative_capacitance_fails(tmp_path, monkeypatch):
    real_run = spice.run

    def doctored(deck, run_dir, names, **kw):
        got = real_run(deck, run_dir, names, **kw)
        if "cgs_0" in got:
            got["cgs_0"] = -got["cgs_0"]
        return got

    monkeypatch.setattr(extract.spice, "run", doctored)
    with pytest.raises(extract.ExtractError, match="Cgs is not positive"):
        extract.extract_one(extract.DEVICES[0], extract.CORNERS["tt"], 0.5e-6, tmp_path)


# the first point's devices at tt, |VDS| as in the extraction
def _first_point_devices():
    core = load(FIRST_POINT).core
    nmos, pmos = extract.DEVICES
    return [(nmos, core.w_n_m, core.ng_n), (pmos, core.w_p_m, core.ng_p)], core


def _op(tmp_path: Path, dev: extract.Device, w_m: float, ng: int, l_m: float, vgs_v: float,
        vds_v: float) -> dict[str, float]:
    p = dev.polarity
    fill = {"{model}": dev.model, "{w}": f"{w_m * 1e6:.6g}u", "{l}": f"{l_m * 1e6:.6g}u",
            "{ng}": str(ng), "{vgs}": f"{p * vgs_v:.6f}", "{vds}": f"{p * vds_v:g}",
            "{vds_up}": f"{p * (vds_v + 0.025):g}", "{vds_down}": f"{p * (vds_v - 0.025):g}",
            "{vds_junction}": f"{p * extract.JUNCTION_VDS_V:g}"}
    deck = (ROOT / "tests" / "cases" / "op_device_tt.sp").read_text()
    for k, v in fill.items():
        deck = deck.replace(k, v)
    names = ["id_a", "gm_s", "cgs_f", "cgd_f", "sid_a2_per_hz", "gds_step_s", "id_step_a", "cjd_f"]
    return spice.run(deck, tmp_path / dev.prefix, names, timeout_s=120)


def _predict(d: ekv.DeviceParams, w_m: float, i_d_a: float) -> tuple[float, float, float]:
    """(IC, VGS, gm) at a drain current: eqs. (1), (2), (13), (7)."""
    ispec = ekv.ispec_a(w_m, d.l_m, d.ispec_sq_a)
    ic = i_d_a / ispec
    vgs = float(ekv.vgs_v(ic, d.vt0_v, d.n, d.u_t_v, d.lambda_c))
    return ic, vgs, float(ekv.gm_s(i_d_a, ispec, d.n, d.u_t_v, d.lambda_c))


def within(measured: float, predicted: float, tolerance: float) -> bool:
    return abs(predicted / measured - 1) <= tolerance


def test_within_just_past_and_a_factor_of_two():
    assert within(1.0, 1.0499, HAND_TOLERANCE) and within(1.0, 0.9501, HAND_TOLERANCE)
    assert not within(1.0, 1.0501, HAND_TOLERANCE) and not within(1.0, 0.9499, HAND_TOLERANCE)
    assert not within(1.0, 2.0, GAMMA_TOLERANCE) and not within(2.0, 1.0, GAMMA_TOLERANCE)


def test_hand_calculation_at_the_first_point(tmp_path, committed):
    # Mn at the first point's IC (designs/first_point.toml), Mp at the same current
    devices, core = _first_point_devices()
    for dev, w_m, ng in devices:
        d = committed.device(dev.model, "tt", core.l_m)
        ic, vgs, gm = _predict(d, w_m, core.i_core_a)
        got = _op(tmp_path, dev, w_m, ng, core.l_m, vgs, extract.VDS_SAT_V)
        assert within(got["id_a"], core.i_core_a, HAND_TOLERANCE), (dev.model, ic, got)
        assert within(got["gm_s"], gm, HAND_TOLERANCE), (dev.model, ic, gm, got)


def test_swapped_device_type_misses_the_hand_calculation(tmp_path, committed):
    devices, core = _first_point_devices()
    (nmos, w_m, ng), _ = devices
    wrong = committed.device("sg13_lv_pmos", "tt", core.l_m)
    ic, vgs, gm = _predict(wrong, w_m, core.i_core_a)
    got = _op(tmp_path, nmos, w_m, ng, core.l_m, vgs, extract.VDS_SAT_V)
    assert not within(got["id_a"], core.i_core_a, HAND_TOLERANCE), got


def test_second_simulation_of_capacitances_noise_and_gds(tmp_path, committed):
    devices, core = _first_point_devices()
    vds_index = extract.GDS_VDS_V.index(0.3)
    for dev, w_m, ng in devices:
        d = committed.device(dev.model, "tt", core.l_m)
        ic, vgs, gm = _predict(d, w_m, core.i_core_a)
        got = _op(tmp_path, dev, w_m, ng, core.l_m, vgs, extract.VDS_SAT_V)
        ic_op = got["id_a"] / ekv.ispec_a(w_m, d.l_m, d.ispec_sq_a)
        cgs = float(ekv.cgs0_f_per_m2(ic_op, d.n, d.x1_f_per_m2, d.x2_f_per_m2)) * w_m * d.l_m
        assert within(got["cgs_f"], cgs, CAP_TOLERANCE), (dev.model, cgs, got)
        assert within(got["cgd_f"], ekv.cgd_f(w_m, d.cgd0_f_per_m), CAP_TOLERANCE), got
        assert within(got["cjd_f"], d.cjd_f_per_m * w_m, CAP_TOLERANCE), got
        gamma_op = got["sid_a2_per_hz"] / (4 * ekv.K_B * (27.0 + ekv.T_ZERO_K) * got["gm_s"])
        assert within(gamma_op, float(ekv.gamma_n(ic_op, d.gamma_w, d.alpha_n)),
                      GAMMA_TOLERANCE), (dev.model, gamma_op)

        # gds at 0.3 V: the table, read at this IC, against a 50 mV step of a fresh .op
        entry = _entry(committed, dev.model, "tt", core.l_m)
        row = entry["gds_over_id_per_v"][vds_index]
        at_03 = _op(tmp_path, dev, w_m, ng, core.l_m, vgs, 0.3)
        ic_03 = at_03["id_step_a"] / ekv.ispec_a(w_m, d.l_m, d.ispec_sq_a)
        table = float(np.interp(math.log(ic_03), np.log(extract.GDS_IC), row))
        assert within(at_03["gds_step_s"] / at_03["id_step_a"], table, GDS_TOLERANCE), (
            dev.model, ic_03, table, at_03)


# the tables on the gds grid
def test_committed_vds_tables_hold_their_shape_and_range(committed):
    for e in committed.raw["device"]:
        where = f"{e['model']} {e['corner']} L = {e['l_m'] * 1e6:g} um"
        t = extract.read_at_vds(committed.raw, e, where)
        assert t.gm_over_id_per_v.shape == (len(extract.GDS_VDS_V), len(extract.GDS_IC)), where
        assert np.all((t.gm_over_id_per_v > 1) & (t.gm_over_id_per_v < 40)), where
        # Near triode (0.1 V) gm falls while the channel's noise does not, so gamma reaches 18
        # there; Cgd takes up to half the channel, about Cox L / 2.
        assert np.all((t.gamma_4ghz > 0.3) & (t.gamma_4ghz < 30)), where
        assert np.all((t.cgd_f_per_m > 1e-10) & (t.cgd_f_per_m < 1e-9 + 1e-2 * e["l_m"])), where
        assert 3e-4 < t.cjd_area_f_per_m2 < 3e-3 and 0 < t.cjd_perimeter_f_per_m < 1e-10, where
        # gm/ID is the product of the two gds tables, each printed to six figures
        product = np.asarray(e["gm_over_gds"]) * np.asarray(e["gds_over_id_per_v"])
        assert np.allclose(t.gm_over_id_per_v, product, rtol=2e-5, atol=0), where


# MN and MP as the block draws them, at its VDS and current (designs/uwb_lna.op.toml)
BLOCK_DEVICES = (("sg13_lv_nmos", 45e-6, 9), ("sg13_lv_pmos", 82.95e-6, 15))
BLOCK_VDS_V = 0.3
BLOCK_IC = 2.3
DRAIN_TOLERANCE = 0.03
GAMMA_AT_VDS_TOLERANCE = 0.03


def _block_op(tmp_path: Path, model: str, w_m: float, ng: int, entry: dict) -> dict[str, float]:
    dev = next(d for d in extract.DEVICES if d.model == model)
    row = extract.GDS_VDS_V.index(BLOCK_VDS_V)
    u_t = ekv.thermal_voltage_v(27.0)
    vgs = float(ekv.vgs_v(BLOCK_IC, entry["vt0_at_vds_v"][row], entry["n"], u_t, entry["lambda_c"]))
    p = dev.polarity
    fill = {"{model}": model, "{w}": f"{w_m * 1e6:.6g}u", "{l}": "0.13u", "{ng}": str(ng),
            "{vgs}": f"{p * vgs:.6f}", "{vds}": f"{p * BLOCK_VDS_V:g}"}
    deck = (ROOT / "tests" / "cases" / "op_drain_tt.sp").read_text()
    for k, v in fill.items():
        deck = deck.replace(k, v)
    names = ["id_a", "gm_s", "sid_op_a2_per_hz", "cdd_f", "cgdol_f", "cjd_f", "cgd_f",
             "sid_4ghz_a2_per_hz"]
    return spice.run(deck, tmp_path / dev.prefix, names, timeout_s=120)


def test_drain_capacitance_and_gamma_at_the_drawn_fingers(tmp_path, committed):
    # The .op's own drain capacitance with gate, source and body held is cdd (intrinsic, which
    # holds the channel's cgd, csd and cbd) plus the gate overlap cgdol and the junction cjd;
    # the table's Cgd is the gate's share only, and csd + cbd is under 0.3% of the sum here.
    four_kt = 4 * ekv.K_B * (27.0 + ekv.T_ZERO_K)
    for model, w_m, ng in BLOCK_DEVICES:
        entry = _entry(committed, model, "tt", 0.13e-6)
        t = extract.read_at_vds(committed.raw, entry, model)
        got = _block_op(tmp_path, model, w_m, ng, entry)
        ic = got["id_a"] / (entry["ispec_sq_a"] * w_m / 0.13e-6)
        assert abs(ic / BLOCK_IC - 1) < 0.15, (model, ic)

        ours = t.at(t.cgd_f_per_m, BLOCK_VDS_V, ic) * w_m + t.drain_junction_f(w_m, ng)
        op = got["cdd_f"] + got["cgdol_f"] + got["cjd_f"]
        assert within(op, ours, DRAIN_TOLERANCE), (model, ours, op)
        # the 0.6 V figures at the extraction's fingers miss
        before = (entry["cgd0_f_per_m"] + entry["cjd_f_per_m"]) * w_m
        assert not within(op, before, DRAIN_TOLERANCE), (model, before, op)

        gamma = got["sid_4ghz_a2_per_hz"] / (four_kt * got["gm_s"])
        assert within(gamma, t.at(t.gamma_4ghz, BLOCK_VDS_V, ic), GAMMA_AT_VDS_TOLERANCE), (
            model, gamma)
        line = float(ekv.gamma_n(ic, entry["gamma_w_4ghz"], entry["alpha_n_4ghz"]))
        assert not within(gamma, line, GAMMA_AT_VDS_TOLERANCE), (model, line, gamma)
        assert within(got["gm_s"] / got["id_a"], t.at(t.gm_over_id_per_v, BLOCK_VDS_V, ic),
                      GAMMA_AT_VDS_TOLERANCE), model


def test_drain_tolerance_just_past():
    assert within(1.0, 1.0299, DRAIN_TOLERANCE) and within(1.0, 0.9701, DRAIN_TOLERANCE)
    assert not within(1.0, 1.0301, DRAIN_TOLERANCE) and not within(1.0, 0.9699, DRAIN_TOLERANCE)
