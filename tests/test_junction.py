"""The wells' junction on BODY by hand from the kit's diode cards: the hand figure, the stored one
against ngspice on the same card, the drawn wells read from a GDS, and cards that must be refused."""

import shutil
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT
from semblance import junction, kit, spice

ALLOWANCES = ROOT / "params" / "allowances.toml"
DECK = ROOT / "tests" / "cases" / "well_junction.sp"
FF = 1e-15


def stored() -> dict:
    return tomllib.loads(ALLOWANCES.read_text())["well_junction"]


def well_voltages(s: dict) -> tuple[float, float | None]:
    """MN's and MP's well voltage of the stored table: BODY's for both, or BN's and BP's."""
    if "v_body_v" in s:
        return s["v_body_v"], None
    return s["v_bn_v"], s["v_bp_v"]


def test_the_cards_as_read():
    pwell = kit.isolbox_pwell()
    assert len(pwell) == 1 and pwell[0].perimeter_add_um == -3.0  # pj=mf*pws-3
    card = pwell[0].card
    assert (card.cj_f_per_um2, card.mj, card.vj_v) == (967.2e-18, 0.3436, 0.7312)
    assert (card.cjsw_f_per_um, card.mjsw, card.php_v) == (436e-18, 0.3234, 0.7036)
    area, corner = kit.nwell_psub()
    assert (area.card.cj_f_per_um2, area.card.mj, area.card.vj_v) == (70.13e-18, 0.3874, 0.3357)
    # cjsw, mjsw and php are polynomials of xds on the card, here at xd = 0
    assert area.card.cjsw_f_per_um == pytest.approx(471.3008e-18)
    assert area.card.php_v == pytest.approx(0.6372219)
    assert corner.fixed_perimeter_um == 14.4 and corner.card.cj_f_per_um2 == 0
    assert corner.card.cjsw_f_per_um == pytest.approx(389.8354e-18)


def test_the_hand_figure():
    # the block's layout: the isolbox's p-well 19.09 x 9.32 um, MP's n-well 27.53 x 6.15 um, BODY at 0.6 V
    wells = junction.PairWells(junction.Well(19.09 * 9.32, 2 * (19.09 + 9.32), 21.19, 11.42),
                               junction.Well(27.53 * 6.15, 2 * (27.53 + 6.15), 27.53, 6.15), 1.0)
    got = junction.body_junction(wells, 0.6, 1.2)
    mn = (967.2e-18 * 177.9188 * (1 + 0.6 / 0.7312) ** -0.3436
          + 436e-18 * (56.82 - 3) * (1 + 0.6 / 0.7036) ** -0.3234)
    mp = (70.13e-18 * 169.3095 * (1 + 0.6 / 0.3357) ** -0.3874
          + 471.3008e-18 * 67.36 * (1 + 0.6 / 0.6372219) ** -0.2842892
          + 389.8354e-18 * 14.4 * (1 + 0.6 / 0.51) ** -0.3029153)
    assert got["mn_junction_f"] == pytest.approx(mn, rel=1e-9)
    assert got["mp_junction_f"] == pytest.approx(mp, rel=1e-9)
    assert got["mn_junction_f"] == pytest.approx(159.3 * FF, abs=0.1 * FF)
    assert got["mp_junction_f"] == pytest.approx(38.7 * FF, abs=0.1 * FF)


def test_the_stored_figure_is_the_hand_figure_of_its_wells():
    s = stored()
    wells = junction.PairWells(
        junction.Well(s["mn_pwell_area_um2"], s["mn_pwell_perimeter_um"], s["mn_isolbox_l_um"], s["mn_isolbox_w_um"]),
        junction.Well(s["mp_nwell_area_um2"], s["mp_nwell_perimeter_um"], s["mp_nwell_l_um"], s["mp_nwell_w_um"]),
        s["mp_nbl_cover"])
    v_mn, v_mp = well_voltages(s)
    got = junction.body_junction(wells, v_mn, s["vdd_v"], v_mp_well_v=v_mp)
    for key in ("mn_junction_f", "mp_junction_f", "body_junction_f"):
        assert got[key] == pytest.approx(s[key], rel=1e-5), key
    assert s["used_by_design_map"] is False


def test_the_stored_figure_against_ngspice_on_the_same_card(tmp_path):
    s = stored()
    v_mn, v_mp = well_voltages(s)
    fills = {"vdd": s["vdd_v"], "v_mn": v_mn, "v_mp": v_mn if v_mp is None else v_mp,
             "iso_l": s["mn_isolbox_l_um"],
             "iso_w": s["mn_isolbox_w_um"], "nw_l": s["mp_nwell_l_um"], "nw_w": s["mp_nwell_w_um"]}
    deck = DECK.read_text()
    for key, value in fills.items():
        deck = deck.replace("{" + key + "}", repr(float(value)))
    got = spice.run(deck, tmp_path / "well_junction", ["c_mn_f", "c_mp_f"], timeout_s=60)
    assert junction.agrees(s["mn_junction_f"], got["c_mn_f"]), (s["mn_junction_f"], got)
    assert junction.agrees(s["mp_junction_f"], got["c_mp_f"]), (s["mp_junction_f"], got)


def test_the_tolerance_catches_a_factor_of_2_and_just_past_itself():
    sim = 138.3 * FF
    assert junction.agrees(sim * 1.09, sim) and junction.agrees(sim / 1.09, sim)
    assert not junction.agrees(sim * 1.11, sim) and not junction.agrees(sim / 1.11, sim)
    assert not junction.agrees(2 * sim, sim) and not junction.agrees(sim / 2, sim)
    assert not junction.agrees(0.0, sim)


def test_a_forward_biased_body_is_refused():
    w = junction.Well(10.0, 13.0, 4.6, 4.6)
    wells = junction.PairWells(w, w, 1.0)
    for v in (0.0, 1.2, -0.1):
        with pytest.raises(junction.JunctionError, match="forward-biased"):
            junction.body_junction(wells, v, 1.2)
    for v_bn, v_bp, net in ((1.2, 0.25, "BN"), (0.95, 0.0, "BP")):
        with pytest.raises(junction.JunctionError, match=f"{net} at .*forward-biased"):
            junction.body_junction(wells, v_bn, 1.2, v_mp_well_v=v_bp)


@pytest.mark.parametrize("v_bn, v_bp", [(0.95, 0.25), (0.25, 0.95)])
def test_each_well_at_its_own_voltage(v_bn, v_bp):
    w = junction.Well(100.0, 40.0, 12.0, 10.0)
    wells = junction.PairWells(w, w, 1.0)
    got = junction.body_junction(wells, v_bn, 1.2, v_mp_well_v=v_bp)
    assert got["mn_reverse_v"] == pytest.approx(1.2 - v_bn)
    assert got["mp_reverse_v"] == pytest.approx(v_bp)
    assert got["mn_junction_f"] == pytest.approx(junction.body_junction(wells, v_bn, 1.2)["mn_junction_f"])
    assert got["mp_junction_f"] == pytest.approx(junction.body_junction(wells, v_bp, 1.2)["mp_junction_f"])


# --- the wells read from a GDS ---

def _gds(tmp_path: Path, ring: bool = True, pair: str = "input_pair") -> Path:
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("uwb_lna")
    cell = ly.create_cell(pair)
    nwell, nbl = ly.layer(31, 0), ly.layer(32, 0)
    if ring:  # an isolbox of 10 x 6 um outside, its p-well 7.9 x 3.9 um
        outer = db.Region(db.Box(20000, 0, 30000, 6000))
        cell.shapes(nwell).insert(outer - db.Region(db.Box(21050, 1050, 28950, 4950)))
    cell.shapes(nwell).insert(db.Box(0, 0, 8000, 3000))  # MP's n-well, half of it on nBuLay
    cell.shapes(nbl).insert(db.Box(0, 0, 4000, 3000))
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Point(5000, 7000))))
    path = tmp_path / "wells.gds"
    ly.write(str(path))
    return path


def test_the_wells_are_read_from_the_gds(tmp_path):
    wells = junction.pair_wells(_gds(tmp_path))
    assert wells.mn_pwell.area_um2 == pytest.approx(7.9 * 3.9)
    assert wells.mn_pwell.perimeter_um == pytest.approx(2 * (7.9 + 3.9))
    assert (wells.mn_pwell.l_um, wells.mn_pwell.w_um) == pytest.approx((10.0, 6.0))
    assert wells.mp_nwell.area_um2 == pytest.approx(24.0)
    assert wells.mp_nwell.perimeter_um == pytest.approx(22.0)
    assert wells.mp_nbl_cover == pytest.approx(0.5)


def test_a_gds_without_the_isolbox_or_the_pair_is_refused(tmp_path):
    with pytest.raises(junction.JunctionError, match="0 NWell rings and 1 plain"):
        junction.pair_wells(_gds(tmp_path, ring=False))
    with pytest.raises(junction.JunctionError, match="no cell input_pair"):
        junction.pair_wells(_gds(tmp_path, pair="other"))
    text = tmp_path / "not.gds"
    text.write_text("not a layout")
    with pytest.raises(junction.JunctionError, match="no GDSII header"):
        junction.pair_wells(text)


# --- cards that must be refused ---

def _cards(tmp_path: Path, monkeypatch, old: str | None = None, new: str = "") -> Path:
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    text = (kit.models_dir() / kit.DIODES).read_text()
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    (models / kit.DIODES).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return models


@pytest.mark.parametrize("old, new, message", [
    ("+cj=967.2e-18", "+cj=967.2e-18x", "dincaparea_mod cj = 967.2e-18x is not a number"),
    ("+cj=967.2e-18\n", "", "dincaparea_mod has no cj"),
    ("+cjsw=436e-18\n", "", "dincaparea_mod has no cjsw"),
    (".model dincaparea_mod d", ".model dincapareb_mod d", "no .model dincaparea_mod"),
    ("dincaparea isosub NWell dincaparea_mod", "dincap isosub NWell dincaparea_mod",
     "no instance dincaparea of dincaparea_mod"),
    ("pj=mf*pws-3", "pj=mf*aws", "dincaparea is not area=mf\\*aws pj=mf\\*pws"),
    ("+vj=0.7312", "+vj=-0.7312", "vj or php is not positive"),
])
def test_a_garbled_or_missing_isolbox_card_fails(tmp_path, monkeypatch, old, new, message):
    _cards(tmp_path, monkeypatch, old, new)
    with pytest.raises(kit.KitError, match=message):
        kit.isolbox_pwell()


@pytest.mark.parametrize("old, new, message", [
    ("+cj=70.13e-18\n", "", "doutcaparea_mod has no cj"),
    ("+cjsw='(471.3008", "+cjsw='(471.3008+foo", "doutcaparea_mod cjsw = .* is not a number"),
    ("pj=mf*14.4", "pj=mf*pbs", "doutcapcorner has no fixed pj"),
])
def test_a_garbled_or_missing_nwell_card_fails(tmp_path, monkeypatch, old, new, message):
    _cards(tmp_path, monkeypatch, old, new)
    with pytest.raises(kit.KitError, match=message):
        kit.nwell_psub()


def test_a_kit_without_diode_cards_fails(tmp_path, monkeypatch):
    models = _cards(tmp_path, monkeypatch)
    (models / kit.DIODES).unlink()
    with pytest.raises(kit.KitError, match="no diodes.lib"):
        kit.isolbox_pwell()
