# Attempts at the gain rows

The stacked common-gate stage of uwb_lna misses its three gain rows after extraction
(uwb_lna:spec:gain, uwb_lna:spec:gain_mismatch and uwb_lna:spec:gain_crossing on
signoff/pending). The specification lets a row stand unmet at a release only when analysis
and three recorded attempts show it out of reach, so every attempt at these rows has a record
here with the run that gave its figures.

A record starts with its date, the point, the layout's commit and the run, followed by one
table of figures after extraction and a few lines on what changed and why. S11 is the
largest and gain the least figure over 3.1 to 5 GHz, both in dB. NF is in dB at 4 GHz and
power in mW. The columns are signoff's corners and the crossing cases:

| column | transistors, passives, temperature |
|---|---|
| tt | tt, typ, 27 C |
| ss_hot | ss, wcs, 125 C |
| ff_cold | ff, bcs, -40 C |
| ss_hot_bcs | ss, bcs, 125 C (a corner since commit 94e1ee6) |
| ff_cold_wcs | ff, wcs, -40 C (a corner since commit 94e1ee6) |
| ss_cold | ss, wcs, -40 C |
| ss_cold_bcs | ss, bcs, -40 C |
| ff_hot | ff, bcs, 125 C |
| ff_hot_wcs | ff, wcs, 125 C |

gain_crossing runs ss and ff at both temperatures, so it also has figures at the 125 C ss
and -40 C ff corners. gain_mismatch is the range over the 30 mismatch samples at tt (for
example `9.26 to 9.34`). A cell that holds no figure reads `not run` when the row was not run
there, `not recorded` when the run's figure was not written down, and `-` where the row has
no such case. A record counts for a row only when the row's line holds at least one figure.
tests/test_attempts.py holds this file to at least three such records for every gain row,
and `python -m semblance.attempts` gives the same check from the command line.

## Attempt 1: first layout on the hand point

- Date: 2026-12-23
- Point: designs/first_point.toml (docs/first-point.md)
- Layout commit: c18b887
- Run: `signoff run signoff/uwb_lna.toml` of 2026-12-23 at commit c18b887, with the crossing rows of commit bfe18bb (docs/first-layout.md, designs/first_layout_measured.toml)

| row | tt | ss_hot | ff_cold | ss_hot_bcs | ff_cold_wcs | ss_cold | ss_cold_bcs | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain | 9.30 | 8.72 | 9.64 | not run | not run | - | - | - | - |
| gain_mismatch | 9.26 to 9.34 | - | - | - | - | - | - | - | - |
| gain_crossing | - | 8.72 | 9.64 | not run | not run | 6.36 | not run | 6.16 | not run |
| s11 | -11.86 | -9.63 | -14.16 | not run | not run | - | - | - | - |
| nf | 5.56 | 6.90 | 4.43 | not run | not run | - | - | - | - |
| power | 0.815 | 0.736 | 1.029 | not run | not run | - | - | - | - |

The point was sized by hand: Wn 40 um in 8 fingers, Wp 88 um in 16, L 0.13 um, R 540 ohm,
C_1 6 pF and C_c 0.5 pF, with first-cut rppd dividers holding GN and GP. While drawing we
kept two changes. C_c was halved from 1 pF to 0.5 pF, and X's strap was made 2 um tall and
doubled on Metal3, which together took the gain at ss_hot from 8.49 to 8.72 dB. Turning C_1
over, a 20 uA divider and R at 600 or 640 ohm were tried and dropped (docs/first-layout.md
lists each with its figures).

The schematic gave 10.16 dB at ss_hot. `make study-parasitics` put the loss on the wiring,
about 0.7 dB from its capacitance and 0.6 dB from its resistance at tt. The dividers hold the
gate voltages rather than the current, so the current fell 10% at ss 125 C, the stack starved
at ss -40 C and both devices left saturation at ff 125 C. That is why the next two attempts
brought in the design map and then the bias generator.

The crossing rows were added to signoff/uwb_lna.toml in commit bfe18bb, which left the layout
generator as it was at c18b887. docs/first-layout.md gives their run's date but no commit.
The NF figures are those of designs/first_layout_measured.toml, which names `make
study-noise` on the run's extracted netlist, while docs/first-layout.md gives the same three
figures as a deck of the first block's review. Either way the port sat at 317 K, so they read
about 0.1 dB high (docs/noise.md).

## Attempt 2: second layout on the tool's point

- Date: 2026-12-23
- Point: designs/second_layout.op.toml (docs/second-layout.md)
- Layout commit: ee1e46d
- Run: `signoff run signoff/uwb_lna.toml` of 2026-12-23 on the views of commit ee1e46d, with `make study-noise` on its extracted netlist (docs/second-layout.md, designs/second_layout_measured.toml)

| row | tt | ss_hot | ff_cold | ss_hot_bcs | ff_cold_wcs | ss_cold | ss_cold_bcs | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain | 9.24 | 8.66 | 9.81 | not run | not run | - | - | - | - |
| gain_mismatch | 9.18 to 9.30 | - | - | - | - | - | - | - | - |
| gain_crossing | - | 8.66 | 9.81 | not run | not run | 5.53 | not run | 6.81 | not run |
| s11 | -10.56 | -8.65 | -13.49 | not run | not run | - | - | - | - |
| nf | 5.86 | 7.23 | 4.61 | not run | not run | - | - | - | - |
| power | 0.688 | 0.626 | 0.876 | not run | not run | - | - | - | - |

`make design` picked this point from the design map with the first layout's allowances and
residuals. No point met every binding row after the residuals, so the map wrote the point of
least shortfall, held to the bias law the block could build (the dividers' held gates). MP
went to 73.71 um in 13 fingers, R to 580 ohm and the IC at tt to 3.02, and C_1 became 10 pF
in two 5 pF squares to respect the kit's MIM.g rule. The first point failed the map's 50 mV
drain margin at ss_hot and ff_cold, which is why the pick lowered the current and raised R.

The block drew 16% less power and kept the gain within 0.1 dB at tt and ss_hot, with
0.17 dB more at ff_cold. It lost about 1 dB of S11 at tt and ss_hot and 0.3 dB of NF. The
crossings got worse cold and better hot. Once the allowances were refitted on this layout,
the map picked the same point with a least shortfall of 1.35 dB (gain at ss_hot). The NF
figures were taken with the port at 317 K, like those of attempt 1.

## Attempt 3: third layout, low-parasitic core, then the bias generator

- Date: 2026-12-23
- Point: designs/second_layout.op.toml for the core, then designs/uwb_lna.op.toml of commit 3f1a187 for the generator
- Layout commit: e64bbb2 (the core), 3f1a187 (the bias generator), b3d8416 (the views of the run)
- Run: `signoff run signoff/uwb_lna.toml` of 2026-12-23 with the configuration of commit 94e1ee6 on the views of commit b3d8416 (docs/crossings.md, signoff/pending), with power and the mismatch samples from the run of 2026-12-23 at commit 3f1a187 (docs/enable.md)

| row | tt | ss_hot | ff_cold | ss_hot_bcs | ff_cold_wcs | ss_cold | ss_cold_bcs | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain | 9.33 | 8.87 | 9.65 | 8.76 | 9.78 | - | - | - | - |
| gain_mismatch | 9.07 to 9.56 | - | - | - | - | - | - | - | - |
| gain_crossing | - | 8.87 | 9.65 | 8.76 | 9.78 | 8.45 | 8.13 | 8.46 | 8.69 |
| s11 | -10.73 | -9.11 | -12.62 | -10.17 | -11.11 | - | - | - | - |
| nf | 5.44 | 6.63 | 4.46 | 6.57 | 4.51 | - | - | - | - |
| power | 0.746 | 0.732 | 0.840 | not recorded | not recorded | - | - | - | - |

The first step kept attempt 2's point and redrew the core for low wiring parasitics
(docs/core-layout.md). Each device is a row of two-finger units with well taps between them,
every gate finger is contacted at both ends, the sources rise into X's bus under C_1 and the
drains drop to their own buses with C_c under the pair. The run of 2026-12-23 on the views of
commit e64bbb2 gave gain 9.40, 8.80 and 9.99 dB at tt, ss_hot and ff_cold, 9.34 to 9.47 dB
over the mismatch samples, 5.61 dB at ss -40 C and 6.87 dB at ff 125 C. S11 was -10.77,
-8.82 and -13.62 dB and power 0.691, 0.629 and 0.881 mW. That is 0.14 to 0.18 dB more gain
than attempt 2 on the same point, with the wiring still costing 0.34 dB of gain through its
resistance and 0.92 dB through its capacitance at tt. `make study-noise` gave NF 5.68, 7.06
and 4.43 dB with the port at 317 K, and 5.57, 6.98 and 4.28 dB on the layout rebuilt by `make
third-layout` (designs/third_layout_measured.toml).

The second step replaced the dividers with the corner-holding bias generator (docs/enable.md),
because held gate voltages let the current follow the thresholds. Under the generator's law
(held gm R on rppd) `make design` picked a new point with Wn 45 um, Wp 83.0 um, R 620 ohm and
IC 2.29 at tt, 1.28 dB short (S11 at ss_hot). The table above is this step's. The gain at
ss_hot rose from 8.80 to 8.87 dB and the crossing cases rose by 2.8 dB cold (ss_cold) and
1.6 dB hot (ff_hot), while tt lost 0.07 dB and ff_cold 0.34 dB. The schematic gives 10.39 dB
at ss_hot (docs/crossings.md), so the layout still costs about 1.5 dB there. At ss -40 C the
gates rest on their rails and at ff 125 C both core devices sit under VDsat on the schematic,
so the generator does not hold the crossings either. NF here comes from benches/noise.sp in
the signoff run with the port at 290 K. docs/crossings.md gives power as 0.73 to 0.84 mW over
all five corners but not the figure at ss_hot_bcs or ff_cold_wcs.

## Attempt 4: forward body bias with generated well voltages, the clamp on I R

- Date: 2026-12-24
- Point: designs/uwb_lna.op.toml (the pick of `make design`, designs/pick.op.toml)
- Layout commit: 4a952ec
- Run: `signoff run signoff/uwb_lna.toml` of 2026-12-24 at commit 4a952ec (build/signoff/uwb_lna/spec/values.csv of that run)

| row | tt | ss_hot | ff_cold | ss_hot_bcs | ff_cold_wcs | ss_cold | ss_cold_bcs | ff_hot | ff_hot_wcs |
|---|---|---|---|---|---|---|---|---|---|
| gain | 9.43 | 8.67 | 9.61 | 8.48 | 9.82 | - | - | - | - |
| gain_mismatch | 8.99 to 9.59 | - | - | - | - | - | - | - | - |
| gain_crossing | - | 8.67 | 9.61 | 8.48 | 9.82 | 8.82 | 8.63 | 8.85 | 9.04 |
| s11 | -12.98 | -10.58 | -15.19 | -11.80 | -13.13 | - | - | - | - |
| nf | 5.07 | 6.45 | 4.21 | 6.46 | 4.25 | - | - | - | - |
| power | 0.923 | 0.882 | 0.987 | 1.022 | 0.834 | - | - | - | - |

The point is Wn 45 um in 9 fingers, Wp 84.5 um in 15, L 0.13 um, R 540 ohm, C_1 10 pF and
IC 2.29 at tt, with both wells forward-biased by 0.35 V at tt. Each well is fed from X through
about 27 kohm of rppd by a copy of the bias generator's reference and AC-grounded by its own
2 pF cap_cmim, so the offsets track X and grow with temperature (the model puts them at
0.46 V at 125 C). The replica of the generator sits in the same wells. We changed four things and why:

- Forward body bias lowers both thresholds, so the stack carries its current with the gates
  off the rails. At ss -40 C the gates now stay 10 to 25 mV from their rails on the schematic,
  where the third layout's loop rested on them (docs/crossings.md).
- A clamp on I R in the generator (RK, MKD and MLA to MLG) takes the reference's excess over
  (VDD - VGS) / RK out of the replica's current, so the current rises less at 125 C than
  held gm R asks. It was too weak to keep the drains 50 mV over VDsat at ff 125 C, where MP
  sits 50 mV under VDsat on the schematic. The pick therefore holds S11 but not compliance at
  that crossing, which costs 1.7 dB of least gain in the map when held.
- The model learnt forward body bias from extraction at the design's VDS (gm/ID, gds/ID and
  VDsat against VBS), the generator's placement of X, and a fit of the generator's current on a
  grid with forward body bias. Its remaining error on the schematic is added to every
  forward-body-bias point (params/fbb_model_error.toml).
- The layout draws two wells with their own straps, decaps and feeds, the clamp's resistors in
  one bank, and GN, GP and the loads' rails at lower resistance (docs/core-layout.md).

S11 and NF now meet their rows at every corner after extraction, and so does S11 at every
crossing, while the least gain fell from 8.87 to 8.67 dB at ss_hot. The map had put it at
8.78 dB before the layout was drawn. The schematic gives 10.13 dB at ss_hot, so the wiring
still costs about 1.5 dB there. NF at ss_hot has 0.05 dB to spare.

## Analysis

The corrected map (`make design` of 2026-12-24 at commit 4a952ec, docs/design-map.md) gives
the best least gain at ss_hot among single-stage points that hold S11, NF, power and
compliance at every binding corner and S11 at the crossings:

| case | best least gain at ss_hot |
|---|---|
| built generator, forward body bias, fitted allowances and residuals (the pick) | 8.78 dB |
| built generator, wells on X's DC, the same margins | 8.61 dB |
| built generator, wells tied to X, the same margins | 8.05 dB |
| forward body bias under any bias law, the same margins | 8.86 dB |
| no allowances and no margins, S11 at its limit only (ideal-element bound) | 10.56 dB |
| reached after extraction (attempt 4) | 8.67 dB |

Only the ideal-element bound passes 10 dB, and it needs wiring with no capacitance or
resistance. With the wiring of a drawn layout no body connection and no bias law reaches the
row while S11 and NF hold, and the four layouts reached 8.72, 8.66, 8.87 and 8.67 dB at
ss_hot. The nearest changes of topology are the subject of the topology study (the gm-boosted
stack and the second stage). So the three gain rows stay pending with their figures.
