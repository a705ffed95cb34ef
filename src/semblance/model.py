"""The stacked common-gate stage as the design map, the agreement check and the turn-on read it.

One evaluation runs five steps on arrays of points at one corner: the bias solve (current, X,
gates and each device's VDS under a bias law), the small signal (gm, gmb, gds, gamma and the
device capacitances at that bias), the node capacitances (devices, wiring allowances, rppd's
own and the body network), the band (a nodal solve of X, OUT, DP and the two wells with the
gate networks folded in, for S11 and gain) and the noise (the same network transposed, so every
source's path to OUT comes out of one solve).
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from . import ekv, kit, netlist, request as requests

K_B = ekv.K_B
T_SOURCE_K = 290.0


class ModelError(ValueError):
    """Inputs the stage model cannot take."""


# fixed parts of the block, as the layouts draw them
FINGER_N_M = 5.0e-6
FINGER_P_M = 5.5e-6
C_C_F = 0.5e-12
R_BODY_OHM = 5000.0  # RB, X to the wells
RB_W_M = 0.5e-6
C_BODY_F = 1e-12  # CB, the wells' decap when AC-grounded
FBB_DECAP_F = 2e-12  # one well decap a well with forward body bias (DR21)
FBB_FEED_W_M = 0.5e-6  # rppd width of the well feeds
I_DIVIDERS_A = 80e-6  # the first cut's two EN-gated dividers of 40 uA at typ
V_C_V = 0.025  # a gate's least distance from its rail
R_TOP_OHM = 3000.0  # the generator's gate tops: their pull current is most of the bias's supply current
GEN_START_A = 3e-6  # MU1 stays on against MU2 (schematic .op)
VDS_MARGIN_V = 0.05  # each device's VDS above its VDsat
RPPD_A_PER_M = 0.2e-3 / 1e-6  # load current per rppd width, as the first point keeps it
RPPD_W_MIN_M = 3e-6

VBS_V = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]  # the extraction's body-bias grid
BODIES = ("source", "ac", "fbb")
LAWS = ("held_current", "held_gm_rppd", "held_gates", "held_gm_rppd_clamped")
GENERATOR_LAWS = ("held_gm_rppd", "held_gm_rppd_clamped")
BAND_POINTS = 10
BISECTIONS = 40  # on log I: 2^-40 of the 1e-8 .. 20e-3 A range
DIBL_STEPS = 4  # VT0 follows VDS at about 0.08 V/V, so X settles in a few steps
X, OUT, DP, BN, BP = range(5)
# the solve's node of each: tied wells share X's, AC-grounded ones share one node
NODE_MAP = {"source": (0, 1, 2, 0, 0), "ac": (0, 1, 2, 3, 3), "fbb": (0, 1, 2, 3, 4)}


# corners
@dataclass(frozen=True)
class Corner:
    name: str
    binding: bool
    temp_c: float
    nmos: dict  # the raw [[device]] entries at this corner, by L in nm
    pmos: dict
    r_scale: float  # rppd at this corner and temperature over typ at 27 C
    c_scale: float  # cmim the same
    res: str = "typ"
    cap: str = "typ"
    process: str = "tt"
    grid: "Grid | None" = None


def corners(params: ekv.Params, req: requests.DesignRequest) -> tuple[Corner, ...]:
    """The request's corners with the extracted devices of the same process and temperature."""
    raw = params.raw
    if [float(v) for v in raw.get("conditions", {}).get("vbs_v", [])] != VBS_V:
        raise ModelError(f"{params.path}: its body-bias grid is not the map's {VBS_V} V")
    passives = {c["res"]: c for c in raw["corner"]}
    passives_cap = {c["cap"]: c for c in raw["corner"]}
    sections = {(c["section"], float(c["temp_c"])): c["name"] for c in raw["corner"]}
    grid = grid_of(raw)
    typ_r, typ_c = passives.get("res_typ"), passives_cap.get("cap_typ")
    if typ_r is None or typ_c is None:
        raise ModelError(f"{params.path}: no res_typ or cap_typ corner")
    out = []
    for c in req.corner:
        name = sections.get((f"mos_{c.process}", float(c.temp_c)))
        if name is None:
            raise ModelError(f"{params.path}: no extraction at {c.process} {c.temp_c:g} C "
                             f"(for corner {c.name}); make extract covers its corners")
        r, cap = passives.get(f"res_{c.res}"), passives_cap.get(f"cap_{c.cap}")
        if r is None or cap is None:
            raise ModelError(f"{params.path}: no passives res_{c.res} or cap_{c.cap}")
        dt = c.temp_c - 27.0
        r_scale = r["rppd_rsh_ohm"] / typ_r["rppd_rsh_ohm"] * (
            1 + r["rppd_tc1_per_k"] * dt + r["rppd_tc2_per_k2"] * dt * dt)
        c_scale = cap["cmim_c_area_f_per_m2"] / typ_c["cmim_c_area_f_per_m2"] * (
            1 + cap["cmim_tc1_per_k"] * dt + cap["cmim_tc2_per_k2"] * dt * dt)
        entries = {}
        for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            entries[model] = {round(e["l_m"] * 1e9): e for e in raw["device"]
                              if e["model"] == model and e["corner"] == name}
        out.append(Corner(c.name, c.binding, float(c.temp_c), entries["sg13_lv_nmos"],
                          entries["sg13_lv_pmos"], float(r_scale), float(c_scale), c.res, c.cap,
                          c.process, grid))
    return tuple(out)


def entry(corner: Corner, model: str, l_m: float) -> dict:
    table = corner.nmos if model == "sg13_lv_nmos" else corner.pmos
    e = table.get(round(l_m * 1e9))
    if e is None:
        raise ModelError(f"no {model} at {corner.name}, L = {l_m * 1e6:g} um in the parameters")
    return e


# one device
@dataclass(frozen=True)
class Grid:
    """The extraction's gds grid: the tables over VDS have a row a VDS and a column an IC."""
    vds_v: tuple[float, ...]
    ic: tuple[float, ...]

    def table(self, rows, name: str) -> np.ndarray:
        table = np.asarray(rows, dtype=float)
        if table.shape != (len(self.vds_v), len(self.ic)) or not np.all(np.isfinite(table)):
            raise ModelError(f"table {name} is not {len(self.vds_v)} x {len(self.ic)} finite "
                             "numbers (rerun make extract)")
        return table

    def at(self, table: np.ndarray, vds_v: np.ndarray, ic: np.ndarray) -> np.ndarray:
        """Linear in VDS and in log IC, clamped at the grid's edges."""
        vds = np.clip(vds_v, self.vds_v[0], self.vds_v[-1])
        log_ic = np.log(self.ic)
        x = np.clip(np.log(ic), log_ic[0], log_ic[-1])
        by_ic = np.stack([np.interp(vds, self.vds_v, table[:, j]) for j in range(len(self.ic))])
        j = np.clip(np.searchsorted(log_ic, x, side="right") - 1, 0, len(self.ic) - 2)
        low = np.take_along_axis(by_ic, j[None, ...], 0)[0] if by_ic.ndim > 1 else by_ic[j]
        high = np.take_along_axis(by_ic, (j + 1)[None, ...], 0)[0] if by_ic.ndim > 1 else by_ic[j + 1]
        return low + (high - low) * (x - log_ic[j]) / (log_ic[j + 1] - log_ic[j])


def grid_of(raw: dict) -> Grid:
    conditions = raw.get("conditions", {})
    values = [conditions.get(k) for k in ("gds_vds_v", "gds_ic")]
    for name, v in zip(("gds_vds_v", "gds_ic"), values):
        if not isinstance(v, list) or len(v) < 2 or any(b <= a for a, b in zip(v, v[1:])):
            raise ModelError(f"[conditions] {name} = {v!r} is not a rising list")
    return Grid(tuple(float(x) for x in values[0]), tuple(float(x) for x in values[1]))


@dataclass(frozen=True)
class Device:
    """One device's extracted parameters at a corner, length and body bias."""
    entry: dict
    vbs_v: float
    u_t_v: float
    model: str
    grid: Grid

    def _vbs(self, name: str) -> float:
        return float(np.interp(self.vbs_v, VBS_V, self.entry[name]))

    @property
    def ispec_sq_a(self) -> float:
        return self._vbs("ispec_sq_at_vbs_a") if self.vbs_v else float(self.entry["ispec_sq_a"])

    @property
    def n(self) -> float:
        return self._vbs("n_at_vbs") if self.vbs_v else float(self.entry["n"])

    @property
    def lambda_c(self) -> float:
        return float(self.entry["lambda_c"])

    @property
    def gmb_over_gm(self) -> float:
        return self._vbs("gmb_over_gm_at_vbs")

    def table(self, name: str, vds_v: np.ndarray, ic: np.ndarray) -> np.ndarray:
        return self.grid.at(self.grid.table(self.entry[name], name), vds_v, ic)

    def log_table(self, name: str, vds_v: np.ndarray, ic: np.ndarray) -> np.ndarray:
        """A positive table interpolated in its logarithm: gds falls about exponentially with
        VDS near VDsat, where the design sits."""
        return np.exp(self.grid.at(np.log(self.grid.table(self.entry[name], name)), vds_v, ic))

    def vgs_v(self, ic: np.ndarray, vds_v: np.ndarray) -> np.ndarray:
        """EKV's VGS(IC), set onto the measured VGS at each grid bias, then moved by the body
        bias (the VBS table)."""
        columns = np.asarray(self.grid.ic)
        measured = self.grid.table(self.entry["vgs_at_vds_v"], "vgs_at_vds_v")
        n0 = float(self.entry["n"])
        shape = ekv.vgs_v(columns, 0.0, n0, self.u_t_v, self.lambda_c)
        offset = self.grid.at(measured - shape[None, :], vds_v, ic)
        shift = self._vbs("vt0_at_vbs_v") - self.entry["vt0_at_vbs_v"][0]
        return ekv.vgs_v(ic, 0.0, self.n, self.u_t_v, self.lambda_c) + offset + shift

    def _body(self, name: str, at_zero: float) -> float:
        """A measured change with body bias at the design's VDS and current (a ratio to, or a
        shift from, its value at VBS = 0, which is at_zero)."""
        if not self.vbs_v:
            return at_zero
        if name not in self.entry:
            raise ModelError(f"{self.model}: the parameters have no {name} (make extract)")
        return self._vbs(name)

    def ic_at_zero_vbs(self, i_a: np.ndarray, ispec_a: np.ndarray) -> np.ndarray:
        """The inversion coefficient that the same current has without body bias."""
        return i_a / (ispec_a * float(self.entry["ispec_sq_a"]) / self.ispec_sq_a)

    def gm_s(self, i_a: np.ndarray, ispec_a: np.ndarray, vds_v: np.ndarray) -> np.ndarray:
        """EKV gm scaled by the measured gm/ID over EKV's at the drain voltage, at VBS = 0; with
        forward body bias, the measured change of gm/ID at equal current on top."""
        measured = self.grid.table(self.entry["gm_over_id_at_vds_per_v"], "gm_over_id_at_vds_per_v")
        columns = np.asarray(self.grid.ic)
        n0 = float(self.entry["n"])
        ekv_columns = ekv.gm_id_norm(columns, self.lambda_c) / (n0 * self.u_t_v)
        ic0 = self.ic_at_zero_vbs(i_a, ispec_a)
        ratio = self.grid.at(measured / ekv_columns[None, :], vds_v, ic0)
        return (ekv.gm_s(i_a, i_a / ic0, n0, self.u_t_v, self.lambda_c) * ratio
                * self._body("gm_id_ratio_at_vbs", 1.0))

    def gds_s(self, i_a: np.ndarray, ispec_a: np.ndarray, vds_v: np.ndarray) -> np.ndarray:
        """The measured gds/ID at VBS = 0, with forward body bias its measured change on top."""
        ic0 = self.ic_at_zero_vbs(i_a, ispec_a)
        return i_a * self.log_table("gds_over_id_per_v", vds_v, ic0) * self._body("gds_id_ratio_at_vbs", 1.0)

    def vdsat_v(self, vds_v: np.ndarray, ic: np.ndarray) -> np.ndarray:
        """The kit's own VDsat (PSP's vdss) at the bias."""
        return self.table("vdsat_at_vds_v", vds_v, ic) + self._body("vdsat_shift_at_vbs_v", 0.0)

    def gamma(self, vds_v: np.ndarray, ic: np.ndarray) -> np.ndarray:
        """Drain noise at 4 GHz over 4 k T gm, at the drain voltage."""
        return self.table("gamma_4ghz_at_vds", vds_v, ic)

    def cgd_f(self, w_m: np.ndarray, vds_v: np.ndarray, ic: np.ndarray) -> np.ndarray:
        return self.table("cgd_at_vds_f_per_m", vds_v, ic) * w_m

    def junctions_f(self, w_m: np.ndarray, ng: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        """(drain, source) junction to the well at the drawn fingers, from the kit's AD/PD and
        AS/PS rules."""
        w_m, ng = np.broadcast_arrays(np.asarray(w_m, dtype=float), np.asarray(ng, dtype=float))
        area, perimeter = self.entry["cjd_area_f_per_m2"], self.entry["cjd_perimeter_f_per_m"]
        drain, source = np.empty(w_m.shape), np.empty(w_m.shape)
        for k in np.ndindex(w_m.shape):
            d = _diffusion(self.model, float(w_m[k]), int(ng[k]))
            drain[k] = area * d.ad_m2 + perimeter * d.pd_m
            source[k] = area * d.as_m2 + perimeter * d.ps_m
        return drain, source


@lru_cache(maxsize=4096)
def _diffusion(model: str, w_m: float, ng: int) -> kit.Diffusion:
    return kit.mos_diffusion(model, w_m, ng)


@lru_cache(maxsize=4096)
def _rppd_end_f(w_m: float, r_ohm: float) -> float:
    """One end of an rppd load of r_ohm drawn at w_m, as netlist.py splits it into segments."""
    _, l_m = netlist.rppd_segments(r_ohm, w_m, kit.rppd())
    return kit.rppd_end_capacitance_f(w_m, l_m)


def rppd_end_f(w_m, r_ohm) -> np.ndarray:
    w_m, r_ohm = np.broadcast_arrays(np.asarray(w_m, dtype=float), np.asarray(r_ohm, dtype=float))
    return np.array([_rppd_end_f(float(w), float(r)) for w, r in zip(w_m.ravel(), r_ohm.ravel())]
                    ).reshape(w_m.shape)


def vdsat_v(ic: np.ndarray, u_t_v: float) -> np.ndarray:
    """EKV saturation voltage, 2 UT sqrt(IC + 1/4) + 3 UT (moderate inversion)."""
    return 2 * u_t_v * np.sqrt(ic + 0.25) + 3 * u_t_v


def fingers(w_m: np.ndarray, finger_m: float) -> np.ndarray:
    return np.maximum(np.round(np.asarray(w_m) / finger_m), 1)


# points and what the map fits to the layout and the generator
@dataclass
class Points:
    """Sizes and bias at tt of many points, all with the same L and body connection."""
    l_m: float
    body: str
    vbs_n_v: float
    vbs_p_v: float
    w_n_m: np.ndarray
    w_p_m: np.ndarray
    i_tt_a: np.ndarray
    r_ohm: np.ndarray
    c_1_f: np.ndarray
    v_gn_v: np.ndarray | None = None  # gates at tt, set by the tt evaluation (or the built point)
    v_gp_v: np.ndarray | None = None
    gm_n_tt_s: np.ndarray | None = None
    ng_n: np.ndarray | None = None  # drawn fingers, else from the finger widths
    ng_p: np.ndarray | None = None
    r_body_ohm: float = R_BODY_OHM
    c_body_f: float = C_BODY_F
    w_r_m: np.ndarray | None = None  # rppd width of the loads, else from the current
    # fbb: the share of each well's offset reached while the wells charge after EN (turn-on);
    # the feeds in the network stay as drawn
    well_share_n: float = 1.0
    well_share_p: float = 1.0


@dataclass(frozen=True)
class Allowances:
    """Wiring fitted on the extraction of the last layout (params/allowances.toml): capacitance
    per unit of width or of plate, and the paths' resistance in ohm, which the layouts keep at
    about the same whatever the widths (docs/core-layout.md)."""
    x_wiring_f_per_m: float
    c1_plate_f_per_f: float
    dp_wiring_f_per_m: float
    cc_plate_f_per_f: float
    out_wiring_f_per_m: float
    x_dp_coupling_f: float
    x_out_coupling_f: float
    x_rfin_coupling_f: float
    x_body_coupling_f: float
    out_dp_coupling_f: float
    out_body_coupling_f: float
    dp_body_coupling_f: float
    x_series_ohm: float
    cc_series_ohm: float
    body_well_ohm: float
    body_wiring_f: float
    gn_ohm: float
    gp_ohm: float
    vss_rp_ohm: float
    vss_gn_decap_ohm: float
    vss_body_ohm: float
    vdd_rn_ohm: float
    vdd_gp_decap_ohm: float
    out_ohm: float
    dp_ohm: float

    @staticmethod
    def none() -> Allowances:
        return Allowances(**{name: 0.0 for name in Allowances.__dataclass_fields__})


def current_terms(i_tt_a, w_n_m, r_ohm) -> np.ndarray:
    """What the generator's error follows: ln(I / Wn) (the current density, which sizes the
    replica's fingers), I R at tt (the drop the replica must copy) and ln Wn."""
    i_tt_a, w_n_m, r_ohm = np.broadcast_arrays(np.asarray(i_tt_a, float), np.asarray(w_n_m, float),
                                               np.asarray(r_ohm, float))
    return np.stack([np.log(i_tt_a / w_n_m), i_tt_a * r_ohm, np.log(w_n_m)], axis=-1)


def current_features(terms: np.ndarray) -> np.ndarray:
    """The fit's features: 1, the three terms, and the squares and product of the first two."""
    d, ir, lw = terms[..., 0], terms[..., 1], terms[..., 2]
    return np.stack([np.ones_like(d), d, ir, lw, ir * ir, d * d, d * ir], axis=-1)


@dataclass(frozen=True)
class GateNetworks:
    """What the bias generator puts behind GN and GP at one corner, and its stack current over
    the law's (its replica error)."""
    f_hz: np.ndarray
    z_gn_ohm: np.ndarray  # complex, over f_hz
    z_gp_ohm: np.ndarray
    v2_gn_v2_per_hz: float
    v2_gp_v2_per_hz: float
    current_fit: tuple[float, ...] = ()  # ln(stack / law current) on current_features
    current_bounds: tuple[tuple[float, float], ...] = ()  # each term's range on the fit's grid
    fbb_fit: tuple[float, ...] = ()  # the same with forward body bias, replica in the wells
    fbb_bounds: tuple[tuple[float, float], ...] = ()

    def ratio(self, points: Points) -> np.ndarray:
        """The generator's stack current over its law's at each point; outside the fit's grid
        each term is held at the grid's edge; without a fit, 1."""
        fit, bounds = ((self.fbb_fit, self.fbb_bounds) if points.body == "fbb"
                       else (self.current_fit, self.current_bounds))
        if not fit:
            return np.ones(np.shape(points.r_ohm))
        terms = current_terms(points.i_tt_a, points.w_n_m, points.r_ohm)
        low, high = np.array(bounds).T
        x = current_features(np.clip(terms, low, high))
        return np.exp(x @ np.asarray(fit))

    def at(self, f_hz: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
        def interp(z):
            return np.interp(f_hz, self.f_hz, z.real) + 1j * np.interp(f_hz, self.f_hz, z.imag)
        return interp(self.z_gn_ohm), interp(self.z_gp_ohm)


@dataclass(frozen=True)
class SecondStage:
    """A common-source stage after OUT at one corner: its load on OUT, its gain and its own
    output noise over the frequencies of the evaluation."""
    w_m: float
    r_ohm: float
    ic: float
    i_a: float
    c_in_f: np.ndarray
    gain: np.ndarray  # complex, over frequency
    noise_v2_per_hz: np.ndarray
    vds_margin_v: float


def second_stage(corner: Corner, req: requests.DesignRequest, l_m: float, w_m: float,
                 r_ohm: float, ic: float, f_hz: np.ndarray) -> SecondStage:
    u_t = ekv.thermal_voltage_v(corner.temp_c)
    t_k = corner.temp_c + ekv.T_ZERO_K
    m3 = Device(entry(corner, "sg13_lv_nmos", l_m), 0.0, u_t, "sg13_lv_nmos", corner.grid)
    ispec = ekv.ispec_a(w_m, l_m, m3.ispec_sq_a)
    i = ic * ispec
    r = r_ohm * corner.r_scale
    vds = np.asarray(req.supply.vdd_v - i * r)
    gm = float(m3.gm_s(np.asarray(i), np.asarray(ispec), vds))
    cgs = float(ekv.cgs0_f_per_m2(ic, m3.n, m3.entry["x1_f_per_m2"], m3.entry["x2_f_per_m2"])) * w_m * l_m
    cgd = float(m3.cgd_f(np.asarray(w_m), vds, np.asarray(ic)))
    drain, _ = m3.junctions_f(np.asarray(w_m), fingers(w_m, FINGER_N_M))
    c_out = req.load.c_load_f + cgd + float(drain)
    s = 2j * np.pi * f_hz
    z = r / (1 + s * r * c_out)
    gain = -gm * z
    c_in = cgs + cgd * (1 + np.abs(gain))
    noise = (4 * K_B * t_k * (float(m3.gamma(vds, np.asarray(ic))) * gm + 1 / r)) * np.abs(z) ** 2
    return SecondStage(w_m, r_ohm, ic, float(i), c_in, gain, noise,
                       float(vds - m3.vdsat_v(vds, np.asarray(ic))))


# the bias generator's supply current
def reference_a(corner: Corner) -> float:
    """The beta multiplier's current at a corner, taken as PTAT over rppd (its weak-inversion
    law) from GEN_I_REF_A at tt."""
    t_ratio = (corner.temp_c + ekv.T_ZERO_K) / (27.0 + ekv.T_ZERO_K)
    return netlist.GEN_I_REF_A * t_ratio / corner.r_scale


def generator_current_a(i_ref_a: float, gn_margin_v: np.ndarray, gp_margin_v: np.ndarray,
                        r_top_ohm: float, i_limit_a: float = 0.0,
                        wells: bool = False) -> np.ndarray:
    """What the bias generator draws from VDD beside the stack.

    The reference draws i_ref twice (MR3, MR4) and MU1 stays on. The replica and MST together
    carry what MK and the error diode MD sink, so MST's standing current adds nothing of its
    own. MC1 pulls GN's margin through RTOP, MM2 pushes GP's margin through RBOT, and MM1
    carries the same again into MC2, of which MD takes 1 / GEN_PULL_OVER_ERROR. The clamp draws
    its limit i_limit_a (RK, MKD), MLA's copy of the reference, and twice the reference's excess
    over the limit in MLF; what MLG pushes into DQP leaves the replica's share. With forward
    body bias MWN's copy runs from VDD through the feeds to MWP. The enable switches'
    on-resistance (about 100 and 60 ohm) is left out."""
    for name, v in (("i_ref_a", i_ref_a), ("r_top_ohm", r_top_ohm)):
        if not (math.isfinite(v) and v > 0):
            raise ModelError(f"generator: {name} = {v!r} is not a number > 0")
    if not (math.isfinite(i_limit_a) and i_limit_a >= 0):
        raise ModelError(f"generator: i_limit_a = {i_limit_a!r} is not a number >= 0")
    top = np.maximum(gn_margin_v, 0.0) / r_top_ohm
    foot = np.maximum(gp_margin_v, 0.0) / r_top_ohm

    reference = 2 * i_ref_a + GEN_START_A
    loop = netlist.GEN_MIRROR * i_ref_a + foot / netlist.GEN_PULL_OVER_ERROR
    clamp = 0.0
    if i_limit_a:
        clamp = i_limit_a + i_ref_a + netlist.GEN_MIRROR * max(i_ref_a - i_limit_a, 0.0)
    copy = netlist.GEN_WELL_COPY_A * i_ref_a / netlist.GEN_I_REF_A if wells else 0.0
    return reference + loop + top + 2 * foot + clamp + copy


def limit_a(corner: Corner) -> float:
    """The clamp's limit at a corner: (VDD - VGS) / RK, taken as following RK alone."""
    return netlist.GEN_I_LIMIT_A / corner.r_scale


F_LOW_HZ = 500e6  # mid-band Rin and Av: over the well decap's corner, under the output pole


def frequencies(req: requests.DesignRequest) -> np.ndarray:
    """The band in BAND_POINTS steps, the NF frequency, then F_LOW_HZ."""
    return np.concatenate([np.linspace(req.band.f_lo_hz, req.band.f_hi_hz, BAND_POINTS),
                           [req.spec.nf_frequency_hz, F_LOW_HZ]])


def _solve_bisect(f, lo: np.ndarray, hi: np.ndarray) -> np.ndarray:
    """The root of a decreasing f between lo and hi, by a fixed count of halvings."""
    for _ in range(BISECTIONS):
        mid = (lo + hi) / 2
        positive = f(mid) > 0
        lo = np.where(positive, mid, lo)
        hi = np.where(positive, hi, mid)
    return (lo + hi) / 2


# step 1: bias
@dataclass
class Bias:
    i_a: np.ndarray
    v_x_v: np.ndarray
    vds_n_v: np.ndarray
    vds_p_v: np.ndarray
    ic_n: np.ndarray
    ic_p: np.ndarray
    ispec_n_a: np.ndarray
    ispec_p_a: np.ndarray
    v_gn_v: np.ndarray
    v_gp_v: np.ndarray
    gate_span_v: np.ndarray
    gm_law_s: np.ndarray  # what the law holds: EKV gm at its own current, before the generator's error
    i_law_a: np.ndarray  # the law's current, before the generator's error


def well_offset_v(v_tt_v: float, corner: Corner) -> float:
    """A well's forward bias at a corner: the reference's copy through the well's rppd feed,
    so PTAT from its tt value (rppd's corner cancels)."""
    return v_tt_v * reference_a(corner) * corner.r_scale / netlist.GEN_I_REF_A


def well_feed_ohm(v_tt_v: float) -> float:
    """The rppd feed from X that carries the reference's copy to give a well its offset at tt."""
    return v_tt_v / netlist.GEN_WELL_COPY_A


def devices(points: Points, corner: Corner) -> tuple[Device, Device]:
    u_t = ekv.thermal_voltage_v(corner.temp_c)
    vbs_n, vbs_p = points.vbs_n_v, points.vbs_p_v
    if points.body == "fbb":
        vbs_n = well_offset_v(vbs_n, corner) * points.well_share_n
        vbs_p = well_offset_v(vbs_p, corner) * points.well_share_p
    return (Device(entry(corner, "sg13_lv_nmos", points.l_m), vbs_n, u_t, "sg13_lv_nmos",
                   corner.grid),
            Device(entry(corner, "sg13_lv_pmos", points.l_m), vbs_p, u_t, "sg13_lv_pmos",
                   corner.grid))


def bias(points: Points, corner: Corner, law: str, req: requests.DesignRequest,
         gates: GateNetworks | None = None) -> Bias:
    """Stack current, X and the gates under a bias law, with the generator's stack current over
    its law's from gates (the generator's laws only)."""
    if law not in LAWS:
        raise ModelError(f"bias law '{law}' is not one of {', '.join(LAWS)}")
    if points.body not in BODIES:
        raise ModelError(f"body '{points.body}' is not one of {', '.join(BODIES)}")
    mn, mp = devices(points, corner)
    u_t = mn.u_t_v
    vdd = req.supply.vdd_v
    ispec_n = ekv.ispec_a(points.w_n_m, points.l_m, mn.ispec_sq_a)
    ispec_p = ekv.ispec_a(points.w_p_m, points.l_m, mp.ispec_sq_a)
    r = points.r_ohm * corner.r_scale

    def x_from(i, gate, device, ispec, sign):
        """X that gives one device the current i from its held gate, with VT0 at its VDS."""
        ic = i / ispec
        v_x = gate - sign * device.vgs_v(ic, np.full_like(ic, 0.3))
        for _ in range(DIBL_STEPS):
            vds = (vdd - i * r - v_x) if sign > 0 else (v_x - i * r)
            v_x = gate - sign * device.vgs_v(ic, vds)
        return v_x

    if law == "held_gates" and points.v_gn_v is not None:
        # X from Mn falls as the current rises, X from Mp climbs: one crossing
        log_i = _solve_bisect(
            lambda k: x_from(np.exp(k), points.v_gn_v, mn, ispec_n, +1)
            - x_from(np.exp(k), points.v_gp_v, mp, ispec_p, -1),
            np.full_like(r, math.log(1e-8)), np.full_like(r, math.log(20e-3)))
        i = np.exp(log_i)
        v_x = x_from(i, points.v_gn_v, mn, ispec_n, +1)
        vds_n, vds_p = vdd - i * r - v_x, v_x - i * r
        ic_n, ic_p = i / ispec_n, i / ispec_p
        gm_law = ekv.gm_s(i, ispec_n, mn.n, u_t, mn.lambda_c)
        i_law = i
    else:
        i = points.i_tt_a
        if law in GENERATOR_LAWS and points.gm_n_tt_s is not None:
            # a constant-gm reference on rppd holds gm R: gm follows 1 / R's corner
            target = points.gm_n_tt_s / corner.r_scale
            i = np.exp(_solve_bisect(
                lambda log_i: target - ekv.gm_s(np.exp(log_i), ispec_n, mn.n, u_t, mn.lambda_c),
                np.log(points.i_tt_a / 30), np.log(points.i_tt_a * 30)))
        if law == "held_gm_rppd_clamped":
            # no more drop across the loads than at tt (DR16)
            i = np.minimum(i, points.i_tt_a * points.r_ohm / r)
        gm_law = ekv.gm_s(i, ispec_n, mn.n, u_t, mn.lambda_c)
        i_law = i
        if law in GENERATOR_LAWS and gates is not None:
            i = i * gates.ratio(points)
        ic_n, ic_p = i / ispec_n, i / ispec_p

        # X where the drains have equal room, moved into the window the gates allow; the
        # generator's loop pulls both gates equally from their rails instead
        v_x = (vdd - vdsat_v(ic_n, u_t) + vdsat_v(ic_p, u_t)) / 2
        vds_n, vds_p = vdd - i * r - v_x, v_x - i * r
        for _ in range(3):
            if law in GENERATOR_LAWS:
                v_x = (vdd - mn.vgs_v(ic_n, vds_n) + mp.vgs_v(ic_p, vds_p)) / 2
            else:
                low = V_C_V + mp.vgs_v(ic_p, vds_p)
                high = vdd - V_C_V - mn.vgs_v(ic_n, vds_n)
                v_x = np.where(low <= high, np.clip(v_x, low, high), (low + high) / 2)
            vds_n, vds_p = vdd - i * r - v_x, v_x - i * r
    vgs_n, vsg_p = mn.vgs_v(ic_n, vds_n), mp.vgs_v(ic_p, vds_p)
    return Bias(i, v_x, vds_n, vds_p, ic_n, ic_p, ispec_n, ispec_p, v_x + vgs_n, v_x - vsg_p,
                vgs_n + vsg_p, gm_law, i_law)


# step 2: small signal
@dataclass
class SmallSignal:
    gm_n_s: np.ndarray
    gm_p_s: np.ndarray
    gmb_n_s: np.ndarray
    gmb_p_s: np.ndarray
    gds_n_s: np.ndarray
    gds_p_s: np.ndarray
    gamma_n: np.ndarray
    gamma_p: np.ndarray
    cgs_n_f: np.ndarray
    cgs_p_f: np.ndarray
    cgd_n_f: np.ndarray
    cgd_p_f: np.ndarray
    cjd_n_f: np.ndarray
    cjd_p_f: np.ndarray
    cjs_n_f: np.ndarray
    cjs_p_f: np.ndarray


def small_signal(points: Points, corner: Corner, b: Bias) -> SmallSignal:
    mn, mp = devices(points, corner)
    i = b.i_a
    gm_n = mn.gm_s(i, b.ispec_n_a, b.vds_n_v)
    gm_p = mp.gm_s(i, b.ispec_p_a, b.vds_p_v)
    tied = points.body == "source"
    gmb_n = np.zeros_like(gm_n) if tied else gm_n * mn.gmb_over_gm
    gmb_p = np.zeros_like(gm_p) if tied else gm_p * mp.gmb_over_gm
    e_n, e_p = mn.entry, mp.entry
    area = points.l_m
    cgs_n = ekv.cgs0_f_per_m2(b.ic_n, mn.n, e_n["x1_f_per_m2"], e_n["x2_f_per_m2"]) * points.w_n_m * area
    cgs_p = ekv.cgs0_f_per_m2(b.ic_p, mp.n, e_p["x1_f_per_m2"], e_p["x2_f_per_m2"]) * points.w_p_m * area
    ng_n = points.ng_n if points.ng_n is not None else fingers(points.w_n_m, FINGER_N_M)
    ng_p = points.ng_p if points.ng_p is not None else fingers(points.w_p_m, FINGER_P_M)
    cjd_n, cjs_n = mn.junctions_f(points.w_n_m, ng_n)
    cjd_p, cjs_p = mp.junctions_f(points.w_p_m, ng_p)
    return SmallSignal(
        gm_n, gm_p, gmb_n, gmb_p,
        mn.gds_s(i, b.ispec_n_a, b.vds_n_v), mp.gds_s(i, b.ispec_p_a, b.vds_p_v),
        mn.gamma(b.vds_n_v, b.ic_n), mp.gamma(b.vds_p_v, b.ic_p),
        cgs_n, cgs_p, mn.cgd_f(points.w_n_m, b.vds_n_v, b.ic_n),
        mp.cgd_f(points.w_p_m, b.vds_p_v, b.ic_p), cjd_n, cjd_p, cjs_n, cjs_p)


# step 3: node capacitances and the passives around the stack
@dataclass
class Nodes:
    c_x_f: np.ndarray  # X to ground, beside the gate capacitances
    c_out_f: np.ndarray  # OUT to ground, beside the load and the gate-drain capacitances
    c_dp_f: np.ndarray
    c_c_f: float
    r_c_ohm: float  # C_c's plates to the drains
    couplings: tuple[tuple[int, int, float], ...]  # between the stage's own nodes
    c_1_f: np.ndarray  # RFIN to X, with the plates' coupling
    r_n_ohm: np.ndarray  # the loads with their rails and straps in series
    r_p_ohm: np.ndarray
    r_gate_n_ohm: np.ndarray  # wiring from the decap to every finger, and the decap's return
    r_gate_p_ohm: np.ndarray
    c_body_f: float
    r_body_series_ohm: float  # CB's wiring and the well
    c_body_shunt_f: float  # the wells' wiring
    r_body_ohm: float
    x_series_ohm: float
    r_feed_p_ohm: float = 0.0  # forward body bias: MP's well feed; MN's is r_body_ohm


def load_width_m(i_a: np.ndarray) -> np.ndarray:
    return np.maximum(RPPD_W_MIN_M, np.ceil(i_a / RPPD_A_PER_M / 0.5e-6) * 0.5e-6)


def node_capacitances(points: Points, corner: Corner, a: Allowances) -> Nodes:
    r = points.r_ohm * corner.r_scale
    c_1 = points.c_1_f * corner.c_scale
    c_c = C_C_F * corner.c_scale
    w_r = points.w_r_m if points.w_r_m is not None else load_width_m(points.i_tt_a)
    r_end = rppd_end_f(w_r, points.r_ohm)
    r_body, r_feed_p = points.r_body_ohm, 0.0
    if points.body == "fbb":
        if min(points.vbs_n_v, points.vbs_p_v) <= 0:
            raise ModelError("forward body bias needs both well offsets above 0 V")
        r_body, r_feed_p = well_feed_ohm(points.vbs_n_v), well_feed_ohm(points.vbs_p_v)
    rb_end = rppd_end_f(RB_W_M, r_body) if points.body != "source" else 0.0
    if points.body == "fbb":
        rb_end = rb_end + rppd_end_f(FBB_FEED_W_M, r_feed_p)
    w_sum = points.w_n_m + points.w_p_m
    c_x = a.x_wiring_f_per_m * w_sum + a.c1_plate_f_per_f * c_1 + rb_end
    c_out = a.out_wiring_f_per_m * points.w_n_m + r_end + a.cc_plate_f_per_f * c_c
    c_dp = a.dp_wiring_f_per_m * points.w_p_m + r_end
    body_c = points.c_body_f * corner.c_scale if points.body == "ac" else FBB_DECAP_F * corner.c_scale
    couplings = ((X, OUT, a.x_out_coupling_f), (X, DP, a.x_dp_coupling_f),
                 (X, BN, a.x_body_coupling_f), (OUT, DP, a.out_dp_coupling_f),
                 (OUT, BN, a.out_body_coupling_f), (DP, BN, a.dp_body_coupling_f))
    return Nodes(c_x, c_out, c_dp, c_c, a.cc_series_ohm, couplings, c_1 + a.x_rfin_coupling_f,
                 r + a.vdd_rn_ohm + a.out_ohm, r + a.vss_rp_ohm + a.dp_ohm,
                 a.gn_ohm + a.vss_gn_decap_ohm, a.gp_ohm + a.vdd_gp_decap_ohm,
                 body_c, a.body_well_ohm + a.vss_body_ohm, a.body_wiring_f,
                 r_body * corner.r_scale, a.x_series_ohm, r_feed_p * corner.r_scale)


# step 4: the band
@dataclass
class Network:
    """The stage's nodal admittance over (point, frequency), without the source."""
    s: np.ndarray
    matrix: _Matrix
    z_s_ohm: np.ndarray  # source, bond wire, C_1 and X's series wiring, seen from X
    gates: dict  # per device: (y1, y2, y3, y_sum, gm) of its eliminated gate
    node: tuple[int, ...]  # the solve's node of X, OUT, DP, BN and BP


class _Matrix:
    """Entries summed as (points, frequencies) arrays, set into the matrix once."""

    def __init__(self, node: tuple[int, ...]):
        self.node = node
        self.entries: dict[tuple[int, int], np.ndarray] = {}

    def add(self, a: int, b: int, value) -> None:
        key = (a, b)
        self.entries[key] = self.entries[key] + value if key in self.entries else value

    def stamp(self, a: int, b: int | None, value) -> None:
        """An admittance between nodes a and b (b None for ground)."""
        a = self.node[a]
        self.add(a, a, value)
        if b is not None:
            b = self.node[b]
            self.add(b, b, value)
            self.add(a, b, -value)
            self.add(b, a, -value)

    @property
    def size(self) -> int:
        return max(self.node) + 1


def solve(entries: dict[tuple[int, int], np.ndarray], size: int,
          rhs: dict[int, np.ndarray]) -> dict[int, np.ndarray]:
    """Gaussian elimination on a matrix held entry by entry, each entry an array over (points,
    frequencies); no pivoting, since every diagonal of the stage's network holds a node's own
    conductance and the largest terms (Gm on X and OUT) stay on it."""
    a = dict(entries)
    b = dict(rhs)
    for k in range(size):
        if (k, k) not in a:
            raise ModelError(f"node {k} of the network has no diagonal entry")
        for i in range(k + 1, size):
            if (i, k) not in a:
                continue
            f = a[(i, k)] / a[(k, k)]
            for j in range(k + 1, size):
                if (k, j) in a:
                    a[(i, j)] = a[(i, j)] - f * a[(k, j)] if (i, j) in a else -f * a[(k, j)]
            if k in b:
                b[i] = b[i] - f * b[k] if i in b else -f * b[k]
    x: dict[int, np.ndarray] = {}
    for k in range(size - 1, -1, -1):
        acc = b.get(k, 0.0)
        for j in range(k + 1, size):
            if (k, j) in a:
                acc = acc - a[(k, j)] * x[j]
        with np.errstate(divide="ignore", invalid="ignore"):
            x[k] = acc / a[(k, k)]
        if not np.all(np.isfinite(x[k])):
            raise ModelError(f"node {k} of the network has a zero pivot")
    return x


def network(points: Points, ss: SmallSignal, nodes: Nodes, req: requests.DesignRequest,
            f_hz: np.ndarray, gates: GateNetworks | None = None,
            stage_2: SecondStage | None = None) -> Network:
    n = np.size(points.r_ohm)
    s = (2j * np.pi * np.asarray(f_hz, dtype=float))[None, :]

    def col(v):
        return np.broadcast_to(np.asarray(v, dtype=complex).reshape(-1, 1) if np.ndim(v) else
                               np.asarray(v, dtype=complex), (n, 1))

    node = NODE_MAP[points.body]
    matrix = _Matrix(node)
    _stamp = matrix.stamp
    if gates is None:
        z_gn = np.zeros_like(s)
        z_gp = np.zeros_like(s)
    else:
        z_gn, z_gp = (z[None, :] for z in gates.at(np.asarray(f_hz, dtype=float)))
    z_gn = z_gn + col(nodes.r_gate_n_ohm)
    z_gp = z_gp + col(nodes.r_gate_p_ohm)
    eliminated = {}

    # Mn: drain OUT, source X, well BN; its gate eliminated (cgs to X, cgd to OUT, Z_g to ground)
    for name, drain, well, cgs, cgd, z_g, gm, gmb, gds in (
            ("n", OUT, BN, ss.cgs_n_f, ss.cgd_n_f, z_gn, ss.gm_n_s, ss.gmb_n_s, ss.gds_n_s),
            ("p", DP, BP, ss.cgs_p_f, ss.cgd_p_f, z_gp, ss.gm_p_s, ss.gmb_p_s, ss.gds_p_s)):
        y1, y2 = s * col(cgs), s * col(cgd)
        y3 = 1 / np.where(np.abs(z_g) > 1e-6, z_g, 1e-6)
        y_sum = y1 + y2 + y3
        a1, a2 = y1 / y_sum, y2 / y_sum
        _stamp(X, drain, y1 * y2 / y_sum)
        _stamp(X, None, y1 * y3 / y_sum)
        _stamp(drain, None, y2 * y3 / y_sum)
        gm, gmb, gds = col(gm), col(gmb), col(gds)
        # current from drain to source: gm (v_g - v_x) + gmb (v_w - v_x) + gds (v_d - v_x),
        # the same form for Mp with every voltage's sign turned
        x, d, w = node[X], node[drain], node[well]
        for column, value in ((x, gm * (a1 - 1) - gmb - gds), (d, gm * a2 + gds), (w, gmb)):
            matrix.add(d, column, value)
            matrix.add(x, column, -value)
        eliminated[name] = (y1, y2, y3, y_sum, gm)

    # junctions to the wells, loads, C_c and the wiring
    _stamp(OUT, BN, s * col(ss.cjd_n_f))
    _stamp(X, BN, s * col(ss.cjs_n_f))
    _stamp(DP, BP, s * col(ss.cjd_p_f))
    _stamp(X, BP, s * col(ss.cjs_p_f))
    _stamp(OUT, None, 1 / col(nodes.r_n_ohm) + s * col(nodes.c_out_f))
    _stamp(DP, None, 1 / col(nodes.r_p_ohm) + s * col(nodes.c_dp_f))
    c_next = req.load.c_load_f if stage_2 is None else stage_2.c_in_f[None, :]
    _stamp(OUT, None, s * c_next)
    _stamp(X, None, s * col(nodes.c_x_f))
    _stamp(OUT, DP, 1 / (nodes.r_c_ohm + 1 / (s * nodes.c_c_f)))
    for a, b, c in nodes.couplings:
        _stamp(a, b, s * c)

    # the wells
    if points.body != "source":
        to_ground = 1 / (nodes.r_body_series_ohm + 1 / (s * nodes.c_body_f))
        _stamp(BN, None, to_ground + s * nodes.c_body_shunt_f)
        _stamp(BN, X, 1 / col(nodes.r_body_ohm))
        if points.body == "fbb":
            _stamp(BP, None, to_ground + s * nodes.c_body_shunt_f)
            _stamp(BP, X, 1 / col(nodes.r_feed_p_ohm))

    z_s = (req.source.r_s_ohm + s * req.source.l_p_h + 1 / (s * col(nodes.c_1_f))
           + nodes.x_series_ohm)
    return Network(s, matrix, np.broadcast_to(z_s, (n, s.shape[1])), eliminated, node)


@dataclass
class Band:
    z_x_ohm: np.ndarray  # looking into X, source removed
    z_out_x_ohm: np.ndarray  # V(OUT) per A into X, source removed
    h: np.ndarray  # V(OUT) / V(emf)
    s11: np.ndarray  # complex, at the port
    u: np.ndarray  # V(OUT) per A injected at each solve node, source in place


def band(net: Network, req: requests.DesignRequest) -> Band:
    """The network with the source in place gives every transfer: its transpose V(OUT) per A at
    each node (the noise's paths), and with the source's admittance taken back out
    (Sherman-Morrison on X's diagonal) Z(X) and V(OUT) per A into X."""
    y_s = 1 / net.z_s_ohm
    x, out = net.node[X], net.node[OUT]
    loaded = dict(net.matrix.entries)
    loaded[(x, x)] = loaded[(x, x)] + y_s
    ones = np.ones(y_s.shape, dtype=complex)
    column = solve(loaded, net.matrix.size, {x: ones})
    row = solve({(b, a): v for (a, b), v in loaded.items()}, net.matrix.size, {out: ones})
    g_xx, g_out_x = column[x], column[out]
    z_xx = g_xx / (1 - y_s * g_xx)
    z_out_x = g_out_x * (1 + y_s * z_xx)
    h = z_out_x / (net.z_s_ohm + z_xx)
    z_in = net.z_s_ohm - req.source.r_s_ohm + z_xx
    s11 = (z_in - req.source.r_s_ohm) / (z_in + req.source.r_s_ohm)
    u = np.stack([np.broadcast_to(row[k], y_s.shape) for k in range(net.matrix.size)], axis=-1)
    return Band(z_xx, z_out_x, h, s11, u)


# step 5: noise
def noise_factor(net: Network, b_: Band, ss: SmallSignal, nodes: Nodes, points: Points,
                 req: requests.DesignRequest, temp_c: float,
                 gates: GateNetworks | None = None) -> tuple[np.ndarray, dict[str, np.ndarray]]:
    """F over the frequencies, and each source's share of F - 1 (the source at 290 K, the rest
    at the corner's temperature)."""
    t_k = temp_c + ekv.T_ZERO_K
    four_kt = 4 * K_B * t_k
    u = b_.u[..., list(net.node)]

    def col(v):
        return np.asarray(v, dtype=float).reshape(-1, 1) if np.ndim(v) else v

    def gate(name, drain, v2):
        y1, y2, y3, y_sum, gm = net.gates[name]
        return np.abs((u[..., X] * (y1 + gm) + u[..., drain] * (y2 - gm)) * y3 / y_sum) ** 2 * v2

    v2_gn = (gates.v2_gn_v2_per_hz if gates else 0.0) + four_kt * col(nodes.r_gate_n_ohm)
    v2_gp = (gates.v2_gp_v2_per_hz if gates else 0.0) + four_kt * col(nodes.r_gate_p_ohm)
    h2 = np.abs(b_.h) ** 2
    parts = {
        "mn_channel": four_kt * col(ss.gamma_n * ss.gm_n_s) * np.abs(u[..., OUT] - u[..., X]) ** 2,
        "mp_channel": four_kt * col(ss.gamma_p * ss.gm_p_s) * np.abs(u[..., X] - u[..., DP]) ** 2,
        "loads": four_kt * (np.abs(u[..., OUT]) ** 2 / col(nodes.r_n_ohm)
                            + np.abs(u[..., DP]) ** 2 / col(nodes.r_p_ohm)),
        "gates": gate("n", OUT, v2_gn) + gate("p", DP, v2_gp),
        "x_series": four_kt * nodes.x_series_ohm * h2,
        "c_c_series": four_kt * nodes.r_c_ohm * np.abs((u[..., OUT] - u[..., DP])
                                                     / (nodes.r_c_ohm + 1 / (net.s * nodes.c_c_f))) ** 2,
    }
    if points.body != "source":
        z_branch = nodes.r_body_series_ohm + 1 / (net.s * nodes.c_body_f)
        wells = four_kt * nodes.r_body_series_ohm * np.abs(u[..., BN] / z_branch) ** 2
        wells = wells + four_kt / col(nodes.r_body_ohm) * np.abs(u[..., X] - u[..., BN]) ** 2
        if points.body == "fbb":
            wells = wells + four_kt * nodes.r_body_series_ohm * np.abs(u[..., BP] / z_branch) ** 2
            wells = wells + four_kt / col(nodes.r_feed_p_ohm) * np.abs(u[..., X] - u[..., BP]) ** 2
        parts["body"] = wells
    source = 4 * K_B * T_SOURCE_K * req.source.r_s_ohm * h2
    shares = {k: v / source for k, v in parts.items()}
    return 1 + sum(shares.values()), shares


# the five steps together
def evaluate(points: Points, corner: Corner, law: str, req: requests.DesignRequest,
             allowances: Allowances, stage_2: SecondStage | None = None,
             gates: GateNetworks | None = None, shares: bool = False) -> dict[str, np.ndarray]:
    """Every row's figure and every constraint's margin at one corner under one bias law."""
    f = frequencies(req)
    b = bias(points, corner, law, req, gates)
    ss = small_signal(points, corner, b)
    nodes = node_capacitances(points, corner, allowances)
    net = network(points, ss, nodes, req, f, gates, stage_2)
    result = band(net, req)
    noise, parts = noise_factor(net, result, ss, nodes, points, req, corner.temp_c, gates)

    vdd = req.supply.vdd_v
    mn, mp = devices(points, corner)
    gain = 2 * np.abs(result.h)
    if law == "held_gates":
        i_bias = np.full_like(b.i_a, I_DIVIDERS_A / corner.r_scale)
    else:
        i_ref = reference_a(corner) if law in GENERATOR_LAWS else netlist.GEN_I_REF_A
        i_bias = generator_current_a(i_ref, vdd - b.v_gn_v, b.v_gp_v, R_TOP_OHM * corner.r_scale,
                                     limit_a(corner), points.body == "fbb")
    power = (b.i_a + i_bias) * vdd
    if stage_2 is not None:
        a2 = np.abs(stage_2.gain)[None, :]
        out2 = stage_2.noise_v2_per_hz[None, :]
        source = 4 * K_B * T_SOURCE_K * req.source.r_s_ohm * np.abs(result.h) ** 2
        noise = noise + out2 / (source * a2 ** 2)
        gain = gain * a2
        power = power + stage_2.i_a * vdd

    band_points = slice(0, BAND_POINTS)
    nf_at, low_at = BAND_POINTS, BAND_POINTS + 1
    shape = np.shape(points.r_ohm)
    a_v = np.abs(result.z_out_x_ohm / result.z_x_ohm)
    av_low, av_rf = a_v[:, low_at], a_v[:, nf_at]
    with np.errstate(invalid="ignore", divide="ignore"):
        f_high = f[nf_at] / np.sqrt(np.maximum((av_low / av_rf) ** 2 - 1, 1e-12))
    ss_dict = {"gm_n_s": ss.gm_n_s, "gm_p_s": ss.gm_p_s,
               "gm_in_s": ss.gm_n_s + ss.gm_p_s + ss.gmb_n_s + ss.gmb_p_s,
               "gds_s": ss.gds_n_s + ss.gds_p_s}
    out = {
        "i_core_a": b.i_a,
        "s11_max_db": 20 * np.log10(np.max(np.abs(result.s11[:, band_points]), axis=1)).reshape(shape),
        "gain_min_db": 20 * np.log10(np.min(gain[:, band_points], axis=1)).reshape(shape),
        "nf_db": 10 * np.log10(noise[:, nf_at]).reshape(shape),
        "power_w": power,
        "i_bias_a": i_bias,
        "r_in_ohm": result.z_x_ohm[:, low_at].real.reshape(shape),
        "r_in_rf_ohm": result.z_x_ohm[:, nf_at].real.reshape(shape),
        **ss_dict,
        "av_db": 20 * np.log10(av_low).reshape(shape),
        "f_high_hz": f_high.reshape(shape),
        "c_x_f": nodes.c_x_f + ss.cgs_n_f + ss.cgs_p_f + ss.cjs_n_f + ss.cjs_p_f,
        "c_l_f": (nodes.c_out_f + nodes.c_dp_f + ss.cgd_n_f + ss.cgd_p_f + ss.cjd_n_f
                  + ss.cjd_p_f + req.load.c_load_f),
        "v_x_v": b.v_x_v, "v_gn_v": b.v_gn_v, "v_gp_v": b.v_gp_v,
        "gate_span_v": b.gate_span_v,
        "gn_margin_v": vdd - b.v_gn_v, "gp_margin_v": b.v_gp_v,
        "vds_margin_n_v": b.vds_n_v - mn.vdsat_v(b.vds_n_v, mn.ic_at_zero_vbs(b.i_a, b.ispec_n_a)),
        "vds_margin_p_v": b.vds_p_v - mp.vdsat_v(b.vds_p_v, mp.ic_at_zero_vbs(b.i_a, b.ispec_p_a)),
        "vds_n_v": b.vds_n_v, "vds_p_v": b.vds_p_v, "gm_law_s": b.gm_law_s,
        "i_law_a": b.i_law_a,
        "ic_n": b.ic_n, "ic_p": b.ic_p,
    }
    if shares:
        for name, share in parts.items():
            out[f"f_share_{name}"] = share[:, nf_at]
    out = {k: np.broadcast_to(v, shape).astype(float) for k, v in out.items()}
    gates_ok = (out["gn_margin_v"] >= V_C_V - 1e-6) & (out["gp_margin_v"] >= V_C_V - 1e-6)
    drains_ok = (out["vds_margin_n_v"] >= VDS_MARGIN_V) & (out["vds_margin_p_v"] >= VDS_MARGIN_V)
    if stage_2 is not None:
        drains_ok = drains_ok & (stage_2.vds_margin_v >= VDS_MARGIN_V)
    out["compliant"] = (gates_ok & drains_ok).astype(float)
    return out


# a written operating point as points of one
BIAS_LAW = {"dividers": "held_gates", "generator": "held_gm_rppd"}  # the law each drawn bias has
BUILDABLE = ("source", "ac", "fbb")  # what netlist.py and the layout generator draw


def points_of(op) -> Points:
    """The operating point as drawn: its widths, fingers, current, gates and body network."""
    c = op.core
    if c.body not in BUILDABLE:
        raise ModelError(f"body '{c.body}' of the point is not one of {', '.join(BUILDABLE)}")
    one = lambda v: np.array([float(v)])
    fbb = c.body == "fbb"
    return Points(l_m=c.l_m, body=c.body, vbs_n_v=c.v_well_n_v if fbb else 0.0,
                  vbs_p_v=c.v_well_p_v if fbb else 0.0, w_n_m=one(c.w_n_m),
                  w_p_m=one(c.w_p_m), i_tt_a=one(c.i_core_a), r_ohm=one(c.r_load_ohm),
                  c_1_f=one(c.c_1_f), v_gn_v=one(op.bias.v_gn_v), v_gp_v=one(op.bias.v_gp_v),
                  ng_n=one(c.ng_n), ng_p=one(c.ng_p), r_body_ohm=c.r_body_ohm,
                  c_body_f=c.c_body_f, w_r_m=one(c.w_r_load_m))


def f_high_hz(points: Points, corner: Corner, law: str, req: requests.DesignRequest,
              allowances: Allowances, gates: GateNetworks | None = None) -> np.ndarray:
    """Where V(OUT)/V(X) falls 3 dB under its F_LOW_HZ value, on a sweep of 100 points a
    decade to 200 GHz (nan where it never does)."""
    f = np.geomspace(F_LOW_HZ, 200e9, 261)
    b = bias(points, corner, law, req, gates)
    ss = small_signal(points, corner, b)
    nodes = node_capacitances(points, corner, allowances)
    result = band(network(points, ss, nodes, req, f, gates), req)
    a_v = 20 * np.log10(np.abs(result.z_out_x_ohm / result.z_x_ohm))
    below = a_v <= a_v[:, :1] - 3
    first = np.argmax(below, axis=1)
    out = np.full(a_v.shape[0], np.nan)
    for k in np.flatnonzero(below.any(axis=1)):
        j = first[k]
        target = a_v[k, 0] - 3
        frac = (a_v[k, j - 1] - target) / (a_v[k, j - 1] - a_v[k, j])
        out[k] = math.exp(math.log(f[j - 1]) + frac * (math.log(f[j]) - math.log(f[j - 1])))
    return out
