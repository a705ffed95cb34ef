"""Facts of the kit read at run time from its model cards, never retyped.

Only ihp-sg13g2 is known. The corner libraries name the sheet resistance of rppd and the
MIM density; resistors_mod.lib gives the rppd end resistance, width offset, temperature
coefficients and end capacitance, capacitors_mod.lib the MIM perimeter term and its own, and
sg13g2_moslv_mod.lib the lv MOS drain and source diffusions.
"""

from __future__ import annotations

import ast
import math
import operator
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
    # plain numbers or a product such as 1.1*1.5E-15, through the diode cards' reader
    return _expression(expr, {}, card, name)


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


# ---------------------------------------------------------------------------------------------
# Junction capacitance of the wells: the depletion terms of the kit's diode cards (diodes.lib).
# The isolbox card holds both junctions of an isolbox: dpwdnw, its p-well (isosub) against its
# n-region, and ddnwpsub, that n-region (NWell on nBuLay) against the p-substrate (bn).

DIODES = "diodes.lib"


@dataclass(frozen=True)
class DiodeCard:
    """C(V) = cj A (1 + V/vj)^-mj + cjsw P (1 + V/php)^-mjsw at reverse bias V, A in um2 and P in
    um as the card's instances count them; at its tnom (27 C), so at tt with no temperature term."""
    model: str
    cj_f_per_um2: float
    mj: float
    vj_v: float
    cjsw_f_per_um: float
    mjsw: float
    php_v: float

    def capacitance_f(self, area_um2: float, perimeter_um: float, reverse_v: float) -> float:
        if reverse_v <= -min(self.vj_v, self.php_v) / 2:
            raise KitError(f"{self.model}: {reverse_v:g} V is forward bias, past the depletion form")
        area = self.cj_f_per_um2 * area_um2 * (1 + reverse_v / self.vj_v) ** -self.mj if area_um2 else 0.0
        side = (self.cjsw_f_per_um * perimeter_um * (1 + reverse_v / self.php_v) ** -self.mjsw
                if perimeter_um else 0.0)
        return area + side


_OPS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
        ast.Div: operator.truediv, ast.Pow: operator.pow}
_COMPARE = {ast.Eq: operator.eq, ast.NotEq: operator.ne, ast.Lt: operator.lt, ast.LtE: operator.le,
            ast.Gt: operator.gt, ast.GtE: operator.ge}
_FUNCS = {"sqrt": (math.sqrt, 1), "ln": (math.log, 1), "exp": (math.exp, 1),
          "floor": (math.floor, 1), "max": (max, 2), "min": (min, 2)}


def _expression(text: str, names: dict[str, float], card: Path, what: str) -> float:
    """A card's value: a number or a quoted expression of numbers, names, + - * / **, the
    comparisons (1 or 0, as in (postsim>0)*w) and sqrt, ln, exp, floor, max, min (the ddnwpsub
    cards write cjsw as a polynomial of xds, the MOS subcircuits their diffusions with max)."""
    src = text.strip().strip("'\"").replace("^", "**")

    def value(node: ast.AST) -> float:
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in names:
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPS:
            return _OPS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if (isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in _COMPARE):
            return float(_COMPARE[type(node.ops[0])](value(node.left), value(node.comparators[0])))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in _FUNCS
                and len(node.args) == _FUNCS[node.func.id][1] and not node.keywords):
            return float(_FUNCS[node.func.id][0](*(value(a) for a in node.args)))
        raise ValueError(ast.dump(node))

    try:
        result = value(ast.parse(src, mode="eval").body)
    except (SyntaxError, ValueError, ZeroDivisionError, OverflowError, TypeError):
        raise KitError(f"{card}: {what} = {text} is not a number this reader knows") from None
    if isinstance(result, complex) or not math.isfinite(result):
        raise KitError(f"{card}: {what} = {text} is not a finite number")
    return result


def _model_block(text: str, model: str, card: Path) -> str:
    m = re.search(rf"^\.model\s+{re.escape(model)}\s+d\b([^\n]*\n(?:\s*\+[^\n]*\n?)*)", text, re.M | re.I)
    if not m:
        raise KitError(f"{card}: no .model {model}")
    return m.group(1)


def _card_value(block: str, name: str, model: str, card: Path, names: dict[str, float],
                default: float | None = None) -> float:
    # a value is a bare token or a quoted expression with no spaces
    m = re.search(rf"(?:^|[\s+(]){re.escape(name)}\s*=\s*('[^']*'|\S+)", block, re.I)
    if not m:
        if default is not None:
            return default
        raise KitError(f"{card}: {model} has no {name}")
    return _expression(m.group(1).rstrip(")"), names, card, f"{model} {name}")


def _diodes(kit: str) -> tuple[Path, str]:
    card = models_dir(kit) / DIODES
    if not card.is_file():
        raise KitError(f"no {DIODES} for {kit} at {card}")
    return card, card.read_text()


def diode_card(model: str, terms: tuple[str, ...] = ("cj", "cjsw"), xd_m: float = 0.0,
               kit: str = "ihp-sg13g2") -> DiodeCard:
    """The depletion capacitance terms of one diode model of diodes.lib; each of terms (cj, cjsw)
    must be on the card, and one left out counts as SPICE's default, 0. The ddnwpsub models write
    cjsw, mjsw and php as functions of xds, the distance xd in um (the card's default is 0)."""
    card, text = _diodes(kit)
    block = _model_block(text, model, card)
    names = {"xds": xd_m / 1e-6}
    # a term the card leaves out is SPICE's default, 0; a term it gives needs its grading
    cj = _card_value(block, "cj", model, card, names, default=None if "cj" in terms else 0.0)
    cjsw = _card_value(block, "cjsw", model, card, names, default=None if "cjsw" in terms else 0.0)
    found = DiodeCard(
        model=model, cj_f_per_um2=cj, mj=_card_value(block, "mj", model, card, names) if cj else 0.0,
        vj_v=_card_value(block, "vj", model, card, names) if cj else 1.0,
        cjsw_f_per_um=cjsw,
        mjsw=_card_value(block, "mjsw", model, card, names) if cjsw else 0.0,
        php_v=_card_value(block, "php", model, card, names) if cjsw else 1.0)
    for what, v in (("cj", found.cj_f_per_um2), ("cjsw", found.cjsw_f_per_um), ("mj", found.mj),
                    ("mjsw", found.mjsw)):
        if v < 0:
            raise KitError(f"{card}: {model} {what} = {v:g} is negative")
    if found.vj_v <= 0 or found.php_v <= 0:
        raise KitError(f"{card}: {model} vj or php is not positive")
    if found.cj_f_per_um2 == 0 and found.cjsw_f_per_um == 0:
        raise KitError(f"{card}: {model} has no junction capacitance (cj and cjsw are 0)")
    return found


@dataclass(frozen=True)
class Instance:
    """How a card's subcircuit places one capacitance model: its perimeter is the drawn one plus
    perimeter_add_um, or fixed_perimeter_um whatever the size (a corner term)."""
    card: DiodeCard
    area: bool
    perimeter_add_um: float = 0.0
    fixed_perimeter_um: float | None = None


def _instance_line(text: str, device: str, model: str, card: Path) -> str:
    m = re.search(rf"^{re.escape(device)}\s+\S+\s+\S+\s+{re.escape(model)}\s+([^\n]*)$", text, re.M | re.I)
    if not m:
        raise KitError(f"{card}: no instance {device} of {model}")
    return m.group(1)


def isolbox_pwell(kit: str = "ihp-sg13g2") -> list[Instance]:
    """An isolbox's p-well against its n-region: dpwdnw's dincaparea, area aws and perimeter
    pws less the card's offset (pj=mf*pws-3)."""
    card, text = _diodes(kit)
    line = _instance_line(text, "dincaparea", "dincaparea_mod", card)
    m = re.search(r"\bpj\s*=\s*mf\*pws\s*([+-]\s*[0-9.]+)?(?:\s|$)", line)
    if not m or not re.search(r"\barea\s*=\s*mf\*aws\b", line):
        raise KitError(f"{card}: dincaparea is not area=mf*aws pj=mf*pws[-N] ({line.strip()})")
    add = float(m.group(1).replace(" ", "")) if m.group(1) else 0.0
    return [Instance(diode_card("dincaparea_mod", kit=kit), area=True, perimeter_add_um=add)]


def nwell_psub(kit: str = "ihp-sg13g2") -> list[Instance]:
    """An n-well on nBuLay against the p-substrate, as ddnwpsub at xd = 0: doutcaparea (area
    abus, perimeter pbs) and doutcapcorner, whose perimeter is fixed (pj=mf*14.4)."""
    card, text = _diodes(kit)
    area_line = _instance_line(text, "doutcaparea", "doutcaparea_mod", card)
    if not re.search(r"\barea\s*=\s*mf\*abus\b", area_line) or not re.search(r"\bpj\s*=\s*mf\*pbs\b", area_line):
        raise KitError(f"{card}: doutcaparea is not area=mf*abus pj=mf*pbs ({area_line.strip()})")
    corner_line = _instance_line(text, "doutcapcorner", "doutcapcorner_mod", card)
    m = re.search(r"\bpj\s*=\s*mf\*([0-9.]+)(?:\s|$)", corner_line)
    if not m:
        raise KitError(f"{card}: doutcapcorner has no fixed pj=mf*N ({corner_line.strip()})")
    return [Instance(diode_card("doutcaparea_mod", kit=kit), area=True),
            Instance(diode_card("doutcapcorner_mod", ("cjsw",), kit=kit), area=False,
                     fixed_perimeter_um=float(m.group(1)))]


def junction_f(instances: list[Instance], area_um2: float, perimeter_um: float, reverse_v: float) -> float:
    """The capacitance of a well of area_um2 and perimeter_um, reverse-biased, by a card's instances."""
    total = 0.0
    for i in instances:
        p = i.fixed_perimeter_um if i.fixed_perimeter_um is not None else perimeter_um + i.perimeter_add_um
        total += i.card.capacitance_f(area_um2 if i.area else 0.0, p, reverse_v)
    return total


# Diffusion of the lv MOS subcircuits
MOS_CARD = "sg13g2_moslv_mod.lib"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _subckt(text: str, name: str, card: Path) -> str:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"{card}: no subckt {name}")
    return m.group(1)


@dataclass(frozen=True)
class Diffusion:
    ad_m2: float
    pd_m: float
    as_m2: float
    ps_m: float


def mos_diffusion(model: str, w_m: float, ng: int, kit: str = "ihp-sg13g2") -> Diffusion:
    """Drain and source area and perimeter that the kit's subcircuit gives PSP when the netlist
    leaves as, ad, ps and pd out (rfmode 0): the odd or even finger branch, as the card writes it."""
    card = models_dir(kit) / MOS_CARD
    if model not in MOS_MODELS:
        raise KitError(f"{model} is not one of {', '.join(MOS_MODELS)}")
    if ng < 1 or w_m <= 0:
        raise KitError(f"{model}: w = {w_m:g} m, ng = {ng} is no device")
    if not card.is_file():
        raise KitError(f"no {MOS_CARD} for {kit} at {card}")
    body = _subckt(card.read_text(), model, card)

    # z1, z2 and wmin from the defaults, before the first .include or .if
    head = re.split(r"^\s*\.(?:include|if)\b", body, maxsplit=1, flags=re.M | re.I)[0]
    names: dict[str, float] = {"w": w_m, "ng": float(ng)}
    for name in ("z1", "z2", "wmin"):
        m = re.search(rf"(?:^|\s){name}\s*=\s*(\S+)", head, re.I)
        if not m:
            raise KitError(f"{card}: {model} has no default {name}")
        names[name] = _expression(m.group(1), {}, card, f"{model} {name}")

    branch = re.search(r"^\s*\.if\s*\(\s*rfmode\s*==\s*0\s*\)\s*\n\s*\.if\s*\(\s*as\s*<=\s*1e-50\s*\)\s*\n"
                       r"\s*\.if\s*\((?P<odd>[^\n]*)\)\s*\n(?P<first>.*?)^\s*\.else\s*\n(?P<second>.*?)"
                       r"^\s*\.endif", body, re.M | re.S | re.I)
    if not branch:
        raise KitError(f"{card}: {model} has no rfmode 0 branch that computes as, ad, ps and pd")
    odd = _expression(branch.group("odd"), names, card, f"{model} finger parity")
    chosen = branch.group("first") if odd else branch.group("second")
    found = {}
    for key in ("ad", "pd", "as", "ps"):
        m = re.search(rf"(?:^|\s){key}\s*=\s*'([^']*)'", chosen, re.M | re.I)
        if not m:
            raise KitError(f"{card}: {model} {'odd' if odd else 'even'} finger branch has no {key}")
        found[key] = _expression(m.group(1), names, card, f"{model} {key}")
        if not found[key] > 0:
            raise KitError(f"{card}: {model} {key} = {found[key]:g} at w = {w_m:g} m, ng = {ng}")
    return Diffusion(ad_m2=found["ad"], pd_m=found["pd"], as_m2=found["as"], ps_m=found["ps"])


# rppd's own capacitance
def _subckt_params(body: str, card: Path, given: dict[str, float]) -> dict[str, float]:
    """The .param block at the head of a subcircuit, evaluated in order, given names kept."""
    m = re.search(r"^\.param\b([^\n]*\n(?:\+[^\n]*\n)*)", body, re.M | re.I)
    if not m:
        raise KitError(f"{card}: rppd has no .param block")
    names = dict(given)
    for token in m.group(1).replace("\n+", " ").split():
        name, eq, expr = token.partition("=")
        if not eq:
            raise KitError(f"{card}: rppd .param token {token!r} is not name=value")
        if name.lower() not in names:
            names[name.lower()] = _expression(expr, names, card, f"rppd {name}")
    return names


def rppd_end_capacitance_f(w_m: float, l_m: float, b: int = 0, kit: str = "ihp-sg13g2") -> float:
    """rppd's fixed capacitance from each end to the substrate (bn): ca a + cp p of res_rppd
    (r3_cmc takes ca per um2 and cp per um), with a and p as the subcircuit computes them."""
    if w_m <= 0 or l_m <= 0 or b < 0:
        raise KitError(f"rppd w = {w_m:g} m, l = {l_m:g} m, b = {b} is no resistor")
    card = models_dir(kit) / "resistors_mod.lib"
    text = card.read_text()
    body = _subckt(text, "rppd", card)
    names = _subckt_params(body, card, {"w": w_m, "l": l_m, "b": float(b)})
    line = re.search(r"^NR1\s+1\s+bn\s+2\s+\S+\s+res_rppd\b(.*?)(?=^\s*$)", body, re.M | re.S | re.I)
    if not line:
        raise KitError(f"{card}: rppd has no NR1 1 bn 2 of res_rppd")
    ends = {k: v.lower() for k, v in re.findall(r"\b([ap][12])\s*=\s*(\w+)", line.group(1), re.I)}
    if ends != {"a1": "a", "a2": "a", "p1": "p", "p2": "p"}:
        raise KitError(f"{card}: rppd ends are not a1=a a2=a p1=p p2=p ({ends})")
    mm = re.search(r"^\.model\s+res_rppd\s+r3_cmc[^\n]*\n((?:\+[^\n]*\n?)*)", text, re.M | re.I)
    if not mm:
        raise KitError(f"{card}: no .model res_rppd")
    model = re.sub(r";[^\n]*", "", mm.group(1))
    # r3_cmc's bias-dependent end junction and geometry scaling are not read here
    for name in ("cja", "cjp", "scale", "shrink"):
        if re.search(rf"^\+\s*{name}\s*=", model, re.M | re.I):
            raise KitError(f"{card}: res_rppd sets {name}, which this reader does not handle")
    ca, cp = (_expression(_param(model, n, card), names, card, f"res_rppd {n}") for n in ("ca", "cp"))
    a_m2, p_m = names["a"], names["p"]
    if ca < 0 or cp < 0 or a_m2 <= 0 or p_m <= 0:
        raise KitError(f"{card}: rppd ca = {ca:g}, cp = {cp:g}, a = {a_m2:g}, p = {p_m:g}")
    return ca * a_m2 * 1e12 + cp * p_m * 1e6
