"""Reading the kit's cards: a kit not on this machine, a missing section or a garbled value
fails with the card named, never with a number made up."""

import shutil
from pathlib import Path

import pytest

from semblance import kit, spice

REAL = kit.models_dir()


def _copy_cards(tmp_path: Path, monkeypatch) -> Path:
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ("resistors_mod.lib", "capacitors_mod.lib", "cornerCAP.lib", "cornerRES.lib",
                 kit.MOS_CARD):
        shutil.copy(REAL / name, models / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return models


def _fake_kit(tmp_path: Path, monkeypatch, res_text: str) -> None:
    (_copy_cards(tmp_path, monkeypatch) / "cornerRES.lib").write_text(res_text)


def _fake_mod(tmp_path: Path, monkeypatch, name: str, old: str, new: str) -> None:
    card = _copy_cards(tmp_path, monkeypatch) / name
    text = card.read_text()
    assert old in text
    card.write_text(text.replace(old, new))


def test_real_cards_read():
    assert kit.rppd("res_typ").rsh_ohm == 260.0
    assert kit.rppd("res_wcs").rsh_ohm > kit.rppd("res_bcs").rsh_ohm
    assert kit.cmim("cap_wcs").c_area_f_per_um2 > kit.cmim("cap_bcs").c_area_f_per_um2
    # rppd rises with temperature; the MIM barely moves
    assert kit.rppd("res_typ").tc1_per_k > 0
    assert abs(kit.cmim("cap_typ").tc1_per_k) < kit.rppd("res_typ").tc1_per_k


def test_missing_rppd_tc_fails(tmp_path, monkeypatch):
    _fake_mod(tmp_path, monkeypatch, "resistors_mod.lib", "+tc1=", "+tcx=")
    with pytest.raises(kit.KitError, match="no parameter tc1"):
        kit.rppd("res_typ")


def test_garbled_cmim_tc_fails(tmp_path, monkeypatch):
    _fake_mod(tmp_path, monkeypatch, "capacitors_mod.lib", "TC1=3.6E-6", "TC1=")
    with pytest.raises(kit.KitError, match="cmim_core has no TC1"):
        kit.cmim("cap_typ")


def test_nokit_is_refused():
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        kit.rppd("res_typ", kit="nokit")


def test_missing_section_fails(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch, ".LIB res_bcs\n.param rsh_rppd = 234.0\n.ENDL res_bcs\n")
    with pytest.raises(kit.KitError, match="cornerRES.lib: no section res_typ"):
        kit.rppd("res_typ")


def test_garbled_value_fails(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch, ".LIB res_typ\n.param rsh_rppd = 26O.0\n.ENDL res_typ\n")
    with pytest.raises(kit.KitError, match="rsh_rppd = 26O.0 is not a number"):
        kit.rppd("res_typ")


def test_missing_parameter_fails(tmp_path, monkeypatch):
    _fake_kit(tmp_path, monkeypatch, ".LIB res_typ\n.param rsh_rhigh = 1360\n.ENDL res_typ\n")
    with pytest.raises(kit.KitError, match="no parameter rsh_rppd"):
        kit.rppd("res_typ")


def test_missing_kit_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="no ngspice models for ihp-sg13g2"):
        kit.rppd("res_typ")


# the lv MOS diffusions against the .op of the kit's own subcircuit
MOS_OP_DECK = """ad, pd, as and ps of sg13_lv_nmos and sg13_lv_pmos as the kit computes them
.lib cornerMOSlv.lib mos_tt
{instances}.control
op
{lets}print {names}
.endc
.end
"""
MOS_CASES = [("sg13_lv_nmos", 45e-6, 9), ("sg13_lv_pmos", 82.95e-6, 15), ("sg13_lv_nmos", 40e-6, 8),
             ("sg13_lv_pmos", 88e-6, 16), ("sg13_lv_nmos", 0.1e-6, 2)]


def test_mos_diffusion_against_the_op(tmp_path):
    instances, lets, names = [], [], []
    for k, (model, w_m, ng) in enumerate(MOS_CASES):
        instances.append(f"XM{k} d{k} 0 0 0 {model} w={w_m * 1e6:.6g}u l=0.13u ng={ng}\nVD{k} d{k} 0 0\n")
        for key in ("ad", "pd", "as", "ps"):
            lets.append(f"let {key}_{k} = @n.xm{k}.n{model}[{key}]\n")
            names.append(f"{key}_{k}")
    deck = MOS_OP_DECK.format(instances="".join(instances), lets="".join(lets), names=" ".join(names))
    got = spice.run(deck, tmp_path / "mos", names, timeout_s=60)
    for k, (model, w_m, ng) in enumerate(MOS_CASES):
        d = kit.mos_diffusion(model, w_m, ng)
        ours = {"ad": d.ad_m2, "pd": d.pd_m, "as": d.as_m2, "ps": d.ps_m}
        for key, value in ours.items():
            assert value == pytest.approx(got[f"{key}_{k}"], rel=1e-6), (model, w_m, ng, key)
    # odd fingers share the drain and source alike; even ones give the drain less
    odd, even = kit.mos_diffusion(*MOS_CASES[0]), kit.mos_diffusion(*MOS_CASES[2])
    assert odd.ad_m2 == odd.as_m2 and even.ad_m2 < even.as_m2


def test_mos_diffusion_refuses_other_models_and_kits():
    with pytest.raises(kit.KitError, match="not one of"):
        kit.mos_diffusion("sg13_hv_nmos", 1e-6, 1)
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        kit.mos_diffusion("sg13_lv_nmos", 1e-6, 1, kit="nokit")
    with pytest.raises(kit.KitError, match="is no device"):
        kit.mos_diffusion("sg13_lv_nmos", 1e-6, 0)


def test_mos_diffusion_with_a_garbled_card_fails(tmp_path, monkeypatch):
    _fake_mod(tmp_path, monkeypatch, kit.MOS_CARD, "ad='max(w/ng,wmin)*z2/2*ng'",
              "ad='max(w/ng,wmin)*z2/2*ng)'")
    kit.mos_diffusion("sg13_lv_nmos", 45e-6, 9)  # the odd branch is untouched
    with pytest.raises(kit.KitError, match="sg13_lv_nmos ad = .* is not a number"):
        kit.mos_diffusion("sg13_lv_nmos", 40e-6, 8)


def test_mos_diffusion_without_its_default_fails(tmp_path, monkeypatch):
    _fake_mod(tmp_path, monkeypatch, kit.MOS_CARD, "z2=0.38e-6", "zz=0.38e-6")
    with pytest.raises(kit.KitError, match="has no default z2"):
        kit.mos_diffusion("sg13_lv_pmos", 80e-6, 15)


# rppd's end capacitance against an .ac of the kit's subcircuit
RPPD_TOLERANCE = 0.10


def test_rppd_end_capacitance_against_the_ac(tmp_path):
    # both ends on one AC source, so no current flows through the body: half of bn's current
    deck = ("rppd end capacitance\n.lib cornerRES.lib res_typ\n.temp 27\nVA a 0 0 ac 1\nVBN bn 0 0\n"
            "XR a a bn rppd w=3u l=6.9u\n.control\nac lin 1 100meg 100meg\n"
            "let c_end_f = imag(i(VBN)) / (2 * 2 * pi * 100e6)\nprint c_end_f\n.endc\n.end\n")
    got = spice.run(deck, tmp_path / "rppd", ["c_end_f"], timeout_s=60)["c_end_f"]
    ours = kit.rppd_end_capacitance_f(3e-6, 6.9e-6)
    assert abs(ours / got - 1) <= RPPD_TOLERANCE, (ours, got)
    assert 1.0e-15 < ours < 1.6e-15
    # area and perimeter both count: a wider, longer resistor has more
    assert kit.rppd_end_capacitance_f(6e-6, 6.9e-6) > ours
    assert kit.rppd_end_capacitance_f(3e-6, 13.8e-6) > ours


def test_rppd_tolerance_just_past():
    assert abs(1.0999 / 1.0 - 1) <= RPPD_TOLERANCE and not abs(1.1001 / 1.0 - 1) <= RPPD_TOLERANCE
    assert not abs(0.8999 / 1.0 - 1) <= RPPD_TOLERANCE


def test_rppd_end_capacitance_refuses_nokit_and_no_resistor():
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        kit.rppd_end_capacitance_f(3e-6, 6.9e-6, kit="nokit")
    with pytest.raises(kit.KitError, match="is no resistor"):
        kit.rppd_end_capacitance_f(0.0, 6.9e-6)


def test_rppd_end_capacitance_without_ca_fails(tmp_path, monkeypatch):
    _fake_mod(tmp_path, monkeypatch, "resistors_mod.lib", "+ca=cax\n", "+cz=cax\n")
    with pytest.raises(kit.KitError, match="no parameter ca"):
        kit.rppd_end_capacitance_f(3e-6, 6.9e-6)


def test_rppd_with_a_bias_dependent_end_is_refused(tmp_path, monkeypatch):
    _fake_mod(tmp_path, monkeypatch, "resistors_mod.lib", "+ca=cax\n", "+ca=cax\n+cja=1e-3\n")
    with pytest.raises(kit.KitError, match="sets cja"):
        kit.rppd_end_capacitance_f(3e-6, 6.9e-6)


def test_rppd_with_garbled_geometry_fails(tmp_path, monkeypatch):
    _fake_mod(tmp_path, monkeypatch, "resistors_mod.lib", "+lhead=0.86e-6", "+lhead=0.86e-6)")
    with pytest.raises(kit.KitError, match="rppd lhead = .* is not a number"):
        kit.rppd_end_capacitance_f(3e-6, 6.9e-6)
