"""The agreement check: its tolerances at their limits, its inputs, a swapped netlist, the
tool's point, and the table1-swap fault's predicted effect."""

import copy
import math
import re
from dataclasses import replace

import pytest

from conftest import ROOT
from semblance import agreement, cli, ekv, netlist, optimise, oppoint, request, spice

POINT = ROOT / "designs" / "uwb_lna.op.toml"
PICK = ROOT / "designs" / "pick.op.toml"
REQUEST = ROOT / "designs" / "uwb_tag.toml"
PREDICTED = {"gm_n_s": 6e-3, "gm_p_s": 5e-3, "r_in_low_ohm": 90.0, "r_in_rf_ohm": 80.0,
             "av_db": 11.0, "f_high_hz": 7e9, "vgs_n_v": 0.52, "vsg_p_v": 0.51}


@pytest.fixture(scope="module")
def op():
    return oppoint.load(POINT)


@pytest.fixture(scope="module")
def req():
    return request.load(REQUEST)


@pytest.fixture(scope="module")
def params():
    return ekv.load(optimise.PARAMS)


def _moved(name, factor=None, step=None):
    out = dict(PREDICTED)
    out[name] = out[name] * factor if factor is not None else out[name] + step
    return out


def _passes(simulated):
    return [f.passes for f in agreement.compare(PREDICTED, simulated, agreement.TOLERANCES)]


@pytest.mark.parametrize("name", ["gm_n_s", "gm_p_s", "r_in_low_ohm", "r_in_rf_ohm", "f_high_hz"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_each_ratio_flips_just_past_its_limit(name, sign):
    limit = agreement.TOLERANCES[name].limit
    assert all(_passes(_moved(name, factor=1 + sign * (limit - 1e-6))))
    assert _passes(_moved(name, factor=1 + sign * (limit + 1e-6))).count(False) == 1


@pytest.mark.parametrize("sign", [+1, -1])
def test_av_flips_just_past_0_3_db(sign):
    assert all(_passes(_moved("av_db", step=sign * (0.3 - 1e-6))))
    assert not all(_passes(_moved("av_db", step=sign * (0.3 + 1e-6))))


@pytest.mark.parametrize("name", ["vgs_n_v", "vsg_p_v"])
@pytest.mark.parametrize("sign", [+1, -1])
def test_each_vgs_flips_just_past_10_mv(name, sign):
    assert all(_passes(_moved(name, step=sign * (0.010 - 1e-6))))
    assert _passes(_moved(name, step=sign * (0.010 + 1e-6))).count(False) == 1


@pytest.mark.parametrize("side", ["predicted", "simulated"])
@pytest.mark.parametrize("value", [None, math.nan])
def test_a_missing_or_nan_figure_on_either_side_fails(side, value):
    broken = dict(PREDICTED)
    if value is None:
        del broken["av_db"]
    else:
        broken["av_db"] = value
    pair = (broken, PREDICTED) if side == "predicted" else (PREDICTED, broken)
    with pytest.raises(agreement.AgreementError, match="av_db"):
        agreement.compare(*pair, agreement.TOLERANCES)


def test_a_missing_or_nan_ngspice_line_fails():
    lines = [f"{name} = 1.0" for name in agreement.SIMULATED]
    with pytest.raises(spice.SpiceError, match="no line for f_high_hz"):
        spice.parse("\n".join(line for line in lines if not line.startswith("f_high_hz")),
                    list(agreement.SIMULATED), "test")
    with pytest.raises(spice.SpiceError, match="gm_n_s = nan"):
        spice.parse("\n".join(lines).replace("gm_n_s = 1.0", "gm_n_s = nan"),
                    list(agreement.SIMULATED), "test")


def test_a_netlist_without_its_core_device_fails(op, req, tmp_path):
    text = netlist.spice(op, "test")
    with pytest.raises(agreement.AgreementError, match="XMP"):
        agreement.deck(tmp_path / "cell.spice", text.replace("XMP ", "XMQ "), req)


def test_the_review_case_needs_the_full_forms():
    # DR1: ngspice Rin 83.7 ohm and Av 10.3 dB, with 1 / (gm,n + gm,p) = 67.9 ohm, gm/gds 12
    gm, r = 1 / 67.9, 550.0
    ro = 12 / (gm / 2) / 2
    simulated = {"r_in_low_ohm": 83.7, "av_db": 10.3}
    full = {"r_in_low_ohm": (r / 2 + ro) / (1 + gm * ro),
            "av_db": 20 * math.log10((gm + 1 / ro) / (2 / r + 1 / ro))}
    short = {"r_in_low_ohm": 1 / gm, "av_db": 20 * math.log10(gm * r / 2)}
    tolerances = {k: agreement.TOLERANCES[k] for k in simulated}
    assert all(f.passes for f in agreement.compare(full, simulated, tolerances))
    missed = {f.name: f for f in agreement.compare(short, simulated, tolerances)}
    assert abs(missed["r_in_low_ohm"].error) > 0.15
    assert abs(missed["av_db"].error) > 1.0


def test_the_tools_point_agrees_with_ngspice_and_the_short_forms_do_not(op, req, params, tmp_path):
    passed, text = agreement.run(op, "designs/uwb_lna.op.toml", req, params, tmp_path / "run")
    assert passed, text
    assert text.splitlines()[-1].startswith("agreement: PASS")
    simulated = spice.parse((tmp_path / "run" / "deck.log").read_text(), list(agreement.SIMULATED), "log")
    predicted = agreement.predict(op, req, params)
    assert abs(simulated["r_in_low_ohm"] / predicted["r_in_short_ohm"] - 1) > 0.15
    assert abs(simulated["av_db"] - predicted["av_short_db"]) > 1.0


def test_a_netlist_with_nmos_and_pmos_swapped_fails(op, req, params, tmp_path):
    text = netlist.spice(op, "test")
    lines = text.splitlines()
    for k, line in enumerate(lines):
        if line.startswith(("XMN ", "XMP ")):
            a, b = ("sg13_lv_nmos", "sg13_lv_pmos") if line.startswith("XMN") else ("sg13_lv_pmos", "sg13_lv_nmos")
            assert a in line
            lines[k] = line.replace(a, b)
    # the swapped stack carries 0.3 uA: X to OUT never rises, so f_high cannot be measured
    with pytest.raises(spice.SpiceError, match="f_high_hz"):
        agreement.run(op, "swapped", req, params, tmp_path / "run", "\n".join(lines))
    log = dict(re.findall(r"^(gm_[np]_s) = (\S+)$", (tmp_path / "run" / "deck.log").read_text(), re.M))
    log = {k: float(v) for k, v in log.items()}
    right = agreement.predict(op, req, params)
    assert log["gm_n_s"] < 0.01 * right["gm_n_s"] and log["gm_p_s"] < 0.01 * right["gm_p_s"]


def _swapped(params):
    raw = copy.deepcopy(params.raw)
    pairs = {}
    for e in raw["device"]:
        pairs.setdefault((e["corner"], e["l_m"]), {})[e["model"]] = e
    for pair in pairs.values():
        n, p = pair["sg13_lv_nmos"], pair["sg13_lv_pmos"]
        n["ispec_sq_a"], p["ispec_sq_a"] = p["ispec_sq_a"], n["ispec_sq_a"]
    return replace(params, raw=raw)


def test_table1_swap_moves_each_gm_past_its_tolerance_and_rin_within_its_own(op, req, params):
    # the fault's prediction at attempt 4's point: the gm lines fail (and Av and f_high with
    # them, as the fault's expected line says); Rin and each VGS stay inside their tolerances
    right = agreement.predict(op, req, params)
    wrong = agreement.predict(op, req, _swapped(params))
    assert right["gm_n_s"] / wrong["gm_n_s"] > 1.15
    assert wrong["gm_p_s"] / right["gm_p_s"] > 1.15
    for name in ("r_in_low_ohm", "r_in_rf_ohm"):
        assert abs(wrong[name] / right[name] - 1) < agreement.TOLERANCES[name].limit, name
    for name in ("vgs_n_v", "vsg_p_v"):
        assert abs(wrong[name] - right[name]) < agreement.TOLERANCES[name].limit, name


@pytest.mark.xfail(strict=True, reason="listed miss: at attempt 4's point the swap moves the "
                   "predicted f_high by 11.7% and Rin at 500 MHz by 2.7%, past 2%; the closed "
                   "forms the stage model replaced moved them under 2%")
def test_table1_swap_moves_rin_and_f_high_under_2_percent(op, req, params):
    right = agreement.predict(op, req, params)
    wrong = agreement.predict(op, req, _swapped(params))
    for name in ("r_in_low_ohm", "r_in_rf_ohm", "f_high_hz"):
        assert wrong[name] / right[name] == pytest.approx(1, abs=0.02), name


@pytest.mark.xfail(strict=True, reason="listed miss: at attempt 4's point (Wn 45 um, R 540 ohm) "
                   "the swap moves the predicted Av by 0.39 dB, past 0.1 dB")
def test_table1_swap_moves_av_under_a_tenth_of_a_db(op, req, params):
    right = agreement.predict(op, req, params)
    wrong = agreement.predict(op, req, _swapped(params))
    assert wrong["av_db"] == pytest.approx(right["av_db"], abs=0.1)


def test_the_pick_is_what_the_design_step_writes(tmp_path):
    made = tmp_path / "pick.op.toml"
    cli.main(["design", str(REQUEST), "--out-dir", str(tmp_path / "design"), "--op", str(made),
              "--no-plot"])
    assert made.read_text() == PICK.read_text()
    for point in (POINT, PICK):
        assert point.read_text().startswith("# Generated by `semblance design` (make design)")
    # the block's point is the pick with two lines of its own after the header
    assert [x for x in POINT.read_text().splitlines() if not x.startswith("#")] == \
        [x for x in PICK.read_text().splitlines() if not x.startswith("#")]
