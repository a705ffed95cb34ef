# Crossings of uwb_lna with the bias generator

The gates of the stack, GN for MN and GP for MP, now come from the bias generator. A beta
multiplier on an rppd resistor sets a reference that holds gm R, and a loop around a replica
of the stack (MQN, MQP) moves both gates. GN hangs from VDD through its top resistor (XRTOP)
and the loop pulls it down with MC1. GP hangs from VSS through XRBOT and the loop pulls it up
through the mirror MM1, MM2. The loop can therefore move a gate only as far as its rail, and
the crossings are where we find out whether that is far enough.

A crossing puts one extreme's transistors at the other extreme's temperature, or with the
other extreme's passives. Beside the three locked corners, signoff/uwb_lna.toml adds two
corners of its own with the passives crossed: ss_hot_bcs (ss at 125 C with rppd and MIM at
bcs) and ff_cold_wcs (ff at -40 C with both at wcs). Every row without its own corner list
runs at all five, and the crossing rows run ss and ff with either passive corner at both
-40 C and 125 C. `make study-crossings` runs the same cases on the schematic and prints the
bias margins beside S11 and gain.

## After extraction

`signoff run signoff/uwb_lna.toml` of 2026-12-23 with the configuration of commit 94e1ee6 (its
views are those of b3d8416), on the tool's point with the bias generator. The
first five lines are the corners of the configuration, the rest the crossing rows at the other
temperature. Misses are in bold.

| transistors, passives, temperature | corner | S11 (dB) | gain (dB) | NF (dB) | i_core_ua |
|---|---|---|---|---|---|
| tt, typ, 27 C | tt | -10.73 | **9.33** | 5.44 | 621.9 |
| ss, wcs, 125 C | ss_hot | **-9.11** | **8.87** | **6.63** | 609.8 |
| ff, bcs, -40 C | ff_cold | -12.62 | **9.65** | 4.46 | 700.2 |
| ss, bcs, 125 C | ss_hot_bcs | -10.17 | **8.76** | **6.57** | 698.5 |
| ff, wcs, -40 C | ff_cold_wcs | -11.11 | **9.78** | 4.51 | 604.4 |
| ss, wcs, -40 C | ss_hot at -40 C | **-8.74** | **8.45** | 5.41 | 327.7 |
| ss, bcs, -40 C | ss_hot_bcs at -40 C | **-9.40** | **8.13** | 5.50 | 356.6 |
| ff, bcs, 125 C | ff_cold at 125 C | **-8.21** | **8.46** | 6.00 | 1,014.6 |
| ff, wcs, 125 C | ff_cold_wcs at 125 C | **-7.44** | **8.69** | 6.06 | 874.1 |

The currents of the first five lines are the power bench's (the i_core row). The sparam bench
prints its own, which `signoff sim signoff/uwb_lna.toml sparam --samples 200 --seed 40417`
gave for the last four lines on the same views (the sparam bench's current at the five corners
equals the power bench's to 0.01 uA). Power is
0.73-0.84 mW and t_on 26.75-33.75 ns at all five. Gain misses everywhere, which the gain rows
already list. The new corners add one more NF miss (6.57 dB at ss_hot_bcs, so NF at ss 125 C
misses with either passive corner) and two more S11 misses in the crossing rows (ss -40 C and
ff 125 C with the other passive corner). The worst case of all is ff at 125 C with wcs
passives, where S11 is -7.44 dB. On the schematic that case has both core devices under VDsat
(the table below).

## On the schematic

Every figure in this section comes from schematic runs of `make study-crossings`
(studies/crossings/sparam_corner.sp) on the tool's point, designs/uwb_lna.op.toml, with the
drawn bias generator, run on 2026-12-23. The GN margin is VDD - V(GN), the GP margin is
V(GP) - VSS, and VDS - VDsat uses PSP's vdss. Note that i_core_ua is the whole current from
VDD (-i(VDD)), so it includes the bias generator's branches. Misses against the specification
(S11 at most -10 dB, gain at least 10 dB, 3.1 to 5 GHz) and drains under VDsat are in bold.

| transistors, passives, temperature | i_core_ua | V_GN - V_GP (mV) | GN margin (mV) | GP margin (mV) | MN VDS - VDsat (mV) | MP VDS - VDsat (mV) | S11 (dB) | gain (dB) |
|---|---|---|---|---|---|---|---|---|
| ss, wcs, 125 C (ss_hot) | 623.6 | 1,115 | 47.7 | 37.1 | 63.5 | 42.0 | **-9.84** | 10.39 |
| ss, typ, -40 C | 350.5 | 1,197 | 1.65 | 1.31 | 278.7 | 286.8 | **-9.94** | **9.78** |
| ss, wcs, -40 C | 333.9 | 1,191 | 5.00 | 3.92 | 273.5 | 281.1 | **-9.51** | **9.998** |
| ss, bcs, -40 C | 363.1 | 1,200 | 0.20 | 0.16 | 290.3 | 298.5 | -10.25 | **9.42** |
| ss, bcs, 125 C | 717.4 | 1,145 | 30.7 | 23.9 | 64.7 | 46.6 | -11.14 | 10.04 |
| ff, bcs, 125 C | 1,049.5 | 972 | 124.9 | 103.2 | **-45.8** | **-100.9** | **-9.04** | **9.49** |
| ff, wcs, 125 C | 899.2 | 934 | 145.0 | 120.6 | **-42.3** | **-99.7** | **-8.02** | **9.87** |
| ff, wcs, -40 C | 616.3 | 1,023 | 98.5 | 78.7 | 161.4 | 128.1 | -12.16 | 11.17 |
| ff, bcs, -40 C (ff_cold) | 717.4 | 1,048 | 84.4 | 67.1 | 158.3 | 127.3 | -14.06 | 10.80 |

## Cold and slow (DR15, DR19)

At ss -40 C both gates come well within 20 mV of their rails at every passive corner.
GN is 1.65 mV under VDD and GP 1.31 mV over VSS with typ passives, 5.00 and 3.92 mV with wcs,
and 0.20 and 0.16 mV with bcs. The generator has run out of range there, and the gates rest
on their rails through the top resistors. A copy of the ss typ -40 C deck with the pulls'
drain currents printed (run by hand on 2026-12-23, not a make target) shows MC1 at 0.77 uA
and MM2 at 0.64 uA, so the loop has let go. Even with the full 1.2 V across the gates the
stack misses S11 by up to 0.49 dB and gain by up to 0.58 dB in these three cases. The drains
keep 273.5 to 298.5 mV over VDsat, so it is the starved current that costs the figures, not the
headroom.

## Hot and fast (DR16)

At ff 125 C with rppd bcs, MN is 45.8 mV and MP 100.9 mV under VDsat, at an i_core_ua of
1,049.5 uA. The loop does pull the gates in here (GN 124.9 mV from VDD, GP 103.2 mV from
VSS), but not far enough to keep either device in saturation. The same holds with wcs
passives (MN -42.3 mV, MP -99.7 mV). In the hand-run copy of the ff bcs 125 C deck, MN
carries 773.8 uA of the 1,049.5 uA, so about a quarter of the supply current at this corner
goes into the generator.

## Against the divider bias

With the first-cut dividers the same deck on the tool's point gave S11 -5.75 dB and gain
6.08 dB at ss -40 C with bcs passives (the figures of the pending row that stood for the passives crossings before they became corners),
against -10.25 and 9.42 dB now. After extraction, signoff's run on the views of commit
e64bbb2 gave -5.36 dB and 5.61 dB at 208 uA at ss -40 C, and -5.72 dB and 6.87 dB at 989 uA
at ff 125 C (docs/core-layout.md). On the first point's schematic the dividers kept GN and
GP 28.7 and 33.9 mV from the rails at ss -40 C with wcs passives (263.3 uA, S11 -7.15 dB,
gain 7.96 dB), and put MN 162 mV and MP 197 mV under VDsat at ff 125 C with bcs passives
(1108.7 uA, docs/first-layout.md). The extracted and first-point figures are not on the same
netlist as the table above, so only the signoff/pending pair compares like with like.

## Misses

Six of the nine cases miss S11 or gain. Only ss bcs 125 C and the two ff -40 C cases meet
both rows. tests/test_crossings.py runs the review's cases (ss -40 C at typ, wcs and bcs,
and ff 125 C at bcs) on the tool's point. It checks the gate margins and the sign of the
drain margins, and holds each S11 or gain miss as a strict xfail with its figure. The ss and
ff runs at 125 C with wcs passives are not tested on the tool's point.
