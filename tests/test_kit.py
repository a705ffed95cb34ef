"""Reading the kit's cards: a kit not on this machine, a missing section or a garbled value
fails with the card named, never with a number made up."""

import shutil
from pathlib import Path

import pytest

from semblance import kit

REAL = kit.models_dir()


def _copy_cards(tmp_path: Path, monkeypatch) -> Path:
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ("resistors_mod.lib", "capacitors_mod.lib", "cornerCAP.lib", "cornerRES.lib"):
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
