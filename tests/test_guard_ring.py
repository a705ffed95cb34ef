"""The guard-ring check on small GDS cases drawn here, and on the block the generator draws."""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from semblance import guard_ring
from semblance.guard_ring import GuardRingError, check

ROOT = Path(__file__).resolve().parents[1]
SIDES = ("left", "right", "lower", "upper")
WELL = db.DBox(5.0, 5.0, 15.0, 11.0)  # the pair's NWell, in the top cell
INNER = WELL.enlarged(1.0, 1.0)  # the ring's inner edge


def draw(path: Path, width_um: float = 0.6, widths_um: dict[str, float] | None = None, gap_um: float = 0.0,
         ring: bool = True, contacts: tuple[str, ...] = SIDES, corners: bool = False, via: bool = True,
         pair_cell: str = "input_pair", well: bool = True, label: str = "VSS",
         label_at: db.DPoint = db.DPoint(1.0, 0.5)) -> Path:
    """A top cell with a VSS label on a Metal2 line, joined by Via1 to a ring of Activ, pSD and Metal1
    around a child cell holding an NWell box. gap_um cuts the ring's lower side at x = 10 um; corners
    puts a contact in each corner square of the ring."""
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("uwb_lna")
    child = ly.create_cell(pair_cell)
    if well:
        child.shapes(ly.layer(31, 0)).insert(db.DBox(0, 0, WELL.width(), WELL.height()))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(WELL.p1 - db.DPoint())))

    w = {side: width_um for side in SIDES} | (widths_um or {})
    i = INNER
    left, right, bottom, top_y = i.left - w["left"], i.right + w["right"], i.bottom - w["lower"], i.top + w["upper"]
    pieces = {
        "left": db.DBox(left, bottom, i.left, top_y), "right": db.DBox(i.right, bottom, right, top_y),
        "lower": db.DBox(left, bottom, right, i.bottom), "upper": db.DBox(left, i.top, right, top_y),
    }
    shapes = [b for side, b in pieces.items() if side != "lower" or not gap_um]
    if gap_um:
        lower = pieces["lower"]
        shapes += [db.DBox(lower.left, lower.bottom, 10.0, lower.top),
                   db.DBox(10.0 + gap_um, lower.bottom, lower.right, lower.top)]
    if ring:
        for layer in ((1, 0), (14, 0), (8, 0)):
            for b in shapes:
                top.shapes(ly.layer(*layer)).insert(b)
        centres = [pieces[side].center() for side in contacts]
        if corners:
            centres += [db.DPoint(x, y) for x in ((left + i.left) / 2, (i.right + right) / 2)
                        for y in ((bottom + i.bottom) / 2, (i.top + top_y) / 2)]
        for c in centres:
            top.shapes(ly.layer(6, 0)).insert(db.DBox(c.x - 0.08, c.y - 0.08, c.x + 0.08, c.y + 0.08))

    # VSS: a Metal2 line under the ring, a Metal1 strap down to it
    top.shapes(ly.layer(10, 0)).insert(db.DBox(0.0, 0.0, 20.0, 1.0))
    top.shapes(ly.layer(8, 0)).insert(db.DBox(6.0, 0.0, 7.0, INNER.bottom))
    if via:
        top.shapes(ly.layer(19, 0)).insert(db.DBox(6.3, 0.3, 6.49, 0.49))
    top.shapes(ly.layer(10, 25)).insert(db.DText(label, db.DTrans(label_at - db.DPoint())))
    ly.write(str(path))
    return path


def one_failure(failures: list[str], text: str) -> str:
    assert len(failures) == 1, failures
    assert text in failures[0], failures[0]
    return failures[0]


# rings


def test_closed_ring_passes(tmp_path, capsys):
    gds = draw(tmp_path / "ring.gds")
    assert check(gds) == []
    assert guard_ring.main([str(gds)]) == 0
    out = capsys.readouterr().out
    assert out.startswith("guard ring: pass, 0.600 um wide"), out
    assert "within (3.400,3.400;16.600,12.600) and tied to VSS" in out


def test_one_grid_step_gap_fails(tmp_path, capsys):
    gds = draw(tmp_path / "gap.gds", gap_um=0.005)
    one_failure(check(gds), "guard ring: open: no ring of Activ, pSD and Metal1 closes around the input pair's "
                            "wells (5.000,5.000;15.000,11.000)")
    assert guard_ring.main([str(gds)]) == 1
    assert "open" in capsys.readouterr().out


def test_floating_ring_fails(tmp_path):
    one_failure(check(draw(tmp_path / "floating.gds", via=False)), "is not on VSS's net")


@pytest.mark.parametrize("width_um, passes", [(0.295, False), (0.30, True)])
def test_rule_width(tmp_path, width_um, passes):
    failures = check(draw(tmp_path / "thin.gds", width_um=width_um))
    if passes:
        assert failures == []
    else:
        one_failure(failures, "0.295 um wide at")
        assert "under the 0.30 um rule width" in failures[0]


@pytest.mark.parametrize("widths_um, place", [({"left": 0.29, "right": 0.295}, "(3.855, 8.000)"),
                                              ({"left": 0.295, "right": 0.29}, "(16.145, 8.000)")])
def test_narrowest_side_is_named(tmp_path, widths_um, place):
    line = one_failure(check(draw(tmp_path / "two.gds", widths_um=widths_um)), "0.290 um wide at " + place)
    assert "(2 narrow places)" in line


def test_no_ring_fails(tmp_path):
    one_failure(check(draw(tmp_path / "bare.gds", ring=False)), "open")


@pytest.mark.parametrize("side", SIDES)
def test_side_without_contacts_fails(tmp_path, side):
    contacts = tuple(s for s in SIDES if s != side)
    one_failure(check(draw(tmp_path / "uncontacted.gds", contacts=contacts)), f"no Cont on its {side} side")


def test_corner_contacts_leave_sides_uncontacted(tmp_path):
    failures = check(draw(tmp_path / "corners.gds", contacts=(), corners=True))
    assert [f.split(" side")[0] for f in failures] == [f"guard ring: no Cont on its {side}" for side in SIDES]


# inputs


def test_no_pair_cell_fails(tmp_path):
    one_failure(check(draw(tmp_path / "nopair.gds", pair_cell="other")), "no cell input_pair under uwb_lna")


def test_pair_without_wells_fails(tmp_path):
    one_failure(check(draw(tmp_path / "nowell.gds", well=False)), "no NWell or nBuLay in input_pair")


def test_no_vss_label_fails(tmp_path):
    one_failure(check(draw(tmp_path / "nolabel.gds", label="GND")), "no VSS label")


def test_vss_label_off_metal_fails(tmp_path):
    one_failure(check(draw(tmp_path / "offmetal.gds", label_at=db.DPoint(1.0, 2.0))),
                "the VSS label at (1.000, 2.000) is on no Metal2 shape")


def test_missing_cell_fails(tmp_path):
    one_failure(check(draw(tmp_path / "ring.gds"), cell="top"), "no cell top")


def test_missing_gds_fails(tmp_path, capsys):
    with pytest.raises(GuardRingError, match="no GDS"):
        check(tmp_path / "absent.gds")
    assert guard_ring.main([str(tmp_path / "absent.gds")]) == 1
    assert "no GDS" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    with pytest.raises(GuardRingError, match="not a GDS"):
        check(text)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(draw(tmp_path / "ring.gds").read_bytes()[:200])
    with pytest.raises(GuardRingError, match="cannot read"):
        check(cut)


# the block


@pytest.mark.parametrize("point", ["uwb_lna.op.toml", "pick.op.toml"])
def test_block_passes(tmp_path, point):
    klayout = shutil.which(os.environ.get("KLAYOUT", "klayout"))
    assert klayout, "klayout is not on PATH: the layout generator cannot run without it"
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    env = dict(os.environ, PDK_ROOT=str(pdk), KLAYOUT_PATH=str(pdk / "ihp-sg13g2" / "libs.tech" / "klayout"))
    gds = tmp_path / "uwb_lna.gds"
    run = subprocess.run([klayout, "-zz", "-rd", f"op={ROOT / 'designs' / point}", "-rd", f"out={gds}",
                          "-r", str(ROOT / "src" / "semblance" / "layout" / "run.py")],
                         capture_output=True, text=True, env=env, timeout=300)
    assert run.returncode == 0, run.stderr
    assert check(gds) == []
