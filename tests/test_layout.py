"""The layout generator under KLayout: a missing or garbled operating point stops it with a
message that names the file or the field, and both points give the block with its pins."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from semblance import oppoint

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "src" / "semblance" / "layout" / "run.py"
POINT = ROOT / "designs" / "first_point.toml"
SPLIT_C1_POINT = ROOT / "designs" / "uwb_lna.op.toml"  # the block's point: C1 of 10 pF, drawn as C1A and C1B
FBB_POINT = ROOT / "designs" / "pick.op.toml"  # forward body bias: MN's well on BN, MP's on BP
AC_POINT = ROOT / "designs" / "third_layout.op.toml"  # both wells on BODY
PINS = ("RFIN", "OUT", "EN", "VDD", "VSS")

# Prints the top cell's name and each text on a label layer (datatype 25), as KLayout reads the GDS.
READ_BACK = """
import pya
ly = pya.Layout()
ly.read(gds)
top = ly.top_cell()
print("top", top.name)
for li in ly.layer_indexes():
    if ly.get_info(li).datatype == 25:
        for s in top.shapes(li).each():
            if s.is_text():
                print("label", s.text.string, ly.get_info(li).layer)
"""


def _klayout() -> str:
    found = shutil.which(os.environ.get("KLAYOUT", "klayout"))
    assert found, "klayout is not on PATH: the layout generator cannot run without it"
    return found


def _generate(tmp_path: Path, op: Path | None) -> tuple[subprocess.CompletedProcess, Path]:
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    # the kit's PCell library keeps scratch files in TMPDIR: one of the test's own
    env = dict(os.environ, PDK_ROOT=str(pdk), KLAYOUT_PATH=str(pdk / "ihp-sg13g2" / "libs.tech" / "klayout"),
               TMPDIR=str(tmp_path))
    out = tmp_path / "gds" / "uwb_lna.gds"
    args = [_klayout(), "-zz", *(["-rd", f"op={op}"] if op else []), "-rd", f"out={out}", "-r", str(SCRIPT)]
    return subprocess.run(args, capture_output=True, text=True, env=env, timeout=300), out


def _edit(tmp_path: Path, old: str, new: str) -> Path:
    text = POINT.read_text()
    assert old in text, old
    p = tmp_path / "op.toml"
    p.write_text(text.replace(old, new, 1))
    return p


def _read_back(tmp_path: Path, point: Path, script: str) -> list[str]:
    """The lines a KLayout script prints about the GDS that the generator draws for a point."""
    run, out = _generate(tmp_path, point)
    assert run.returncode == 0, run.stderr
    assert out.stat().st_size > 0
    reader = tmp_path / "read_back.py"
    reader.write_text(script)
    back = subprocess.run([_klayout(), "-zz", "-rd", f"gds={out}", "-r", str(reader)],
                          capture_output=True, text=True, timeout=120)
    assert back.returncode == 0, back.stderr
    return back.stdout.split("\n")


# The input pair's shapes on one layer, merged.
PAIR_REGION = """
import pya
ly = pya.Layout()
ly.read(gds)
pair = ly.cell("input_pair")
def region(layer):
    r = pya.Region(pair.begin_shapes_rec(ly.layer(layer, 0)))
    r.merge()
    return r
"""


def _draws_with_pins(tmp_path: Path, point: Path) -> None:
    lines = _read_back(tmp_path, point, READ_BACK)
    assert "top uwb_lna" in lines
    labels = {line.split()[1] for line in lines if line.startswith("label ")}
    wells = {"BN", "BP"} if oppoint.load(point).core.body == "fbb" else set()
    assert labels == set(PINS) | {"X"} | wells


def test_missing_point_fails_with_its_name(tmp_path):
    missing = tmp_path / "nowhere.toml"
    run, out = _generate(tmp_path, missing)
    assert run.returncode != 0
    assert f"{missing}: no such operating-point file" in run.stderr
    assert not out.exists()


def test_garbled_point_fails_as_toml(tmp_path):
    bad = tmp_path / "garbled.toml"
    bad.write_text('kit = "ihp-sg13g2"\nvdd_v = [1.2\n')
    run, out = _generate(tmp_path, bad)
    assert run.returncode != 0
    assert "not valid TOML" in run.stderr and str(bad) in run.stderr
    assert not out.exists()


def test_unit_slip_names_the_field(tmp_path):
    run, out = _generate(tmp_path, _edit(tmp_path, "w_n_m = 40e-6", "w_n_m = 40"))
    assert run.returncode != 0
    assert "[core] w_n_m = 40.0 lies outside" in run.stderr
    assert not out.exists()


def test_no_point_given_fails(tmp_path):
    run, out = _generate(tmp_path, None)
    assert run.returncode != 0
    assert "give the operating point" in run.stderr
    assert not out.exists()


def test_first_point_draws_the_block_with_its_pins(tmp_path):
    _draws_with_pins(tmp_path, POINT)


def test_split_c1_point_draws_the_block_with_its_pins(tmp_path):
    _draws_with_pins(tmp_path, SPLIT_C1_POINT)


def test_ac_point_draws_the_block_with_its_pins(tmp_path):
    _draws_with_pins(tmp_path, AC_POINT)


# Each gate finger of the input pair (poly over active) and the contacts on poly above and below
# its active, as KLayout reads the GDS.
GATE_ENDS = PAIR_REGION + """
poly, active, cont = region(5), region(1), region(6)
gates = poly & active
on_poly = cont & poly
for g in gates.each():
    b = g.bbox()
    below = pya.Region(pya.Box(b.left, b.bottom - 600, b.right, b.bottom)) & on_poly
    above = pya.Region(pya.Box(b.left, b.top, b.right, b.top + 600)) & on_poly
    print("finger", b.left, b.bottom, int(not below.is_empty()), int(not above.is_empty()))
"""


def test_every_gate_finger_of_the_pair_is_contacted_at_both_ends(tmp_path):
    ends = [tuple(int(v) for v in line.split()[3:])
            for line in _read_back(tmp_path, SPLIT_C1_POINT, GATE_ENDS) if line.startswith("finger ")]
    core = oppoint.load(SPLIT_C1_POINT).core
    assert len(ends) == core.ng_n + core.ng_p  # MN's and MP's fingers
    assert set(ends) == {(1, 1)}


# Units of the pair (actives under gate poly) and, for each, whether a tap active stands within
# 1.5 um on its left and on its right, level with it. This stands in for MP's n-well alone:
# signoff's extraction gives MN's p-well its resistance, so MN's taps are judged in the benches
# (make study-well-taps), but MP's n-well has none there, its fingers on one bulk node
# (pending uwb:layout:well-resistance, docs/core-layout.md). Both rows are drawn alike and checked.
UNIT_TAPS = PAIR_REGION + """
active, poly = region(1), region(5)
units = [p for p in active.each() if not (pya.Region(p) & poly).is_empty()]
taps = [p.bbox() for p in active.each() if (pya.Region(p) & poly).is_empty()]
for u in units:
    b = u.bbox()
    level = [t for t in taps if t.bottom <= b.bottom + 10 and t.top >= b.top - 10]
    left = any(0 < b.left - t.right <= 1500 for t in level)
    right = any(0 < t.left - b.right <= 1500 for t in level)
    print("unit", b.width(), int(left), int(right))
"""


@pytest.mark.parametrize("point", [AC_POINT, FBB_POINT], ids=["ac", "fbb"])
def test_a_well_tap_stands_beside_every_pair_of_fingers(tmp_path, point):
    units = [line.split()[1:] for line in _read_back(tmp_path, point, UNIT_TAPS)
             if line.startswith("unit ")]
    core = oppoint.load(point).core
    assert len(units) == (core.ng_n + 1) // 2 + (core.ng_p + 1) // 2  # units of at most two fingers
    assert all(left == right == "1" for _, left, right in units), units


def _block_with_switch(tmp_path: Path, w_um: str) -> tuple[subprocess.CompletedProcess, Path]:
    text = SPLIT_C1_POINT.read_text()
    assert "w_switch_n_m = 1e-05\n" in text
    point = tmp_path / "op.toml"
    point.write_text(text.replace("w_switch_n_m = 1e-05\n", f"w_switch_n_m = {w_um}e-06\n", 1))
    return _generate(tmp_path, point)


def test_an_enable_switch_too_narrow_for_its_drain_landing_is_refused(tmp_path):
    run, _ = _block_with_switch(tmp_path, "0.15")
    assert run.returncode != 0
    assert "MSWP: no room for a drain landing between its gate and source bars" in run.stderr + run.stdout


def test_an_enable_switch_of_0_3_um_is_drawn(tmp_path):
    run, out = _block_with_switch(tmp_path, "0.3")
    assert run.returncode == 0, run.stderr
    assert out.stat().st_size > 0


# Forward body bias: the nets that metal and vias alone make, probed at every well tap of the pair
# and at both decaps' top plates. The rppd bodies and the devices' channels join nothing here.
WELL_NETS = """
import pya
ly = pya.Layout()
ly.read(gds)
top = ly.top_cell()
l2n = pya.LayoutToNetlist(pya.RecursiveShapeIterator(ly, top, []))
stack = ["M1", "V1", "M2", "V2", "M3", "V3", "M4", "V4", "M5", "TV1", "TM1"]
numbers = {"M1": 8, "V1": 19, "M2": 10, "V2": 29, "M3": 30, "V3": 49, "M4": 50, "V4": 66, "M5": 67,
           "TV1": 125, "TM1": 126}
layers = {name: l2n.make_layer(ly.layer(numbers[name], 0), name) for name in stack}
for name in stack:
    l2n.connect(layers[name])
for lower, upper in zip(stack, stack[1:]):
    l2n.connect(layers[lower], layers[upper])
l2n.extract_netlist()

def net_at(layer, box):
    net = l2n.probe_net(layers[layer], box.center())
    return net.cluster_id if net else None

def boxes(cell, layer):
    r = pya.Region(cell.begin_shapes_rec(ly.layer(numbers[layer], 0)))
    r.merge()
    return [p.bbox().to_dtype(ly.dbu) for p in r.each()]

pair = next(i for i in top.each_inst() if i.cell.name == "input_pair")
for inst in pair.cell.each_inst():
    name = inst.cell.name
    if name.startswith("ptap1") or name.startswith("ntap1"):
        t = pair.dcplx_trans * inst.dcplx_trans
        print("tap", "MN" if name.startswith("ptap1") else "MP", net_at("M1", t * boxes(inst.cell, "M1")[0]))
for inst in top.each_inst():
    if inst.cell.name in ("CWN_cmim", "CWP_cmim", "C1A_cmim"):
        print("plate", inst.cell.name[:3], net_at("TM1", inst.dcplx_trans * boxes(inst.cell, "TM1")[0]))
        print("bottom", inst.cell.name[:3], net_at("M5", inst.dcplx_trans * boxes(inst.cell, "M5")[0]))
"""


def test_each_well_reaches_its_own_decap(tmp_path):
    lines = [line.split() for line in _read_back(tmp_path, FBB_POINT, WELL_NETS) if line]
    taps = {"MN": set(), "MP": set()}
    for _, row, net in (t for t in lines if t[0] == "tap"):
        taps[row].add(net)
    plates = {name: net for kind, name, net in lines if kind == "plate"}
    bottoms = {name: net for kind, name, net in lines if kind == "bottom"}
    core = oppoint.load(FBB_POINT).core
    counts = [len([t for t in lines if t[:2] == ["tap", row]]) for row in ("MN", "MP")]
    assert counts == [(core.ng_n + 1) // 2 + 1, (core.ng_p + 1) // 2 + 1]  # a tap between units and at both ends
    assert taps["MN"] == {plates["CWN"]} and taps["MP"] == {plates["CWP"]}, (taps, plates)
    assert plates["CWN"] != plates["CWP"]
    assert "None" not in plates.values()
    assert bottoms["CWN"] == bottoms["CWP"] != plates["CWN"]  # both on VSS
    assert len({plates["CWN"], plates["CWP"], bottoms["C1A"]}) == 3  # and neither well on X


# The net under each text label of the top cell, by metal and vias alone, beside the nets of C_1's
# bottom plate and of both well decaps' top plates.
LABEL_NETS = WELL_NETS + """
numbers_of = {v: k for k, v in numbers.items()}
for li in ly.layer_indexes():
    info = ly.get_info(li)
    if info.datatype == 25 and info.layer in numbers_of:
        for s in top.shapes(li).each():
            if s.is_text():
                at = s.text.trans.disp
                net = l2n.probe_net(layers[numbers_of[info.layer]], pya.DPoint(at.x * ly.dbu, at.y * ly.dbu))
                print("text", s.text.string, net.cluster_id if net else None)
"""


def test_the_benches_nets_are_labelled_on_their_own_metal(tmp_path):
    lines = [line.split() for line in _read_back(tmp_path, FBB_POINT, LABEL_NETS) if line]
    texts = {name: net for kind, name, net in (t for t in lines if t[0] == "text")}
    plates = {name: net for kind, name, net in lines if kind == "plate"}
    bottoms = {name: net for kind, name, net in lines if kind == "bottom"}
    assert set(texts) == set(PINS) | {"X", "BN", "BP"}
    assert "None" not in texts.values()
    assert texts["X"] == bottoms["C1A"]
    assert texts["BN"] == plates["CWN"] and texts["BP"] == plates["CWP"]
    assert len(set(texts.values())) == len(texts)  # no two labels on one net


# The generator's rppd, each segment's box as KLayout reads the GDS.
GEN_RESISTORS = """
import pya
ly = pya.Layout()
ly.read(gds)
top = ly.top_cell()
for inst in top.each_inst():
    name = inst.cell.name
    if name.endswith("_rppd") and name.split("_")[0].rstrip("0123456789") in ("RREF", "RQ", "RK"):
        b = inst.dbbox()
        print("rppd", name.split("_")[0], f"{b.left:.3f} {b.bottom:.3f} {b.right:.3f} {b.top:.3f}")
"""


def test_the_generators_resistors_lie_in_one_bank(tmp_path):
    rows = {line.split()[1]: [float(v) for v in line.split()[2:]]
            for line in _read_back(tmp_path, FBB_POINT, GEN_RESISTORS) if line.startswith("rppd ")}
    assert {name.rstrip("0123456789") for name in rows} >= {"RREF", "RQ", "RK"}
    # right-aligned rows, one over the other: the bank is as wide as its longest segment
    assert len({round(b[2], 2) for b in rows.values()}) == 1
    widest = max(b[2] - b[0] for b in rows.values())
    assert max(b[2] for b in rows.values()) - min(b[0] for b in rows.values()) == pytest.approx(widest)
    # RK's segments abut, side by side and of one length
    rk = sorted((b for name, b in rows.items() if name.startswith("RK")), key=lambda b: b[1])
    assert len(rk) > 1 and len({round(b[0], 2) for b in rk}) == 1
    assert all(round(b[1] - a[1], 2) == 0.86 for a, b in zip(rk, rk[1:]))
    bottoms = sorted(b[1] for b in rows.values())
    assert all(b - a > 0.8 for a, b in zip(bottoms, bottoms[1:]))


# The device table as the generator reads it, edited, then drawn; the script prints the outcome.
EDITED_TABLE = """
import dataclasses
import sys
sys.path.insert(0, src)
from semblance import netlist, oppoint
from semblance.layout.canvas import Canvas, LayoutError
from semblance.layout.top import build
devs = {d.name: d for d in netlist.devices(oppoint.load(point))}
exec(edit)
try:
    build(Canvas(), devs)
    print("drawn")
except LayoutError as e:
    print("LayoutError:", e)
"""


def _draw_edited(tmp_path: Path, point: Path, edit: str) -> str:
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    env = dict(os.environ, PDK_ROOT=str(pdk), KLAYOUT_PATH=str(pdk / "ihp-sg13g2" / "libs.tech" / "klayout"),
               TMPDIR=str(tmp_path))
    script = tmp_path / "edited.py"
    script.write_text(EDITED_TABLE)
    run = subprocess.run([_klayout(), "-zz", "-rd", f"src={ROOT / 'src'}", "-rd", f"point={point}",
                          "-rd", f"edit={edit}", "-r", str(script)], capture_output=True, text=True, env=env,
                         timeout=300)
    assert run.returncode == 0, run.stderr
    return run.stdout.strip()


def test_the_fbb_table_as_it_stands_is_drawn(tmp_path):
    assert _draw_edited(tmp_path, FBB_POINT, "pass") == "drawn"


@pytest.mark.parametrize("point, edit, message", [
    (FBB_POINT, "del devs['CWN']", "the device table has no CWN (nor CWNA, CWNB, ...)"),
    (FBB_POINT, "del devs['CWP']", "the device table has no CWP (nor CWPA, CWPB, ...)"),
    (FBB_POINT, "devs['CWN'] = dataclasses.replace(devs['CWN'], nets=('BP', 'VSS'))",
     "CWN must have its top plate on BN and its bottom plate on VSS, not BP and VSS"),
    (FBB_POINT, "devs['CWP'] = dataclasses.replace(devs['CWP'], nets=('VSS', 'BP'))",
     "CWP must have its top plate on BP and its bottom plate on VSS, not VSS and BP"),
    (FBB_POINT, "del devs['MWN']", "the replica sits in the core's wells, but the table has no well offset MWN"),
    (FBB_POINT, "del devs['RWP2']", "expected one chain of rppd from X to BP, found 0"),
    (FBB_POINT, "devs['MQN'] = dataclasses.replace(devs['MQN'], nets=('DQN', 'GN', 'XQ', 'BP'))",
     "MQN must have its source on the replica's XQ and its body there or on MN's well BN, not XQ and BP"),
    (FBB_POINT, "devs['MN'] = dataclasses.replace(devs['MN'], nets=('OUT', 'GN', 'X', 'X'))",
     "MN's and MP's wells must be one net or two nets apart from X, not X and BP"),
    (AC_POINT, "devs['MWP'] = netlist.Device('MWP', 'sg13_lv_nmos', ('BP', 'NR', 'VSS', 'VSS'), "
                     "{'w': 4e-6, 'l': 0.5e-6, 'ng': 1})",
     "MWP is a well offset, but the replica's wells are on its own source"),
    (AC_POINT, "del devs['RREF']", "the bias generator needs resistor RREF (or RREF1, RREF2, ...)"),
    (FBB_POINT, "del devs['MK']", "the bias generator needs device MK"),
    (FBB_POINT, "del devs['MLB']", "the bias generator needs device MLB"),
    (FBB_POINT, "devs['RK2'] = dataclasses.replace(devs['RK2'], nets=('RK_1', 'LX', 'VSS'))",
     "RK2 ends on LX but RK3 starts on RK_2"),
    (FBB_POINT, "devs['RK3'] = dataclasses.replace(devs['RK3'], params=dict(devs['RK3'].params, w=1e-6))",
     "the generator's resistors must share one width, not [5e-07, 1e-06]"),
], ids=["no-CWN", "no-CWP", "CWN-on-BP", "CWP-turned", "no-MWN", "no-RWP2", "MQN-on-BP", "MN-on-X", "MWP-in-ac",
        "no-RREF", "no-MK", "no-MLB", "RK-broken", "RK-widths"])
def test_a_missing_or_garbled_device_is_refused(tmp_path, point, edit, message):
    assert _draw_edited(tmp_path, point, edit) == f"LayoutError: {message}"
