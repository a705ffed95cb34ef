# Second layout of uwb_lna: the tool's point

This page records the second layout. The core has since been redrawn on the same point
(docs/core-layout.md), and the block is now built that way.

The block is now built on the point that `make design` picks and writes to
designs/uwb_lna.op.toml. The netlist and layout generators read that file, and a test holds
it equal to a fresh run of the design step. The first point (designs/first_point.toml,
docs/first-point.md) stays as the hand-sized reference. Figures on this page come from
`signoff run signoff/uwb_lna.toml` of 2026-12-23 on the views of commit ee1e46d (15 s on
8 cores, verdict SIGNOFF OPEN), unless a line names another run.

## The point

No point of the map meets every binding row after the residuals, so the design step writes
the point of least shortfall. The pick is held to the bias law the block can build, which
is the first-cut dividers that hold both gates (held_gates). Under the other laws the map
finds a point 0.03 dB closer, but the block would then be built with dividers whose corners
behave differently from what was picked.

| | first point | tool's point |
|---|---|---|
| MN | 40 um, 8 fingers | 40 um, 8 fingers |
| MP | 88 um, 16 fingers | 73.71 um, 13 fingers (X = 0.5 with this kit's Ispec ratio 1.84) |
| L | 0.13 um | 0.13 um |
| IC at tt | 3.68 | 3.02 |
| R | 540 ohm | 580 ohm |
| C_1 | 6 pF, one cap_cmim | 10 pF, two cap_cmim of 5 pF |
| stack current at tt (schematic .op) | 621 uA | 511 uA |

The kit's MIM.g rule allows 5,625 um2 of plate in one MIM device, so the netlist writer
splits a larger capacitor into equal squares in parallel (C1A, C1B) and the layout stacks
them above the pair, joined on Metal5 and TopMetal1. The first point fails the map's 50 mV
drain margin at ss_hot (20 and 31 mV) and at ff_cold (15 and 8 mV), which is why the
pick lowers the current and raises R rather than copying it.

## Sign-off state

DRC finds no violation. LVS matches 25 devices and 5 ports, and extraction gives 344.9 fF
and 351 resistors of wiring. The block measures 95.44 x 148.92 um (14,212 um2, against the
stretch row's 10,000). The first layout was 9,023 um2, and the second C_1 square adds the
height. The rebuilt netlist equals cells/uwb_lna.spice, and the table1-swap fault is caught
(docs/agreement.md).

| row, corner | first layout | second layout | schematic of the second | limit |
|---|---|---|---|---|
| S11 tt | -11.86 | -10.56 | -11.69 | at most -10 dB |
| S11 ss_hot | -9.63 | **-8.65** | -9.43 | |
| S11 ff_cold | -14.16 | -13.49 | -15.03 | |
| gain tt | 9.30 | **9.24** | 10.58 | at least 10 dB |
| gain ss_hot | 8.72 | **8.66** | 10.16 | |
| gain ff_cold | 9.64 | **9.81** | 10.95 | |
| power tt | 0.815 | 0.688 | | at most 2 mW |
| power ss_hot | 0.736 | 0.626 | | |
| power ff_cold | 1.029 | 0.876 | | |
| S11, 30 mismatch samples at tt | -11.90 to -11.75 | -10.63 to -10.44 | | at most -10 dB |
| gain, 30 mismatch samples at tt | 9.26 to 9.34 | **9.18 to 9.30** | | at least 10 dB |
| NF tt, `make study-noise` | 5.56 | 5.86 | 5.33 | at most 6.5 dB |
| NF ss_hot | 6.90 | **7.23** | 6.67 | |
| NF ff_cold | 4.43 | 4.61 | 4.11 | |

The schematic column is `signoff sim signoff/uwb_lna.toml sparam --schematic --samples 0`
and `make study-noise`. The tool's point draws 16% less power and keeps the gain within
0.1 dB of the first layout at tt and ss_hot, with 0.17 dB more at ff_cold. It pays for this
with about 1 dB of S11 at tt and ss_hot and 0.3 dB of NF. The rows that missed on the first
layout still miss, and S11 at ss_hot now misses on the schematic too.

## Crossings

| transistors, passives, temperature | first layout: current / S11 / gain | second layout | second, schematic |
|---|---|---|---|
| ss, wcs, -40 C | 255 uA / -6.51 / 6.36 | 207 uA / **-5.27** / **5.53** | 214 uA / -5.75 / 7.17 |
| ss, wcs, 125 C (ss_hot) | 613 uA / -9.63 / 8.72 | 522 uA / -8.65 / 8.66 | 536 uA / -9.43 / 10.16 |
| ff, bcs, -40 C (ff_cold) | 858 uA / -14.16 / 9.64 | 730 uA / -13.49 / 9.81 | 758 uA / -15.03 / 10.95 |
| ff, bcs, 125 C | 1078 uA / -5.58 / 6.16 | 990 uA / -5.90 / 6.81 | 1018 uA / -5.96 / 7.43 |
| ss, bcs, 125 C | - | - | 564 uA / -9.97 / 9.36 |
| ss, bcs, -40 C | - | - | 227 uA / -5.75 / 6.08 |
| ff, wcs, -40 C | - | - | 711 uA / -12.51 / 11.44 |
| ff, wcs, 125 C | - | - | 874 uA / -4.45 / 7.09 |

The passive crossings come from `make study-crossings` on the schematic, because a signoff
row cannot set the res and cap corners apart from the transistors'
(uwb_lna:spec:passives_crossing). With the gates held, ff at 125 C still drives both devices
145 and 179 mV under VDsat, and ss at -40 C starves the stack to 40% of its tt current. The
new point is better hot and fast and worse cold and slow. The corner-holding bias generator
(uwb:bias-enable) remains the mend for both.

## Wiring allowances at a second width (DR13)

The allowances per unit were fitted on the first layout and the map applied them to the new
sizes before this layout existed. The second layout keeps Wn at 40 um but has 16% less Wp
and 67% more C_1, so it tests the per-width terms lightly (the width on X falls by 11%) and
the C_1 plate term strongly. `semblance allowances` on this run's extracted netlist gives:

| node | map, first layout's allowances | second layout, extracted | error |
|---|---|---|---|
| X (wiring and C_1 plate) | 93.5 fF | 95.4 fF | -2% |
| DP (wiring and C_c plate) | 20.3 fF | 21.3 fF | -5% |
| OUT (wiring) | 13.5 fF | 13.5 fF | 0% |

The C_1 plate term alone predicted 68.5 fF and the extraction has 64.0 fF, while the X
wiring per um of width rose from 0.220 to 0.277 fF/um. Of the 31.5 fF on X that is not to
VSS, 10.6 fF couples to RFIN (where in the drawing was not traced). The fit
counts it as wiring on X although it sits in parallel with C_1, so the refitted allowance
overstates the load on X by about 10 fF. The fit's rule is unchanged for now.

At the block's point, with the first layout's allowances and without residuals, the map gave S11 -11.50, -9.01 and -14.20 dB and gain 10.42, 9.84 and 11.03 dB
at tt, ss_hot and ff_cold. The residuals (extracted minus map) are:

| corner | S11 residual, first / second layout | gain residual, first / second layout |
|---|---|---|
| tt | +0.47 / +0.94 dB | -1.18 / -1.18 dB |
| ss_hot | +0.04 / +0.36 dB | -1.24 / -1.18 dB |
| ff_cold | -2.53 / +0.71 dB | -0.84 / -1.22 dB |

The gain residual carries over from one layout to the other within 0.06 dB at tt and
ss_hot, so the per-unit allowances scale. Most of it is the map's own 0.9 dB gain excess
on the schematic (docs/design-map.md), not wiring. The S11 residual does not carry over as
well. It changes by up to 3.2 dB at ff_cold, where S11 is far from its limit, and by 0.5 dB
at tt.

The allowance file was then refitted on this run (params/allowances.toml names the netlist,
its hash and the GDS hash), the residual basis moved to this layout
(designs/second_layout_measured.toml with the point frozen in
designs/second_layout.op.toml), and the map was run once more. It picks the same point with
a least shortfall of 1.35 dB (gain at ss_hot), so the allowance has settled and the layout
of this page is the one the committed point describes.

## What the pick does not see

The least shortfall is taken over the worst row only. At this point the gain at ss_hot is
1.35 dB short and S11 at ss_hot is 1.35 dB short as well after its residual. The map does
not prefer, among points with the same gain shortfall, one that keeps more S11. The first
point keeps S11 at ss_hot 1 dB better at nearly the same gain, but fails the drain margin.
A tie-break on the second-worst row is not built, so this stays a known weakness of the
pick (uwb:optimiser).
