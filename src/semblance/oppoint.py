"""The operating point of uwb_lna: the sizes that the netlist and layout generators read.

It is hand-sized for now (docs/first-point.md); the optimiser (uwb:optimiser, not built
yet) is to write the same file. Every field carries its SI unit in its name. A missing, unknown or out-of-range
field is an error that names the field and the file.
"""

from __future__ import annotations

import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path
from typing import Any

from . import tomlfile

KITS = ("ihp-sg13g2",)
BODY_CHOICES = ("source", "ac", "fbb")


class OpError(ValueError):
    """A bad operating-point file: the message names the file and the field."""


@dataclass(frozen=True)
class Core:
    l_m: float  # channel length of Mn and Mp
    w_n_m: float  # total width of Mn
    ng_n: int  # fingers of Mn
    w_p_m: float
    ng_p: int
    r_load_ohm: float  # R_n = R_p = R
    w_r_load_m: float  # rppd width of R_n and R_p
    c_1_f: float  # RFIN to X coupling (cap_cmim)
    c_c_f: float  # ties the two drains for AC (cap_cmim)
    body: str  # "source": tied to X; "ac": both wells on X's DC through r_body, AC-grounded by
    # c_body; "fbb": each well its own offset from X and its own c_body
    r_body_ohm: float
    c_body_f: float
    i_core_a: float  # the hand calculation's core current, checked by the .op test
    v_well_n_v: float | None = None  # fbb: Mn's p-well above X at tt
    v_well_p_v: float | None = None  # fbb: Mp's n-well below X at tt


@dataclass(frozen=True)
class Bias:
    kind: str  # "dividers": the first cut, two EN-gated rppd dividers; "generator": the replica loop
    v_gn_v: float  # gate of Mn at tt (the dividers set it; for the generator the map's prediction)
    v_gp_v: float  # gate of Mp
    w_r_divider_m: float  # rppd width of the bias resistors (and RB)
    w_switch_n_m: float  # NMOS enable switch at the foot of GP's resistor
    w_switch_p_m: float  # PMOS enable switch at the head of GN's resistor
    w_dec_n_m: float  # NMOS gate capacitor on GN (S/D/B at VSS)
    ng_dec_n: int
    w_dec_p_m: float  # PMOS gate capacitor on GP (S/D/B at VDD)
    ng_dec_p: int
    l_dec_m: float
    w_inv_n_m: float  # EN inverters
    w_inv_p_m: float
    l_inv_m: float
    i_divider_a: float | None = None  # dividers: current of each divider
    r_on_switch_ohm: float | None = None  # dividers: on-resistance taken off the switch's leg
    r_top_ohm: float | None = None  # generator: GN's resistor from VDD, and GP's to VSS


# the fields that only one bias kind has
KIND_FIELDS = {"dividers": ("i_divider_a", "r_on_switch_ohm"), "generator": ("r_top_ohm",)}


@dataclass(frozen=True)
class OperatingPoint:
    kit: str
    vdd_v: float
    core: Core
    bias: Bias
    prediction: dict = dataclasses.field(default_factory=dict, compare=False)  # the map's, if any


# Bounds that catch a unit slip (um typed as m, pF as F): the kit's lv devices and a 1.2 V rail.
_BOUNDS: dict[str, tuple[float, float]] = {
    "l_m": (0.13e-6, 10e-6),
    "w_n_m": (0.15e-6, 1e-3),
    "w_p_m": (0.15e-6, 1e-3),
    "r_load_ohm": (10.0, 1e5),
    "w_r_load_m": (0.5e-6, 20e-6),
    "c_1_f": (1e-15, 100e-12),
    "c_c_f": (1e-15, 100e-12),
    "r_body_ohm": (100.0, 1e6),
    "c_body_f": (1e-15, 100e-12),
    "v_well_n_v": (0.05, 0.5),
    "v_well_p_v": (0.05, 0.5),
    "i_core_a": (1e-6, 10e-3),
    "v_gn_v": (0.0, 1.5),
    "v_gp_v": (0.0, 1.5),
    "i_divider_a": (1e-6, 1e-3),
    "r_top_ohm": (100.0, 1e5),
    "w_r_divider_m": (0.5e-6, 20e-6),
    "w_switch_n_m": (0.15e-6, 1e-3),
    "w_switch_p_m": (0.15e-6, 1e-3),
    "r_on_switch_ohm": (0.0, 1e4),
    "w_dec_n_m": (0.15e-6, 1e-2),
    "w_dec_p_m": (0.15e-6, 1e-2),
    "l_dec_m": (0.13e-6, 10e-6),
    "w_inv_n_m": (0.15e-6, 1e-3),
    "w_inv_p_m": (0.15e-6, 1e-3),
    "l_inv_m": (0.13e-6, 10e-6),
    "vdd_v": (0.5, 1.5),
}


def _bounded(name: str, v: Any, key: str, path: Path) -> float:
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
        raise OpError(f"{path}: {key} = {v!r} is not a number")
    lo, hi = _BOUNDS[name]
    if not lo <= v <= hi:
        raise OpError(f"{path}: {key} = {float(v)!r} lies outside {lo:g} .. {hi:g} (a unit slip?)")
    return float(v)


def _fields(cls: type, table: Any, where: str, path: Path) -> dict[str, Any]:
    if not isinstance(table, dict):
        raise OpError(f"{path}: [{where}] must be a table")
    names = [f.name for f in dataclasses.fields(cls)]
    unknown = sorted(set(table) - set(names))
    if unknown:
        raise OpError(f"{path}: [{where}] has unknown field(s) {', '.join(unknown)}")
    out: dict[str, Any] = {}
    for f in dataclasses.fields(cls):
        if f.name not in table:
            if f.default is not dataclasses.MISSING:
                continue
            raise OpError(f"{path}: [{where}] is missing field '{f.name}'")
        v = table[f.name]
        key = f"[{where}] {f.name}"
        if f.type in ("float | None",):
            v = _bounded(f.name, v, key, path)
        elif f.type in ("int", int):
            if isinstance(v, bool) or not isinstance(v, int) or v < 1:
                raise OpError(f"{path}: {key} = {v!r} is not a whole number >= 1")
        elif f.type in ("float", float):
            v = _bounded(f.name, v, key, path)
        elif f.type in ("str", str):
            if not isinstance(v, str):
                raise OpError(f"{path}: {key} = {v!r} is not a string")
        out[f.name] = v
    return out


def load(path: str | Path) -> OperatingPoint:
    """Reads an operating-point TOML; any fault names the file and the field."""
    path = Path(path)
    data = tomlfile.read(path, OpError, "no such operating-point file")
    unknown = sorted(set(data) - {"kit", "vdd_v", "core", "bias", "prediction"})
    if unknown:
        raise OpError(f"{path}: unknown key(s) {', '.join(unknown)}")
    for key in ("kit", "vdd_v", "core", "bias"):
        if key not in data:
            raise OpError(f"{path}: missing '{key}'")
    kit = data["kit"]
    if kit not in KITS:
        raise OpError(f"{path}: kit '{kit}' is not supported here (known: {', '.join(KITS)})")
    vdd = _bounded("vdd_v", data["vdd_v"], "vdd_v", path)
    core = Core(**_fields(Core, data["core"], "core", path))
    if core.body not in BODY_CHOICES:
        raise OpError(f"{path}: [core] body = '{core.body}' is not one of {', '.join(BODY_CHOICES)}")
    for name in ("v_well_n_v", "v_well_p_v"):
        given = getattr(core, name) is not None
        if given != (core.body == "fbb"):
            raise OpError(f"{path}: [core] {name} {'belongs to' if given else 'is needed by'} "
                          "body 'fbb'" + ("" if given else ", which this point has"))
    bias = Bias(**_fields(Bias, data["bias"], "bias", path))
    if bias.kind not in KIND_FIELDS:
        raise OpError(f"{path}: [bias] kind = '{bias.kind}' is not one of {', '.join(KIND_FIELDS)}")
    for kind, names in KIND_FIELDS.items():
        for name in names:
            given = getattr(bias, name) is not None
            if given != (kind == bias.kind):
                raise OpError(f"{path}: [bias] {name} {'belongs to' if given else 'is needed by'} "
                              f"kind '{kind}'" + ("" if given else f", which this point is"))
    if not bias.v_gp_v < bias.v_gn_v <= vdd:
        raise OpError(f"{path}: [bias] needs v_gp_v < v_gn_v <= vdd_v")
    prediction = data.get("prediction", {})
    if not isinstance(prediction, dict):
        raise OpError(f"{path}: [prediction] must be a table")
    return OperatingPoint(kit=kit, vdd_v=vdd, core=core, bias=bias, prediction=prediction)

