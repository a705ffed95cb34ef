"""The P/N sizing ratio of the stacked pair: X for the greatest Gm,tot, by sympy in the two
limits of the reference paper (section 4.1) and numerically with the full EKV between them."""

from __future__ import annotations

import functools
from dataclasses import dataclass

import numpy as np
import sympy as sp

from . import ekv

# The paper holds the headroom V and an arbitrary constant K while X moves; current reuse
# (eq. 25 and eq. 33) then fixes Ispec,n = K IC,p and Ispec,p = K IC,n.
X = sp.Symbol("X", positive=True)
V_STRONG = sp.Symbol("V", positive=True)
V_WEAK = sp.Symbol("V", negative=True)  # every Vod = n UT ln(qs) is below 0 there
N = sp.Symbol("n", positive=True)
U_T = sp.Symbol("U_T", positive=True)
K = sp.Symbol("K", positive=True)


class RatioError(ValueError):
    """A derivation or a numeric check that gave no usable X."""


@dataclass(frozen=True)
class Stationary:
    x: sp.Expr  # the stationary X inside (0, 1)
    curvature: sp.Expr  # d2 Gm,tot / dX2 there
    is_maximum: bool


def _strong_root_ic() -> tuple[sp.Expr, sp.Expr]:
    """sqrt(IC) of each device from (23a) and the definition of X."""
    root_ic_n = X * V_STRONG / (2 * N * U_T)
    root_ic_p = (1 - X) * V_STRONG / (2 * N * U_T)
    return root_ic_n, root_ic_p


def strong_inversion_gm_tot() -> sp.Expr:
    """Eqs. (23)-(27): Gm,tot against X with IC >= 10."""
    root_ic_n, root_ic_p = _strong_root_ic()
    ic_n, ic_p = root_ic_n ** 2, root_ic_p ** 2

    # (26c), (26d)
    ispec_n = K * ic_p
    ispec_p = K * ic_n

    # (23b), (22)
    gm_n = ispec_n * root_ic_n / (N * U_T)
    gm_p = ispec_p * root_ic_p / (N * U_T)
    return gm_n + gm_p


def weak_inversion_gm_tot() -> sp.Expr:
    """Eqs. (30)-(35): Gm,tot against X with IC <= 0.1."""
    # (31a), (31b)
    qs_n = sp.exp(X * V_WEAK / (N * U_T))
    qs_p = sp.exp((1 - X) * V_WEAK / (N * U_T))

    # (32a), (32b)
    ic_n = qs_n ** 2 + qs_n
    ic_p = qs_p ** 2 + qs_p

    # (33a), (33b)
    ispec_n = K * ic_p
    ispec_p = K * ic_n

    # (30b), (22)
    gm_n = ispec_n * qs_n / (2 * N * U_T)
    gm_p = ispec_p * qs_p / (2 * N * U_T)
    return gm_n + gm_p


def weak_inversion_gm_tot_second_order() -> sp.Expr:
    """Eqs. (19), (20) and (33) kept to second order in exp(Vod / (n UT)) throughout.

    (30a) drops the 2 qs of (19a) while (32) keeps the qs^2 of (20), which is the same order.
    With both kept, qs = e^v - 2 e^2v and IC = e^v - e^2v, where v = Vod / (n UT).
    """
    a = sp.exp(X * V_WEAK / (N * U_T))
    b = sp.exp((1 - X) * V_WEAK / (N * U_T))
    qs_n, qs_p = a - 2 * a ** 2, b - 2 * b ** 2
    ic_n, ic_p = a - a ** 2, b - b ** 2
    return K * (ic_p * qs_n + ic_n * qs_p) / (N * U_T)


def stationary_x(gm_tot: sp.Expr) -> Stationary:
    """The one X in (0, 1) where dGm,tot/dX = 0 (eqs. 28 and 36), and its curvature."""
    slope = sp.simplify(sp.diff(gm_tot, X))
    roots = [r for r in sp.solve(slope, X) if r.is_real and 0 < r < 1]
    if len(roots) != 1:
        raise RatioError(f"dGm,tot/dX = 0 has {len(roots)} roots in (0, 1): {roots}")
    x_star = sp.nsimplify(roots[0])
    curvature = sp.simplify(sp.diff(gm_tot, X, 2).subs(X, x_star))
    sign = sp.sign(curvature)
    if sign not in (1, -1):
        raise RatioError(f"the curvature at X = {x_star} has no sign: {curvature}")
    return Stationary(x=x_star, curvature=curvature, is_maximum=bool(sign == -1))


@functools.lru_cache(maxsize=1)
def _wp_over_wn_law():
    """(W/L)p / (W/L)n at the greatest Gm,tot (eq. 29e), from the strong-inversion derivation."""
    best = stationary_x(strong_inversion_gm_tot())
    if not best.is_maximum:
        raise RatioError(f"X = {best.x} is not a maximum of Gm,tot")

    # W/L = Ispec / Ispec_sq, and current reuse gives Ispec,p / Ispec,n = IC,n / IC,p
    isq_n, isq_p = sp.symbols("Ispec_sq_n Ispec_sq_p", positive=True)
    root_ic_n, root_ic_p = _strong_root_ic()
    law = sp.simplify((root_ic_n ** 2 / root_ic_p ** 2).subs(X, best.x) * isq_n / isq_p)
    return law, sp.lambdify((isq_n, isq_p), law, "math")


def wp_over_wn(ispec_sq_n_a: float, ispec_sq_p_a: float) -> float:
    """(W/L)p / (W/L)n for the greatest Gm,tot: Ispec_sq,n / Ispec_sq,p (eq. 29e)."""
    for name, value in (("ispec_sq_n_a", ispec_sq_n_a), ("ispec_sq_p_a", ispec_sq_p_a)):
        if not (value > 0 and np.isfinite(value)):
            raise RatioError(f"{name} = {value!r}: a specific current must be positive")
    return float(_wp_over_wn_law()[1](ispec_sq_n_a, ispec_sq_p_a))


@dataclass(frozen=True)
class FullEkvPeak:
    ic: float  # of each device at X = 0.5 with equal n
    x_peak: float
    curvature: float  # d2 ln Gm,tot / dX2 at X = 0.5
    loss_at_half: float  # 1 - Gm,tot(0.5) / Gm,tot(x_peak)


def full_ekv_peak(ic: float, n_n: float, n_p: float, points: int = 1801) -> FullEkvPeak:
    """Eqs. (19)-(22) without approximation, on a grid of X from 0.05 to 0.95.

    V is the headroom that gives each device the inversion level ic at X = 0.5 with its own
    n; Ispec,n = K IC,p and Ispec,p = K IC,n as in the limits.
    """
    if not ic > 0:
        raise RatioError(f"ic = {ic!r}: must be positive")
    if points < 11:
        raise RatioError(f"points = {points}: too few for a peak")
    q = float(ekv.qs(ic))
    v_over_u_t = (n_n + n_p) * (2 * q + np.log(q))

    def log_gm_tot(x: np.ndarray) -> np.ndarray:
        # (19a) inverted for each device, (20), (19b), (22); K / UT dropped
        qs_n = ekv.qs_of_vgs(x * v_over_u_t, 0.0, n_n, 1.0)
        qs_p = ekv.qs_of_vgs((1 - x) * v_over_u_t, 0.0, n_p, 1.0)
        ic_n, ic_p = qs_n ** 2 + qs_n, qs_p ** 2 + qs_p
        return np.log(ic_p * qs_n / n_n + ic_n * qs_p / n_p)

    grid = np.linspace(0.05, 0.95, points)
    values = log_gm_tot(grid)
    k = int(np.argmax(values))
    if k in (0, points - 1):
        raise RatioError(f"Gm,tot at IC {ic:g} peaks at the edge of the grid (X = {grid[k]:.2f})")

    # parabola through the best three
    y0, y1, y2 = values[k - 1], values[k], values[k + 1]
    step = grid[1] - grid[0]
    x_peak = grid[k] + step * (y0 - y2) / (2 * (y0 - 2 * y1 + y2))
    h = 1e-3
    curvature = float((log_gm_tot(np.array([0.5 + h]))[0] - 2 * log_gm_tot(np.array([0.5]))[0]
                       + log_gm_tot(np.array([0.5 - h]))[0]) / h ** 2)
    peak = log_gm_tot(np.array([x_peak]))[0]
    loss = float(1 - np.exp(log_gm_tot(np.array([0.5]))[0] - peak))
    return FullEkvPeak(ic=ic, x_peak=float(x_peak), curvature=curvature, loss_at_half=loss)


def report(n_n: float, n_p: float, ics: tuple[float, ...] = (0.01, 0.1, 1.0, 3.2, 10.0, 30.0)) -> str:
    strong = stationary_x(strong_inversion_gm_tot())
    weak = stationary_x(weak_inversion_gm_tot())
    weak_2 = stationary_x(weak_inversion_gm_tot_second_order())
    lines = [
        f"strong inversion (eqs. 23-28): X = {strong.x}, "
        f"{'maximum' if strong.is_maximum else 'minimum'} of Gm,tot",
        f"weak inversion (eqs. 30-36): X = {weak.x}, "
        f"{'maximum' if weak.is_maximum else 'minimum'} of Gm,tot",
        f"weak inversion, second order throughout: X = {weak_2.x}, "
        f"{'maximum' if weak_2.is_maximum else 'minimum'} of Gm,tot",
        f"(W/L)p / (W/L)n = {_wp_over_wn_law()[0]}",
        f"full EKV, n {n_n:.3f} (NMOS) and {n_p:.3f} (PMOS):",
    ]
    for ic in ics:
        equal = full_ekv_peak(ic, n_n, n_n)
        own = full_ekv_peak(ic, n_n, n_p)
        lines.append(f"  IC {ic:g}: peak at X = {equal.x_peak:.4f} with equal n "
                     f"(curvature {equal.curvature:.3f}), {own.x_peak:.4f} with each device's n "
                     f"({own.loss_at_half:.2e} of Gm,tot lost at X = 0.5)")
    return "\n".join(lines)
