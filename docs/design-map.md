# Design map of uwb_lna

`semblance design designs/uwb_tag.toml` (`make design`) evaluates the stacked common-gate
stage over a grid and picks a point. The grid covers IC at tt (1 to 12), Wn (25 to 80 um),
L (0.13 and 0.18 um), R (400 to 700 ohm), C_1 (3.5, 6 and 10 pF), the body connection (tied
to X, AC-grounded, and forward-biased wells at six pairs of offsets from 0.2 to 0.35 V at tt)
and the bias law, with Wp from the X = 0.5 ratio of src/semblance/ratio.py, 185,760 points at
seven corners. The pick goes to designs/pick.op.toml and the map to build/design (map.toml,
map.png). The block is attempt 4 (doc/attempts.md), and designs/uwb_lna.op.toml holds the
same point as the pick. Every figure on this page comes from `make design` of 2026-12-24 at
commit a58f05b (60.4 s for the map and its ideal-element rerun on one core), unless a line
names another run.

## How a point is evaluated

src/semblance/model.py holds the stage model that the map, the agreement check
(docs/agreement.md) and the accuracy study read. It runs five steps on the grid's points at
one corner:

| step | what it computes |
|---|---|
| bias | the stack current under the bias law, X and the gates; under the generator's laws X is where the loop puts it, with both gates equally far from their rails (X = (VDD - VGS_n + VSG_p) / 2), and under the others where the drains have equal room inside the window the gates allow; VGS from the extraction's VGS at each VDS and IC |
| small signal | gm from EKV scaled by the measured gm/ID at the device's VDS, gds, gamma at 4 GHz and Cgd from the tables over VDS (0.1 to 0.6 V) and IC (1 to 10), gmb where the wells are not tied, Cgs from eqs. 14-16, the drain and source junctions at the drawn fingers from the kit's AD/PD rules, and each device's VDsat as the kit's PSP gives it (vdss, on the same grid); with forward body bias, gm, gds and VDsat are corrected as described below |
| node capacitances | the wiring allowances on X, OUT, DP and the wells, the couplings between those nodes, rppd's own capacitance at its ends, C_1 and C_c at their corner, the wiring resistance of the loads, gates and wells |
| band | a nodal solve of X, OUT, DP and the wells over the band, the NF frequency and 500 MHz, with each gate folded in through its network (Cgs, Cgd and the generator's impedance behind it), so Rin, S11 and gain come with the output pole and ro in full |
| noise | the transposed network with the source in place, so one solve gives every source's path to OUT: both channels, both loads, RB, the well's series resistance, each gate's network noise and wiring, and the series resistance of X |

The bias laws are:

| law | what it holds across corners |
|---|---|
| held_current | the tt current |
| held_gm_rppd | gm R, as the generator's beta multiplier on rppd does (the built clamp enters through the fitted current below) |
| held_gm_rppd_clamped | the same, with an ideal clamp holding I R at most its tt value on top of the built one (reported only) |
| held_gates | the tt gate voltages, as the first-cut dividers do |

Under the generator's laws the stack current is the law's current times the generator's own
error, which is far from constant. In the run of 2026-12-23 over the grid of `make
generator-current` (IC 1.3 to 3.0, R 400 to 700 ohm, Wn 35 to 70 um around the block's point,
36 schematic .op runs a corner) the stack drew 0.77 to 1.30 times the law's current at tt.
The replica holds MQP's VSD at the loop's node rather than at X - I R, and its fingers are
sized by the current density, so the error follows I R and the density. The clamp on I R is
part of the drawn generator, so its effect is in the error too. The map fits, corner by
corner, the logarithm of the error on ln(I/Wn), I R, ln Wn, their squares and the product of
the first two (within 0.6% of every grid point at the binding corners and 2.3% at ff_hot in
that run), and holds each term at the grid's edge outside it. There are two grids, both
regenerated on 2026-12-24 by `make generator-current`. params/generator_current.toml is
around the third layout's point with the wells on X, and params/generator_current_fbb.toml is
around designs/fbb_grid.op.toml with forward body bias. A point takes the fit of its own
body. params/gate_networks.toml
(`make gate-networks`, docs/enable.md) gives each gate's network impedance and noise. A point complies at a corner when
each gate is at least 25 mV from its rail and each device's VDS is 50 mV above its VDsat.

### Forward body bias

Each well is fed from X through about 27 kohm of rppd (RWN, RWP) by a copy of the generator's
reference (GEN_WELL_COPY_A, 12.97 uA at tt) and held by its own 2 pF cap_cmim (CWN, CWP), so
the offset is PTAT and rppd's corner cancels. The model evaluates gm and gds from the VBS = 0
tables at the current's VBS = 0 inversion coefficient, times the ratios gm_id_ratio_at_vbs and
gds_id_ratio_at_vbs, and adds vdsat_shift_at_vbs_v to VDsat. `make extract` measures all three
at VDS 0.35 V and IC 2 (VBS_DESIGN_* in src/semblance/extract.py). At 0.4 V forward, gm/ID
rises 1.4%, gds/ID falls 15% and VDsat moves by under 1 mV. Before this correction the model's
gm was 2-7% high and its gds 15-21% high under forward body bias. The placement of X above
brought each device's room over VDsat within 15 mV of PSP's at the block.

What remains is taken from the schematic. params/fbb_model_error.toml (`make
fbb-model-error`, studies/accuracy/compare.py --error-out) holds ngspice minus the model on
the schematic of designs/fbb_grid.op.toml at every corner, and the map adds it to every
forward-body-bias point. Its gain term at ss_hot is -0.34 dB.

### Against ngspice on the schematic

`make study-accuracy` (studies/accuracy/compare.py, tests/cases/accuracy.sp) runs the sparam
and noise benches' source and load and the agreement bench's drive on a point's schematic.
The table is from studies/accuracy/compare.py on tests/cases/accuracy_fbb.op.toml (attempt 4's
block), accuracy_pick.op.toml and accuracy_away.op.toml, run on 2026-12-24 at commit a58f05b.
Gain, NF and S11 are model minus ngspice in dB, and Rin and the stack current are ratios
ngspice over model.

| point | corner | gain | NF | S11 | Rin | stack current |
|---|---|---|---|---|---|---|
| block (attempt 4, forward body bias) | tt | +0.13 | +0.01 | +0.13 | 1.007 | 0.999 |
| block | ss_hot | +0.37 | -0.08 | -0.04 | 1.013 | 1.000 |
| earlier pick (Wn 70 um, R 450 ohm, IC 1.74, AC-grounded) | tt | -0.03 | +0.01 | +0.31 | 1.013 | 0.998 |
| earlier pick | ss_hot | -0.01 | 0.00 | +0.16 | 1.008 | 0.998 |
| earlier pick at Wn 50 um, R 500 ohm | tt | -0.01 | +0.01 | +0.06 | 1.008 | 0.998 |
| earlier pick at Wn 50 um, R 500 ohm | ss_hot | +0.01 | -0.01 | +0.04 | 1.005 | 0.998 |

The targets are 0.1 dB of gain and NF, 0.2 dB of S11 and 3% of Rin. The block's gain is
0.13 dB (tt) and 0.37 dB (ss_hot) above ngspice, and tests/test_accuracy.py holds both as
listed misses. We have not found that error, so the map adds it from
params/fbb_model_error.toml. At the earlier pick S11 is 0.31 dB high at tt, where the match
is deep (S11 near -17 dB) and 1.3% of Rin moves S11 that much. That case is also a listed
miss, while ss_hot now lies within 0.2 dB. Each device's VDS - VDsat is within 15 mV of the
schematic's VDS - vdss at the block's point at tt, ss_hot and ff_cold (tests/test_accuracy.py).
The map's earlier closed forms, run at commit c0efd95, were optimistic by 0.73 dB (tt) and
0.89 dB (ss_hot) of gain at the third layout's point.

## Residuals of the built point

The margin of each row at each binding corner is the residual of the prediction at the built
point, the third layout of designs/second_layout.op.toml, against its extracted figures
(designs/third_layout_measured.toml, DR12). The table below is the one before attempt 4.
Since then the allowances are refitted on attempt 4's extraction (`make allowances` on the
views of commit 4a952ec, params/allowances.toml; BN's and BP's terms are averaged onto the
model's one set of well terms, docs/core-layout.md), each node's wiring to ground apart from
the couplings between the stage's own nodes. With the refit the gain residuals at the third
layout's point become -0.03, 0.00 and +0.02 dB, and the map picks the same point (least gain
8.78 dB at ss_hot either way). Attempt 4's own figures after extraction are in
designs/attempt4_measured.toml; the residual basis is still the third layout's.

| corner | S11 predicted (residual) | gain predicted (residual) | NF predicted (residual) |
|---|---|---|---|
| tt | -11.21 dB (+0.44) | 9.50 dB (-0.10) | 5.43 dB (+0.14) |
| ss_hot | -9.05 dB (+0.23) | 8.88 dB (-0.08) | 6.84 dB (+0.14) |
| ff_cold | -14.14 dB (+0.52) | 10.04 dB (-0.05) | 4.18 dB (+0.10) |

The residuals were about 1.0 dB of gain and 1.5 dB of NF with the earlier model. The map
holds the noise of every wiring resistance the allowances carry, C_c's straps among them
(33.4 ohm from its plates to the drains). At the third layout's point at ss_hot that noise adds
0.25 dB of NF in the map, where the extracted netlist shows 0.38 dB (6.98 dB as extracted,
6.60 dB with every wiring resistor at 1 mohm, docs/core-layout.md). A probe of that netlist's
own noise contributions at ss_hot (ngspice's per-device noise at 4 GHz, not committed) puts
0.325 of F on the wiring resistors themselves: GN 0.079, OUT 0.065 (0.045 of it on C_c's strap
alone), VSS 0.055, DP 0.036, GP 0.031, VDD 0.022, BODY 0.021 and X 0.016. The map matches
GN and GP and gives C_c's straps 0.031, but it puts the loads' straps in series with the loads,
where they take a little noise away, and it keeps each VSS path apart where the extraction's
VSS is one network. S11's residual is the largest; the extraction moves S11 by 0.92 dB at tt,
the allowances by 0.47 dB.

## Best figure of each row at each corner

With no margins, among points whose stack complies at that corner:

| corner | S11 | least gain | NF | gain, two stages | NF, two stages |
|---|---|---|---|---|---|
| tt | -19.22 dB | 10.40 dB | 4.34 dB | 20.11 dB | 6.29 dB |
| ss_hot | -16.59 dB | 9.53 dB | 5.59 dB | 18.43 dB | 7.95 dB |
| ff_cold | -22.03 dB | 10.85 dB | 3.48 dB | 19.97 dB | 5.25 dB |
| ss_cold (crossing) | -17.72 dB | 9.66 dB | 3.76 dB | 16.45 dB | 7.09 dB |
| ff_hot (crossing) | -19.12 dB | 9.74 dB | 5.45 dB | 18.41 dB | 7.79 dB |
| ss, res and cap bcs (crossing) | -18.37 dB | 9.50 dB | 5.59 dB | 17.88 dB | 7.86 dB |
| ff, res and cap wcs (crossing) | -19.46 dB | 10.96 dB | 3.49 dB | 20.62 dB | 5.31 dB |

The single-stage columns are for the bodies that netlist.py and the layout generator draw
(tied, AC-grounded and forward-biased), under any bias law. Forward body bias gives every one
of these bests. Each best figure is reached at a different point. The two-stage variant (a
resistor-loaded CS stage of 20 to 60 um with an ideal gate bias, its Miller capacitance on OUT
and its noise referred through the first stage's gain at 4 GHz) passes the gain row easily,
but its best NF at ss_hot is 7.95 dB before the residual, against the 6.5 dB row.

## The pick

The pick is made among single-stage points with a body the generators draw, under the built
generator's law alone (PICK_LAWS = held_gm_rppd, with the generator's real current, clamp
included, from the fit on the grid). A point that meets every binding row would be picked by
its FoM2 at tt. No point does, so the pick holds S11, NF, power and compliance at every
binding corner with the residuals in, and S11 at every held crossing (ff_hot and the two
passives corners) with the residual of the binding corner of the same process. Compliance is
held at the passives corners but not at ff_hot (optimise.compliance_held). Among those points
the pick takes the greatest least gain (DR22, DR25). ss_cold is left out of the held set and
only printed.

| | |
|---|---|
| point | L 0.13 um, Wn 45 um (9 fingers), Wp 84.5 um (15 fingers), IC 2.29 at tt, R 540 ohm, C_1 10 pF, wells forward-biased by 0.35 V at tt, held gm R |
| gain short by | 1.22 dB (least gain 8.78 dB at ss_hot) |
| tt | 598 uA, S11 -13.39 dB, gain 9.48 dB, NF 5.07 dB with the residuals, 0.96 mW |
| ss_hot | 532 uA, S11 -10.90 dB, gain 8.78 dB, NF 6.41 dB, 0.92 mW |
| ff_cold | 628 uA, S11 -15.90 dB, gain 9.74 dB, NF 4.19 dB, 1.01 mW |
| ss_cold | 370 uA, S11 -11.21 dB, gain 8.96 dB, gates 24 mV from their rails |
| ff_hot | 769 uA, S11 -13.25 dB, VDS - VDsat 28 and -38 mV, 1.41 mW |

The block is drawn on this point, and after extraction it reaches 8.67 dB at ss_hot
(doc/attempts.md, attempt 4). Compliance at ff 125 C is what the pick gives up. The clamp
on I R keeps the stack current there lower than held gm R alone would, but not low enough to
keep MP 50 mV over VDsat while S11 and NF hold at the binding corners. Holding it there too
costs 1.7 dB of least gain (8.78 to 7.05 dB in the map of 2026-12-24 at commit 4a952ec).

The best least gain at ss_hot with S11 and NF held, per body option:

| body | under the built generator's law | under any law |
|---|---|---|
| tied to X | 8.05 dB (Wn 70 um, R 450 ohm, IC 2.29) | 8.05 dB (the same point) |
| AC-grounded | 8.61 dB (Wn 50 um, R 540 ohm, IC 3.02) | 8.61 dB (the same point) |
| forward body bias | 8.78 dB (the pick) | 8.86 dB (held current, the pick's sizes) |
| two stages | no point holds the rows | |

An ideal clamp on I R on top of the built one (held_gm_rppd_clamped) does worse: 8.10 dB with
forward body bias, 7.86 dB with the body AC-grounded, and no point with it tied to X.

## Power

A point's power is VDD times the stack's current and the bias's. Under held gates the bias
is the first cut's two dividers, 80 uA at typ over rppd's corner. Under the other laws it
is the bias generator (docs/enable.md), whose supply current the map adds up branch by
branch (generator_current_a in src/semblance/model.py):

| branch | current |
|---|---|
| reference, MR3 and MR4 | 2 I_ref |
| start-up, MU1 left on against MU2 | 3 uA |
| replica and MST, what MK and MD sink | 2 I_ref + I_foot / 5 |
| GN's pull, MC1 through RTOP | GN's margin / R_top |
| GP's pull, MM2 through RBOT, and MM1 into MC2 | 2 I_foot, with I_foot = GP's margin / R_top |
| clamp, RK and MKD, MLA, and MLF | I_limit + I_ref + 2 max(I_ref - I_limit, 0) |
| well offsets, MWN through the feeds to MWP | 12.97 uA at tt, scaled with I_ref (forward body bias only) |

MST's standing current does not add, because it leaves the replica's share by as much. The
reference is taken as PTAT over rppd from 13.86 uA at tt (held there under held_current), the
clamp's limit (VDD - VGS) / RK as 14.2 uA at tt over rppd's corner, and R_top follows rppd's
corner. The gate tops are 3 kohm. At 2 kohm the pulls through R_top were most of the bias's
supply current, and with the clamp's limit at MK's full current the block drew 910 uA at
ss_hot_bcs against the i_core row's 900 uA (2026-12-24, before commit 4a952ec).

We checked the model against an ngspice .op of the block's schematic at each binding corner
(tests/cases/op_generator.sp with the helpers of tests/test_op_current.py, run on 2026-12-24
at commit a58f05b). The generator's share there is the whole supply current less the stack's.

| corner | .op, whole - stack | map | branches with the .op's reference, limit and gates | I_ref, .op / map |
|---|---|---|---|---|
| tt | 195.1 uA | 208.1 uA (+7%) | 196.0 uA (+0.5%) | 14.05 / 13.86 uA |
| ss_hot | 220.2 uA | 221.7 uA (+1%) | 220.6 uA (+0.2%) | 16.21 / 16.38 uA |
| ff_cold | 223.2 uA | 225.3 uA (+1%) | 222.4 uA (-0.4%) | 13.43 / 12.08 uA |

Fed the .op's own reference, limit and gates, the branches come within 0.5%. The enable
switches' on-resistance is left out. tests/test_op_current.py holds the map's figure within 20%
of the .op's (within(), measured over predicted) and the branches within 10%.

## Crossings

The crossing columns are reported and marked. The pick holds S11 at ff_hot and the passives
corners and compliance at the passives corners, and ss_cold is only reported. For the first-cut point (Wn 40 um,
R 580 ohm) with its gates held (an earlier run of the map, commit b3d8416):

| corner | current | S11 | gain | gate span (room 1,150 mV) | GN, GP to rail | VDS - VDsat, Mn and Mp |
|---|---|---|---|---|---|---|
| ss_cold | 147 uA | -5.90 dB | 6.47 dB | 1,116 mV | 42, 41 mV | 384, 406 mV |
| ff_hot | 1,345 uA | -6.18 dB | 8.65 dB | 1,116 mV | 42, 41 mV | -360, -374 mV |

Held gates starve the stack at ss -40 C and drive both devices into triode at ff 125 C
(DR15, DR16), as the second layout shows after extraction. The pick, under the built
generator with forward body bias, keeps ss_cold at 370 uA with its gates 24 mV from their
rails. At ff_hot it draws 769 uA with MN 28 mV over and MP 38 mV under VDsat. The schematic's
figures for the same cases are in docs/crossings.md.

## Ideal-element bound with C_1 free

The same map without allowances and without margins, buildable single stages only, best least
gain with S11 at most -10 dB: 11.56 dB at tt, 10.56 dB at ss_hot and 11.79 dB at ff_cold, all
with forward body bias and C_1 = 10 pF. Only this bound passes 10 dB at ss_hot, and it needs
wiring with no capacitance or resistance.

## What the step prints and draws

`semblance design` prints the built point's prediction and residual at each binding corner,
then the best figure of each row at each corner for four groups of points, then the pick
with its figures at every corner, each body option's best least gain with S11 and NF held
under the built generator's law, with the ideal clamp on top and under any law, the two
stages' best, and the ideal-element bound. In the best-figure lines each row's best comes from its own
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
