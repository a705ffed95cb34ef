"""The block from netlist.devices(op), the table that the netlist writer reads too."""

from __future__ import annotations

import sys
from pathlib import Path

import pya

from semblance import kit as kitcards
from semblance import netlist, oppoint
from semblance.layout.bias import Below, draw_below, place_generator, wire_bias
from semblance.layout.canvas import (CELL, CUTS, TM1_MIN_UM, Canvas, LayoutError, box, cmim, hwire, put, put_pin, rppd,
                                     snap, square, vwire)
from semblance.layout.capacitors import draw_caps, single
from semblance.layout.core import GN_TRACK_UM, Pair, draw_core
from semblance.layout.wells import RING_OVER_CC_UM, draw_wells, own_wells, plan_wells
from semblance.netlist import Device


VDD_RISER_UM = 1.2  # clear of RWN's heads on its right
CORNER_UM = 1.0  # the ring's corner risers to the VSS rail
RP_STRAP_UM = 1.2
DROP_UM = 1.6  # GN's and GP's Metal3 from the joiners down


def place_pair(canvas: Canvas, top: pya.Cell, devs: dict[str, Device], below: Below,
               clear_of: pya.DBox | None = None, ring_left_min_um: float = 0.0, over_cc_um: float = 1.0) -> Pair:
    """The input pair in its ring, over C_c, with RP left of the ring and RN right of it. The ring's
    left side lies right of clear_of and of ring_left_min_um, its bottom over_cc_um over C_c."""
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
             (clear_of.right + 1.0 + rp.cell.dbbox().width() - core.ring.left) if clear_of else 0.0,
             ring_left_min_um - core.ring.left)
    y_cc = below.gn_y0 + 0.5  # over the GN track, which only crosses it
    dy = y_cc + ccb.height() + over_cc_um - core.ring.bottom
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
    (its pieces side by side when MIM.g splits it). With wells of their own, CWN takes CB's place and
    CWP lies over the generator's right end (wells.py)."""
    top = canvas.ly.create_cell(CELL)
    vdd, vss = "VDD", "VSS"
    gp, gn = devs["MP"].nets[1], devs["MN"].nets[1]
    own_wells(devs)  # refused before anything is drawn
    below = draw_below(canvas, top, devs)
    gen = place_generator(canvas, top, devs, below) if "MR1" in devs else None
    plan = plan_wells(canvas, devs, gen)
    if plan is not None:
        pair = place_pair(canvas, top, devs, below, gen.bbox, plan.ring_left_min_um, RING_OVER_CC_UM)
    else:
        pair = place_pair(canvas, top, devs, below, gen.bbox if gen else None)
    ring, cp = pair.ring, pair.pins
    wire_pair(canvas, top, devs, below, pair)
    c1, cb = draw_caps(canvas, top, devs, pair, gen.bbox.top if gen else 0.0)
    c1_low = c1[0]
    outline = [piece.bbox for piece in c1] + ([cb.bbox] if cb else [])
    if plan is not None:
        outline += draw_wells(canvas, top, plan, gen, below, pair, c1)
    vss_tab = cb is not None or plan is not None  # a decap's VSS tab at the ring's lower right corner

    # width and the rails
    x_edge = max(max(b.right for b in outline), pair.rn.bbox.right + 2.4, below.tm.bbox.right - 1.6) + 0.6
    vdd_rail = box(0.3, 0.1, x_edge, below.tb.pin("T").top)
    canvas.stack(top, vdd_rail, "M2", "M4")
    canvas.cuts(top, CUTS[0], below.tb.pin("T").enlarged(-0.1, -0.1))
    # VSS on Metal2 and Metal4; the Metal4 joins at the stacks that land on it (the ring's corners,
    # RP's strap, the decaps' tabs), since Metal3 risers cross the rail in between
    vss_rail = canvas.rect(top, "M2", box(0.3, below.vss_band.bottom, ring.right, below.vss_band.top))
    canvas.rect(top, "M4", vss_rail)
    cv = below.cluster.pins["VSS"]
    canvas.cuts(top, CUTS[0], box(cv.left + 0.1, max(cv.bottom, vss_rail.bottom) + 0.05, cv.right - 0.1,
                                  min(cv.top, vss_rail.top) - 0.05))
    # the ring, lifted over C_c, reaches the VSS rail on Metal3 at both bottom corners
    for left, up in ((ring.left, "M3"), (ring.right - CORNER_UM, "M5" if vss_tab else "M3")):
        corner = box(left, ring.bottom, left + CORNER_UM, ring.bottom + 0.6)
        canvas.stack(top, corner, "M1", up)
        canvas.rect(top, "M3", box(left, vss_rail.bottom, left + CORNER_UM, corner.top))
        canvas.stack(top, box(left, vss_rail.bottom, left + CORNER_UM, vss_rail.top), "M2", "M4")

    # RP's VSS head on Metal3 down its outer side to the ring's corner riser; a well's landing
    # may take the inner part of the head (BP's, under forward body bias)
    b_rp = pair.rp.pin("B")
    strap = box(b_rp.left, b_rp.bottom, b_rp.left + RP_STRAP_UM, b_rp.top)
    canvas.stack(top, strap, "M1", "M3")
    canvas.rect(top, "M3", box(strap.left, ring.bottom, strap.right, strap.top))
    canvas.rect(top, "M3", box(strap.left, ring.bottom, ring.left + CORNER_UM, ring.bottom + 0.6))

    wire_bias(canvas, top, devs, below, pair, vdd_rail, vss_rail)

    # VDD: a Metal3 riser right of RN from the rail to RN's head and the isolbox ring, doubled on
    # Metal4 up to just under the head
    a_rn = pair.rn.pin("A")
    x_vdd = pair.rn.bbox.right + 1.2
    y_v = a_rn.center().y
    riser = vwire(canvas, top, "M3", x_vdd, vdd_rail.center().y, y_v, VDD_RISER_UM)
    double = canvas.rect(top, "M4", box(riser.left, vdd_rail.bottom, riser.right, pair.rn.bbox.bottom))
    canvas.cuts(top, CUTS[2], box(riser.left, vdd_rail.top + 0.3, riser.right, double.top - 0.05).enlarged(-0.05, 0))
    hwire(canvas, top, "M3", a_rn.left, x_vdd, y_v, max(a_rn.height(), 1.0))
    canvas.stack(top, a_rn, "M1", "M3")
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
    # X by name for the benches that probe it; a label on the text datatype names a net but makes no port
    canvas.label(top, "M5", devs["MN"].nets[2], cp["X"].center())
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
    vwire(canvas, top, "M3", x, gn_pad.top, track.bottom, DROP_UM)
    canvas.stack(top, box(x - DROP_UM / 2, track.bottom, x + DROP_UM / 2, track.top), "M2", "M3")
    # the track doubled on Metal4 from MDN to the drop, but not under C_c's bottom plate (DP); Metal3
    # risers cross it, so its vias stand where none does
    gp_pad = cp["GP"]
    ccp = pair.cc.pin("P")
    crossers = [box(pair.ring.left, 0, pair.ring.left + CORNER_UM, 1),
                box(pair.ring.right - CORNER_UM, 0, pair.ring.right, 1),
                box(gp_pad.center().x - DROP_UM / 2, 0, gp_pad.center().x + DROP_UM / 2, 1),
                box(x - DROP_UM / 2, 0, x + DROP_UM / 2, 1)]  # the drop's own stack
    # from right of the generator's drop onto the track (bias.py's landing, x_gn + 0.9 to + 1.5)
    start = max(g.left, below.x_gn + 2.0)
    for left, right in ((start, ccp.left - 0.6), (ccp.right + 0.6, x + DROP_UM / 2)):
        if right - left < 1.0:
            continue
        canvas.rect(top, "M4", box(left, track.bottom, right, track.top))
        steps = max(1, int((right - left - 1.0) // 3.0))
        for k in range(steps + 1):
            xc = left + 0.5 + k * (right - left - 1.0) / steps
            if all(xc + 0.5 + 0.4 < c.left or xc - 0.5 - 0.4 > c.right for c in crossers):
                canvas.stack(top, box(xc - 0.5, track.bottom, xc + 0.5, track.top), "M2", "M4")

    # GP: MP's joiner straight down to the GP bus on MDP's gate bar
    x = gp_pad.center().x
    # past MDP's end the bus runs on alone, on to MP's drop
    gp_bus = canvas.rect(top, "M2", box(below.x_gp - 0.3, below.gp_bus.bottom, max(below.gp_bus.right, x + 0.6),
                                        below.gp_bus.top))
    if not gp_bus.left < x - 0.5:
        raise LayoutError(f"MP's gate at x = {x:.2f} um is left of the GP bus {gp_bus}")
    vwire(canvas, top, "M3", x, gp_pad.top, gp_bus.bottom, DROP_UM)
    canvas.stack(top, box(x - DROP_UM / 2, gp_bus.bottom, x + DROP_UM / 2, gp_bus.top), "M2", "M3")
    # the GP bus doubled on Metal3 and Metal4 from its riser to MP's drop: MDP's path to the gates
    double = canvas.rect(top, "M3", box(below.x_gp + 0.3, gp_bus.bottom, x + DROP_UM / 2, gp_bus.top))
    canvas.cuts(top, CUTS[1], box(below.x_gp + 0.9, gp_bus.bottom + 0.05, x - DROP_UM / 2 - 0.4, gp_bus.top - 0.05))
    canvas.rect(top, "M4", double)
    # from right of the generator's drop onto the bus (bias.py's landing, x_gp + 0.9 to + 1.5)
    canvas.cuts(top, CUTS[2], box(below.x_gp + 1.9, double.bottom + 0.05, double.right - 0.05, double.top - 0.05))


def main(point: str | None, out: str | None) -> int:
    if not point or not out:
        print("layout: give the operating point and the GDS: "
              "klayout -zz -rd op=OP.toml -rd out=OUT.gds -r src/semblance/layout/run.py", file=sys.stderr)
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
