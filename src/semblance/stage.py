"""Stacked common-gate stage equations of the reference paper (sections 4 and 5, eqs. 37-57).

Gm is one device's transconductance with the pair at X = 0.5 (Gm,n = Gm,p = Gm, eq. 29d), so
the pair gives 2 Gm at X. ro is one device's output resistance. Every function takes numbers
or numpy arrays.
"""

from __future__ import annotations

import numpy as np

from .ekv import K_B

ArrayLike = float | np.ndarray
T_NOISE_K = 290.0  # IEEE noise figure


class StageError(ValueError):
    """An input that the equations cannot take."""


# input impedance, eq. (37)
def r_in_ohm(gm_s: ArrayLike, r_ohm: ArrayLike, ro_ohm: ArrayLike) -> ArrayLike:
    """Mid-band Rin with output resistance: (R/2 + ro/2) / (1 + 2 Gm ro/2)."""
    return (r_ohm / 2 + ro_ohm / 2) / (1 + gm_s * ro_ohm)


def r_in_short_ohm(gm_s: ArrayLike) -> ArrayLike:
    """Rin for R << ro: 1 / (2 Gm)."""
    return 1 / (2 * gm_s)


def z_in_ohm(f_hz: ArrayLike, r_in: float, c_in_f: float, l_p_h: float,
             c_1_f: float | None = None) -> ArrayLike:
    """Zin(s) seen from the source: the bond wire, C_1 when given, then Rin with Cin."""
    s = 2j * np.pi * np.asarray(f_hz, dtype=float)
    z = (r_in + s * l_p_h + s ** 2 * l_p_h * r_in * c_in_f) / (1 + s * r_in * c_in_f)
    if c_1_f is not None:
        if not c_1_f > 0:
            raise StageError(f"c_1_f = {c_1_f!r}: must be positive, or None for a short")
        z = z + 1 / (s * c_1_f)
    return z


# S11, eqs. (38), (39), (51)-(54)
def s11_db(f_hz: ArrayLike, r_in: float, c_in_f: float, l_p_h: float, r_s_ohm: float,
           c_1_f: float | None = None) -> ArrayLike:
    """|S11| in dB from eq. (38) on Zin, with C_1 where given."""
    z = z_in_ohm(f_hz, r_in, c_in_f, l_p_h, c_1_f)
    return 20 * np.log10(np.abs((z - r_s_ohm) / (z + r_s_ohm)))


def s11_closed_db(f_hz: ArrayLike, r_in: float, c_in_f: float, l_p_h: float,
                  r_s_ohm: float) -> ArrayLike:
    """Eq. (39) as printed: no C_1."""
    w = 2 * np.pi * np.asarray(f_hz, dtype=float)
    tau = r_in * c_in_f
    num = ((r_in - r_s_ohm) - w ** 2 * l_p_h * tau) ** 2 + w ** 2 * (l_p_h - r_s_ohm * tau) ** 2
    den = ((r_in + r_s_ohm) - w ** 2 * l_p_h * tau) ** 2 + w ** 2 * (l_p_h + r_s_ohm * tau) ** 2
    return 10 * np.log10(num / den)


def s11_low_db(r_in: ArrayLike, r_s_ohm: float) -> ArrayLike:
    """Eq. (51)."""
    return 20 * np.log10(np.abs((r_in - r_s_ohm) / (r_in + r_s_ohm)))


def r_in_bounds_ohm(s11_target_db: float, r_s_ohm: float) -> tuple[float, float]:
    """Eq. (52): the Rin for which the low-frequency S11 is at most the target."""
    if not s11_target_db < 0:
        raise StageError(f"s11_target_db = {s11_target_db!r}: must be below 0 dB")
    g = 10 ** (s11_target_db / 20)
    return (1 - g) / (1 + g) * r_s_ohm, (1 + g) / (1 - g) * r_s_ohm


def f_s11_hz(r_in: ArrayLike, c_in_f: ArrayLike, l_p_h: float, r_s_ohm: float) -> ArrayLike:
    """Eq. (53) over 2 pi: where S11 climbs back to its low-frequency value; nan where it
    never dips below it."""
    num = l_p_h * (2 * r_in ** 2 * c_in_f - l_p_h) - r_s_ohm ** 2 * r_in ** 2 * c_in_f ** 2
    radicand = num / (l_p_h ** 2 * r_in ** 2 * c_in_f ** 2)
    with np.errstate(invalid="ignore"):
        return np.where(radicand > 0, np.sqrt(np.maximum(radicand, 0)), np.nan) / (2 * np.pi)


def c_in_best_f(r_in: ArrayLike, l_p_h: float) -> ArrayLike:
    """Eq. (54): the Cin that gives the widest S11 band."""
    return l_p_h / r_in ** 2


# gain and band, eqs. (40)-(42)
def gain(gm_s: ArrayLike, r_ohm: ArrayLike, ro_ohm: ArrayLike) -> ArrayLike:
    """Vout / Vx with output resistance: (1 + 2 Gm ro/2) (R/2) / (ro/2 + R/2)."""
    return (1 + gm_s * ro_ohm) * r_ohm / (ro_ohm + r_ohm)


def gain_short(gm_s: ArrayLike, r_ohm: ArrayLike) -> ArrayLike:
    """Vout / Vx for R << ro and Gm ro >> 1: Gm R."""
    return gm_s * r_ohm


def f_low_hz(r_s_ohm: float, r_in: ArrayLike, c_1_f: ArrayLike) -> ArrayLike:
    return 1 / (2 * np.pi * (r_s_ohm + r_in) * c_1_f)


def f_high_hz(r_ohm: ArrayLike, c_load_f: ArrayLike) -> ArrayLike:
    """The output pole: R/2 against C_L."""
    return 1 / (np.pi * r_ohm * c_load_f)


# headroom, eq. (55)
def headroom(i_d_a: ArrayLike, r_ohm: ArrayLike, vdd_v: ArrayLike) -> ArrayLike:
    return i_d_a * r_ohm / vdd_v


# noise, eqs. (43)-(46)
def gain_noise(gm_s: ArrayLike, r_ohm: ArrayLike, r_s_ohm: float) -> ArrayLike:
    """Eq. (43): from the lumped pair's gate to the output."""
    return gm_s * r_ohm / (1 + 2 * gm_s * r_s_ohm)


def gain_signal(gm_s: ArrayLike, r_ohm: ArrayLike, r_s_ohm: float, r_in: ArrayLike) -> ArrayLike:
    """Eq. (44): Vout / Vin with the source divider."""
    return r_in / (r_s_ohm + r_in) * gm_s * r_ohm


def noise_pair_v2_per_hz(gm_s: ArrayLike, r_ohm: ArrayLike, r_s_ohm: float, gamma: ArrayLike,
                         temp_k: float = T_NOISE_K) -> ArrayLike:
    """Eq. (45a): the pair's output noise density."""
    return 2 * K_B * temp_k * gamma * gm_s * r_ohm ** 2 / (1 + 2 * gm_s * r_s_ohm) ** 2


def noise_loads_v2_per_hz(r_ohm: ArrayLike, temp_k: float = T_NOISE_K) -> ArrayLike:
    """Eq. (45b): both loads, R/2 for AC."""
    return 2 * K_B * temp_k * r_ohm


def noise_factor(gm_s: ArrayLike, r_ohm: ArrayLike, r_s_ohm: float, gamma: ArrayLike) -> ArrayLike:
    """Eq. (46b), as a ratio."""
    return 1 + (gm_s * r_ohm * gamma + (1 + 2 * gm_s * r_s_ohm) ** 2) / (
        2 * gm_s ** 2 * r_s_ohm * r_ohm)


def noise_factor_excess(gm_s: ArrayLike, r_ohm: ArrayLike, r_s_ohm: float,
                        gamma: ArrayLike) -> ArrayLike:
    """Eq. (46c)."""
    return noise_factor(gm_s, r_ohm, r_s_ohm, gamma) - 1


def gamma_pair(gamma_n: ArrayLike, gamma_p: ArrayLike) -> ArrayLike:
    """The average excess noise factor of eq. (45a)."""
    return (gamma_n + gamma_p) / 2


# constraints, eqs. (48), (50)
def r_least_gain_ohm(gm_s: ArrayLike, a_min: float) -> ArrayLike:
    """Eq. (48): the least R for Av >= A_min (a ratio, not dB)."""
    return a_min / gm_s


def r_least_noise_ohm(gm_s: ArrayLike, r_s_ohm: float, f_max: float, gamma: ArrayLike) -> ArrayLike:
    """The least R for NF <= F_max (a ratio), solved from eq. (46b).

    Eq. (50) as printed has F_max where (46b) gives F_max - 1 (r_least_noise_printed_ohm).
    Where no R reaches F_max the result is inf.
    """
    return _r_least_noise(gm_s, r_s_ohm, f_max - 1, gamma)


def r_least_noise_printed_ohm(gm_s: ArrayLike, r_s_ohm: float, f_max: float,
                              gamma: ArrayLike) -> ArrayLike:
    """Eq. (50) exactly as the paper prints it."""
    return _r_least_noise(gm_s, r_s_ohm, f_max, gamma)


def _r_least_noise(gm_s: ArrayLike, r_s_ohm: float, factor: float, gamma: ArrayLike) -> ArrayLike:
    den = gm_s * (2 * factor * gm_s * r_s_ohm - gamma)
    with np.errstate(divide="ignore"):
        return np.where(den > 0, (1 + 2 * gm_s * r_s_ohm) ** 2 / np.where(den > 0, den, 1), np.inf)


# the constraints as checks; R is often set exactly at a bound, so a rounding slack is kept
ROUNDING_REL = 1e-9


def meets_r_in(r_in: ArrayLike, s11_target_db: float, r_s_ohm: float) -> ArrayLike:
    """Eq. (52)."""
    low, high = r_in_bounds_ohm(s11_target_db, r_s_ohm)
    return (r_in >= low * (1 - ROUNDING_REL)) & (r_in <= high * (1 + ROUNDING_REL))


def meets_gain(gm_s: ArrayLike, r_ohm: ArrayLike, a_min: float) -> ArrayLike:
    """Eq. (48)."""
    return r_ohm >= r_least_gain_ohm(gm_s, a_min) * (1 - ROUNDING_REL)


def meets_noise(gm_s: ArrayLike, r_ohm: ArrayLike, r_s_ohm: float, f_max: float,
                gamma: ArrayLike) -> ArrayLike:
    """Eq. (49) on (46b)."""
    return noise_factor(gm_s, r_ohm, r_s_ohm, gamma) <= f_max * (1 + ROUNDING_REL)


def meets_headroom(i_d_a: ArrayLike, r_ohm: ArrayLike, vdd_v: ArrayLike,
                   hr_max: float) -> ArrayLike:
    """Eq. (55)."""
    return headroom(i_d_a, r_ohm, vdd_v) <= hr_max * (1 + ROUNDING_REL)


# figures of merit, eqs. (56), (57)
def fom1_ghz_per_mw(a_v: ArrayLike, bw_hz: ArrayLike, f_excess: ArrayLike,
                    p_dc_w: ArrayLike) -> ArrayLike:
    return a_v * (bw_hz / 1e9) / (f_excess * p_dc_w * 1e3)


def fom2_ghz_per_mw_um2(a_v: ArrayLike, bw_hz: ArrayLike, f_excess: ArrayLike,
                        p_dc_w: ArrayLike, area_m2: ArrayLike) -> ArrayLike:
    return fom1_ghz_per_mw(a_v, bw_hz, f_excess, p_dc_w) / (area_m2 * 1e12)


def derive_r_least_noise():
    """Eq. (46b) set equal to F_max and solved for R with sympy.

    Returns the expression and its symbols (G_m, R_s, gamma, F_max).
    """
    import sympy as sp

    gm, r, r_s, gamma, f_max = sp.symbols("G_m R R_s gamma F_max", positive=True)
    factor = 1 + (gm * r * gamma + (1 + 2 * gm * r_s) ** 2) / (2 * gm ** 2 * r_s * r)
    (r_least,) = sp.solve(sp.Eq(factor, f_max), r)
    return sp.simplify(r_least), (gm, r_s, gamma, f_max)
