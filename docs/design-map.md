# Design map of uwb_lna

`semblance design designs/uwb_tag.toml` (`make design`) evaluates the stacked common-gate
stage over a grid and picks the point with the best FoM2 (eq. 57) that meets every binding
row at tt 27 C, ss 125 C and ff -40 C. The grid covers IC at tt (1 to 12), Wn (25 to 80 um),
L (0.13 and 0.18 um), R (400 to 700 ohm), C_1 (3.5, 6 and 10 pF), the body connection
(tied to X, AC-grounded, and forward-biased wells at 0.2 or 0.4 V each) and the bias law.
Wp follows from the X = 0.5 ratio of src/semblance/ratio.py. The map has 125,280 points.
Every figure on this page comes from the run of 2026-12-23 at commit 7e63cdb
(build/design/map.toml, op.toml and map.png; 12.7 s for the map and its ideal-element
rerun on one core).

## How a point is evaluated

Each corner takes its own extracted devices (params/sg13g2_lv.toml, including the crossings
and the body-bias tables), and rppd and cmim at their corner and temperature. The current at
each corner follows the bias law:

| law | what it holds across corners |
|---|---|
| held_current | the tt current |
| held_gm_rppd | gm R, as a constant-gm reference built on rppd would |
| held_gates | the tt gate voltages, as the first-cut dividers do |

X sits where both drains have equal room, moved into the window the gates allow when a law
leaves X free. The small-signal model has Rin and gain with output conductance (the full
forms of eqs. 37 and 40), gmb where the wells are AC-grounded, the bond wire, C_1 and X's
capacitance in S11(w), and the output pole over the band. NF at 4 GHz has the channel noise
of both devices (gamma from the 4 GHz fit, at the corner's temperature), both loads and the
series resistance of X, with the source at 290 K. The wiring allowances of
params/allowances.toml load X, OUT and DP and the gates. A point complies at a corner when
each gate is at least 25 mV from its rail and each device's VDS is 50 mV above its VDsat.

The margin of each row at each binding corner is the residual of the prediction at the
built point, the first layout of designs/first_point.toml, against its extracted figures
(designs/first_layout_measured.toml, DR12). The schematic-to-extracted drop is never added
on top, because the allowances already hold the wiring.

| corner | S11 predicted (residual) | gain predicted (residual) | NF predicted (residual) |
|---|---|---|---|
| tt | -12.33 dB (+0.47) | 10.48 dB (-1.18) | 3.65 dB (+1.91) |
| ss_hot | -9.67 dB (+0.04) | 9.96 dB (-1.24) | 4.90 dB (+2.00) |
| ff_cold | -11.63 dB (-2.53) | 10.48 dB (-0.84) | 1.81 dB (+2.62) |

The residuals hold the model's own error as well as the layout's. At the first point on the
schematic at tt, the map without allowances predicts Rin 77.1 ohm, Gm 17.2 mS, least gain
11.47 dB and NF 3.52 dB, against 79.5 ohm, 15.9 mS (.op, gm + gmb), 10.57 dB and 5.00 dB
from ngspice (tests/test_optimise.py). The current under the held gates is 8% high (673
against 622 uA), which accounts for most of the gain error, and the NF leaves out induced
gate noise. Because the residuals are taken at one point, they are less reliable far from
it, for example at other widths or with a second stage.

## Best figure of each row at each corner

With no margins, among points whose stack complies at that corner:

| corner | S11 | least gain | NF | gain, two stages | NF, two stages |
|---|---|---|---|---|---|
| tt | -18.83 dB | 11.00 dB | 2.94 dB | 22.31 dB | 4.42 dB |
| ss_hot | -14.71 dB | 10.34 dB | 4.26 dB | 19.22 dB | 6.35 dB |
| ff_cold | -22.27 dB | 11.65 dB | 1.94 dB | 22.46 dB | 3.38 dB |
| ss_cold (crossing) | -13.57 dB | 9.14 dB | 2.63 dB | 18.02 dB | 5.49 dB |
| ff_hot (crossing) | -17.34 dB | 10.26 dB | 4.12 dB | 19.60 dB | 6.01 dB |
| ss, res and cap bcs (crossing) | -17.29 dB | 9.96 dB | 4.18 dB | 19.34 dB | 6.03 dB |
| ff, res and cap wcs (crossing) | -19.93 dB | 11.96 dB | 1.98 dB | 22.91 dB | 3.27 dB |

The single-stage columns are for the bodies that netlist.py and layout.py draw (tied and
AC-grounded). Forward body bias reaches 10.63 dB of gain at ss_hot and 11.44 dB at ss_cold,
and the points with the P/N ratio free (0.6 to 1.6 times that of X = 0.5, AC-grounded
wells, held current) beat none of these figures. Each best
figure is reached at a different point. With the residual of ss_hot the single stage's best
gain there is 9.10 dB and its best NF 6.26 dB. The two-stage variant (a resistor-loaded CS
stage of 20 to 60 um with an ideal gate bias) passes the gain row easily, but its best NF at
ss_hot is 6.35 dB before the residual and 8.35 dB with it, against the 6.5 dB row.

## The pick

No point meets every binding row after the residuals, so `semblance design` exits 1 and
writes the point of least shortfall, marked `met = false`:

| | |
|---|---|
| point | L 0.13 um, Wn 45 um, Wp 83.0 um, IC 2.29 at tt, R 620 ohm, C_1 10 pF, body AC-grounded, held_gm_rppd |
| shortfall | 1.38 dB (gain at ss_hot) |
| tt | 471 uA, S11 -10.46 dB, gain 8.87 dB, NF 6.30 dB with the residuals |
| ss_hot | 482 uA, S11 -8.88 dB, gain 8.62 dB, NF 7.25 dB |
| ff_cold | 499 uA, S11 -15.69 dB, gain 9.40 dB, NF 6.17 dB |

Each body option's own least-shortfall point is 2.12 dB short when tied to X, 1.38 dB when
AC-grounded and 1.10 dB with forward body bias (0.2 V on Mn's well, 0.4 V on Mp's, 9,667 um2
of MIM with its two 2 pF well decaps). So on this map body bias narrows the gap but does not
close it (DR17). The least-shortfall points sit at the largest C_1 of the grid (10 pF).

## Crossings

The crossing columns are reported and marked, never binding. For the pick:

| corner | current | S11 | gain | gate span (room 1,150 mV) | GN, GP to rail | VDS - VDsat, Mn and Mp |
|---|---|---|---|---|---|---|
| ss_cold | 361 uA | -10.40 dB | 9.94 dB | 1,216 mV | -8, -8 mV | 211, 234 mV |
| ff_hot | 659 uA | -10.64 dB | 10.21 dB | 894 mV | 145, 162 mV | 21, 21 mV |

At ss -40 C the gates would have to sit 8 mV outside the rails to hold gm R (DR15, DR19),
and at ff 125 C the drains keep only 21 mV over VDsat (DR16). With held gates and the body
tied to X, ff_hot drives both devices 360 mV into triode. With forward body bias the ss_cold
span is 1,146 mV, inside the room, with 25 and 29 mV to the rails.

## Ideal-element bound with C_1 free

The same map without allowances and without margins, best least gain with S11 at most
-10 dB: 12.19 dB at tt, 11.14 dB at ss_hot and 12.59 dB at ff_cold, all at C_1 = 10 pF.
The old bound of architecture section 1 (9.96 dB at ss 125 C) held C_1 at 4 pF. This
bound is optimistic by the model's own error at the first point (0.9 dB of gain at tt on
the schematic), so it does not by itself show the row in reach.
