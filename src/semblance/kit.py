"""Facts of the kit read at run time from its model cards, never retyped.

Only ihp-sg13g2 is known. The corner libraries name the sheet resistance of rppd and the
MIM density; resistors_mod.lib gives the rppd end resistance, width offset and temperature
coefficients, capacitors_mod.lib the MIM perimeter term and its own.
"""

from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    """The kit or one of its cards is missing or no longer reads as expected."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(root)


def models_dir(kit: str = "ihp-sg13g2") -> Path:
    if kit != "ihp-sg13g2":
        raise KitError(f"kit '{kit}' is not supported here (known: ihp-sg13g2)")
    d = pdk_root() / kit / "libs.tech" / "ngspice" / "models"
    if not d.is_dir():
        raise KitError(f"no ngspice models for {kit} at {d}")
    return d


def spiceinit(kit: str = "ihp-sg13g2") -> Path:
    p = models_dir(kit).parent / ".spiceinit"
    if not p.is_file():
        raise KitError(f"no .spiceinit for {kit} at {p}")
    return p


def _lib_section(text: str, section: str, card: Path) -> str:
    m = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL\s+{re.escape(section)}\s*$",
                  text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"{card}: no section {section}")
    return m.group(1)


def _param(text: str, name: str, card: Path) -> str:
    m = re.search(rf"^\s*\+?\s*\.?param\s+{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
    if not m:
        m = re.search(rf"^\s*\+\s*{re.escape(name)}\s*=\s*(\S+)", text, re.M | re.I)
    if not m:
        raise KitError(f"{card}: no parameter {name}")
    return m.group(1)


def _number(expr: str, card: Path, name: str) -> float:
    # The cards write plain numbers or a product such as 1.1*1.5E-15.
    if not re.fullmatch(r"[0-9eE.+\-*]+", expr):
        raise KitError(f"{card}: {name} = {expr} is not a number this reader knows")
    value = 1.0
    for part in expr.split("*"):
        value *= float(part)
    return value


def _corner_value(kit: str, library: str, corner: str, name: str) -> float:
    """A parameter of one section of a corner library (cornerRES.lib res_typ, say)."""
    card = models_dir(kit) / library
    sec = _lib_section(card.read_text(), corner, card)
    return _number(_param(sec, name, card), card, name)


@dataclass(frozen=True)
class Rppd:
    rsh_ohm: float  # sheet resistance
    rz_ohm_m: float  # end (head) resistance times width, each end
    dw_m: float  # weff = w + dw
    tc1_per_k: float  # sheet resistance temperature coefficients
    tc2_per_k2: float


def rppd(corner: str = "res_typ", kit: str = "ihp-sg13g2") -> Rppd:
    rsh = _corner_value(kit, "cornerRES.lib", corner, "rsh_rppd")
    mod = models_dir(kit) / "resistors_mod.lib"
    text = mod.read_text()
    m = re.search(r"^\.subckt\s+rppd\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"{mod}: no subckt rppd")
    body = m.group(1)
    rz = _number(_param(body, "rzspec", mod), mod, "rzspec")
    mw = re.search(r"^\+\s*weff\s*=\s*w\s*\+\s*([0-9.eE+\-]+)", body, re.M)
    if not mw:
        raise KitError(f"{mod}: no weff = w + dw in rppd")
    mm = re.search(r"^\.model\s+res_rppd\s+r3_cmc[^\n]*\n((?:\+[^\n]*\n?)*)", text,
                   re.M | re.I)
    if not mm:
        raise KitError(f"{mod}: no .model res_rppd")
    tc1, tc2 = (_number(_param(mm.group(1), n, mod), mod, n) for n in ("tc1", "tc2"))
    return Rppd(rsh_ohm=rsh, rz_ohm_m=rz, dw_m=float(mw.group(1)), tc1_per_k=tc1, tc2_per_k2=tc2)


@dataclass(frozen=True)
class Cmim:
    c_area_f_per_um2: float
    c_perim_f_per_um: float
    tc1_per_k: float
    tc2_per_k2: float


def cmim(corner: str = "cap_typ", kit: str = "ihp-sg13g2") -> Cmim:
    carea = _corner_value(kit, "cornerCAP.lib", corner, "cap_carea")
    mod = models_dir(kit) / "capacitors_mod.lib"
    m = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", mod.read_text(), re.M | re.I)
    if not m:
        raise KitError(f"{mod}: no .model cmim_core")
    found = {}
    for name in ("CJSW", "TC1", "TC2"):
        mj = re.search(rf"\b{name}\s*=\s*([0-9.eE+\-]+)", m.group(1))
        if not mj:
            raise KitError(f"{mod}: cmim_core has no {name}")
        found[name] = float(mj.group(1))
    return Cmim(c_area_f_per_um2=carea, c_perim_f_per_um=found["CJSW"],
                tc1_per_k=found["TC1"], tc2_per_k2=found["TC2"])
