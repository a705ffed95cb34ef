"""The hand calculation of uwb_lna's first point, with the reference paper's equations.

A calculator for docs/first-point.md, not part of the tool: it reads the two gm/ID sweeps
that ispec.sp writes (run folder given as the argument), estimates Ispec per square, n and
VT0 of each device, then works the paper's sections 3, 4 and 5.3 at the chosen current.
Prints `name = number` lines.
"""

from __future__ import annotations

import math
import sys
from pathlib import Path

K_B = 1.380649e-23
Q_E = 1.602176634e-19
T_K = 300.15
U_T = K_B * T_K / Q_E

# Chosen by the designer (docs/first-point.md says why).
VDD_V = 1.2
L_M = 0.13e-6
W_N_M = 40e-6
I_D_A = 0.65e-3
R_OHM = 540.0
C_1_F = 6e-12
C_LOAD_F = 20e-15
L_P_H = 0.5e-9
R_S_OHM = 50.0
GM_OVER_GDS = 12.0  # planning probe at VDS ~ 0.27 V, L = 0.13 um (architecture section 1)
CGD0_F_PER_M = 0.45e-9  # overlap, from one .op of the kit's model (oppoint.sp: cgdol / w)
CJD_F_PER_M = 0.2e-9  # drain junction of the PCell's fingers, from the same .op (cjd / w)
GAMMA = 0.8  # drain noise factor, S_id / (4 k T gm), from the same .op


def read_sweep(path: Path) -> tuple[list[float], list[float], list[float]]:
    vg, i_d, gm = [], [], []
    for line in path.read_text().split("\n"):
        cols = line.split()
        if not cols:
            continue
        if len(cols) != 4:
            raise SystemExit(f"{path}: unparsed line: {line!r}")
        vg.append(abs(float(cols[0])))
        i_d.append(float(cols[1]))
        gm.append(float(cols[3]))
    if len(vg) < 100:
        raise SystemExit(f"{path}: only {len(vg)} points")
    return vg, i_d, gm


def ekv_from_sweep(path: Path, w_m: float, l_m: float) -> tuple[float, float, float]:
    """(Ispec per square, n, VT0) from a gm/ID sweep (section 3, eqs. 7, 13 with lambda_c = 0)."""
    vg, i_d, gm = read_sweep(path)
    pts = [(v, i, g / i) for v, i, g in zip(vg, i_d, gm) if i > 1e-10]
    n = 1.0 / (max(r for _, _, r in pts) * U_T)
    best = (math.inf, 0.0)
    i_mid = min(pts, key=lambda p: abs(p[2] * n * U_T - 0.618))[1]
    for k in range(401):
        i_spec = i_mid * 10 ** (-1 + k / 200)
        errs = []
        for _, i, r in pts:
            ic = i / i_spec
            if 0.05 < ic < 10:
                errs.append((r * n * U_T) / (2 / (1 + math.sqrt(1 + 4 * ic))) - 1)
        rms = math.sqrt(sum(e * e for e in errs) / len(errs))
        if rms < best[0]:
            best = (rms, i_spec)
    i_spec = best[1]
    v_at = min(pts, key=lambda p: abs(p[1] - i_spec))[0]
    qs1 = (math.sqrt(5) - 1) / 2  # eq. (20) at IC = 1
    vt0 = v_at - n * U_T * (2 * qs1 + math.log(qs1))
    return i_spec / (w_m / l_m), n, vt0


def qs_of(ic: float) -> float:
    return (math.sqrt(1 + 4 * ic) - 1) / 2  # eq. (20)


def main() -> None:
    run = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    isq_n, n_n, vt0_n = ekv_from_sweep(run / "nmos.dat", 10e-6, 0.13e-6)
    isq_p, n_p, vt0_p = ekv_from_sweep(run / "pmos.dat", 10e-6, 0.13e-6)
    w_p_m = W_N_M * isq_n / isq_p  # eq. (29e): X = 0.5
    ic_n = I_D_A / (isq_n * W_N_M / L_M)  # eqs. (1), (2)
    ic_p = I_D_A / (isq_p * w_p_m / L_M)
    qs_n, qs_p = qs_of(ic_n), qs_of(ic_p)
    gm_n = isq_n * W_N_M / L_M * qs_n / (n_n * U_T)  # eq. (19b)
    gm_p = isq_p * w_p_m / L_M * qs_p / (n_p * U_T)
    vgs_n = vt0_n + n_n * U_T * (2 * qs_n + math.log(qs_n))  # eq. (13)
    vsg_p = vt0_p + n_p * U_T * (2 * qs_p + math.log(qs_p))
    v_x = VDD_V / 2  # equal VDS on both devices with R_n = R_p
    gm = (gm_n + gm_p) / 2  # the paper's per-device Gm (section 4.2)
    r_o = GM_OVER_GDS / gm
    r_in = (R_OHM / 2 + r_o / 2) / (1 + 2 * gm * r_o / 2)  # eq. (37), full form
    r_in_short = 1 / (2 * gm)  # eq. (37), R << ro
    a_v = (1 + 2 * gm * r_o / 2) * (R_OHM / 2) / (r_o / 2 + R_OHM / 2)  # eq. (40), full form
    a_v_short = gm * R_OHM  # eq. (40), R << ro
    gamma_s11 = (r_in - R_S_OHM) / (r_in + R_S_OHM)
    c_l = C_LOAD_F + (CGD0_F_PER_M + CJD_F_PER_M) * (W_N_M + w_p_m)  # eq. (42)'s C_L plus the load
    f_high = 1 / (math.pi * R_OHM * c_l)  # eq. (42)
    f_low = 1 / (2 * math.pi * (R_S_OHM + r_in) * C_1_F)  # eq. (41)
    nf = 1 + (gm * R_OHM * GAMMA + (1 + 2 * gm * R_S_OHM) ** 2) / (2 * gm ** 2 * R_S_OHM * R_OHM)  # (46b)
    hr = I_D_A * R_OHM / VDD_V  # eq. (55a)
    v_ds = (VDD_V - 2 * I_D_A * R_OHM) / 2
    out = {
        "u_t_v": U_T,
        "ispec_sq_n_a": isq_n, "n_n": n_n, "vt0_n_v": vt0_n,
        "ispec_sq_p_a": isq_p, "n_p": n_p, "vt0_p_v": vt0_p,
        "w_p_over_w_n": isq_n / isq_p, "w_p_m": w_p_m,
        "ic_n": ic_n, "ic_p": ic_p, "qs_n": qs_n, "qs_p": qs_p,
        "gm_n_s": gm_n, "gm_p_s": gm_p, "vgs_n_v": vgs_n, "vsg_p_v": vsg_p,
        "v_gn_v": v_x + vgs_n, "v_gp_v": v_x - vsg_p,
        "r_o_ohm": r_o, "r_in_ohm": r_in, "r_in_short_ohm": r_in_short,
        "s11_low_db": 20 * math.log10(abs(gamma_s11)),
        "a_v_db": 20 * math.log10(a_v), "a_v_short_db": 20 * math.log10(a_v_short),
        "gain_mid_db": 20 * math.log10(a_v * 2 * r_in / (R_S_OHM + r_in)),
        "c_l_f": c_l, "f_high_hz": f_high, "f_low_hz": f_low,
        "c_in_o_f": L_P_H / r_in ** 2,  # eq. (54)
        "nf_db": 10 * math.log10(nf), "hr": hr, "v_ds_v": v_ds,
        "r_min_gain_ohm": 3.162 / gm,  # eq. (48), A_min = 10 dB
    }
    for k, v in out.items():
        print(f"{k} = {v:.6g}")


if __name__ == "__main__":
    main()
