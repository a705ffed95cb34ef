"""Layers, the canvas, the kit's PCells as parts to place, and plain wires."""

from __future__ import annotations

from dataclasses import dataclass, field

import pya

from semblance.netlist import Device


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


def union(boxes: list[pya.DBox]) -> pya.DBox:
    out = pya.DBox()
    for b in boxes:
        out += b
    return out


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
