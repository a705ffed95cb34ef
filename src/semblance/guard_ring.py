"""Checks that a closed p+ substrate ring on VSS encloses the input pair's wells in a GDS."""

from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

CELL = "uwb_lna"
PAIR_CELL = "input_pair"
VSS = "VSS"
RING_WIDTH_MIN_UM = 0.30  # Cnt.a (0.16) plus twice Cnt.c (0.07): one row of contacts

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL_DATATYPE = 25
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1")
METALS = STACK[::2]
GDS_HEADER = b"\x00\x06\x00\x02"  # the HEADER record every GDSII stream starts with


class GuardRingError(RuntimeError):
    """The GDS cannot be read."""


@dataclass
class Result:
    failures: list[str] = field(default_factory=list)
    ring_um: db.DBox | None = None  # the passing ring's outer box
    width_um: float = 0.0  # and its least width


def read(path: Path, error: type[Exception] = GuardRingError, step: str = "guard ring") -> db.Layout:
    """The GDS as KLayout reads it; a missing or garbled file raises error, named by step."""
    if not path.is_file():
        raise error(f"{step}: no GDS at {path}")
    with path.open("rb") as f:
        head = f.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise error(f"{step}: {path} is not a GDS file (no GDSII header)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as e:
        raise error(f"{step}: klayout cannot read {path}: {e}") from e
    return layout


def flat(layout: db.Layout, top: db.Cell, name: str) -> db.Region:
    region = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name])))
    region.merge()
    return region


def pair_wells(layout: db.Layout, top: db.Cell, pair: db.Cell) -> db.Region:
    """NWell and nBuLay of every placement of the pair cell, in the top cell's coordinates."""
    wells = db.Region()
    for name in ("NWell", "nBuLay"):
        it = top.begin_shapes_rec(layout.layer(*LAYERS[name]))
        while not it.at_end():
            inside = it.cell_index() == pair.cell_index() or any(
                e.cell_inst().cell_index == pair.cell_index() for e in it.path())
            polygon = it.shape().polygon
            if inside and polygon is not None:
                wells.insert(polygon.transformed(it.trans()))
            it.next()
    return wells


def um_box(b: db.Box, dbu: float) -> str:
    d = b.to_dtype(dbu)
    return f"({d.left:.3f},{d.bottom:.3f};{d.right:.3f},{d.top:.3f})"


def um_point(p: db.Point, dbu: float) -> str:
    return f"({p.x * dbu:.3f}, {p.y * dbu:.3f})"


def inner_point(polygon: db.Polygon) -> db.Point:
    """A point inside the polygon: the centroid of its first trapezoid, which is convex."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)), round(sum(p.y for p in points) / len(points)))


def vss_nets(layout: db.Layout, top: db.Cell, failures: list[str]) -> tuple[db.LayoutToNetlist, dict[str, db.Region],
                                                                              list[db.Net]]:
    """The metal stack extracted flat, and the net under each VSS label. A missing VSS label, or one
    on no metal, adds a line to failures."""
    dbu = layout.dbu
    l2n = db.LayoutToNetlist(top.name, dbu)
    layers = {name: flat(layout, top, name) for name in STACK}
    for name, region in layers.items():
        l2n.register(region, name)
    labels: dict[str, db.Texts] = {}
    for name in METALS:
        texts = db.Texts(top.begin_shapes_rec(layout.layer(LAYERS[name][0], LABEL_DATATYPE)))
        labels[name] = texts
        l2n.register(texts, f"{name}.pin")
    for lower, cut, upper in zip(STACK[0::2], STACK[1::2], STACK[2::2]):
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    for name in METALS:
        l2n.connect(layers[name])
        l2n.connect(layers[name], labels[name])
    l2n.extract_netlist()

    nets: list[db.Net] = []
    found = False
    for name in METALS:
        for text in labels[name].each():
            if text.string != VSS:
                continue
            found = True
            at = text.bbox().center()
            net = l2n.probe_net(layers[name], at)
            if net is None:
                failures.append(f"guard ring: the {VSS} label at {um_point(at, dbu)} is on no {name} shape")
            else:
                nets.append(net)
    if not found:
        failures.append(f"guard ring: no {VSS} label on any metal's pin layer (datatype {LABEL_DATATYPE}) "
                        f"in {top.name}")
    return l2n, layers, nets


def check_ring(ring: db.Polygon, hole: db.Box, contacts: db.Region, l2n: db.LayoutToNetlist | None,
               metal1: db.Region, vss: list[db.Net], dbu: float) -> tuple[list[str], float]:
    """The failures of one closed ring around the pair, and its least width in um."""
    failures: list[str] = []
    shape = db.Region(ring)

    # width
    rule = round(RING_WIDTH_MIN_UM / dbu)
    narrow = sorted(shape.width_check(rule).each(), key=lambda ep: (ep.distance(), ep.bbox().center().x,
                                                                   ep.bbox().center().y))
    if narrow:
        worst = narrow[0]
        more = f" ({len(narrow)} narrow places)" if len(narrow) > 1 else ""
        failures.append(f"guard ring: {worst.distance() * dbu:.3f} um wide at {um_point(worst.bbox().center(), dbu)}, "
                        f"under the {RING_WIDTH_MIN_UM:.2f} um rule width{more}")
        width_um = worst.distance() * dbu
    else:
        # the narrower of two opposite sides is at most half the ring's box, so this bound finds it
        bound = min(ring.bbox().width(), ring.bbox().height()) // 2 + 1
        width_um = min((ep.distance() for ep in shape.width_check(bound).each()), default=bound) * dbu

    # contacts on every side: one in a corner square counts for neither of the sides it joins
    outer = ring.bbox()
    sides = {
        "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right": db.Box(hole.right, hole.bottom, outer.right, hole.top),
        "lower": db.Box(hole.left, outer.bottom, hole.right, hole.bottom),
        "upper": db.Box(hole.left, hole.top, hole.right, outer.top),
    }
    centres = [c.bbox().center() for c in contacts.inside(shape).each()]
    for side, strip in sides.items():
        if not any(strip.contains(p) for p in centres):
            failures.append(f"guard ring: no Cont on its {side} side {um_box(strip, dbu)}")

    # net
    if l2n is not None and vss:
        at = inner_point(ring)
        net = l2n.probe_net(metal1, at)
        if net is None or all(net.cluster_id != v.cluster_id for v in vss):
            name = net.expanded_name() if net is not None else "no net"
            failures.append(f"guard ring: its Metal1 at {um_point(at, dbu)} is not on {VSS}'s net (it is on {name})")
    return failures, width_um


def run(path: Path, cell: str = CELL) -> Result:
    layout = read(path)
    dbu = layout.dbu
    result = Result()
    top = layout.cell(cell)
    if top is None:
        result.failures.append(f"guard ring: no cell {cell} in {path}")
        return result

    # the pair
    pair = layout.cell(PAIR_CELL)
    if pair is None or not (pair.cell_index() == top.cell_index() or pair.cell_index() in top.called_cells()):
        result.failures.append(f"guard ring: no cell {PAIR_CELL} under {cell}, so the input pair cannot be found")
        return result
    wells = pair_wells(layout, top, pair)
    if wells.is_empty():
        result.failures.append(f"guard ring: no NWell or nBuLay in {PAIR_CELL}, so the input pair cannot be found")
        return result
    region = wells.bbox()

    # rings: closed around the pair, innermost first
    ring = flat(layout, top, "Activ") & flat(layout, top, "pSD") & flat(layout, top, "Metal1")
    ring -= flat(layout, top, "NWell")
    ring.merge()
    closed: list[tuple[db.Polygon, db.Box]] = []
    for polygon in ring.each():
        for i in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(i)))
            if (db.Region(region) - db.Region(hole)).is_empty():
                closed.append((polygon, hole.bbox()))
    closed.sort(key=lambda c: c[0].area())

    l2n, layers, vss = vss_nets(layout, top, result.failures)
    if not closed:
        result.failures.append(f"guard ring: open: no ring of Activ, pSD and Metal1 closes around the input pair's "
                               f"wells {um_box(region, dbu)}")
        return result

    contacts = flat(layout, top, "Cont")
    found: list[str] = []
    for polygon, hole in closed:
        failures, width_um = check_ring(polygon, hole, contacts, l2n, layers["Metal1"], vss, dbu)
        if not failures and not result.failures:
            result.ring_um = polygon.bbox().to_dtype(dbu)
            result.width_um = width_um
            return result
        found += failures
    result.failures += found
    return result


def check(path: Path, cell: str = CELL) -> list[str]:
    """The check's failure lines, empty when the ring passes."""
    return run(path, cell).failures


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="semblance-guard-ring", description=__doc__)
    ap.add_argument("gds", type=Path, help="the block's GDS")
    ap.add_argument("--cell", default=CELL, help=f"top cell (default {CELL})")
    a = ap.parse_args(argv)
    try:
        result = run(a.gds, a.cell)
    except GuardRingError as e:
        print(e, file=sys.stderr)
        return 1
    if result.failures or result.ring_um is None:
        print("\n".join(result.failures))
        return 1
    b = result.ring_um
    print(f"guard ring: pass, {result.width_um:.3f} um wide at least, closed around {PAIR_CELL} within "
          f"({b.left:.3f},{b.bottom:.3f};{b.right:.3f},{b.top:.3f}) and tied to {VSS}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
