"""The pair's wells under forward body bias: each well's decap, its feed from X and its link to the
generator's offset source and replica."""

from __future__ import annotations

from dataclasses import dataclass

import pya

from semblance.layout.bias import Below, Gen, draw_bank, drop
from semblance.layout.canvas import (CUTS, TM1_MIN_UM, Canvas, LayoutError, Part, Placed, box, chain, cmim, put,
                                     rppd, square, union)
from semblance.layout.capacitors import GAP_CAP_UM, single
from semblance.layout.core import Pair
from semblance.netlist import Device


# MP's well (BP) leaves the ring on the left and MN's (BN) on the right. CWN stands right of RN, its top
# plate just under MN's strap; CWP lies over the generator's right end, under C_1's level, its top plate
# level with MP's strap. BN reaches the generator on Metal4 under the ring, between the ring and C_c.

BAND_UM = 0.6  # BN's Metal4 under the ring
RING_OVER_CC_UM = 1.6  # C_c's plate to the ring, with the band between
LANDING_UM = 2.4  # the TopMetal1 landings' height, for two rows of TopVia1
COLUMN_PITCH_UM = 1.2  # between the Metal5 drops left of the ring
# CWP's plate to the ring: BP's drop, BN's drop, and BP's landing reaching 2.1 um out of the ring
CWP_TO_RING_UM = 0.9 + COLUMN_PITCH_UM + 0.15 + 0.3 + 2.1 + 0.1


@dataclass
class WellPlan:
    """What the wells need before the pair is placed: the nets, both decaps and where CWP goes."""

    x: str
    nets: tuple[str, str]  # MN's well, MP's well
    cwn: Part
    cwp: Part
    feeds: tuple[list[tuple[Device, str, str]], list[tuple[Device, str, str]]]  # BN to X, X to BP
    ring_left_min_um: float  # CWP and the drops fit between the generator's Metal5 and the ring


def own_wells(devs: dict[str, Device]) -> bool:
    """Whether MN and MP each have a well net of their own, apart from X."""
    mn, mp = devs["MN"], devs["MP"]
    well_n, well_p, x = mn.nets[3], mp.nets[3], mn.nets[2]
    if well_n == well_p:
        return False
    if x in (well_n, well_p):
        raise LayoutError(f"MN's and MP's wells must be one net or two nets apart from {x}, "
                          f"not {well_n} and {well_p}")
    return True


def plan_wells(canvas: Canvas, devs: dict[str, Device], gen: Gen | None) -> WellPlan | None:
    """None while MN's and MP's wells are one net; otherwise the checked parts of both wells."""
    if not own_wells(devs):
        return None
    mn, mp = devs["MN"], devs["MP"]
    well_n, well_p, x = mn.nets[3], mp.nets[3], mn.nets[2]
    if gen is None:
        raise LayoutError(f"wells of their own ({well_n}, {well_p}) need the bias generator's offsets")
    decaps = []
    for name, well in (("CWN", well_n), ("CWP", well_p)):
        dev = single(devs, name)
        if dev.nets[:2] != (well, "VSS"):
            raise LayoutError(f"{name} must have its top plate on {well} and its bottom plate on VSS, "
                              f"not {dev.nets[0]} and {dev.nets[1]}")
        decaps.append(cmim(canvas, dev))
    feeds = (chain(devs, well_n, x), chain(devs, x, well_p))
    cwp = decaps[1]
    ring_left_min = gen.pmos_right + 0.6 + cwp.pins["P"].width() + CWP_TO_RING_UM
    return WellPlan(x, (well_n, well_p), decaps[0], cwp, feeds, ring_left_min)


def draw_wells(canvas: Canvas, top: pya.Cell, plan: WellPlan, gen: Gen, below: Below, pair: Pair,
               c1: list[Placed]) -> list[pya.DBox]:
    """Both decaps, feeds and links; returns the boxes that the block's outline must hold."""
    cp, ring = pair.pins, pair.ring
    well_n, well_p = plan.nets
    strap_n, strap_p = cp["MN_well"], cp["MP_well"]
    ym = strap_n.center().y
    plates = union([piece.pin("P") for piece in c1])
    y_c1 = plates.bottom
    cc_top = pair.cc.pin("P").top
    band = box(0, cc_top + (RING_OVER_CC_UM - BAND_UM) / 2, 1, cc_top + (RING_OVER_CC_UM + BAND_UM) / 2)
    if band.top > ring.bottom - 0.3:
        raise LayoutError(f"no room for {well_n}'s band between C_c and the ring")

    # CWN right of the ring, its top plate under MN's strap
    cwn_p = plan.cwn.pins["P"]
    t_cwn = put(canvas, top, plan.cwn, ring.right + 1.0, ym - 2.0 - cwn_p.height(), anchor="P")
    np_, nt = t_cwn.pin("P"), t_cwn.pin("T")
    # VSS: Metal5 from the ring's lower right corner, which build() takes up to Metal5
    canvas.rect(top, "M5", box(ring.right - 0.6, ring.bottom, np_.left + 0.6, ring.bottom + 0.6))

    # BN: MN's strap on past the ring, Metal4 to a landing just outside it, TopMetal1 down
    x_turn = ring.right - 1.4
    past = canvas.rect(top, "M3", box(strap_n.right, strap_n.bottom, x_turn + 0.3, strap_n.top))
    canvas.label(top, "M3", well_n, past.center())
    canvas.stack(top, box(x_turn - 0.3, strap_n.bottom, x_turn + 0.3, strap_n.top), "M3", "M4")
    x_land = max(ring.right + 1.6, nt.left)
    land_n = box(x_land, ym - LANDING_UM / 2, x_land + 3.0, ym + LANDING_UM / 2)
    if land_n.right > nt.right:
        raise LayoutError(f"{well_n}'s landing {land_n} is not over CWN's top plate {nt}")
    canvas.stack(top, land_n, "M4", "TM1")
    canvas.rect(top, "TM1", box(land_n.left, nt.top - 1.0, land_n.right, land_n.bottom + 0.2))
    # the band's riser from under the ring up to the strap's Metal4
    canvas.rect(top, "M4", box(ring.right + 0.3, band.bottom, ring.right + 0.9, strap_n.top))

    # RWN lying right of RN under C_1: X at its upper right end rises into C_1's plate
    rn = pair.rn.bbox
    feed_n = draw_bank(canvas, top, [(plan.feeds[0], plan.x)], rn.right + 2.4, ym + 1.4)
    head_n, head_x = feed_n.ends[well_n], feed_n.ends[plan.x]
    if feed_n.bbox.top + 0.5 > y_c1 or not (plates.left < head_x.left and head_x.right < plates.right):
        raise LayoutError(f"RWN {feed_n.bbox} does not fit right of RN under C_1's plates {plates}")
    canvas.stack(top, head_n, "M1", "M4")
    canvas.rect(top, "M4", box(head_n.left, ym, head_n.right, head_n.top))
    canvas.rect(top, "M4", box(x_turn - 0.3, strap_n.bottom, head_n.right, strap_n.top))
    canvas.stack(top, head_x, "M1", "M5")
    canvas.rect(top, "M5", box(head_x.left, head_x.bottom, head_x.right, y_c1 + 0.3))

    # CWP over the generator's right end, as near the ring as the drops allow, its top plate level
    # with MP's strap
    if ring.left < plan.ring_left_min_um - 0.01:
        raise LayoutError(f"the ring's left side at x = {ring.left:.2f} um leaves no room for CWP")
    cwp_p = plan.cwp.pins["P"]
    t_cwp = put(canvas, top, plan.cwp, ring.left - CWP_TO_RING_UM - cwp_p.width(),
                y_c1 - GAP_CAP_UM - cwp_p.height(), anchor="P")
    pp, pt = t_cwp.pin("P"), t_cwp.pin("T")
    if not pt.bottom < ym < pt.top:
        raise LayoutError(f"CWP's top plate {pt} does not reach MP's strap at y = {ym:.2f} um")
    # VSS: Metal5 from its plate's right edge onto the VSS rail's Metal2; the vias stay clear of
    # the MIM where a large CWP reaches down over the rail
    vb = below.vss_band
    tab = box(pp.right - 0.6, vb.bottom, pp.right + 2.0, vb.top)
    canvas.stack(top, tab, "M2", "M5")
    canvas.rect(top, "M5", box(tab.left, tab.bottom, pp.right, max(tab.top, pp.bottom + 0.6)))

    # BP: MP's strap on over the ring's left side to a landing there, TopMetal1 across to CWP
    land_p = box(ring.left - 2.1, ym - LANDING_UM / 2, ring.left + 1.14, ym + LANDING_UM / 2)
    past = canvas.rect(top, "M3", box(land_p.left, strap_p.bottom, strap_p.left, strap_p.top))
    canvas.label(top, "M3", well_p, past.center())
    canvas.stack(top, land_p, "M3", "TM1")
    canvas.rect(top, "TM1", box(pt.right - 1.0, land_p.bottom, land_p.right, land_p.top))

    # the generator's tracks: BP drops onto the TopMetal1 strap, BN onto the band
    x_bp = pp.right + 0.9
    x_bn = x_bp + COLUMN_PITCH_UM
    c = pya.DPoint(x_bp, ym)
    drop(canvas, top, gen, well_p, square(c, 0.8), "M5")
    canvas.rect(top, "TV1", square(c, CUTS[4].size_um))
    land_band = box(x_bn - 0.3, band.bottom, x_bn + 0.3, band.top)
    drop(canvas, top, gen, well_n, land_band, "M4")
    canvas.rect(top, "M4", box(land_band.left, band.bottom, ring.right + 0.9, band.top))

    # RWP standing over CWP, left of C_1: X at the top, bridged on Metal5 into C_1's plate, BP at the
    # bottom down to CWP
    feed_p = feed_columns(canvas, top, plan.feeds[1], min(plates.left - 1.0, pt.right - 0.5), y_c1 + 0.3)
    head_x, head_p = feed_p.ends[plan.x], feed_p.ends[well_p]
    canvas.stack(top, head_x, "M1", "M5")
    canvas.rect(top, "M5", box(head_x.left, head_x.bottom, plates.left + 0.3, head_x.top))
    canvas.stack(top, head_p, "M1", "M5")
    c = head_p.center()
    pad = square(c, TM1_MIN_UM)
    if pad.right > pt.right:
        raise LayoutError(f"RWP's {well_p} end {pad} lies past CWP's top plate {pt}")
    canvas.rect(top, "M5", square(c, 0.8))
    canvas.rect(top, "TV1", square(c, CUTS[4].size_um))
    # down to the plate's top edge, then along it where C_1 leaves the feed left of CWP
    canvas.rect(top, "TM1", box(pad.left, pt.top - TM1_MIN_UM, pad.right, pad.top))
    canvas.rect(top, "TM1", box(pad.left, pt.top - TM1_MIN_UM, max(pad.right, pt.left + 1.0), pt.top))
    return [t_cwn.bbox, t_cwp.bbox, feed_n.bbox, feed_p.bbox]


@dataclass
class Feed:
    ends: dict[str, pya.DBox]  # Metal1 head of each end net
    bbox: pya.DBox


def feed_columns(canvas: Canvas, top: pya.Cell, steps: list[tuple[Device, str, str]], x_right_um: float,
                 y_um: float, pitch_um: float = 1.4) -> Feed:
    """Straight rppd standing side by side leftwards from x_right_um, bottoms at y_um, in series in the
    order of steps (near net, far net): the first near head at the top, Metal1 joints between."""
    heads: list[tuple[pya.DBox, pya.DBox]] = []
    boxes = []
    for k, (dev, near, far) in enumerate(steps):
        part = rppd(canvas, dev)
        near_top = k % 2 == 0
        # unmirrored, pin A (the first net) is at the bottom
        mirror = (near == dev.nets[0]) == near_top
        width = part.cell.dbbox().width()
        placed = put(canvas, top, part, x_right_um - width - k * pitch_um, y_um, mirror_y=mirror)
        boxes.append(placed.bbox)
        a, b = placed.pin("A"), placed.pin("B")
        heads.append((a, b) if near == dev.nets[0] else (b, a))
    for k in range(len(steps) - 1):
        lo, hi = heads[k][1], heads[k + 1][0]
        canvas.rect(top, "M1", union([lo, hi]))
    return Feed({steps[0][1]: heads[0][0], steps[-1][2]: heads[-1][1]}, union(boxes))
