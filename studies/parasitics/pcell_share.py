"""The kit PCells' own drain-to-source coupling per metre of width, fitted to signoff's
extraction of the test cells that studies/parasitics/pcell.py draws."""

from __future__ import annotations

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from semblance import extract  # noqa: E402
from semblance.allowance import AllowanceError, node_capacitance, read  # noqa: E402

CONFIG = ROOT / "studies" / "parasitics" / "pcell_signoff.toml"
EXTRACTED = ROOT / "build" / "study_pcell" / "extracted"
OUT = ROOT / "studies" / "parasitics" / "pcell.toml"
TOOL = "studies/parasitics/pcell_share.py"
COMMAND = ("signoff extract studies/parasitics/pcell_signoff.toml --out build/study_pcell/signoff "
           "--to build/study_pcell/extracted")
KINDS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
PAIRS = (("d", "s"), ("d", "g"), ("s", "g"))

_DEVICE = re.compile(r"X\w+\s+D\s+G\s+S\s+B\s+(\S+)\s+(.*)", re.I)
_SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3}


class ShareError(ValueError):
    """An input that cannot give the fit: the message names the file and what is wrong."""


@dataclass(frozen=True)
class Variant:
    cell: str
    model: str
    ng: int
    w_m: float
    c_f: dict[tuple[str, str], float]  # by net pair; a pair with no capacitor is left out

    @property
    def finger_m(self) -> float:
        return self.w_m / self.ng


@dataclass(frozen=True)
class Line:
    slope: float
    intercept: float
    residuals: tuple[float, ...]

    @property
    def rms(self) -> float:
        return math.sqrt(sum(r * r for r in self.residuals) / len(self.residuals))


def cells(config: Path) -> list[tuple[str, Path, Path]]:
    """Each cell of the configuration with its layout and schematic."""
    try:
        library = tomllib.loads(config.read_text())["library"]
        patterns = library["layout"], library["schematic"]
        names = list(library["cells"])
    except FileNotFoundError:
        raise ShareError(f"{config}: no such configuration") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as e:
        raise ShareError(f"{config}: no [library] with cells, layout and schematic ({e!r})") from None
    return [(n, ROOT / patterns[0].format(cell=n), ROOT / patterns[1].format(cell=n)) for n in names]


def length(text: str, where: str) -> float:
    m = re.fullmatch(r"([0-9.]+(?:e[+-]?\d+)?)([unm]?)", text, re.I)
    if not m:
        raise ShareError(f"{where}: '{text}' is not a length")
    return float(m.group(1)) * _SCALE[m.group(2).lower()]


def declared(schematic: Path) -> tuple[str, float, int]:
    """Model, total width and fingers of the one device in a test cell's schematic."""
    try:
        lines = schematic.read_text().splitlines()
    except FileNotFoundError:
        raise ShareError(f"{schematic}: no schematic; draw the cells with pcell.py") from None
    found = [m for m in map(_DEVICE.fullmatch, (t.strip() for t in lines)) if m]
    if len(found) != 1:
        raise ShareError(f"{schematic}: {len(found)} device lines on D G S B, not one")
    model = found[0].group(1).lower()
    if model not in KINDS:
        raise ShareError(f"{schematic}: model {model} is neither {' nor '.join(KINDS)}")
    params = dict(p.lower().split("=", 1) for p in found[0].group(2).split() if "=" in p)
    if "w" not in params or "ng" not in params:
        raise ShareError(f"{schematic}: the device has no w= or ng=")
    return model, length(params["w"], str(schematic)), int(params["ng"])


def measure(cell: str, layout: Path, schematic: Path, folder: Path) -> Variant:
    netlist = folder / f"{cell}.spice"
    if not netlist.is_file():
        raise ShareError(f"{netlist}: no netlist; run `{COMMAND}`")
    for source in (layout, schematic):
        if source.is_file() and source.stat().st_mtime > netlist.stat().st_mtime:
            raise ShareError(f"{netlist}: older than {source}, so {cell} was not extracted since; "
                             f"run `{COMMAND}`")
    model, w_m, ng = declared(schematic)
    try:
        extracted = read(netlist)
    except AllowanceError as e:
        raise ShareError(f"{cell} did not extract cleanly: {e}") from None

    # Magic gives one device a finger; they must add up to the schematic's
    fingers = [d for d in extracted.devices if d.model == model]
    strays = [d.name for d in extracted.devices if d.model != model]
    if not fingers or strays:
        raise ShareError(f"{netlist}: {len(fingers)} {model} and strays {strays}; {cell} did not extract")
    drawn = sum(d.w_m for d in fingers)
    if len(fingers) != ng or abs(drawn - w_m) > 1e-3 * w_m:
        raise ShareError(f"{netlist}: {len(fingers)} fingers of {drawn * 1e6:g} um in all, "
                         f"where {schematic.name} has ng = {ng}, w = {w_m * 1e6:g} um")

    couplings: dict[tuple[str, str], float] = {}
    for a, b in PAIRS:
        forward = node_capacitance(extracted, a)[1].get(b)
        backward = node_capacitance(extracted, b)[1].get(a)
        if forward is None or backward is None:
            continue
        if abs(forward - backward) > 1e-6 * max(forward, backward):
            raise ShareError(f"{netlist}: C({a},{b}) reads {forward:.4g} F from {a} "
                             f"and {backward:.4g} F from {b}")
        couplings[(a, b)] = forward
    if couplings.get(("d", "s"), 0.0) <= 0.0:
        raise ShareError(f"{netlist}: D has no capacitance to S, so the extraction is not the one "
                         "this study needs (parasitics = \"rc\", D and S labelled on metal?)")
    return Variant(cell, model, ng, w_m, couplings)


def fit(variants: list[Variant], pair: tuple[str, str]) -> Line:
    """Least squares of C against total width: the slope in F/m, the intercept in F."""
    w = np.array([v.w_m for v in variants])
    c = np.array([v.c_f[pair] for v in variants])
    (slope, intercept), *_ = np.linalg.lstsq(np.vstack([w, np.ones_like(w)]).T, c, rcond=None)
    return Line(float(slope), float(intercept), tuple(float(r) for r in c - (slope * w + intercept)))


def series(variants: list[Variant]) -> dict[str, dict[str, list[Variant]]]:
    """For each model, the finger series (most finger counts at one finger width, three at
    least) and the length series (most finger widths at one finger count), if there is one."""
    out: dict[str, dict[str, list[Variant]]] = {}
    for model in KINDS:
        group = [v for v in variants if v.model == model]
        by_width: dict[int, list[Variant]] = {}
        by_ng: dict[int, list[Variant]] = {}
        for v in group:
            by_width.setdefault(round(v.finger_m * 1e9), []).append(v)
            by_ng.setdefault(v.ng, []).append(v)
        fingers = max(by_width.values(), key=lambda vs: len({v.ng for v in vs}), default=[])
        if len({v.ng for v in fingers}) < 3:
            raise ShareError(f"{model}: no three finger counts at one finger width, so the fit would "
                             "leave no residual")
        out[model] = {"fingers": fingers}
        lengths = max(by_ng.values(), key=lambda vs: len({round(v.finger_m * 1e9) for v in vs}))
        if len({round(v.finger_m * 1e9) for v in lengths}) >= 3:
            out[model]["length"] = lengths
    return out


def number(value: float) -> str:
    text = f"{value:.6g}"
    return text if re.search(r"[.e]", text) else text + ".0"


def render(groups: dict[str, dict[str, list[Variant]]],
           lines: dict[tuple[str, str, tuple[str, str]], Line]) -> str:
    out = [f"# Generated by {TOOL} from `{COMMAND}` on {extract.today()} at commit "
           f"{extract.git_commit(ROOT)}; do not edit, rerun it.\n",
           "# C in F and widths in m. [pcell] fits C against total width at the devices' own finger\n",
           "# width, and its slope is taken for the PCell's share and its intercept for the straps'.\n",
           "# [length] fits C at one finger count and several finger widths, so its slope holds only what\n",
           "# grows with the stripes' length, and per_finger is what each finger's ends and Via1 landings add.\n",
           "\n[pcell]\n"]
    for model, kind in KINDS.items():
        out.append(f"{kind}_ds_f_per_m = {number(lines[('fingers', model, ('d', 's'))].slope)}\n")
    for model, kind in KINDS.items():
        out.append(f"{kind}_straps_f = {number(lines[('fingers', model, ('d', 's'))].intercept)}\n")
    for model, kind in KINDS.items():
        ds = lines[("fingers", model, ("d", "s"))]
        out.append(f"{kind}_ds_rms_residual_f = {number(ds.rms)}\n")
        out.append(f"{kind}_ds_max_residual_f = {number(max(abs(r) for r in ds.residuals))}\n")
    for model, kind in KINDS.items():
        for pair in PAIRS[1:]:
            line = lines.get(("fingers", model, pair))
            if line is not None:
                out.append(f"{kind}_{''.join(pair)}_f_per_m = {number(line.slope)}\n")
                out.append(f"{kind}_{''.join(pair)}_intercept_f = {number(line.intercept)}\n")

    length = [(model, pair, line) for (name, model, pair), line in lines.items() if name == "length"]
    if length:
        out.append("\n[length]\n")
    for model, pair, line in length:
        kind, ng = KINDS[model], groups[model]["length"][0].ng
        out.append(f"{kind}_{''.join(pair)}_f_per_m = {number(line.slope)}\n")
        out.append(f"{kind}_{''.join(pair)}_per_finger_f = {number(line.intercept / ng)}\n")
        out.append(f"{kind}_{''.join(pair)}_rms_residual_f = {number(line.rms)}\n")

    seen: set[str] = set()
    for model in KINDS:
        for v in groups[model]["fingers"] + groups[model].get("length", []):
            if v.cell in seen:
                continue
            seen.add(v.cell)
            out.append(f'\n[[variant]]\ncell = "{v.cell}"\nmodel = "{v.model}"\nng = {v.ng}\n'
                       f"w_m = {number(v.w_m)}\n")
            out.extend(f"c_{a}{b}_f = {number(v.c_f[(a, b)])}\n" for a, b in PAIRS if (a, b) in v.c_f)
    return "".join(out)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="the folder given to --to")
    parser.add_argument("--out", type=Path, default=OUT)
    args = parser.parse_args(argv)
    try:
        variants = [measure(cell, layout, schematic, args.extracted)
                    for cell, layout, schematic in cells(args.config)]
        groups = series(variants)
    except ShareError as e:
        print(f"pcell_share: {e}", file=sys.stderr)
        return 1

    lines: dict[tuple[str, str, tuple[str, str]], Line] = {}
    for model, named in groups.items():
        for name, group in named.items():
            for pair in PAIRS:
                if all(pair in v.c_f for v in group):
                    lines[(name, model, pair)] = fit(group, pair)
                elif name == "fingers":
                    print(f"pcell_share: note: C({pair[0]},{pair[1]}) is missing in some {model} variant, "
                          "so it is not fitted", file=sys.stderr)

    print(f"{'cell':22} {'model':13} {'ng':>3} {'w_um':>7} {'C(D,S) fF':>10} {'C(D,G) fF':>10} {'C(S,G) fF':>10}")
    for v in variants:
        shown = [f"{v.c_f[p] * 1e15:10.4f}" if p in v.c_f else f"{'-':>10}" for p in PAIRS]
        print(f"{v.cell:22} {v.model:13} {v.ng:3d} {v.w_m * 1e6:7.2f} {' '.join(shown)}")
    for (name, model, pair), line in lines.items():
        residuals = " ".join(f"{r * 1e18:+.2f}" for r in line.residuals)
        print(f"{name:7} {KINDS[model]} C({pair[0].upper()},{pair[1].upper()}): {line.slope * 1e9:.5f} fF/um "
              f"{line.intercept * 1e15:+.4f} fF, rms residual {line.rms * 1e18:.2f} aF ({residuals} aF)")

    args.out.write_text(render(groups, lines))
    print(f"pcell_share: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
