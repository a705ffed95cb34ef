"""The netlist generator: a bad operating point fails with a message that names the field."""

import subprocess
import sys
import tomllib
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


def test_missing_field_is_named(tmp_path):
    p = _edit(tmp_path, "w_p_m = 88e-6", "")
    with pytest.raises(OpError, match=r"\[core\] is missing field 'w_p_m'"):
        load(p)


def test_garbled_number_is_named(tmp_path):
    p = _edit(tmp_path, "r_load_ohm = 540.0", 'r_load_ohm = "540 ohm"')
    with pytest.raises(OpError, match=r"r_load_ohm = '540 ohm' is not a number"):
        load(p)


def test_unit_slip_is_refused(tmp_path):
    # 40 um typed as 40 (metres read as micrometres)
    p = _edit(tmp_path, "w_n_m = 40e-6", "w_n_m = 40")
    with pytest.raises(OpError, match=r"w_n_m = 40.0 lies outside"):
        load(p)


def test_just_inside_and_just_past_a_bound(tmp_path):
    ok = _edit(tmp_path, "l_m = 0.13e-6", "l_m = 0.13e-6")
    assert load(ok).core.l_m == pytest.approx(0.13e-6)
    p = _edit(tmp_path, "l_m = 0.13e-6", "l_m = 0.129e-6")
    with pytest.raises(OpError, match=r"l_m"):
        load(p)


def test_unknown_field_is_refused(tmp_path):
    p = _edit(tmp_path, "c_body_f = 1e-12", "c_body_f = 1e-12\nc_cc_f = 1e-12")
    with pytest.raises(OpError, match=r"unknown field\(s\) c_cc_f"):
        load(p)


def test_garbled_toml_fails(tmp_path):
    p = _write(tmp_path, POINT.read_text()[:200] + "\n[core\n")
    with pytest.raises(OpError, match=r"not valid TOML"):
        load(p)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OpError, match=r"no such operating-point file"):
        load(tmp_path / "none.toml")


def test_kit_nokit_is_refused(tmp_path):
    p = _edit(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    with pytest.raises(OpError, match=r"kit 'nokit' is not supported"):
        load(p)


def test_body_choice_is_checked(tmp_path):
    p = _edit(tmp_path, 'body = "ac"', 'body = "floating"')
    with pytest.raises(OpError, match=r"body = 'floating'"):
        load(p)


def test_gate_order_is_checked(tmp_path):
    p = _edit(tmp_path, "v_gp_v = 0.033", "v_gp_v = 1.18")
    with pytest.raises(OpError, match=r"v_gp_v < v_gn_v"):
        load(p)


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
    text = netlist.spice(load(POINT), "designs/first_point.toml")
    assert (ROOT / "cells" / "uwb_lna.spice").read_text() == text
