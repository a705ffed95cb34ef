"""The input pair in its guard ring."""

from __future__ import annotations

from dataclasses import dataclass

import pya

from semblance.layout.canvas import (CONT_IN_POLY_UM, CONT_UM, CUTS, ISO_NBL_IN_UM, NBL_SPACE_UM, NTAP_MIN_UM,
                                     NWELL_SPACE_UM, Canvas, LayoutError, Placed, box, chain, guard_ring, put, rppd,
                                     snap, tap, um, union)
from semblance.netlist import Device


# The input pair: MP in its own n-well, RB, MN in an isolbox, all inside one VSS guard ring.
# Each device is a row of two-finger units with a well tap between each pair. Every finger's gate
# is contacted at both ends; the sources leave upwards to X's bus, the drains downwards to their own.
# With forward body bias each well is a net of its own and RB's place stays empty.


@dataclass
class Core:
    ring: pya.DBox  # outer edge of the guard ring
    pins: dict[str, pya.DBox]  # where each net leaves the core, in the top cell
    width_um: float = 0.6  # of the guard ring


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
    if mn.nets[2] != mp.nets[2]:
        raise LayoutError("MN and MP must share their source (X)")
    x = mn.nets[2]
    own_wells = mn.nets[3] != mp.nets[3]
    if own_wells and x in (mn.nets[3], mp.nets[3]):
        raise LayoutError(f"MN's and MP's wells must be one net or two nets apart from {x}, "
                          f"not {mn.nets[3]} and {mp.nets[3]}")
    body = mn.nets[3]
    rb = None
    if body != x and not own_wells:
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

    # BODY: both straps joined on Metal3 over the gap, down to RB's lower head or up into X's bus;
    # wells of their own keep their straps apart
    ym = rp.body.center().y
    xb = gap.center().x
    if rb is not None:
        canvas.rect(top, "M3", box(rp.body.right, ym - 0.3, rn.body.left, ym + 0.3))
        # Metal3 only: the bus's own Via3 array lies over the head
        canvas.stack(top, rb_x, "M1", "M3")
        canvas.rect(top, "M3", box(rb_x.left, min(rb_x.bottom, xbus.bottom), rb_x.right, max(rb_x.top, xbus.bottom + 0.5)))
        canvas.stack(top, rb_body, "M1", "M3")
        canvas.rect(top, "M3", box(xb - 0.3, min(rb_body.bottom, ym - 0.3), xb + 0.3, max(rb_body.top, ym + 0.3)))
    elif not own_wells:
        canvas.rect(top, "M3", box(rp.body.right, ym - 0.3, rn.body.left, ym + 0.3))
        canvas.rect(top, "M3", box(xb - 0.3, ym - 0.3, xb + 0.3, xbus.top))
    pins["BODY"] = rn.body
    pins["MN_well"], pins["MP_well"] = rn.body, rp.body
    pins["RB"] = gap

    pins["GP"], pins["GN"] = rp.gate_pad, rn.gate_pad
    pins["DP"], pins["OUT"] = rp.bus, rn.bus
    pins["VDD_iso"] = iso_right
    inside = union([well, rp.span, rp.joiner, gap, iso_outer, rn.span, rn.joiner])
    ring = guard_ring(canvas, top, inside.enlarged(0.8, 0.8))
    return Core(ring, pins)


# the pair as placed in the block, with C_c under it and its loads RP and RN
@dataclass
class Pair:
    ring: pya.DBox
    pins: dict[str, pya.DBox]
    cc: Placed
    rp: Placed
    rn: Placed
