"""The reference paper's 65 nm analytical columns (Tables 3 and 5) rerun from its Table 1 and
constraint tables (2 and 4), with a plain FoM2 grid search beside its graphical pick."""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ekv, optimise, ratio, stage, tomlfile

ROOT = Path(__file__).resolve().parents[2]
FIXTURE = ROOT / "tests" / "fixtures" / "paper_65nm.toml"

# The paper gives no temperature for its analytical column; 27 C is assumed.
TEMP_C = 27.0
TOLERANCE = 0.02
DEVICE_KEYS = ("ispec_sq_a", "n", "vt0_v", "x1_f_per_m2", "x2_f_per_m2", "cgd0_f_per_m",
               "gamma_w", "alpha_n")
CONSTRAINT_KEYS = ("r_s_ohm", "l_p_h", "hr_max", "l_min_m", "a_v_min_db", "s11_max_db")

# grid of the search, log-spaced
IC_GRID = (0.1, 30.0, 241)
W_OVER_L_GRID = (10.0, 1000.0, 241)

# figure, label, scale to the printed unit, unit
FIGURES = (
    ("ic", "IC", 1.0, ""),
    ("i_d_a", "ID", 1e6, "uA"),
    ("l_m", "L", 1e9, "nm"),
    ("w_over_l_n", "(W/L)n", 1.0, ""),
    ("w_over_l_p", "(W/L)p", 1.0, ""),
    ("r_ohm", "R", 1.0, "ohm"),
    ("vdd_v", "VDD", 1.0, "V"),
    ("c_in_f", "Cin", 1e15, "fF"),
    ("c_load_f", "Cload", 1e15, "fF"),
    ("r_in_ohm", "Rin", 1.0, "ohm"),
    ("av_db", "Av", 1.0, "dB"),
    ("bw_hz", "BW", 1e-9, "GHz"),
    ("hr", "HR", 100.0, "%"),
    ("p_dc_w", "PDC", 1e3, "mW"),
    ("nf_db", "NF", 1.0, "dB"),
    ("fom2_ghz_per_mw_um2", "FoM2", 1.0, "GHz/(mW um2)"),
)

# figures the paper chose rather than computed
INPUTS = {"ic", "w_over_l_n"}


class PaperError(ValueError):
    """A fixture that is missing or lacks a table entry, or a search with nothing feasible."""


@dataclass(frozen=True)
class Device:
    ispec_sq_a: float
    n: float
    vt0_v: float
    x1_f_per_m2: float
    x2_f_per_m2: float
    cgd0_f_per_m: float
    gamma_w: float
    alpha_n: float


@dataclass(frozen=True)
class Constraints:
    r_s_ohm: float
    l_p_h: float
    hr_max: float
    l_min_m: float
    a_v_min_db: float
    s11_max_db: float
    bw_min_hz: float | None = None
    nf_max_db: float | None = None


@dataclass(frozen=True)
class Design:
    name: str
    tables: tuple[int, int]  # constraints, results
    constraints: Constraints
    results: dict[str, list]  # figure: the four columns as printed (SI)


@dataclass(frozen=True)
class Paper:
    nmos: Device
    pmos: Device
    designs: tuple[Design, ...]


def _number(table: dict, key: str, where: str) -> float:
    if key not in table:
        raise PaperError(f"{where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PaperError(f"{where}: {key} = {value!r} is not a number")
    return float(value)


def load(path: Path = FIXTURE) -> Paper:
    data = tomlfile.read(Path(path), PaperError, "no such fixture (make paper-fixture writes it)")

    devices = {}
    for model in ("nmos", "pmos"):
        table = data.get("device", {}).get(model)
        if not isinstance(table, dict):
            raise PaperError(f"{path}: no [device.{model}]")
        devices[model] = Device(**{k: _number(table, k, f"{path} [device.{model}]")
                                   for k in DEVICE_KEYS})

    designs = []
    for name, entry in data.get("design", {}).items():
        where = f"{path} [design.{name}]"
        given = entry.get("constraints")
        results = entry.get("results")
        if not isinstance(given, dict) or not isinstance(results, dict):
            raise PaperError(f"{where}: needs constraints and results")
        constraints = Constraints(
            **{k: _number(given, k, where + ".constraints") for k in CONSTRAINT_KEYS},
            bw_min_hz=_number(given, "bw_min_hz", where) if "bw_min_hz" in given else None,
            nf_max_db=_number(given, "nf_max_db", where) if "nf_max_db" in given else None)
        for key, *_ in FIGURES:
            column = results.get(key)
            if not isinstance(column, list) or len(column) != 4:
                raise PaperError(f"{where}.results: {key} needs its four columns")
        tables = (int(_number(entry, "table_constraints", where)),
                  int(_number(entry, "table_results", where)))
        designs.append(Design(name, tables, constraints, results))
    if not designs:
        raise PaperError(f"{path}: no [design.*] tables")
    return Paper(devices["nmos"], devices["pmos"], tuple(designs))


def evaluate(paper: Paper, constraints: Constraints, ic, w_over_l_n) -> dict[str, np.ndarray]:
    """Every analytical figure at (IC, (W/L)n), with the paper's R << ro forms, and the
    constraints of one design; arrays broadcast."""
    nmos, pmos = paper.nmos, paper.pmos
    ic = np.asarray(ic, dtype=float)
    w_over_l_n = np.asarray(w_over_l_n, dtype=float)
    u_t = ekv.thermal_voltage_v(TEMP_C)
    c = constraints

    # devices at X = 0.5: equal IC and equal Gm (29b), (29d)
    w_over_l_p = w_over_l_n * ratio.wp_over_wn(nmos.ispec_sq_a, pmos.ispec_sq_a)
    ispec_n = w_over_l_n * nmos.ispec_sq_a
    i_d = ic * ispec_n
    gm = ekv.gm_s(i_d, ispec_n, nmos.n, u_t)
    q = ekv.qs(ic)

    # input match sets Cin, Cin sets L (section 5.3.1)
    r_in = stage.r_in_short_ohm(gm)
    c_in = stage.c_in_best_f(r_in, c.l_p_h)
    c_gs_n = c_in / (1 + w_over_l_p / w_over_l_n)
    l = np.sqrt(c_gs_n / (w_over_l_n * ekv.cgs0_f_per_m2(ic, nmos.n, nmos.x1_f_per_m2,
                                                         nmos.x2_f_per_m2)))
    w_n, w_p = w_over_l_n * l, w_over_l_p * l
    c_load = ekv.cgd_f(w_n, nmos.cgd0_f_per_m) + ekv.cgd_f(w_p, pmos.cgd0_f_per_m)

    # R from the gain row, and from the NF row where there is one
    gamma = stage.gamma_pair(ekv.gamma_n(ic, nmos.gamma_w, nmos.alpha_n),
                             ekv.gamma_n(ic, pmos.gamma_w, pmos.alpha_n))
    r = stage.r_least_gain_ohm(gm, 10 ** (c.a_v_min_db / 20))
    if c.nf_max_db is not None:
        r = np.maximum(r, stage.r_least_noise_ohm(gm, c.r_s_ohm, 10 ** (c.nf_max_db / 10), gamma))

    # supply from the overdrives, eq. (19a), no body effect
    vod = np.log(q) + 2 * q
    vdd = nmos.vt0_v + pmos.vt0_v + (nmos.n + pmos.n) * u_t * vod

    # an NF row out of reach leaves R infinite, and the figures after it nan
    with np.errstate(invalid="ignore", divide="ignore"):
        a_v = stage.gain_short(gm, r)
        bw = stage.f_high_hz(r, c_load)
        f = stage.noise_factor(gm, r, c.r_s_ohm, gamma)
        p_dc = i_d * vdd
        hr = stage.headroom(i_d, r, vdd)
        fom2 = stage.fom2_ghz_per_mw_um2(a_v, bw, f - 1, p_dc, (w_n + w_p) * l)

        checks = {
            "Rin (52)": stage.meets_r_in(r_in, c.s11_max_db, c.r_s_ohm),
            "L": l >= c.l_min_m,
            "HR (55)": stage.meets_headroom(i_d, r, vdd, c.hr_max),
            "Av (48)": stage.meets_gain(gm, r, 10 ** (c.a_v_min_db / 20)),
        }
        if c.bw_min_hz is not None:
            checks["BW (42)"] = bw >= c.bw_min_hz
        if c.nf_max_db is not None:
            checks["NF (50)"] = stage.meets_noise(gm, r, c.r_s_ohm, 10 ** (c.nf_max_db / 10), gamma)
    feasible = np.logical_and.reduce([np.broadcast_to(v, l.shape) for v in checks.values()])

    return {
        "ic": ic * np.ones_like(l), "i_d_a": i_d, "l_m": l, "w_over_l_n": w_over_l_n * np.ones_like(l),
        "w_over_l_p": w_over_l_p, "r_ohm": r, "vdd_v": vdd, "c_in_f": c_in, "c_load_f": c_load,
        "r_in_ohm": r_in, "av_db": 20 * np.log10(a_v), "bw_hz": bw, "hr": hr, "p_dc_w": p_dc,
        "nf_db": 10 * np.log10(f), "fom2_ghz_per_mw_um2": fom2,
        "feasible": feasible, **{f"meets {k}": v for k, v in checks.items()},
    }


def pick_best(fom: np.ndarray, feasible: np.ndarray) -> int:
    """Index of the greatest FoM among feasible points (the first of equals)."""
    try:
        return optimise.best(fom, feasible)
    except optimise.DesignError as e:
        raise PaperError(str(e)) from None


def search(paper: Paper, constraints: Constraints) -> dict[str, float]:
    ic = np.geomspace(*IC_GRID[:2], IC_GRID[2])
    w_over_l = np.geomspace(*W_OVER_L_GRID[:2], W_OVER_L_GRID[2])
    ic_2d, wl_2d = np.meshgrid(ic, w_over_l, indexing="ij")
    figures = evaluate(paper, constraints, ic_2d, wl_2d)
    k = pick_best(figures["fom2_ghz_per_mw_um2"], figures["feasible"])
    return {key: float(np.ravel(v)[k]) for key, v in figures.items()}


@dataclass(frozen=True)
class Row:
    key: str
    paper: float
    ours: float
    reproduced: bool
    reason: str


def compare(paper: Paper, design: Design) -> list[Row]:
    ic, w_over_l = design.results["ic"][0], design.results["w_over_l_n"][0]
    ours = evaluate(paper, design.constraints, ic, w_over_l)
    rows = []
    for key, *_ in FIGURES:
        printed = design.results[key][0]
        if not isinstance(printed, (int, float)):
            raise PaperError(f"{design.name}: the analytical {key} is {printed!r}, not a number")
        value = float(ours[key])
        reproduced = abs(value / printed - 1) <= TOLERANCE
        reason = ("the paper's chosen point" if key in INPUTS
                  else "" if reproduced else "cause not known")
        rows.append(Row(key, float(printed), value, reproduced, reason))
    return rows


def _show(key: str, value: float) -> str:
    scale = next(s for k, _, s, _ in FIGURES if k == key)
    return f"{value * scale:.4g}"


def render(paper: Paper) -> str:
    lines = [f"UT at {TEMP_C:g} C; 'reproduced' is within {TOLERANCE:.0%} of the paper's value"]
    for design in paper.designs:
        rows = compare(paper, design)
        ic, wl = design.results["ic"][0], design.results["w_over_l_n"][0]
        lines += ["", f"{design.name} (Tables {design.tables[0]} and {design.tables[1]}), "
                  f"IC {ic:g}, (W/L)n {wl:g}",
                  f"{'figure':<8} {'unit':<13} {'paper':>9} {'ours':>9} {'diff':>7}  state"]
        for row in rows:
            label, unit = next((lb, u) for k, lb, _, u in FIGURES if k == row.key)
            state = "reproduced" if row.reproduced else "not reproduced"
            note = f" ({row.reason})" if row.reason else ""
            lines.append(f"{label:<8} {unit:<13} {_show(row.key, row.paper):>9} "
                         f"{_show(row.key, row.ours):>9} {row.ours / row.paper - 1:>+7.1%}  "
                         f"{state}{note}")
        best = search(paper, design.constraints)
        at_pick = evaluate(paper, design.constraints, ic, wl)
        lines.append(
            f"grid search of FoM2 under Table {design.tables[0]} "
            f"({IC_GRID[2]} x {W_OVER_L_GRID[2]} points): IC {best['ic']:.3g}, "
            f"(W/L)n {best['w_over_l_n']:.3g}, FoM2 {best['fom2_ghz_per_mw_um2']:.3g}; "
            f"the paper's pick IC {ic:g}, (W/L)n {wl:g}: FoM2 "
            f"{float(at_pick['fom2_ghz_per_mw_um2']):.3g} here, "
            f"{design.results['fom2_ghz_per_mw_um2'][0]:g} in the paper, "
            f"{'feasible' if bool(at_pick['feasible']) else 'infeasible'} here")
    return "\n".join(lines)
