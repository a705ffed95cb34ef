# Design map of uwb_lna

`semblance design designs/uwb_tag.toml` (`make design`) evaluates the stacked common-gate
stage over a grid and picks a point. The grid covers IC at tt (1 to 12), Wn (25 to 80 um),
L (0.13 and 0.18 um), R (400 to 700 ohm), C_1 (3.5, 6 and 10 pF), the body connection (tied
to X, AC-grounded, and forward-biased wells at 0.2 or 0.4 V each) and the bias law, with Wp
from the X = 0.5 ratio of src/semblance/ratio.py, 151,200 points in all. The pick goes to
designs/pick.op.toml and the map to build/design (map.toml, map.png). The block itself stays
on designs/uwb_lna.op.toml, an earlier pick, until a layout is drawn on the new one. Every
figure on this page comes from `make design` of 2026-12-23 at commit 726c0a7 (27.7 to 36.8 s
for the map and its ideal-element rerun on one core, depending on the machine's load), unless
a line names another run.

## How a point is evaluated

src/semblance/model.py holds the stage model that the map, the agreement check
(docs/agreement.md) and the accuracy study read. It runs five steps on the grid's points at
one corner:

| step | what it computes |
|---|---|
| bias | the stack current under the bias law, X where the drains have equal room inside the window the gates allow, and the gates; VGS from the extraction's VGS at each VDS and IC |
| small signal | gm from EKV scaled by the measured gm/ID at the device's VDS, gds, gamma at 4 GHz and Cgd from the tables over VDS (0.1 to 0.6 V) and IC (1 to 10), gmb where the wells are not tied, Cgs from eqs. 14-16, the drain and source junctions at the drawn fingers from the kit's AD/PD rules, and each device's VDsat as the kit's PSP gives it (vdss, on the same grid) |
| node capacitances | the wiring allowances on X, OUT, DP and the wells, the couplings between those nodes, rppd's own capacitance at its ends, C_1 and C_c at their corner, the wiring resistance of the loads, gates and wells |
| band | a nodal solve of X, OUT, DP and the wells over the band, the NF frequency and 500 MHz, with each gate folded in through its network (Cgs, Cgd and the generator's impedance behind it), so Rin, S11 and gain come with the output pole and ro in full |
| noise | the transposed network with the source in place, so one solve gives every source's path to OUT: both channels, both loads, RB, the well's series resistance, each gate's network noise and wiring, and the series resistance of X |

The bias laws are:

| law | what it holds across corners |
|---|---|
| held_current | the tt current |
| held_gm_rppd | gm R, as the generator's beta multiplier on rppd does |
| held_gm_rppd_clamped | the same, with I R at most its tt value (DR16's clamp, not built) |
| held_gates | the tt gate voltages, as the first-cut dividers do |

Under the generator's laws the stack current is the law's current times the generator's own
error, which is far from constant: over the grid of `make generator-current` (IC 1.3 to 3.0,
R 400 to 700 ohm, Wn 35 to 70 um around the block's point, 36 schematic .op runs a corner,
params/generator_current.toml) the stack draws 0.77 to 1.30 times the law's current at tt.
The replica holds MQP's VSD at the loop's node rather than at X - I R, and its fingers are
sized by the current density, so the error follows I R and the density. The map fits, corner
by corner, the logarithm of the error on ln(I/Wn), I R, ln Wn, their squares and the
product of the first two (within 0.6% of every grid point at the binding corners, 2.3% at
ff_hot), and holds each term at the grid's edge outside it. params/gate_networks.toml
(`make gate-networks`, docs/enable.md) gives each gate's network impedance and noise. A point complies at a corner when
each gate is at least 25 mV from its rail and each device's VDS is 50 mV above its VDsat.

### Against ngspice on the schematic

`make study-accuracy` (studies/accuracy/compare.py, tests/cases/accuracy.sp) runs the sparam
and noise benches' source and load and the agreement bench's drive on a point's schematic.
Run of 2026-12-23 at commit d2a608b, model minus ngspice (gain, NF and S11 in dB, Rin and the
stack current as ratios ngspice over model):

| point | corner | gain | NF | S11 | Rin | stack current |
|---|---|---|---|---|---|---|
| block (Wn 45 um, R 620 ohm) | tt | 0.00 | +0.02 | +0.11 | 1.005 | 0.998 |
| block | ss_hot | +0.01 | +0.03 | +0.18 | 0.996 | 1.000 |
| pick (Wn 70 um, R 450 ohm, IC 1.74) | tt | -0.03 | +0.01 | +0.31 | 1.013 | 0.998 |
| pick | ss_hot | -0.01 | +0.02 | +0.31 | 1.003 | 0.999 |
| pick at Wn 50 um, R 500 ohm | tt | -0.01 | +0.01 | +0.06 | 1.008 | 0.998 |
| pick at Wn 50 um, R 500 ohm | ss_hot | +0.01 | +0.01 | +0.09 | 1.003 | 0.998 |

The third layout's point under its held gates (the residuals' basis) lands within 0.05 dB of
gain and NF and 2% of current as well. The map's earlier closed forms, run at commit c0efd95 on
the same points, were optimistic by 0.73 dB (tt) and 0.89 dB (ss_hot) of gain and 0.77 and
1.05 dB of NF at the block's point, and at the pick's earlier candidate (Wn 70 um, R 400 ohm)
by 0.27 and 0.33 dB of gain with NF 0.55 and 0.59 dB low. The pick and the point away from it
are not the point the terms were found on (DR24), though the pick's Wn and IC are on the
generator grid (its R is not). The one target left is S11 at the pick, 0.31 dB against 0.2 dB
at both corners, where the match is deep (S11 -17 and -14 dB) and 1.3% of Rin moves S11 that
much (tests/test_accuracy.py, listed misses). Each device's VDS - VDsat is within 15 mV of
the schematic's VDS - vdss at the block's point at tt, ss_hot and ff_cold.

## Residuals of the built point

The margin of each row at each binding corner is the residual of the prediction at the built
point, the third layout of designs/second_layout.op.toml, against its extracted figures
(designs/third_layout_measured.toml, DR12). The allowances are fitted on that layout's
extraction (`make allowances`, params/allowances.toml), each node's wiring to ground apart
from the couplings between the stage's own nodes.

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

| corner | S11 | least gain | NF | gain, body bias | gain, two stages | NF, two stages |
|---|---|---|---|---|---|---|
| tt | -17.92 dB | 9.99 dB | 4.59 dB | 10.86 dB | 20.11 dB | 6.29 dB |
| ss_hot | -15.14 dB | 9.25 dB | 5.81 dB | 10.10 dB | 18.43 dB | 7.95 dB |
| ff_cold | -21.08 dB | 10.56 dB | 3.67 dB | 11.21 dB | 19.97 dB | 5.25 dB |
| ss_cold (crossing) | -14.51 dB | 8.57 dB | 4.18 dB | 10.53 dB | 16.45 dB | 7.09 dB |
| ff_hot (crossing) | -17.09 dB | 9.32 dB | 5.82 dB | 10.30 dB | 18.41 dB | 7.79 dB |
| ss, res and cap bcs (crossing) | -16.90 dB | 9.10 dB | 5.86 dB | 9.95 dB | 17.88 dB | 7.86 dB |
| ff, res and cap wcs (crossing) | -18.38 dB | 10.78 dB | 3.62 dB | 11.47 dB | 20.63 dB | 5.30 dB |

The single-stage columns are for the bodies that netlist.py and the layout generator draw (tied and
AC-grounded), under any bias law. Each best figure is reached at a different point. The
two-stage variant (a resistor-loaded CS stage of 20 to 60 um with an ideal gate bias, its
Miller capacitance on OUT and its noise referred through the first stage's gain at 4 GHz)
passes the gain row easily, but its best NF at ss_hot is 7.95 dB before the residual,
against the 6.5 dB row.

## The pick

The pick is made among single-stage points with a body the generators draw and under the
generator's laws: held gm R as built, and the same with DR16's clamp on I R (I R at most its
tt value), which the generator does not have yet. A point that meets every binding row would
be picked by its FoM2 at tt. No point does, so the pick holds S11, NF, power and compliance at
every binding corner with the residuals in, and S11 and compliance at ff_hot and the two
passives corners with the residual of the binding corner of the same process, then takes the
greatest least gain (DR22, DR25). ss_cold is left out of the held set, because the built loop
lets its gates rest on their rails there; the report prints it.

| | |
|---|---|
| point | L 0.13 um, Wn 70 um, Wp 129.1 um, IC 1.74 at tt, R 450 ohm, C_1 10 pF, body AC-grounded, held gm R with the clamp on I R |
| gain short by | 2.64 dB (least gain 7.36 dB at ss_hot) |
| tt | 631 uA, S11 -15.41 dB, gain 7.95 dB, NF 5.14 dB with the residuals, 0.97 mW |
| ss_hot | 561 uA, S11 -12.41 dB, gain 7.36 dB, NF 6.47 dB, 0.88 mW |
| ff_cold | 677 uA, S11 -17.99 dB, gain 8.21 dB, NF 4.24 dB, 1.08 mW |
| ff_hot | 775 uA, S11 -15.55 dB, VDS - VDsat 85 and 60 mV, 1.41 mW |

What costs the gain is compliance at ff 125 C. Held gm R raises I R there, and with the kit's
own VDsat no AC-grounded point under held gm R alone keeps both drains 50 mV above it while
holding S11 and NF at the binding corners: the best of those puts MN 26 mV and MP 55 mV under
VDsat at ff_hot. With the binding corners alone the best least gain under held gm R is 8.16 dB.
The best least gain with S11 and NF held, per body option:

| body | under the generator's laws | under any law |
|---|---|---|
| tied to X | no point holds the rows | 8.01 dB (held current, Wn 70 um, R 400 ohm) |
| AC-grounded | 7.36 dB (the pick, with the clamp) | 8.25 dB (held current, Wn 50 um, R 400 ohm) |
| forward body bias, 0.4 V on each well | 8.96 dB (Wn 45 um, R 500 ohm, IC 2.29, with the clamp) | 9.41 dB (held current, Wn 40 um, R 540 ohm, IC 2.29) |
| two stages | no point holds NF | |

Under held gm R without the clamp, forward body bias gives 7.87 dB and the AC-grounded body
no point at all. Forward body bias with the clamp, 8.96 dB at ss_hot after the residuals, is
the candidate that attempt 4 builds on; it needs the clamp added to the generator. The pick of
designs/pick.op.toml is its buildable counterpart, and it too needs the clamp: the netlist
generator draws the plain generator from it.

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
(GP's 66 mV against 48 mV at tt) and the pulls with them. These figures are from
`make design` of 2026-12-23 at commit f2b3eb1; the generator's model has not changed since.
The test holds the map's figure within 20% of the .op's (within() of tests/test_op_current.py, measured over predicted,
which is 0.84 to 0.85 here) and the branches within 10%.

## Crossings

The crossing columns are reported and marked. ff_hot and the passives corners hold S11 and
compliance in the pick; ss_cold is only reported. For the first-cut point (Wn 40 um,
R 580 ohm) with its gates held (an earlier run of the map, commit b3d8416):

| corner | current | S11 | gain | gate span (room 1,150 mV) | GN, GP to rail | VDS - VDsat, Mn and Mp |
|---|---|---|---|---|---|---|
| ss_cold | 147 uA | -5.90 dB | 6.47 dB | 1,116 mV | 42, 41 mV | 384, 406 mV |
| ff_hot | 1,345 uA | -6.18 dB | 8.65 dB | 1,116 mV | 42, 41 mV | -360, -374 mV |

Held gates starve the stack at ss -40 C and drive both devices into triode at ff 125 C
(DR15, DR16), as the second layout shows after extraction. The pick, under held gm R with the clamp, keeps
ss_cold at 376 uA with its gates 16 mV from their rails and ff_hot 85 and 60 mV over VDsat.

## Ideal-element bound with C_1 free

The same map without allowances and without margins, buildable single stages only, best least
gain with S11 at most -10 dB: 11.29 dB at tt, 10.27 dB at ss_hot and 11.49 dB at ff_cold, all
at C_1 = 10 pF.

## What the step prints and draws

`semblance design` prints the built point's prediction and residual at each binding corner,
then the best figure of each row at each corner for four groups of points, then the pick
with its figures at every corner, each body option's best least gain with S11 and NF held
under the generator's laws and under any law, the two stages' best, and the ideal-element bound. In the best-figure lines each row's best comes from its own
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
