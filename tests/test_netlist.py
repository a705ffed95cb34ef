"""The netlist generator: a bad operating point fails with a message that names the field."""

import subprocess
import sys
from pathlib import Path

import pytest

from semblance import netlist
from semblance.oppoint import OpError, load

ROOT = Path(__file__).resolve().parents[1]
POINT = ROOT / "designs" / "first_point.toml"


def _write(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "op.toml"
    p.write_text(text)
    return p


def _edit(tmp_path: Path, old: str, new: str) -> Path:
    text = POINT.read_text()
    assert old in text, old
    return _write(tmp_path, text.replace(old, new, 1))


def test_first_point_loads_and_writes_every_pin():
    op = load(POINT)
    text = netlist.spice(op, "test")
    assert ".subckt uwb_lna RFIN OUT EN VDD VSS" in text
    assert "XMN OUT GN X BODY sg13_lv_nmos w=40u l=0.13u ng=8" in text
    assert text.rstrip().endswith(".ends uwb_lna")


# (line of the first point, its replacement, what the error must say)
BAD_FIELDS = [
    ("w_p_m = 88e-6", "", r"\[core\] is missing field 'w_p_m'"),
    ("r_load_ohm = 540.0", 'r_load_ohm = "540 ohm"', r"r_load_ohm = '540 ohm' is not a number"),
    ("w_n_m = 40e-6", "w_n_m = 40", r"w_n_m = 40.0 lies outside"),  # metres typed as micrometres
    ("l_m = 0.13e-6", "l_m = 0.129e-6", r"l_m = 1.29e-07 lies outside"),  # just past the kit's 0.13 um
    ("vdd_v = 1.2", "vdd_v = 12", r"vdd_v = 12.0 lies outside"),
    ("ng_n = 8", "ng_n = 8.5", r"ng_n = 8.5 is not a whole number"),
    ("c_body_f = 1e-12", "c_body_f = 1e-12\nc_cc_f = 1e-12", r"unknown field\(s\) c_cc_f"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', r"kit 'nokit' is not supported"),
    ('body = "ac"', 'body = "floating"', r"body = 'floating'"),
    ("v_gp_v = 0.033", "v_gp_v = 1.18", r"v_gp_v < v_gn_v"),
]


@pytest.mark.parametrize("old, new, says", BAD_FIELDS)
def test_bad_field_is_named(tmp_path, old, new, says):
    with pytest.raises(OpError, match=says):
        load(_edit(tmp_path, old, new))


def test_the_bound_itself_is_accepted(tmp_path):
    assert load(_edit(tmp_path, "l_m = 0.13e-6", "l_m = 1.3e-7")).core.l_m == pytest.approx(0.13e-6)


def test_garbled_toml_fails(tmp_path):
    p = _write(tmp_path, POINT.read_text()[:200] + "\n[core\n")
    with pytest.raises(OpError, match=r"not valid TOML"):
        load(p)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OpError, match=r"no such operating-point file"):
        load(tmp_path / "none.toml")


def test_command_line_exits_nonzero_with_the_message(tmp_path):
    p = _edit(tmp_path, "w_p_m = 88e-6", "")
    out = tmp_path / "x.spice"
    r = subprocess.run([sys.executable, "-m", "semblance.netlist", str(p), "-o", str(out)],
                       capture_output=True, text=True, cwd=ROOT, env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"})
    assert r.returncode == 1
    assert "missing field 'w_p_m'" in r.stderr
    assert not out.exists()


def test_divider_leg_below_the_switch_fails(tmp_path):
    # GN's head would be 0.026 V / 40 uA = 650 ohm, less than a 900 ohm switch
    p = _edit(tmp_path, "r_on_switch_ohm = 30.0", "r_on_switch_ohm = 900.0")
    with pytest.raises(OpError, match=r"RGNT: the divider leg"):
        netlist.devices(load(p))


def test_rppd_segments_add_up():
    card = netlist.kitcards.rppd()
    for r in (540.0, 5000.0, 29000.0):
        n, l_m = netlist.rppd_segments(r, 0.5e-6, card)
        assert l_m <= netlist.RPPD_SEGMENT_MAX_M
        assert netlist.rppd_ohm(n, l_m, 0.5e-6, card) == pytest.approx(r, rel=2e-3)


def test_committed_netlist_is_the_generated_one():
    text = netlist.spice(load(ROOT / "designs" / "uwb_lna.op.toml"), "designs/uwb_lna.op.toml")
    assert (ROOT / "cells" / "uwb_lna.spice").read_text() == text


def _cmim_f(d: netlist.Device, card) -> float:
    w, l = d.params["w"] * 1e6, d.params["l"] * 1e6
    return card.c_area_f_per_um2 * w * l + card.c_perim_f_per_um * 2 * (w + l)


def test_a_cap_over_mim_g_is_split_into_equal_pieces_that_add_up():
    card = netlist.kitcards.cmim()
    one_max = netlist.MIM_AREA_MAX_M2 * 1e12
    c_max = card.c_area_f_per_um2 * one_max + card.c_perim_f_per_um * 4 * one_max ** 0.5
    for c_f, count in ((0.99 * c_max, 1), (1.01 * c_max, 2), (10e-12, 2), (20e-12, 3)):
        pieces = netlist._cap("C1", "RFIN", "X", c_f, card, "test")
        assert len(pieces) == count, (c_f, pieces)
        assert [d.name for d in pieces] == (["C1"] if count == 1 else ["C1A", "C1B", "C1C"][:count])
        for d in pieces:
            assert d.params["w"] * d.params["l"] <= netlist.MIM_AREA_MAX_M2
        assert sum(_cmim_f(d, card) for d in pieces) == pytest.approx(c_f, rel=2e-3)


OP_AT_TT = """{title}
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {cell}
.temp 27
VDD vdd 0 1.2
VEN en 0 1.2
Xdut rfin out en vdd 0 uwb_lna
Rdc rfin 0 1g
CL out 0 20f

.control
op
{measures}
.endc
.end
"""


def test_the_generator_reference_runs_at_its_named_current(tmp_path):
    # MK copies MR1's current into the replica, which is sized from GEN_I_REF_A (13.86 uA);
    # 2026-12-23: MR1 carries 14.05 uA
    from conftest import BLOCK_POINT, write_cell
    from semblance import spice
    _, cell = write_cell(tmp_path, BLOCK_POINT)
    deck = OP_AT_TT.format(title="reference current at tt", cell=cell, measures="\n".join([
        "let i_ref_ua = @n.xdut.xmr1.nsg13_lv_nmos[ids]*1e6", "print i_ref_ua"]))
    got = spice.run(deck, tmp_path / "op", ["i_ref_ua"], timeout_s=60)
    assert got["i_ref_ua"] == pytest.approx(netlist.GEN_I_REF_A * 1e6, rel=0.03)


def test_the_well_copies_give_the_wells_their_offsets(tmp_path):
    # the feeds are sized from GEN_WELL_COPY_A; 2026-12-24: MWN 12.97 uA, MWP 12.9 uA
    from conftest import ROOT, write_cell
    from semblance import oppoint, spice
    op = oppoint.load(ROOT / "designs" / "fbb_grid.op.toml")
    _, cell = write_cell(tmp_path, ROOT / "designs" / "fbb_grid.op.toml")
    measures = "\n".join([
        "let i_wn_ua = @n.xdut.xmwn.nsg13_lv_pmos[ids]*1e6",
        "let i_wp_ua = @n.xdut.xmwp.nsg13_lv_nmos[ids]*1e6",
        "let v_wn_v = v(xdut.bn) - v(xdut.x)", "let v_wp_v = v(xdut.x) - v(xdut.bp)",
        "print i_wn_ua i_wp_ua v_wn_v v_wp_v"])
    got = spice.run(OP_AT_TT.format(title="well copies at tt", cell=cell, measures=measures),
                    tmp_path / "op",
                    ["i_wn_ua", "i_wp_ua", "v_wn_v", "v_wp_v"], timeout_s=60)
    for name in ("i_wn_ua", "i_wp_ua"):
        assert abs(got[name]) == pytest.approx(netlist.GEN_WELL_COPY_A * 1e6, rel=0.03), got
    assert got["v_wn_v"] == pytest.approx(op.core.v_well_n_v, rel=0.05), got
    assert got["v_wp_v"] == pytest.approx(op.core.v_well_p_v, rel=0.05), got
