# Crossings of uwb_lna with the bias generator

The gates of the stack, GN for MN and GP for MP, now come from the bias generator. A beta
multiplier on an rppd resistor sets a reference that holds gm R, and a loop around a replica
of the stack (MQN, MQP) moves both gates. GN hangs from VDD through its top resistor (XRTOP)
and the loop pulls it down with MC1. GP hangs from VSS through XRBOT and the loop pulls it up
through the mirror MM1, MM2. The loop can therefore move a gate only as far as its rail, and
the crossings are where we find out whether that is far enough.

On attempt 4's point (doc/attempts.md) both wells are forward-biased by 0.35 V at tt, PTAT
with temperature, so both thresholds are lower and the stack carries its current with the
gates further from their rails. A clamp on I R in the generator (RK, MKD, MLA to MLG) compares
a limit (VDD - VGS) / RK with a copy of the reference at half MK's current, mirrors the excess
2:1 into DQP and so lets the replica carry the lesser of the two. The gate tops are 3 kohm.

A crossing puts one extreme's transistors at the other extreme's temperature, or with the
other extreme's passives. Beside the three locked corners, signoff/uwb_lna.toml adds two
corners of its own with the passives crossed: ss_hot_bcs (ss at 125 C with rppd and MIM at
bcs) and ff_cold_wcs (ff at -40 C with both at wcs). Every row without its own corner list
runs at all five, and the crossing rows run ss and ff with either passive corner at both
-40 C and 125 C. `make study-crossings` runs the same cases on the schematic and prints the
bias margins beside S11 and gain.

## After extraction

`signoff run signoff/uwb_lna.toml` of 2026-12-24 at commit 4a952ec, on attempt 4's point.
The first five lines are the corners of the configuration, the rest the crossing rows at the
other temperature. Misses are in bold.

| transistors, passives, temperature | corner | S11 (dB) | gain (dB) | NF (dB) | i_core_ua |
|---|---|---|---|---|---|
| tt, typ, 27 C | tt | -12.98 | **9.43** | 5.07 | 768.9 |
| ss, wcs, 125 C | ss_hot | -10.58 | **8.67** | 6.45 | 735.2 |
| ff, bcs, -40 C | ff_cold | -15.19 | **9.61** | 4.21 | 822.5 |
| ss, bcs, 125 C | ss_hot_bcs | -11.80 | **8.48** | 6.46 | 851.6 |
| ff, wcs, -40 C | ff_cold_wcs | -13.13 | **9.82** | 4.25 | 694.7 |
| ss, wcs, -40 C | ss_hot at -40 C | -10.66 | **8.82** | 4.93 | 446.7 |
| ss, bcs, -40 C | ss_hot_bcs at -40 C | -12.12 | **8.63** | 4.90 | 520.8 |
| ff, bcs, 125 C | ff_cold at 125 C | -11.92 | **8.85** | 5.90 | 1,148.4 |
| ff, wcs, 125 C | ff_cold_wcs at 125 C | -10.66 | **9.04** | 5.92 | 977.9 |

The currents of the first five lines are the power bench's (the i_core row), and those of the
last four the sparam bench's in the same run. Power is 0.834 to 1.022 mW and t_on 35.25 to
43 ns at the five corners. S11, NF and S11 at the crossings now meet their rows everywhere.
Gain misses everywhere, which the gain rows already list. The tightest S11 cases are ss_hot
(-10.58 dB) and the two crossings at -10.66 dB, ss -40 C with wcs passives and ff 125 C with
wcs passives. Attempt 3's run of 2026-12-23 missed S11 in six of these nine cases, down to
-7.44 dB at ff 125 C with wcs passives (doc/attempts.md).

## On the schematic

Every figure in this section comes from schematic runs of `make study-crossings`
(studies/crossings/sparam_corner.sp) on attempt 4's point, designs/uwb_lna.op.toml, run on
2026-12-24. The GN margin is VDD - V(GN), the GP margin is V(GP) - VSS, and VDS - VDsat uses
PSP's vdss. Note that i_core_ua is the whole current from VDD (-i(VDD)), so it includes the
bias generator's branches. Misses against the specification (S11 at most -10 dB, gain at
least 10 dB, 3.1 to 5 GHz) and drains under VDsat are in bold.

| transistors, passives, temperature | i_core_ua | V_GN - V_GP (mV) | GN margin (mV) | GP margin (mV) | MN VDS - VDsat (mV) | MP VDS - VDsat (mV) | S11 (dB) | gain (dB) |
|---|---|---|---|---|---|---|---|---|
| ss, wcs, 125 C (ss_hot) | 751.8 | 973 | 126.8 | 100.0 | 108.1 | 56.3 | -11.69 | 10.13 |
| ss, typ, -40 C | 498.5 | 1,166 | 19.1 | 14.6 | 249.7 | 244.0 | -12.64 | 10.06 |
| ss, wcs, -40 C | 461.3 | 1,157 | 24.7 | 18.8 | 251.6 | 244.5 | -11.80 | 10.23 |
| ss, bcs, -40 C | 542.2 | 1,177 | 13.0 | 10.0 | 248.0 | 243.7 | -13.66 | **9.81** |
| ss, bcs, 125 C | 876.1 | 997 | 114.1 | 89.2 | 115.6 | 65.0 | -13.29 | **9.72** |
| ff, bcs, 125 C | 1,183.1 | 761 | 238.6 | 199.9 | 40.2 | **-50.5** | -13.81 | **9.99** |
| ff, wcs, 125 C | 1,001.7 | 729 | 254.7 | 215.9 | 38.5 | **-52.4** | -12.04 | 10.37 |
| ff, wcs, -40 C | 712.6 | 954 | 135.7 | 110.4 | 168.0 | 114.5 | -14.66 | 11.09 |
| ff, bcs, -40 C (ff_cold) | 850.1 | 981 | 121.4 | 97.9 | 159.4 | 108.0 | -17.46 | 10.67 |

S11 meets its limit in every case. Three cases miss gain on the schematic by at most
0.28 dB, and after extraction the wiring takes about 1.5 dB more (doc/attempts.md).

## Cold and slow (DR15, DR19)

Forward body bias frees the gate span at ss -40 C. GN is 19.1 mV under VDD and GP 14.6 mV
over VSS with typ passives, 24.7 and 18.8 mV with wcs, and 13.0 and 10.0 mV with bcs. The
third layout's loop rested on its rails there (0.2 to 5 mV in the run of 2026-12-23) with the
current starved to 334 to 363 uA, while the block now draws 461 to 542 uA from VDD with the loop in control. The drains keep
244 to 252 mV over VDsat. The gate margins are still under the 25 mV that the design map asks
for compliance, and the map leaves ss_cold out of the pick's held set.

## Hot and fast (DR16)

At ff 125 C the clamp holds the stack current down, and MN keeps 40.2 mV (bcs) and 38.5 mV
(wcs) over VDsat, but MP still sits 50.5 and 52.4 mV under it. On the third layout's point (run of 2026-12-23)
MN was 42 to 46 mV and MP about 100 mV under VDsat there. The clamp holds the stack at 773 uA at ff
125 C with bcs passives (params/gate_networks.toml of commit 4a952ec), against 943 uA without
it at the earlier point.
The design map does not hold compliance at this corner (docs/design-map.md), and S11 meets its
row there both on the schematic and after extraction.

## Against the divider bias

With the first-cut dividers the same deck on the tool's point gave S11 -5.75 dB and gain
6.08 dB at ss -40 C with bcs passives (the figures of the pending row that stood for the passives crossings before they became corners),
against -13.66 and 9.81 dB on attempt 4's point. After extraction, signoff's run on the views of commit
e64bbb2 gave -5.36 dB and 5.61 dB at 208 uA at ss -40 C, and -5.72 dB and 6.87 dB at 989 uA
at ff 125 C (docs/core-layout.md). On the first point's schematic the dividers kept GN and
GP 28.7 and 33.9 mV from the rails at ss -40 C with wcs passives (263.3 uA, S11 -7.15 dB,
gain 7.96 dB), and put MN 162 mV and MP 197 mV under VDsat at ff 125 C with bcs passives
(1108.7 uA, docs/first-layout.md). The extracted and first-point figures are not on the same
netlist as the table above, so only the signoff/pending pair compares like with like.

## Misses

On the schematic no case misses S11, and three miss gain: ss -40 C and ss 125 C with bcs
passives (9.81 and 9.72 dB) and ff 125 C with bcs passives (9.99 dB). tests/test_crossings.py
runs the review's cases on the block's point (ss -40 C at typ, wcs and bcs, and ff 125 C at
bcs and wcs). It holds the gates at ss -40 C more than 10, 12 and 6 mV from their rails, MP
under VDsat and MN 0 to 50 mV over it at ff 125 C, and each gain miss as a strict xfail with
its figure.
