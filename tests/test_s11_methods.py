"""The sparam bench's S11 (.ac, 2 V(port)/V(emf) - 1) against ngspice's own .sp, at 4 GHz."""

from pathlib import Path

from conftest import ROOT, run_case, write_cell
from semblance import spice
MODELS_TT = ".lib cornerMOSlv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n.temp 27\n"


def _bench_at_tt(bench: Path, cell: Path) -> str:
    # what signoff does for a schematic run: models, cell and {vdd} in, after the title
    title, rest = bench.read_text().split("\n", 1)
    return f"{title}\n{MODELS_TT}.include {cell}\n" + rest.replace("{vdd}", "1.2")


def agree_db(a_db: float, b_db: float, tolerance_db: float = 0.1) -> bool:
    return abs(a_db - b_db) <= tolerance_db


def test_agree_db_limits():
    assert agree_db(-13.9, -13.95)
    assert not agree_db(-13.9, -14.01)
    assert not agree_db(-14.01, -13.9)


def test_bench_s11_equals_sp_analysis(tmp_path):
    _, cell = write_cell(tmp_path)
    ac = spice.run(_bench_at_tt(ROOT / "benches" / "sparam.sp", cell), tmp_path / "ac",
                   ["s11_4g_db", "s11_max_db", "gain_min_db", "i_core_ua"], timeout_s=120)
    sp = run_case(tmp_path, "s11_sp_tt.sp", cell, ["s11_sp_4g_db"])
    assert agree_db(ac["s11_4g_db"], sp["s11_sp_4g_db"]), (ac, sp)
    # a matched input: the bench's worst S11 in band is no better than the one at 4 GHz
    assert ac["s11_max_db"] >= ac["s11_4g_db"]
