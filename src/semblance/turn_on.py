"""Turn-on time of the bias generator after EN rises, at every corner.

With EN low GN sits at VSS and GP at VDD. When EN rises, each gate's top switch (MSWN for GN,
MSWP for GP) and its top resistor carry the current that charges the gate's decoupling. While
the switch limits that current, the gate slews at I_ch / C_dec; then the loop, which holds the
gate at I R_top, settles it with the time constant R_top C_dec. With forward body bias each
well also starts at X and charges towards its offset through its feed, V_off (1 - exp(-t / R_w
C_w)), because the reference's copy is a current source into it. t_on is the later of the
gates' time and the wells' time, each to come within the error that costs 1 dB of gain. The
reference's own start is left out.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from semblance import ekv, kit as kitcards, model, netlist, oppoint, optimise, request
from semblance.netlist import Device
from semblance.oppoint import OperatingPoint

ROOT = Path(__file__).resolve().parents[2]
ENABLE_SWITCH = "MSWP"  # the named enable switch: GP's, the slower gate
GATES = {"GN": ("MSWN", "MDN"), "GP": (ENABLE_SWITCH, "MDP")}  # gate: top switch, decoupling
WELLS = {"BN": ("RWN", "CWN"), "BP": ("RWP", "CWP")}  # well: feed from X, decoupling
BAND_DB = 1.0
BISECTIONS = 40


class TurnOnError(ValueError):
    """A point or device table the estimate cannot read."""


def t_on_s(c_dec_f: float, dv_v: float, rest_v: float, i_sat_a: float, r_top_ohm: float,
           band_v: float) -> float:
    """C_dec dV / I_ch while the switch's saturation current limits the charge, then the
    R_top C_dec tail into the band. Until the gate nears its place the loop holds its own pull
    off, so the gate runs towards the far rail: dV is the swing to the gate's place, rest_v the
    place's distance from that rail."""
    for name, value in (("C_dec", c_dec_f), ("dV", dv_v), ("I_sat", i_sat_a), ("R_top", r_top_ohm),
                        ("band", band_v)):
        if not math.isfinite(value) or value <= 0:
            raise TurnOnError(f"{name} = {value!r} must be a positive number")
    if not math.isfinite(rest_v) or rest_v < 0:
        raise TurnOnError(f"rest = {rest_v!r} must be a number at least 0")
    start, end = dv_v + rest_v, rest_v + band_v  # from the far rail
    if end >= start:
        return 0.0
    # the switch limits while the resistor could pass more than it
    knee = min(start, i_sat_a * r_top_ohm)
    slew = c_dec_f * (start - knee) / i_sat_a
    tail = r_top_ohm * c_dec_f * math.log(knee / end) if knee > end else 0.0
    return slew + tail


def c_gate_f_per_m2(corner: optimise.Corner, model: str) -> float:
    """A gate capacitor's capacitance per area, channel tied at both ends and strongly inverted:
    the fitted Cgs line (x1 + x2 cint) at cint = 1, at the longest extracted length."""
    table = corner.nmos if model == "sg13_lv_nmos" else corner.pmos
    if not table:
        raise TurnOnError(f"no {model} at {corner.name} in the parameters")
    e = table[max(table)]
    return float(e["x1_f_per_m2"]) + float(e["x2_f_per_m2"])


def i_sat_a(dev: Device, corner: optimise.Corner, vdd_v: float) -> float:
    """A switch's saturation current with its gate at the rail, by EKV at its own length."""
    w, l_m = float(dev.params["w"]), float(dev.params["l"])
    e = optimise._entry(corner, dev.model, l_m)
    u_t = ekv.thermal_voltage_v(corner.temp_c)
    vt0 = float(e["vt0_at_vds_v"][-1])
    ic = float(ekv.ic_of_vgs(vdd_v - vt0, 0.0, float(e["n"]), u_t, float(e["lambda_c"])))
    return ic * ekv.ispec_a(w, l_m, float(e["ispec_sq_a"]))


def band_v(points: optimise.Points, corner: optimise.Corner, req, allowances: optimise.Allowances,
           gate: str, gates_v: tuple[float, float]) -> float:
    """The error of one gate, towards its off rail, that costs BAND_DB of least gain with the
    other gate in place (the gates held, as the replica holds them)."""
    def gain(offset: float) -> float:
        v_gn, v_gp = gates_v
        if gate == "GN":
            v_gn -= offset
        else:
            v_gp += offset
        held = replace(points, v_gn_v=np.array([v_gn]), v_gp_v=np.array([v_gp]))
        return float(optimise.evaluate(held, corner, "held_gates", req, allowances)["gain_min_db"][0])

    target = gain(0.0) - BAND_DB
    lo, hi = 0.0, 0.3
    if gain(hi) > target:
        raise TurnOnError(f"{gate} 0.3 V off its place costs under {BAND_DB} dB at {corner.name}")
    for _ in range(BISECTIONS):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if gain(mid) > target else (lo, mid)
    return (lo + hi) / 2


def well_time_s(r_feed_ohm: float, c_well_f: float, share: float) -> float:
    """Time for a well that starts at X to reach share of its offset: -R_w C_w ln(1 - share)."""
    for name, value in (("R_w", r_feed_ohm), ("C_w", c_well_f)):
        if not math.isfinite(value) or value <= 0:
            raise TurnOnError(f"{name} = {value!r} must be a positive number")
    if not math.isfinite(share) or not 0 <= share < 1:
        raise TurnOnError(f"share = {share!r} must lie in [0, 1)")
    return -r_feed_ohm * c_well_f * math.log1p(-share)


def wells_time_s(gain_db, wells: tuple[tuple[float, float], ...], target_db: float) -> float:
    """The time at which the wells, (R_w, C_w) each and charging together, bring the least gain
    up to target_db. gain_db takes each well's share of its offset."""
    slower = max(wells, key=lambda w: w[0] * w[1])

    def at(share: float) -> float:
        t = well_time_s(*slower, share)
        return gain_db(*(-math.expm1(-t / (r * c)) for r, c in wells))

    if at(0.0) >= target_db:
        return 0.0
    lo, hi = 0.0, 1 - 1e-9
    if at(hi) < target_db:
        raise TurnOnError("the wells never bring the gain within the band")
    for _ in range(BISECTIONS):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if at(mid) < target_db else (lo, mid)
    return well_time_s(*slower, (lo + hi) / 2)


@dataclass(frozen=True)
class WellTurnOn:
    well: str
    feed: str
    r_feed_ohm: float
    c_well_f: float  # the decap, the core device's junctions and the wells' wiring
    offset_v: float  # at the corner, PTAT
    share: float  # of the offset at the wells' time
    t_on_s: float


def _feed_ohm(devs: dict[str, Device], name: str, card: kitcards.Rppd) -> float:
    # RWN alone or its segments RWN1, RWN2...
    segments = [d for key, d in devs.items() if key == name or (key.startswith(name) and key[len(name):].isdigit())]
    if not segments:
        raise TurnOnError(f"the device table has no {name}: a forward-biased well needs its feed from X")
    return sum(netlist.rppd_ohm(1, float(d.params["l"]), float(d.params["w"]), card) for d in segments)


def _decap_f(devs: dict[str, Device], name: str, card: kitcards.Cmim) -> float:
    # CWN alone or its plates CWNA, CWNB...
    plates = [d for key, d in devs.items()
              if key == name or (key.startswith(name) and len(key) == len(name) + 1 and key[-1].isupper())]
    if not plates:
        raise TurnOnError(f"the device table has no {name}: a forward-biased well needs its decoupling")
    total = 0.0
    for d in plates:
        w_um, l_um = float(d.params["w"]) * 1e6, float(d.params["l"]) * 1e6
        total += card.c_area_f_per_um2 * w_um * l_um + card.c_perim_f_per_um * 2 * (w_um + l_um)
    return total


def wells_at_corner(op: OperatingPoint, corner: optimise.Corner, req, allowances: optimise.Allowances,
                    points: optimise.Points, gates_v: tuple[float, float]) -> list[WellTurnOn]:
    """Both wells' charge after EN at one corner, the stack's current held by the loop, as one
    time."""
    devs = {d.name: d for d in netlist.devices(op)}
    rcard = kitcards.rppd("res_typ", op.kit)
    ccard = kitcards.cmim("cap_typ", op.kit)
    mn, mp = model.devices(points, corner)
    junctions = (sum(mn.junctions_f(points.w_n_m, points.ng_n))[0],
                 sum(mp.junctions_f(points.w_p_m, points.ng_p))[0])
    parts = []
    for (well, (feed, decap)), junction_f in zip(WELLS.items(), junctions):
        r_feed = _feed_ohm(devs, feed, rcard) * corner.r_scale
        c_well = _decap_f(devs, decap, ccard) * corner.c_scale + float(junction_f) + allowances.body_wiring_f
        parts.append((well, feed, r_feed, c_well))
    held = replace(points, v_gn_v=np.array([gates_v[0]]), v_gp_v=np.array([gates_v[1]]))
    settled = optimise.evaluate(held, corner, "held_gates", req, allowances)["i_core_a"]

    # The replica sits in the same wells, so the loop moves the gates to hold the stack's
    # current while the wells charge; only gm/ID, gmb and gds follow the wells.
    def gain(share_n: float, share_p: float) -> float:
        charged = replace(held, i_tt_a=np.asarray(settled), well_share_n=share_n,
                          well_share_p=share_p)
        return float(optimise.evaluate(charged, corner, "held_current", req, allowances)["gain_min_db"][0])

    t = wells_time_s(gain, tuple((r, c) for _, _, r, c in parts), gain(1.0, 1.0) - BAND_DB)
    offsets = (model.well_offset_v(points.vbs_n_v, corner), model.well_offset_v(points.vbs_p_v, corner))
    return [WellTurnOn(well, feed, r, c, offset, -math.expm1(-t / (r * c)), t)
            for (well, feed, r, c), offset in zip(parts, offsets)]


@dataclass(frozen=True)
class GateTurnOn:
    gate: str
    switch: str
    c_dec_f: float
    dv_v: float
    rest_v: float
    i_sat_a: float
    i_ch_a: float  # the current at the start of the swing
    r_top_ohm: float
    band_v: float
    t_on_s: float


def _device(devs: dict[str, Device], name: str) -> Device:
    if name not in devs:
        raise TurnOnError(f"the device table has no {name}: only the bias generator has top switches")
    return devs[name]


@dataclass(frozen=True)
class CornerTurnOn:
    gates: list[GateTurnOn]
    wells: list[WellTurnOn]  # empty unless the wells are forward-biased

    @property
    def t_on_s(self) -> float:
        return max(p.t_on_s for p in [*self.gates, *self.wells])


def at_corner(op: OperatingPoint, corner: optimise.Corner, req, allowances: optimise.Allowances,
              points: optimise.Points) -> CornerTurnOn:
    """Both gates' and both wells' turn-on at one corner, gates where the built law puts them."""
    if op.bias.kind != "generator" or op.bias.r_top_ohm is None:
        raise TurnOnError(f"bias kind '{op.bias.kind}' has no top resistors to estimate")
    devs = {d.name: d for d in netlist.devices(op)}
    vdd = req.supply.vdd_v
    got = optimise.evaluate(points, corner, optimise.BIAS_LAW[op.bias.kind], req, allowances)
    gates_v = (float(got["v_gn_v"][0]), float(got["v_gp_v"][0]))
    r_top = op.bias.r_top_ohm * corner.r_scale
    out = []
    for gate, (switch_name, decap_name) in GATES.items():
        switch, decap = _device(devs, switch_name), _device(devs, decap_name)
        area = float(decap.params["w"]) * float(decap.params["l"])
        c_dec = c_gate_f_per_m2(corner, decap.model) * area
        # a gate the law wants past its rail stops at the rail
        dv = min(gates_v[0], vdd) if gate == "GN" else vdd - max(gates_v[1], 0.0)
        rest = vdd - dv
        i_sat = i_sat_a(switch, corner, vdd)
        band = band_v(points, corner, req, allowances, gate, gates_v)
        out.append(GateTurnOn(gate, switch_name, c_dec, dv, rest, i_sat, min(i_sat, vdd / r_top),
                              r_top, band, t_on_s(c_dec, dv, rest, i_sat, r_top, band)))
    wells = wells_at_corner(op, corner, req, allowances, points, gates_v) if op.core.body == "fbb" else []
    return CornerTurnOn(out, wells)


def estimate(op: OperatingPoint, req, params: ekv.Params,
             allowances: optimise.Allowances) -> dict[str, CornerTurnOn]:
    """Each corner of the request (crossings included) to its gates' and wells' turn-on."""
    cs = optimise.corners(params, req)
    tt = next((c for c in cs if c.name == "tt"), None)
    if tt is None:
        raise TurnOnError("the request has no tt corner")
    points = optimise.built_at(op, tt, req, allowances)
    return {c.name: at_corner(op, c, req, allowances, points) for c in cs}


def report(found: dict[str, CornerTurnOn]) -> str:
    lines = [f"{'corner':<20} {'gate':<4} {'switch':<6} {'C_dec pF':>8} {'dV V':>6} {'I_sat uA':>9} "
             f"{'I_ch uA':>8} {'R_top':>6} {'band mV':>7} {'t_on ns':>7}"]
    for name, part in found.items():
        for g in part.gates:
            lines.append(f"{name:<20} {g.gate:<4} {g.switch:<6} {g.c_dec_f * 1e12:8.3f} {g.dv_v:6.3f} "
                         f"{g.i_sat_a * 1e6:9.1f} {g.i_ch_a * 1e6:8.1f} {g.r_top_ohm:6.0f} "
                         f"{g.band_v * 1e3:7.1f} {g.t_on_s * 1e9:7.2f}")
    if any(part.wells for part in found.values()):
        lines += ["", f"{'corner':<20} {'well':<4} {'feed':<4} {'R_w kohm':>8} {'C_w pF':>6} {'tau ns':>6} "
                  f"{'V_off mV':>8} {'share':>5} {'t_on ns':>7}"]
        for name, part in found.items():
            for w in part.wells:
                lines.append(f"{name:<20} {w.well:<4} {w.feed:<4} {w.r_feed_ohm / 1e3:8.2f} "
                             f"{w.c_well_f * 1e12:6.3f} {w.r_feed_ohm * w.c_well_f * 1e9:6.1f} "
                             f"{w.offset_v * 1e3:8.1f} {w.share:5.3f} {w.t_on_s * 1e9:7.2f}")
        lines.append("")
    for name, part in found.items():
        lines.append(f"t_on_{name}_ns = {part.t_on_s * 1e9:.2f}")
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="semblance-turn-on", description=__doc__.split("\n")[0])
    ap.add_argument("op", nargs="?", default=str(ROOT / "designs" / "uwb_lna.op.toml"))
    ap.add_argument("--request", default=str(ROOT / "designs" / "uwb_tag.toml"))
    a = ap.parse_args(argv)
    try:
        op = oppoint.load(a.op)
        found = estimate(op, request.load(a.request), ekv.load(optimise.PARAMS),
                         optimise.load_allowances())
    except (TurnOnError, oppoint.OpError, optimise.DesignError, ekv.ParamsError) as e:
        print(f"turn-on: {e}", file=sys.stderr)
        return 1
    print(report(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
