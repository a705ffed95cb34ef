# Design equations of the stacked common-gate stage

The tool sizes the block with the equations of the reference paper, *Inversion-coefficient-based
design of UWB stacked common-gate LNAs*: the EKV device equations of its section 3 in
src/semblance/ekv.py, the stage equations of its sections 4 and 5 in src/semblance/stage.py,
and the P/N sizing ratio of its section 4.1 in src/semblance/ratio.py. We checked them against
the paper's own 65 nm analytical columns (Tables 3 and 5) with `semblance paper`.

## The stage equations

Gm is one device's transconductance with the pair at X = 0.5, so the pair gives 2 Gm at the
common source X; ro is one device's output resistance.

| eq. | figure | function |
|---|---|---|
| 37 | Rin = (R/2 + ro/2) / (1 + Gm ro), and 1/(2 Gm) for R << ro | `r_in_ohm`, `r_in_short_ohm` |
| 37 | Zin(s) with the bond wire, and C_1 in series where given | `z_in_ohm` |
| 38, 39 | S11 from Zin (with C_1), and eq. (39) as printed (no C_1) | `s11_db`, `s11_closed_db` |
| 51, 52 | low-frequency S11, and the Rin window for a target S11 | `s11_low_db`, `r_in_bounds_ohm` |
| 53, 54 | the S11 band edge, and the Cin that widens it most (Lp / Rin^2) | `f_s11_hz`, `c_in_best_f` |
| 40 | Av = (1 + Gm ro) R / (ro + R), and Gm R | `gain`, `gain_short` |
| 41, 42 | f_low of C_1, f_high = 1 / (pi R C_L) | `f_low_hz`, `f_high_hz` |
| 43-46 | noise gains, output noise densities, NF and excess NF | `gain_noise`, `gain_signal`, `noise_*`, `noise_factor*` |
| 48, 49, 50 | the least R for the gain row and for the NF row | `r_least_gain_ohm`, `r_least_noise_ohm` |
| 55 | headroom I_D R / VDD | `headroom` |
| 56, 57 | FoM1 and FoM2 | `fom1_ghz_per_mw`, `fom2_ghz_per_mw_um2` |

The constraints (48), (49), (52) and (55) are also checks (`meets_gain`, `meets_noise`,
`meets_r_in`, `meets_headroom`), with a relative slack of 1e-9 because R is usually set
exactly at one of them. tests/test_stage.py flips each just past its bound.

With output conductance the stage differs from the R << ro forms at short L. At the review's
case DR1 (Wn 40 um, R 550 ohm, 1/(2 Gm) = 67.9 ohm, gm/gds = 12) the full form gives Rin
83.8 ohm, against 83.7 ohm from ngspice, and Av 10.3 dB. The R << ro forms give 67.9 ohm
(19% low) and 12.2 dB, so the design map must use the full forms on this kit.

### Eq. (50) needs NFmax - 1

Setting eq. (46b) equal to NFmax and solving for R (sympy, `stage.derive_r_least_noise`) gives

    R >= (1 + 2 Gm Rs)^2 / (Gm (2 (NFmax - 1) Gm Rs - gamma))

where the paper prints NFmax in place of NFmax - 1. At the paper's low-noise point (IC 0.9,
(W/L)n 450, Table 1, NF 4 dB) the derived form gives R = 400 ohm, the paper's value, and the
printed one about 200 ohm. `r_least_noise_ohm` uses the derived form and
`r_least_noise_printed_ohm` keeps the printed one for the test.

## The P/N ratio

`semblance ratio` runs the derivations of section 4.1 with sympy. The paper holds the headroom
V and an arbitrary constant while X = Vod,n / V moves, and current reuse ties Ispec,n to IC,p
and Ispec,p to IC,n. Run on 2026-12-23 with the extracted n at tt and 0.13 um (1.389 NMOS,
1.402 PMOS):

| derivation | stationary X | kind |
|---|---|---|
| strong inversion, eqs. (23)-(28) | 1/2 | maximum of Gm,tot |
| weak inversion, eqs. (30)-(36) as approximated | 1/2 | minimum of Gm,tot |
| weak inversion with (19a) and (20) both to second order | 1/2 | maximum of Gm,tot |

The weak-inversion result needs a note. Eq. (30a) drops the 2 qs term of (19a) but eq. (32)
keeps the qs^2 term of (20), which is of the same order. That makes Gm,tot convex in X, so
X = 1/2 becomes a minimum. Kept consistently (qs = e^v - 2 e^2v, IC = e^v - e^2v with
v = Vod / (n UT)), it is a maximum again.

The full EKV (eqs. 19-22, solved numerically) peaks at X = 0.500 at every IC we tried from
0.01 to 30 when both devices have the same n. With each device's own n the peak moves a little
(X = 0.462 at IC 0.01, 0.513 at IC 1, 0.502 at IC 3.2), and staying at X = 0.5 loses at most
0.18% of Gm,tot. Near IC 0.6 the headroom V is zero (VDD = VT0,n + VT0,p) and X has no effect
on Gm,tot at all, which is why the curvature there is small.

So the tool sizes the pair by eq. (29e): (W/L)p / (W/L)n = Ispec_sq,n / Ispec_sq,p, and
`ratio.wp_over_wn` evaluates the expression that the strong-inversion derivation returns. On
this kit at tt and 0.13 um that is 1.85.

## The paper's 65 nm columns

`semblance paper` reads tests/fixtures/paper_65nm.toml, which tests/paper_tables.py generates
from the copy of the paper's text in tests/fixtures (Tables 1-5). At each of the paper's chosen
points it recomputes every analytical figure with the paper's R << ro forms. R comes from
(48) for the high-bandwidth design and from (48) and the derived (50) for the low-noise one, L
from Cin = Cin,o (54) and CGS0 (eqs. 14-16), and VDD from VT0,n + VT0,p + 2 Vod. UT is taken
at 27 C, because the paper gives no temperature. Run on 2026-12-23:

| figure | high-bandwidth, paper | ours | low-noise, paper | ours |
|---|---|---|---|---|
| IC (chosen) | 3.2 | 3.2 | 0.9 | 0.9 |
| ID (uA) | 480 | 480 | 608 | 607.5 |
| L (nm) | 105 | 105.2 | 102 | 102.3 |
| (W/L)n (chosen), (W/L)p | 100, 300 | 100, 300 | 450, 1350 | 450, 1350 |
| R (ohm) | 605 | 602.6 | 400 | 400.1 |
| VDD (V) | 1 | 1.004 | 0.82 | 0.8155 |
| Cin, Cload (fF) | 55, 16.8 | 55.09, 16.83 | 197.8, 73.6 | 198.3, 73.68 |
| Rin (ohm) | 95.4 | 95.27 | 50 | 50.21 |
| Av (dB) | 10 | 10.00 | 12 | 12.01 |
| BW (GHz) | 31.3 | 31.38 | 10.8 | 10.80 |
| HR (%) | 28.9 | 28.8 | 29.9 | 29.8 |
| PDC (mW) | 0.48 | 0.482 | 0.5 | 0.495 |
| NF (dB) | 5.3 | 5.306 | 4 | 4.00 |
| FoM2 (GHz/(mW um2)) | 19.6 | 19.43 | 3.1 | 3.047 |

Every figure reproduces within 2%, the largest gap being the low-noise FoM2 at -1.7%, and
tests/test_paper.py holds each one there. The high-bandwidth R is 0.4% low because the paper
substitutes 3.17 for the 10 dB gain where 10^(10/20) = 3.162.

A plain grid search of FoM2 (241 x 241 points, IC 0.1-30 and (W/L)n 10-1000, log-spaced)
under the constraints of Tables 2 and 4 lands near the paper's graphical picks:

| design | grid pick | FoM2 there | the paper's pick, FoM2 by our equations | binding constraint at the grid pick |
|---|---|---|---|---|
| high-bandwidth | IC 2.72, (W/L)n 110 | 20.1 | IC 3.2, (W/L)n 100: 19.4 | Rin 96.0 ohm against the 96.25 ohm of (52) |
| low-noise | IC 0.869, (W/L)n 455 | 3.17 | IC 0.9, (W/L)n 450: 3.05 | HR 29.9% against 30% |
