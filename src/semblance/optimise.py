"""Design map and pick of uwb_lna: the stacked common-gate stage of src/semblance/model.py over
a grid of sizes, bias and body connection, at every corner and crossing of a design request,
with the extracted parameters, the wiring allowances fitted on the last layout and the bias
generator's gate networks."""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import (ekv, gate_network, generator_current, model, ratio, request as requests, stage,
               tomlfile)
from .model import (BIAS_LAW, BODIES, BUILDABLE, C_BODY_F, C_C_F, FBB_DECAP_F, FINGER_N_M,
                    FINGER_P_M, GEN_START_A, I_DIVIDERS_A, LAWS, R_TOP_OHM, V_C_V, Allowances,
                    Corner, Device, Points, corners, evaluate, frequencies, generator_current_a,
                    reference_a, second_stage)
from .oppoint import OperatingPoint

ROOT = Path(__file__).resolve().parents[2]
PARAMS = ROOT / "params" / "sg13g2_lv.toml"
ALLOWANCES = ROOT / "params" / "allowances.toml"
GATE_NETWORKS = ROOT / "params" / "gate_networks.toml"
MEASURED = ROOT / "designs" / "third_layout_measured.toml"
FBB_MODEL_ERROR = ROOT / "params" / "fbb_model_error.toml"
MODEL_ERROR_ROWS = ("s11_max_db", "gain_min_db", "nf_db")
MODEL_ERROR_MAX_DB = 3.0  # a larger error is a broken run, not a model's

K_B = ekv.K_B
MIM_F_PER_UM2 = 1.5e-15

# the pick's law: the bias generator as built (a beta multiplier on rppd holds gm R); DR16's
# clamp on I R is reported beside it, not built
PICK_LAWS = ("held_gm_rppd",)
REPORTED_LAWS = ((PICK_LAWS, "the built generator's law"),
                 (("held_gm_rppd_clamped",), "held gm R with an ideal clamp on I R on top of the built one"),
                 (model.LAWS, "any bias law"))
ROWS = ("s11_max_db", "gain_min_db", "nf_db", "power_w")

# grid (counts bound every loop)
IC_GRID = tuple(float(x) for x in np.geomspace(1.0, 12.0, 10))
W_N_GRID_M = tuple(float(x) * 1e-6 for x in (25, 30, 35, 40, 45, 50, 60, 70, 80))
L_GRID_M = (0.13e-6, 0.18e-6)
R_GRID_OHM = tuple(float(x) for x in (400, 450, 500, 540, 580, 620, 660, 700))
C_1_GRID_F = (3.5e-12, 6e-12, 10e-12)
# (Mn's p-well, Mp's n-well) at tt; the reference's copy through rppd makes them PTAT
FBB_GRID_V = ((0.2, 0.2), (0.25, 0.25), (0.3, 0.3), (0.35, 0.35), (0.3, 0.2), (0.2, 0.3))
PN_FREE = (0.6, 0.8, 1.25, 1.6)  # scales of the X = 0.5 width ratio, for information only

# second-stage variant: a resistor-loaded NMOS common-source stage after OUT, ideal gate bias
CS_W_M = (20e-6, 40e-6, 60e-6)
CS_R_OHM = (300.0, 450.0, 600.0)
CS_IC = (3.0, 8.0)


class DesignError(model.ModelError):
    """A map or pick that cannot be made: missing inputs, or nothing meets the request."""


# inputs
def load_allowances(path: Path = ALLOWANCES) -> Allowances:
    data = tomlfile.read(path, DesignError, "no allowance file (make allowances writes it)")
    table = data.get("allowance", {})
    values = {}
    for name in Allowances.__dataclass_fields__:
        v = table.get(name)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v < 0:
            raise DesignError(f"{path}: [allowance] {name} = {v!r} is not a number >= 0")
        values[name] = float(v)
    return Allowances(**values)


def _current_fits(cs: tuple[Corner, ...], req: requests.DesignRequest, allowances: Allowances,
                  path: Path) -> tuple[dict[str, tuple[float, ...]], tuple[tuple[float, float], ...]]:
    """Each corner's fit of the generator's stack current over its law's, on one grid."""
    grid = generator_current.load(path, tuple(c.name for c in cs))
    tt = next(c for c in cs if c.name == "tt")
    anchored = [built_at(g.op, tt, req, allowances) for g in grid]
    terms = np.concatenate([model.current_terms(p.i_tt_a, p.w_n_m, p.r_ohm) for p in anchored])
    x = model.current_features(terms)
    bounds = tuple((float(lo), float(hi)) for lo, hi in zip(terms.min(axis=0), terms.max(axis=0)))
    fits = {}
    for c in cs:
        law = [float(evaluate(p, c, BIAS_LAW[g.op.bias.kind], req, allowances)["i_core_a"][0])
               for p, g in zip(anchored, grid)]
        ratio = np.array([g.i_stack_a[c.name] for g in grid]) / np.array(law)
        coefficients, _ = generator_current.fit(ratio, x)
        fits[c.name] = tuple(float(v) for v in coefficients)
    return fits, bounds


def load_model_error(path: Path, corners_named: tuple[str, ...]) -> dict[str, dict[str, float]]:
    """ngspice minus the stage model for forward body bias (make fbb-model-error), by corner."""
    data = tomlfile.read(path, DesignError, "no model-error file (make fbb-model-error writes it)")
    out = {}
    for name in corners_named:
        table = data.get(name)
        if not isinstance(table, dict):
            raise DesignError(f"{path}: no [{name}] table")
        out[name] = {}
        for row in MODEL_ERROR_ROWS:
            v = table.get(row)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) \
                    or abs(v) > MODEL_ERROR_MAX_DB:
                raise DesignError(f"{path}: [{name}] {row} = {v!r} is not a number within "
                                  f"{MODEL_ERROR_MAX_DB:g} dB")
            out[name][row] = float(v)
    return out


def gate_networks(cs: tuple[Corner, ...], req: requests.DesignRequest, allowances: Allowances,
                  path: Path = GATE_NETWORKS, currents: Path = generator_current.PARAMS,
                  currents_fbb: Path = generator_current.PARAMS_FBB) -> dict[str, model.GateNetworks]:
    """The generator's gate networks at each corner (params/gate_networks.toml), each with the
    fits of the generator's stack current over its law's, on the grids of
    params/generator_current.toml (wells on X's DC) and params/generator_current_fbb.toml
    (forward body bias)."""
    data = gate_network.load(path, tuple(c.name for c in cs))
    fits, bounds = _current_fits(cs, req, allowances, currents)
    fbb_fits, fbb_bounds = _current_fits(cs, req, allowances, currents_fbb)
    for name, grid_path in ((currents, "wells on X"), (currents_fbb, "forward body bias")):
        body = generator_current.body_of(name)
        if (body == "fbb") != (grid_path == "forward body bias"):
            raise DesignError(f"{name}: its grid has body '{body}', not the {grid_path} the map takes")
    out = {}
    for c in cs:
        row = data.corner(c.name)
        out[c.name] = model.GateNetworks(row.f_hz, row.z_gn_ohm, row.z_gp_ohm, row.v2_gn_v2_per_hz,
                                         row.v2_gp_v2_per_hz, current_fit=fits[c.name],
                                         current_bounds=bounds, fbb_fit=fbb_fits[c.name],
                                         fbb_bounds=fbb_bounds)
    return out


def _entry(corner: Corner, device_model: str, l_m: float) -> dict:
    return model.entry(corner, device_model, l_m)


# the built point and its residuals
def built_points(op: OperatingPoint) -> Points:
    """The operating point as built: its own widths, fingers, current and gates (the dividers
    hold the gates; the generator holds gm R from the current and gm at tt, which evaluate()
    sets)."""
    return model.points_of(op)


def built_at(op: OperatingPoint, tt: Corner, req: requests.DesignRequest,
             allowances: Allowances, gates: dict[str, model.GateNetworks] | None = None) -> Points:
    """The built point with its law's anchor at tt set (the generator holds tt's gm R)."""
    points = built_points(op)
    at_tt = evaluate(points, tt, BIAS_LAW[op.bias.kind], req, allowances,
                     gates=(gates or {}).get(tt.name))
    return replace(points, gm_n_tt_s=at_tt["gm_law_s"])


def built_figures(op: OperatingPoint, cs: tuple[Corner, ...], tt: Corner, req: requests.DesignRequest,
                  allowances: Allowances, gates: dict[str, model.GateNetworks] | None = None
                  ) -> dict[str, dict[str, float]]:
    """The built point's figures at each corner under the law of its own bias."""
    points = built_at(op, tt, req, allowances, gates)
    law = BIAS_LAW[op.bias.kind]
    return {c.name: {k: float(v[0]) for k, v in evaluate(points, c, law, req, allowances,
                                                          gates=(gates or {}).get(c.name)).items()}
            for c in cs}


def measured_op_file(path: Path = MEASURED) -> Path:
    """The operating point that a measured file's figures belong to (its op_file, from the
    project's root)."""
    data = tomlfile.read(path, DesignError, "no measured figures of the built point")
    name = data.get("op_file")
    if not isinstance(name, str) or not name:
        raise DesignError(f"{path}: op_file = {name!r} does not name the built point")
    return ROOT / name


def load_measured(path: Path = MEASURED) -> dict[str, dict[str, float]]:
    data = tomlfile.read(path, DesignError, "no measured figures of the built point")
    out: dict[str, dict[str, float]] = {}
    for k, entry in enumerate(data.get("corner", [])):
        name = entry.get("name")
        figures = {}
        for row in ("s11_max_db", "gain_min_db", "nf_db"):
            v = entry.get(row)
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise DesignError(f"{path}: [[corner]] {k + 1} {row} = {v!r} is not a number")
            figures[row] = float(v)
        if not isinstance(name, str) or name in out:
            raise DesignError(f"{path}: [[corner]] {k + 1} needs a name of its own")
        out[name] = figures
    if not out:
        raise DesignError(f"{path}: no [[corner]] figures")
    return out


def residuals(measured: dict[str, dict[str, float]], predicted: dict[str, dict[str, float]],
              binding: tuple[str, ...]) -> dict[str, dict[str, float]]:
    """Measured minus predicted at the built point, per row and binding corner (DR12)."""
    out = {}
    for name in binding:
        if name not in measured:
            raise DesignError(f"no measured figures at binding corner {name}")
        out[name] = {row: measured[name][row] - predicted[name][row] for row in measured[name]}
    return out


def meets(figures: dict[str, np.ndarray], residual: dict[str, float],
          spec: requests.Spec) -> np.ndarray:
    """The binding rows at one corner after the residual, and the stack's compliance."""
    return ((figures["s11_max_db"] + residual.get("s11_max_db", 0.0) <= spec.s11_max_db)
            & (figures["gain_min_db"] + residual.get("gain_min_db", 0.0) >= spec.gain_min_db)
            & (figures["nf_db"] + residual.get("nf_db", 0.0) <= spec.nf_max_db)
            & (figures["power_w"] <= spec.power_max_w)
            & (figures["compliant"] > 0.5))


def shortfall(figures: dict[str, np.ndarray], residual: dict[str, float],
              spec: requests.Spec) -> np.ndarray:
    """The worst row's miss in dB after the residual (0 where every row is met)."""
    misses = [figures["s11_max_db"] + residual.get("s11_max_db", 0.0) - spec.s11_max_db,
              spec.gain_min_db - figures["gain_min_db"] - residual.get("gain_min_db", 0.0),
              figures["nf_db"] + residual.get("nf_db", 0.0) - spec.nf_max_db]
    return np.maximum(np.max(misses, axis=0), 0.0)


def best(score: np.ndarray, usable: np.ndarray) -> int:
    """Index of the greatest score among usable points (the first of equals)."""
    score, usable = np.ravel(score), np.ravel(usable).astype(bool)
    if score.shape != usable.shape:
        raise DesignError(f"{score.size} scores against {usable.size} flags")
    usable = usable & np.isfinite(score)
    if not usable.any():
        raise DesignError(f"no point of {score.size} is usable")
    return int(np.argmax(np.where(usable, score, -np.inf)))


def fom2(figures: dict[str, np.ndarray], w_n_m: np.ndarray, w_p_m: np.ndarray,
         l_m: np.ndarray) -> np.ndarray:
    """Eq. (57) at one corner: least in-band gain, f_high, excess NF, power, transistor area."""
    return stage.fom2_ghz_per_mw_um2(10 ** (figures["gain_min_db"] / 20), figures["f_high_hz"],
                                     10 ** (figures["nf_db"] / 10) - 1, figures["power_w"],
                                     (w_n_m + w_p_m) * l_m)


# the map
@dataclass
class Map:
    """Every point of the grid: its sizes and bias (meta) and its figures at each corner."""
    meta: dict[str, np.ndarray]
    figures: dict[str, dict[str, np.ndarray]]
    corners: tuple[Corner, ...]
    residuals: dict[str, dict[str, float]]
    built: dict[str, dict[str, float]]  # the built point's prediction with allowances
    ideal_built: dict[str, dict[str, float]]  # and without

    @property
    def size(self) -> int:
        return len(self.meta["w_n_m"])

    def select(self, **conditions) -> np.ndarray:
        keep = np.ones(self.size, dtype=bool)
        for key, value in conditions.items():
            column = self.meta[key]
            keep &= np.isin(column, value) if isinstance(value, (tuple, list)) else column == value
        return keep


def _grid(tt: Corner, l_m: float, body: str, vbs_n: float, vbs_p: float,
          pn_scale: float) -> Points:
    u_t = ekv.thermal_voltage_v(tt.temp_c)
    mn = Device(_entry(tt, "sg13_lv_nmos", l_m), vbs_n, u_t, "sg13_lv_nmos", tt.grid)
    mp = Device(_entry(tt, "sg13_lv_pmos", l_m), vbs_p, u_t, "sg13_lv_pmos", tt.grid)
    wp_over_wn = ratio.wp_over_wn(mn.ispec_sq_a, mp.ispec_sq_a) * pn_scale
    ic, w_n, r, c_1 = (np.ravel(g) for g in np.meshgrid(IC_GRID, W_N_GRID_M, R_GRID_OHM, C_1_GRID_F,
                                                        indexing="ij"))
    i_tt = ic * ekv.ispec_a(w_n, l_m, mn.ispec_sq_a)
    return Points(l_m=l_m, body=body, vbs_n_v=vbs_n, vbs_p_v=vbs_p, w_n_m=w_n,
                  w_p_m=w_n * wp_over_wn, i_tt_a=i_tt, r_ohm=r, c_1_f=c_1)


def lengths(req: requests.DesignRequest) -> tuple[float, ...]:
    """The grid's lengths at or above the request's least length, shortest first."""
    l_min = req.transistor.l_min_m
    kept = tuple(l for l in sorted(L_GRID_M) if l >= l_min)
    if not kept:
        grid = ", ".join(f"{l * 1e6:g}" for l in sorted(L_GRID_M))
        raise requests.RequestError(f"transistor.l_min_m: {l_min * 1e6:g} um leaves no length "
                                    f"of the map's grid ({grid} um)")
    return kept


def _blocks(grid_lengths: tuple[float, ...]):
    """(L, body, VBS n, VBS p, P/N scale, law, second stage) of every part of the grid."""
    bodies = [("source", 0.0, 0.0), ("ac", 0.0, 0.0)] + [("fbb", n, p) for n, p in FBB_GRID_V]
    for l_m in grid_lengths:
        for body, n, p in bodies:
            for law in LAWS:
                yield l_m, body, n, p, 1.0, law, None
    for scale in PN_FREE:
        yield grid_lengths[0], "ac", 0.0, 0.0, scale, "held_current", None
    for stage_2 in itertools.product(CS_W_M, CS_R_OHM, CS_IC):
        yield grid_lengths[0], "ac", 0.0, 0.0, 1.0, "held_current", stage_2


def design_map(req: requests.DesignRequest, params: ekv.Params, allowances: Allowances,
               measured: dict[str, dict[str, float]], op: OperatingPoint,
               gates: dict[str, model.GateNetworks] | None = None,
               buildable_only: bool = False,
               fbb_error: dict[str, dict[str, float]] | None = None) -> Map:
    grid_lengths = lengths(req)
    cs = corners(params, req)
    tt = next((c for c in cs if c.name == "tt"), None)
    if tt is None:
        raise DesignError("the request has no tt corner")
    binding = tuple(c.name for c in cs if c.binding)
    f = frequencies(req)

    # the built point, with and without the allowances, under the law of its own bias
    built = built_figures(op, cs, tt, req, allowances, gates)
    ideal = built_figures(op, cs, tt, req, Allowances.none())
    res = residuals(measured, built, binding)

    meta: dict[str, list] = {k: [] for k in ("l_m", "body", "vbs_n_v", "vbs_p_v", "pn_scale", "law",
                                               "stages", "cs_w_m", "cs_r_ohm", "cs_ic", "ic_tt",
                                               "w_n_m", "w_p_m", "r_ohm", "c_1_f")}
    figures: dict[str, dict[str, list]] = {c.name: {} for c in cs}
    for l_m, body, vbs_n, vbs_p, scale, law, cs_point in _blocks(grid_lengths):
        if buildable_only and (body not in BUILDABLE or scale != 1.0 or cs_point):
            continue
        points = _grid(tt, l_m, body, vbs_n, vbs_p, scale)
        stages = {c.name: second_stage(c, req, l_m, *cs_point, f) for c in cs} if cs_point else {}
        at = (gates or {}).get
        at_tt = evaluate(points, tt, law, req, allowances, stages.get("tt"), at("tt"))
        fixed = replace(points, v_gn_v=at_tt["v_gn_v"], v_gp_v=at_tt["v_gp_v"],
                        gm_n_tt_s=at_tt["gm_law_s"])
        for c in cs:
            got = at_tt if c is tt else evaluate(fixed, c, law, req, allowances, stages.get(c.name),
                                                 at(c.name))
            if body == "fbb" and fbb_error:
                got = dict(got)
                for row, error in fbb_error[c.name].items():
                    got[row] = got[row] + error
            for k, v in got.items():
                figures[c.name].setdefault(k, []).append(v)
        n = len(points.w_n_m)
        ic_tt = points.i_tt_a / ekv.ispec_a(points.w_n_m, l_m,
                                            Device(_entry(tt, "sg13_lv_nmos", l_m), vbs_n,
                                                   ekv.thermal_voltage_v(tt.temp_c), "sg13_lv_nmos",
                                                   tt.grid).ispec_sq_a)
        for key, value in (("l_m", l_m), ("body", body), ("vbs_n_v", vbs_n), ("vbs_p_v", vbs_p),
                           ("pn_scale", scale), ("law", law), ("stages", 2 if cs_point else 1),
                           ("cs_w_m", cs_point[0] if cs_point else 0.0),
                           ("cs_r_ohm", cs_point[1] if cs_point else 0.0),
                           ("cs_ic", cs_point[2] if cs_point else 0.0)):
            meta[key].append(np.full(n, value, dtype=object if isinstance(value, str) else float))
        for key, value in (("ic_tt", ic_tt), ("w_n_m", points.w_n_m), ("w_p_m", points.w_p_m),
                           ("r_ohm", points.r_ohm), ("c_1_f", points.c_1_f)):
            meta[key].append(value)
    return Map(meta={k: np.concatenate(v) for k, v in meta.items()},
               figures={c: {k: np.concatenate(v) for k, v in d.items()} for c, d in figures.items()},
               corners=cs, residuals=res, built=built, ideal_built=ideal)


# pick, figures and report
ROW_SENSE = {"s11_max_db": "max", "gain_min_db": "min", "nf_db": "max", "power_w": "max"}


def binding_names(m: Map) -> tuple[str, ...]:
    return tuple(c.name for c in m.corners if c.binding)


def feasible(m: Map, spec: requests.Spec, margins: bool = True) -> np.ndarray:
    """Points that meet every binding row at every binding corner (after the residuals)."""
    keep = np.ones(m.size, dtype=bool)
    for name in binding_names(m):
        keep &= meets(m.figures[name], m.residuals[name] if margins else {}, spec)
    return keep


def held_crossings(m: Map) -> tuple[Corner, ...]:
    """The crossings where the pick holds S11 and compliance: every one but the slow corner
    colder than tt, where the built loop lets its gates rest on their rails (the report
    prints it)."""
    return tuple(c for c in m.corners if not c.binding
                 and not (c.process == "ss" and c.temp_c < 27.0))


def compliance_held(corner: Corner) -> bool:
    """Whether the pick holds a held crossing's compliance as well as its S11. Not at the fast
    corner hotter than tt: under the built generator, clamp included, no forward-body-bias
    point keeps both drains 50 mV over VDsat there and S11 and NF at the binding corners,
    and holding it costs 1.7 dB of least gain (docs/design-map.md); s11_crossing keeps its
    own record (doc/attempts.md)."""
    return not (corner.process == "ff" and corner.temp_c > 27.0)


def crossing_residual(m: Map, corner: Corner) -> dict[str, float]:
    """A crossing takes the residuals of the binding corner of its own process (tt's where
    there is none)."""
    for c in m.corners:
        if c.binding and c.process == corner.process:
            return m.residuals[c.name]
    return m.residuals["tt"]


def holds(m: Map, spec: requests.Spec) -> np.ndarray:
    """Points that hold S11, NF, power and compliance at every binding corner after the
    residuals, and S11 and (compliance_held) compliance at the held crossings (DR22, DR25)."""
    keep = np.ones(m.size, dtype=bool)
    for name in binding_names(m):
        f, r = m.figures[name], m.residuals[name]
        keep &= ((f["s11_max_db"] + r.get("s11_max_db", 0.0) <= spec.s11_max_db)
                 & (f["nf_db"] + r.get("nf_db", 0.0) <= spec.nf_max_db)
                 & (f["power_w"] <= spec.power_max_w) & (f["compliant"] > 0.5))
    for c in held_crossings(m):
        f, r = m.figures[c.name], crossing_residual(m, c)
        keep &= f["s11_max_db"] + r.get("s11_max_db", 0.0) <= spec.s11_max_db
        if compliance_held(c):
            keep &= f["compliant"] > 0.5
    return keep


def least_gain_db(m: Map) -> np.ndarray:
    """Each point's least gain over the binding corners, residuals added."""
    return np.min([m.figures[n]["gain_min_db"] + m.residuals[n].get("gain_min_db", 0.0)
                   for n in binding_names(m)], axis=0)


def pick(m: Map, spec: requests.Spec, bodies: tuple[str, ...] = BUILDABLE,
         laws: tuple[str, ...] = PICK_LAWS) -> tuple[int, bool, float]:
    """(index, met, gain shortfall in dB) among single-stage points of the given bodies and
    bias laws: the best FoM2 at tt among those that meet every binding row; else the greatest
    least gain among those that hold every other row (holds()); else the least shortfall of
    the worst row among those whose stack complies at every binding corner."""
    buildable = m.select(body=list(bodies), law=list(laws), pn_scale=1.0, stages=1)
    ok = feasible(m, spec) & buildable
    if ok.any():
        score = fom2(m.figures["tt"], m.meta["w_n_m"], m.meta["w_p_m"], m.meta["l_m"])
        return best(score, ok), True, 0.0
    held = holds(m, spec) & buildable
    if held.any():
        gain = least_gain_db(m)
        k = best(gain, held)
        return k, False, float(max(spec.gain_min_db - gain[k], 0.0))
    miss = np.zeros(m.size)
    complies = buildable.copy()
    for name in binding_names(m):
        f = m.figures[name]
        miss = np.maximum(miss, shortfall(f, m.residuals[name], spec))
        complies &= (f["compliant"] > 0.5) & (f["power_w"] <= spec.power_max_w)
    usable = complies if complies.any() else buildable
    k = best(-miss, usable)
    return k, False, float(miss[k])


def best_figures(m: Map, keep: np.ndarray) -> dict[str, dict[str, tuple[float, int]]]:
    """The best figure of each row at each corner among the kept points whose stack complies
    there, with no margins, and the index that reaches it."""
    out: dict[str, dict[str, tuple[float, int]]] = {}
    for c in m.corners:
        f = m.figures[c.name]
        usable = keep & (f["compliant"] > 0.5)
        out[c.name] = {}
        for row, sense in ROW_SENSE.items():
            if not usable.any():
                out[c.name][row] = (math.nan, -1)
                continue
            score = f[row] if sense == "min" else -f[row]
            k = best(score, usable)
            out[c.name][row] = (float(f[row][k]), k)
    return out


def mim_area_um2(m: Map, k: int) -> float:
    """MIM plate area of C_1, C_c and the well decaps: one of C_BODY_F for AC-grounded wells,
    two of FBB_DECAP_F for forward-biased ones (DR21)."""
    body = m.meta["body"][k]
    wells = {"source": 0.0, "ac": C_BODY_F, "fbb": 2 * FBB_DECAP_F}[body]
    return float((m.meta["c_1_f"][k] + C_C_F + wells) / MIM_F_PER_UM2)


def describe(m: Map, k: int) -> str:
    meta = m.meta
    body = meta["body"][k]
    if body == "fbb":
        body += f" ({meta['vbs_n_v'][k]:.2f}/{meta['vbs_p_v'][k]:.2f} V at tt)"
    text = (f"L {meta['l_m'][k] * 1e6:.2f} um, Wn {meta['w_n_m'][k] * 1e6:.0f} um, "
            f"Wp {meta['w_p_m'][k] * 1e6:.1f} um, IC {meta['ic_tt'][k]:.2f} at tt, "
            f"R {meta['r_ohm'][k]:.0f} ohm, C_1 {meta['c_1_f'][k] * 1e12:.1f} pF, body {body}, "
            f"{meta['law'][k]}")
    if meta["stages"][k] == 2:
        text += (f", + CS {meta['cs_w_m'][k] * 1e6:.0f} um at IC {meta['cs_ic'][k]:g} "
                 f"into {meta['cs_r_ohm'][k]:.0f} ohm")
    if meta["pn_scale"][k] != 1.0:
        text += f", P/N ratio x{meta['pn_scale'][k]:g}"
    return text + f", MIM {mim_area_um2(m, k):.0f} um2"


ROW_LABEL = {"s11_max_db": "s11", "gain_min_db": "gain", "nf_db": "nf", "power_w": "power"}


def _row(value: float, row: str) -> str:
    """A row's figure with its name and unit, as the report prints it."""
    shown = f"{value * 1e3:.2f} mW" if row == "power_w" else f"{value:.2f} dB"
    return f"{ROW_LABEL[row]} {shown}"


def report(m: Map, req: requests.DesignRequest, chosen: tuple[int, bool, float],
           built_name: str = "the built point") -> str:
    spec = req.spec
    room_mv = (req.supply.vdd_v - 2 * V_C_V) * 1e3
    lines = []
    binding = binding_names(m)

    # residuals at the built point (DR12)
    lines.append(f"built point ({built_name}, held gates): prediction with the fitted "
                 "allowances, and the residual (measured - predicted) taken as the margin")
    for name in binding:
        b, r = m.built[name], m.residuals[name]
        lines.append(f"  {name:<8} " + ", ".join(f"{_row(b[row], row)} ({r[row]:+.2f} dB)"
                                                  for row in ("s11_max_db", "gain_min_db", "nf_db")))

    # best figures
    groups = (("single stage, buildable bodies", m.select(body=list(BUILDABLE), pn_scale=1.0, stages=1)),
              ("single stage, forward body bias", m.select(body="fbb", pn_scale=1.0, stages=1)),
              ("two stages (CS after OUT)", m.select(stages=2)),
              ("P/N ratio free (information)", m.select(stages=1)))
    for title, keep in groups:
        lines.append(f"best figure of each row at each corner, no margins, each row's best from "
                     f"its own point (a line is not one point): {title}")
        table = best_figures(m, keep)
        for c in m.corners:
            mark = "" if c.binding else " (crossing, not binding)"
            cells = ", ".join(_row(v, row) for row, (v, _) in table[c.name].items())
            lines.append(f"  {c.name:<16} {cells}{mark}")

    # the pick, and the best of each body option at the crossings (DR15, DR16, DR19, DR22)
    k, met, miss = chosen
    held = holds(m, spec)
    if met:
        rule = "pick (best FoM2 at tt, every binding row met after the residuals): "
    elif held[k]:
        rule = (f"pick (S11, NF, power and compliance held, greatest least gain; gain short by "
                f"{miss:.2f} dB): ")
    else:
        rule = f"no point holds S11, NF, power and compliance; least shortfall {miss:.2f} dB: "
    lines.append(rule + describe(m, k))
    lines += _point_lines(m, k, room_mv, m.corners)
    gain = least_gain_db(m)
    for body in BODIES:
        kb = -1
        for laws, law_text in REPORTED_LAWS:
            keep = m.select(body=body, law=list(laws), pn_scale=1.0, stages=1) & held
            if not keep.any():
                lines.append(f"body {body}, {law_text}: no point holds S11, NF, power and compliance")
                continue
            kb = best(gain, keep)
            lines.append(f"body {body}, {law_text}: best least gain with S11 and NF held "
                         f"{gain[kb]:.2f} dB: {describe(m, kb)}")
        if kb >= 0:
            lines += _point_lines(m, kb, room_mv, [c for c in m.corners if not c.binding
                                                    or c.name == "ss_hot"])
    keep = m.select(stages=2) & held
    lines.append("two stages: " + (f"best least gain with S11 and NF held {gain[best(gain, keep)]:.2f} dB: "
                                   f"{describe(m, best(gain, keep))}" if keep.any()
                                   else "no point holds S11, NF, power and compliance"))
    return "\n".join(lines)


def _point_lines(m: Map, k: int, room_mv: float, corners_shown) -> list[str]:
    lines = []
    for c in corners_shown:
        f = m.figures[c.name]
        r = m.residuals.get(c.name, {})
        rows = ", ".join(_row(f[row][k] + r.get(row, 0.0), row)
                         for row in ("s11_max_db", "gain_min_db", "nf_db"))
        lines.append(
            f"  {c.name:<16} i_core {f['i_core_a'][k] * 1e6:.0f} uA, {rows} "
            f"(residuals {'added' if r else 'none'}), {_row(f['power_w'][k], 'power_w')}, "
            f"gate span {f['gate_span_v'][k] * 1e3:.0f} of {room_mv:.0f} mV, "
            f"GN/GP margins {f['gn_margin_v'][k] * 1e3:.0f}/{f['gp_margin_v'][k] * 1e3:.0f} mV, "
            f"VDS-VDsat {f['vds_margin_n_v'][k] * 1e3:.0f}/{f['vds_margin_p_v'][k] * 1e3:.0f} mV")
    return lines


def ideal_bound(m: Map, spec: requests.Spec) -> dict[str, tuple[float, int]]:
    """Best least gain with S11 at its limit, corner by corner, for buildable single stages:
    on a map made without allowances this is the ideal-element bound (C_1 on the grid)."""
    keep = m.select(body=list(BUILDABLE), pn_scale=1.0, stages=1)
    out = {}
    for name in binding_names(m):
        f = m.figures[name]
        usable = keep & (f["compliant"] > 0.5) & (f["s11_max_db"] <= spec.s11_max_db)
        if not usable.any():
            out[name] = (math.nan, -1)
            continue
        k = best(f["gain_min_db"], usable)
        out[name] = (float(f["gain_min_db"][k]), k)
    return out


# outputs


def _toml(value) -> str:
    if isinstance(value, (bool, np.bool_)):
        return "true" if value else "false"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        if not math.isfinite(value):
            return '"nan"'
        text = f"{float(value):.6g}"
        return text if ("e" in text or "." in text) else text + ".0"
    return '"' + str(value).replace('"', "'") + '"'


def write_op(m: Map, k: int, met: bool, miss: float, template: OperatingPoint,
             req: requests.DesignRequest, path: Path, header: str) -> None:
    """The picked point in the operating-point form that netlist.py and the layout generator read, with
    its predictions in a [prediction] table."""
    meta, tt = m.meta, m.figures["tt"]
    ng_n = max(int(round(meta["w_n_m"][k] / FINGER_N_M)), 1)
    ng_p = max(int(round(meta["w_p_m"][k] / FINGER_P_M)), 1)
    # fingers near the drawn ones, in 10 nm steps, so the total width stays the map's
    w_n = ng_n * round(meta["w_n_m"][k] / ng_n / 10e-9) * 10e-9
    w_p = ng_p * round(meta["w_p_m"][k] / ng_p / 10e-9) * 10e-9
    i_tt = float(tt["i_law_a"][k])  # what the generator's replica is sized for
    w_r = float(model.load_width_m(np.array(i_tt)))
    body = str(meta["body"][k])
    core = {"l_m": float(meta["l_m"][k]), "w_n_m": w_n, "ng_n": ng_n,
            "w_p_m": w_p, "ng_p": ng_p, "r_load_ohm": float(meta["r_ohm"][k]),
            "w_r_load_m": w_r, "c_1_f": float(meta["c_1_f"][k]), "c_c_f": C_C_F,
            "body": body, "r_body_ohm": template.core.r_body_ohm,
            "c_body_f": FBB_DECAP_F if body == "fbb" else template.core.c_body_f, "i_core_a": i_tt}
    if body == "fbb":
        core.update(v_well_n_v=float(meta["vbs_n_v"][k]), v_well_p_v=float(meta["vbs_p_v"][k]))
    bias = {f: getattr(template.bias, f) for f in template.bias.__dataclass_fields__}
    bias.update(kind="generator", i_divider_a=None, r_on_switch_ohm=None, r_top_ohm=R_TOP_OHM)
    bias["v_gn_v"], bias["v_gp_v"] = float(tt["v_gn_v"][k]), float(tt["v_gp_v"][k])
    bias = {key: v for key, v in bias.items() if v is not None}
    lines = [header, f'kit = "{req.kit}"', f"vdd_v = {_toml(req.supply.vdd_v)}", "", "[core]"]
    lines += [f"{key} = {_toml(v)}" for key, v in core.items()]
    lines += ["", "[bias]"] + [f"{key} = {_toml(v)}" for key, v in bias.items()]
    prediction = {"met": met, "shortfall_db": miss, "law": meta["law"][k], "body": body,
                  "vbs_n_v": meta["vbs_n_v"][k], "vbs_p_v": meta["vbs_p_v"][k],
                  "ic_tt": meta["ic_tt"][k], "w_over_l_n": meta["w_n_m"][k] / meta["l_m"][k],
                  "w_over_l_p": meta["w_p_m"][k] / meta["l_m"][k],
                  "w_p_grid_m": meta["w_p_m"][k],
                  "gate_span_tt_v": tt["gate_span_v"][k], "mim_area_um2": mim_area_um2(m, k),
                  "fom2_tt_ghz_per_mw_um2": float(fom2(tt, meta["w_n_m"], meta["w_p_m"],
                                                       meta["l_m"])[k])}
    lines += ["", "# predictions of the design map (residuals of the built point added at the",
              "# binding corners); the widths above are whole fingers in 10 nm steps", "[prediction]"]
    lines += [f"{key} = {_toml(v)}" for key, v in prediction.items()]
    for c in m.corners:
        f, r = m.figures[c.name], m.residuals.get(c.name, {})
        lines += ["", f"[prediction.{c.name}]", f"binding = {_toml(c.binding)}",
                  f"residuals_added = {_toml(bool(r))}"]
        for key in ("s11_max_db", "gain_min_db", "nf_db"):
            lines.append(f"{key} = {_toml(f[key][k] + r.get(key, 0.0))}")
        for key in ("power_w", "i_core_a", "r_in_ohm", "gm_in_s", "f_high_hz", "gate_span_v",
                    "gn_margin_v", "gp_margin_v", "vds_margin_n_v", "vds_margin_p_v"):
            lines.append(f"{key} = {_toml(f[key][k])}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_map(m: Map, req: requests.DesignRequest, chosen: tuple[int, bool, float],
              bound: dict[str, tuple[float, int]], path: Path, header: str) -> None:
    k, met, miss = chosen
    lines = [header, f"points = {m.size}", f"met = {_toml(met)}", f"shortfall_db = {_toml(miss)}",
             f'pick = "{describe(m, k)}"', ""]
    for name, r in m.residuals.items():
        lines += [f"[residual.{name}]"] + [f"{row} = {_toml(v)}" for row, v in r.items()] + [""]
    for name, (value, kb) in bound.items():
        lines += [f"[ideal_bound.{name}]", f"gain_min_db = {_toml(value)}",
                  f'point = "{describe(m, kb) if kb >= 0 else "none"}"', ""]
    groups = {"buildable": m.select(body=list(BUILDABLE), pn_scale=1.0, stages=1),
              "forward_body_bias": m.select(body="fbb", pn_scale=1.0, stages=1),
              "two_stages": m.select(stages=2), "pn_free": m.select(stages=1)}
    for group, keep in groups.items():
        for name, rows in best_figures(m, keep).items():
            lines.append(f"[best.{group}.{name}]")
            for row, (value, kb) in rows.items():
                lines.append(f"{row} = {_toml(value)}")
                lines.append(f'{row}_point = "{describe(m, kb) if kb >= 0 else "none"}"')
            lines.append("")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def figure(m: Map, req: requests.DesignRequest, chosen: tuple[int, bool, float], run_name: str):
    """Each row against IC at every corner for the pick's sizes, as the reference paper's design
    graphs (Figures 8 and 12), with the request's limits, the pick, and each point filled where
    it meets every row at that corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    k, met, miss = chosen
    spec, band = req.spec, req.band
    same = np.ones(m.size, dtype=bool)
    for key in ("l_m", "body", "vbs_n_v", "vbs_p_v", "pn_scale", "law", "stages", "w_n_m",
                "r_ohm", "c_1_f"):
        same &= m.meta[key] == m.meta[key][k]
    index = np.flatnonzero(same)
    index = index[np.argsort(m.meta["ic_tt"][index])]
    ic = m.meta["ic_tt"][index]
    feasible_here = feasible(m, spec)[index]

    # the figures as the pick judges them: residuals added at the binding corners
    band_text = f"{band.f_lo_hz / 1e9:g}-{band.f_hi_hz / 1e9:g} GHz"
    panels = (("gain_min_db", f"least gain, {band_text} (dB)", spec.gain_min_db, 1.0),
              ("s11_max_db", f"worst S11, {band_text} (dB)", spec.s11_max_db, 1.0),
              ("nf_db", f"NF at {spec.nf_frequency_hz / 1e9:g} GHz (dB)", spec.nf_max_db, 1.0),
              ("power_w", "power (mW)", spec.power_max_w, 1e3))
    fig, axes = plt.subplots(2, 2, figsize=(10, 7))
    colours = plt.rcParams["axes.prop_cycle"].by_key()["color"]
    for ax, (row, label, limit, scale) in zip(axes.flat, panels):
        for n, c in enumerate(m.corners):
            colour = colours[n % len(colours)]
            residual = m.residuals.get(c.name, {})
            values = (m.figures[c.name][row][index] + residual.get(row, 0.0)) * scale
            meets_here = meets(m.figures[c.name], residual, spec)[index]
            ax.plot(ic, values, "-" if c.binding else ":", color=colour, label=c.name)
            ax.plot(ic[meets_here], values[meets_here], "o", ms=4, color=colour,
                    gid=f"meets:{c.name}")
            ax.plot(ic[~meets_here], values[~meets_here], "o", ms=4, color=colour,
                    markerfacecolor="none", gid=f"misses:{c.name}")
            pick_value = (m.figures[c.name][row][k] + residual.get(row, 0.0)) * scale
            ax.plot([m.meta["ic_tt"][k]], [pick_value], "*", ms=11, color="black",
                    markerfacecolor="none", gid=f"pick:{c.name}")
        ax.axhline(limit * scale, color="red", ls="--", lw=1, gid="limit")
        for x in ic[feasible_here]:
            ax.axvline(x, color="green", alpha=0.3, lw=4, gid="feasible")
        ax.set_ylabel(label)
        ax.set_xscale("log")
        ax.set_xlabel("IC at tt")
        ax.grid(True, which="both", alpha=0.3)

    keys = [Line2D([], [], color="red", ls="--", label="limit of the request"),
            Line2D([], [], ls="none", marker="*", ms=9, color="black", markerfacecolor="none",
                   label="pick"),
            Line2D([], [], ls="none", marker="o", color="gray", label="meets every row there"),
            Line2D([], [], ls="none", marker="o", color="gray", markerfacecolor="none",
                   label="misses a row, or the stack does not comply"),
            Line2D([], [], color="green", alpha=0.3, lw=4,
                   label="meets every binding row (none)" if not feasible_here.any()
                   else "meets every binding row")]
    corner_keys = axes[0, 0].get_legend_handles_labels()[0]
    fig.legend(handles=corner_keys + keys, loc="lower center", ncol=4, fontsize=7)
    state = "pick" if met else f"least shortfall {miss:.2f} dB"
    fig.suptitle(f"{state}: {describe(m, k)}\nresiduals of the built point added at the binding "
                 f"corners. Run: {run_name}", fontsize=7)
    fig.tight_layout(rect=(0, 0.1, 1, 1))
    return fig


def plot(m: Map, req: requests.DesignRequest, chosen: tuple[int, bool, float], path: Path,
         run_name: str) -> None:
    fig = figure(m, req, chosen, run_name)
    import matplotlib.pyplot as plt

    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)
    plt.close(fig)
