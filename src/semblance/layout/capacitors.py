"""The MIM capacitors C_1 and CB, and the pieces that make up each one (the wells' decaps are in wells.py)."""

from __future__ import annotations

import pya

from semblance.layout.canvas import TM1_MIN_UM, Canvas, LayoutError, Part, Placed, box, cmim, put, snap, union
from semblance.layout.core import Pair
from semblance.netlist import Device


GAP_CAP_UM = 1.0  # between MIM bottom plates (wide Metal5)


def pieces(devs: dict[str, Device], name: str) -> list[Device]:
    """The cap_cmim in parallel that make up one capacitor of the table: name alone, or name + A, B, ..."""
    if name in devs:
        found = [devs[name]]
    else:
        found = [d for k, d in sorted(devs.items()) if k[:-1] == name and "A" <= k[-1] <= "Z"]
    if not found:
        raise LayoutError(f"the device table has no {name} (nor {name}A, {name}B, ...)")
    for d in found:
        if d.model != "cap_cmim" or d.nets[:2] != found[0].nets[:2]:
            raise LayoutError(f"{d.name}: the pieces of {name} must be cap_cmim between {found[0].nets[:2]}")
    return found


def single(devs: dict[str, Device], name: str) -> Device:
    found = pieces(devs, name)
    if len(found) > 1:
        raise LayoutError(f"{name} is {len(found)} cap_cmim in parallel; this floorplan draws one")
    return found[0]


def draw_cap_row(canvas: Canvas, top: pya.Cell, parts: list[Part], x_um: float, y_um: float) -> list[Placed]:
    """Pieces of one capacitor side by side from x_um, bottom plates' lower edges at y_um. Across each
    gap a Metal5 strap joins the bottom plates and a TopMetal1 strap the top plates, over their common height."""
    placed: list[Placed] = []
    x = x_um
    for part in parts:
        placed.append(put(canvas, top, part, x, y_um, anchor="P"))
        x = placed[-1].pin("P").right + GAP_CAP_UM
    for lo, hi in zip(placed, placed[1:]):
        for pin, metal in (("P", "M5"), ("T", "TM1")):
            a, b = lo.pin(pin), hi.pin(pin)
            canvas.rect(top, metal, box(a.right, max(a.bottom, b.bottom), b.left, min(a.top, b.top)))
    return placed


def draw_caps(canvas: Canvas, top: pya.Cell, devs: dict[str, Device], pair: Pair,
              y_clear_um: float = 0.0) -> tuple[list[Placed], Placed | None]:
    """C_1 over the pair, X's bus rising into its pieces (left to right); CB right of RN on BODY and VSS."""
    cp, ring = pair.pins, pair.ring
    c1 = [cmim(canvas, d) for d in pieces(devs, "C1")]
    if any(d.nets[1] != devs["MN"].nets[2] for d in pieces(devs, "C1")):
        raise LayoutError("C1's bottom plate must be on X")
    xbus = cp["X"]
    width = sum(p.pins["P"].width() for p in c1) + GAP_CAP_UM * (len(c1) - 1)
    x_c1 = snap(max(0.0, xbus.center().x - width / 2))
    y_c1 = max(ring.top, xbus.top, y_clear_um) + 1.2
    row = draw_cap_row(canvas, top, c1, x_c1, y_c1)
    low = row[0]
    plates = union([piece.pin("P") for piece in row])
    if not (plates.left <= xbus.left and xbus.right <= plates.right):
        raise LayoutError(f"X's bus {xbus} is wider than C1's plates {plates}")
    canvas.rect(top, "M5", box(xbus.left, xbus.bottom, xbus.right, plates.bottom + 0.6))
    p = row[-1].pin("P")

    has_cb = "CB" in devs or "CBA" in devs
    if not has_cb:
        return row, None
    cb_dev = single(devs, "CB")
    cb = cmim(canvas, cb_dev)
    if cb_dev.nets[1] != "VSS":
        raise LayoutError("CB's bottom plate must be on VSS")
    # right of RN and the VDD riser, from C_c's height up, under C1's plates
    x_cb = pair.rn.bbox.right + 1.2 + 0.6 + 1.5 + TM1_MIN_UM
    y_cb = min(ring.bottom, y_c1 - GAP_CAP_UM - cb.pins["P"].height())
    t_cb = put(canvas, top, cb, x_cb, y_cb, anchor="P")
    cbp, cbt = t_cb.pin("P"), t_cb.pin("T")
    # VSS: a Metal5 tab from its bottom plate over RN to the ring's lower right corner, whose
    # stack build() takes up to Metal5
    tab = canvas.rect(top, "M5", box(ring.right - 0.6, ring.bottom, cbp.left + 0.6, ring.bottom + 0.6))
    # BODY: MN's strap on, Metal4 past the ring, up to a TopMetal1 landing beside CB's top plate
    bs = cp["BODY"]
    x_turn = ring.right - 1.4
    canvas.rect(top, "M3", box(bs.right, bs.bottom, x_turn + 0.3, bs.top))
    canvas.stack(top, box(x_turn - 0.3, bs.bottom, x_turn + 0.3, bs.top), "M3", "M4")
    land = box(cbp.left - 0.6 - TM1_MIN_UM, bs.center().y - TM1_MIN_UM / 2, cbp.left - 0.6,
               bs.center().y + TM1_MIN_UM / 2)
    if land.bottom < tab.top + 0.5:
        raise LayoutError("BODY's landing beside CB would touch its VSS tab")
    canvas.rect(top, "M4", box(x_turn - 0.3, bs.bottom, land.left + 0.5, bs.top))
    canvas.stack(top, land, "M4", "TM1")
    canvas.rect(top, "TM1", box(land.left, land.bottom, cbt.left + 1.0, land.top))
    return row, t_cb
