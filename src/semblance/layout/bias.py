"""The bias rows under the pair (divider bank, enable path, MDP and MDN) and the bias generator."""

from __future__ import annotations

from dataclasses import dataclass

import pya

from semblance.layout.canvas import (CUTS, M2_MIN_UM, NBL_SPACE_UM, NTAP_MIN_UM, Canvas, LayoutError, Placed, box,
                                     chain, hwire, mos, put, rppd, snap, tap, union, vwire)
from semblance.layout.core import GN_TRACK_UM, Pair
from semblance.netlist import Device


@dataclass
class Bank:
    ends: dict[str, pya.DBox]  # Metal1 of each net that leaves the bank (a head or a joint)
    bbox: pya.DBox
    heads: list[tuple[str, pya.DBox]]  # each chain's two end heads, from the bottom row up


def draw_bank(canvas: Canvas, top: pya.Cell, chains: list[tuple[list[tuple[Device, str, str]], str]],
              x0_um: float, y0_um: float, pitch_um: float = 1.4, chain_pitch_um: float | None = None) -> Bank:
    """Straight rppd lying along x, one a row from y0_um up, right-aligned from x0_um. Within a chain each row's far
    head sits beside the next row's near head and Metal1 joins them; each chain is turned so that
    its tap net (the second item) is joined at the right. A chain's first row lies chain_pitch_um
    over the last one's (default pitch_um)."""
    parts = [(rppd(canvas, d), d, near, far) for steps, _ in chains for d, near, far in steps]
    length = max(p.cell.dbbox().height() for p, *_ in parts)
    right = x0_um + length
    ends: dict[str, pya.DBox] = {}
    leaves: list[tuple[str, pya.DBox]] = []
    y, boxes = y0_um, []
    made = iter(parts)
    for n, (steps, tap_net) in enumerate(chains):
        if n and chain_pitch_um is not None:
            y += chain_pitch_um - pitch_um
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
        leaves += [(steps[0][1], heads[0][0]), (steps[-1][2], heads[-1][1])]
    return Bank(ends, union(boxes), leaves)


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

# Each row in drawing order, left to right. A device of WELL_OFFSETS is drawn only where the table has
# it (forward body bias); a new device joins its row by name here.
GEN_NMOS = ("MR1", "MWP", "MR2", "MU2", "MU3", "MU4", "ME2", "MKD", "MLB", "MLD", "MLE", "MK", "MD", "MC1", "MC2",
            "MPN")
GEN_PMOS = ("MR3", "MR4", "MWN", "MLA", "MU1", "ME1", "MSK", "MLF", "MLG", "MST", "MM1", "MM2", "MPP")
GEN_RESISTORS = ("RREF", "RQ", "RK")  # by name, with their segments (RQ1, RQ2, ...), right of the replica
WELL_OFFSETS = ("MWN", "MWP")
TRACK_PITCH_UM = 0.7
TRACK_UM = 0.3
COLUMN_UM = 0.6  # a pin's landing
COLUMN_PITCH_UM = 1.0
RPPD_PSD_UM = 0.18  # Rppd.b
RPPD_BLOCK_UM = 0.2  # the PCell's SalBlock and EXTBlock over its poly
SAL_SPACE_UM = 0.42  # Sal.b, over EXTB.b's 0.31
GATE_REACH_UM = 0.9  # each device's gate bar runs this far past its left edge, for its own stub


@dataclass
class Gen:
    bbox: pya.DBox
    tracks: dict[str, pya.DBox]  # Metal4 of each net in the channel
    pmos_right: float  # the PMOS row's right end: no Metal5 of the generator lies right of it


def generator_rows(devs: dict[str, Device]) -> tuple[list[str], list[str]]:
    """The generator's NMOS and PMOS rows as this table has them. The well offsets belong to forward
    body bias, where the replica sits in the core's wells: they come and go together."""
    fbb = devs["MQN"].nets[3] != devs["MQN"].nets[2]
    for name in WELL_OFFSETS:
        if fbb and name not in devs:
            raise LayoutError(f"the replica sits in the core's wells, but the table has no well offset {name}")
        if not fbb and name in devs:
            raise LayoutError(f"{name} is a well offset, but the replica's wells are on its own source")
    rows = ([n for n in GEN_NMOS if n in devs], [n for n in GEN_PMOS if n in devs])
    for name in GEN_NMOS + GEN_PMOS:
        if name not in WELL_OFFSETS and name not in devs:
            raise LayoutError(f"the bias generator needs device {name}")
    return rows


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
    for name in ("MQN", "MQP"):
        if name not in devs:
            raise LayoutError(f"the bias generator needs device {name}")
    nmos_row, pmos_row = generator_rows(devs)
    pins: list[tuple[str, pya.DBox, str, bool]] = []  # net, landing, metal, from below the channel

    # NMOS row, mirrored, its source bars clear of the ptap strip below: only the sources on
    # VSS reach down to it
    tap_h = 0.8
    y_n = y0_um + tap_h + 1.2
    x = x0_um + GATE_REACH_UM + 1.2  # the strip's own stub stands left of the first gate's
    n_boxes = []
    for name in nmos_row:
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

    # the replica: MQN in an isolbox, MQP in an n-well, on XQ; each well's tap on XQ too, or on the
    # core's well of its kind (forward body bias)
    xq = devs["MQN"].nets[2]
    x += NBL_SPACE_UM
    for name, kind, core in (("MQN", "ptap1", "MN"), ("MQP", "ntap1", "MP")):
        dev = devs[name]
        body = dev.nets[3]
        if dev.nets[2] != xq or body not in (xq, devs[core].nets[3]):
            raise LayoutError(f"{name} must have its source on the replica's {xq} and its body there "
                              f"or on {core}'s well {devs[core].nets[3]}, not {dev.nets[2]} and {body}")
        part = mos(canvas, dev)
        t = tap(canvas, kind, 0.8, part.pins["active"].height(), body)
        # a well of its own net leaves room between tap and device for the source's landing
        slot = 0.0 if body == xq else COLUMN_UM + 0.5
        margin = 0.65 + 1.05 if kind == "ptap1" else 0.5
        placed = put(canvas, top, part, x + margin + t.pins["active"].width() + 0.5 + slot, y_n, mirror_y=True,
                     anchor="active")
        pa = placed.pin("active")
        pt = put(canvas, top, t, pa.left - 0.5 - slot - t.pins["active"].width(), pa.bottom, anchor="active")
        sb, tm = placed.pin("S"), pt.pin("T")
        if body == xq:
            canvas.rect(top, "M1", box(tm.left, sb.bottom, sb.right, sb.top))
            canvas.rect(top, "M1", box(tm.left, sb.bottom, tm.right, tm.top))
        else:
            land = canvas.rect(top, "M1", box(pa.left - 0.25 - COLUMN_UM, sb.bottom, sb.right, sb.top))
            pins.append((xq, box(land.left, land.bottom, land.left + COLUMN_UM, land.top), "M1", True))
        _reach_gate(canvas, top, placed, right=True)
        pins += [(net, b, metal, True) for net, b, metal in _pins_of(dev, placed, xq, right=True)]
        pins.append((body, box(tm.left, tm.center().y - 0.3, tm.right, tm.center().y + 0.3), "M1", True))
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

    # the resistors, one bank of rows lying along x; each end head leaves on a column of its own
    chains = [resistor_chain(devs, name) for name in GEN_RESISTORS]
    ends = sorted({net for steps in chains for net in (steps[0][1], steps[-1][2])})
    sides = len(ends) * COLUMN_PITCH_UM  # at most every end on one side
    length = max(rppd_length(canvas, d) for steps in chains for d, _, _ in steps)
    widths = {d.params["w"] for steps in chains for d, _, _ in steps}
    if len(widths) != 1:
        raise LayoutError(f"the generator's resistors must share one width, not {sorted(widths)}")
    # A chain's rows abut, their pSD, SalBlock and EXTBlock merged, since the kit's spacing rules of
    # 0.31 um and more would fail a little farther apart. Chains of unequal length keep Sal.b apart,
    # or one's SalBlock runs past the other's bare head poly (Sal.d).
    w = widths.pop() * 1e6
    pitch = snap(w + 2 * RPPD_PSD_UM)
    chain_pitch = snap(w + 2 * RPPD_BLOCK_UM + SAL_SPACE_UM)
    bank = draw_bank(canvas, top, [(steps, steps[-1][2]) for steps in chains], x + sides, y_n, pitch, chain_pitch)
    n_boxes.append(bank.bbox)
    mid = bank.bbox.center().x
    for left in (True, False):
        side = [(net, h) for net, h in bank.heads if (h.center().x < mid) == left]
        for k, (net, h) in enumerate(side):
            # the lowest head's column lies farthest out, so that no riser crosses another's strap
            reach = (len(side) - k - 0.5) * COLUMN_PITCH_UM
            xc = bank.bbox.left - reach if left else bank.bbox.right + reach
            land = box(xc - COLUMN_UM / 2, h.bottom, xc + COLUMN_UM / 2, h.top)
            n_boxes.append(canvas.rect(top, "M1", union([h, land])))
            pins.append((net, land, "M1", True))
    x = bank.bbox.right + sides + 1.0
    if abs(bank.bbox.width() - length) > 0.01:
        raise LayoutError(f"the generator's resistor bank is {bank.bbox.width():.2f} um wide, not {length:.2f}")

    # the channel: a track a net
    n_top = max(b.top for b in n_boxes)
    nets = sorted({net for net, *_ in pins} | {vdd} | {devs[name].nets[k] for name in pmos_row for k in (0, 1)})
    y_c0 = n_top + 1.0
    tracks_y = {net: y_c0 + k * TRACK_PITCH_UM for k, net in enumerate(nets)}
    y_c1 = y_c0 + len(nets) * TRACK_PITCH_UM

    # PMOS row above the channel, sources up to the ntap strip
    y_p = y_c1 + 1.2
    x = x_pmos_um + GATE_REACH_UM + 0.3
    p_placed = []
    for name in pmos_row:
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
    return Gen(bbox, tracks, ntap.bbox.right)


def rppd_length(canvas: Canvas, dev: Device) -> float:
    """An rppd's length with its heads, measured on a part that is dropped again."""
    probe = rppd(canvas, dev).cell
    length = probe.dbbox().height()
    canvas.ly.delete_cell(probe.cell_index())
    return length


def resistor_chain(devs: dict[str, Device], name: str) -> list[tuple[Device, str, str]]:
    """A generator resistor as its segments in series (name, or name1, name2, ...): (device, near
    net, far net) from its first net on."""
    if name in devs:
        return [(devs[name], devs[name].nets[0], devs[name].nets[1])]
    segments = []
    while f"{name}{len(segments) + 1}" in devs:
        segments.append(devs[f"{name}{len(segments) + 1}"])
    if not segments:
        raise LayoutError(f"the bias generator needs resistor {name} (or {name}1, {name}2, ...)")
    for a, b in zip(segments, segments[1:]):
        if a.nets[1] != b.nets[0]:
            raise LayoutError(f"{a.name} ends on {a.nets[1]} but {b.name} starts on {b.nets[0]}")
    return [(d, d.nets[0], d.nets[1]) for d in segments]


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


# The left edge, from x = 0: the enable path's VDD riser, the GPB and GNT risers over the bank's
# left heads, then the enable path itself.
X_VDD_LEFT_UM, X_GPB_UM, X_GNT_UM = 0.7, 1.8, 2.8
X_BANK_UM, X_CLUSTER_UM = 1.6, 3.6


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
