"""Writes the uwb_lna subcircuit from an operating point.

The device table (devices()) is the one list that both this writer and the layout
generator read, so the drawn devices and the schematic's cannot drift apart.
"""

from __future__ import annotations

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import kit as kitcards
from .oppoint import OperatingPoint, OpError, load

PINS = ("RFIN", "OUT", "EN", "VDD", "VSS")
GRID_M = 5e-9  # layout grid; every drawn length is a multiple of it
RPPD_SEGMENT_MAX_M = 20e-6  # longer rppd bodies are split into straight segments in series
L_SWITCH_M = 0.13e-6  # enable switches: shortest channel, least on-resistance
MIM_AREA_MAX_M2 = 5625e-12  # the kit's MIM.g: plate area of one cap_cmim


@dataclass(frozen=True)
class Device:
    name: str  # instance name without the X
    model: str  # the kit's subcircuit name
    nets: tuple[str, ...]  # in the kit subcircuit's pin order
    params: dict[str, float | int] = field(default_factory=dict)
    role: str = ""  # a few words for the netlist comment and the layout's grouping

    def line(self) -> str:
        ps = " ".join(f"{k}={_fmt(v)}" for k, v in self.params.items())
        return f"X{self.name} {' '.join(self.nets)} {self.model} {ps}".rstrip()


def _fmt(v: float | int) -> str:
    # every float parameter here is a length in metres
    return str(v) if isinstance(v, int) else f"{v * 1e6:.6g}u"


def _snap(x_m: float) -> float:
    return round(x_m / GRID_M) * GRID_M


def rppd_segments(r_ohm: float, w_m: float, card: kitcards.Rppd) -> tuple[int, float]:
    """Straight rppd segments in series for r_ohm: (count, drawn length of each)."""
    head = 2 * card.rz_ohm_m / w_m
    weff = w_m + card.dw_m
    for n in range(1, 200):
        l_m = (r_ohm / n - head) * weff / card.rsh_ohm
        if l_m <= 0:
            raise OpError(f"rppd of {r_ohm:g} ohm at w = {w_m:g} m: the heads alone exceed it")
        if l_m <= RPPD_SEGMENT_MAX_M:
            if l_m < 0.5e-6:
                raise OpError(f"rppd of {r_ohm:g} ohm at w = {w_m:g} m is shorter than 0.5 um")
            return n, _snap(l_m)
    raise OpError(f"rppd of {r_ohm:g} ohm needs more than 200 segments")


def rppd_ohm(n: int, l_m: float, w_m: float, card: kitcards.Rppd) -> float:
    return n * (card.rsh_ohm * l_m / (w_m + card.dw_m) + 2 * card.rz_ohm_m / w_m)


def cmim_side_m(c_f: float, card: kitcards.Cmim) -> float:
    """Side of a square cap_cmim of c_f (area and perimeter terms of the kit's card)."""
    a = card.c_area_f_per_um2
    p = 4 * card.c_perim_f_per_um
    side_um = (-p + math.sqrt(p * p + 4 * a * c_f)) / (2 * a)
    return _snap(side_um * 1e-6)


def _mos(name: str, model: str, d: str, g: str, s: str, b: str, w_m: float, l_m: float, ng: int,
         role: str) -> Device:
    wf = w_m / ng
    if abs(wf / 10e-9 - round(wf / 10e-9)) > 1e-6:
        raise OpError(f"{name}: finger width {wf:g} m is not a multiple of 10 nm")
    return Device(name, model, (d, g, s, b), {"w": _snap(w_m), "l": _snap(l_m), "ng": ng}, role)


def _res(name: str, a: str, b: str, r_ohm: float, w_m: float, card: kitcards.Rppd,
         role: str) -> list[Device]:
    n, l_m = rppd_segments(r_ohm, w_m, card)
    nodes = [a] + [f"{name}_{i}" for i in range(1, n)] + [b]
    suffix = (lambda i: f"{name}{i + 1}") if n > 1 else (lambda i: name)
    return [Device(suffix(i), "rppd", (nodes[i], nodes[i + 1], "VSS"),
                   {"w": _snap(w_m), "l": l_m, "b": 0}, role) for i in range(n)]


def _cap(name: str, top: str, bottom: str, c_f: float, card: kitcards.Cmim, role: str) -> list[Device]:
    """Equal square cap_cmim in parallel, as few as MIM.g's area allows: C1 alone, or C1A, C1B..."""
    for n in range(1, 27):
        s = cmim_side_m(c_f / n, card)
        if s * s <= MIM_AREA_MAX_M2:
            names = [name] if n == 1 else [name + chr(ord("A") + i) for i in range(n)]
            return [Device(k, "cap_cmim", (top, bottom), {"w": s, "l": s}, role) for k in names]
    raise OpError(f"{name}: {c_f:g} F needs more than 26 cap_cmim of MIM.g's area")


def devices(op: OperatingPoint) -> list[Device]:
    """Every device of the block, in the kit's terms, from the operating point."""
    c, b = op.core, op.bias
    rcard = kitcards.rppd("res_typ", op.kit)
    ccard = kitcards.cmim("cap_typ", op.kit)
    body_n, body_p = {"source": ("X", "X"), "ac": ("BODY", "BODY"), "fbb": ("BN", "BP")}[c.body]
    out: list[Device] = [
        *_cap("C1", "RFIN", "X", c.c_1_f, ccard, "input coupling"),
        _mos("MN", "sg13_lv_nmos", "OUT", "GN", "X", body_n, c.w_n_m, c.l_m, c.ng_n,
             "core NMOS, isolated p-well"),
        _mos("MP", "sg13_lv_pmos", "DP", "GP", "X", body_p, c.w_p_m, c.l_m, c.ng_p,
             "core PMOS, own n-well"),
        *_res("RN", "VDD", "OUT", c.r_load_ohm, c.w_r_load_m, rcard, "load of MN"),
        *_res("RP", "DP", "VSS", c.r_load_ohm, c.w_r_load_m, rcard, "load of MP"),
        *_cap("CC", "OUT", "DP", c.c_c_f, ccard, "ties the drains for AC"),
    ]
    if c.body == "ac":
        out += [
            *_res("RB", "X", "BODY", c.r_body_ohm, b.w_r_divider_m, rcard, "holds the wells at X's DC"),
            *_cap("CB", "BODY", "VSS", c.c_body_f, ccard, "AC-grounds the wells"),
        ]
    if c.body == "fbb":
        if b.kind != "generator":
            raise OpError("body 'fbb' needs the bias generator, whose reference sets the wells")
        out += [
            *_res("RWN", "BN", "X", c.v_well_n_v / GEN_WELL_COPY_A, b.w_r_divider_m, rcard,
                  "Mn's well feed from X"),
            *_cap("CWN", "BN", "VSS", c.c_body_f, ccard, "AC-grounds Mn's well"),
            *_res("RWP", "X", "BP", c.v_well_p_v / GEN_WELL_COPY_A, b.w_r_divider_m, rcard,
                  "Mp's well feed from X"),
            *_cap("CWP", "BP", "VSS", c.c_body_f, ccard, "AC-grounds Mp's well"),
        ]
    out += bias_dividers(op, rcard) if b.kind == "dividers" else bias_generator(op, rcard)
    out += [
        _mos("MDN", "sg13_lv_nmos", "VSS", "GN", "VSS", "VSS", b.w_dec_n_m, b.l_dec_m, b.ng_dec_n,
             "GN decoupling, gate capacitor"),
        _mos("MDP", "sg13_lv_pmos", "VDD", "GP", "VDD", "VDD", b.w_dec_p_m, b.l_dec_m, b.ng_dec_p,
             "GP decoupling, gate capacitor"),
        _mos("MI1N", "sg13_lv_nmos", "ENB", "EN", "VSS", "VSS", b.w_inv_n_m, b.l_inv_m, 1, "EN inverter"),
        _mos("MI1P", "sg13_lv_pmos", "ENB", "EN", "VDD", "VDD", b.w_inv_p_m, b.l_inv_m, 1, "EN inverter"),
        _mos("MI2N", "sg13_lv_nmos", "ENP", "ENB", "VSS", "VSS", b.w_inv_n_m, b.l_inv_m, 1, "EN inverter"),
        _mos("MI2P", "sg13_lv_pmos", "ENP", "ENB", "VDD", "VDD", b.w_inv_p_m, b.l_inv_m, 1, "EN inverter"),
    ]
    return out


def bias_dividers(op: OperatingPoint, rcard: kitcards.Rppd) -> list[Device]:
    """First-cut gate bias: two EN-gated rppd dividers. GN's has its switch at the head, GP's
    at the foot, so that with EN low GN falls to VSS and GP rises to VDD with no DC path."""
    b = op.bias
    r_div = op.vdd_v / b.i_divider_a
    r_gn_foot = b.v_gn_v / b.i_divider_a
    r_gn_head = r_div - r_gn_foot - b.r_on_switch_ohm
    r_gp_foot = b.v_gp_v / b.i_divider_a - b.r_on_switch_ohm
    r_gp_head = r_div - b.v_gp_v / b.i_divider_a
    for name, r in (("RGNT", r_gn_head), ("RGPB", r_gp_foot)):
        if r <= 0:
            raise OpError(f"{name}: the divider leg ({r:g} ohm) is smaller than the switch's r_on_switch_ohm")
    return [
        _mos("MSWN", "sg13_lv_pmos", "GNT", "ENB", "VDD", "VDD", b.w_switch_p_m, L_SWITCH_M,
             _fingers(b.w_switch_p_m), "GN divider switch (on with EN high)"),
        *_res("RGNT", "GNT", "GN", r_gn_head, b.w_r_divider_m, rcard, "GN divider head"),
        *_res("RGNB", "GN", "VSS", r_gn_foot, b.w_r_divider_m, rcard, "GN divider foot"),
        *_res("RGPT", "VDD", "GP", r_gp_head, b.w_r_divider_m, rcard, "GP divider head"),
        *_res("RGPB", "GP", "GPB", r_gp_foot, b.w_r_divider_m, rcard, "GP divider foot"),
        _mos("MSWP", "sg13_lv_nmos", "GPB", "ENP", "VSS", "VSS", b.w_switch_n_m, L_SWITCH_M,
             _fingers(b.w_switch_n_m), "GP divider switch (on with EN high)"),
    ]


# the bias generator
GEN_L_M = 0.5e-6  # reference, mirrors and loop: long enough that DIBL leaves the mirrors alone
GEN_R_REF_OHM = 6000.0  # beta multiplier: about 14 uA at tt
GEN_I_REF_A = 13.86e-6  # MR1's current at tt on the schematic (tests/test_netlist.py holds it within 3%)
GEN_MIRROR = 2  # MK copies the reference at 2:1 into the replica
# MWN's and MWP's copy of the reference at tt on the schematic: 0.92 of MR1's, as the copies sit
# at about half MR4's and MR1's VDS (tests/test_netlist.py holds it within 3%)
GEN_WELL_COPY_A = 12.97e-6
GEN_R_CLAMP_OHM = 48000.0  # the limit about half MK's current at tt
GEN_I_LIMIT_A = 14.2e-6  # MLB's current at tt on the schematic (tests/test_op_current.py)
GEN_PULL_OVER_ERROR = 5  # MC1 and MC2 are each 5 x the error diode MD


def bias_generator(op: OperatingPoint, rcard: kitcards.Rppd) -> list[Device]:
    """The gate bias that holds the core's gm against rppd over process and temperature.

    A beta multiplier on rppd (MR1..MR4, RREF) sets a current; a replica of the stack (MQN, MQP,
    RQ) carries its copy, and the difference at DQP drives MC1 and MC2, which pull current
    through RTOP from VDD to make GN and, mirrored by MM1 and MM2, through RBOT to VSS to make GP.
    So both gates come within tens of mV of their rails and move together when the replica
    needs a smaller span. MU1..MU4 start the reference from its zero state; with EN low the
    reference, the loop and the tops are cut, GN is pulled to VSS and GP to VDD."""
    b, c = op.bias, op.core
    L = GEN_L_M
    # the replica, in wells of its own on its X, carries GEN_MIRROR x the reference: 1:ratio
    ratio = c.i_core_a / (GEN_MIRROR * GEN_I_REF_A)
    w_qn = round(c.w_n_m / ratio / 10e-9) * 10e-9
    w_qp = round(c.w_p_m / ratio / 10e-9) * 10e-9
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    # with forward body bias the replica sits in the core's wells, XQ being a copy of X
    wells = ("BN", "BP") if c.body == "fbb" else ("XQ", "XQ")
    offsets = []
    if c.body == "fbb":
        offsets = [
            _mos("MWN", p, "BN", "PR", "VDD", "VDD", 8e-6, L, 2, "Mn's well offset, the reference's copy"),
            _mos("MWP", n, "BP", "NR", "VSS", "VSS", 4e-6, L, 1, "Mp's well offset, the reference's copy"),
        ]
    return offsets + [
        # reference
        _mos("MR1", n, "NR", "NR", "VSS", "VSS", 4e-6, L, 1, "reference, beta multiplier"),
        _mos("MR2", n, "PR", "NR", "NS", "VSS", 16e-6, L, 4, "reference, beta multiplier"),
        *_res("RREF", "NS", "VSS", GEN_R_REF_OHM, b.w_r_divider_m, rcard, "reference resistor"),
        _mos("MR3", p, "NR", "PR", "VDD", "VDD", 8e-6, L, 2, "reference, beta multiplier"),
        _mos("MR4", p, "PR", "PR", "VDD", "VDD", 8e-6, L, 2, "reference, beta multiplier"),
        # start-up, static
        _mos("MU1", p, "SU", "ENB", "VDD", "VDD", 1e-6, 10e-6, 1, "start-up: weak pull-up"),
        _mos("MU2", n, "SU", "NR", "VSS", "VSS", 4e-6, L, 1, "start-up: off once running"),
        _mos("MU3", n, "PR", "SU", "VSS", "VSS", 1e-6, L, 1, "start-up: injects into PR"),
        _mos("MU4", n, "SU", "ENB", "VSS", "VSS", 1e-6, L_SWITCH_M, 1, "start-up: held off"),
        # reference cut with EN low
        _mos("ME1", p, "PR", "ENP", "VDD", "VDD", 1e-6, L_SWITCH_M, 1, "reference enable"),
        _mos("ME2", n, "NR", "ENB", "VSS", "VSS", 1e-6, L_SWITCH_M, 1, "reference enable"),
        # replica of the stack
        *_res("RQ", "VDD", "DQN", c.r_load_ohm * ratio, b.w_r_divider_m, rcard, "replica load"),
        _mos("MQN", n, "DQN", "GN", "XQ", wells[0], w_qn, c.l_m, 1, "replica of the stack"),
        _mos("MQP", p, "DQP", "GP", "XQ", wells[1], w_qp, c.l_m, 1, "replica of the stack"),
        # clamp on I R: a limit (VDD - VGS) / RK beside the reference; the reference's excess
        # over it, compared at half MK's current and mirrored up 2:1 by MLE, is pushed into DQP,
        # so the replica carries the lesser of the two
        _mos("MSK", p, "LS", "ENB", "VDD", "VDD", 2e-6, L_SWITCH_M, 1, "clamp: limit enable"),
        *_res("RK", "LS", "LK", GEN_R_CLAMP_OHM, b.w_r_divider_m, rcard, "clamp: limit resistor"),
        _mos("MKD", n, "LK", "LK", "VSS", "VSS", 4e-6, L, 1, "clamp: limit diode"),
        _mos("MLA", p, "LD", "PR", "VDD", "VDD", 8e-6, L, 2, "clamp: the reference's copy"),
        _mos("MLB", n, "LD", "LK", "VSS", "VSS", 4e-6, L, 1, "clamp: the limit's copy"),
        _mos("MLD", n, "LD", "LD", "VSS", "VSS", 4e-6, L, 1, "clamp: excess diode"),
        _mos("MLE", n, "LM", "LD", "VSS", "VSS", 8e-6, L, 2, "clamp: excess copy"),
        _mos("MLF", p, "LM", "LM", "VDD", "VDD", 8e-6, L, 2, "clamp: excess mirror"),
        _mos("MLG", p, "DQP", "LM", "VDD", "VDD", 8e-6, L, 2, "clamp: excess into DQP"),
        # error node and the loop
        _mos("MK", n, "DQP", "NR", "VSS", "VSS", 8e-6, L, 2, "loop: the reference's copy"),
        _mos("MST", p, "DQP", "PR", "VDD", "VDD", 2.4e-6, L, 1, "loop: standing current"),
        _mos("MD", n, "DQP", "DQP", "VSS", "VSS", 2e-6, L, 1, "loop: error diode"),
        _mos("MC1", n, "GN", "DQP", "VSS", "VSS", GEN_PULL_OVER_ERROR * 2e-6, L, 5, "loop: GN's pull"),
        _mos("MC2", n, "PM", "DQP", "VSS", "VSS", GEN_PULL_OVER_ERROR * 2e-6, L, 5, "loop: GP's pull"),
        _mos("MM1", p, "PM", "PM", "VDD", "VDD", 4e-6, L, 1, "loop: GP's mirror"),
        _mos("MM2", p, "GP", "PM", "VDD", "VDD", 4e-6, L, 1, "loop: GP's mirror"),
        # gate tops and the enable switches
        _mos("MSWN", p, "GNT", "ENB", "VDD", "VDD", b.w_switch_p_m, L_SWITCH_M,
             _fingers(b.w_switch_p_m), "GN top switch (on with EN high)"),
        *_res("RTOP", "GNT", "GN", b.r_top_ohm, b.w_r_divider_m, rcard, "GN top"),
        *_res("RBOT", "GP", "GPB", b.r_top_ohm, b.w_r_divider_m, rcard, "GP foot"),
        _mos("MSWP", n, "GPB", "ENP", "VSS", "VSS", b.w_switch_n_m, L_SWITCH_M,
             _fingers(b.w_switch_n_m), "GP foot switch, the enable switch (on with EN high)"),
        # EN low: GN to VSS, GP to VDD
        _mos("MPN", n, "GN", "ENB", "VSS", "VSS", 1e-6, L_SWITCH_M, 1, "GN pull-down with EN low"),
        _mos("MPP", p, "GP", "ENP", "VDD", "VDD", 2e-6, L_SWITCH_M, 1, "GP pull-up with EN low"),
    ]


def _fingers(w_m: float) -> int:
    # switches: fingers of at most 5 um
    return max(1, math.ceil(w_m / 5e-6 - 1e-9))


BIAS_NOTE = {
    "dividers": ["* Bias: first cut, two EN-gated rppd dividers for GN and GP with their own switches",
                 "* and inverters."],
    "generator": ["* Bias: a beta multiplier on rppd and a replica of the stack set GN and GP through",
                  "* their top resistors; static start-up; EN through two inverters, MSWP the",
                  "* enable switch."],
}


def spice(op: OperatingPoint, source: str) -> str:
    devs = devices(op)
    lines = [
        "* uwb_lna: duty-cycled stacked common-gate LNA, IHP SG13G2 lv devices, 1.2 V",
        f"* Generated by src/semblance/netlist.py from {source}; do not edit: edit the",
        "* operating point and run `make views`.",
        *BIAS_NOTE[op.bias.kind],
        f"* Pins: {' '.join(PINS)}",
        f".subckt uwb_lna {' '.join(PINS)}",
    ]
    role = None
    for d in devs:
        if d.role != role:
            lines.append(f"* {d.role}")
            role = d.role
        lines.append(d.line())
    lines += [".ends uwb_lna", ""]
    return "\n".join(lines)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="semblance-netlist", description=__doc__)
    ap.add_argument("op", help="operating-point TOML")
    ap.add_argument("-o", "--out", default="build/cells/uwb_lna.spice")
    a = ap.parse_args(argv)
    try:
        op = load(a.op)
        text = spice(op, a.op)
    except (OpError, kitcards.KitError) as e:
        print(f"netlist: {e}", file=sys.stderr)
        return 1
    out = Path(a.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"netlist: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
