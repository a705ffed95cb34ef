"""benches/noise.sp: on a resistive stand-in against the hand noise figure, and on the block's
schematic at tt against eq. (46b) of the reference paper."""

import math
import pytest

from conftest import ROOT, THIRD_POINT, write_cell
from semblance import ekv, oppoint, optimise, request, spice, stage

BENCH = ROOT / "benches" / "noise.sp"
CASES = ROOT / "tests" / "cases"
NAMES = ["i_core_ua", "nf_db", "nf_max_db"]


def run_bench(tmp_path, include: str, temp_c: float = 27.0, body=None) -> dict[str, float]:
    title, text = BENCH.read_text().split("\n", 1)
    header = [".param vdd=1.2", f".temp {temp_c:g}", f".include {include}"]
    return spice.run("\n".join([title, *header, body or text]), tmp_path / "run", NAMES, timeout_s=120)


def shunt_nf_db(temp_c: float, f_hz: float) -> float:
    # the shunt's noise current sees the port and bond wire: F = 1 + (T / T0) |Rs + jwLp|^2 / (Rs Rsh)
    z2 = 50.0 ** 2 + (2 * math.pi * f_hz * 0.5e-9) ** 2
    return 10 * math.log10(1 + (temp_c + 273.15) / 290 * z2 / (50 * 50))


@pytest.mark.parametrize("temp_c", [27.0, 125.0])
def test_a_matched_shunt_gives_the_hand_noise_figure(tmp_path, temp_c):
    got = run_bench(tmp_path, str(CASES / "noise_shunt.spice"), temp_c)
    assert got["nf_db"] == pytest.approx(shunt_nf_db(temp_c, 4e9), abs=0.01)  # 3.22 dB at 27 C
    assert got["nf_max_db"] == pytest.approx(shunt_nf_db(temp_c, 5e9), abs=0.01)
    assert got["i_core_ua"] == pytest.approx(100, rel=1e-3)


def test_the_source_stays_at_290_k_when_the_circuit_is_hot(tmp_path):
    # with the source at 125 C too, both noises would scale alike and F would stay at 3.15 dB
    got = run_bench(tmp_path, str(CASES / "noise_shunt.spice"), 125.0)
    assert got["nf_db"] > shunt_nf_db(-273.15 + 290, 4e9) + 0.5


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, str(tmp_path / "none.spice"))


def test_a_garbled_deck_fails(tmp_path):
    body = BENCH.read_text().split("\n", 1)[1].replace("noise v(out) Vemf", "noise v(out Vemf")
    with pytest.raises(spice.SpiceError):
        run_bench(tmp_path, str(CASES / "noise_shunt.spice"), body=body)


def test_the_block_at_tt_is_eq_46b_within_half_a_db(tmp_path):
    op = oppoint.load(THIRD_POINT)
    req, params = request.load(ROOT / "designs" / "uwb_tag.toml"), ekv.load(optimise.PARAMS)
    tt = next(c for c in optimise.corners(params, req) if c.name == "tt")
    law = optimise.BIAS_LAW[op.bias.kind]
    none = optimise.Allowances.none()
    points = optimise.built_at(op, tt, req, none)
    got = {k: float(v[0]) for k, v in optimise.evaluate(points, tt, law, req, none).items()}
    gammas = []
    for model, w in (("sg13_lv_nmos", op.core.w_n_m), ("sg13_lv_pmos", op.core.w_p_m)):
        e = optimise._entry(tt, model, op.core.l_m)
        ic = got["i_core_a"] / ekv.ispec_a(w, op.core.l_m, e["ispec_sq_a"])
        gammas.append(ekv.gamma_n(ic, e["gamma_w_4ghz"], e["alpha_n_4ghz"]))
    # eq. (46b) takes G_m of one device (Rin = 1 / (2 G_m)); the pair's sum would give 3.37 dB
    f = stage.noise_factor(got["gm_in_s"] / 2, op.core.r_load_ohm, 50.0, stage.gamma_pair(*gammas))
    _, cell = write_cell(tmp_path, THIRD_POINT)
    title, body = BENCH.read_text().split("\n", 1)
    header = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
              f".include {cell}", ".param vdd=1.2", ".temp 27"]
    bench = spice.run("\n".join([title, *header, body]), tmp_path / "block", NAMES, timeout_s=120)
    # the third layout's point; 2026-12-23: eq. (46b) 5.25 dB, the bench 5.04 dB
    assert bench["nf_db"] == pytest.approx(10 * math.log10(f), abs=0.5)
