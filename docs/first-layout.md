# First layout of uwb_lna: what extraction shows

The block of docs/first-point.md, drawn by the layout generator in src/semblance/layout/ (SG13_dev PCells) and
judged by `signoff run signoff/uwb_lna.toml` with `parasitics = "rc"`. Every figure here is
from that command's report.json (build/signoff/uwb_lna/), or from the target named beside
it, run on 2026-12-23 at commit "X strap widened and doubled on Metal3; parasitics study"
unless the line says otherwise.

## Sign-off state

- drc: no violation (KLayout, the kit's deck; density and antenna rules not run by signoff
  for this cell). lvs: 24 devices and 5 ports match (Magic and Netgen). pex: 316.1 fF and
  370 resistors of wiring. Area 95.98 x 94.00 um = 9,023 um2 (stretch row: at most 10,000).
- Verdict SIGNOFF OPEN: the misses below are on signoff/pending.

| row | tt | ss_hot | ff_cold | limit | schematic (worst corner) |
|---|---|---|---|---|---|
| s11 (s11_max_db) | -11.86 | **-9.63** | -14.16 | at most -10 | -10.34 (ss_hot) |
| gain (gain_min_db) | **9.30** | **8.72** | **9.64** | at least 10 | 10.16 (ss_hot) |
| power (power_mw) | 0.815 | 0.736 | 1.029 | at most 2 | 1.069 (ff_cold) |
| i_core_ua (block supply) | 678.9 | 613.2 | 857.6 | - | 702.4 / 631.2 / 890.8 |
| idd_off (stretch) | 0.0014 | 0.0138 | 0.0007 | at most 1 uA | |
| s11_mismatch, 30 samples at tt | -11.90 to -11.75 | | | at most -10 | |
| gain_mismatch, 30 samples at tt | **9.26 to 9.34** | | | at least 10 | |

nf and enable have no bench yet; iip3 (stretch) neither. The schematic column is
`signoff sim signoff/uwb_lna.toml sparam --schematic --samples 0` on the same netlist.

## NF after extraction (not yet a bench of the project's own)

A .noise deck run by the review of the first block on signoff's extracted netlists (source
at 290 K, 4 GHz) gave NF 5.56 dB at tt, **6.90 dB** at ss_hot and 4.43 dB at ff_cold,
against the 6.5 dB row. These are not a figure of this project's runs. That deck, like
`make study-noise` then, set the port's instance temperature to 16.85 C, which ngspice-45
reads as 317 K in .noise, so they read about 0.1 dB high (docs/noise.md).

## The crossings

Signoff's rows s11_crossing and gain_crossing (signoff/uwb_lna.toml) run the sparam bench
at ss and at ff, each at -40 C and 125 C, with the locked corners' passives (ss with res and
cap wcs, ff with bcs). `signoff run signoff/uwb_lna.toml`, 2026-12-23, after extraction;
`make study-crossings` (studies/crossings/sparam_corner.sp) on the schematic, which also
prints the margins of the held gates and the drains (VDS - VDsat is PSP's vdss), and the
passives at the opposite corner, which a signoff row cannot set:

| transistors, passives, temperature | after extraction: i_core_ua / s11 / gain | schematic: i_core_ua / s11 / gain | schematic: GN, GP to rail (mV) | schematic: VDS - VDsat MN, MP (mV) |
|---|---|---|---|---|
| ss, wcs, 125 C (ss_hot) | 613.2 / -9.63 / 8.72 | 631.2 / -10.34 / 10.16 | 28.5, 33.7 | 67, 52 |
| ss, wcs, -40 C | 255.1 / **-6.51** / **6.36** | 263.3 / -7.15 / 7.96 | 28.7, 33.9 | 368, 376 |
| ff, bcs, -40 C (ff_cold) | 857.6 / -14.16 / 9.64 | 890.8 / -14.63 / 10.66 | 29.4, 35.4 | 37, 26 |
| ff, bcs, 125 C | 1078.1 / **-5.58** / **6.16** | 1108.7 / -5.54 / 6.71 | 29.1, 35.2 | -162, -197 |
| ss, bcs, 125 C | - | 664.2 / -11.15 / 9.45 | 30.4, 35.2 | 118, 102 |
| ss, bcs, -40 C | - | 277.0 / -7.14 / 6.91 | 30.7, 35.4 | 390, 397 |
| ff, wcs, -40 C | - | 824.6 / -11.09 / 10.75 | 27.7, 33.9 | -17, -26 |
| ff, wcs, 125 C | - | 947.0 / -4.28 / 6.48 | 27.6, 33.8 | -183, -216 |

The first-cut dividers hold the gate span near 1.135 V at every case, so the current
follows the threshold voltages: cold and slow it falls to 38% of tt's (263 against 702 uA on the schematic) and the stage starves
(DR15); hot and fast it rises past what the drains can carry, and both devices leave
saturation (DR16). The misses are listed (uwb_lna:spec:s11_crossing, :gain_crossing,
:passives_crossing); the corner-holding bias generator (uwb:bias-enable) is the mend. At
ff -40 C with wcs passives both devices sit just under PSP's VDsat and the rows still hold.

## Where the layout's loss comes from

`make study-parasitics` reruns the sparam bench on signoff's extracted netlist with parts
of its wiring removed (studies/parasitics/split.py):

| variant | tt s11 / gain | ss_hot s11 / gain | i_core_ua tt |
|---|---|---|---|
| as extracted | -11.86 / 9.30 | -9.63 / 8.72 | 678.9 |
| wiring R shorted | -12.51 / 9.94 | -10.06 / 9.41 | 706.7 |
| wiring C dropped | -12.36 / 10.02 | -10.00 / 9.55 | 678.9 |
| both | -13.02 / 10.64 | -10.43 / 10.23 | 706.7 |
| R on X shorted | -12.25 / 9.46 | -9.87 / 8.87 | 686.6 |
| R on GN, GP shorted | -11.84 / 9.50 | -9.64 / 8.92 | 681.9 |
| R on VDD, VSS shorted | -12.15 / 9.40 | -9.80 / 8.86 | 684.4 |
| R on OUT, DP shorted | -11.93 / 9.29 | -9.67 / 8.72 | 680.3 |

With both removed the extracted netlist gives back the schematic's figures (10.64 dB
against the schematic's 10.57 at tt), so the loss is the wiring's, about 0.7 dB from its
capacitance and 0.6 dB from its resistance at tt:

- Capacitance: on OUT 13.5 fF and on DP 22.9 fF (DP counts as much as OUT, since C_c
  joins them for AC); of DP's, 12.3 fF is to X, most of it the PMOS PCell's own
  interleaved Metal1 stripes, and 6.8 fF to VSS, much of it C_c's bottom plate over the
  substrate. X carries 69 fF, 41 fF of it to VSS (C_1's bottom plate); turning C_1 over
  moved that onto RFIN and made S11 worse (attempts below).
- Resistance: on X, the path from C_1's plate to the sources adds to Rin directly and
  degenerates both devices; on GN and GP, the gate resistance of the fingers (contacted
  at one end) keeps the gates from being clean RF grounds; the GN and GP dividers also
  shift by 2-3 mV through the wiring in series with their switch legs (V_GN 1.1687 V
  against 1.1710 V on the schematic, a run of this session on the first drawing), which is
  the 3% lower current after extraction.

## Attempts on the layout (this session)

Each was built, run through DRC, LVS and pex, and simulated with `signoff sim ... sparam
--samples 0` at the three corners:

| attempt | tt s11 / gain | ss_hot s11 / gain | kept |
|---|---|---|---|
| first drawing (C_c 1 pF) | -11.74 / 9.08 | -9.56 / 8.49 | - |
| C_1 turned over (X on the top plate, its bottom plate's 38 fF on RFIN), C_c 0.5 pF | -11.44 / 9.05 | -9.37 / 8.50 | no: S11 worse |
| C_c 0.5 pF, C_1 as drawn | -11.62 / 9.18 | -9.48 / 8.62 | yes |
| + X strap 2 um tall and doubled on Metal3 (was the source bar's 0.5 um) | -11.86 / 9.30 | -9.63 / 8.72 | yes |
| divider current 20 uA, on the C_c 0.5 pF layout (less shift from the switch legs' wiring) | -11.67 / 9.21 | -9.51 / 8.64 | no: +0.02 dB, and the generator's larger bank fails DRC (one M2.b space at 23.19, 12.76) |
| R = 600 ohm (on the kept layout; `make OP=...` on an edited copy of the point) | -11.13 / 9.52 | -9.08 / 8.88 | no: S11 at ss_hot worse |
| R = 640 ohm | -10.64 / 9.62 | -8.71 / 8.94 | no: the gain saturates, S11 falls |

The 20 uA row compares with the row "C_c 0.5 pF, C_1 as drawn"; the R rows with the X
strap row, the kept layout.
The R rows show the gain at 5 GHz nearing its Gm / (2 pi f C_L) limit: 100 ohm more buys
0.3 dB at tt and costs 0.9 dB of S11 at ss_hot.
The generator's DRC failure at i_divider_a = 20 uA is a weakness of the layout generator that this
session found and did not mend; the first point does not use that value.

## What would move the rows

- S11 at ss_hot: the dividers fix V_GN - V_GP, so the current falls 10% at ss 125 C (the
  block's supply current: 613 against 679 uA at tt) and Rin rises. The corner-holding bias
  generator (uwb:bias-enable, not built yet) is the cure at the cause; the optimiser's map (uwb:optimiser) then picks W and R
  against all three corners at once.
- Gain: at 5 GHz the stage is near its Gm / (2 pi f C_L) limit; raising R or the current
  trades S11 (docs/first-point.md section 7). After extraction the least gain is 8.72 dB
  at ss_hot, 9.30 dB at tt and 9.64 dB at ff_cold, against 10.16-10.66 dB on the
  schematic. Whether the row is in reach at ss 125 C is the design map's question
  (uwb:optimiser). A second stage was studied for case 1 of the second
  review and breaks the NF row (docs/first-point.md section 8).
