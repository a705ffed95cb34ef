"""Layout generator of uwb_lna: the kit's SG13_dev PCells, placed and wired in KLayout Python.

`make gds` runs it inside KLayout, with the kit's PCells on KLAYOUT_PATH:
    klayout -zz -rd op=designs/first_point.toml -rd out=build/gds/uwb_lna.gds -r src/semblance/layout.py
Every device size comes from netlist.devices(op), the table that the netlist writer reads too.
KLayout works in um here: every coordinate and length in this file is in um unless named _m.
"""

from __future__ import annotations

import sys
from dataclasses import dataclass, field
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from semblance import kit as kitcards  # noqa: E402
from semblance import netlist, oppoint  # noqa: E402
from semblance.netlist import Device  # noqa: E402

CELL = "uwb_lna"
LIB = "SG13_dev"
GRID_UM = 0.005

# GDS layer and datatype of each drawn layer; labels go on the metal's datatype 25.
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "nBuLay": (32, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
LABEL_DATATYPE = 25
METALS = ("M1", "M2", "M3", "M4", "M5", "TM1")  # index + 1 is the metal's level


@dataclass(frozen=True)
class Cut:
    layer: str
    size_um: float
    space_um: float
    below_um: float  # enclosure by the metal below
    above_um: float  # enclosure by the metal above


# Via1-4 at the array spacing (V*.b1) everywhere, and the endcap enclosure on every side.
CUTS = (
    Cut("V1", 0.19, 0.29, 0.05, 0.05), Cut("V2", 0.19, 0.29, 0.05, 0.05), Cut("V3", 0.19, 0.29, 0.05, 0.05),
    Cut("V4", 0.19, 0.29, 0.05, 0.05), Cut("TV1", 0.42, 0.42, 0.10, 0.42),
)
CONT_UM, CONT_SPACE_UM, CONT_IN_ACTIV_UM, CONT_IN_POLY_UM = 0.16, 0.18, 0.07, 0.07
M1_ENDCAP_UM = 0.05
TM1_MIN_UM = 1.64  # TM1.a and TM1.b
MIN_PAD_UM = 0.40  # a via landing of at least M2.d's 0.144 um2
NWELL_SPACE_UM = 1.8  # NW.b1: wells on different nets
NBL_SPACE_UM = 3.2  # NBL.c: nBuLay regions on different nets (the ntap1 PCell draws nBuLay too)
ISO_NBL_IN_UM = 0.4  # the isolbox's nBuLay lies this far inside its outer edge (1.05 um well)
NTAP_MIN_UM = 1.0  # the ntap1 PCell's nBuLay must be 1 um wide (NBL.a)
X_STRAP_EXTRA_UM = 1.5  # the X strap's height above the source bars, inside the guard ring


class LayoutError(RuntimeError):
    """The generator cannot draw the block: the message says which device or rule."""


def snap(x_um: float) -> float:
    return round(x_um / GRID_UM) * GRID_UM


def um(x_m: float) -> str:
    """A PCell length parameter from metres."""
    return f"{round(x_m * 1e6, 4):g}u"


def box(x1: float, y1: float, x2: float, y2: float) -> pya.DBox:
    return pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


class Canvas:
    """A layout with the kit's technology, and the shapes of one cell at a time."""

    def __init__(self) -> None:
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.ly.technology_name = "sg13g2"
        self.index = {name: self.ly.layer(*ld) for name, ld in LAYERS.items()}

    def layer(self, name: str) -> int:
        return self.index[name]

    def rect(self, cell: pya.Cell, layer: str, b: pya.DBox) -> pya.DBox:
        if b.width() <= 0 or b.height() <= 0:
            raise LayoutError(f"{cell.name}: empty {layer} box {b}")
        cell.shapes(self.layer(layer)).insert(b)
        return b

    def label(self, cell: pya.Cell, metal: str, text: str, at: pya.DPoint) -> None:
        number = LAYERS[metal][0]
        cell.shapes(self.ly.layer(number, LABEL_DATATYPE)).insert(pya.DText(text, pya.DTrans(at.to_v())))

    def pcell(self, name: str, params: dict[str, object]) -> pya.Cell:
        cell = self.ly.create_cell(name, LIB, params)
        if cell is None:
            raise LayoutError(f"no PCell {name} in {LIB}: is KLAYOUT_PATH the kit's klayout folder?")
        return cell

    def boxes(self, cell: pya.Cell, layer: str) -> list[pya.DBox]:
        """The merged shapes of a layer in a cell (and below), as boxes, left to right."""
        region = pya.Region(cell.begin_shapes_rec(self.layer(layer)))
        region.merge()
        found = [p.bbox().to_dtype(self.ly.dbu) for p in region.each()]
        return sorted(found, key=lambda b: (b.left, b.bottom))

    def cuts(self, cell: pya.Cell, cut: Cut, b: pya.DBox) -> int:
        """An array of cuts centred in b, which is already enclosed as the cut asks."""
        pitch = cut.size_um + cut.space_um
        nx = int((b.width() + cut.space_um + 1e-6) // pitch)
        ny = int((b.height() + cut.space_um + 1e-6) // pitch)
        if nx < 1 or ny < 1:
            raise LayoutError(f"{cell.name}: no room for {cut.layer} in {b}")
        x0 = snap(b.center().x - (nx * pitch - cut.space_um) / 2)
        y0 = snap(b.center().y - (ny * pitch - cut.space_um) / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.rect(cell, cut.layer, box(x, y, x + cut.size_um, y + cut.size_um))
        return nx * ny

    def stack(self, cell: pya.Cell, b: pya.DBox, lo: str, hi: str) -> pya.DBox:
        """Metal from lo up to hi over b, with a full array of vias at each level between.
        Metal2 and up need 0.144 um2 (Mn.d): a landing smaller than MIN_PAD_UM grows to it."""
        i, j = sorted((METALS.index(lo), METALS.index(hi)))
        c = b.center()
        w, h = max(b.width(), MIN_PAD_UM), max(b.height(), MIN_PAD_UM)
        grown = box(c.x - w / 2, c.y - h / 2, c.x + w / 2, c.y + h / 2)
        for k in range(i, j + 1):
            self.rect(cell, METALS[k], b if k == 0 else grown)
        for k in range(i, j):
            cut = CUTS[k]
            e = max(cut.below_um, cut.above_um)
            self.cuts(cell, cut, (b if k == 0 else grown).enlarged(-e, -e))
        return grown

    def place(self, parent: pya.Cell, child: pya.Cell, x_um: float, y_um: float, mirror_y: bool = False,
              rot90: int = 0) -> pya.DCplxTrans:
        t = pya.DCplxTrans(1.0, 90.0 * rot90, mirror_y, pya.DVector(snap(x_um), snap(y_um)))
        parent.insert(pya.DCellInstArray(child.cell_index(), t))
        return t


# ---------------------------------------------------------------------------------------------
# Devices: each one a cell of its own that holds the kit's PCell and the straps of its terminals.


@dataclass
class Part:
    """A drawn device: its cell and the named boxes (in the cell's coordinates) where it is wired."""

    cell: pya.Cell
    pins: dict[str, pya.DBox] = field(default_factory=dict)
    nets: dict[str, str] = field(default_factory=dict)  # pin name: net


@dataclass
class Placed:
    part: Part
    trans: pya.DCplxTrans

    def pin(self, name: str) -> pya.DBox:
        return self.trans * self.part.pins[name]

    @property
    def bbox(self) -> pya.DBox:
        return self.trans * self.part.cell.dbbox()


def put_pin(canvas: Canvas, parent: pya.Cell, part: Part, pin: str, yc_um: float, left_um: float | None = None,
            right_um: float | None = None, mirror_y: bool = False) -> Placed:
    """Place part with the centre of one pin at height yc_um and its box's left (or right) edge given."""
    t0 = pya.DCplxTrans(1.0, 0.0, mirror_y, pya.DVector())
    b, p = t0 * part.cell.dbbox(), t0 * part.pins[pin]
    x = left_um - b.left if left_um is not None else right_um - b.right
    return Placed(part, canvas.place(parent, part.cell, x, yc_um - p.center().y, mirror_y))


def put(canvas: Canvas, parent: pya.Cell, part: Part, x_um: float, y_um: float, mirror_y: bool = False,
        rot90: int = 0, anchor: str = "") -> Placed:
    """Place part so that the lower left corner of its anchor box (default: its cell's box) lands at (x_um, y_um)."""
    t0 = pya.DCplxTrans(1.0, 90.0 * rot90, mirror_y, pya.DVector())
    b = t0 * (part.pins[anchor] if anchor else part.cell.dbbox())
    return Placed(part, canvas.place(parent, part.cell, x_um - b.left, y_um - b.bottom, mirror_y, rot90))


def mos(canvas: Canvas, dev: Device, tie_all: bool = False) -> Part:
    """An nmos or pmos PCell with its gates joined by a poly bar below the fingers, its sources
    joined by a Metal1 bar above them and its drains by a Metal2 bar across their middle.
    tie_all joins drains to the source bar too (a gate capacitor)."""
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(dev.model)
    if kind is None:
        raise LayoutError(f"{dev.name}: model {dev.model} is not drawn by mos()")
    d, g, s, b = dev.nets
    ng = int(dev.params["ng"])
    pc = canvas.pcell(kind, {"w": um(dev.params["w"]), "l": um(dev.params["l"]), "ng": ng})
    cell = canvas.ly.create_cell(f"{dev.name}_{kind}")
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans()))
    stripes = canvas.boxes(pc, "M1")
    gates = canvas.boxes(pc, "GatPoly")
    activ = canvas.boxes(pc, "Activ")
    act = activ[0]
    for a in activ[1:]:
        act += a
    if len(stripes) != ng + 1 or len(gates) != ng:
        raise LayoutError(f"{dev.name}: the PCell drew {len(stripes)} contact columns for ng = {ng}")
    # Gate bar: poly under the fingers, one contact under each finger, Metal1 over the contacts.
    yp = min(gt.bottom for gt in gates)
    reach = CONT_UM / 2 + CONT_IN_POLY_UM  # the bar encloses the end fingers' contacts
    bar = canvas.rect(cell, "GatPoly", box(min(gates[0].left, gates[0].center().x - reach), yp - 0.30,
                                           max(gates[-1].right, gates[-1].center().x + reach), yp))
    for gt in gates:
        xc = gt.center().x
        canvas.rect(cell, "Cont", box(xc - CONT_UM / 2, bar.bottom + CONT_IN_POLY_UM, xc + CONT_UM / 2,
                                      bar.bottom + CONT_IN_POLY_UM + CONT_UM))
    yc = bar.bottom + CONT_IN_POLY_UM
    gate = canvas.rect(cell, "M1", box(min(act.left, bar.left), yc - M1_ENDCAP_UM - 0.25,
                                       max(act.right, bar.right), yc + CONT_UM + M1_ENDCAP_UM))
    # Source bar: Metal1 above the fingers; the drains stop 0.3 um short of it.
    y_top = max(st.top for st in stripes)
    src = canvas.rect(cell, "M1", box(stripes[0].left, y_top + 0.30, stripes[-1].right, y_top + 0.80))
    for i, st in enumerate(stripes):
        if i % 2 == 0 or tie_all:
            canvas.rect(cell, "M1", box(st.left, st.top, st.right, src.bottom))
    pins = {"G": gate, "S": src}
    nets = {"G": g, "S": s, "B": b}
    drains = [st for i, st in enumerate(stripes) if i % 2 == 1]
    if drains and not tie_all:
        h = min(1.2, act.height() - 0.4)  # a few vias a stripe; a taller bar only adds capacitance
        y1, y2 = act.center().y - h / 2, act.center().y + h / 2
        for st in drains:
            # The PCell's stripes are as narrow as the contacts: widen them where Via1 lands.
            canvas.rect(cell, "M1", box(st.left - 0.05, y1, st.right + 0.05, y2))
            canvas.cuts(cell, CUTS[0], box(st.left - 0.03, y1 + 0.05, st.right + 0.03, y2 - 0.05))
        pins["D"] = canvas.rect(cell, "M2", box(drains[0].left - 0.05, y1, drains[-1].right + 0.05, y2))
        nets["D"] = d
    elif tie_all and d != s:
        raise LayoutError(f"{dev.name}: a tied device needs drain = source, not {d} and {s}")
    pins["active"] = act
    return Part(cell, pins, nets)


def rppd(canvas: Canvas, dev: Device) -> Part:
    """A straight rppd; pins A (first net) at the bottom and B at the top, on Metal1."""
    if dev.model != "rppd" or int(dev.params.get("b", 0)) != 0:
        raise LayoutError(f"{dev.name}: only straight rppd (b = 0) is drawn")
    pc = canvas.pcell("rppd", {"w": um(dev.params["w"]), "l": um(dev.params["l"]), "b": 0})
    cell = canvas.ly.create_cell(f"{dev.name}_rppd")
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans()))
    heads = sorted(canvas.boxes(pc, "M1"), key=lambda b: b.bottom)
    if len(heads) != 2:
        raise LayoutError(f"{dev.name}: the rppd PCell drew {len(heads)} Metal1 heads")
    return Part(cell, {"A": heads[0], "B": heads[1]}, {"A": dev.nets[0], "B": dev.nets[1]})


def cmim(canvas: Canvas, dev: Device) -> Part:
    """A cap_cmim; pin T is the top plate (TopMetal1, first net), P the bottom plate (Metal5)."""
    pc = canvas.pcell("cmim", {"w": um(dev.params["w"]), "l": um(dev.params["l"])})
    cell = canvas.ly.create_cell(f"{dev.name}_cmim")
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans()))
    top = canvas.boxes(pc, "TM1")[0]
    bottom = canvas.boxes(pc, "M5")[0]
    return Part(cell, {"T": top, "P": bottom}, {"T": dev.nets[0], "P": dev.nets[1]})


def tap(canvas: Canvas, kind: str, w_um: float, l_um: float, net: str) -> Part:
    """A ptap1 or ntap1 of w_um by l_um; pin T is its Metal1."""
    if kind == "ntap1":
        w_um, l_um = max(w_um, NTAP_MIN_UM), max(l_um, NTAP_MIN_UM)
    pc = canvas.pcell(kind, {"w": f"{snap(w_um):g}u", "l": f"{snap(l_um):g}u"})
    m1 = canvas.boxes(pc, "M1")
    t = m1[0]
    for b in m1[1:]:
        t += b
    return Part(pc, {"T": t, "active": canvas.boxes(pc, "Activ")[0]}, {"T": net})


def guard_ring(canvas: Canvas, cell: pya.Cell, inner: pya.DBox, width_um: float = 0.6) -> pya.DBox:
    """A closed p+ substrate ring (Activ, pSD, Cont, Metal1) just outside inner; returns its outer box."""
    o = inner.enlarged(width_um, width_um)
    sides = [box(o.left, o.bottom, o.right, inner.bottom), box(o.left, inner.top, o.right, o.top),
             box(o.left, inner.bottom, inner.left, inner.top), box(inner.right, inner.bottom, o.right, inner.top)]
    for s in sides:
        canvas.rect(cell, "Activ", s)
        canvas.rect(cell, "M1", s)
    for s in (box(o.left - 0.1, o.bottom - 0.1, o.right + 0.1, inner.bottom + 0.1),
              box(o.left - 0.1, inner.top - 0.1, o.right + 0.1, o.top + 0.1),
              box(o.left - 0.1, inner.bottom, inner.left + 0.1, inner.top),
              box(inner.right - 0.1, inner.bottom, o.right + 0.1, inner.top)):
        canvas.rect(cell, "pSD", s)
    pitch = CONT_UM + 0.2
    e = (width_um - CONT_UM) / 2
    for s, along_x in ((sides[0], True), (sides[1], True), (sides[2], False), (sides[3], False)):
        span = (s.width() if along_x else s.height()) - 2 * e
        n = int((span + 0.2) // pitch)
        start = -(n * pitch - 0.2) / 2
        c = s.center()
        for k in range(n):
            u = start + k * pitch
            x, y = (c.x + u, c.y - CONT_UM / 2) if along_x else (c.x - CONT_UM / 2, c.y + u)
            canvas.rect(cell, "Cont", box(x, y, x + CONT_UM, y + CONT_UM))
    return o


# ---------------------------------------------------------------------------------------------
# The input pair: MP in its own n-well, RB, MN in an isolbox, all inside one VSS guard ring.


@dataclass
class Core:
    ring: pya.DBox  # outer edge of the guard ring
    pins: dict[str, pya.DBox]  # where each net leaves the core, in the top cell
    width_um: float = 0.6  # of the guard ring


def union(boxes: list[pya.DBox]) -> pya.DBox:
    out = pya.DBox()
    for b in boxes:
        out += b
    return out


def via1_stub(canvas: Canvas, cell: pya.Cell, m1: pya.DBox, y_to: float, reach_um: float = 1.0) -> pya.DBox:
    """A Metal2 stub from the lower (or upper) end of a Metal1 box to the height y_to, with Via1."""
    if y_to < m1.bottom:
        land = box(m1.left, m1.bottom, m1.right, min(m1.top, m1.bottom + reach_um))
        stub = box(m1.left, y_to, m1.right, land.top)
    else:
        land = box(m1.left, max(m1.bottom, m1.top - reach_um), m1.right, m1.top)
        stub = box(m1.left, land.bottom, m1.right, y_to)
    if land.width() < 0.29:  # a single column of contacts has Metal1 too narrow for Via1
        c = land.center().x
        land = box(c - 0.145, land.bottom, c + 0.145, land.top)
        canvas.rect(cell, "M1", land)
        stub = box(min(stub.left, land.left), stub.bottom, max(stub.right, land.right), stub.top)
    canvas.rect(cell, "M2", stub)
    canvas.cuts(cell, CUTS[0], land.enlarged(-0.05, -0.05))
    return stub


def draw_core(canvas: Canvas, top: pya.Cell, devs: dict[str, Device], x0_um: float, y0_um: float,
              lane_um: float = 0.0) -> Core:
    """MP's active has its lower left corner at (x0_um, y0_um). Returns the ring and the nets' exits.
    lane_um leaves a free lane inside the ring, above its bottom side, for a track to pass."""
    mn, mp = devs["MN"], devs["MP"]
    if mn.nets[2] != mp.nets[2] or mn.nets[3] != mp.nets[3]:
        raise LayoutError("MN and MP must share their source (X) and their wells' net")
    body = mn.nets[3]
    rb = None
    if body != mn.nets[2]:
        steps = chain(devs, mn.nets[2], body)
        if len(steps) != 1:
            raise LayoutError(f"the wells' resistor is split into {len(steps)} segments "
                              f"({', '.join(d.name for d, _, _ in steps)}); the input pair has room for one")
        rb = steps[0][0]
    p_part, n_part = mos(canvas, mp), mos(canvas, mn)
    pa = p_part.pins["active"]
    tp = Placed(p_part, canvas.place(top, p_part.cell, x0_um - pa.left, y0_um - pa.bottom))
    pa = tp.pin("active")
    # MP's n-well, held at BODY by an ntap on each side.
    ntap_p = tap(canvas, "ntap1", NTAP_MIN_UM, pa.height(), mp.nets[3])
    gap = 0.5  # ntap to the PMOS active: pSD's 0.18 and the Metal1 space
    ta = ntap_p.pins["active"]
    taps = [Placed(ntap_p, canvas.place(top, ntap_p.cell, pa.left - gap - ta.right, pa.bottom - ta.bottom)),
            Placed(ntap_p, canvas.place(top, ntap_p.cell, pa.right + gap - ta.left, pa.bottom - ta.bottom))]
    well = canvas.rect(top, "NWell", box(taps[0].pin("active").left - 0.24, pa.bottom - 0.31,
                                         taps[1].pin("active").right + 0.24, pa.top + 0.31))
    # MN in the isolbox, with a ptap on each side for the isolated p-well.
    na, nb = n_part.pins["active"], n_part.cell.dbbox()
    ptap_p = tap(canvas, "ptap1", 0.8, na.height(), mn.nets[3])
    pw = ptap_p.pins["active"]
    pgap = 0.4  # ptap to the NMOS active: pSD.d's 0.18 and the Metal1 space
    iso_in = 0.65  # nmosi.b: the nBuLay (0.65 um outside the inner edge) encloses p-well actives by 1.24
    inner_w = 2 * (pw.width() + pgap + iso_in) + na.width()
    nbl_right = (taps[1].trans * canvas.boxes(ntap_p.cell, "nBuLay")[0]).right
    iso_x = max(well.right + NWELL_SPACE_UM, nbl_right + NBL_SPACE_UM - ISO_NBL_IN_UM + 0.05)
    trb = None
    if rb is not None:
        rb_part = rppd(canvas, rb)
        rbb = rb_part.cell.dbbox()
        # RB stands in the gap between the wells, its X head up: mirrored when X is its first net (pin A).
        if set(rb.nets[:2]) != {mn.nets[2], body}:
            raise LayoutError(f"RB must join {mn.nets[2]} and {body}, not {rb.nets[:2]}")
        flip = rb.nets[0] == mn.nets[2]
        cy = pa.bottom + (nb.center().y - na.bottom)
        trb = Placed(rb_part, canvas.place(top, rb_part.cell, well.right + 1.0 - rbb.left,
                                           cy + (rbb.center().y if flip else -rbb.center().y), mirror_y=flip))
        rb_x, rb_body = (trb.pin("A"), trb.pin("B")) if flip else (trb.pin("B"), trb.pin("A"))
        iso_x = max(iso_x, trb.bbox.right + 1.0)
    inner = box(iso_x + 1.05, pa.bottom + (nb.bottom - na.bottom) - iso_in,
                iso_x + 1.05 + inner_w, pa.bottom + (nb.top - na.bottom) + iso_in)
    ax = inner.left + iso_in + pw.width() + pgap
    tn = Placed(n_part, canvas.place(top, n_part.cell, ax - na.left, pa.bottom - na.bottom))
    nact = tn.pin("active")
    ptaps = [Placed(ptap_p, canvas.place(top, ptap_p.cell, nact.left - pgap - pw.right, nact.bottom - pw.bottom)),
             Placed(ptap_p, canvas.place(top, ptap_p.cell, nact.right + pgap - pw.left, nact.bottom - pw.bottom))]
    iso = canvas.pcell("isolbox", {"l": f"{snap(inner.width() + 2.1):g}u", "w": f"{snap(inner.height() + 2.1):g}u",
                                   "cont_ring": "O"})
    ti = canvas.place(top, iso, inner.left, inner.bottom)
    iso_outer = inner.enlarged(1.05, 1.05)
    iso_ring = ti * union(canvas.boxes(iso, "M1"))  # the outline of its Metal1 ring of contacts
    iso_width = 0.28  # that ring's width (the PCell's contact plus 0.06 on each side)
    iso_right = box(iso_ring.right - iso_width, iso_ring.bottom, iso_ring.right, iso_ring.top)

    pins: dict[str, pya.DBox] = {}
    # BODY: a Metal2 strap under the gate bars, fed by every tap and RB's lower head.
    g_low = min(tp.pin("G").bottom, tn.pin("G").bottom)
    strap = canvas.rect(top, "M2", box(taps[0].pin("T").left, g_low - 0.9, ptaps[1].pin("T").right, g_low - 0.3))
    for t in taps + ptaps:
        via1_stub(canvas, top, t.pin("T"), strap.bottom)
    if trb is not None:
        head = rb_body
        canvas.rect(top, "M2", box(head.left, min(head.bottom, strap.bottom), head.right, strap.top))
        canvas.cuts(top, CUTS[0], head.enlarged(-0.05, -0.05))
    pins["BODY"] = strap
    # X: both source bars and RB's upper head stacked to Metal4, joined by a Metal4 strap.
    s_p, s_n = tp.pin("S"), tn.pin("S")
    canvas.stack(top, s_p, "M1", "M4")
    canvas.stack(top, s_n, "M1", "M4")
    # The strap runs the pair's whole length, so it is widened upwards and doubled on Metal3: a
    # source-bar-high strap put ~6 ohm between C1 and MN's sources, which adds to Rin.
    xs = box(s_p.left, min(s_p.bottom, s_n.bottom), s_n.right, max(s_p.top, s_n.top) + X_STRAP_EXTRA_UM)
    canvas.rect(top, "M3", xs)
    canvas.rect(top, "M4", xs)
    # Via3 only above the source bars, clear of the stacks' own arrays on them and on RB's head
    band = box(xs.left, max(s_p.top, s_n.top) + 0.3, xs.right, xs.top)
    spans = [(band.left, band.right)]
    if trb is not None:
        spans = [(band.left, rb_x.left - 0.4), (rb_x.right + 0.4, band.right)]
    for x1, x2 in spans:
        if x2 - x1 > 0.6:
            canvas.cuts(top, CUTS[2], box(x1, band.bottom, x2, band.top).enlarged(-0.05, -0.05))
    if trb is not None:
        head = rb_x
        canvas.stack(top, head, "M1", "M4")
        canvas.rect(top, "M4", box(head.left, min(head.bottom, xs.bottom), head.right, max(head.top, xs.top)))
    pins["X"] = xs
    if trb is None:
        # body = "source": the wells' strap joins the sources through the gap between the wells
        xm = (well.right + iso_outer.left) / 2
        canvas.stack(top, box(xm - 0.3, strap.bottom, xm + 0.3, strap.top), "M2", "M4")
        canvas.rect(top, "M4", box(xm - 0.3, strap.bottom, xm + 0.3, xs.top))
    # Gates: a Metal1-Metal3 stack on each gate bar, the nets leave downwards on Metal3.
    for t, name in ((tp, "GP"), (tn, "GN")):
        g = t.pin("G")
        c = g.center()
        pad = box(c.x - 0.5, g.bottom, c.x + 0.5, g.top)
        canvas.stack(top, pad, "M1", "M3")
        pins[name] = pad
    # Drains: DP's bar runs left past the tap and well, OUT's right past the isolbox ring.
    d_p, d_n = tp.pin("D"), tn.pin("D")
    pins["DP"] = d_p
    pins["OUT"] = d_n
    pins["VDD_iso"] = iso_right
    pins["MP_active"] = pa
    inside = union([well, tp.bbox, tn.bbox, iso_outer, strap] + ([trb.bbox] if trb else []))
    inner = inside.enlarged(0.8, 0.8)
    ring = guard_ring(canvas, top, box(inner.left, inner.bottom - lane_um, inner.right, inner.top))
    pins["lane"] = box(inner.left, inner.bottom - lane_um, inner.right, inner.bottom)
    return Core(ring, pins)


# ---------------------------------------------------------------------------------------------
# Wires: plain Manhattan boxes on one metal, and stacks where they change metal.


def hwire(canvas: Canvas, cell: pya.Cell, metal: str, x1_um: float, x2_um: float, y_um: float,
          w_um: float) -> pya.DBox:
    return canvas.rect(cell, metal, box(min(x1_um, x2_um), y_um - w_um / 2, max(x1_um, x2_um), y_um + w_um / 2))


def vwire(canvas: Canvas, cell: pya.Cell, metal: str, x_um: float, y1_um: float, y2_um: float,
          w_um: float) -> pya.DBox:
    return canvas.rect(cell, metal, box(x_um - w_um / 2, min(y1_um, y2_um), x_um + w_um / 2, max(y1_um, y2_um)))


def square(c: pya.DPoint, side_um: float) -> pya.DBox:
    return box(c.x - side_um / 2, c.y - side_um / 2, c.x + side_um / 2, c.y + side_um / 2)


def chain(devs: dict[str, Device], start: str, end: str) -> list[tuple[Device, str, str]]:
    """The rppd devices in series from net start to net end: (device, near net, far net) in order.
    The one path of resistors between the two nets; other resistors on start (RN on VDD) are left."""
    rs = [d for d in devs.values() if d.model == "rppd"]
    paths: list[list[tuple[Device, str, str]]] = []

    def walk(net: str, path: list[tuple[Device, str, str]]) -> None:
        if net == end:
            paths.append(path)
            return
        for d in rs:
            if net in d.nets[:2] and all(d is not p[0] for p in path):
                far = d.nets[1] if d.nets[0] == net else d.nets[0]
                walk(far, path + [(d, net, far)])

    walk(start, [])
    if len(paths) != 1:
        raise LayoutError(f"expected one chain of rppd from {start} to {end}, found {len(paths)}")
    return paths[0]


@dataclass
class Bank:
    ends: dict[str, pya.DBox]  # Metal1 of each net that leaves the bank (a head or a joint)
    bbox: pya.DBox


def draw_bank(canvas: Canvas, top: pya.Cell, chains: list[tuple[list[tuple[Device, str, str]], str]],
              x0_um: float, y0_um: float, pitch_um: float = 1.4) -> Bank:
    """Straight rppd lying along x, one a row from y0_um up, right-aligned from x0_um. Within a chain each row's far
    head sits beside the next row's near head and Metal1 joins them; each chain is turned so that
    its tap net (the second item) is joined at the right."""
    parts = [(rppd(canvas, d), d, near, far) for steps, _ in chains for d, near, far in steps]
    length = max(p.cell.dbbox().height() for p, *_ in parts)
    right = x0_um + length
    ends: dict[str, pya.DBox] = {}
    y, boxes = y0_um, []
    made = iter(parts)
    for steps, tap_net in chains:
        # the row whose far net is the tap: its far head must be at the right
        j = next((k for k, (_, _, far) in enumerate(steps) if far == tap_net), None)
        if j is None:
            raise LayoutError(f"the divider {[d.name for d, _, _ in steps]} has no tap at {tap_net}")
        near_left0 = (j % 2 == 0)
        heads: list[tuple[pya.DBox, pya.DBox]] = []
        for k, (d, near, far) in enumerate(steps):
            part = next(made)[0]
            near_left = near_left0 if k % 2 == 0 else not near_left0
            # rot90 = 1 lays the body along x with pin A at the right; mirroring then puts A at the left.
            a_left = (near == d.nets[0]) == near_left
            t0 = pya.DCplxTrans(1.0, 90.0, a_left, pya.DVector())
            b = t0 * part.cell.dbbox()
            t = canvas.place(top, part.cell, right - b.right, y - b.bottom, a_left, 1)
            pl = Placed(part, t)
            boxes.append(pl.bbox)
            a, bb = pl.pin("A"), pl.pin("B")
            near_box, far_box = (a, bb) if near == d.nets[0] else (bb, a)
            heads.append((near_box, far_box))
            y += pitch_um
        for k in range(len(steps) - 1):
            lo, hi = heads[k][1], heads[k + 1][0]
            joint = canvas.rect(top, "M1", box(min(lo.left, hi.left), lo.bottom, max(lo.right, hi.right), hi.top))
            if steps[k][2] == tap_net:
                ends[tap_net] = joint
        ends[steps[0][1]] = heads[0][0]
        ends[steps[-1][2]] = heads[-1][1]
    return Bank(ends, union(boxes))


@dataclass
class Cluster:
    pins: dict[str, pya.DBox]
    bbox: pya.DBox


def draw_cluster(canvas: Canvas, top: pya.Cell, devs: dict[str, Device], x0_um: float,
                 y_tap_um: float) -> Cluster:
    """The enable path: the two EN inverters and the two divider switches, PMOS in a VDD n-well above
    NMOS on the substrate; the NMOS ptap lies from y_tap_um up, the PMOS ntap along the top.
    Columns from x0_um: the switches (MSWN over MSWP), then MI2, then MI1."""
    x0, y_tap = x0_um, y_tap_um
    cols = [("MSWN", "MSWP"), ("MI2P", "MI2N"), ("MI1P", "MI1N")]
    for p_name, n_name in cols:
        for name in (p_name, n_name):
            if name not in devs:
                raise LayoutError(f"the enable path needs device {name}")
    i1p, i1n, i2p, i2n = devs["MI1P"], devs["MI1N"], devs["MI2P"], devs["MI2N"]
    if not (i1p.nets[1] == i1n.nets[1] and i1p.nets[0] == i1n.nets[0] == i2p.nets[1] == i2n.nets[1]
            and i2p.nets[0] == i2n.nets[0] == devs["MSWP"].nets[1] and devs["MSWN"].nets[1] == i1p.nets[0]):
        raise LayoutError("the enable inverters and switches are not wired as the layout expects")
    parts = {name: mos(canvas, devs[name]) for pair in cols for name in pair}
    tap_h = 0.8
    y_n = y_tap + tap_h + 0.5  # NMOS actives start here (source bars mirrored down onto the ptap)
    n_top = max(parts[n].pins["active"].height() for _, n in cols)
    y_gap = y_n + n_top + 0.71 + 0.3 + 0.71  # the lowest PMOS active bottom over the tallest NMOS gate bar
    p_top = y_gap + max(parts[p].pins["active"].height() for p, _ in cols)
    placed: dict[str, Placed] = {}
    x = x0 + 0.5
    for p_name, n_name in cols:
        w = max(parts[p_name].pins["active"].width(), parts[n_name].pins["active"].width())
        pa = parts[p_name].pins["active"]
        placed[p_name] = put(canvas, top, parts[p_name], x, p_top - pa.height(), anchor="active")
        placed[n_name] = put(canvas, top, parts[n_name], x, y_n, mirror_y=True, anchor="active")
        x += w + 1.4
    x1 = x - 1.4 + 0.5
    ptap = put(canvas, top, tap(canvas, "ptap1", x1 - x0, tap_h, "VSS"), x0, y_tap, anchor="active")
    ntap_part = tap(canvas, "ntap1", x1 - x0, NTAP_MIN_UM, "VDD")
    ntap = put(canvas, top, ntap_part, x0, p_top + 0.5, anchor="active")
    na = ntap.pin("active")
    canvas.rect(top, "NWell", box(na.left - 0.24, y_gap - 0.31, na.right + 0.24, na.top + 0.24))
    pins: dict[str, pya.DBox] = {"VDD": ntap.pin("T"), "VSS": ptap.pin("T")}
    # Source bars reach the taps: PMOS bars up to the ntap's Metal1, NMOS bars down to the ptap's.
    for p_name, n_name in cols:
        sp, sn = placed[p_name].pin("S"), placed[n_name].pin("S")
        canvas.rect(top, "M1", box(sp.left, sp.bottom, sp.right, ntap.pin("T").bottom + 0.2))
        canvas.rect(top, "M1", box(sn.left, ptap.pin("T").top - 0.2, sn.right, sn.top))
    # Inverters: gates joined by Metal1 across the gap, drains by Metal2.
    for p_name, n_name in cols[1:]:
        gp, gn = placed[p_name].pin("G"), placed[n_name].pin("G")
        # the joint reaches 0.6 um left of the column, where a via can land clear of the drains' Metal2
        canvas.rect(top, "M1", box(min(gp.left, gn.left) - 0.6, gn.top - 0.1, max(gp.right, gn.right), gp.bottom + 0.1))
        dp, dn = placed[p_name].pin("D"), placed[n_name].pin("D")
        canvas.rect(top, "M2", box(dn.left, dn.bottom, dn.right, dp.top))
    sw_n, sw_p = placed["MSWN"], placed["MSWP"]
    # ENB on Metal3 at the height of MSWN's gate bar: MI1's drains, MI2's gates, MSWN's gate.
    g = sw_n.pin("G")
    y_enb = g.center().y
    d1 = placed["MI1P"].pin("D")
    hwire(canvas, top, "M3", g.center().x, d1.center().x, y_enb, 0.4)
    canvas.stack(top, box(g.center().x - 0.3, g.bottom, g.center().x + 0.3, g.top), "M1", "M3")
    gx = placed["MI2P"].pin("active").left - 0.3
    canvas.stack(top, box(gx - 0.3, y_enb - 0.25, gx + 0.3, y_enb + 0.25), "M1", "M3")
    canvas.stack(top, box(d1.left, y_enb - 0.25, d1.right, y_enb + 0.25), "M2", "M3")
    # ENP on Metal2 at the height of MSWP's gate bar: MI2's drains to MSWP's gate.
    gs = sw_p.pin("G")
    d2 = placed["MI2P"].pin("D")
    hwire(canvas, top, "M2", gs.left, d2.right, gs.center().y, 0.4)
    canvas.cuts(top, CUTS[0], box(gs.left + 0.05, gs.center().y - 0.15, gs.right - 0.05, gs.center().y + 0.15))
    e1 = placed["MI1P"].pin("G")
    pins["EN"] = box(e1.left, placed["MI1N"].pin("G").top, e1.right, e1.bottom)
    pins["GNT"] = sw_n.pin("D")
    pins["GPB"] = sw_p.pin("D")
    bb = union([pl.bbox for pl in placed.values()] + [ptap.bbox, ntap.bbox])
    return Cluster(pins, bb)


# ---------------------------------------------------------------------------------------------
# The block.


GAP_CAP_UM = 1.0  # between MIM bottom plates (wide Metal5)

# The left edge, from x = 0: the enable path's VDD riser, the GPB and GNT risers over the bank's
# left heads, then the enable path itself.
X_VDD_LEFT_UM, X_GPB_UM, X_GNT_UM = 0.7, 1.8, 2.8
X_BANK_UM, X_CLUSTER_UM = 1.6, 3.6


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


def draw_cap_stack(canvas: Canvas, top: pya.Cell, parts: list[Part], x_um: float, y_um: float) -> list[Placed]:
    """Pieces of one capacitor, bottom plate left edges at x_um, stacked upwards from y_um. Across each
    gap a Metal5 strap joins the bottom plates and a TopMetal1 strap the top plates, over their common width."""
    placed: list[Placed] = []
    y = y_um
    for part in parts:
        placed.append(put(canvas, top, part, x_um, y, anchor="P"))
        y = placed[-1].pin("P").top + GAP_CAP_UM
    for lo, hi in zip(placed, placed[1:]):
        for pin, metal in (("P", "M5"), ("T", "TM1")):
            a, b = lo.pin(pin), hi.pin(pin)
            canvas.rect(top, metal, box(max(a.left, b.left), a.top, min(a.right, b.right), b.bottom))
    return placed


def build(canvas: Canvas, devs: dict[str, Device]) -> pya.Cell:
    """Rows from the bottom: the VDD rail; the divider bank and MDP (GP's gate capacitor) in their
    n-well; the GP bus, the VSS rail and the GN track; the enable path, MDN, RP, the input pair in its
    guard ring, RN; then the MIM row: C1 on the left (its pieces stacked upwards when MIM.g splits
    it), CC over the pair and CB above CC."""
    top = canvas.ly.create_cell(CELL)
    vdd, vss = "VDD", "VSS"
    c1 = [cmim(canvas, d) for d in pieces(devs, "C1")]
    cc = cmim(canvas, single(devs, "CC"))
    cb = cmim(canvas, single(devs, "CB")) if "CB" in devs or "CBA" in devs else None

    # Row B: the VDD rail on MDP's ntap, the bank on the left and MDP to its right.
    mdp = mos(canvas, devs["MDP"], tie_all=True)
    if set(devs["MDP"].nets) - {vdd} != {devs["MDP"].nets[1]}:
        raise LayoutError("MDP must have drain, source and body on VDD")
    rail_y = 0.5  # ntap active bottom
    gp_chain = chain(devs, vdd, devs["MSWP"].nets[0])
    gn_chain = chain(devs, devs["MSWN"].nets[0], vss)
    gp, gn = devs["MP"].nets[1], devs["MN"].nets[1]
    bank = draw_bank(canvas, top, [(gp_chain, gp), (gn_chain, gn)], X_BANK_UM, rail_y + 1.6)
    x_gp, x_gn = bank.bbox.right + 0.6, bank.bbox.right + 1.6  # the taps' Metal3 risers
    ma = mdp.pins["active"]
    x_mdp = x_gn + 0.5 + 0.31 + 0.5
    ntap_b = tap(canvas, "ntap1", ma.width(), NTAP_MIN_UM, vdd)
    tb = put(canvas, top, ntap_b, x_mdp, rail_y, anchor="active")
    tm = put(canvas, top, mdp, x_mdp, tb.pin("active").top + 0.5, mirror_y=True, anchor="active")
    ma = tm.pin("active")
    canvas.rect(top, "NWell", box(ma.left - 0.31, tb.pin("active").bottom - 0.24, ma.right + 0.31, ma.top + 0.31))
    for st in [tm.pin("S")]:  # MDP's source bar lies on the ntap's Metal1
        canvas.rect(top, "M1", box(st.left, tb.pin("T").top - 0.2, st.right, st.top))
    gp_bus = canvas.rect(top, "M2", tm.pin("G"))
    canvas.cuts(top, CUTS[0], tm.pin("G").enlarged(-0.1, -0.1))

    # The channel: the VSS rail, then the GN track at the height of MDN's gate bar.
    # (clear of the bank's top row by EXTB.c's 0.31, as the enable path's ptap sits on it)
    y_vss = max(gp_bus.top + 0.4, bank.bbox.top + 0.35)
    vss_rail = box(0.3, y_vss, 1.0, y_vss + 1.0)  # its height band; drawn full length once the ring is placed
    gn_y0 = vss_rail.top + 0.3  # GN track bottom

    # Row A: MDN on the GN track, with a ptap on each side that reaches down to the VSS rail.
    mdn = mos(canvas, devs["MDN"], tie_all=True)
    if set(devs["MDN"].nets) - {vss} != {devs["MDN"].nets[1]}:
        raise LayoutError("MDN must have drain, source and body on VSS")
    na = mdn.pins["active"]
    g_off = na.bottom - mdn.pins["G"].bottom
    cluster = draw_cluster(canvas, top, devs, X_CLUSTER_UM, vss_rail.bottom + 0.1)
    # The input pair: MP's right end under CC's left edge, so that DP rises straight into CC's plate.
    core_cell = canvas.ly.create_cell("input_pair")
    core = draw_core(canvas, core_cell, devs, 0.0, 0.0, lane_um=1.35)
    mp_w = core.pins["MP_active"].width()
    rp = rppd(canvas, devs["RP"])
    # Row A left of the ring: the enable path, MDN and its two ptaps, RP. Where C1 is too narrow
    # for them, the MIM row and the pair move right.
    row_a = (cluster.bbox.right + 0.5 + 1.5 + mdn.pins["active"].width() + 0.5 + 1.0 + 0.45
             + rp.cell.dbbox().width() + 0.5)
    c1b = union([part.cell.dbbox() for part in c1])
    natural = c1b.width() + GAP_CAP_UM + 1.2 - mp_w + core.ring.left  # the ring's left edge with C1 at x = 0
    x_c1 = snap(max(0.0, row_a - natural + 0.05)) if row_a > natural else 0.0
    cc_x = x_c1 + c1b.width() + GAP_CAP_UM  # CC's bottom plate starts here
    dp_riser = box(cc_x + 0.1, 0, cc_x + 1.1, 1)
    # ring bottom side on the VSS rail; MP active right edge 0.1 past the DP riser
    dx = dp_riser.right + 0.1 - mp_w
    dy = vss_rail.bottom + 0.2 - core.ring.bottom
    t_core = pya.DCplxTrans(pya.DVector(snap(dx), snap(dy)))
    top.insert(pya.DCellInstArray(core_cell.cell_index(), t_core))
    ring = t_core * core.ring
    cp = {k: t_core * v for k, v in core.pins.items()}
    rw = core.width_um
    ring_top_side = box(ring.left, ring.top - rw, ring.right, ring.top)
    ring_bottom_side = box(ring.left, ring.bottom, ring.right, ring.bottom + rw)
    ring_left_side = box(ring.left, ring.bottom, ring.left + rw, ring.top)

    # RP (DP to VSS) left of the ring, its DP head at the height of MP's drain bar.
    d_p, d_n = cp["DP"], cp["OUT"]
    if devs["RP"].nets[0] != devs["MP"].nets[0]:
        raise LayoutError("RP's first net must be MP's drain")
    # pin A (DP) at the bottom, level with the drain bar; a longer RP only pushes the MIM row up
    t_rp = put_pin(canvas, top, rp, "A", right_um=ring.left - 0.5, yc_um=d_p.center().y)
    a_rp, b_rp = t_rp.pin("A"), t_rp.pin("B")
    yc = d_p.center().y  # the drain's exit is narrower than its bar: less capacitance on DP
    canvas.rect(top, "M2", box(a_rp.left, yc - 0.4, d_p.left + 0.1, yc + 0.4))
    canvas.cuts(top, CUTS[0], a_rp.enlarged(-0.05, -0.05))
    canvas.rect(top, "M1", box(b_rp.left, b_rp.bottom, ring_left_side.right, b_rp.top))
    if b_rp.bottom > ring_left_side.top - 0.3:  # its VSS head is above the ring: Metal1 down to the corner
        canvas.rect(top, "M1", box(ring_left_side.left, ring_left_side.top - 0.6, ring_left_side.right, b_rp.top))

    # MDN ends left of RP: its ptap's pSD keeps EXTB.c's 0.31 from RP's EXTBlock.
    da_w = mdn.pins["active"].width()
    x_mdn = t_rp.bbox.left - 0.45 - 1.0 - 0.5 - da_w
    if x_mdn - 1.5 < cluster.bbox.right + 0.5 - 1e-6:
        raise LayoutError(f"MDN ({da_w:.2f} um wide) does not fit between the enable path and RP")
    tdn = put(canvas, top, mdn, x_mdn, gn_y0 + g_off, anchor="active")
    da = tdn.pin("active")
    ptap_d = tap(canvas, "ptap1", 1.0, da.height(), vss)
    dl = put(canvas, top, ptap_d, da.left - 0.5 - 1.0, da.bottom, anchor="active")
    dr = put(canvas, top, ptap_d, da.right + 0.5, da.bottom, anchor="active")
    sd = tdn.pin("S")
    canvas.rect(top, "M1", box(dl.pin("T").left, sd.bottom, dr.pin("T").right, sd.top))
    for t in (dl, dr):
        m = t.pin("T")
        canvas.rect(top, "M1", box(m.left, vss_rail.bottom + 0.1, m.right, sd.top))
        canvas.cuts(top, CUTS[0], box(m.left + 0.05, vss_rail.bottom + 0.15, m.right - 0.05, vss_rail.top - 0.05))

    # RN (VDD to OUT) right of the ring, OUT head down at the height of MN's drain bar.
    rn = rppd(canvas, devs["RN"])
    if devs["RN"].nets[1] != devs["MN"].nets[0]:
        raise LayoutError("RN's second net must be MN's drain")
    t_rn = put_pin(canvas, top, rn, "B", left_um=ring.right + 0.8, yc_um=d_n.center().y, mirror_y=True)
    a_rn, b_rn = t_rn.pin("A"), t_rn.pin("B")
    yc = d_n.center().y
    out_m2 = canvas.rect(top, "M2", box(d_n.right - 0.1, yc - 0.4, b_rn.right, yc + 0.4))
    canvas.cuts(top, CUTS[0], b_rn.enlarged(-0.05, -0.05))

    # The MIM row, clear of everything below it.
    below = union([ring, cluster.bbox, dl.bbox, dr.bbox, tdn.bbox, t_rp.bbox, t_rn.bbox])
    y_caps = below.top + 1.2
    t_c1 = draw_cap_stack(canvas, top, c1, x_c1, y_caps)[0]  # the lowest piece, on X's tab
    t_cc = put(canvas, top, cc, cc_x, y_caps, anchor="P")
    t_cb = put(canvas, top, cb, cc_x, t_cc.pin("P").top + GAP_CAP_UM, anchor="P") if cb else None
    x_edge = max(t_cc.pin("P").right + 0.6, t_cb.pin("P").right + 0.6 if t_cb else 0.0,
                 t_rn.bbox.right + 0.6, tm.bbox.right - 1.6)
    x_body = (x_edge, x_edge + 0.8)  # BODY's Metal4 riser
    x_vdd = (x_edge + 1.2, x_edge + 2.4)  # VDD's Metal3 riser
    width = x_edge + 2.7

    # Rails: VDD on Metal2 and Metal3 along the bottom edge, VSS on Metal2 in the channel.
    vdd_rail = box(0.3, 0.1, width - 0.3, tb.pin("T").top)
    canvas.stack(top, vdd_rail, "M2", "M3")
    canvas.cuts(top, CUTS[0], tb.pin("T").enlarged(-0.1, -0.1))
    vss_rail = canvas.rect(top, "M2", box(0.3, vss_rail.bottom, ring.right, vss_rail.top))
    canvas.cuts(top, CUTS[0], box(ring_bottom_side.left + 0.1, max(ring_bottom_side.bottom, vss_rail.bottom) + 0.05,
                                  ring_bottom_side.right - 0.1, min(ring_bottom_side.top, vss_rail.top) - 0.05))
    cv = cluster.pins["VSS"]
    canvas.cuts(top, CUTS[0], box(cv.left + 0.1, max(cv.bottom, vss_rail.bottom) + 0.05, cv.right - 0.1,
                                  min(cv.top, vss_rail.top) - 0.05))

    # GN: the track from the bank's riser along MDN's gate bar into the ring's lane, up to MN's gate.
    gn_pad = cp["GN"]
    lane = cp["lane"]
    track = canvas.rect(top, "M2", box(x_gn - 0.3, gn_y0, gn_pad.right, gn_y0 + tdn.pin("G").height()))
    if not (lane.bottom <= track.bottom and track.top <= lane.top):
        raise LayoutError(f"the GN track {track} misses the ring's lane {lane}")
    canvas.cuts(top, CUTS[0], (track & tdn.pin("G")).enlarged(-0.1, -0.1))
    vwire(canvas, top, "M3", gn_pad.center().x, gn_pad.top, track.bottom, 1.0)
    canvas.stack(top, box(gn_pad.center().x - 0.5, track.bottom, gn_pad.center().x + 0.5, track.top), "M2", "M3")
    # GP: MP's gate straight down to the GP bus on MDP's gate bar.
    gp_pad = cp["GP"]
    gp_bus = canvas.rect(top, "M2", box(x_gp - 0.3, gp_bus.bottom, gp_bus.right, gp_bus.top))
    vwire(canvas, top, "M3", gp_pad.center().x, gp_pad.top, gp_bus.bottom, 1.0)
    canvas.stack(top, box(gp_pad.center().x - 0.5, gp_bus.bottom, gp_pad.center().x + 0.5, gp_bus.top), "M2", "M3")

    # The bank's ends: the taps rise on Metal3 to their buses, VDD and VSS drop to the rails.
    for net, x, bus in ((gp, x_gp, gp_bus), (gn, x_gn, track)):
        j = bank.ends[net]
        canvas.rect(top, "M1", box(j.left, j.center().y - 0.2, x + 0.3, j.center().y + 0.2))
        canvas.stack(top, box(x - 0.3, j.center().y - 0.25, x + 0.3, j.center().y + 0.25), "M1", "M3")
        vwire(canvas, top, "M3", x, j.center().y, bus.center().y, 0.6)
        canvas.stack(top, box(x - 0.3, bus.bottom, x + 0.3, bus.top), "M2", "M3")
    h = bank.ends[vdd]
    canvas.rect(top, "M1", box(h.left, vdd_rail.bottom + 0.1, h.right, h.top))
    canvas.cuts(top, CUTS[0], box(h.left, vdd_rail.bottom + 0.15, h.right, vdd_rail.top - 0.1))
    h = bank.ends[vss]
    canvas.rect(top, "M1", box(h.left, h.bottom, h.right, vss_rail.top - 0.1))
    canvas.cuts(top, CUTS[0], box(h.left, vss_rail.bottom + 0.1, h.right, vss_rail.top - 0.15))
    # GNT and GPB: along their rows to the left, then up on Metal3 to the switches' drains.
    for net, x, pin in ((devs["MSWP"].nets[0], X_GPB_UM, "GPB"), (devs["MSWN"].nets[0], X_GNT_UM, "GNT")):
        h = bank.ends[net]
        canvas.rect(top, "M1", box(x - 0.3, h.center().y - 0.2, h.right, h.center().y + 0.2))
        canvas.stack(top, box(x - 0.3, h.center().y - 0.25, x + 0.3, h.center().y + 0.25), "M1", "M3")
        d = cluster.pins[pin]
        vwire(canvas, top, "M3", x, h.center().y, d.center().y, 0.6)
        canvas.rect(top, "M2", box(x - 0.3, d.bottom, d.left, d.top))
        canvas.stack(top, box(x - 0.3, d.bottom, x + 0.3, d.top), "M2", "M3")
    # The enable path's VDD: a Metal3 riser on the left edge from the VDD rail.
    cvdd = cluster.pins["VDD"]
    vwire(canvas, top, "M3", X_VDD_LEFT_UM, vdd_rail.center().y, cvdd.center().y, 0.8)
    hwire(canvas, top, "M3", 0.3, cvdd.left + 1.0, cvdd.center().y, 0.6)
    canvas.stack(top, box(cvdd.left + 0.2, cvdd.center().y - 0.3, cvdd.left + 1.0, cvdd.center().y + 0.3), "M1", "M3")

    # X: the source strap (Metal4) into a tab of C1's bottom plate (Metal5).
    xs = cp["X"]
    c1p = t_c1.pin("P")
    # 2 um wide at the strap's left end: a wider tab would only couple X to MP's drains below it
    tab = canvas.rect(top, "M5", box(xs.left, xs.bottom, min(xs.left + 2.0, c1p.right - 0.6), c1p.bottom + 0.6))
    canvas.cuts(top, CUTS[3], (tab & xs).enlarged(-0.05, -0.05))
    # DP: a Metal2-Metal5 stack at the drain bar's right end, rising into CC's bottom plate.
    riser = box(dp_riser.left, d_p.bottom, dp_riser.right, d_p.top)
    canvas.stack(top, riser, "M2", "M5")
    canvas.rect(top, "M5", box(riser.left, riser.bottom, riser.right, t_cc.pin("P").bottom + 0.6))
    # OUT: a Metal2-TopMetal1 stack on MN's drains, rising into CC's top plate.
    c = d_n.center()
    pad = square(c, TM1_MIN_UM)
    canvas.stack(top, pad, "M2", "TM1")
    canvas.rect(top, "TM1", box(pad.left, pad.bottom, pad.right, t_cc.pin("T").bottom + 1.0))

    # VDD: the right-edge Metal3 riser from the rail, to RN's head and the isolbox ring.
    y_v = a_rn.center().y
    vwire(canvas, top, "M3", sum(x_vdd) / 2, vdd_rail.center().y, y_v, x_vdd[1] - x_vdd[0])
    hwire(canvas, top, "M3", a_rn.center().x, x_vdd[1], y_v, 1.0)
    canvas.stack(top, box(a_rn.center().x - 0.5, a_rn.bottom, a_rn.center().x + 0.5, a_rn.top), "M1", "M3")
    iso = cp["VDD_iso"]
    y_i = d_n.top + 0.8
    xi = iso.center().x  # the ring's Metal1 is 0.28 wide: widen it where Via1 lands
    canvas.stack(top, box(xi - 0.2, y_i, xi + 0.2, y_i + 0.6), "M1", "M3")
    hwire(canvas, top, "M3", iso.center().x, a_rn.center().x + 0.3, y_i + 0.3, 0.6)
    vwire(canvas, top, "M3", a_rn.center().x, y_i, y_v, 0.6)

    # BODY: the strap leaves the ring to the right, rises on Metal4 to CB's top plate.
    bs = cp["BODY"]
    if t_cb is not None:
        canvas.rect(top, "M2", box(bs.right, bs.bottom, x_body[1], bs.top))
        canvas.stack(top, box(x_body[0], bs.bottom, x_body[1], bs.top), "M2", "M4")
        cbt = t_cb.pin("T")
        land = box(x_body[0], cbt.top - 3.0, x_body[0] + TM1_MIN_UM, cbt.top - 3.0 + TM1_MIN_UM)
        canvas.stack(top, land, "M4", "TM1")
        canvas.rect(top, "TM1", box(cbt.right - 1.0, land.bottom, land.right, land.top))
        vwire(canvas, top, "M4", sum(x_body) / 2, bs.bottom, land.top, 0.8)
        # CB's bottom plate: a Metal4 riser in the gap between C1 and CC, down to the ring's top side.
        cbp = t_cb.pin("P")
        xg = (c1p.right + cbp.left) / 2
        y_tap = cbp.bottom + 1.0
        canvas.rect(top, "M4", box(xg - 0.2, y_tap - 0.2, cbp.left + 0.45, y_tap + 0.2))
        canvas.cuts(top, CUTS[3], box(cbp.left + 0.05, y_tap - 0.15, cbp.left + 0.45, y_tap + 0.15))
        canvas.rect(top, "M5", box(cbp.left, y_tap - 0.25, cbp.left + 0.6, y_tap + 0.25))
        vwire(canvas, top, "M4", xg, y_tap + 0.2, ring_top_side.bottom, 0.4)
        canvas.stack(top, box(xg - 0.3, ring_top_side.bottom, xg + 0.3, ring_top_side.top), "M1", "M4")

    # Pins, on metal in this cell.
    canvas.label(top, "TM1", "RFIN", t_c1.pin("T").center())
    canvas.label(top, "M2", "OUT", out_m2.center())
    canvas.label(top, "M1", "EN", cluster.pins["EN"].center())
    canvas.label(top, "M2", "VDD", pya.DPoint(1.0, vdd_rail.center().y))
    canvas.label(top, "M2", "VSS", pya.DPoint(1.0, vss_rail.center().y))
    return top


def main() -> int:
    point, out = globals().get("op"), globals().get("out")
    if not point or not out:
        print("layout: give the operating point and the GDS: klayout -zz -rd op=OP.toml -rd out=OUT.gds -r layout.py",
              file=sys.stderr)
        return 2
    try:
        devs = {d.name: d for d in netlist.devices(oppoint.load(point))}
        canvas = Canvas()
        cell = build(canvas, devs)
    except (oppoint.OpError, kitcards.KitError, LayoutError) as e:
        print(f"layout: {e}", file=sys.stderr)
        return 1
    except KeyError as e:
        print(f"layout: the device table has no {e.args[0]}, which this floorplan draws", file=sys.stderr)
        return 1
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    canvas.ly.write(str(out))
    b = cell.dbbox()
    print(f"layout: wrote {out}: {CELL}, {b.width():.2f} x {b.height():.2f} um = {b.area():.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
