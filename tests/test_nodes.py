"""The per-node parasitics table on a hand-written extracted netlist."""

import importlib.util
import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, edited_case

TOOL = ROOT / "studies" / "parasitics" / "nodes.py"
CASE = ROOT / "tests" / "cases" / "nodes_small.spice"
FF = 1e-15

_spec = importlib.util.spec_from_file_location("nodes", TOOL)
nodes = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(nodes)

# k*Wn = 2 fF and k*Wp = 1 fF at MN = MP = 10 um
COUPLING = {"nmos": 0.2e-9, "pmos": 0.1e-9}

# knobs of the case, one capacitor to VDD on each judged node
X_VDD = "Cw7 x__s0 VDD 1e-15"
OUT_VDD = "Cw11 OUT__c VDD__t0 3e-16"
DP_VDD = "Cw14 dp VDD 2e-16"


@pytest.fixture
def pcell(tmp_path):
    path = tmp_path / "pcell.toml"
    path.write_text("[pcell]\nnmos_ds_f_per_m = 0.2e-9\npmos_ds_f_per_m = 0.1e-9\n")
    return path


def case(tmp_path, *edits: tuple[str, str]):
    return edited_case(tmp_path, CASE, "nodes_variant.spice", *edits)


def run(path):
    return nodes.figures(nodes.allowance.read(path), COUPLING)


def test_case_by_hand():
    result = run(CASE)
    x, out, dp, gn, gp = (result[n] for n in ("x", "out", "dp", "gn", "gp"))
    assert result["sizes"]["wn_m"] == pytest.approx(10e-6)
    assert result["sizes"]["wp_m"] == pytest.approx(10e-6)

    # X: both C_1 plates over VSS, PCell coupling held to k*W, RFIN in parallel with C_1
    assert x["total_f"] == pytest.approx(50.5 * FF)
    assert x["vss_f"] == pytest.approx(40 * FF)
    assert x["rfin_f"] == pytest.approx(5 * FF)
    assert x["other_f"] == pytest.approx(1 * FF)
    assert x["routing_f"] == pytest.approx(2.5 * FF)
    assert x["routing_max_f"] == pytest.approx(3 * FF)
    assert out["routing_f"] == pytest.approx(1.8 * FF)
    assert dp["routing_f"] == pytest.approx(1.5 * FF)
    assert gn["total_f"] == pytest.approx(5.6 * FF)
    assert gp["total_f"] == pytest.approx(3.4 * FF)
    assert "out_f" not in gp and "routing_f" not in gp

    series = result["series"]
    assert series["x_ohm"] == pytest.approx(0.25)
    assert series["gn_ohm"] == pytest.approx(12)
    assert series["gp_ohm"] == pytest.approx(8)
    assert {x["verdict"], out["verdict"], dp["verdict"], series["x_verdict"]} == {"met"}

    # BODY: CB's plate and XRB's end to the bulks
    body = result["body"]
    assert body["total_f"] == pytest.approx(6 * FF) and "routing_f" not in body
    assert (body["decap"], body["feed"]) == ("CB", "XRB")
    assert series["body_decap_ohm"] == pytest.approx(15)
    assert series["body_feed_ohm"] == pytest.approx(10)
    assert result["sizes"]["body"] == "ac"


@pytest.mark.parametrize("node, old, value, routing, verdict", [
    ("x", X_VDD, 1.49, 2.99, "met"), ("x", X_VDD, 1.51, 3.01, "missed"),
    ("out", OUT_VDD, 0.49, 1.99, "met"), ("out", OUT_VDD, 0.51, 2.01, "missed"),
    ("dp", DP_VDD, 0.69, 1.99, "met"), ("dp", DP_VDD, 0.71, 2.01, "missed"),
])
def test_routing_either_side_of_its_target(tmp_path, node, old, value, routing, verdict):
    path = case(tmp_path, (old, old.rsplit(" ", 1)[0] + f" {value}e-15"))
    figures = run(path)[node]
    assert figures["routing_f"] == pytest.approx(routing * FF)
    assert figures["verdict"] == verdict


@pytest.mark.parametrize("ohm, verdict", [(0.78, "met"), (0.82, "missed")])
def test_x_series_either_side_of_half_an_ohm(tmp_path, ohm, verdict):
    path = case(tmp_path, ("Rw2 x x__s0 0.3", f"Rw2 x x__s0 {ohm}"),
                ("Rw3 x x__s1 0.3", f"Rw3 x x__s1 {ohm}"))
    series = run(path)["series"]
    assert series["x_ohm"] == pytest.approx(0.1 + ohm / 2)
    assert series["x_verdict"] == verdict


@pytest.mark.parametrize("out_extra, dp_extra", [(0.1, 0.4), (0.4, 0.1)])
def test_each_node_keeps_its_own_figure(tmp_path, out_extra, dp_extra):
    path = case(tmp_path, (OUT_VDD, f"Cw11 OUT__c VDD__t0 {out_extra}e-15"),
                (DP_VDD, f"Cw14 dp VDD {dp_extra}e-15"))
    result = run(path)
    assert result["out"]["total_f"] == pytest.approx((3.5 + out_extra) * FF)
    assert result["dp"]["total_f"] == pytest.approx((5.3 + dp_extra) * FF)
    assert result["out"]["routing_f"] == pytest.approx((1.5 + out_extra) * FF)
    assert result["dp"]["routing_f"] == pytest.approx((1.3 + dp_extra) * FF)


def test_line_order_does_not_matter(tmp_path):
    lines = CASE.read_text().splitlines()
    body = lines[2:-1]
    path = tmp_path / "nodes_reversed.spice"
    path.write_text("\n".join(lines[:2] + body[::-1] + lines[-1:]) + "\n")
    for net in ("x", "out", "dp", "gn", "gp"):
        forward, backward = run(CASE)[net], run(path)[net]
        assert forward.keys() == backward.keys()
        for key, value in forward.items():
            assert backward[key] == (value if isinstance(value, str) else pytest.approx(value))


def test_flipped_plates(tmp_path):
    # C_1 with its bottom plate on RFIN: C(X, VSS) is then wiring; C_c with its bottom plate
    # on OUT: the plate share moves from DP to OUT
    path = case(tmp_path, ("X4 RFIN x__c0", "X4 x__c0 RFIN"),
                ("X5 RFIN__p1 x__c1", "X5 x__c1 RFIN__p1"), ("X6 OUT__c dp__c", "X6 dp__c OUT__c"))
    result = run(path)
    assert result["x"]["routing_f"] == pytest.approx(42.5 * FF)
    assert result["x"]["verdict"] == "missed"
    assert result["out"]["routing_f"] == pytest.approx(1.3 * FF)
    assert result["dp"]["routing_f"] == pytest.approx(4.5 * FF)
    assert result["series"]["x_ohm"] == pytest.approx(0.25)


def test_only_one_c1_piece_flipped_still_counts_the_plate(tmp_path):
    result = run(case(tmp_path, ("X4 RFIN x__c0", "X4 x__c0 RFIN")))
    assert result["x"]["routing_f"] == pytest.approx(2.5 * FF)


def test_table_and_written_file(tmp_path, pcell, capsys):
    first = tmp_path / "first.toml"
    assert nodes.main([str(CASE), "--pcell", str(pcell), "--first", str(first),
                       "--write", str(first), "--label", "the small case"]) == 0
    text = first.read_text()
    assert re.match(r"# Generated by studies/parasitics/nodes\.py from \S+nodes_small\.spice "
                    r"\(the small case, checkout at commit \w+\) on [\d-]+; "
                    r"do not edit, rerun it\.\n", text)
    written = tomllib.loads(text)
    assert written["x"]["routing_f"] == pytest.approx(2.5 * FF, rel=1e-5)
    assert written["series"]["x_verdict"] == "met"
    assert "out_f" not in written["gp"]

    capsys.readouterr()
    path = case(tmp_path, (OUT_VDD, "Cw11 OUT__c VDD__t0 0.51e-15"))
    assert nodes.main([str(path), "--pcell", str(pcell), "--first", str(first)]) == 0
    printed = capsys.readouterr().out
    out_row = next(line for line in printed.splitlines() if line.startswith("OUT "))
    assert "2.01 (1.8)" in out_row and out_row.endswith("missed")
    gp_row = next(line for line in printed.splitlines() if line.startswith("GP "))
    assert " - (-) " in gp_row
    assert re.search(r"X, C_1 to the MN and MP channels\s+0\.25 \(0\.25\)\s+< 0\.5\s+met", printed)


NO_GP = (("Cw13 dp__d0 gp__g0 4e-16\n", ""), ("Cw16 gp VDD__t1 2e-15\n", ""),
         ("Cw17 gp__t0 VSS 1e-15\n", ""))


@pytest.mark.parametrize("edits, message", [
    (NO_GP, "no wiring capacitor .* on net GP"),
    ((("dp", "dq"),), r"\(MP\)"),
    ((("X4 RFIN x__c0 cap_cmim l=50u w=50u\n", ""),
      ("X5 RFIN__p1 x__c1 cap_cmim l=50u w=50u\n", "")), r"\(C_1\)"),
    ((("Cw8 OUT VSS 5e-16", "Lw8 OUT VSS 5e-16"),), r"nodes_variant\.spice:\d+: .*unknown form"),
    ((("Cw8 OUT VSS 5e-16", "Cw8 OUT VSS half"),), r"nodes_variant\.spice:\d+: .*not a number"),
])
def test_a_missing_node_or_garbled_netlist_fails(tmp_path, pcell, capsys, edits, message):
    path = case(tmp_path, *edits)
    first = tmp_path / "first.toml"
    assert nodes.main([str(CASE), "--pcell", str(pcell), "--first", str(first),
                       "--write", str(first)]) == 0
    capsys.readouterr()
    assert nodes.main([str(path), "--pcell", str(pcell), "--first", str(first)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err)


@pytest.mark.parametrize("text, message", [
    (None, "no PCell coupling file"),
    ("[pcell]\nnmos_ds_f_per_m = 0.2e-9\n", "has no pmos_ds_f_per_m"),
    ("[pcell]\nnmos_ds_f_per_m = 0.2e-9\npmos_ds_f_per_m = \"0.1e-9\"\n", "is not a number"),
    ("[pcell]\nnmos_ds_f_per_m = 0.2\npmos_ds_f_per_m = 0.1e-9\n", "not a coupling in F/m"),
    ("nmos_ds_f_per_m = 0.2e-9\n", r"no table \[pcell\]"),
])
def test_a_missing_or_garbled_pcell_file_fails(tmp_path, capsys, text, message):
    pcell = tmp_path / "pcell.toml"
    if text is not None:
        pcell.write_text(text)
    first = tmp_path / "first.toml"
    assert nodes.main([str(CASE), "--pcell", str(pcell), "--first", str(first),
                       "--write", str(first)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not first.exists()


def test_the_command_exits_1_without_a_first_layout_file(tmp_path, pcell):
    done = subprocess.run([sys.executable, str(TOOL), str(CASE), "--pcell", str(pcell),
                           "--first", str(tmp_path / "absent.toml")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "no first layout's figures" in done.stderr


# --- forward body bias: BN and BP as nodes of their own ---

FBB_CASE = ROOT / "tests" / "cases" / "pex_fbb_small.spice"


def fbb_case(tmp_path, *edits: tuple[str, str]):
    return edited_case(tmp_path, FBB_CASE, "nodes_fbb_variant.spice", *edits)


def test_fbb_wells_by_hand():
    result = run(FBB_CASE)
    bn, bp, series = result["bn"], result["bp"], result["series"]
    assert "body" not in result and result["sizes"]["body"] == "fbb"
    assert bn["total_f"] == pytest.approx(4.1 * FF)
    assert (bn["x_f"], bn["vss_f"], bn["bp_f"]) == (pytest.approx(1 * FF), pytest.approx(2 * FF),
                                                    pytest.approx(0.4 * FF))
    assert bp["total_f"] == pytest.approx(10.1 * FF)
    assert bp["x_f"] == pytest.approx(3 * FF)
    assert result["x"]["bn_f"] == pytest.approx(1 * FF) and result["x"]["bp_f"] == pytest.approx(3 * FF)
    assert (bn["decap"], bn["feed"], bn["feed_segments"]) == ("CWN", "RWN", 2)
    assert (bp["decap"], bp["feed"], bp["feed_segments"]) == ("CWP", "RWP", 1)
    assert series["bn_decap_ohm"] == pytest.approx(71)
    assert series["bp_decap_ohm"] == pytest.approx(32)
    assert series["bn_feed_ohm"] == pytest.approx(65)
    assert series["bp_feed_ohm"] == pytest.approx(37)


@pytest.mark.parametrize("bn_feed, bp_feed", [(5, 7), (7, 5)])
def test_fbb_each_well_keeps_its_own_feed(tmp_path, bn_feed, bp_feed):
    path = fbb_case(tmp_path, ("Rw33 bn bn__f 5", f"Rw33 bn bn__f {bn_feed}"),
                    ("Rw34 bp bp__f 7", f"Rw34 bp bp__f {bp_feed}"))
    series = run(path)["series"]
    assert series["bn_feed_ohm"] == pytest.approx(bn_feed + 60)
    assert series["bp_feed_ohm"] == pytest.approx(bp_feed + 30)


def test_fbb_table_beside_an_ac_file(tmp_path, pcell, capsys):
    ac = tmp_path / "ac.toml"
    assert nodes.main([str(CASE), "--pcell", str(pcell), "--first", str(ac), "--write", str(ac)]) == 0
    capsys.readouterr()
    assert nodes.main([str(FBB_CASE), "--pcell", str(pcell), "--first", str(ac)]) == 0
    printed = capsys.readouterr().out
    bn_row = next(line for line in printed.splitlines() if line.startswith("BN "))
    assert bn_row.startswith("BN    4.1 (-)")
    assert re.search(r"BN, CWN to MN's bulks\s+71 \(-\)", printed)
    assert re.search(r"BP, RWP's end to MP's bulks\s+37 \(-\)", printed)


@pytest.mark.parametrize("edits, message", [
    ((("X8 x__b rwn_1 VSS__t0 rppd l=9.46u w=0.5u b=0 postsim=1\n", ""),
      ("X18 rwn_1 bn__f VSS__t0 rppd l=9.46u w=0.5u b=0 postsim=1\n", "")),
     r"no rppd between x and bn \(RWN\)"),
    ((("X17 bn__c VSS__t6 cap_cmim l=25.765u w=25.765u\n", ""),), r"\(CWN\)"),
    ((("Cw14 bn VSS 2e-15", "Cw14 bn VSS 2f-15"),), r"nodes_fbb_variant\.spice:\d+: .*not a number"),
    ((("Rw33 bn bn__f 5", "Rw33 bn bn__f"),), r"nodes_fbb_variant\.spice:\d+: .*unknown form"),
])
def test_fbb_a_missing_feed_or_garbled_netlist_fails(tmp_path, pcell, capsys, edits, message):
    first = tmp_path / "first.toml"
    assert nodes.main([str(FBB_CASE), "--pcell", str(pcell), "--first", str(first),
                       "--write", str(first)]) == 0
    capsys.readouterr()
    assert nodes.main([str(fbb_case(tmp_path, *edits)), "--pcell", str(pcell),
                       "--first", str(first)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert re.search(message, captured.err)


def test_a_garbled_well_in_the_file_beside_fails(tmp_path, pcell, capsys):
    first = tmp_path / "first.toml"
    assert nodes.main([str(CASE), "--pcell", str(pcell), "--first", str(first),
                       "--write", str(first)]) == 0
    first.write_text(first.read_text().replace("\n[sizes]", "\nbn = 3\n[sizes]"))
    capsys.readouterr()
    assert nodes.main([str(FBB_CASE), "--pcell", str(pcell), "--first", str(first)]) == 1
    assert re.search(r"\[bn\] is not a table", capsys.readouterr().err)
