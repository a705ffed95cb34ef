"""Extraction of the reference paper's Table-1 set (section 3) for sg13_lv_nmos and
sg13_lv_pmos from ngspice runs of the kit's compiled models, per corner and channel length.

Each (device, corner, L) job runs its decks in its own folder: a DC deck (gm/ID and VT0 in
saturation, gds over VDS) and, biased at the inversion coefficients the DC fit gives, an AC
and noise deck (Cgs, Cgd and junction capacitance at 100 MHz, drain noise at 1 GHz) and a
deck on the gds grid (Cgd and drain noise at 4 GHz at each VDS, the drain junction of two
geometries).
"""

from __future__ import annotations

import datetime
import math
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import ekv, kit as kitcards, spice

KIT = "ihp-sg13g2"


@dataclass(frozen=True)
class Device:
    model: str
    polarity: int  # +1 NMOS, -1 PMOS
    w_finger_m: float  # the layout's finger width
    ng: int

    @property
    def w_m(self) -> float:
        return self.w_finger_m * self.ng

    @property
    def prefix(self) -> str:
        return self.model.removeprefix("sg13_lv_")


@dataclass(frozen=True)
class Corner:
    name: str
    section: str  # of cornerMOSlv.lib
    temp_c: float
    res: str  # cornerRES.lib section that goes with it
    cap: str  # cornerCAP.lib section


# Fingers as the layout draws Mn and Mp (designs/first_point.toml, a test holds them equal).
DEVICES = (
    Device("sg13_lv_nmos", +1, 5.0e-6, 8),
    Device("sg13_lv_pmos", -1, 5.5e-6, 16),
)
CORNERS = {
    "tt": Corner("tt", "mos_tt", 27.0, "res_typ", "cap_typ"),
    "ss": Corner("ss", "mos_ss", 125.0, "res_wcs", "cap_wcs"),
    "ff": Corner("ff", "mos_ff", -40.0, "res_bcs", "cap_bcs"),
    # crossings
    "ss_cold": Corner("ss_cold", "mos_ss", -40.0, "res_wcs", "cap_wcs"),
    "ff_hot": Corner("ff_hot", "mos_ff", 125.0, "res_bcs", "cap_bcs"),
}
L_GRID_M = (0.13e-6, 0.18e-6, 0.26e-6, 0.36e-6, 0.5e-6, 0.72e-6, 1.0e-6)

# Bias and analysis conditions
VDS_SAT_V = 0.6  # above VDsat at IC 30 everywhere (at most 0.53 V, PMOS at ss, 0.13 um)
VGS_START_V = -0.2
VGS_STOP_V = 1.2
VGS_STEP_V = 0.005
GDS_VDS_V = (0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5, 0.6)  # finer where the stack sits
GDS_IC = (1.0, 1.5, 2.0, 3.0, 5.0, 10.0)  # design current densities
FIT_IC = tuple(float(x) for x in np.logspace(-2, math.log10(30.0), 61))
VT0_VDS_IC_MAX = 1.0  # VT0 at each VDS from weak and moderate inversion only
AC_IC = (0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0)
AC_FREQUENCY_HZ = 100e6
NOISE_FREQUENCY_HZ = 1e9
NF_FREQUENCY_HZ = 4e9  # the specification's NF frequency, for the f-rising part of S_id
JUNCTION_VDS_V = 0.3  # the design's drain-body voltage with the body at X
# The second junction geometry keeps the fingers and narrows them, so that the area over
# perimeter differs enough from the drawn device's to split the two.
JUNCTION_FINGER_M = 1.0e-6
VBS_V = (0.0, 0.1, 0.2, 0.3, 0.4, 0.5)  # forward body bias, in the device's sense
VBS_GMB_IC = 3.0
VBS_DESIGN_VDS_V = 0.35  # the core's drains sit near here: gm and gds against VBS at this VDS
VBS_DESIGN_IC = 2.0

# Fit limits and physical bounds
GM_ID_RMS_LIMIT = 0.05
N_BOUNDS = (1.0, 2.0)
VT0_BOUNDS_V = (0.0, 1.0)
ISPEC_SQ_BOUNDS_A = (1e-9, 1e-4)
PAIR_RATIO_MIN = 1.2  # Ispec per square, NMOS over PMOS; a PMOS in the NMOS's place gives about 1
LAMBDA_C_GRID = tuple(round(0.02 * k, 2) for k in range(51))  # 0 .. 1
ISPEC_GRID_POINTS = 281  # log grid over the sweep's current range, then refined
ISPEC_REFINE_STEPS = 40


class ExtractError(RuntimeError):
    """A sweep that cannot be fitted, or a fit outside its limits or the physical bounds."""


# DC sweep and gm/ID fit
@dataclass(frozen=True)
class Sweep:
    """One VGS sweep at fixed VDS, in magnitudes: |VGS|, |ID|, gm, gds."""
    vgs_v: np.ndarray
    id_a: np.ndarray
    gm_s: np.ndarray
    gds_s: np.ndarray
    where: str

    def at_current(self, i_a: np.ndarray | float, what: np.ndarray) -> np.ndarray:
        """A column of the sweep interpolated at drain currents inside its range."""
        i = np.atleast_1d(np.asarray(i_a, dtype=float))
        if i.min() < self.id_a[0] or i.max() > self.id_a[-1]:
            raise ExtractError(f"{self.where}: the sweep covers {self.id_a[0]:.3g} .. "
                               f"{self.id_a[-1]:.3g} A, not {i.min():.3g} .. {i.max():.3g} A")
        return np.interp(np.log(i), np.log(self.id_a), what)


def read_sweep(path: Path, polarity: int, from_vgs_v: float = 0.0,
               rising_tail: bool = False) -> Sweep:
    """A DC sweep file of the DC deck (wrdata of ids, gm, gds) in magnitudes, from from_vgs_v.

    The drain current must rise with |VGS| and be positive over the part used; a PMOS sweep
    read as an NMOS one (or the reverse) has its VGS on the wrong side and fails here. With
    rising_tail, the part used starts after the last point where it does not.
    """
    try:
        scale, ids, gm, gds = spice.read_columns(path, 3, least_rows=50)
    except spice.SpiceError as e:
        raise ExtractError(str(e)) from None
    vg = np.asarray(scale) * polarity
    order = np.argsort(vg)
    vg, i_d = vg[order], np.abs(np.asarray(ids))[order]
    g_m, g_ds = np.abs(np.asarray(gm))[order], np.abs(np.asarray(gds))[order]
    if vg[-1] < 0.5:
        raise ExtractError(f"{path}: |VGS| reaches only {vg[-1]:.3g} V in the device's sense "
                           f"(a sweep of the other device type?)")
    keep = vg >= from_vgs_v - 1e-9
    vg, i_d, g_m, g_ds = vg[keep], i_d[keep], g_m[keep], g_ds[keep]
    if rising_tail:
        bad = np.flatnonzero((i_d[1:] <= 0) | (np.diff(i_d) <= 0))
        if len(bad):
            start = int(bad[-1]) + 2
            vg, i_d, g_m, g_ds = vg[start:], i_d[start:], g_m[start:], g_ds[start:]
        if len(vg) < 50:
            raise ExtractError(f"{path}: the drain current rises over only {len(vg)} points")
    if np.any(i_d <= 0) or np.any(np.diff(i_d) <= 0):
        raise ExtractError(f"{path}: the drain current does not rise with |VGS|")
    return Sweep(vg, i_d, g_m, g_ds, str(path))


@dataclass(frozen=True)
class GmIdFit:
    ispec_a: float
    n: float
    lambda_c: float
    rms_error: float  # relative, over FIT_IC
    max_error: float
    measured: np.ndarray  # gm n UT / ID at FIT_IC
    model: np.ndarray


def _fit_fixed_lambda(sweep: Sweep, u_t_v: float, lambda_c: float,
                      ispec_grid: np.ndarray) -> tuple[float, float, float]:
    """(rms, Ispec, n) for one lambda_c: n in closed form, Ispec by grid then refinement."""
    ic = np.asarray(FIT_IC)
    shape = ekv.gm_id_norm(ic, lambda_c)
    ratio = sweep.gm_s / sweep.id_a
    log_id = np.log(sweep.id_a)

    def rms_of(ispec: float) -> tuple[float, float]:
        r = np.interp(np.log(ic * ispec), log_id, ratio)
        a = r * u_t_v / shape
        n = float(a.sum() / (a * a).sum())
        return float(np.sqrt(np.mean((a * n - 1) ** 2))), n

    best = (math.inf, 0.0, 0.0)
    for ispec in ispec_grid:
        rms, n = rms_of(float(ispec))
        if rms < best[0]:
            best = (rms, float(ispec), n)
    if not math.isfinite(best[0]):
        raise ExtractError(f"{sweep.where}: no Ispec fits the sweep's range")
    step = float(ispec_grid[1] / ispec_grid[0]) if len(ispec_grid) > 1 else 1.0
    lo, hi = best[1] / step, best[1] * step
    lo, hi = max(lo, float(ispec_grid[0])), min(hi, float(ispec_grid[-1]))
    # golden-section refinement of log Ispec inside the best grid cell
    g = (math.sqrt(5) - 1) / 2
    a, b = math.log(lo), math.log(hi)
    for _ in range(ISPEC_REFINE_STEPS):
        c, d = b - g * (b - a), a + g * (b - a)
        if rms_of(math.exp(c))[0] < rms_of(math.exp(d))[0]:
            b = d
        else:
            a = c
    ispec = math.exp((a + b) / 2)
    rms, n = rms_of(ispec)
    if rms < best[0]:
        best = (rms, ispec, n)
    return best


def pick_better(first: tuple[float, float, float, float],
                second: tuple[float, float, float, float]) -> tuple[float, float, float, float]:
    """The fit of lower RMS error; a tie keeps the first (lambda_c = 0 goes first)."""
    return second if second[0] < first[0] else first


def fit_gm_id(sweep: Sweep, u_t_v: float) -> GmIdFit:
    """gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)) (with lambda_c where it lowers the error)."""
    ic = np.asarray(FIT_IC)
    lo = sweep.id_a[0] / ic[0]
    hi = sweep.id_a[-1] / ic[-1]
    if not lo < hi:
        raise ExtractError(f"{sweep.where}: the sweep spans {sweep.id_a[0]:.3g} .. "
                           f"{sweep.id_a[-1]:.3g} A, too little for IC {ic[0]:g} .. {ic[-1]:g}")
    grid = np.exp(np.linspace(math.log(lo * (1 + 1e-9)), math.log(hi * (1 - 1e-9)),
                              ISPEC_GRID_POINTS))
    best = (math.inf, 0.0, 0.0, 0.0)
    for lam in LAMBDA_C_GRID:
        rms, ispec, n = _fit_fixed_lambda(sweep, u_t_v, lam, grid)
        best = pick_better(best, (rms, ispec, n, lam))
    rms, ispec, n, lam = best
    if not grid[1] < ispec < grid[-2]:
        raise ExtractError(f"{sweep.where}: the best Ispec ({ispec:.3g} A) sits at the edge of "
                           f"what the sweep covers for IC {ic[0]:g} .. {ic[-1]:g} (a short sweep?)")
    measured = np.interp(np.log(ic * ispec), np.log(sweep.id_a), sweep.gm_s / sweep.id_a) * n * u_t_v
    model = ekv.gm_id_norm(ic, lam)
    err = measured / model - 1
    return GmIdFit(ispec_a=ispec, n=n, lambda_c=lam, rms_error=float(np.sqrt(np.mean(err ** 2))),
                   max_error=float(np.max(np.abs(err))), measured=measured, model=model)


def fit_vt0(sweep: Sweep, fit: GmIdFit, u_t_v: float, ic_max: float = 30.0) -> tuple[float, float]:
    """VT0 from VGS(IC) (eq. 13) over the fit range up to ic_max: (VT0, rms residual in V)."""
    ic = np.asarray([x for x in FIT_IC if x <= ic_max * (1 + 1e-9)])
    vgs = sweep.at_current(ic * fit.ispec_a, sweep.vgs_v)
    shape = ekv.vgs_v(ic, 0.0, fit.n, u_t_v, fit.lambda_c)
    vt0 = float(np.mean(vgs - shape))
    return vt0, float(np.sqrt(np.mean((vgs - shape - vt0) ** 2)))


def check_fit(fit: GmIdFit, where: str) -> None:
    if not fit.rms_error <= GM_ID_RMS_LIMIT:
        raise ExtractError(f"{where}: gm/ID fit error {100 * fit.rms_error:.2f}% RMS exceeds "
                           f"{100 * GM_ID_RMS_LIMIT:g}%")


def check_bounds(entry: dict[str, float], where: str) -> None:
    """n, VT0 and Ispec per square inside physical bounds."""
    for name, (lo, hi) in (("n", N_BOUNDS), ("vt0_v", VT0_BOUNDS_V),
                           ("ispec_sq_a", ISPEC_SQ_BOUNDS_A)):
        v = entry[name]
        if not lo <= v <= hi:
            raise ExtractError(f"{where}: {name} = {v:.4g} lies outside {lo:g} .. {hi:g}")


def check_pair(nmos: dict[str, float], pmos: dict[str, float], where: str) -> None:
    """Electrons are the faster carriers, so Ispec per square of the NMOS must exceed the PMOS's
    by PAIR_RATIO_MIN at least."""
    ratio = nmos["ispec_sq_a"] / pmos["ispec_sq_a"]
    if not ratio >= PAIR_RATIO_MIN:
        raise ExtractError(f"{where}: Ispec per square of the NMOS ({nmos['ispec_sq_a']:.4g} A) "
                           f"is {ratio:.3g} times the PMOS's ({pmos['ispec_sq_a']:.4g} A), under "
                           f"{PAIR_RATIO_MIN:g}: ratio inverted or lost (a swapped sweep?)")


def check_vbs(vt0_at_vbs_v: list[float], where: str) -> None:
    """Forward body bias lowers the threshold: VT0 must fall at every step of VBS_V."""
    steps = np.diff(np.asarray(vt0_at_vbs_v))
    if len(vt0_at_vbs_v) != len(VBS_V) or not np.all(steps < 0):
        raise ExtractError(f"{where}: VT0 over VBS {list(VBS_V)} V is {vt0_at_vbs_v}, which does "
                           f"not fall at every step (reverse bias, or the body left at the source?)")


VGS_TOLERANCE_V = 0.010


def check_vgs(tool_v: float, kit_v: float, where: str) -> None:
    """The tool's VGS against a kit run at the same current, within VGS_TOLERANCE_V."""
    if not abs(tool_v - kit_v) <= VGS_TOLERANCE_V:
        raise ExtractError(f"{where}: VGS {1e3 * tool_v:.1f} mV by the parameters against "
                           f"{1e3 * kit_v:.1f} mV from the kit, more than "
                           f"{1e3 * VGS_TOLERANCE_V:g} mV apart")


# the tables over VDS, as the design map reads them
VDS_TABLES = ("gm_over_id_at_vds_per_v", "gamma_4ghz_at_vds", "cgd_at_vds_f_per_m", "vgs_at_vds_v",
              "vdsat_at_vds_v")


@dataclass(frozen=True)
class AtVds:
    """One entry's tables on the gds grid and its drain junction split."""
    vds_v: np.ndarray
    ic: np.ndarray
    gm_over_id_per_v: np.ndarray
    gamma_4ghz: np.ndarray
    cgd_f_per_m: np.ndarray
    cjd_area_f_per_m2: float
    cjd_perimeter_f_per_m: float
    model: str

    def at(self, table: np.ndarray, vds_v: float, ic: float) -> float:
        """A table read linearly in VDS and in log IC, inside the grid only."""
        if not (self.vds_v[0] - 1e-9 <= vds_v <= self.vds_v[-1] + 1e-9
                and self.ic[0] * (1 - 1e-9) <= ic <= self.ic[-1] * (1 + 1e-9)):
            raise ekv.ParamsError(f"VDS {vds_v:g} V, IC {ic:g} lies outside the grid "
                                  f"{list(self.vds_v)} V by {list(self.ic)}")
        by_vds = [float(np.interp(math.log(ic), np.log(self.ic), row)) for row in table]
        return float(np.interp(vds_v, self.vds_v, by_vds))

    def drain_junction_f(self, w_m: float, ng: int) -> float:
        """The drain junction at junction_vds_v for w_m drawn as ng fingers."""
        d = kitcards.mos_diffusion(self.model, w_m, ng, KIT)
        return self.cjd_area_f_per_m2 * d.ad_m2 + self.cjd_perimeter_f_per_m * d.pd_m


def read_at_vds(raw: dict, entry: dict, where: str) -> AtVds:
    """The VDS tables of one [[device]] entry of a parameter file read as TOML; a table that is
    missing, of the wrong shape or not positive and finite fails."""
    conditions = raw.get("conditions", {})
    grid = {}
    for name in ("gds_vds_v", "gds_ic"):
        v = conditions.get(name)
        if (not isinstance(v, list) or len(v) < 2 or not all(isinstance(x, (int, float))
                and not isinstance(x, bool) for x in v) or not all(b > a for a, b in zip(v, v[1:]))):
            raise ekv.ParamsError(f"{where}: [conditions] {name} = {v!r} is not a rising list")
        grid[name] = np.asarray(v, dtype=float)
    shape = (len(grid["gds_vds_v"]), len(grid["gds_ic"]))
    tables = {}
    for name in VDS_TABLES:
        v = entry.get(name)
        if v is None:
            raise ekv.ParamsError(f"{where}: no {name} (rerun make extract)")
        ok = (isinstance(v, list) and len(v) == shape[0] and all(
            isinstance(row, list) and len(row) == shape[1] and all(
                isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x) and x > 0
                for x in row) for row in v))
        if not ok:
            raise ekv.ParamsError(f"{where}: {name} is not {shape[0]} rows (gds_vds_v) of "
                                  f"{shape[1]} positive numbers (gds_ic)")
        tables[name] = np.asarray(v, dtype=float)
    split = {}
    for name in ("cjd_area_f_per_m2", "cjd_perimeter_f_per_m"):
        v = entry.get(name)
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise ekv.ParamsError(f"{where}: {name} = {v!r} is not a positive number")
        split[name] = float(v)
    model = entry.get("model")
    if model not in (d.model for d in DEVICES):
        raise ekv.ParamsError(f"{where}: model = {model!r} is not one of the extracted devices")
    return AtVds(vds_v=grid["gds_vds_v"], ic=grid["gds_ic"],
                 gm_over_id_per_v=tables["gm_over_id_at_vds_per_v"],
                 gamma_4ghz=tables["gamma_4ghz_at_vds"], cgd_f_per_m=tables["cgd_at_vds_f_per_m"],
                 model=model, **split)


# regression against a committed file
MEASURED_REL_TOLERANCE = 1e-3  # read off a sweep, not fitted: only print rounding may differ
LAMBDA_C_TOLERANCE = 0.02  # one step of LAMBDA_C_GRID


def regressions(new: dict, old: dict) -> list[str]:
    """What moved between a fresh fit and a committed one by more than the fit's own error:
    Ispec and n by the gm/ID error, VT0 by its residual, Cgs and gamma as curves over AC_IC
    by their fit errors, Cgd by its spread, the rest by print rounding."""
    moved: list[str] = []

    def rel(name: str, tolerance: float) -> None:
        a, b = float(new[name]), float(old[name])
        if not abs(a - b) <= tolerance * abs(b):
            moved.append(f"{name}: {a:.6g} against {b:.6g} (tolerance {100 * tolerance:.3g}%)")

    def absolute(name: str, tolerance: float, unit: str) -> None:
        a, b = float(new[name]), float(old[name])
        if not abs(a - b) <= tolerance:
            moved.append(f"{name}: {a:.6g} against {b:.6g} (tolerance {tolerance:.3g} {unit})")

    def curve(label: str, f, tolerance: float) -> None:
        ic = np.asarray(AC_IC)
        a, b = f(new, ic), f(old, ic)
        worst_error = float(np.max(np.abs(a / b - 1)))
        if not worst_error <= tolerance:
            moved.append(f"{label} moved by up to {100 * worst_error:.3g}% "
                         f"(tolerance {100 * tolerance:.3g}%)")

    gm_tol = max(float(old["gm_id_rms_error"]), MEASURED_REL_TOLERANCE)
    rel("ispec_sq_a", gm_tol)
    rel("n", gm_tol)
    absolute("lambda_c", LAMBDA_C_TOLERANCE, "")
    absolute("vt0_v", max(float(old["vt0_rms_error_v"]), 1e-4), "V")
    curve("Cgs per area", lambda e, ic: ekv.cgs0_f_per_m2(ic, float(e["n"]), float(e["x1_f_per_m2"]),
                                                          float(e["x2_f_per_m2"])),
          max(float(old["cgs_rms_error"]), MEASURED_REL_TOLERANCE))
    rel("cgd0_f_per_m", max(float(old["cgd0_rms_error"]), MEASURED_REL_TOLERANCE))
    for name in ("cjd_f_per_m", "cjs_f_per_m"):
        rel(name, MEASURED_REL_TOLERANCE)
    curve("gamma", lambda e, ic: ekv.gamma_n(ic, float(e["gamma_w"]), float(e["alpha_n"])),
          max(float(old["gamma_rms_error"]), MEASURED_REL_TOLERANCE))
    gm_vbs_tol = max(max(float(x) for x in old["gm_id_rms_error_at_vbs"]), MEASURED_REL_TOLERANCE)
    for name, tolerance in (("ispec_sq_at_vbs_a", gm_vbs_tol), ("n_at_vbs", gm_vbs_tol),
                            ("gmb_over_gm_at_vbs", MEASURED_REL_TOLERANCE)):
        a, b = np.asarray(new[name], dtype=float), np.asarray(old[name], dtype=float)
        if a.shape != b.shape or not np.all(np.abs(a - b) <= tolerance * np.abs(b)):
            moved.append(f"{name}: {list(a)} against {list(b)} (tolerance {100 * tolerance:.3g}%)")
    a = np.asarray(new["vt0_at_vbs_v"], dtype=float)
    b = np.asarray(old["vt0_at_vbs_v"], dtype=float)
    vt0_vbs_tol = max(max(float(x) for x in old["vt0_rms_error_at_vbs_v"]), 1e-4)
    if a.shape != b.shape or not np.all(np.abs(a - b) <= vt0_vbs_tol):
        moved.append(f"vt0_at_vbs_v: {list(a)} against {list(b)} (tolerance {vt0_vbs_tol:.3g} V)")
    for name in ("cjd_area_f_per_m2", "cjd_perimeter_f_per_m"):
        if name not in old:
            moved.append(f"{name}: not in the committed entry")
        else:
            rel(name, MEASURED_REL_TOLERANCE)
    for name in ("gds_over_id_per_v", "gm_over_gds") + VDS_TABLES:
        if name not in old:
            moved.append(f"{name}: not in the committed entry")
            continue
        a, b = np.asarray(new[name], dtype=float), np.asarray(old[name], dtype=float)
        if a.shape != b.shape:
            moved.append(f"{name}: shape {a.shape} against {b.shape}")
        elif not np.all(np.abs(a - b) <= MEASURED_REL_TOLERANCE * np.abs(b)):
            moved.append(f"{name}: moved by up to {100 * float(np.max(np.abs(a / b - 1))):.3g}%")
    return moved


# decks
def _header(corner: Corner) -> str:
    return (f".lib cornerMOSlv.lib {corner.section}\n"
            f".temp {corner.temp_c:g}\n")


def _instance(name: str, dev: Device, l_m: float, d: str, g: str, s: str, b: str) -> str:
    return (f"X{name} {d} {g} {s} {b} {dev.model} w={dev.w_m * 1e6:.6g}u l={l_m * 1e6:.6g}u "
            f"ng={dev.ng}\n")


def _opvar(name: str, dev: Device, var: str) -> str:
    return f"@n.x{name}.n{dev.model}[{var}]"


def dc_deck(dev: Device, corner: Corner, l_m: float) -> str:
    p = dev.polarity
    lines = [f"DC sweeps of {dev.model}, L = {l_m * 1e6:g} um, {corner.name} {corner.temp_c:g} C\n",
             _header(corner),
             f"VG g 0 0\n"]
    vds_list = (VDS_SAT_V,) + GDS_VDS_V
    for k, vds in enumerate(vds_list):
        lines.append(f"VD{k} d{k} 0 {p * vds:g}\n")
        lines.append(_instance(f"m{k}", dev, l_m, f"d{k}", "g", "0", "0"))
    lines.append(".control\n")
    saves = " ".join(_opvar(f"m{k}", dev, v) for k in range(len(vds_list))
                     for v in ("ids", "gm", "gds"))
    lines.append(f"save {saves}\n")
    start, stop = p * VGS_START_V, p * VGS_STOP_V
    lines.append(f"dc VG {start:g} {stop:g} {p * VGS_STEP_V:g}\n")
    for k in range(len(vds_list)):
        cols = " ".join(_opvar(f"m{k}", dev, v) for v in ("ids", "gm", "gds"))
        lines.append(f"wrdata sweep{k}.dat {cols}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def vbs_deck(dev: Device, corner: Corner, l_m: float) -> str:
    """One instance a body bias of VBS_V, all on the same gate sweep at VDS_SAT_V."""
    p = dev.polarity
    lines = [f"Body-bias sweeps of {dev.model}, L = {l_m * 1e6:g} um, {corner.name} "
             f"{corner.temp_c:g} C\n", _header(corner), "VG g 0 0\n", f"VD d 0 {p * VDS_SAT_V:g}\n"]
    lines.append(f"VE e 0 {p * VBS_DESIGN_VDS_V:g}\n")
    for k, vbs in enumerate(VBS_V):
        lines.append(f"VB{k} b{k} 0 {p * vbs:g}\n")
        lines.append(_instance(f"b{k}", dev, l_m, "d", "g", "0", f"b{k}"))
        lines.append(_instance(f"c{k}", dev, l_m, "e", "g", "0", f"b{k}"))
    lines.append(".control\n")
    saves = " ".join(_opvar(f"{m}{k}", dev, v) for k in range(len(VBS_V)) for m in "bc"
                     for v in ("ids", "gm", "gds", "gmb", "vdss"))
    lines.append(f"save {saves}\n")
    lines.append(f"dc VG {p * VGS_START_V:g} {p * VGS_STOP_V:g} {p * VGS_STEP_V:g}\n")
    for k in range(len(VBS_V)):
        cols = " ".join(_opvar(f"b{k}", dev, v) for v in ("ids", "gm", "gds"))
        lines.append(f"wrdata vbs{k}.dat {cols}\n")
        lines.append(f"wrdata gmb{k}.dat {_opvar(f'b{k}', dev, 'gmb')}\n")
        cols = " ".join(_opvar(f"c{k}", dev, v) for v in ("ids", "gm", "gds"))
        lines.append(f"wrdata design{k}.dat {cols}\n")
        lines.append(f"wrdata vdss{k}.dat {_opvar(f'c{k}', dev, 'vdss')}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def read_column(path: Path, sweep: Sweep, polarity: int) -> np.ndarray:
    """One saved quantity in magnitude (gmb, vdss) on the sweep's own |VGS| points."""
    try:
        scale, gmb = spice.read_columns(path, 1, least_rows=50)
    except spice.SpiceError as e:
        raise ExtractError(str(e)) from None
    vg = np.asarray(scale) * polarity
    order = np.argsort(vg)
    vg, g = vg[order], np.abs(np.asarray(gmb))[order]
    keep = vg >= sweep.vgs_v[0] - 1e-9
    if keep.sum() != len(sweep.vgs_v) or not np.allclose(vg[keep], sweep.vgs_v, atol=1e-9):
        raise ExtractError(f"{path}: its VGS points are not those of {sweep.where}")
    return g[keep]


def fit_vbs(dev: Device, corner: Corner, l_m: float, lambda_c: float, run_dir: Path,
            timeout_s: float = 300.0) -> dict[str, list[float]]:
    """VT0, n, Ispec per square and gmb/gm at each VBS_V, with lambda_c held at the VBS = 0 fit's:
    velocity saturation follows L and the lateral field, not the body."""
    u_t = ekv.thermal_voltage_v(corner.temp_c)
    where = f"{dev.model} {corner.name} L = {l_m * 1e6:g} um"
    spice.run(vbs_deck(dev, corner, l_m), run_dir, [], timeout_s=timeout_s, kit=KIT)
    ic = np.asarray(FIT_IC)
    out: dict[str, list[float]] = {k: [] for k in (
        "ispec_sq_at_vbs_a", "n_at_vbs", "gm_id_rms_error_at_vbs", "vt0_at_vbs_v",
        "vt0_rms_error_at_vbs_v", "gmb_over_gm_at_vbs", "gm_id_ratio_at_vbs",
        "gds_id_ratio_at_vbs", "vdsat_shift_at_vbs_v")}
    at_zero: tuple[float, float, float] | None = None
    i_design = 0.0
    for k, vbs in enumerate(VBS_V):
        # Forward bias lowers VT0, so weak inversion reaches below VGS = 0 here; further down
        # the model's channel current drops to exactly 0, which the rising tail leaves out.
        sweep = read_sweep(run_dir / f"vbs{k}.dat", dev.polarity, VGS_START_V, rising_tail=True)
        gmb = read_column(run_dir / f"gmb{k}.dat", sweep, dev.polarity)
        lo, hi = sweep.id_a[0] / ic[0], sweep.id_a[-1] / ic[-1]
        if not lo < hi:
            raise ExtractError(f"{sweep.where}: too short a sweep for IC {ic[0]:g} .. {ic[-1]:g}")
        grid = np.exp(np.linspace(math.log(lo * (1 + 1e-9)), math.log(hi * (1 - 1e-9)),
                                  ISPEC_GRID_POINTS))
        rms, ispec, n = _fit_fixed_lambda(sweep, u_t, lambda_c, grid)
        if not rms <= GM_ID_RMS_LIMIT:
            raise ExtractError(f"{where} VBS {vbs:g} V: gm/ID fit error {100 * rms:.2f}% RMS "
                               f"exceeds {100 * GM_ID_RMS_LIMIT:g}%")
        fit = GmIdFit(ispec, n, lambda_c, rms, rms, np.zeros(0), np.zeros(0))
        vt0, vt0_err = fit_vt0(sweep, fit, u_t)
        i_d = VBS_GMB_IC * ispec
        ratio = float(sweep.at_current(i_d, gmb)[0] / sweep.at_current(i_d, sweep.gm_s)[0])
        # gm/ID and gds/ID at the design's VDS and current against their VBS = 0 values
        design = read_sweep(run_dir / f"design{k}.dat", dev.polarity, VGS_START_V, rising_tail=True)
        if k == 0:
            i_design = VBS_DESIGN_IC * ispec
        gm_id = float(design.at_current(i_design, design.gm_s)[0]) / i_design
        gds_id = float(design.at_current(i_design, design.gds_s)[0]) / i_design
        vdss = float(design.at_current(i_design, read_column(run_dir / f"vdss{k}.dat", design,
                                                          dev.polarity))[0])
        if at_zero is None:
            at_zero = (gm_id, gds_id, vdss)
        for key, value in (("ispec_sq_at_vbs_a", ispec / (dev.w_m / l_m)), ("n_at_vbs", n),
                           ("gm_id_rms_error_at_vbs", rms), ("vt0_at_vbs_v", vt0),
                           ("vt0_rms_error_at_vbs_v", vt0_err), ("gmb_over_gm_at_vbs", ratio),
                           ("gm_id_ratio_at_vbs", gm_id / at_zero[0]),
                           ("gds_id_ratio_at_vbs", gds_id / at_zero[1]),
                           ("vdsat_shift_at_vbs_v", vdss - at_zero[2])):
            out[key].append(float(value))
        check_bounds({"n": n, "vt0_v": vt0, "ispec_sq_a": ispec / (dev.w_m / l_m)},
                     f"{where} VBS {vbs:g} V")
    check_vbs(out["vt0_at_vbs_v"], where)
    return out


def ac_deck(dev: Device, corner: Corner, l_m: float, vgs_v: list[float]) -> str:
    """Three instances a bias point (AC on the source, AC on the drain, drain noise into a
    CCVS) and two off instances for the junctions; sources isolate every instance."""
    p = dev.polarity
    w = 2 * math.pi * AC_FREQUENCY_HZ
    lines = [f"AC and noise of {dev.model}, L = {l_m * 1e6:g} um, {corner.name} "
             f"{corner.temp_c:g} C\n", _header(corner)]
    printed: list[str] = []
    for k, vgs in enumerate(vgs_v):
        for kind in ("s", "d", "n"):
            tag = f"{kind}{k}"
            ac_s = " ac 1" if kind == "s" else ""
            ac_d = " ac 1" if kind == "d" else ""
            ac_g = " ac 1" if kind == "n" else ""
            lines.append(f"VG{tag} g{tag} 0 {p * vgs:.6g}{ac_g}\n")
            lines.append(f"VD{tag} d{tag} 0 {p * VDS_SAT_V:g}{ac_d}\n")
            lines.append(f"VS{tag} s{tag} 0 0{ac_s}\n")
            lines.append(f"VB{tag} b{tag} 0 0\n")
            lines.append(_instance(f"m{tag}", dev, l_m, f"d{tag}", f"g{tag}", f"s{tag}", f"b{tag}"))
        lines.append(f"H{k} out{k} 0 VDn{k} 1\n")
    for kind in ("s", "d"):
        tag = f"j{kind}"
        lines.append(f"VG{tag} g{tag} 0 0\n")
        lines.append(f"VD{tag} d{tag} 0 {p * JUNCTION_VDS_V:g}{' ac 1' if kind == 'd' else ''}\n")
        lines.append(f"VS{tag} s{tag} 0 0{' ac 1' if kind == 's' else ''}\n")
        lines.append(f"VB{tag} b{tag} 0 0\n")
        lines.append(_instance(f"m{tag}", dev, l_m, f"d{tag}", f"g{tag}", f"s{tag}", f"b{tag}"))
    lines.append(".control\nop\n")
    for k in range(len(vgs_v)):
        lines.append(f"let id_{k} = abs({_opvar(f'mn{k}', dev, 'ids')})\n")
        lines.append(f"let gm_{k} = abs({_opvar(f'mn{k}', dev, 'gm')})\n")
        printed += [f"id_{k}", f"gm_{k}"]
    lines.append(f"print {' '.join(printed)}\n")

    # gate and bulk currents over omega: Cgs, Cgd, and the junctions of the off pair
    printed = []
    lines.append(f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}\n")
    currents = [(f"cgs_{k}", f"VGs{k}") for k in range(len(vgs_v))]
    currents += [(f"cgd_{k}", f"VGd{k}") for k in range(len(vgs_v))]
    currents += [("cjs", "VBjs"), ("cjd", "VBjd")]
    for name, source in currents:
        lines.append(f"let {name} = imag(i({source})) / {w:.9g}\n")
        printed.append(name)
    lines.append(f"print {' '.join(printed)}\n")
    for k in range(len(vgs_v)):
        for name, f_hz in ((f"sid_{k}", NOISE_FREQUENCY_HZ), (f"sid4_{k}", NF_FREQUENCY_HZ)):
            lines.append(f"noise v(out{k}) VGn{k} lin 1 {f_hz:g} {f_hz:g}\n")
            lines.append(f"let {name} = onoise_spectrum * onoise_spectrum\n")
            lines.append(f"print {name}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def _junction_lines(tag: str, dev: Device, l_m: float, w_m: float) -> list[str]:
    """An off instance of w_m on the device's fingers, AC on its drain at JUNCTION_VDS_V."""
    p = dev.polarity
    return [f"VG{tag} g{tag} 0 0\n", f"VD{tag} d{tag} 0 {p * JUNCTION_VDS_V:g} ac 1\n",
            f"VS{tag} s{tag} 0 0\n", f"VB{tag} b{tag} 0 0\n",
            f"X{tag} d{tag} g{tag} s{tag} b{tag} {dev.model} w={w_m * 1e6:.6g}u "
            f"l={l_m * 1e6:.6g}u ng={dev.ng}\n"]


def vds_deck(dev: Device, corner: Corner, l_m: float, vgs_v: list[list[float]]) -> str:
    """Two instances a point of the gds grid (AC on the drain; drain noise into a CCVS), at
    |VGS| vgs_v[row][column], and the drain junction of the drawn device and of a narrow one."""
    p = dev.polarity
    w = 2 * math.pi * AC_FREQUENCY_HZ
    lines = [f"Cgd and 4 GHz drain noise over VDS of {dev.model}, L = {l_m * 1e6:g} um, "
             f"{corner.name} {corner.temp_c:g} C\n", _header(corner)]
    points = [(i, j) for i in range(len(GDS_VDS_V)) for j in range(len(GDS_IC))]
    for i, j in points:
        for kind in ("c", "q"):
            tag = f"{kind}{i}_{j}"
            # the noise input must carry an AC value; sources keep each instance apart
            lines.append(f"VG{tag} g{tag} 0 {p * vgs_v[i][j]:.6g}{' ac 1' if kind == 'q' else ''}\n")
            lines.append(f"VD{tag} d{tag} 0 {p * GDS_VDS_V[i]:g}{' ac 1' if kind == 'c' else ''}\n")
            lines.append(f"VS{tag} s{tag} 0 0\n")
            lines.append(f"VB{tag} b{tag} 0 0\n")
            lines.append(_instance(f"m{tag}", dev, l_m, f"d{tag}", f"g{tag}", f"s{tag}", f"b{tag}"))
        lines.append(f"H{i}_{j} out{i}_{j} 0 VDq{i}_{j} 1\n")
    lines += _junction_lines("ja", dev, l_m, dev.w_m)
    lines += _junction_lines("jb", dev, l_m, JUNCTION_FINGER_M * dev.ng)

    lines.append(".control\nop\n")
    printed = []
    for i, j in points:
        lines.append(f"let id_{i}_{j} = abs({_opvar(f'mq{i}_{j}', dev, 'ids')})\n")
        lines.append(f"let gm_{i}_{j} = abs({_opvar(f'mq{i}_{j}', dev, 'gm')})\n")
        lines.append(f"let vdss_{i}_{j} = abs({_opvar(f'mq{i}_{j}', dev, 'vdss')})\n")
        printed += [f"id_{i}_{j}", f"gm_{i}_{j}", f"vdss_{i}_{j}"]
    lines.append(f"print {' '.join(printed)}\n")
    lines.append(f"ac lin 1 {AC_FREQUENCY_HZ:g} {AC_FREQUENCY_HZ:g}\n")
    printed = []
    for i, j in points:
        lines.append(f"let cgd_{i}_{j} = imag(i(VGc{i}_{j})) / {w:.9g}\n")
        printed.append(f"cgd_{i}_{j}")
    for tag in ("ja", "jb"):
        lines.append(f"let c{tag} = imag(i(VB{tag})) / {w:.9g}\n")
        printed.append(f"c{tag}")
    lines.append(f"print {' '.join(printed)}\n")
    for i, j in points:
        lines.append(f"noise v(out{i}_{j}) VGq{i}_{j} lin 1 {NF_FREQUENCY_HZ:g} {NF_FREQUENCY_HZ:g}\n")
        lines.append(f"let sid_{i}_{j} = onoise_spectrum * onoise_spectrum\n")
        lines.append(f"print sid_{i}_{j}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def vds_names() -> list[str]:
    names = []
    for i in range(len(GDS_VDS_V)):
        for j in range(len(GDS_IC)):
            names += [f"id_{i}_{j}", f"gm_{i}_{j}", f"cgd_{i}_{j}", f"sid_{i}_{j}", f"vdss_{i}_{j}"]
    return names + ["cja", "cjb"]


BIAS_TOLERANCE = 0.02  # the .op's drain current against IC Ispec, read off a 5 mV sweep


def check_bias(id_a: float, target_a: float, where: str) -> None:
    if not abs(id_a / target_a - 1) <= BIAS_TOLERANCE:
        raise ExtractError(f"{where}: the .op gives {id_a:.4g} A against {target_a:.4g} A, more "
                           f"than {100 * BIAS_TOLERANCE:g}% apart")


def junction_split(dev: Device, c_drawn_f: float, c_narrow_f: float,
                   where: str) -> tuple[float, float]:
    """(per area, per perimeter) of the drain junction from the drawn device and the narrow one,
    with ad and pd as the kit's subcircuit computes them."""
    if not (c_drawn_f > 0 and c_narrow_f > 0):
        raise ExtractError(f"{where}: drain junction {c_drawn_f:.4g} F (drawn), "
                           f"{c_narrow_f:.4g} F (narrow) is not positive")
    geometry = [kitcards.mos_diffusion(dev.model, w, dev.ng, KIT)
                for w in (dev.w_m, JUNCTION_FINGER_M * dev.ng)]
    a = np.array([[g.ad_m2, g.pd_m] for g in geometry])
    area, perimeter = np.linalg.solve(a, np.array([c_drawn_f, c_narrow_f]))
    if not (area > 0 and perimeter > 0):
        raise ExtractError(f"{where}: drain junction splits into {area:.4g} F/m2 and "
                           f"{perimeter:.4g} F/m, not both positive")
    return float(area), float(perimeter)


def ac_names(points: int) -> list[str]:
    names = []
    for k in range(points):
        names += [f"id_{k}", f"gm_{k}", f"cgs_{k}", f"cgd_{k}", f"sid_{k}", f"sid4_{k}"]
    return names + ["cjs", "cjd"]


# one job
@dataclass
class Result:
    device: Device
    corner: Corner
    l_m: float
    entry: dict[str, object] = field(default_factory=dict)
    curves: dict[str, np.ndarray] = field(default_factory=dict)

    @property
    def where(self) -> str:
        return f"{self.device.model} {self.corner.name} L = {self.l_m * 1e6:g} um"


def _least_squares_line(x: np.ndarray, y: np.ndarray) -> tuple[float, float]:
    """(intercept, slope) minimising the relative error of y."""
    a = np.column_stack([np.ones_like(x), x]) / y[:, None]
    coef, *_ = np.linalg.lstsq(a, np.ones_like(y), rcond=None)
    return float(coef[0]), float(coef[1])


def _rms_error(model: np.ndarray, measured: np.ndarray) -> float:
    return float(np.sqrt(np.mean((model / measured - 1) ** 2)))


def _gamma_fit(sid: np.ndarray, gm: np.ndarray, ic: np.ndarray,
               temp_c: float) -> tuple[float, float, float, np.ndarray, np.ndarray]:
    """gamma = S_id / (4 k T Gm) and its line of eq. (18): (gamma_w, alpha_n, error, gamma, fit)."""
    gamma = sid / (4 * ekv.K_B * (temp_c + ekv.T_ZERO_K) * gm)
    gamma_w, alpha_n = _least_squares_line(ic, gamma)
    model = ekv.gamma_n(ic, gamma_w, alpha_n)
    return gamma_w, alpha_n, _rms_error(model, gamma), gamma, model


def extract_one(dev: Device, corner: Corner, l_m: float, run_dir: Path,
                timeout_s: float = 300.0) -> Result:
    res = Result(dev, corner, l_m)
    u_t = ekv.thermal_voltage_v(corner.temp_c)
    squares = dev.w_m / l_m

    # DC: gm/ID, VT0, gds
    dc_dir = run_dir / "dc"
    spice.run(dc_deck(dev, corner, l_m), dc_dir, [], timeout_s=timeout_s, kit=KIT)
    # ff at 125 C reaches IC 0.01 only below VGS = 0
    sweeps = [read_sweep(dc_dir / f"sweep{k}.dat", dev.polarity, VGS_START_V, rising_tail=True)
              for k in range(len(GDS_VDS_V) + 1)]
    main = sweeps[0]
    fit = fit_gm_id(main, u_t)
    check_fit(fit, f"{res.where} ({main.where})")
    vt0, vt0_err = fit_vt0(main, fit, u_t)
    gds_over_id, gm_over_gds, vt0_at_vds, gm_over_id, vgs_at_vds = [], [], [], [], []
    for sw in sweeps[1:]:
        i_d = np.asarray(GDS_IC) * fit.ispec_a
        gds = sw.at_current(i_d, sw.gds_s)
        gm = sw.at_current(i_d, sw.gm_s)
        gds_over_id.append([float(x) for x in gds / i_d])
        gm_over_gds.append([float(x) for x in gm / gds])
        vt0_at_vds.append(fit_vt0(sw, fit, u_t, VT0_VDS_IC_MAX)[0])
        gm_over_id.append([float(x) for x in gm / i_d])
        vgs_at_vds.append([float(x) for x in sw.at_current(i_d, sw.vgs_v)])

    # AC and noise at AC_IC
    vgs = [float(v) for v in main.at_current(np.asarray(AC_IC) * fit.ispec_a, main.vgs_v)]
    names = ac_names(len(AC_IC))
    got = spice.run(ac_deck(dev, corner, l_m, vgs), run_dir / "ac", names, timeout_s=timeout_s,
                    kit=KIT)
    def column(name: str) -> np.ndarray:
        return np.array([got[f"{name}_{k}"] for k in range(len(AC_IC))])

    ic = column("id") / fit.ispec_a
    gm, cgs, cgd = column("gm"), column("cgs"), column("cgd")
    for name, v in (("Cgs", cgs), ("Cgd", cgd),
                    ("junction capacitance", np.array([got["cjs"], got["cjd"]]))):
        if np.any(v <= 0):
            raise ExtractError(f"{res.where}: {name} is not positive ({run_dir / 'ac'})")
    cgs_area = cgs / (dev.w_m * l_m)
    x1, x2 = _least_squares_line(ekv.cint0(ic, fit.n), cgs_area)
    cgs_model = ekv.cgs0_f_per_m2(ic, fit.n, x1, x2)
    cgd_w = cgd / dev.w_m
    cgd0 = float(np.mean(cgd_w))
    gamma_w, alpha_n, gamma_err, gamma, gamma_model = _gamma_fit(column("sid"), gm, ic,
                                                                 corner.temp_c)
    gamma4_w, alpha4_n, gamma4_err, gamma4, _ = _gamma_fit(column("sid4"), gm, ic, corner.temp_c)

    # Cgd, gamma at 4 GHz and the drain junction on the gds grid
    at = spice.run(vds_deck(dev, corner, l_m, vgs_at_vds), run_dir / "vds", vds_names(),
                   timeout_s=timeout_s, kit=KIT)
    four_kt = 4 * ekv.K_B * (corner.temp_c + ekv.T_ZERO_K)
    cgd_at_vds, gamma_at_vds, vdsat_at_vds = [], [], []
    for i, vds in enumerate(GDS_VDS_V):
        cgd_row, gamma_row, vdsat_row = [], [], []
        for j, ic_target in enumerate(GDS_IC):
            key = f"{i}_{j}"
            check_bias(at[f"id_{key}"], ic_target * fit.ispec_a,
                       f"{res.where} VDS {vds:g} V IC {ic_target:g} ({run_dir / 'vds'})")
            if not (at[f"cgd_{key}"] > 0 and at[f"gm_{key}"] > 0 and at[f"sid_{key}"] > 0):
                raise ExtractError(f"{res.where}: Cgd, gm or S_id at VDS {vds:g} V, IC "
                                   f"{ic_target:g} is not positive ({run_dir / 'vds'})")
            cgd_row.append(at[f"cgd_{key}"] / dev.w_m)
            gamma_row.append(at[f"sid_{key}"] / (four_kt * at[f"gm_{key}"]))
            vdsat_row.append(at[f"vdss_{key}"])
        cgd_at_vds.append(cgd_row)
        gamma_at_vds.append(gamma_row)
        vdsat_at_vds.append(vdsat_row)
    cjd_area, cjd_perimeter = junction_split(dev, at["cja"], at["cjb"], res.where)

    res.entry = {
        "model": dev.model, "corner": corner.name, "temp_c": corner.temp_c, "l_m": l_m,
        "w_m": dev.w_m, "ng": dev.ng,
        "ispec_sq_a": fit.ispec_a / squares, "n": fit.n, "lambda_c": fit.lambda_c,
        "gm_id_rms_error": fit.rms_error, "gm_id_max_error": fit.max_error,
        "vt0_v": vt0, "vt0_rms_error_v": vt0_err,
        "x1_f_per_m2": x1, "x2_f_per_m2": x2, "cgs_rms_error": _rms_error(cgs_model, cgs_area),
        "cgd0_f_per_m": cgd0, "cgd0_rms_error": _rms_error(cgd_w, np.full_like(cgd_w, cgd0)),
        "cjd_f_per_m": got["cjd"] / dev.w_m, "cjs_f_per_m": got["cjs"] / dev.w_m,
        "gamma_w": gamma_w, "alpha_n": alpha_n, "gamma_rms_error": gamma_err,
        "gamma_w_4ghz": gamma4_w, "alpha_n_4ghz": alpha4_n, "gamma_4ghz_rms_error": gamma4_err,
        "vt0_at_vds_v": vt0_at_vds,
        "gds_over_id_per_v": gds_over_id, "gm_over_gds": gm_over_gds,
        "gm_over_id_at_vds_per_v": gm_over_id, "gamma_4ghz_at_vds": gamma_at_vds,
        "cgd_at_vds_f_per_m": cgd_at_vds, "vgs_at_vds_v": vgs_at_vds,
        "vdsat_at_vds_v": vdsat_at_vds,
        "cjd_area_f_per_m2": cjd_area, "cjd_perimeter_f_per_m": cjd_perimeter,
    }
    check_bounds(res.entry, res.where)  # type: ignore[arg-type]
    res.entry.update(fit_vbs(dev, corner, l_m, fit.lambda_c, run_dir / "vbs", timeout_s))
    res.curves = {"fit_ic": np.asarray(FIT_IC), "gm_id_measured": fit.measured,
                  "gm_id_model": fit.model, "ac_ic": ic, "cgs_f_per_m2": cgs_area,
                  "cgs_model_f_per_m2": cgs_model, "gamma": gamma, "gamma_model": gamma_model,
                  "gamma_4ghz": gamma4}
    return res


# whole run
def passives(corner: Corner) -> dict[str, object]:
    r = kitcards.rppd(corner.res, KIT)
    c = kitcards.cmim(corner.cap, KIT)
    return {"name": corner.name, "res": corner.res, "cap": corner.cap,
            "rppd_rsh_ohm": r.rsh_ohm, "rppd_tc1_per_k": r.tc1_per_k,
            "rppd_tc2_per_k2": r.tc2_per_k2,
            "cmim_c_area_f_per_m2": c.c_area_f_per_um2 * 1e12,
            "cmim_c_perim_f_per_m": c.c_perim_f_per_um * 1e6,
            "cmim_tc1_per_k": c.tc1_per_k, "cmim_tc2_per_k2": c.tc2_per_k2}


def run(corners: list[str], lengths_m: list[float], run_dir: Path, jobs: int,
        timeout_s: float = 300.0) -> list[Result]:
    unknown = [c for c in corners if c not in CORNERS]
    if unknown:
        raise ExtractError(f"unknown corner(s) {', '.join(unknown)} (known: {', '.join(CORNERS)})")
    for l_m in lengths_m:
        if not 0.13e-6 * (1 - 1e-9) <= l_m <= 10e-6:
            raise ExtractError(f"L = {l_m:g} m lies outside the kit's 0.13 .. 10 um")
    if jobs < 1:
        raise ExtractError(f"jobs = {jobs}: at least one worker is needed")
    tasks = [(d, CORNERS[c], l) for c in corners for d in DEVICES for l in lengths_m]

    def one(task: tuple[Device, Corner, float]) -> Result:
        d, c, l = task
        return extract_one(d, c, l, run_dir / f"{d.prefix}_{c.name}_{l * 1e9:.0f}nm", timeout_s)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, tasks))
    by_key = {(r.device.model, r.corner.name, r.l_m): r for r in results}
    for c in corners:
        for l in lengths_m:
            n, p = by_key[("sg13_lv_nmos", c, l)], by_key[("sg13_lv_pmos", c, l)]
            check_pair(n.entry, p.entry, f"{c} L = {l * 1e6:g} um")  # type: ignore[arg-type]
    return results


# params file
def _toml_value(v: object) -> str:
    if isinstance(v, str):
        return f'"{v}"'
    if isinstance(v, bool):
        return "true" if v else "false"
    if isinstance(v, int):
        return str(v)
    if isinstance(v, float):
        if not math.isfinite(v):
            raise ExtractError(f"{v} cannot be written")
        return f"{v:.6g}" if ("e" in f"{v:.6g}" or "." in f"{v:.6g}") else f"{v:.6g}.0"
    if isinstance(v, (list, tuple)):
        return "[" + ", ".join(_toml_value(x) for x in v) + "]"
    raise ExtractError(f"{v!r} cannot be written to TOML")


def git_commit(root: Path) -> str:
    try:
        p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                           text=True, timeout=10)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown"
    return p.stdout.strip() if p.returncode == 0 and p.stdout.strip() else "unknown"


def render(results: list[Result], corners: list[str], command: str, made_on: str,
           commit: str) -> str:
    out = [f"# Generated by `{command}` on {made_on} at commit {commit}; do not edit, rerun it.\n",
           "# EKV parameters of the reference paper's Table 1 (section 3) for the kit's lv devices,\n",
           "# per corner and channel length, each fit with its error (relative unless in volts).\n",
           "# Junction capacitances and the gds tables are read off the runs, not fitted; the gds\n",
           "# tables and the *_at_vds tables have a row for each of gds_vds_v and a column for each\n",
           "# of gds_ic (gamma_4ghz_at_vds at nf_frequency_hz). The drain junction at junction_vds_v\n",
           "# is cjd_area_f_per_m2 ad + cjd_perimeter_f_per_m pd, with ad and pd from the kit's\n",
           "# subcircuit for the fingers drawn. The *_at_vbs lists hold a value for each forward\n",
           "# body bias of vbs_v (lambda_c kept from VBS = 0).\n",
           f'kit = "{KIT}"\n',
           f'made_on = "{made_on}"\n',
           f'commit = "{commit}"\n\n',
           "[conditions]\n"]
    cond = {"vds_sat_v": VDS_SAT_V, "fit_ic_min": FIT_IC[0], "fit_ic_max": FIT_IC[-1],
            "fit_ic_points": len(FIT_IC), "gm_id_rms_limit": GM_ID_RMS_LIMIT,
            "gds_vds_v": list(GDS_VDS_V), "gds_ic": list(GDS_IC),
            "vt0_at_vds_ic_max": VT0_VDS_IC_MAX, "ac_ic": list(AC_IC),
            "ac_frequency_hz": AC_FREQUENCY_HZ, "noise_frequency_hz": NOISE_FREQUENCY_HZ,
            "nf_frequency_hz": NF_FREQUENCY_HZ,
            "junction_vds_v": JUNCTION_VDS_V, "vbs_v": list(VBS_V), "vbs_gmb_ic": VBS_GMB_IC}
    out += [f"{k} = {_toml_value(v)}\n" for k, v in cond.items()]
    for c in corners:
        out.append("\n[[corner]]\n")
        pas = passives(CORNERS[c])
        pas["section"] = CORNERS[c].section
        pas["temp_c"] = CORNERS[c].temp_c
        out += [f"{k} = {_toml_value(v)}\n" for k, v in pas.items()]
    order = {c: k for k, c in enumerate(corners)}
    for r in sorted(results, key=lambda r: (r.device.model, order[r.corner.name], r.l_m)):
        out.append("\n[[device]]\n")
        out += [f"{k} = {_toml_value(v)}\n" for k, v in r.entry.items()]
    return "".join(out)


def today() -> str:
    return datetime.date.today().isoformat()


# plots for docs/extraction.md
PLOT_L_M = (0.13e-6, 1.0e-6)


def write_plots(results: list[Result], folder: Path, run_name: str) -> list[Path]:
    """gm/ID, Cgs per area and gamma against IC, measured (points) and fitted (lines), at the
    shortest and longest L of PLOT_L_M, one colour a corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    colours = {"tt": "tab:green", "ss": "tab:red", "ff": "tab:blue", "ss_cold": "tab:orange",
               "ff_hot": "tab:purple"}
    kinds = (
        ("gm_id", "gm n UT / ID", "fit_ic", "gm_id_measured", "gm_id_model", 1.0),
        ("cgs", "Cgs per area (fF/um2)", "ac_ic", "cgs_f_per_m2", "cgs_model_f_per_m2", 1e3),
        ("gamma", "gamma = S_id / (4 k T Gm), 1 GHz", "ac_ic", "gamma", "gamma_model", 1.0),
    )
    written = []
    for name, label, xkey, meas, model, scale in kinds:
        rows = 2 if name == "gm_id" else 1
        fig, axes = plt.subplots(rows, len(DEVICES), figsize=(10, 3.6 * rows), squeeze=False,
                                 sharex=True)
        for col, dev in enumerate(DEVICES):
            ax = axes[0][col]
            for r in results:
                if r.device != dev or not any(math.isclose(r.l_m, l) for l in PLOT_L_M):
                    continue
                style = "-" if math.isclose(r.l_m, PLOT_L_M[0]) else "--"
                c = colours.get(r.corner.name, "black")
                x = r.curves[xkey]
                ax.plot(x, r.curves[meas] * scale, "o", ms=3, color=c, alpha=0.6)
                ax.plot(x, r.curves[model] * scale, style, color=c,
                        label=f"{r.corner.name}, L = {r.l_m * 1e6:g} um")
                if rows == 2:
                    err = 100 * (r.curves[meas] / r.curves[model] - 1)
                    axes[1][col].plot(x, err, style, color=c)
            ax.set_xscale("log")
            if name in ("gm_id", "gamma"):
                ax.set_yscale("log")
            ax.set_ylabel(label)
            ax.set_title(dev.model)
            ax.legend(fontsize=7)
            for a in axes[:, col]:
                a.grid(True, which="both", alpha=0.3)
            if rows == 2:
                axes[1][col].set_ylabel("measured / fit - 1 (%)")
            axes[-1][col].set_xlabel("IC")
        fig.suptitle(f"points: ngspice; lines: fit. Run: {run_name}", fontsize=8)
        fig.tight_layout()
        path = folder / f"{name}.png"
        fig.savefig(path, dpi=80)
        plt.close(fig)
        written.append(path)
    return written
