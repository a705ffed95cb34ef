"""EKV device equations of the reference paper (section 3, eqs. 1-18), and the loader of the
extracted parameter file that feeds them.

Every function takes numbers or numpy arrays. lambda_c (velocity saturation) defaults to 0,
as the paper does after eq. (18); the extraction keeps it where it lowers the fit error.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Any

import numpy as np

from . import tomlfile

K_B = 1.380649e-23
Q_E = 1.602176634e-19
T_ZERO_K = 273.15

ArrayLike = float | np.ndarray


def thermal_voltage_v(temp_c: float) -> float:
    return K_B * (temp_c + T_ZERO_K) / Q_E


# eqs. (1)-(3)
def ispec_a(w_m: float, l_m: float, ispec_sq_a: float) -> float:
    return w_m / l_m * ispec_sq_a


def ispec_sq_a(n: float, mu_m2_per_vs: float, cox_f_per_m2: float, u_t_v: float) -> float:
    return 2 * n * mu_m2_per_vs * cox_f_per_m2 * u_t_v ** 2


# eqs. (5), (6)
def qdsat(ic: ArrayLike, lambda_c: float = 0.0) -> ArrayLike:
    return lambda_c * ic / 2


def qs(ic: ArrayLike, lambda_c: float = 0.0) -> ArrayLike:
    return (np.sqrt((lambda_c * ic + 1) ** 2 + 4 * ic) - 1) / 2


def ic_of_qs(q_s: ArrayLike, lambda_c: float = 0.0) -> ArrayLike:
    """Eq. (4) with (5) solved for IC."""
    s = q_s ** 2 + q_s
    if lambda_c == 0.0:
        return s
    a = lambda_c ** 2 / 4
    b = 1 + lambda_c / 2
    return (-b + np.sqrt(b * b + 4 * a * s)) / (2 * a)


# eq. (7)
def gm_norm(ic: ArrayLike, n: float, lambda_c: float = 0.0) -> ArrayLike:
    """Gm / Gspec with Gspec = Ispec / UT."""
    return 2 * qs(ic, lambda_c) / (n * (lambda_c * (lambda_c * ic + 1) + 2))


def gm_id_norm(ic: ArrayLike, lambda_c: float = 0.0) -> ArrayLike:
    """gm n UT / ID, the quantity the gm/ID method fits."""
    return 2 * qs(ic, lambda_c) / ((lambda_c * (lambda_c * ic + 1) + 2) * ic)


def gm_s(i_d_a: ArrayLike, ispec: float, n: float, u_t_v: float,
         lambda_c: float = 0.0) -> ArrayLike:
    return ispec / u_t_v * gm_norm(i_d_a / ispec, n, lambda_c)


# eq. (13)
def vgs_v(ic: ArrayLike, vt0_v: float, n: float, u_t_v: float,
          lambda_c: float = 0.0) -> ArrayLike:
    q = qs(ic, lambda_c)
    return vt0_v + n * u_t_v * (2 * q + np.log(q))


def qs_of_vgs(vgs: ArrayLike, vt0_v: float, n: float, u_t_v: float) -> ArrayLike:
    """Eq. (13) inverted: 2 qs + ln(qs) = (VGS - VT0) / (n UT), by Newton from a safe start."""
    v = (np.asarray(vgs, dtype=float) - vt0_v) / (n * u_t_v)
    q = np.where(v > 1, v / 2, np.exp(np.minimum(v, 1.0)))
    for _ in range(60):
        f = 2 * q + np.log(q) - v
        q = np.maximum(q - f / (2 + 1 / q), q / 10)
    return q


def ic_of_vgs(vgs: ArrayLike, vt0_v: float, n: float, u_t_v: float,
              lambda_c: float = 0.0) -> ArrayLike:
    return ic_of_qs(qs_of_vgs(vgs, vt0_v, n, u_t_v), lambda_c)


# eqs. (14)-(16)
def cint0(ic: ArrayLike, n: float) -> ArrayLike:
    s = np.sqrt(ic + 0.25) + 0.5
    x = (s + 1) / s ** 2
    return (n - (1 + x) / 3) / n


def cgs0_f_per_m2(ic: ArrayLike, n: float, x1_f_per_m2: float, x2_f_per_m2: float) -> ArrayLike:
    return x1_f_per_m2 + x2_f_per_m2 * cint0(ic, n)


# eq. (17)
def cgd_f(w_m: float, cgd0_f_per_m: float) -> float:
    return w_m * cgd0_f_per_m


# eq. (18)
def gamma_n(ic: ArrayLike, gamma_w: float, alpha_n: float) -> ArrayLike:
    return gamma_w + alpha_n * ic


# extracted parameter file
class ParamsError(ValueError):
    """A parameter file that is missing, garbled or lacks an entry asked for."""


VBS_TABLES = ("vt0_at_vbs_v", "n_at_vbs", "ispec_sq_at_vbs_a", "gmb_over_gm_at_vbs")


@dataclass(frozen=True)
class DeviceParams:
    model: str
    corner: str
    temp_c: float
    l_m: float
    w_m: float  # width of the extraction device (fingers times finger width)
    ng: int
    ispec_sq_a: float
    n: float
    lambda_c: float
    vt0_v: float
    x1_f_per_m2: float
    x2_f_per_m2: float
    cgd0_f_per_m: float
    cjd_f_per_m: float
    cjs_f_per_m: float
    gamma_w: float
    alpha_n: float
    # forward body bias, one value a VBS of the file's vbs_v
    vt0_at_vbs_v: tuple[float, ...]
    n_at_vbs: tuple[float, ...]
    ispec_sq_at_vbs_a: tuple[float, ...]
    gmb_over_gm_at_vbs: tuple[float, ...]
    vbs_v: tuple[float, ...] = ()

    @property
    def u_t_v(self) -> float:
        return thermal_voltage_v(self.temp_c)

    def at_vbs(self, vbs_v: float) -> tuple[float, float, float]:
        """(VT0, n, Ispec per square) at a forward body bias, linear between grid points."""
        grid = self.vbs_v
        if not grid or not grid[0] - 1e-12 <= vbs_v <= grid[-1] + 1e-12:
            raise ParamsError(f"VBS = {vbs_v:g} V lies outside the extracted {list(grid)} V")
        return (float(np.interp(vbs_v, grid, self.vt0_at_vbs_v)),
                float(np.interp(vbs_v, grid, self.n_at_vbs)),
                float(np.interp(vbs_v, grid, self.ispec_sq_at_vbs_a)))

    def vgs_v(self, i_d_a: float, w_m: float, vbs_v: float = 0.0) -> float:
        """|VGS| for a drain current at a forward body bias, eq. (13) with the VBS tables."""
        vt0, n, ispec_sq = self.at_vbs(vbs_v)
        ic = i_d_a / ispec_a(w_m, self.l_m, ispec_sq)
        return float(vgs_v(ic, vt0, n, self.u_t_v, self.lambda_c))


@dataclass(frozen=True)
class Params:
    path: Path
    devices: tuple[DeviceParams, ...]
    raw: dict[str, Any]

    def device(self, model: str, corner: str, l_m: float) -> DeviceParams:
        for d in self.devices:
            if d.model == model and d.corner == corner and math.isclose(d.l_m, l_m, rel_tol=1e-6):
                return d
        raise ParamsError(f"{self.path}: no entry for {model} at corner {corner}, "
                          f"L = {l_m * 1e6:g} um")


def load(path: str | Path) -> Params:
    path = Path(path)
    data = tomlfile.read(path, ParamsError, "no such parameter file (make extract writes it)")
    entries = data.get("device")
    if not isinstance(entries, list) or not entries:
        raise ParamsError(f"{path}: no [[device]] entries")
    vbs = data.get("conditions", {}).get("vbs_v")
    if not isinstance(vbs, list) or len(vbs) < 2 or not all(
            isinstance(v, (int, float)) and not isinstance(v, bool) for v in vbs):
        raise ParamsError(f"{path}: [conditions] needs vbs_v, the body-bias grid")
    if not all(b > a for a, b in zip(vbs, vbs[1:])):
        raise ParamsError(f"{path}: vbs_v = {vbs} does not rise")
    names = [f for f in DeviceParams.__dataclass_fields__ if f != "vbs_v"]
    tables = VBS_TABLES
    devices = []
    for k, e in enumerate(entries):
        missing = [f for f in names if f not in e]
        if missing:
            raise ParamsError(f"{path}: [[device]] {k + 1} lacks {', '.join(missing)}")
        values: dict[str, Any] = {}
        for f in names:
            v = e[f]
            if f in ("model", "corner"):
                if not isinstance(v, str):
                    raise ParamsError(f"{path}: [[device]] {k + 1} {f} = {v!r} is not a string")
            elif f in tables:
                if not isinstance(v, list) or len(v) != len(vbs) or not all(
                        isinstance(x, (int, float)) and not isinstance(x, bool)
                        and math.isfinite(x) for x in v):
                    raise ParamsError(f"{path}: [[device]] {k + 1} {f} needs {len(vbs)} numbers, "
                                      f"one a VBS of vbs_v")
                v = tuple(float(x) for x in v)
            elif f == "ng":
                if isinstance(v, bool) or not isinstance(v, int) or v < 1:
                    raise ParamsError(f"{path}: [[device]] {k + 1} ng = {v!r}")
            else:
                if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                    raise ParamsError(f"{path}: [[device]] {k + 1} {f} = {v!r} is not a number")
                v = float(v)
            values[f] = v
        devices.append(DeviceParams(**values, vbs_v=tuple(float(x) for x in vbs)))
    return Params(path=path, devices=tuple(devices), raw=data)
