"""Forward body bias: the tool's VGS from the VBS tables against a kit .dc at ss -40 C, the
constant-n body term it replaces, and the checks on the VBS sweeps."""

import numpy as np
import pytest

from conftest import FIRST_POINT, ROOT
from semblance import ekv, extract, spice
from semblance.oppoint import load

PARAMS = ROOT / "params" / "sg13g2_lv.toml"
VBS_V = 0.34  # the wells' forward bias of the planning probe (DR20)
CURRENTS_A = (0.2e-3, 0.537e-3, 1.0e-3)


@pytest.fixture(scope="module")
def committed():
    return ekv.load(PARAMS)


def kit_vgs(tmp_path, dev: extract.Device, w_m: float, ng: int, l_m: float, vbs_v: float,
            currents_a) -> list[float]:
    """|VGS| at each current, read off a kit .dc sweep with the body at vbs_v."""
    p = dev.polarity
    fill = {"{model}": dev.model, "{w}": f"{w_m * 1e6:.6g}u", "{l}": f"{l_m * 1e6:.6g}u",
            "{ng}": str(ng), "{vds}": f"{p * extract.VDS_SAT_V:g}", "{vbs}": f"{p * vbs_v:g}",
            "{vgs_start}": "0", "{vgs_stop}": f"{p * 1.2:g}", "{vgs_step}": f"{p * 0.001:g}"}
    deck = (ROOT / "tests" / "cases" / "dc_vbs_ss_cold.sp").read_text()
    for key, value in fill.items():
        assert key in deck, key
        deck = deck.replace(key, value)
    run_dir = tmp_path / f"{dev.prefix}_{vbs_v:g}"
    spice.run(deck, run_dir, [], timeout_s=120)
    vg, ids = spice.read_columns(run_dir / "ids.dat", 1, least_rows=100)
    vg, ids = np.abs(np.asarray(vg)), np.abs(np.asarray(ids))
    return [float(np.interp(np.log(i), np.log(ids[vg > 0.2]), vg[vg > 0.2])) for i in currents_a]


def devices():
    core = load(FIRST_POINT).core
    nmos, pmos = extract.DEVICES
    return [(nmos, core.w_n_m, core.ng_n), (pmos, core.w_p_m, core.ng_p)], core.l_m


@pytest.mark.parametrize("index", [0, 1])
def test_tool_vgs_at_vbs_034_meets_a_kit_dc_at_ss_cold(tmp_path, committed, index):
    (dev, w_m, ng), l_m = devices()[0][index], devices()[1]
    d = committed.device(dev.model, "ss_cold", l_m)
    for i_d, kit in zip(CURRENTS_A, kit_vgs(tmp_path, dev, w_m, ng, l_m, VBS_V, CURRENTS_A)):
        extract.check_vgs(d.vgs_v(i_d, w_m, VBS_V), kit, f"{dev.model} at {i_d * 1e3:g} mA")


def test_constant_n_body_term_overstates_the_relief_at_ss_cold(tmp_path, committed):
    (dev, w_m, ng), l_m = devices()[0][0], devices()[1]
    d = committed.device(dev.model, "ss_cold", l_m)
    at_0, at_vbs = (kit_vgs(tmp_path, dev, w_m, ng, l_m, v, [0.537e-3])[0] for v in (0.0, VBS_V))
    kit_relief = at_0 - at_vbs
    constant_n = (d.n - 1) * VBS_V
    tables = d.vgs_v(0.537e-3, w_m, 0.0) - d.vgs_v(0.537e-3, w_m, VBS_V)
    assert constant_n - kit_relief > 0.05, (constant_n, kit_relief)
    assert abs(tables - kit_relief) < extract.VGS_TOLERANCE_V, (tables, kit_relief)


def test_vgs_check_just_inside_and_just_past_10_mv():
    extract.check_vgs(0.5099, 0.5, "inside")
    extract.check_vgs(0.4901, 0.5, "inside")
    for tool in (0.5101, 0.4899):
        with pytest.raises(extract.ExtractError, match="10 mV apart"):
            extract.check_vgs(tool, 0.5, "past")


def test_vt0_must_fall_with_forward_body_bias():
    extract.check_vbs([0.50, 0.49, 0.48, 0.47, 0.46, 0.45], "falling")
    for bad in ([0.45, 0.46, 0.47, 0.48, 0.49, 0.50], [0.50, 0.49, 0.49, 0.47, 0.46, 0.45],
                [0.50, 0.49, 0.48]):
        with pytest.raises(extract.ExtractError, match="does not fall"):
            extract.check_vbs(bad, "bad")


def test_tables_refuse_a_vbs_outside_the_grid(committed):
    d = committed.device("sg13_lv_nmos", "tt", 0.13e-6)
    with pytest.raises(ekv.ParamsError, match="outside"):
        d.at_vbs(0.6)


def test_garbled_or_missing_vbs_sweep_fails(tmp_path):
    dev, corner = extract.DEVICES[0], extract.CORNERS["tt"]
    run_dir = tmp_path / "vbs"
    with pytest.raises(extract.ExtractError, match="no such wrdata file"):
        extract.read_column(run_dir / "gmb0.dat", None, dev.polarity)
    extract.fit_vbs(dev, corner, 0.5e-6, 0.0, run_dir)
    sweep = extract.read_sweep(run_dir / "vbs0.dat", dev.polarity)
    lines = (run_dir / "gmb0.dat").read_text().splitlines()
    (run_dir / "gmb0.dat").write_text("\n".join(lines[:-3] + ["1.0 nan"] + lines[-2:]) + "\n")
    with pytest.raises(extract.ExtractError, match="not finite|unparsed"):
        extract.read_column(run_dir / "gmb0.dat", sweep, dev.polarity)
    (run_dir / "gmb0.dat").write_text("\n".join(lines[::2]) + "\n")
    with pytest.raises(extract.ExtractError, match="VGS points"):
        extract.read_column(run_dir / "gmb0.dat", sweep, dev.polarity)
