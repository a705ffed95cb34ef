"""Design map and pick of uwb_lna: the stacked common-gate stage over a grid of sizes, bias and
body connection, at every corner and crossing of a design request, with the extracted
parameters and the wiring allowances fitted on the last layout."""

from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import ekv, netlist, ratio, request as requests, stage, tomlfile
from .oppoint import OperatingPoint

ROOT = Path(__file__).resolve().parents[2]
PARAMS = ROOT / "params" / "sg13g2_lv.toml"
ALLOWANCES = ROOT / "params" / "allowances.toml"
MEASURED = ROOT / "designs" / "third_layout_measured.toml"

K_B = ekv.K_B
T_SOURCE_K = 290.0

# Fixed parts of the block, as the first layout draws them.
FINGER_N_M = 5.0e-6
FINGER_P_M = 5.5e-6
C_C_F = 0.5e-12
I_DIVIDERS_A = 80e-6  # the first cut's two EN-gated dividers of 40 uA at typ
V_C_V = 0.025  # a gate's least distance from its rail: the loop then pulls 12.5 uA through R_TOP_OHM
R_TOP_OHM = 2000.0  # the generator's gate tops: 21 uA for a 42 mV margin, 8 ns on GN's 4 pF
GEN_START_A = 3e-6  # MU1 stays on against MU2: 2.3 to 3.9 uA at the binding corners (schematic .op)
VDS_MARGIN_V = 0.05  # each device's VDS above its VDsat
FBB_DECAP_F = 2e-12  # one well decap a well with forward body bias (DR21)
C_BODY_F = 1e-12  # the first layout's well decap for AC-grounded wells
MIM_F_PER_UM2 = 1.5e-15

VBS_V = [0.0, 0.1, 0.2, 0.3, 0.4, 0.5]  # the extraction's body-bias grid (params vbs_v)
BODIES = ("source", "ac", "fbb")
BUILDABLE = ("source", "ac")  # what netlist.py and layout.py draw today
LAWS = ("held_current", "held_gm_rppd", "held_gates")
BUILT_LAWS = ("held_gm_rppd",)  # the bias generator: a beta multiplier on rppd holds gm R
BIAS_LAW = {"dividers": "held_gates", "generator": "held_gm_rppd"}  # the law each drawn bias has
ROWS = ("s11_max_db", "gain_min_db", "nf_db", "power_w")

# grid (counts bound every loop)
IC_GRID = tuple(float(x) for x in np.geomspace(1.0, 12.0, 10))
W_N_GRID_M = tuple(float(x) * 1e-6 for x in (25, 30, 35, 40, 45, 50, 60, 70, 80))
L_GRID_M = (0.13e-6, 0.18e-6)
R_GRID_OHM = tuple(float(x) for x in (400, 450, 500, 540, 580, 620, 660, 700))
C_1_GRID_F = (3.5e-12, 6e-12, 10e-12)
FBB_GRID_V = ((0.2, 0.2), (0.2, 0.4), (0.4, 0.2), (0.4, 0.4))  # (Mn's p-well, Mp's n-well)
PN_FREE = (0.6, 0.8, 1.25, 1.6)  # scales of the X = 0.5 width ratio, for information only
BAND_POINTS = 20
BISECTIONS = 40  # on log I: 2^-40 of the 1e-8 .. 20e-3 A range
DIBL_STEPS = 4  # VT0 follows VDS at about 0.08 V/V, so X settles in a few steps

# second-stage variant: a resistor-loaded NMOS common-source stage after OUT, ideal gate bias
CS_W_M = (20e-6, 40e-6, 60e-6)
CS_R_OHM = (300.0, 450.0, 600.0)
CS_IC = (3.0, 8.0)


class DesignError(ValueError):
    """A map or pick that cannot be made: missing inputs, or nothing meets the request."""


# inputs
@dataclass(frozen=True)
class Allowances:
    x_wiring_f_per_m: float
    c1_plate_f_per_f: float
    dp_wiring_f_per_m: float
    cc_plate_f_per_f: float
    out_wiring_f_per_m: float
    x_series_ohm: float
    gn_gate_ohm_per_finger: float
    gp_gate_ohm_per_finger: float

    @staticmethod
    def none() -> Allowances:
        return Allowances(0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0)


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


@dataclass(frozen=True)
class Corner:
    name: str
    binding: bool
    temp_c: float
    nmos: dict  # the raw [[device]] entries at this corner, by L
    pmos: dict
    r_scale: float  # rppd at this corner and temperature over typ at 27 C
    c_scale: float  # cmim the same


def corners(params: ekv.Params, req: requests.DesignRequest) -> tuple[Corner, ...]:
    """The request's corners with the extracted devices of the same process and temperature."""
    raw = params.raw
    if [float(v) for v in raw.get("conditions", {}).get("vbs_v", [])] != VBS_V:
        raise DesignError(f"{params.path}: its body-bias grid is not the map's {VBS_V} V")
    passives = {c["res"]: c for c in raw["corner"]}
    passives_cap = {c["cap"]: c for c in raw["corner"]}
    sections = {(c["section"], float(c["temp_c"])): c["name"] for c in raw["corner"]}
    typ_r, typ_c = passives.get("res_typ"), passives_cap.get("cap_typ")
    if typ_r is None or typ_c is None:
        raise DesignError(f"{params.path}: no res_typ or cap_typ corner")
    out = []
    for c in req.corner:
        name = sections.get((f"mos_{c.process}", float(c.temp_c)))
        if name is None:
            raise DesignError(f"{params.path}: no extraction at {c.process} {c.temp_c:g} C "
                              f"(for corner {c.name}); make extract covers its corners")
        r, cap = passives.get(f"res_{c.res}"), passives_cap.get(f"cap_{c.cap}")
        if r is None or cap is None:
            raise DesignError(f"{params.path}: no passives res_{c.res} or cap_{c.cap}")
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
                          entries["sg13_lv_pmos"], float(r_scale), float(c_scale)))
    return tuple(out)


def _entry(corner: Corner, model: str, l_m: float) -> dict:
    table = corner.nmos if model == "sg13_lv_nmos" else corner.pmos
    e = table.get(round(l_m * 1e9))
    if e is None:
        raise DesignError(f"no {model} at {corner.name}, L = {l_m * 1e6:g} um in the parameters")
    return e


# device at a corner
@dataclass(frozen=True)
class Device:
    """One device's extracted parameters at a corner, length and body bias."""
    entry: dict
    vbs_v: float
    u_t_v: float

    def _vbs(self, name: str) -> float:
        return float(np.interp(self.vbs_v, self.entry_vbs, self.entry[name]))

    @property
    def entry_vbs(self) -> list[float]:
        return VBS_V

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

    def vt0_v(self, vds_v: np.ndarray) -> np.ndarray:
        """VT0 at the drain voltage (the VDS table) moved by the body bias (the VBS table)."""
        grid = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
        at_vds = np.interp(np.clip(vds_v, grid[0], grid[-1]), grid, self.entry["vt0_at_vds_v"])
        shift = self._vbs("vt0_at_vbs_v") - self.entry["vt0_at_vbs_v"][0]
        return at_vds + shift

    def vgs_v(self, ic: np.ndarray, vds_v: np.ndarray) -> np.ndarray:
        return ekv.vgs_v(ic, 0.0, self.n, self.u_t_v, self.lambda_c) + self.vt0_v(vds_v)

    def table(self, name: str, vds_v: np.ndarray, ic: np.ndarray) -> np.ndarray:
        """A gds table (rows VDS 0.1-0.6 V, columns IC 1, 3, 10) at (VDS, IC), clamped."""
        rows = np.asarray(self.entry[name], dtype=float)
        vds_grid = np.linspace(0.1, 0.6, rows.shape[0])
        columns = [np.interp(np.clip(vds_v, 0.1, 0.6), vds_grid, rows[:, j])
                   for j in range(rows.shape[1])]
        x = np.clip(np.log(ic), math.log(1.0), math.log(10.0))
        low = np.where(x < math.log(3.0), columns[0], columns[1])
        high = np.where(x < math.log(3.0), columns[1], columns[2])
        x0 = np.where(x < math.log(3.0), 0.0, math.log(3.0))
        x1 = np.where(x < math.log(3.0), math.log(3.0), math.log(10.0))
        return low + (high - low) * (x - x0) / (x1 - x0)

    def gamma_4ghz(self, ic: np.ndarray) -> np.ndarray:
        return ekv.gamma_n(ic, float(self.entry["gamma_w_4ghz"]), float(self.entry["alpha_n_4ghz"]))


def vdsat_v(ic: np.ndarray, u_t_v: float) -> np.ndarray:
    """EKV saturation voltage, 2 UT sqrt(IC + 1/4) + 3 UT (moderate inversion)."""
    return 2 * u_t_v * np.sqrt(ic + 0.25) + 3 * u_t_v


# one evaluation of points at one corner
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


def _solve_bisect(f, lo: np.ndarray, hi: np.ndarray) -> np.ndarray:
    """The root of a decreasing f between lo and hi, by a fixed count of halvings."""
    for _ in range(BISECTIONS):
        mid = (lo + hi) / 2
        positive = f(mid) > 0
        lo = np.where(positive, mid, lo)
        hi = np.where(positive, hi, mid)
    return (lo + hi) / 2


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


def second_stage(corner: Corner, req: requests.DesignRequest, w_m: float, r_ohm: float,
                 ic: float, f_hz: np.ndarray) -> SecondStage:
    u_t = ekv.thermal_voltage_v(corner.temp_c)
    t_k = corner.temp_c + ekv.T_ZERO_K
    l_m = lengths(req)[0]
    m3 = Device(_entry(corner, "sg13_lv_nmos", l_m), 0.0, u_t)
    ispec = ekv.ispec_a(w_m, l_m, m3.ispec_sq_a)
    i = ic * ispec
    r = r_ohm * corner.r_scale
    gm = ekv.gm_s(i, ispec, m3.n, u_t, m3.lambda_c)
    cgs = float(ekv.cgs0_f_per_m2(ic, m3.n, m3.entry["x1_f_per_m2"], m3.entry["x2_f_per_m2"])) * w_m * l_m
    cgd = m3.entry["cgd0_f_per_m"] * w_m
    c_out = req.load.c_load_f + cgd + m3.entry["cjd_f_per_m"] * w_m
    s = 2j * np.pi * f_hz
    z = r / (1 + s * r * c_out)
    gain = -gm * z
    c_in = cgs + cgd * (1 + np.abs(gain))
    noise = (4 * K_B * t_k * (float(m3.gamma_4ghz(np.asarray(ic))) * gm + 1 / r)) * np.abs(z) ** 2
    vds = req.supply.vdd_v - i * r
    return SecondStage(w_m, r_ohm, ic, float(i), c_in, gain, noise,
                       float(vds - vdsat_v(np.asarray(ic), u_t)))


# the bias generator's supply current
def reference_a(corner: Corner) -> float:
    """The beta multiplier's current at a corner, taken as PTAT over rppd (its weak-inversion
    law) from GEN_I_REF_A at tt."""
    t_ratio = (corner.temp_c + ekv.T_ZERO_K) / (27.0 + ekv.T_ZERO_K)
    return netlist.GEN_I_REF_A * t_ratio / corner.r_scale


def generator_current_a(i_ref_a: float, gn_margin_v: np.ndarray, gp_margin_v: np.ndarray,
                        r_top_ohm: float) -> np.ndarray:
    """What the bias generator draws from VDD beside the stack.

    The reference draws i_ref twice (MR3, MR4) and MU1 stays on. The replica and MST together
    carry what MK and the error diode MD sink, so MST's standing current adds nothing of its
    own. MC1 pulls GN's margin through RTOP, MM2 pushes GP's margin through RBOT, and MM1
    carries the same again into MC2, of which MD takes 1 / GEN_PULL_OVER_ERROR. The enable
    switches' on-resistance (about 100 and 60 ohm) is left out."""
    for name, v in (("i_ref_a", i_ref_a), ("r_top_ohm", r_top_ohm)):
        if not (math.isfinite(v) and v > 0):
            raise DesignError(f"generator: {name} = {v!r} is not a number > 0")
    top = np.maximum(gn_margin_v, 0.0) / r_top_ohm
    foot = np.maximum(gp_margin_v, 0.0) / r_top_ohm

    reference = 2 * i_ref_a + GEN_START_A
    loop = netlist.GEN_MIRROR * i_ref_a + foot / netlist.GEN_PULL_OVER_ERROR
    return reference + loop + top + 2 * foot


def frequencies(req: requests.DesignRequest) -> np.ndarray:
    """The band in BAND_POINTS steps, then the NF frequency."""
    return np.concatenate([np.linspace(req.band.f_lo_hz, req.band.f_hi_hz, BAND_POINTS),
                           [req.spec.nf_frequency_hz]])


def evaluate(points: Points, corner: Corner, law: str, req: requests.DesignRequest,
             allowances: Allowances, stage_2: SecondStage | None = None) -> dict[str, np.ndarray]:
    """Every row's figure and every constraint's margin at one corner under one bias law."""
    if law not in LAWS:
        raise DesignError(f"bias law '{law}' is not one of {', '.join(LAWS)}")
    if points.body not in BODIES:
        raise DesignError(f"body '{points.body}' is not one of {', '.join(BODIES)}")
    u_t = ekv.thermal_voltage_v(corner.temp_c)
    t_k = corner.temp_c + ekv.T_ZERO_K
    vdd = req.supply.vdd_v
    mn = Device(_entry(corner, "sg13_lv_nmos", points.l_m), points.vbs_n_v, u_t)
    mp = Device(_entry(corner, "sg13_lv_pmos", points.l_m), points.vbs_p_v, u_t)
    ispec_n = ekv.ispec_a(points.w_n_m, points.l_m, mn.ispec_sq_a)
    ispec_p = ekv.ispec_a(points.w_p_m, points.l_m, mp.ispec_sq_a)
    r = points.r_ohm * corner.r_scale
    c_1 = points.c_1_f * corner.c_scale

    def x_from(i, gate, device, ispec, sign):
        """X that gives one device the current i from its held gate, with VT0 at its VDS."""
        ic = i / ispec
        v_x = gate - sign * device.vgs_v(ic, np.full_like(ic, 0.3))
        for _ in range(DIBL_STEPS):
            vds = (vdd - i * r - v_x) if sign > 0 else (v_x - i * r)
            v_x = gate - sign * device.vgs_v(ic, vds)
        return v_x

    # stack current and X under the law
    held = law == "held_gates" and points.v_gn_v is not None
    if held:
        # X from Mn falls as the current rises, X from Mp climbs: one crossing
        log_i = _solve_bisect(
            lambda k: x_from(np.exp(k), points.v_gn_v, mn, ispec_n, +1)
            - x_from(np.exp(k), points.v_gp_v, mp, ispec_p, -1),
            np.full_like(r, math.log(1e-8)), np.full_like(r, math.log(20e-3)))
        i = np.exp(log_i)
        v_x = x_from(i, points.v_gn_v, mn, ispec_n, +1)
        vds_n, vds_p = vdd - i * r - v_x, v_x - i * r
        ic_n, ic_p = i / ispec_n, i / ispec_p
    else:
        i = points.i_tt_a
        if law == "held_gm_rppd" and points.gm_n_tt_s is not None:
            # a constant-gm reference on rppd holds gm R: gm follows 1 / R's corner
            target = points.gm_n_tt_s / corner.r_scale
            i = np.exp(_solve_bisect(
                lambda log_i: target - ekv.gm_s(np.exp(log_i), ispec_n, mn.n, u_t, mn.lambda_c),
                np.log(points.i_tt_a / 30), np.log(points.i_tt_a * 30)))
        ic_n, ic_p = i / ispec_n, i / ispec_p

        # X where the drains have equal room, moved into the window the gates allow
        v_x = (vdd - vdsat_v(ic_n, u_t) + vdsat_v(ic_p, u_t)) / 2
        vds_n, vds_p = vdd - i * r - v_x, v_x - i * r
        for _ in range(3):
            low = V_C_V + mp.vgs_v(ic_p, vds_p)
            high = vdd - V_C_V - mn.vgs_v(ic_n, vds_n)
            v_x = np.where(low <= high, np.clip(v_x, low, high), (low + high) / 2)
            vds_n, vds_p = vdd - i * r - v_x, v_x - i * r
    vgs_n, vsg_p = mn.vgs_v(ic_n, vds_n), mp.vgs_v(ic_p, vds_p)
    v_gn, v_gp = v_x + vgs_n, v_x - vsg_p

    # small signal; with the wells AC-grounded gmb acts on the input too
    gm_n = ekv.gm_s(i, ispec_n, mn.n, u_t, mn.lambda_c)
    gm_p = ekv.gm_s(i, ispec_p, mp.n, u_t, mp.lambda_c)
    tied = points.body == "source"
    gm_n_in = gm_n * (1 if tied else 1 + mn.gmb_over_gm)
    gm_p_in = gm_p * (1 if tied else 1 + mp.gmb_over_gm)
    gds = i * (mn.table("gds_over_id_per_v", vds_n, ic_n)
               + mp.table("gds_over_id_per_v", vds_p, ic_p))
    e_n, e_p = mn.entry, mp.entry
    cgs_n = ekv.cgs0_f_per_m2(ic_n, mn.n, e_n["x1_f_per_m2"], e_n["x2_f_per_m2"]) * points.w_n_m * points.l_m
    cgs_p = ekv.cgs0_f_per_m2(ic_p, mp.n, e_p["x1_f_per_m2"], e_p["x2_f_per_m2"]) * points.w_p_m * points.l_m

    # node capacitances with the fitted allowances
    a = allowances
    w_sum = points.w_n_m + points.w_p_m
    c_x = cgs_n + cgs_p + a.x_wiring_f_per_m * w_sum + a.c1_plate_f_per_f * c_1
    if not tied:
        c_x = c_x + e_n["cjs_f_per_m"] * points.w_n_m + e_p["cjs_f_per_m"] * points.w_p_m
    c_c = C_C_F * corner.c_scale
    c_drains = ((e_n["cgd0_f_per_m"] + e_n["cjd_f_per_m"] + a.out_wiring_f_per_m) * points.w_n_m
                + (e_p["cgd0_f_per_m"] + e_p["cjd_f_per_m"] + a.dp_wiring_f_per_m) * points.w_p_m
                + a.cc_plate_f_per_f * c_c)
    r_gate_n = a.gn_gate_ohm_per_finger / np.maximum(np.round(points.w_n_m / FINGER_N_M), 1)
    r_gate_p = a.gp_gate_ohm_per_finger / np.maximum(np.round(points.w_p_m / FINGER_P_M), 1)

    # over the band and at the NF frequency
    f = frequencies(req)
    s = 2j * np.pi * f[None, :]

    def col(v):
        return np.asarray(v, dtype=float).reshape(-1, 1)

    c_next = req.load.c_load_f if stage_2 is None else stage_2.c_in_f[None, :]
    c_l = col(c_drains) + c_next
    g_in = col(gm_n_in) / (1 + s * col(cgs_n * r_gate_n)) + col(gm_p_in) / (1 + s * col(cgs_p * r_gate_p))
    gm_dc = col(gm_n_in + gm_p_in)
    ro = col(1 / gds)
    r_in = (col(r) / 2 + ro) / (1 + gm_dc * ro)
    z_x = 1 / (1 / r_in + s * col(c_x))
    z_s = req.source.r_s_ohm + s * req.source.l_p_h + 1 / (s * col(c_1)) + a.x_series_ohm
    z_out0 = 1 / (2 / col(r) + 1 / ro)
    z_out = z_out0 / (1 + s * z_out0 * c_l)
    h = z_x / (z_s + z_x) * (g_in + col(gds)) * z_out
    z_in = z_s - req.source.r_s_ohm + z_x
    s11 = np.abs((z_in - req.source.r_s_ohm) / (z_in + req.source.r_s_ohm))

    # noise: each channel's current reaches OUT divided by (1 + Gm Z_src)
    z_src = 1 / (1 / z_s + s * col(c_x))
    i_n2 = 4 * K_B * t_k * col(mn.gamma_4ghz(ic_n) * gm_n + mp.gamma_4ghz(ic_p) * gm_p)
    v2_out = (i_n2 * np.abs(1 / (1 + gm_dc * z_src)) ** 2 + 4 * K_B * t_k * 2 / col(r)) * np.abs(z_out) ** 2
    v2_out = v2_out + 4 * K_B * t_k * a.x_series_ohm * np.abs(h) ** 2
    v2_source = 4 * K_B * T_SOURCE_K * req.source.r_s_ohm * np.abs(h) ** 2
    gain = 2 * np.abs(h)

    # bias beside the stack: the dividers under held gates, else the generator
    if law == "held_gates":
        i_bias = np.full_like(r, I_DIVIDERS_A / corner.r_scale)
    else:
        i_ref = reference_a(corner) if law == "held_gm_rppd" else netlist.GEN_I_REF_A
        i_bias = generator_current_a(i_ref, vdd - v_gn, v_gp, R_TOP_OHM * corner.r_scale)
    power = (i + i_bias) * vdd
    if stage_2 is not None:
        a2 = np.abs(stage_2.gain)[None, :]
        gain = gain * a2
        v2_out = v2_out * a2 ** 2 + stage_2.noise_v2_per_hz[None, :]
        v2_source = v2_source * a2 ** 2
        power = power + stage_2.i_a * vdd
    noise_factor = 1 + v2_out / v2_source

    band = slice(0, BAND_POINTS)
    shape = np.shape(r)
    out = {
        "i_core_a": np.broadcast_to(i, shape),
        "s11_max_db": 20 * np.log10(np.max(s11[:, band], axis=1)).reshape(shape),
        "gain_min_db": 20 * np.log10(np.min(gain[:, band], axis=1)).reshape(shape),
        "nf_db": 10 * np.log10(noise_factor[:, -1]).reshape(shape),
        "power_w": np.broadcast_to(power, shape),
        "i_bias_a": i_bias,
        "r_in_ohm": r_in[:, 0].reshape(shape),
        "gm_n_s": gm_n, "gm_p_s": gm_p, "gm_in_s": gm_n_in + gm_p_in, "gds_s": gds,
        "av_db": 20 * np.log10((gm_dc + 1 / ro) * z_out0)[:, 0].reshape(shape),
        "f_high_hz": (1 / (2 * np.pi * z_out0[:, 0] * c_l[:, -1])).reshape(shape),
        "c_x_f": c_x, "c_l_f": c_l[:, -1].reshape(shape),
        "v_x_v": v_x, "v_gn_v": v_gn, "v_gp_v": v_gp,
        "gate_span_v": vgs_n + vsg_p,
        "gn_margin_v": vdd - v_gn, "gp_margin_v": v_gp,
        "vds_margin_n_v": vds_n - vdsat_v(ic_n, u_t),
        "vds_margin_p_v": vds_p - vdsat_v(ic_p, u_t),
        "ic_n": ic_n, "ic_p": ic_p,
    }
    out = {k: np.broadcast_to(v, shape).astype(float) for k, v in out.items()}
    gates_ok = (out["gn_margin_v"] >= V_C_V - 1e-6) & (out["gp_margin_v"] >= V_C_V - 1e-6)
    drains_ok = (out["vds_margin_n_v"] >= VDS_MARGIN_V) & (out["vds_margin_p_v"] >= VDS_MARGIN_V)
    if stage_2 is not None:
        drains_ok = drains_ok & (stage_2.vds_margin_v >= VDS_MARGIN_V)
    out["compliant"] = (gates_ok & drains_ok).astype(float)
    return out


# the built point and its residuals
def built_points(op: OperatingPoint) -> Points:
    """The operating point as built: its own widths, current and gates (the dividers hold the
    gates; the generator holds gm R from the current and gm at tt, which evaluate() sets)."""
    c = op.core
    if c.body not in BUILDABLE:
        raise DesignError(f"body '{c.body}' of the built point is not one of {', '.join(BUILDABLE)}")
    one = lambda v: np.array([float(v)])
    return Points(l_m=c.l_m, body=c.body, vbs_n_v=0.0, vbs_p_v=0.0, w_n_m=one(c.w_n_m),
                  w_p_m=one(c.w_p_m), i_tt_a=one(c.i_core_a), r_ohm=one(c.r_load_ohm),
                  c_1_f=one(c.c_1_f), v_gn_v=one(op.bias.v_gn_v), v_gp_v=one(op.bias.v_gp_v))


def built_at(op: OperatingPoint, tt: Corner, req: requests.DesignRequest,
             allowances: Allowances) -> Points:
    """The built point with its law's anchor at tt set (the generator holds tt's gm R)."""
    points = built_points(op)
    return replace(points, gm_n_tt_s=evaluate(points, tt, BIAS_LAW[op.bias.kind], req, allowances)["gm_n_s"])


def built_figures(op: OperatingPoint, cs: tuple[Corner, ...], tt: Corner, req: requests.DesignRequest,
                  allowances: Allowances) -> dict[str, dict[str, float]]:
    """The built point's figures at each corner under the law of its own bias."""
    points = built_at(op, tt, req, allowances)
    law = BIAS_LAW[op.bias.kind]
    return {c.name: {k: float(v[0]) for k, v in evaluate(points, c, law, req, allowances).items()}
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
    mn = Device(_entry(tt, "sg13_lv_nmos", l_m), vbs_n, u_t)
    mp = Device(_entry(tt, "sg13_lv_pmos", l_m), vbs_p, u_t)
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
               measured: dict[str, dict[str, float]], op: OperatingPoint) -> Map:
    grid_lengths = lengths(req)
    cs = corners(params, req)
    tt = next((c for c in cs if c.name == "tt"), None)
    if tt is None:
        raise DesignError("the request has no tt corner")
    binding = tuple(c.name for c in cs if c.binding)
    f = frequencies(req)

    # the built point, with and without the allowances, under the law of its own bias
    built = built_figures(op, cs, tt, req, allowances)
    ideal = built_figures(op, cs, tt, req, Allowances.none())
    res = residuals(measured, built, binding)

    meta: dict[str, list] = {k: [] for k in ("l_m", "body", "vbs_n_v", "vbs_p_v", "pn_scale", "law",
                                               "stages", "cs_w_m", "cs_r_ohm", "cs_ic", "ic_tt",
                                               "w_n_m", "w_p_m", "r_ohm", "c_1_f")}
    figures: dict[str, dict[str, list]] = {c.name: {} for c in cs}
    for l_m, body, vbs_n, vbs_p, scale, law, cs_point in _blocks(grid_lengths):
        points = _grid(tt, l_m, body, vbs_n, vbs_p, scale)
        stages = {c.name: second_stage(c, req, *cs_point, f) for c in cs} if cs_point else {}
        at_tt = evaluate(points, tt, law, req, allowances, stages.get("tt"))
        fixed = replace(points, v_gn_v=at_tt["v_gn_v"], v_gp_v=at_tt["v_gp_v"],
                        gm_n_tt_s=at_tt["gm_n_s"])
        for c in cs:
            got = at_tt if c is tt else evaluate(fixed, c, law, req, allowances, stages.get(c.name))
            for k, v in got.items():
                figures[c.name].setdefault(k, []).append(v)
        n = len(points.w_n_m)
        ic_tt = points.i_tt_a / ekv.ispec_a(points.w_n_m, l_m,
                                            Device(_entry(tt, "sg13_lv_nmos", l_m), vbs_n,
                                                   ekv.thermal_voltage_v(tt.temp_c)).ispec_sq_a)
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


def pick(m: Map, spec: requests.Spec, bodies: tuple[str, ...] = BUILDABLE,
         laws: tuple[str, ...] = BUILT_LAWS) -> tuple[int, bool, float]:
    """(index, met, shortfall in dB): the best FoM2 at tt among feasible single-stage points of
    the given bodies and bias laws, or else the one of least shortfall among those whose stack
    complies at every binding corner."""
    buildable = m.select(body=list(bodies), law=list(laws), pn_scale=1.0, stages=1)
    ok = feasible(m, spec) & buildable
    if ok.any():
        score = fom2(m.figures["tt"], m.meta["w_n_m"], m.meta["w_p_m"], m.meta["l_m"])
        return best(score, ok), True, 0.0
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
        body += f" ({meta['vbs_n_v'][k]:.1f}/{meta['vbs_p_v'][k]:.1f} V)"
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

    # the pick, and the best of each body option at the crossings (DR15, DR16, DR19)
    k, met, miss = chosen
    lines.append(("pick (best FoM2 at tt, every binding row met after the residuals): "
                  if met else f"no point meets every binding row; least shortfall {miss:.2f} dB: ")
                 + describe(m, k))
    lines += _point_lines(m, k, room_mv, m.corners)
    for body in BODIES:
        kb, met_b, miss_b = pick(m, spec, (body,), LAWS)
        state = "meets every binding row" if met_b else f"least shortfall {miss_b:.2f} dB"
        lines.append(f"body {body}, its own pick under any bias law ({state}): {describe(m, kb)}")
        lines += _point_lines(m, kb, room_mv, [c for c in m.corners if not c.binding
                                                or c.name == "ss_hot"])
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
FINGER_RULE_A_PER_M = 0.2e-3 / 1e-6  # rppd current per width, as the first point keeps it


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
    """The picked point in the operating-point form that netlist.py and layout.py read, with
    its predictions in a [prediction] table."""
    meta, tt = m.meta, m.figures["tt"]
    ng_n = max(int(round(meta["w_n_m"][k] / FINGER_N_M)), 1)
    ng_p = max(int(round(meta["w_p_m"][k] / FINGER_P_M)), 1)
    # fingers near the drawn ones, in 10 nm steps, so the total width stays the map's
    w_n = ng_n * round(meta["w_n_m"][k] / ng_n / 10e-9) * 10e-9
    w_p = ng_p * round(meta["w_p_m"][k] / ng_p / 10e-9) * 10e-9
    i_tt = float(tt["i_core_a"][k])
    w_r = max(3e-6, math.ceil(i_tt / FINGER_RULE_A_PER_M / 0.5e-6) * 0.5e-6)
    body = str(meta["body"][k])
    core = {"l_m": float(meta["l_m"][k]), "w_n_m": w_n, "ng_n": ng_n,
            "w_p_m": w_p, "ng_p": ng_p, "r_load_ohm": float(meta["r_ohm"][k]),
            "w_r_load_m": w_r, "c_1_f": float(meta["c_1_f"][k]), "c_c_f": C_C_F,
            "body": body if body in BUILDABLE else "ac", "r_body_ohm": template.core.r_body_ohm,
            "c_body_f": template.core.c_body_f, "i_core_a": i_tt}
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
