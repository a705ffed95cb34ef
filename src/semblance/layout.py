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
M2_MIN_UM = 0.2  # M2.a
NARROW_LANDING_UM = 0.36  # one Via1 with its endcaps, over M1.d's area
CONT_UM, CONT_SPACE_UM, CONT_IN_ACTIV_UM, CONT_IN_POLY_UM = 0.16, 0.18, 0.07, 0.07
M1_ENDCAP_UM = 0.05
TM1_MIN_UM = 1.64  # TM1.a and TM1.b
MIN_PAD_UM = 0.40  # a via landing of at least M2.d's 0.144 um2
NWELL_SPACE_UM = 1.8  # NW.b1: wells on different nets
NBL_SPACE_UM = 3.2  # NBL.c: nBuLay regions on different nets (the ntap1 PCell draws nBuLay too)
ISO_NBL_IN_UM = 0.4  # the isolbox's nBuLay lies this far inside its outer edge (1.05 um well)
NTAP_MIN_UM = 1.0  # the ntap1 PCell's nBuLay must be 1 um wide (NBL.a)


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
        # a few vias a stripe, as a taller bar only adds capacitance
        h = min(1.2, act.height() - 0.4)
        y1, y2 = act.center().y - h / 2, act.center().y + h / 2
        if h < NARROW_LANDING_UM:
            # a narrow device: the landing overhangs its active, clear of the gate bar (and a
            # 0.4 um Metal2 wire along it) and of the source bar
            low, high = gate.top + 0.19, src.bottom - 0.18
            if high - low < NARROW_LANDING_UM:
                raise LayoutError(f"{dev.name}: no room for a drain landing between its gate and source bars")
            y1 = max(low, min(act.center().y - NARROW_LANDING_UM / 2, high - NARROW_LANDING_UM))
            y2 = y1 + NARROW_LANDING_UM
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
            # the corner snapped first, so that every contact stays 0.16 um square (a longer one is a ContBar)
            x, y = (snap(c.x + u), snap(c.y - CONT_UM / 2)) if along_x else (snap(c.x - CONT_UM / 2), snap(c.y + u))
            canvas.rect(cell, "Cont", box(x, y, x + CONT_UM, y + CONT_UM))
    return o


# ---------------------------------------------------------------------------------------------
# The input pair: MP in its own n-well, RB, MN in an isolbox, all inside one VSS guard ring.
# Each device is a row of two-finger units with a well tap between each pair. Every finger's gate
# is contacted at both ends; the sources leave upwards to X's bus, the drains downwards to their own.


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


UNIT_FINGERS = 2
GATE_BAR_UM = 0.51  # Metal1 over each poly bar's contacts
GATE_BAR_OFF_UM = 0.20  # from the active's edge to its gate bar
STACK_LEN_UM = 0.8  # the drains' Via1 landing, at their lower end
BODY_AT_UM = 1.5  # the wells' Metal3 strap, over the actives' bottom
SOURCE_FROM_UM = 3.2  # the sources' Via1 and Via2 landing, from here to the top
BUS_UM = 0.6  # each drain bus
BUS_GAP_UM = 0.8  # from the bottom gate bar: the bus runs along it, and couples drain to gate
ISO_BOTTOM_UM = GATE_BAR_OFF_UM + GATE_BAR_UM + BUS_GAP_UM + BUS_UM + 0.9  # MN's isolbox ring clear of OUT's bus
X_BUS_UM = 2.4  # X's bus, Metal3 to Metal5
X_BUS_GAP_UM = 1.5  # from the actives' top to X's bus, clear of the isolbox ring
JOINER_UM = 1.5  # Metal2 joining a row's two gate bars, wide for several Via1 on each (9 ohm a cut)
GATE_PAD_DROP_UM = 0.5  # the gate's Metal3 landing reaches this far under the bottom gate bar
GATE_LAND_UM = 0.4  # each gate bar's landing under the joiner grows this much away from the actives
GN_TRACK_UM = 1.5
TAP_GAP_UM = 0.5  # tap to active: their Metal1 face the sources (X) along each finger


def unit_fingers(ng: int) -> list[int]:
    return [UNIT_FINGERS] * (ng // UNIT_FINGERS) + ([ng % UNIT_FINGERS] if ng % UNIT_FINGERS else [])


@dataclass
class Row:
    taps: list[Placed]
    actives: pya.DBox  # the units' actives together
    span: pya.DBox  # units and taps
    bus: pya.DBox  # the drains' Metal2
    joiner: pya.DBox  # Metal2 between the gate bars, past the row's end
    gate_pad: pya.DBox  # Metal2-Metal3 stack on the bottom gate bar at the joiner
    body: pya.DBox  # Metal3 across the taps at mid-height
    x_stubs: list[pya.DBox]  # Metal3 from each source's landing up to X's bus


def core_row(canvas: Canvas, cell: pya.Cell, dev: Device, tap_kind: str, tap_w_um: float, gap_um: float,
             x0_um: float, y0_um: float, joiner_left: bool, y_x_um: float) -> Row:
    """One core device from x0_um: tap, unit, tap, ... tap, with the joiner past the left or right end.
    The actives sit from y0_um up; the sources' Metal3 stubs reach y_x_um."""
    kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}.get(dev.model)
    if kind is None:
        raise LayoutError(f"{dev.name}: model {dev.model} is not drawn by core_row()")
    ng = int(dev.params["ng"])
    wf_m = dev.params["w"] / ng
    h = snap(wf_m * 1e6)
    tap_part = tap(canvas, tap_kind, tap_w_um, h, dev.nets[3])
    tap_span = tap_part.pins["active"].width()
    x = x0_um + (JOINER_UM + 0.75 if joiner_left else 0.0)
    taps = [put(canvas, cell, tap_part, x, y0_um, anchor="active")]
    x += tap_span + gap_um
    sources: list[pya.DBox] = []
    drains: list[pya.DBox] = []
    actives: list[pya.DBox] = []
    for n in unit_fingers(ng):
        pc = canvas.pcell(kind, {"w": um(wf_m * n), "l": um(dev.params["l"]), "ng": n})
        t = canvas.place(cell, pc, x, y0_um)
        stripes = [t * b for b in canvas.boxes(pc, "M1")]
        gates = [t * b for b in canvas.boxes(pc, "GatPoly")]
        act = t * union(canvas.boxes(pc, "Activ"))
        if len(stripes) != n + 1 or len(gates) != n:
            raise LayoutError(f"{dev.name}: the PCell drew {len(stripes)} contact columns for ng = {n}")
        actives.append(act)
        reach = CONT_UM / 2 + CONT_IN_POLY_UM  # the bars enclose the end fingers' contacts
        lo = min(gates[0].left, gates[0].center().x - reach)
        hi = max(gates[-1].right, gates[-1].center().x + reach)
        yb, yt = min(g.bottom for g in gates), max(g.top for g in gates)
        canvas.rect(cell, "GatPoly", box(lo, yb - 0.30, hi, yb))
        canvas.rect(cell, "GatPoly", box(lo, yt, hi, yt + 0.30))
        for g in gates:
            xc = g.center().x
            canvas.rect(cell, "Cont", box(xc - CONT_UM / 2, yb - 0.23, xc + CONT_UM / 2, yb - 0.07))
            canvas.rect(cell, "Cont", box(xc - CONT_UM / 2, yt + 0.07, xc + CONT_UM / 2, yt + 0.23))
        for i, st in enumerate(stripes):
            if i % 2 == 0:  # a source: Via1 and Via2 along its upper part, for a short path to X
                land = box(st.left - 0.05, act.bottom + SOURCE_FROM_UM, st.right + 0.05, act.top - 0.1)
                for metal in ("M1", "M2"):
                    canvas.rect(cell, metal, land)
                cut = box(st.left - 0.03, land.bottom + 0.05, st.right + 0.03, land.top - 0.05)
                canvas.cuts(cell, CUTS[0], cut)
                canvas.cuts(cell, CUTS[1], cut)
                sources.append(canvas.rect(cell, "M3", box(land.left, land.bottom, land.right, y_x_um + 0.5)))
            else:  # a drain: Via1 at its bottom end
                land = box(st.left - 0.05, act.bottom + 0.1, st.right + 0.05, act.bottom + 0.1 + STACK_LEN_UM)
                canvas.rect(cell, "M1", land)
                canvas.cuts(cell, CUTS[0], box(st.left - 0.03, land.bottom + 0.05, st.right + 0.03, land.top - 0.05))
                drains.append(land)
        x = act.right + gap_um
        taps.append(put(canvas, cell, tap_part, x, y0_um, anchor="active"))
        x += tap_span + gap_um
    acts = union(actives)
    span = union(actives + [t.pin("active") for t in taps])

    # gate bars, both ends, across the whole row; the joiner past the end tap
    y_gb = (acts.bottom - GATE_BAR_OFF_UM - GATE_BAR_UM, acts.bottom - GATE_BAR_OFF_UM)
    y_gt = (acts.top + GATE_BAR_OFF_UM, acts.top + GATE_BAR_OFF_UM + GATE_BAR_UM)
    jx = span.left - 0.35 - JOINER_UM if joiner_left else span.right + 0.35
    joiner = canvas.rect(cell, "M2", box(jx, y_gb[0] - GATE_PAD_DROP_UM, jx + JOINER_UM, y_gt[1] + GATE_LAND_UM))
    bar_l, bar_r = min(span.left, joiner.left - 0.1), max(span.right, joiner.right + 0.1)
    bars = [canvas.rect(cell, "M1", box(bar_l, y0, bar_r, y1)) for y0, y1 in (y_gb, y_gt)]
    # each bar grows into a landing under the joiner, for two rows of Via1
    for b, grow in zip(bars, ((GATE_LAND_UM, 0.0), (0.0, GATE_LAND_UM))):
        land = canvas.rect(cell, "M1", box(joiner.left, b.bottom - grow[0], joiner.right, b.top + grow[1]))
        canvas.cuts(cell, CUTS[0], land.enlarged(-0.05, -0.05))
    gate_pad = box(joiner.left, y_gb[0] - GATE_PAD_DROP_UM, joiner.right, y_gb[1])
    canvas.cuts(cell, CUTS[1], gate_pad.enlarged(-0.05, -0.05))
    canvas.rect(cell, "M3", gate_pad)

    # drains: Metal2 down over the gate bar into the bus
    y_bus = (y_gb[0] - BUS_GAP_UM - BUS_UM, y_gb[0] - BUS_GAP_UM)
    for d in drains:
        canvas.rect(cell, "M2", box(d.left, y_bus[1] - 0.1, d.right, d.top))
    bus = canvas.rect(cell, "M2", box(drains[0].left, y_bus[0], drains[-1].right, y_bus[1]))

    # wells: each tap stacked to Metal3 between the drains' and the sources' landings, one strap across
    ym = acts.bottom + BODY_AT_UM
    for t in taps:
        tm = t.pin("T")
        canvas.stack(cell, box(tm.left, ym - 0.3, tm.right, ym + 0.3), "M1", "M3")
    body = canvas.rect(cell, "M3", box(taps[0].pin("T").left, ym - 0.3, taps[-1].pin("T").right, ym + 0.3))
    return Row(taps, acts, span, bus, joiner, gate_pad, body, sources)


def draw_core(canvas: Canvas, top: pya.Cell, devs: dict[str, Device], x0_um: float, y0_um: float) -> Core:
    """MP's row starts at x0_um, the actives' bottoms at y0_um. Returns the ring and the nets' exits."""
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
        if set(rb.nets[:2]) != {mn.nets[2], body}:
            raise LayoutError(f"RB must join {mn.nets[2]} and {body}, not {rb.nets[:2]}")
    h_max = max(snap(d.params["w"] / int(d.params["ng"]) * 1e6) for d in (mn, mp))
    y_x = y0_um + h_max + X_BUS_GAP_UM

    # MP's row, its joiner at the left end, in one n-well
    rp = core_row(canvas, top, mp, "ntap1", NTAP_MIN_UM, TAP_GAP_UM, x0_um, y0_um, True, y_x)
    ta = [t.pin("active") for t in rp.taps]
    well = canvas.rect(top, "NWell", box(ta[0].left - 0.24, rp.actives.bottom - 0.31,
                                         ta[-1].right + 0.24, rp.actives.top + 0.31))
    # the ntaps' own nBuLay pieces lie closer than NBL.b allows: one piece under them all
    nbl = union([t.trans * canvas.boxes(t.part.cell, "nBuLay")[0] for t in rp.taps])
    canvas.rect(top, "nBuLay", nbl)
    nbl_right = nbl.right

    # RB between the wells, its X head up; with the wells on X, an empty gap of its width
    cy = rp.actives.center().y
    if rb is not None:
        rb_part = rppd(canvas, rb)
        rbb = rb_part.cell.dbbox()
        flip = rb.nets[0] == mn.nets[2]
        trb = Placed(rb_part, canvas.place(top, rb_part.cell, well.right + 1.0 - rbb.left,
                                           cy + (rbb.center().y if flip else -rbb.center().y), mirror_y=flip))
        rb_x, rb_body = (trb.pin("A"), trb.pin("B")) if flip else (trb.pin("B"), trb.pin("A"))
        if rb_x.center().y < rb_body.center().y:
            raise LayoutError("RB's X head must be its upper one")
        gap = trb.bbox
    else:
        gap = box(well.right + 1.0, cy - 0.5, well.right + 2.0, cy + 0.5)

    # MN's row in an isolbox, its joiner at the right end
    iso_in = 0.65  # nmosi.b: the nBuLay (0.65 um outside the inner edge) encloses p-well actives by 1.24
    iso_x = max(well.right + NWELL_SPACE_UM, nbl_right + NBL_SPACE_UM - ISO_NBL_IN_UM + 0.05, gap.right + 1.0)
    rn = core_row(canvas, top, mn, "ptap1", 0.8, TAP_GAP_UM, iso_x + 1.05 + iso_in, y0_um, False, y_x)
    inner = box(iso_x + 1.05, rn.actives.bottom - ISO_BOTTOM_UM, rn.joiner.right + 0.1 + 0.6,
                max(rn.actives.top + iso_in, rn.joiner.top + 0.2))
    iso = canvas.pcell("isolbox", {"l": f"{snap(inner.width() + 2.1):g}u", "w": f"{snap(inner.height() + 2.1):g}u",
                                   "cont_ring": "O"})
    ti = canvas.place(top, iso, inner.left, inner.bottom)
    iso_outer = inner.enlarged(1.05, 1.05)
    iso_ring = ti * union(canvas.boxes(iso, "M1"))
    iso_width = 0.28  # the ring's Metal1 (the PCell's contact plus 0.06 on each side)
    iso_right = box(iso_ring.right - iso_width, iso_ring.bottom, iso_ring.right, iso_ring.top)

    pins: dict[str, pya.DBox] = {}
    # X: the stubs end in one bus of Metal3 to Metal5 over both rows and RB
    xbus = box(rp.span.left, y_x, max(rn.joiner.right, rn.span.right), y_x + X_BUS_UM)
    for metal in ("M3", "M4", "M5"):
        canvas.rect(top, metal, xbus)
    for k in (2, 3):
        canvas.cuts(top, CUTS[k], xbus.enlarged(-0.1, -0.1))
    pins["X"] = xbus

    # BODY: both straps joined on Metal3 over the gap, down to RB's lower head or up into X's bus
    ym = rp.body.center().y
    canvas.rect(top, "M3", box(rp.body.right, ym - 0.3, rn.body.left, ym + 0.3))
    xb = gap.center().x
    if rb is not None:
        # Metal3 only: the bus's own Via3 array lies over the head
        canvas.stack(top, rb_x, "M1", "M3")
        canvas.rect(top, "M3", box(rb_x.left, min(rb_x.bottom, xbus.bottom), rb_x.right, max(rb_x.top, xbus.bottom + 0.5)))
        canvas.stack(top, rb_body, "M1", "M3")
        canvas.rect(top, "M3", box(xb - 0.3, min(rb_body.bottom, ym - 0.3), xb + 0.3, max(rb_body.top, ym + 0.3)))
    else:
        canvas.rect(top, "M3", box(xb - 0.3, ym - 0.3, xb + 0.3, xbus.top))
    pins["BODY"] = rn.body
    pins["RB"] = gap

    pins["GP"], pins["GN"] = rp.gate_pad, rn.gate_pad
    pins["DP"], pins["OUT"] = rp.bus, rn.bus
    pins["VDD_iso"] = iso_right
    inside = union([well, rp.span, rp.joiner, gap, iso_outer, rn.span, rn.joiner])
    ring = guard_ring(canvas, top, inside.enlarged(0.8, 0.8))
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


def active_width_um(dev: Device) -> float:
    """The kit PCell's active width for a device's fingers: 0.51 um a finger at L = 0.13 um."""
    return int(dev.params["ng"]) * (dev.params["l"] * 1e6 + 0.38) + 0.30


def cluster_width(devs: dict[str, Device]) -> float:
    """The enable path's width, as draw_cluster() lays its columns."""
    cols = [("MSWN", "MSWP"), ("MI2P", "MI2N"), ("MI1P", "MI1N")]
    return 0.5 + sum(max(active_width_um(devs[a]), active_width_um(devs[b])) for a, b in cols) \
        + 1.4 * (len(cols) - 1) + 0.5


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
    enb_wire = hwire(canvas, top, "M3", g.center().x, d1.center().x, y_enb, 0.4)
    canvas.stack(top, box(g.center().x - 0.3, g.bottom, g.center().x + 0.3, g.top), "M1", "M3")
    gx = placed["MI2P"].pin("active").left - 0.3
    canvas.stack(top, box(gx - 0.3, y_enb - 0.25, gx + 0.3, y_enb + 0.25), "M1", "M3")
    canvas.stack(top, box(d1.left, y_enb - 0.25, d1.right, y_enb + 0.25), "M2", "M3")
    # ENP on Metal2 at the height of MSWP's gate bar: MI2's drains to MSWP's gate.
    gs = sw_p.pin("G")
    d2 = placed["MI2P"].pin("D")
    enp_wire = hwire(canvas, top, "M2", gs.left, d2.right, gs.center().y, 0.4)
    canvas.cuts(top, CUTS[0], box(gs.left + 0.05, gs.center().y - 0.15, gs.right - 0.05, gs.center().y + 0.15))
    e1 = placed["MI1P"].pin("G")
    pins["EN"] = box(e1.left, placed["MI1N"].pin("G").top, e1.right, e1.bottom)
    pins["GNT"] = sw_n.pin("D")
    pins["GPB"] = sw_p.pin("D")
    pins["ENB"], pins["ENP"] = enb_wire, enp_wire
    bb = union([pl.bbox for pl in placed.values()] + [ptap.bbox, ntap.bbox])
    return Cluster(pins, bb)


# ---------------------------------------------------------------------------------------------
# The bias generator: its NMOS on a ptap strip with the replica (in wells of its own) and the
# resistors beside them, a routing channel, then its PMOS under an ntap strip. Every pin rises
# (from below: Metal3) or falls (from above: Metal5) to its net's Metal4 track in the channel;
# nets that leave the block drop from their track on Metal5, left of the PMOS row.

GEN_NMOS = ("MR1", "MR2", "MU2", "MU3", "MU4", "ME2", "MK", "MD", "MC1", "MC2", "MPN")
GEN_PMOS = ("MR3", "MR4", "MU1", "ME1", "MST", "MM1", "MM2", "MPP")
TRACK_PITCH_UM = 0.7
TRACK_UM = 0.3
COLUMN_UM = 0.6  # a pin's landing
GATE_REACH_UM = 0.9  # each device's gate bar runs this far past its left edge, for its own stub


@dataclass
class Gen:
    bbox: pya.DBox
    tracks: dict[str, pya.DBox]  # Metal4 of each net in the channel


def _pins_of(dev: Device, placed: Placed, rail: str, right: bool = False) -> list[tuple[str, pya.DBox, str]]:
    """(net, landing, metal) of each terminal that leaves a device: the gate at its bar's reach
    (left, or right where a tap stands on the left), the drain at its bar's right end, the
    source (off the rail) at its bar's left end."""
    d, g, s, _ = dev.nets
    gate = placed.pin("G")
    x = gate.right + GATE_REACH_UM - COLUMN_UM if right else gate.left - GATE_REACH_UM
    out = [(g, box(x, gate.bottom, x + COLUMN_UM, gate.top), "M1")]
    if "D" in placed.part.pins:
        dr = placed.pin("D")
        out.append((d, box(dr.right - COLUMN_UM, dr.bottom, dr.right, dr.top), "M2"))
    if s != rail:
        sb = placed.pin("S")
        out.append((s, box(sb.left, sb.bottom, sb.left + COLUMN_UM, sb.top), "M1"))
    return out


def _reach_gate(canvas: Canvas, top: pya.Cell, placed: Placed, right: bool = False) -> None:
    g = placed.pin("G")
    canvas.rect(top, "M1", box(g.right, g.bottom, g.right + GATE_REACH_UM, g.top) if right
                else box(g.left - GATE_REACH_UM, g.bottom, g.left, g.top))


def draw_generator(canvas: Canvas, top: pya.Cell, devs: dict[str, Device], x0_um: float,
                   y0_um: float, x_pmos_um: float) -> Gen:
    """The block from (x0_um, y0_um); its PMOS row starts at x_pmos_um, so that the drops to
    the rest of the block can pass down left of it."""
    vdd, vss = "VDD", "VSS"
    for name in GEN_NMOS + GEN_PMOS + ("MQN", "MQP"):
        if name not in devs:
            raise LayoutError(f"the bias generator needs device {name}")
    pins: list[tuple[str, pya.DBox, str, bool]] = []  # net, landing, metal, from below the channel

    # NMOS row, mirrored, its source bars clear of the ptap strip below: only the sources on
    # VSS reach down to it
    tap_h = 0.8
    y_n = y0_um + tap_h + 1.2
    x = x0_um + GATE_REACH_UM + 1.2  # the strip's own stub stands left of the first gate's
    n_boxes = []
    for name in GEN_NMOS:
        dev = devs[name]
        if dev.nets[3] != vss:
            raise LayoutError(f"{name} must have its body on {vss}")
        placed = put(canvas, top, mos(canvas, dev), x, y_n, mirror_y=True, anchor="active")
        n_boxes.append(placed.bbox)
        _reach_gate(canvas, top, placed)
        if dev.nets[2] == vss:
            sb = placed.pin("S")
            canvas.rect(top, "M1", box(sb.left, y0_um + tap_h - 0.2, sb.right, sb.top))
        pins += [(net, b, metal, True) for net, b, metal in _pins_of(dev, placed, vss)]
        x = placed.bbox.right + GATE_REACH_UM + 0.5
    strip = box(x0_um, y0_um, x - GATE_REACH_UM - 0.5, y0_um + tap_h)
    ptap = put(canvas, top, tap(canvas, "ptap1", strip.width(), tap_h, vss), x0_um, y0_um, anchor="active")
    pins.append((vss, box(strip.left, y0_um, strip.left + COLUMN_UM, y0_um + tap_h), "M1", True))

    # the replica: MQN in an isolbox, MQP in an n-well, both on XQ through their own taps
    xq = devs["MQN"].nets[2]
    x += NBL_SPACE_UM
    for name, kind in (("MQN", "ptap1"), ("MQP", "ntap1")):
        dev = devs[name]
        if dev.nets[2] != xq or dev.nets[3] != xq:
            raise LayoutError(f"{name} must have source and body on the replica's {xq}")
        part = mos(canvas, dev)
        t = tap(canvas, kind, 0.8, part.pins["active"].height(), xq)
        margin = 0.65 + 1.05 if kind == "ptap1" else 0.5
        placed = put(canvas, top, part, x + margin + t.pins["active"].width() + 0.5, y_n, mirror_y=True,
                     anchor="active")
        pa = placed.pin("active")
        pt = put(canvas, top, t, pa.left - 0.5 - t.pins["active"].width(), pa.bottom, anchor="active")
        sb, tm = placed.pin("S"), pt.pin("T")
        canvas.rect(top, "M1", box(tm.left, sb.bottom, sb.right, sb.top))
        canvas.rect(top, "M1", box(tm.left, sb.bottom, tm.right, tm.top))
        _reach_gate(canvas, top, placed, right=True)
        pins += [(net, b, metal, True) for net, b, metal in _pins_of(dev, placed, xq, right=True)]
        pins.append((xq, box(tm.left, tm.center().y - 0.3, tm.right, tm.center().y + 0.3), "M1", True))
        if kind == "ptap1":
            g = placed.pin("G")
            inner = union([pa, pt.pin("active"), box(g.left, g.bottom, g.right + GATE_REACH_UM, g.top)]).enlarged(0.65, 0.65)
            iso = canvas.pcell("isolbox", {"l": f"{snap(inner.width() + 2.1):g}u",
                                           "w": f"{snap(inner.height() + 2.1):g}u", "cont_ring": "O"})
            ring = canvas.place(top, iso, inner.left, inner.bottom) * union(canvas.boxes(iso, "M1"))
            # the ring's Metal1 is 0.28 wide: its landing grows outwards
            land = canvas.rect(top, "M1", box(ring.right - 0.28, ring.top - 0.8, ring.right + 0.3, ring.top - 0.2))
            pins.append((vdd, land, "M1", True))
            n_boxes.append(inner.enlarged(1.05, 1.05))
            x = inner.right + 1.05 + NBL_SPACE_UM
        else:
            well = canvas.rect(top, "NWell", union([pa, pt.pin("active")]).enlarged(0.5, 0.5))
            n_boxes += [placed.bbox, well]
            x = max(well.right, placed.pin("G").right + GATE_REACH_UM) + 1.0

    # the resistors, lying along x one after the other, so that no two heads share a column
    for name in [d for d in devs if d.startswith("RREF") or d.startswith("RQ")]:
        part = rppd(canvas, devs[name])
        t0 = pya.DCplxTrans(1.0, 90.0, False, pya.DVector())
        b = t0 * part.cell.dbbox()
        placed = Placed(part, canvas.place(top, part.cell, x - b.left, y_n - b.bottom, False, 1))
        n_boxes.append(placed.bbox)
        for pin in ("A", "B"):
            h = placed.pin(pin)
            c = h.center()
            pins.append((part.nets[pin], box(c.x - 0.3, h.bottom, c.x + 0.3, h.top), "M1", True))
        x = placed.bbox.right + 1.0

    # the channel: a track a net
    n_top = max(b.top for b in n_boxes)
    nets = sorted({net for net, *_ in pins} | {vdd} | {devs[name].nets[k] for name in GEN_PMOS for k in (0, 1)})
    y_c0 = n_top + 1.0
    tracks_y = {net: y_c0 + k * TRACK_PITCH_UM for k, net in enumerate(nets)}
    y_c1 = y_c0 + len(nets) * TRACK_PITCH_UM

    # PMOS row above the channel, sources up to the ntap strip
    y_p = y_c1 + 1.2
    x = x_pmos_um + GATE_REACH_UM + 0.3
    p_placed = []
    for name in GEN_PMOS:
        dev = devs[name]
        if dev.nets[2] != vdd or dev.nets[3] != vdd:
            raise LayoutError(f"{name} must have source and body on {vdd}")
        placed = put(canvas, top, mos(canvas, dev), x, y_p, anchor="active")
        p_placed.append(placed)
        _reach_gate(canvas, top, placed)
        pins += [(net, b, metal, False) for net, b, metal in _pins_of(dev, placed, vdd)]
        x = placed.bbox.right + GATE_REACH_UM + 0.5
    p_top = max(p.bbox.top for p in p_placed)
    nt = tap(canvas, "ntap1", x - x_pmos_um, NTAP_MIN_UM, vdd)
    ntap = put(canvas, top, nt, x_pmos_um, p_top + 0.5, anchor="active")
    for p in p_placed:
        sb = p.pin("S")
        canvas.rect(top, "M1", box(sb.left, sb.bottom, sb.right, ntap.pin("T").bottom + 0.2))
    canvas.rect(top, "NWell", box(x_pmos_um - 0.31, y_p - 1.2, x - 0.3, ntap.pin("active").top + 0.24))
    nm = ntap.pin("T")  # its stub falls past the last PMOS, clear of their columns
    pins.append((vdd, box(nm.right - COLUMN_UM, nm.bottom, nm.right, nm.top), "M1", False))

    # stubs, Metal3 from below and Metal5 from above, each with one cut onto its track
    tracks: dict[str, pya.DBox] = {}
    for net, land, metal, below in pins:
        span = stub(canvas, top, land, metal, tracks_y[net], below)
        tracks[net] = span if net not in tracks else tracks[net] + span
    for net, t in tracks.items():
        tracks[net] = canvas.rect(top, "M4", t)
    bbox = union(n_boxes + [p.bbox for p in p_placed] + [ptap.bbox, ntap.bbox])
    return Gen(bbox, tracks)


DROP_PITCH_UM = 1.0  # Metal5 drops, landings 0.6 um wide, 0.4 um apart


def stub(canvas: Canvas, top: pya.Cell, land: pya.DBox, metal: str, y_track_um: float, below: bool) -> pya.DBox:
    """A landing's stub to its Metal4 track at y_track_um, on Metal3 from below or Metal5 from
    above, with one cut onto the track; returns the track's span over the stub."""
    c = land.center()
    stub_metal, cut = ("M3", CUTS[2]) if below else ("M5", CUTS[3])
    canvas.stack(top, land, metal, stub_metal)
    canvas.rect(top, stub_metal, box(c.x - 0.15, min(land.bottom, y_track_um - TRACK_UM / 2), c.x + 0.15,
                                    max(land.top, y_track_um + TRACK_UM / 2)))
    canvas.cuts(top, cut, box(c.x - 0.2, y_track_um - 0.2, c.x + 0.2, y_track_um + 0.2))
    return box(c.x - 0.25, y_track_um - TRACK_UM / 2, c.x + 0.25, y_track_um + TRACK_UM / 2)


def drop(canvas: Canvas, top: pya.Cell, gen: Gen, net: str, land: pya.DBox, metal: str) -> None:
    """A net from its track down on Metal5 to a landing outside the generator, the track
    stretched over it."""
    t = gen.tracks[net]
    span = stub(canvas, top, land, metal, t.center().y, below=False)
    canvas.rect(top, "M4", t + span)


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


@dataclass
class Below:
    """The bias rows under the pair: row B (VDD rail, divider bank, MDP) and row A (enable path, MDN),
    with the VSS rail's height band and the GN track's between them."""
    tb: Placed  # MDP's ntap, under the VDD rail
    tm: Placed  # MDP
    bank: Bank
    x_gp: float  # the bank taps' Metal3 risers
    x_gn: float
    gp_bus: pya.DBox
    vss_band: pya.DBox
    gn_y0: float
    tdn: Placed  # MDN
    ptaps: tuple[Placed, Placed]  # MDN's
    cluster: Cluster


def draw_below(canvas: Canvas, top: pya.Cell, devs: dict[str, Device]) -> Below:
    vdd, vss = "VDD", "VSS"

    # row B: the VDD rail on MDP's ntap, the bank on the left and MDP to its right
    mdp = mos(canvas, devs["MDP"], tie_all=True)
    if set(devs["MDP"].nets) - {vdd} != {devs["MDP"].nets[1]}:
        raise LayoutError("MDP must have drain, source and body on VDD")
    rail_y = 0.5  # ntap active bottom
    gp, gn = devs["MP"].nets[1], devs["MN"].nets[1]
    if "MR1" in devs:  # the generator: only the gate tops lie in the bank
        gp_chain = chain(devs, devs["MSWP"].nets[0], gp)
        gn_chain = chain(devs, devs["MSWN"].nets[0], gn)
    else:
        gp_chain = chain(devs, vdd, devs["MSWP"].nets[0])
        gn_chain = chain(devs, devs["MSWN"].nets[0], vss)
    # the bank ends right of the enable path, so that GN's track along row A passes under neither
    length = 0.0
    for d in [d for steps in (gp_chain, gn_chain) for d, _, _ in steps]:
        probe = rppd(canvas, d).cell  # measured, then dropped: draw_bank draws its own
        length = max(length, probe.dbbox().height())
        canvas.ly.delete_cell(probe.cell_index())
    x_bank = max(X_BANK_UM, X_CLUSTER_UM + cluster_width(devs) - length)
    bank = draw_bank(canvas, top, [(gp_chain, gp), (gn_chain, gn)], x_bank, rail_y + 1.6)
    # GN's riser nearer the bank: the GP bus then starts right of it, clear of its landing
    x_gn, x_gp = bank.bbox.right + 0.6, bank.bbox.right + 1.6
    ma = mdp.pins["active"]
    x_mdp = x_gp + 0.5 + 0.31 + 0.5
    tb = put(canvas, top, tap(canvas, "ntap1", ma.width(), NTAP_MIN_UM, vdd), x_mdp, rail_y, anchor="active")
    tm = put(canvas, top, mdp, x_mdp, tb.pin("active").top + 0.5, mirror_y=True, anchor="active")
    ma = tm.pin("active")
    canvas.rect(top, "NWell", box(ma.left - 0.31, tb.pin("active").bottom - 0.24, ma.right + 0.31, ma.top + 0.31))
    st = tm.pin("S")  # MDP's source bar lies on the ntap's Metal1
    canvas.rect(top, "M1", box(st.left, tb.pin("T").top - 0.2, st.right, st.top))
    gp_bus = canvas.rect(top, "M2", tm.pin("G"))
    canvas.cuts(top, CUTS[0], tm.pin("G").enlarged(-0.1, -0.1))

    # the channel: the VSS rail, then the GN track at the height of MDN's gate bar
    # (clear of the bank's top row by EXTB.c's 0.31, as the enable path's ptap sits on it)
    y_vss = max(gp_bus.top + 0.4, bank.bbox.top + 0.35)
    vss_band = box(0.3, y_vss, 1.0, y_vss + 1.0)
    gn_y0 = vss_band.top + 0.3

    # row A: the enable path, then MDN on the GN track with a ptap on each side down to the VSS rail
    cluster = draw_cluster(canvas, top, devs, X_CLUSTER_UM, vss_band.bottom + 0.1)
    mdn = mos(canvas, devs["MDN"], tie_all=True)
    if set(devs["MDN"].nets) - {vss} != {devs["MDN"].nets[1]}:
        raise LayoutError("MDN must have drain, source and body on VSS")
    g_off = mdn.pins["active"].bottom - mdn.pins["G"].bottom
    x_mdn = cluster.bbox.right + 0.5 + 1.5
    tdn = put(canvas, top, mdn, x_mdn, gn_y0 + g_off, anchor="active")
    da = tdn.pin("active")
    ptap_d = tap(canvas, "ptap1", 1.0, da.height(), vss)
    dl = put(canvas, top, ptap_d, da.left - 0.5 - 1.0, da.bottom, anchor="active")
    dr = put(canvas, top, ptap_d, da.right + 0.5, da.bottom, anchor="active")
    sd = tdn.pin("S")
    canvas.rect(top, "M1", box(dl.pin("T").left, sd.bottom, dr.pin("T").right, sd.top))
    for t in (dl, dr):
        m = t.pin("T")
        canvas.rect(top, "M1", box(m.left, vss_band.bottom + 0.1, m.right, sd.top))
        canvas.cuts(top, CUTS[0], box(m.left + 0.05, vss_band.bottom + 0.15, m.right - 0.05, vss_band.top - 0.05))
    return Below(tb, tm, bank, x_gp, x_gn, gp_bus, vss_band, gn_y0, tdn, (dl, dr), cluster)


@dataclass
class Pair:
    ring: pya.DBox
    pins: dict[str, pya.DBox]
    cc: Placed
    rp: Placed
    rn: Placed


def place_generator(canvas: Canvas, top: pya.Cell, devs: dict[str, Device], below: Below) -> Gen:
    """The bias generator over row A, and the Metal5 drops of the nets it shares: EN's two
    buffered forms from the enable path, GN onto its track, GP onto its bus, and the rails."""
    cl = below.cluster
    row_a_top = max(cl.bbox.top, below.tdn.bbox.top, *(t.bbox.top for t in below.ptaps))
    enb, enp = cl.pins["ENB"], cl.pins["ENP"]
    g = below.tdn.pin("G")
    vdd_t, vss_t = cl.pins["VDD"], cl.pins["VSS"]
    x_enb = enb.left + 0.6
    x_enp = x_enb + DROP_PITCH_UM + 0.2
    x_vdd = vdd_t.right - 0.6
    x_vss = x_vdd - DROP_PITCH_UM - 0.1
    landings = {
        "ENB": (box(x_enb - 0.3, enb.bottom, x_enb + 0.3, enb.top), "M3"),
        "ENP": (box(x_enp - 0.3, enp.bottom, x_enp + 0.3, enp.top), "M2"),
        "VDD": (box(x_vdd - 0.3, vdd_t.bottom, x_vdd + 0.3, vdd_t.top), "M1"),
        "VSS": (box(x_vss - 0.3, vss_t.bottom, x_vss + 0.3, vss_t.top), "M2"),  # the VSS rail's Metal2
        devs["MN"].nets[1]: (box(below.x_gn + 0.9, below.gn_y0, below.x_gn + 1.5, below.gn_y0 + GN_TRACK_UM), "M2"),
        # onto the GP bus's Metal3 double, clear of its Via2 row
        devs["MP"].nets[1]: (box(below.x_gp + 0.9, below.gp_bus.bottom, below.x_gp + 1.5, below.gp_bus.top), "M3"),
    }
    if x_enp + 0.3 > enp.right:
        raise LayoutError("the ENP wire is too short for its drop")
    columns = sorted(b.center().x for b, _ in landings.values())
    for a, b in zip(columns, columns[1:]):
        if b - a < DROP_PITCH_UM:
            raise LayoutError(f"two Metal5 drops at x = {a:.2f} and {b:.2f} um would touch")
    x_pmos = max(b.right for b, _ in landings.values()) + 1.5
    gen = draw_generator(canvas, top, devs, 0.3, row_a_top + 1.5, x_pmos)
    for net, (land, metal) in landings.items():
        if net not in gen.tracks:
            raise LayoutError(f"the bias generator has no track for {net}")
        drop(canvas, top, gen, net, land, metal)
    return gen


def place_pair(canvas: Canvas, top: pya.Cell, devs: dict[str, Device], below: Below,
               clear_of: pya.DBox | None = None) -> Pair:
    """The input pair in its ring, over C_c, with RP left of the ring and RN right of it."""
    core_cell = canvas.ly.create_cell("input_pair")
    core = draw_core(canvas, core_cell, devs, 0.0, 0.0)
    cc = cmim(canvas, single(devs, "CC"))
    rp = rppd(canvas, devs["RP"])
    if devs["RP"].nets[0] != devs["MP"].nets[0]:
        raise LayoutError("RP's first net must be MP's drain")
    if devs["RN"].nets[1] != devs["MN"].nets[0]:
        raise LayoutError("RN's second net must be MN's drain")
    if single(devs, "CC").nets != (devs["MN"].nets[0], devs["MP"].nets[0]):
        raise LayoutError("CC's top plate must be on MN's drain and its bottom plate on MP's")

    # C_c straight under RB, clear of MDN's right ptap; RP fits left of the ring
    ccb = cc.pins["P"]
    rb = core.pins["RB"]
    right_of_mdn = below.ptaps[1].bbox.right + 1.0
    dx = max(right_of_mdn + ccb.width() / 2 - rb.center().x,
             below.cluster.bbox.right + 0.5 + rp.cell.dbbox().width() + 0.5 - core.ring.left,
             below.x_gp + 1.5 - core.pins["GP"].left,  # MP's gate drops onto the GP bus
             (clear_of.right + 1.0 + rp.cell.dbbox().width() - core.ring.left) if clear_of else 0.0)
    y_cc = below.gn_y0 + 0.5  # over the GN track, which only crosses it
    dy = y_cc + ccb.height() + 1.0 - core.ring.bottom
    t_core = pya.DCplxTrans(pya.DVector(snap(dx), snap(dy)))
    top.insert(pya.DCellInstArray(core_cell.cell_index(), t_core))
    ring = t_core * core.ring
    cp = {k: t_core * v for k, v in core.pins.items()}
    t_cc = put(canvas, top, cc, cp["RB"].center().x - ccb.width() / 2, y_cc, anchor="P")

    # RP (DP to VSS) left of the ring, its DP head at the bottom, level with DP's bus
    d_p, d_n = cp["DP"], cp["OUT"]
    t_rp = put_pin(canvas, top, rp, "A", right_um=ring.left - 0.5, yc_um=d_p.center().y)
    a_rp, b_rp = t_rp.pin("A"), t_rp.pin("B")
    yc = d_p.center().y
    canvas.rect(top, "M2", box(a_rp.left, yc - 0.3, d_p.left + 0.1, yc + 0.3))
    canvas.cuts(top, CUTS[0], a_rp.enlarged(-0.05, -0.05))
    ring_left = box(ring.left, ring.bottom, ring.left + core.width_um, ring.top)
    canvas.rect(top, "M1", box(b_rp.left, b_rp.bottom, ring_left.right, b_rp.top))

    # RN (VDD to OUT) right of the ring, its OUT head down, level with OUT's bus
    rn = rppd(canvas, devs["RN"])
    t_rn = put_pin(canvas, top, rn, "B", left_um=ring.right + 0.8, yc_um=d_n.center().y, mirror_y=True)
    b_rn = t_rn.pin("B")
    yc = d_n.center().y
    canvas.rect(top, "M2", box(d_n.right - 0.1, yc - 0.3, b_rn.right, yc + 0.3))
    canvas.cuts(top, CUTS[0], b_rn.enlarged(-0.05, -0.05))

    # DP into C_c's bottom plate: a Metal2-Metal5 stack at its bus's right end, Metal5 down
    ccp, cct = t_cc.pin("P"), t_cc.pin("T")
    drop = box(d_p.right - 1.0, d_p.bottom, d_p.right, d_p.top)
    if not (ccp.left < drop.left and drop.right < ccp.right):
        raise LayoutError(f"DP's drop {drop} misses C_c's bottom plate {ccp}")
    canvas.stack(top, drop, "M2", "M5")
    canvas.rect(top, "M5", box(drop.left, ccp.top - 0.6, drop.right, drop.bottom + 0.2))
    # OUT into C_c's top plate: at its bus's left end a small Metal2-Metal5 stack, one TopVia1
    # and TopMetal1's least square, then TopMetal1 down; wide pads on every level add to OUT
    c = pya.DPoint(d_n.left + TM1_MIN_UM / 2, d_n.center().y)
    pad = square(c, TM1_MIN_UM)
    if not (cct.left < pad.left and pad.right < cct.right):
        raise LayoutError(f"OUT's drop {pad} misses C_c's top plate {cct}")
    canvas.stack(top, box(c.x - 0.4, d_n.bottom, c.x + 0.4, d_n.top), "M2", "M5")
    canvas.rect(top, "M5", square(c, 0.8))  # TopVia1's enclosure
    canvas.rect(top, "TV1", square(c, CUTS[4].size_um))
    canvas.rect(top, "TM1", pad)
    canvas.rect(top, "TM1", box(pad.left, cct.top - 1.0, pad.right, pad.bottom + 0.2))
    return Pair(ring, cp, t_cc, t_rp, t_rn)


def build(canvas: Canvas, devs: dict[str, Device]) -> pya.Cell:
    """Rows from the bottom: the VDD rail; the divider bank and MDP (GP's gate capacitor) in their
    n-well; the GP bus, the VSS rail and the GN track; the enable path and MDN; C_c under the input
    pair in its guard ring, with RP left and RN right of it, CB right of RN; then C_1 over the pair
    (its pieces side by side when MIM.g splits it)."""
    top = canvas.ly.create_cell(CELL)
    vdd, vss = "VDD", "VSS"
    gp, gn = devs["MP"].nets[1], devs["MN"].nets[1]
    below = draw_below(canvas, top, devs)
    gen = place_generator(canvas, top, devs, below) if "MR1" in devs else None
    pair = place_pair(canvas, top, devs, below, gen.bbox if gen else None)
    ring, cp = pair.ring, pair.pins
    wire_pair(canvas, top, devs, below, pair)
    c1_low, cb = draw_caps(canvas, top, devs, pair, gen.bbox.top if gen else 0.0)

    # width and the rails
    x_edge = max(c1_low.bbox.right, cb.bbox.right if cb else 0.0, pair.rn.bbox.right + 2.4,
                 below.tm.bbox.right - 1.6) + 0.6
    vdd_rail = box(0.3, 0.1, x_edge, below.tb.pin("T").top)
    canvas.stack(top, vdd_rail, "M2", "M3")
    canvas.cuts(top, CUTS[0], below.tb.pin("T").enlarged(-0.1, -0.1))
    vss_rail = canvas.rect(top, "M2", box(0.3, below.vss_band.bottom, ring.right, below.vss_band.top))
    cv = below.cluster.pins["VSS"]
    canvas.cuts(top, CUTS[0], box(cv.left + 0.1, max(cv.bottom, vss_rail.bottom) + 0.05, cv.right - 0.1,
                                  min(cv.top, vss_rail.top) - 0.05))
    # the ring, lifted over C_c, reaches the VSS rail on Metal3 at both bottom corners
    for x, up in ((ring.left + 0.3, "M3"), (ring.right - 0.3, "M5" if cb else "M3")):
        canvas.stack(top, box(x - 0.3, ring.bottom, x + 0.3, ring.bottom + 0.6), "M1", up)
        vwire(canvas, top, "M3", x, vss_rail.center().y, ring.bottom + 0.3, 0.6)
        canvas.stack(top, box(x - 0.3, vss_rail.bottom, x + 0.3, vss_rail.top), "M2", "M3")

    wire_bias(canvas, top, devs, below, pair, vdd_rail, vss_rail)

    # VDD: a Metal3 riser right of RN from the rail to RN's head and the isolbox ring
    a_rn = pair.rn.pin("A")
    x_vdd = pair.rn.bbox.right + 1.2
    y_v = a_rn.center().y
    vwire(canvas, top, "M3", x_vdd, vdd_rail.center().y, y_v, 1.2)
    hwire(canvas, top, "M3", a_rn.center().x, x_vdd, y_v, 1.0)
    canvas.stack(top, box(a_rn.center().x - 0.5, a_rn.bottom, a_rn.center().x + 0.5, a_rn.top), "M1", "M3")
    iso = cp["VDD_iso"]
    y_i = cp["OUT"].top + 0.8
    xi = iso.center().x  # the ring's Metal1 is 0.28 wide: widen it where Via1 lands
    canvas.stack(top, box(xi - 0.2, y_i, xi + 0.2, y_i + 0.6), "M1", "M3")
    hwire(canvas, top, "M3", iso.center().x, a_rn.center().x + 0.3, y_i + 0.3, 0.6)
    vwire(canvas, top, "M3", a_rn.center().x, y_i, y_v, 0.6)

    # pins, on metal in this cell
    canvas.label(top, "TM1", "RFIN", c1_low.pin("T").center())
    o = pair.rn.pin("B")
    canvas.label(top, "M2", "OUT", pya.DPoint(o.center().x, cp["OUT"].center().y))
    canvas.label(top, "M1", "EN", below.cluster.pins["EN"].center())
    canvas.label(top, "M2", vdd, pya.DPoint(1.0, vdd_rail.center().y))
    canvas.label(top, "M2", vss, pya.DPoint(1.0, vss_rail.center().y))
    return top


def wire_pair(canvas: Canvas, top: pya.Cell, devs: dict[str, Device], below: Below, pair: Pair) -> None:
    """GN and GP from the bias rows to the pair's joiners."""
    cp = pair.pins
    # GN: the track from the bank's riser along MDN's gate bar, under C_c, to MN's joiner; it is
    # the decap's path to the gates, so it is wider than the gate bar it starts on
    gn_pad = cp["GN"]
    g = below.tdn.pin("G")
    track = canvas.rect(top, "M2", box(below.x_gn - 0.3, below.gn_y0, gn_pad.right, below.gn_y0 + GN_TRACK_UM))
    canvas.cuts(top, CUTS[0], (track & g).enlarged(-0.1, -0.1))
    x = gn_pad.center().x
    vwire(canvas, top, "M3", x, gn_pad.top, track.bottom, 1.0)
    canvas.stack(top, box(x - 0.5, track.bottom, x + 0.5, track.top), "M2", "M3")
    # GP: MP's joiner straight down to the GP bus on MDP's gate bar
    gp_pad = cp["GP"]
    x = gp_pad.center().x
    # past MDP's end the bus runs on alone, on to MP's drop
    gp_bus = canvas.rect(top, "M2", box(below.x_gp - 0.3, below.gp_bus.bottom, max(below.gp_bus.right, x + 0.6),
                                        below.gp_bus.top))
    if not gp_bus.left < x - 0.5:
        raise LayoutError(f"MP's gate at x = {x:.2f} um is left of the GP bus {gp_bus}")
    vwire(canvas, top, "M3", x, gp_pad.top, gp_bus.bottom, 1.0)
    canvas.stack(top, box(x - 0.5, gp_bus.bottom, x + 0.5, gp_bus.top), "M2", "M3")
    # the GP bus doubled on Metal3 from its riser to MP's drop: MDP's path to the gates
    canvas.rect(top, "M3", box(below.x_gp + 0.3, gp_bus.bottom, x + 0.5, gp_bus.top))
    canvas.cuts(top, CUTS[1], box(below.x_gp + 0.9, gp_bus.bottom + 0.05, x - 0.6, gp_bus.top - 0.05))


def wire_bias(canvas: Canvas, top: pya.Cell, devs: dict[str, Device], below: Below, pair: Pair,
              vdd_rail: pya.DBox, vss_rail: pya.DBox) -> None:
    """The bank's ends and taps, the switches' nets, and the enable path's VDD."""
    vdd, vss = "VDD", "VSS"
    gp, gn = devs["MP"].nets[1], devs["MN"].nets[1]
    bank, cluster = below.bank, below.cluster
    gp_bus = box(below.x_gp - 0.3, below.gp_bus.bottom, below.gp_bus.right, below.gp_bus.top)
    g = below.tdn.pin("G")
    track = box(below.x_gn - 0.3, below.gn_y0, below.x_gn + 0.3, below.gn_y0 + GN_TRACK_UM)
    # the bank's taps rise on Metal3 to their buses, VDD and VSS drop to the rails
    for net, x, bus in ((gp, below.x_gp, gp_bus), (gn, below.x_gn, track)):
        j = bank.ends[net]
        canvas.rect(top, "M1", box(j.left, j.center().y - 0.2, x + 0.3, j.center().y + 0.2))
        canvas.stack(top, box(x - 0.3, j.center().y - 0.25, x + 0.3, j.center().y + 0.25), "M1", "M3")
        vwire(canvas, top, "M3", x, j.center().y, bus.center().y, 0.6)
        canvas.stack(top, box(x - 0.3, bus.bottom, x + 0.3, bus.top), "M2", "M3")
    if vdd in bank.ends:  # the dividers' heads and feet
        h = bank.ends[vdd]
        canvas.rect(top, "M1", box(h.left, vdd_rail.bottom + 0.1, h.right, h.top))
        canvas.cuts(top, CUTS[0], box(h.left, vdd_rail.bottom + 0.15, h.right, vdd_rail.top - 0.1))
        h = bank.ends[vss]
        canvas.rect(top, "M1", box(h.left, h.bottom, h.right, vss_rail.top - 0.1))
        canvas.cuts(top, CUTS[0], box(h.left, vss_rail.bottom + 0.1, h.right, vss_rail.top - 0.15))
    # GNT and GPB: along their rows to the left, then up on Metal3 to the switches' drains
    for net, x, pin in ((devs["MSWP"].nets[0], X_GPB_UM, "GPB"), (devs["MSWN"].nets[0], X_GNT_UM, "GNT")):
        h = bank.ends[net]
        canvas.rect(top, "M1", box(x - 0.3, h.center().y - 0.2, h.right, h.center().y + 0.2))
        canvas.stack(top, box(x - 0.3, h.center().y - 0.25, x + 0.3, h.center().y + 0.25), "M1", "M3")
        d = cluster.pins[pin]
        vwire(canvas, top, "M3", x, h.center().y, d.center().y, 0.6)
        half = max(d.height(), M2_MIN_UM) / 2  # a one-finger switch's drain bar is narrower
        canvas.rect(top, "M2", box(x - 0.3, d.center().y - half, d.left, d.center().y + half))
        canvas.stack(top, box(x - 0.3, d.bottom, x + 0.3, d.top), "M2", "M3")
    # the enable path's VDD: a Metal3 riser on the left edge from the VDD rail
    cvdd = cluster.pins["VDD"]
    vwire(canvas, top, "M3", X_VDD_LEFT_UM, vdd_rail.center().y, cvdd.center().y, 0.8)
    hwire(canvas, top, "M3", 0.3, cvdd.left + 1.0, cvdd.center().y, 0.6)
    canvas.stack(top, box(cvdd.left + 0.2, cvdd.center().y - 0.3, cvdd.left + 1.0, cvdd.center().y + 0.3), "M1", "M3")


def draw_caps(canvas: Canvas, top: pya.Cell, devs: dict[str, Device], pair: Pair,
              y_clear_um: float = 0.0) -> tuple[Placed, Placed | None]:
    """C_1 over the pair, X's bus rising into its lowest piece; CB right of RN on BODY and VSS."""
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
        return low, None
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
    return low, t_cb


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
