"""Layout allowances of uwb_lna per unit of device width and capacitance, fitted to the
netlist that signoff extracts from the layout with wiring R and C."""

from __future__ import annotations

import hashlib
import math
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import extract
from .oppoint import OperatingPoint

ROOT = Path(__file__).resolve().parents[2]

MODELS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "rppd": 3, "cap_cmim": 2}

_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.I)
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


# wiring paths whose thermal noise the design map adds; X and the wells have theirs already
WIRING_NOISE = ("gn_ohm", "gp_ohm", "vss_rp_ohm", "vss_gn_decap_ohm", "vss_body_ohm", "vdd_rn_ohm",
                "vdd_gp_decap_ohm", "out_ohm", "out_pin_ohm", "dp_ohm")


class AllowanceError(ValueError):
    """An extracted netlist that cannot give the allowances: the message names the file and line,
    or the device or net that is missing."""


@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple[str, ...]
    model: str
    w_m: float


@dataclass(frozen=True)
class Wire:
    name: str
    a: str
    b: str
    value: float  # ohm for Rw, F for Cw


@dataclass(frozen=True)
class Extracted:
    path: Path
    devices: tuple[Device, ...]
    resistors: tuple[Wire, ...]
    capacitors: tuple[Wire, ...]


@dataclass(frozen=True)
class Well:
    net: str  # body, or bn and bp under forward body bias
    feed_name: str  # XRB, RWN, RWP
    feed: tuple[Device, ...]  # the rppd from X, one device or its segments from the well end
    bulks: frozenset[str]  # the pair's finger bulks in this well

    @property
    def feed_end(self) -> set[str]:
        return {p for p in self.feed[0].nodes[:2] if net_of(p) == self.net}


@dataclass(frozen=True)
class CoreDevices:
    mn: tuple[Device, ...]  # one device a finger
    mp: tuple[Device, ...]
    c1: tuple[Device, ...]  # one or more in parallel (MIM.g bounds one plate's area)
    cc: Device
    wells: tuple[Well, ...]  # BODY alone (ac), or BN and BP (fbb)

    @property
    def body(self) -> str:
        return "fbb" if self.wells[0].net == "bn" else "ac"

    @property
    def rb(self) -> Device:
        if self.body != "ac" or len(self.wells[0].feed) != 1:
            raise AllowanceError("no single XRB: the wells are fed by "
                                 + ", ".join(w.feed_name for w in self.wells))
        return self.wells[0].feed[0]


def net_of(piece: str) -> str:
    return piece.split("__")[0].lower()


def _positive(text: str, where: str) -> float:
    m = _NUMBER.fullmatch(text)
    if not m:
        raise AllowanceError(f"{where}: '{text}' is not a number")
    value = float(m.group(1)) * _SCALE.get((m.group(2) or "").lower(), 1.0)
    if not math.isfinite(value) or value <= 0:
        raise AllowanceError(f"{where}: '{text}' is not a positive number")
    return value


def _device(tokens: list[str], where: str) -> Device:
    positional = [t for t in tokens if "=" not in t]
    params = [t for t in tokens if "=" in t]
    if tokens[:len(positional)] != positional or len(positional) < 2:
        raise AllowanceError(f"{where}: not a device line (X<k> nodes... model key=value...)")
    model = positional[-1]
    if model not in MODELS:
        raise AllowanceError(f"{where}: unknown model '{model}'")
    nodes = tuple(positional[1:-1])
    if len(nodes) != MODELS[model]:
        raise AllowanceError(f"{where}: {model} takes {MODELS[model]} nodes, not {len(nodes)}")
    values: dict[str, str] = {}
    for p in params:
        key, _, value = p.partition("=")
        if not key or not value:
            raise AllowanceError(f"{where}: '{p}' is not key=value")
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise AllowanceError(f"{where}: {model} has no {key}=")
        _positive(values[key], where)
    return Device(tokens[0], nodes, model, _positive(values["w"], where))


def read(path: str | Path) -> Extracted:
    """The devices and wiring of an extracted netlist; any line it cannot place raises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise AllowanceError(f"{path}: no such netlist") from None
    devices: list[Device] = []
    resistors: list[Wire] = []
    capacitors: list[Wire] = []
    state = "before"
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0]
        if head.lower() == ".subckt":
            if state != "before" or len(tokens) < 2:
                raise AllowanceError(f"{where}: a second or empty .subckt")
            state = "inside"
            continue
        if head.lower() == ".ends":
            if state != "inside":
                raise AllowanceError(f"{where}: .ends without .subckt")
            state = "after"
            continue
        if state != "inside":
            raise AllowanceError(f"{where}: '{head}' outside .subckt ... .ends")

        if re.fullmatch(r"Rfloat\d+", head) and len(tokens) == 4 and tokens[2] == "0":
            _positive(tokens[3], where)
        elif re.fullmatch(r"[RC]w\d+", head) and len(tokens) == 4:
            wire = Wire(head, tokens[1], tokens[2], _positive(tokens[3], where))
            (resistors if head[0] == "R" else capacitors).append(wire)
        elif re.fullmatch(r"X\w+", head):
            devices.append(_device(tokens, where))
        else:
            raise AllowanceError(f"{where}: a line of unknown form ('{head}')")

    last = f"{path}:{max(len(lines), 1)}"
    if state != "after":
        raise AllowanceError(f"{last}: no .subckt ... .ends")
    if not resistors or not capacitors:
        raise AllowanceError(f"{last}: no wiring R or C (Rw, Cw): was it extracted with "
                             "parasitics = \"rc\"?")
    return Extracted(path, tuple(devices), tuple(resistors), tuple(capacitors))


def node_capacitance(extracted: Extracted, net: str) -> tuple[float, dict[str, float]]:
    """A net's wiring capacitance to other nets, in all and by the other net."""
    net = net.lower()
    split: dict[str, float] = defaultdict(float)
    for c in extracted.capacitors:
        a, b = net_of(c.a), net_of(c.b)
        if a == b:
            continue
        if a == net:
            split[b] += c.value
        elif b == net:
            split[a] += c.value
    if not split:
        raise AllowanceError(f"{extracted.path}: no wiring capacitance on {net} (is the net there?)")
    return sum(split.values()), dict(split)


def resistance(extracted: Extracted, net: str, first: set[str], second: set[str]) -> float:
    """Effective resistance of a net's Rw between two sets of its pieces, each set shorted."""
    net = net.lower()
    if not first or not second:
        raise AllowanceError(f"{extracted.path}: an empty piece set on net {net}")
    for piece in first | second:
        if net_of(piece) != net:
            raise AllowanceError(f"{extracted.path}: {piece} is not a piece of net {net}")
    if first & second:
        return 0.0

    # node 0 is the first set, node 1 the second
    index = {p: 0 for p in first} | {p: 1 for p in second}
    nodes = 2
    edges: list[tuple[int, int, float]] = []
    for r in extracted.resistors:
        if net_of(r.a) != net or net_of(r.b) != net:
            continue
        for p in (r.a, r.b):
            if p not in index:
                index[p] = nodes
                nodes += 1
        ends = index[r.a], index[r.b]
        if ends[0] != ends[1]:
            edges.append((ends[0], ends[1], 1.0 / r.value))

    # only the part of the net that the first set reaches
    neighbours: dict[int, set[int]] = defaultdict(set)
    for a, b, _ in edges:
        neighbours[a].add(b)
        neighbours[b].add(a)
    reached, frontier = {0}, [0]
    while frontier:
        for n in neighbours[frontier.pop()] - reached:
            reached.add(n)
            frontier.append(n)
    if 1 not in reached:
        raise AllowanceError(f"{extracted.path}: on net {net}, {', '.join(sorted(first))} is not "
                             f"connected by Rw to {', '.join(sorted(second))}")

    order = {n: k for k, n in enumerate(sorted(reached))}
    g = np.zeros((len(order), len(order)))
    for a, b, conductance in edges:
        if a in reached:
            i, j = order[a], order[b]
            g[i, i] += conductance
            g[j, j] += conductance
            g[i, j] -= conductance
            g[j, i] -= conductance
    v = np.zeros(len(order))
    v[0] = 1.0
    inner = np.arange(2, len(order))
    if inner.size:
        v[inner] = np.linalg.solve(g[np.ix_(inner, inner)], -g[inner, 0])
    return float(1.0 / (g[0] @ v))


def _on(piece: str, net: str) -> bool:
    return net_of(piece) == net


def _find(found: list[Device], what: str, path: Path) -> list[Device]:
    if not found:
        raise AllowanceError(f"{path}: no {what}")
    return found


def core_devices(extracted: Extracted) -> CoreDevices:
    """MN and MP (every finger), C_1, C_c and the wells with their feeds from X, found by model
    and nets: BODY and XRB (ac), or BN with RWN and BP with RWP (fbb)."""
    devices, path = extracted.devices, extracted.path

    def channel(d: Device, model: str, gate: str, one: str, other: str) -> bool:
        if d.model != model:
            return False
        return _on(d.nodes[1], gate) and {net_of(d.nodes[0]), net_of(d.nodes[2])} == {one, other}

    mn = _find([d for d in devices if channel(d, "sg13_lv_nmos", "gn", "out", "x")],
               "sg13_lv_nmos with its gate on gn and drain and source on out and x (MN)", path)
    mp = _find([d for d in devices if channel(d, "sg13_lv_pmos", "gp", "dp", "x")],
               "sg13_lv_pmos with its gate on gp and drain and source on dp and x (MP)", path)

    # C_1 and C_c must have their bottom plate (MINUS) on X and DP, as the plate rules assume
    def cap(d: Device, plus: str, minus: str) -> bool:
        return d.model == "cap_cmim" and _on(d.nodes[0], plus) and _on(d.nodes[1], minus)

    c1 = _find([d for d in devices if cap(d, "rfin", "x")],
               "cap_cmim with PLUS on rfin and MINUS on x (C_1)", path)
    cc = _find([d for d in devices if cap(d, "out", "dp")],
               "cap_cmim with PLUS on out and MINUS on dp (C_c)", path)
    if len(cc) > 1:
        raise AllowanceError(f"{path}: {len(cc)} devices fit C_c: {', '.join(d.name for d in cc)}")
    return CoreDevices(tuple(mn), tuple(mp), tuple(c1), cc[0], _wells(extracted, mn, mp))


# the wells by the nets of the pair's bulks, and the feed from X that each one expects
WELLS = {"ac": (("body", "XRB", "MN and MP"),),
         "fbb": (("bn", "RWN", "MN"), ("bp", "RWP", "MP"))}


def _wells(extracted: Extracted, mn: list[Device], mp: list[Device]) -> tuple[Well, ...]:
    path = extracted.path
    mn_nets = {net_of(d.nodes[3]) for d in mn}
    mp_nets = {net_of(d.nodes[3]) for d in mp}
    if mn_nets == mp_nets == {"body"}:
        body = "ac"
    elif (mn_nets, mp_nets) == ({"bn"}, {"bp"}):
        body = "fbb"
    else:
        raise AllowanceError(f"{path}: MN's bulks are on {', '.join(sorted(mn_nets))} and MP's on "
                             f"{', '.join(sorted(mp_nets))}; expected body for both (ac) or bn and "
                             "bp (fbb)")
    bulks = {"MN": {d.nodes[3] for d in mn}, "MP": {d.nodes[3] for d in mp}}
    bulks["MN and MP"] = bulks["MN"] | bulks["MP"]
    return tuple(Well(net, name, _feed(extracted, net, name), frozenset(bulks[devices]))
                 for net, name, devices in WELLS[body])


def _other_end(device: Device, net: str) -> str:
    a, b = net_of(device.nodes[0]), net_of(device.nodes[1])
    return b if a == net else a


def _feed(extracted: Extracted, well: str, name: str) -> tuple[Device, ...]:
    """The rppd from X to a well: one device, or segments in series whose joints are nets that
    touch nothing but the two segments (RWN_1, which Magic renames net_...)."""
    path = extracted.path
    rppd = [d for d in extracted.devices if d.model == "rppd"]
    ends: dict[str, list[Device]] = defaultdict(list)
    for d in rppd:
        if net_of(d.nodes[0]) != net_of(d.nodes[1]):
            for p in d.nodes[:2]:
                ends[net_of(p)].append(d)
    elsewhere = ({net_of(p) for d in extracted.devices if d.model != "rppd" for p in d.nodes}
                 | {net_of(d.nodes[2]) for d in rppd})

    chains = []
    for first in ends[well]:
        chain, net = [first], _other_end(first, well)
        while net not in ("x", well) and net not in elsewhere and len(ends[net]) == 2:
            after = next(d for d in ends[net] if d is not chain[-1])
            if after in chain:
                break
            chain.append(after)
            net = _other_end(after, net)
        if net == "x":
            chains.append(tuple(chain))
    if not chains:
        raise AllowanceError(f"{path}: no rppd between x and {well} ({name})")
    if len(chains) > 1:
        raise AllowanceError(f"{path}: {len(chains)} rppd paths fit {name}: "
                             + "; ".join(", ".join(d.name for d in c) for c in chains))
    return chains[0]


@dataclass(frozen=True)
class Returns:
    rp: Device  # load of MP, DP to VSS
    rn: Device  # load of MN, VDD to OUT
    decaps: dict[str, Device]  # each well's decap to VSS, by the well's net (CB, CWN, CWP)
    mdn: tuple[Device, ...]  # GN decap, one device a finger
    mdp: tuple[Device, ...]


DECAPS = {"body": "CB", "bn": "CWN", "bp": "CWP"}


def _one(found: list[Device], what: str, path: Path) -> Device:
    _find(found, what, path)
    if len(found) > 1:
        raise AllowanceError(f"{path}: {len(found)} devices fit {what}: "
                             f"{', '.join(d.name for d in found)}")
    return found[0]


def well_decap(extracted: Extracted, net: str) -> Device:
    """The MIM that AC-grounds a well (CB, CWN or CWP), its top plate on the well."""
    return _one([d for d in extracted.devices if d.model == "cap_cmim" and _on(d.nodes[0], net)
                 and _on(d.nodes[1], "vss")],
                f"cap_cmim with PLUS on {net} and MINUS on vss ({DECAPS[net]})", extracted.path)


def return_devices(extracted: Extracted, core: CoreDevices | None = None) -> Returns:
    """The loads, the gate decaps and the well decaps, through which the core's signal and
    noise currents return to the rails."""
    devices, path = extracted.devices, extracted.path
    core = core or core_devices(extracted)

    def rppd(one: str, other: str) -> list[Device]:
        return [d for d in devices if d.model == "rppd"
                and {net_of(d.nodes[0]), net_of(d.nodes[1])} == {one, other}]

    def decap(model: str, gate: str, rail: str) -> list[Device]:
        return [d for d in devices if d.model == model and _on(d.nodes[1], gate)
                and _on(d.nodes[0], rail) and _on(d.nodes[2], rail)]

    return Returns(
        rp=_one(rppd("dp", "vss"), "rppd between dp and vss (RP)", path),
        rn=_one(rppd("vdd", "out"), "rppd between vdd and out (RN)", path),
        decaps={w.net: well_decap(extracted, w.net) for w in core.wells},
        mdn=tuple(_find(decap("sg13_lv_nmos", "gn", "vss"), "sg13_lv_nmos with its gate on gn and "
                        "drain and source on vss (GN decap)", path)),
        mdp=tuple(_find(decap("sg13_lv_pmos", "gp", "vdd"), "sg13_lv_pmos with its gate on gp and "
                        "drain and source on vdd (GP decap)", path)))


def pin(extracted: Extracted, net: str) -> str:
    """The piece of a net that carries the port's own name, as Magic writes it."""
    for r in extracted.resistors:
        for piece in (r.a, r.b):
            if "__" not in piece and piece.lower() == net.lower():
                return piece
    raise AllowanceError(f"{extracted.path}: no pin piece of net {net.lower()} among the Rw")


def _ends(device: Device, net: str, count: int) -> set[str]:
    return {p for p in device.nodes[:count] if _on(p, net)}


def path_ends(extracted: Extracted) -> dict[str, tuple[str, set[str], set[str]]]:
    """The net and the two piece sets of each wiring path whose thermal noise reaches the core:
    the gates from their decaps, the rails from their pins to the loads and decaps, the drains
    to their loads and the pin, X from C_1 to the sources, and each well from its feed's end and
    from its decap to the bulks."""
    core = core_devices(extracted)
    returns = return_devices(extracted, core)

    # at 4 GHz the gate's return is its decap alone, the divider sits behind a kilohm or more
    mn_gates = {d.nodes[1] for d in core.mn}
    mp_gates = {d.nodes[1] for d in core.mp}
    mn_drains = {p for d in core.mn for p in (d.nodes[0], d.nodes[2]) if _on(p, "out")}
    mp_drains = {p for d in core.mp for p in (d.nodes[0], d.nodes[2]) if _on(p, "dp")}
    c1_pieces = {d.nodes[1] for d in core.c1}
    sources = {p for d in core.mn + core.mp for p in (d.nodes[0], d.nodes[2]) if _on(p, "x")}
    vss, vdd = {pin(extracted, "vss")}, {pin(extracted, "vdd")}
    mdn_return = {p for d in returns.mdn for p in (d.nodes[0], d.nodes[2], d.nodes[3])}
    mdp_return = {p for d in returns.mdp for p in (d.nodes[0], d.nodes[2], d.nodes[3])}
    for pieces, rail, name in ((mdn_return, "vss", "GN"), (mdp_return, "vdd", "GP")):
        for piece in pieces:
            if not _on(piece, rail):
                raise AllowanceError(f"{extracted.path}: a bulk of the {name} decap is on "
                                     f"{net_of(piece)}, not {rail}")
    paths = {}
    for well in core.wells:
        decap = returns.decaps[well.net]
        paths |= {f"vss_{well.net}_ohm": ("vss", vss, {decap.nodes[1]}),
                  f"{well.net}_ohm": (well.net, well.feed_end, set(well.bulks)),
                  f"{well.net}_decap_ohm": (well.net, {decap.nodes[0]}, set(well.bulks))}

    return paths | {
        "gn_ohm": ("gn", {d.nodes[1] for d in returns.mdn}, mn_gates),
        "gp_ohm": ("gp", {d.nodes[1] for d in returns.mdp}, mp_gates),
        "vss_rp_ohm": ("vss", vss, _ends(returns.rp, "vss", 2)),
        "vss_gn_decap_ohm": ("vss", vss, mdn_return),
        "vdd_rn_ohm": ("vdd", vdd, _ends(returns.rn, "vdd", 2)),
        "vdd_gp_decap_ohm": ("vdd", vdd, mdp_return),
        "out_ohm": ("out", mn_drains, _ends(returns.rn, "out", 2)),
        "out_pin_ohm": ("out", mn_drains, {pin(extracted, "out")}),
        "dp_ohm": ("dp", mp_drains, _ends(returns.rp, "dp", 2)),
        "x_ohm": ("x", c1_pieces, sources),
    }


def wiring_paths(extracted: Extracted) -> dict[str, float]:
    """Each path of path_ends in ohm."""
    return {key: resistance(extracted, net, first, second)
            for key, (net, first, second) in path_ends(extracted).items()}


def _drive(extracted: Extracted, gate: str, model: str, rail: str, name: str) -> set[str]:
    """Pieces of a gate net where its divider (rppd ends) and decap (gate) connect."""
    divider = {p for d in extracted.devices if d.model == "rppd" for p in d.nodes[:2]
               if _on(p, gate)}
    decap = {d.nodes[1] for d in extracted.devices if d.model == model and _on(d.nodes[1], gate)
             and _on(d.nodes[0], rail) and _on(d.nodes[2], rail)}
    if not divider:
        raise AllowanceError(f"{extracted.path}: no rppd with an end on {gate} ({name} divider)")
    if not decap:
        raise AllowanceError(f"{extracted.path}: no {model} with its gate on {gate} and drain and "
                             f"source on {rail} ({name} decap)")
    return divider | decap


def _check_size(fingers: tuple[Device, ...], w_m: float, ng: int, name: str, path: Path) -> None:
    width = sum(d.w_m for d in fingers)
    if len(fingers) != ng or not math.isclose(width, w_m, rel_tol=1e-3):
        raise AllowanceError(f"{path}: {name} is {len(fingers)} fingers, {width * 1e6:g} um, but "
                             f"the operating point has ng = {ng}, {w_m * 1e6:g} um")


def fit(extracted: Extracted, op: OperatingPoint) -> dict[str, dict[str, float | int | str]]:
    """The allowances per unit, the extracted totals they came from, and the sizes they were
    divided by. The operating point must be the one the layout was drawn from.

    Under forward body bias the model's one BODY stands for both wells: each signal node's
    coupling to a well is the sum over BN and BP, and the per-well terms (the decap's path, the
    wiring to ground) are the mean of the two, since the model gives both wells the same."""
    core = core_devices(extracted)
    size = op.core
    path = extracted.path
    if core.body != size.body:
        raise AllowanceError(f"{path}: the pair's bulks are on {', '.join(w.net for w in core.wells)} "
                             f"({core.body}), but the operating point has body = {size.body}")
    _check_size(core.mn, size.w_n_m, size.ng_n, "MN", path)
    _check_size(core.mp, size.w_p_m, size.ng_p, "MP", path)

    wells = [w.net for w in core.wells]
    signal = ("x", "out", "dp", "rfin", *wells)
    x_total, x_split = node_capacitance(extracted, "x")
    dp_total, dp_split = node_capacitance(extracted, "dp")
    out_total, out_split = node_capacitance(extracted, "out")
    x_vss = x_split.get("vss", 0.0)
    dp_vss = dp_split.get("vss", 0.0)

    # series resistance of X, C_1 to the channels
    c1_pieces = {d.nodes[1] for d in core.c1}
    channel_pieces = {p for d in core.mn + core.mp for p in (d.nodes[0], d.nodes[2]) if _on(p, "x")}
    x_series = resistance(extracted, "x", c1_pieces, channel_pieces)

    # C_c's plates to the drains; C_c's current runs through it, and so does its noise
    cc_out, cc_dp = _ends(core.cc, "out", 2), _ends(core.cc, "dp", 2)
    mn_drains = {d.nodes[0] for d in core.mn if _on(d.nodes[0], "out")}
    mp_drains = {d.nodes[0] for d in core.mp if _on(d.nodes[0], "dp")}
    cc_series = (resistance(extracted, "out", cc_out, mn_drains)
                 + resistance(extracted, "dp", cc_dp, mp_drains))

    # gate wiring
    # Magic puts every finger's gate on one piece (mn_gate_pieces), so the PCell's own poly
    # resistance is not in the wiring and must be added from the kit's poly sheet resistance.
    mn_gates = {d.nodes[1] for d in core.mn}
    mp_gates = {d.nodes[1] for d in core.mp}
    gn_ohm = resistance(extracted, "gn", _drive(extracted, "gn", "sg13_lv_nmos", "vss", "GN"),
                        mn_gates)
    gp_ohm = resistance(extracted, "gp", _drive(extracted, "gp", "sg13_lv_pmos", "vdd", "GP"),
                        mp_gates)

    # the wells: wiring to ground, and the feed's end to MN's and MP's bulks
    # Magic gives MN's p-well a sheet resistance, so each finger's bulk is a node of its own;
    # MP's n-well has none, and its fingers share one node
    paths = wiring_paths(extracted)
    well_wiring = {}
    for net in wells:
        total, split = node_capacitance(extracted, net)
        well_wiring[net] = total - sum(split.get(n, 0.0) for n in signal)
    feed_of = {"MN": core.wells[0], "MP": core.wells[-1]}
    mn_well_ohm = resistance(extracted, feed_of["MN"].net, feed_of["MN"].feed_end,
                             {d.nodes[3] for d in core.mn})
    mp_well_ohm = resistance(extracted, feed_of["MP"].net, feed_of["MP"].feed_end,
                             {d.nodes[3] for d in core.mp})
    if core.body == "ac":
        # XRB's end to both rows' bulks, which stands for CB's path through the wells
        body_ohm = paths["body_ohm"]
    else:
        body_ohm = float(np.mean([paths[f"{net}_decap_ohm"] for net in wells]))
        paths["vss_body_ohm"] = float(np.mean([paths[f"vss_{net}_ohm"] for net in wells]))

    def to_wells(split: dict[str, float]) -> float:
        return sum(split.get(net, 0.0) for net in wells)

    allowance: dict[str, float | int | str] = {
        # to ground: every net but the stage's own signal nodes, which the couplings below hold
        # X: C(X, VSS) is C_1's bottom plate over the substrate that the VSS ring ties, the rest
        # is device wiring shared by MN and MP
        "x_wiring_f_per_m": (x_total - x_vss - sum(x_split.get(n, 0.0) for n in signal))
                            / (size.w_n_m + size.w_p_m),
        "c1_plate_f_per_f": x_vss / size.c_1_f,
        # DP: the same with C_c's bottom plate
        "dp_wiring_f_per_m": (dp_total - dp_vss - sum(dp_split.get(n, 0.0) for n in signal))
                             / size.w_p_m,
        "cc_plate_f_per_f": dp_vss / size.c_c_f,
        # OUT is wired to MN alone
        "out_wiring_f_per_m": (out_total - sum(out_split.get(n, 0.0) for n in signal)) / size.w_n_m,
        # between the signal nodes, taken as read
        "x_dp_coupling_f": x_split.get("dp", 0.0),
        "x_out_coupling_f": x_split.get("out", 0.0),
        "x_rfin_coupling_f": x_split.get("rfin", 0.0),
        "x_body_coupling_f": to_wells(x_split),
        "out_dp_coupling_f": out_split.get("dp", 0.0),
        "out_body_coupling_f": to_wells(out_split),
        "dp_body_coupling_f": to_wells(dp_split),
        "x_series_ohm": x_series,
        "cc_series_ohm": cc_series,
        "body_well_ohm": body_ohm,
        "body_wiring_f": float(np.mean(list(well_wiring.values()))),
    }
    # Ohm at every point, not per unit: on redraws at Wn 20 and 60 um these miss the rails and GN
    # by 6% at most and OUT and DP by 30%, where per finger or per width miss by up to 2 times.
    allowance |= {key: paths[key] for key in WIRING_NOISE}
    totals: dict[str, float | int | str] = {
        "x_total_f": x_total,
        "x_to_vss_f": x_vss,
        "dp_total_f": dp_total,
        "dp_to_vss_f": dp_vss,
        "out_total_f": out_total,
        "gn_gate_ohm": gn_ohm,
        "gp_gate_ohm": gp_ohm,
        # the feed's well end (XRB's, or RWN's and RWP's) to MN's finger bulks (shorted) and MP's
        "mn_well_ohm": mn_well_ohm,
        "mp_well_ohm": mp_well_ohm,
        "mn_bulk_nodes": len({d.nodes[3] for d in core.mn}),
        "mp_bulk_nodes": len({d.nodes[3] for d in core.mp}),
        "mn_gate_pieces": len(mn_gates),
        "mp_gate_pieces": len(mp_gates),
    }
    if core.body == "fbb":
        for net in wells:
            totals |= {f"x_{net}_f": x_split.get(net, 0.0), f"out_{net}_f": out_split.get(net, 0.0),
                       f"dp_{net}_f": dp_split.get(net, 0.0), f"{net}_wiring_f": well_wiring[net],
                       f"{net}_decap_ohm": paths[f"{net}_decap_ohm"],
                       f"vss_{net}_ohm": paths[f"vss_{net}_ohm"]}
        totals |= {f"{w.feed_name.lower()}_segments": len(w.feed) for w in core.wells}
    sizes: dict[str, float | int | str] = {
        "body": core.body,
        "w_n_m": size.w_n_m, "ng_n": size.ng_n, "w_p_m": size.w_p_m, "ng_p": size.ng_p,
        "c_1_f": size.c_1_f, "c_c_f": size.c_c_f,
    }
    return {"allowance": allowance, "extracted": totals, "op": sizes}


def _shown(path: Path) -> str:
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def _toml(value: float | int | str) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, int):
        return str(value)
    text = f"{value:.6g}"
    return text + ".0" if re.fullmatch(r"-?\d+", text) else text


def _report(report: Path, missing: str) -> tuple[dict, str, str]:
    """A signoff run's report.json, with the name and digest of the GDS it read."""
    import json

    try:
        data = json.loads(Path(report).read_text())
        name, digest = next((k, v) for k, v in data["inputs"].items() if k.endswith(".gds"))
    except FileNotFoundError:
        raise AllowanceError(f"{report}: no signoff report beside the netlist") from None
    except (ValueError, KeyError, StopIteration, AttributeError) as e:
        raise AllowanceError(f"{report}: {missing} in it ({e!r})") from None
    return data, name, str(digest)


def extracted_gds(report: Path) -> Path:
    """The GDS that the signoff run of report read, found beside the project it ran in (the
    report lies in ROOT/build/signoff/NAME/) and held to the digest the report gives."""
    from . import junction

    _, name, digest = _report(report, "no GDS input")
    gds = Path(report).resolve().parents[3] / name
    if not gds.is_file():
        raise AllowanceError(f"{report}: the GDS it read, {gds}, is not there any more")
    if junction.sha256(gds) != digest:
        raise AllowanceError(f"{gds}: not the GDS that the run of {report} extracted (its digest "
                             "differs): rebuild the views and rerun signoff")
    return gds


def run_of(report: Path) -> dict[str, str]:
    """The signoff run that extracted the netlist: its version, verdict and the layout it read."""
    data, _, digest = _report(report, "no version, verdict or GDS input")
    try:
        return {"signoff_version": str(data["version"]), "signoff_verdict": str(data["verdict"]),
                "signoff_checks": ", ".join(sorted(data["checks"])), "gds_sha256": digest}
    except (KeyError, TypeError) as e:
        raise AllowanceError(f"{report}: no version, verdict, checks or GDS input in it ({e!r})") from None


def render(allowances: dict[str, dict[str, float | int | str]], source: Path,
           op_source: Path | None = None, run: dict[str, str] | None = None,
           notes: dict[str, list[str]] | None = None) -> str:
    """params/allowances.toml from fit's tables and the netlist they were read from; notes are
    comment lines under a table's head."""
    source = Path(source)
    digest = hashlib.sha256(source.read_bytes()).hexdigest()
    made_on, commit = extract.today(), extract.git_commit(ROOT)
    run = run or {}
    out = [f"# Generated by `semblance allowances` (make allowances) on {made_on} at commit "
           f"{commit}; do not edit, rerun it.\n",
           "# Layout allowances of uwb_lna per unit, fitted to the netlist that a signoff run\n",
           "# extracted with wiring R and C. The rules are in src/semblance/allowance.py.\n"]
    if "signoff_run" in run:
        out.append(f"# Extracted by {run['signoff_run']}.\n")
    out += [f'netlist = "{_shown(source)}"\n',
            f'netlist_sha256 = "{digest}"\n',
            f'made_on = "{made_on}"\n',
            f'commit = "{commit}"\n']
    if op_source is not None:
        out.append(f'op_file = "{_shown(Path(op_source))}"\n')
    for key, value in run.items():
        out.append(f"{key} = {_toml(value)}\n")
    for table, values in allowances.items():
        out.append(f"\n[{table}]\n")
        out.extend(f"# {line}\n" for line in (notes or {}).get(table, []))
        out.extend(f"{key} = {_toml(value)}\n" for key, value in values.items())
    return "".join(out)
