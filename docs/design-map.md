# Design map of uwb_lna

`semblance design designs/uwb_tag.toml` (`make design`) evaluates the stacked common-gate
stage over a grid and picks the point with the best FoM2 (eq. 57) that meets every binding
row at tt 27 C, ss 125 C and ff -40 C. The grid covers IC at tt (1 to 12), Wn (25 to 80 um),
L (0.13 and 0.18 um), R (400 to 700 ohm), C_1 (3.5, 6 and 10 pF), the body connection
(tied to X, AC-grounded, and forward-biased wells at 0.2 or 0.4 V each) and the bias law.
Wp follows from the X = 0.5 ratio of src/semblance/ratio.py. The map has 125,280 points.
The pick goes to designs/uwb_lna.op.toml, the point the generators build, and the map to
build/design (map.toml, map.png). Every figure on this page comes from the run of
2026-12-23 on commit e64bbb2 with the allowances refitted on that commit's signoff run
(11.1 s for the map and its ideal-element rerun on one core), except the power figures,
which come from `make design` of 2026-12-23 on commit f2b3eb1 (14.3 s). That run moved
only the power figures and FoM2 of designs/uwb_lna.op.toml. The residuals are those of the
third layout, the tool's point with the low-parasitic core (docs/core-layout.md).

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
built point, the third layout of designs/second_layout.op.toml, against its extracted
figures (designs/third_layout_measured.toml, DR12). The schematic-to-extracted drop is
never added on top, because the allowances already hold the wiring.

| corner | S11 predicted (residual) | gain predicted (residual) | NF predicted (residual) |
|---|---|---|---|
| tt | -11.67 dB (+0.90) | 10.43 dB (-1.03) | 4.14 dB (+1.54) |
| ss_hot | -9.10 dB (+0.28) | 9.84 dB (-1.04) | 5.46 dB (+1.60) |
| ff_cold | -14.46 dB (+0.84) | 11.08 dB (-1.09) | 2.62 dB (+1.81) |

The residuals hold the model's own error as well as the layout's. At the first point on the
schematic at tt, the map without allowances predicts Rin 77.1 ohm, Gm 17.2 mS, least gain
11.47 dB and NF 3.52 dB, against 79.5 ohm, 15.9 mS (.op, gm + gmb), 10.57 dB and 5.00 dB
from ngspice (tests/test_optimise.py). The current under the held gates is 8% high (673
against 622 uA), which accounts for most of the gain error. Induced gate noise is not what
the NF misses. A probe of the built point found it, net of its correlation with the drain
noise, under 0.002 of F at 4 GHz. ngspice's igig row in PSP looks larger because it mostly
holds the correlated part of the drain noise. The terms the map does leave out are those
that the same probe found (architecture section 1, after the third layout): Rin over the
band with the output pole, gm/ID and gamma at the design's VDS rather than at 0.6 V, the
drain capacitance, the channel noise returning through ro and the loads against the stage's
own output impedance, and rppd's own capacitance with the body and gate networks. After
extraction the wiring's noise adds to them, of which the allowances carry little. These
terms are not in the map yet. Because the residuals are taken at one point, they are less
reliable far from it, for example at other widths or with a second stage.

## Best figure of each row at each corner

With no margins, among points whose stack complies at that corner:

| corner | S11 | least gain | NF | gain, two stages | NF, two stages |
|---|---|---|---|---|---|
| tt | -18.86 dB | 11.01 dB | 2.85 dB | 22.35 dB | 4.35 dB |
| ss_hot | -14.65 dB | 10.34 dB | 4.17 dB | 19.21 dB | 6.30 dB |
| ff_cold | -22.01 dB | 11.69 dB | 1.86 dB | 22.51 dB | 3.31 dB |
| ss_cold (crossing) | -13.21 dB | 9.08 dB | 2.55 dB | 18.03 dB | 5.44 dB |
| ff_hot (crossing) | -17.47 dB | 10.27 dB | 4.02 dB | 19.63 dB | 5.95 dB |
| ss, res and cap bcs (crossing) | -16.90 dB | 9.96 dB | 4.08 dB | 19.37 dB | 5.96 dB |
| ff, res and cap wcs (crossing) | -19.10 dB | 11.98 dB | 1.91 dB | 22.95 dB | 3.20 dB |

The single-stage columns are for the bodies that netlist.py and layout.py draw (tied and
AC-grounded), under any bias law. Forward body bias reaches 10.63 dB of gain at ss_hot and
11.44 dB at ss_cold, and the points with the P/N ratio free (0.6 to 1.6 times that of
X = 0.5, AC-grounded wells, held current) beat none of these figures. Each best figure is
reached at a different point. With the residual of ss_hot the single stage's best gain
there is 9.30 dB and its best NF 5.77 dB. The two-stage variant (a resistor-loaded CS stage
of 20 to 60 um with an ideal gate bias) passes the gain row easily, but its best NF at
ss_hot is 6.30 dB before the residual and 7.90 dB with it, against the 6.5 dB row.

## The pick

The pick is made among single-stage points with a body the generators draw and under the
bias law the block now has, the generator's held gm R (held_gm_rppd, docs/enable.md). The
law was chosen from the map's columns: held gm R keeps the stack's current where the held
gates starve or overdrive it at the crossings (the table below), and it is the law a beta
multiplier on rppd gives without trimming. The built point is still the third layout's
dividers, so its residuals are taken under held gates and added to every point of the map.
No point meets every binding row after the residuals, so `semblance design` exits 1 and
writes the point of least shortfall, marked `met = false` (`make design`, 2026-12-23):

| | |
|---|---|
| point | L 0.13 um, Wn 45 um, Wp 83.0 um, IC 2.29 at tt, R 620 ohm, C_1 10 pF, body AC-grounded, held_gm_rppd |
| shortfall | 1.28 dB (S11 at ss_hot) |
| tt | 471 uA, S11 -10.18 dB, gain 9.02 dB, NF 5.87 dB with the residuals |
| ss_hot | 482 uA, S11 -8.72 dB, gain 8.81 dB, NF 6.77 dB |
| ff_cold | 499 uA, S11 -12.52 dB, gain 9.17 dB, NF 5.29 dB |

After extraction the built generator point gave S11 -10.73, -9.11 and -12.62 dB and gain
9.33, 8.87 and 9.65 dB at tt, ss_hot and ff_cold (`signoff run signoff/uwb_lna.toml` of
2026-12-23, docs/enable.md). Those figures are not yet the map's residuals, because the map
still takes them from designs/third_layout_measured.toml. The pick's predicted power is
0.76, 0.75 and 0.85 mW at tt, ss_hot and ff_cold, against 0.746, 0.732 and 0.840 mW from
the same signoff run. The power row has ample room.

Under any bias law each body option's own least-shortfall point is 2.00 dB short when tied
to X, 1.20 dB when AC-grounded (the first-cut point, under held gates) and 0.90 dB with forward body bias (0.2 V
on Mn's well, 0.4 V on Mp's, held gm R, 9,667 um2 of MIM with its two 2 pF well decaps).
So on this map body bias narrows the gap but does not close it (DR17). The least-shortfall
points sit at the largest C_1 of the grid (10 pF).

## Power

A point's power is VDD times the stack's current and the bias's. Under held gates the bias
is the first cut's two dividers, 80 uA at typ over rppd's corner. Under the other laws it
is the bias generator (docs/enable.md), whose supply current the map adds up branch by
branch (generator_current_a in src/semblance/optimise.py):

| branch | current |
|---|---|
| reference, MR3 and MR4 | 2 I_ref |
| start-up, MU1 left on against MU2 | 3 uA |
| replica and MST, what MK and MD sink | 2 I_ref + I_foot / 5 |
| GN's pull, MC1 through RTOP | GN's margin / R_top |
| GP's pull, MM2 through RBOT, and MM1 into MC2 | 2 I_foot, with I_foot = GP's margin / R_top |

MST's standing current does not add, because it leaves the replica's share by as much. The
reference is taken as PTAT over rppd from 13.86 uA at tt (held there under held_current),
and R_top follows rppd's corner. We checked the model against an ngspice .op of the block's
schematic at each binding corner (tests/cases/op_generator.sp, the deck that
tests/test_op_current.py runs, on 2026-12-23 at commit f2b3eb1). The generator's share
there is the whole supply current less the stack's.

| corner | .op, whole - stack | map | branches with the .op's reference and gates | I_ref, .op / map |
|---|---|---|---|---|
| tt | 137.9 uA | 163.9 uA (+19%) | 143.0 uA (+4%) | 14.05 / 13.86 uA |
| ss_hot | 120.3 uA | 141.5 uA (+18%) | 125.4 uA (+4%) | 16.21 / 16.38 uA |
| ff_cold | 179.7 uA | 213.0 uA (+19%) | 186.8 uA (+4%) | 13.43 / 12.08 uA |

Fed the .op's own reference and gates, the branches come within 4%, about what the enable
switches' on-resistance (left out) accounts for. The rest of the map's excess comes from its
gates. Its gate span is 22 to 27 mV short of the schematic's, so its margins are too large
(GP's 66 mV against 48 mV at tt) and the pulls with them. The test holds the map's figure
within 20% of the .op's (within() of tests/test_op_current.py, measured over predicted,
which is 0.84 to 0.85 here) and the branches within 10%.

## Crossings

The crossing columns are reported and marked, never binding. For the first-cut point
(Wn 40 um, R 580 ohm) with its gates held:

| corner | current | S11 | gain | gate span (room 1,150 mV) | GN, GP to rail | VDS - VDsat, Mn and Mp |
|---|---|---|---|---|---|---|
| ss_cold | 147 uA | -5.90 dB | 6.47 dB | 1,116 mV | 42, 41 mV | 384, 406 mV |
| ff_hot | 1,345 uA | -6.18 dB | 8.65 dB | 1,116 mV | 42, 41 mV | -360, -374 mV |

Held gates starve the stack at ss -40 C and drive both devices into triode at ff 125 C
(DR15, DR16), as the second layout shows after extraction. The forward-body-bias point
above, under held gm R, keeps ss_cold at 388 uA with a gate span of 1,146 mV (25 and 29 mV
to the rails) and ff_hot 11 mV over VDsat.

## Ideal-element bound with C_1 free

The same map without allowances and without margins, best least gain with S11 at most
-10 dB: 12.19 dB at tt, 11.14 dB at ss_hot and 12.59 dB at ff_cold, all at C_1 = 10 pF.
The old bound of architecture section 1 (9.96 dB at ss 125 C) held C_1 at 4 pF. This
bound is optimistic by the model's own error at the first point (0.9 dB of gain at tt on
the schematic), so it does not by itself show the row in reach.

## What the step prints and draws

`semblance design` prints the built point's prediction and residual at each binding corner,
then the best figure of each row at each corner for four groups of points, then the pick (or
the point of least shortfall) with its figures at every corner, each body option's own pick,
and the ideal-element bound. In the best-figure lines each row's best comes from its own
point, so one line does not describe one point. Every figure is printed with its unit (S11,
gain and NF in dB, power in mW), and the closing line names the files written, the point,
map.toml and map.png.

map.png has four panels, least gain and worst S11 over the request's band, NF at its NF
frequency, and power, each against IC at tt for the pick's sizes, as Figures 8 and 12 of the
reference paper draw them. There is one curve per corner, dotted for the crossings, and the
binding corners carry the residuals of the built point, as the pick judges them. The dashed
red line is the request's limit and the open star is the pick. A filled circle is a point
that meets every row at that corner with its stack in compliance, an open circle one that
does not, and a green band marks an IC whose point meets every binding row at every binding
corner.
