# First operating point of uwb_lna (hand calculation)

The first layout is built on a point sized by hand with the equations of the reference
paper, *Inversion-coefficient-based design of UWB stacked common-gate LNAs*. The optimiser
(uwb:optimiser, not built yet) will replace it; until then designs/first_point.toml holds the result, and
the netlist and layout generators read only that file.

The arithmetic below is done by `make first-point` (studies/first_point/: ispec.sp, one
gm/ID sweep of each device; oppoint.sp, one .op of the built schematic; hand.py, the
calculator). Every number in this page comes from that target, run on 2026-12-23 on this
machine, unless the line names another run.

## 1. A first estimate of the specific currents (section 3)

One DC sweep of a 10 um / 0.13 um device of each type at tt, 27 C, |VDS| = 0.3 V,
source = body = 0 (ispec.sp). With lambda_c neglected (section 3 says so for L >= 0.2 um;
at 0.13 um this is an approximation), eq. (7) gives gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)):

- n is taken from the weak-inversion peak of gm/ID: n = 1 / (UT max(gm/ID));
- Ispec is the value that best fits that law over IC 0.05-10 (least squares on the
  ratio); Ispec per square = Ispec / (W/L), eqs. (1)-(3);
- VT0 from eq. (13) at IC = 1 (qs = 0.618): VT0 = VGS - n UT (2 qs + ln qs).

| | sg13_lv_nmos | sg13_lv_pmos | reference paper, Table 1 (65 nm) |
|---|---|---|---|
| Ispec per square | 0.574 uA | 0.263 uA | 1.5 uA / 0.5 uA |
| n | 1.39 | 1.44 | 1.5 / 1.5 |
| VT0 | 0.453 V | 0.442 V | 380 / 390 mV |

UT = kT/q = 25.86 mV at 300.15 K. The extraction over corners and L (`make extract`,
docs/extraction.md) came later; these are one sweep at tt.

## 2. P/N ratio, current and inversion level (sections 4.1, 5.3)

- **Ratio**, eq. (29e) with X = 0.5: Wp / Wn = Ispec_sq,n / Ispec_sq,p = 0.574 / 0.263
  = **2.18**.
- **Length**: L = 0.13 um. Section 5.3 picks L from Cin,o = Lp / Rin^2 (eq. 54): with
  Rin ~ 85 ohm and Lp = 0.5 nH, Cin,o = 69 fF, while the gate and source capacitance of
  the devices below is 43 fF (Cgs) plus junctions; a longer L would raise Cin past Cin,o
  and cost gm/gds, so the shortest length is kept.
- **Current**: I_D = **0.65 mA** (0.78 mW of the 2.0 mW row, leaving room for the bias).
  The headroom sets the top: 2 I R + VDSn + VDSp = VDD.
- **Wn = 40 um** (8 fingers of 5 um), (W/L)n = 308: Ispec,n = 0.574 uA x 308 = 177 uA,
  IC = 0.65 mA / 177 uA = **3.68** (moderate inversion, as the paper's high-bandwidth
  design at IC 3.2). **Wp = 2.18 x 40 = 87.3 um, drawn 88 um** (16 fingers of 5.5 um), so
  IC_p = 3.68 too (eq. 29b).
- qs = (sqrt(1 + 4 x 3.68) - 1) / 2 = 1.482 (eq. 20).
- gm,n = Ispec qs / (n UT) = 177 uA x 1.482 / (1.39 x 25.86 mV) = **7.28 mS**; gm,p =
  **7.02 mS** (eq. 19b). The paper's per-device Gm = 7.15 mS.

## 3. Gate voltages (eq. 13) and the headroom (eq. 55)

- VGS,n = VT0,n + n UT (2 qs + ln qs) = 0.453 + 0.0360 x (2.964 + 0.394) = **0.574 V**;
  VSG,p = **0.567 V**.
- X sits at VDD/2 = 0.6 V so that both devices get the same VDS with R_n = R_p:
  **V_GN = 0.6 + 0.574 = 1.174 V**, **V_GP = 0.6 - 0.567 = 0.033 V**. The paper's supply
  VDD = VT0n + VT0p + 2 Vod (section 5.3) becomes V_GN - V_GP = 1.141 V here; the rail
  stays 1.2 V.
- HR = I_D R / VDD = 0.65 mA x 540 ohm / 1.2 V = **29%** (eq. 55a; the paper's designs sit
  at 28.9% and 29.9%). VDS of each device = (1.2 - 2 x 0.351) / 2 = **0.249 V**, above
  the VDsat that the .op reports (0.18 V NMOS, 0.19 V PMOS).

## 4. Load resistor R (eqs. 40, 42, 48)

- Eq. (48) with A_min = 3.16 (10 dB): R >= A_min / Gm = 3.16 / 7.15 mS = **442 ohm**. That
  is the R << ro form; at L = 0.13 um ro is not large, and the band edge at 5 GHz sits
  near the output pole, so R is taken higher.
- ro: gm/gds ~ 12 at VDS ~ 0.27 V (architecture section 1, planning probe), ro = 12 /
  7.15 mS = 1.68 kohm (the .op below gives 1.67 k for MN and 1.50 k for MP).
- With **R = 540 ohm**: eq. (40), full form: Av = (1 + Gm ro)(R/2) / (ro/2 + R/2)
  = (1 + 12.0) x 270 / (839 + 270) = 3.16, **10.0 dB** from X to OUT (R << ro form: Gm R
  = 11.7 dB). Transducer gain at mid-band, Av x 2 Rin / (Rs + Rin) = **12.0 dB**.
- Output pole, eq. (42) with C_L = 20 fF load + (CGD0 + CJD) x (Wn + Wp) = 20 fF + 0.65
  fF/um x 127 um = **103 fF** (CGD0 = 0.45 fF/um and CJD = 0.2 fF/um read off one .op of
  the kit's model, oppoint.sp: cgdol and cjd over W): f_high = 1 / (pi R C_L) = **5.7 GHz**.
  The least gain in 3.1-5 GHz is set by this pole; 540 ohm is the largest R that keeps
  S11 under -10 dB at ss 125 C on the schematic (section 7).
- rppd: 260 ohm/sq (typ, read from the kit's cornerRES.lib), 3 um wide for 0.65 mA (the
  kit's 0.3 mA/um), l = 6.0 um.

## 5. Input match (eqs. 37, 39, 41, 51, 54)

- Eq. (37), full form: Rin = (R/2 + ro/2) / (1 + Gm ro) = (270 + 839) / 13.0 = **85 ohm**
  (R << ro form: 1 / (2 Gm) = 70 ohm). Eq. (51): S11 at low frequency = 20 log |(85 - 50)
  / (85 + 50)| = **-11.7 dB**, inside the -10 dB band of eq. (52) (26-96 ohm).
- The body connection moves this: with the wells held at X's DC through R_B and
  AC-grounded by C_B, gmb adds to each device's source transconductance (the .op gives
  gmb/gm = 0.12 NMOS, 0.16 PMOS), so Rin falls toward 50 ohm. The paper's first iteration
  tied body to source; the planning probe (architecture section 1) found the AC-grounded
  body 0.4-1.1 dB better in S11, and section 7 below shows the same at ss 125 C. **Body:
  AC-grounded**, one net BODY for both wells (both sit at X's DC), R_B = 5 kohm rppd,
  C_B = 1 pF cap_cmim.
- **C_1** (cap_cmim, RFIN to X): eq. (41), f_low = 1 / (2 pi (50 + 85) x 6 pF) = 0.20 GHz,
  far below 3.1 GHz; the size is set instead by its series reactance at the band's low
  edge, 1 / (2 pi 3.1 GHz x 6 pF) = 8.6 ohm, which the schematic shows as the difference
  between S11 of -10.1 and -10.3 dB at ss 125 C (5 pF against 6 pF, section 7). **C_1 =
  6 pF**, 63.19 um square.
- Cin,o = Lp / Rin^2 = 0.5 nH / (85 ohm)^2 = 69 fF (eq. 54), against Cgs,n + Cgs,p = 43 fF
  from the .op: the input pole is not the limit at 5 GHz.

## 6. C_c, gate decoupling and the first-cut bias

- **C_c = 0.5 pF** (cap_cmim, OUT to DP): at 3.1 GHz 103 ohm, against R/2 = 270 ohm. On
  the schematic 0.5, 1 and 2 pF lie within 0.03 dB of gain (a sensitivity run of this
  session); the first layout was drawn with 1 pF, and its extraction showed the MIM's
  bottom plate putting about 8 fF on DP, which costs gain as much as the same on OUT, so
  the plate was halved (docs/first-layout.md).
- **Gate decoupling**: GN and GP are RF grounds. Cgs,n = 13 fF and Cgs,p = 30 fF (.op);
  the gate divider costs Gm in proportion to Cgs / (Cgs + C_dec), so C_dec >> Cgg. Thin-
  oxide gate capacitors give ten times the MIM's 1.5 fF/um2 (12.7 fF/um2, one .ac of a
  2 um NMOS, this session): GN has an NMOS of 8 x 10 um x 4 um (320 um2, about 4 pF, gate
  at 1.17 V, well inverted), GP a PMOS of 16 x 10 um x 4 um (640 um2, about 8 pF, VSG =
  1.17 V). The same capacitance in MIM would take 8,000 um2, most of the area row.
  This departs from architecture section 1, which names cap_cmim for the decoupling.
- **Bias (first cut)**: each gate has its own EN-gated rppd divider of 40 uA (30 kohm):
  GN = VDD - (R_head + R_on) x 40 uA, with a PMOS switch (20 um) at the head; GP =
  (R_foot + R_on) x 40 uA, with an NMOS switch (10 um) at the foot. With EN low the GN
  divider pulls GN to VSS and the GP divider pulls GP to VDD, and neither has a DC path:
  both core devices are off and only leakage flows. Two inverters (1 um / 2 um) make ENB
  and ENP from EN. The corner-holding bias generator with start-up (architecture
  section 1; uwb:bias-enable, not built yet) will replace this: these dividers hold the gate voltages, not
  the current, so the current moves with the corner (section 7).
- **Power**: (0.65 mA + 2 x 40 uA) x 1.2 V = **0.88 mW** by hand.

## 7. The point on the schematic, three corners

`signoff sim signoff/uwb_lna.toml sparam --schematic --samples 0` and `... power
--schematic`, 2026-12-23, on the point above (i_core_ua is the block's supply current,
stack and dividers):

| corner | i_core_ua | s11_max_db | gain_min_db | s11_4g_db | gain_4g_db | f3db_hz | power_mw |
|---|---|---|---|---|---|---|---|
| tt | 702.4 | -12.82 | 10.57 | -13.91 | 11.09 | 7.72e9 | 0.843 |
| ss_hot | 631.2 | -10.34 | 10.16 | -11.12 | 10.75 | 7.06e9 | 0.757 |
| ff_cold | 890.8 | -14.63 | 10.66 | -16.11 | 11.09 | 8.55e9 | 1.069 |

(power_mw from the same run of the power bench.) The .op of oppoint.sp at tt: stack
current **0.621 mA** against the hand calculation's 0.65 mA (-4.4%; the test holds it
within 20%), gm,n = 7.11 mS, gm,p = 6.75 mS (hand: 7.28 and 7.02 at 0.65 mA),
V(X) = 0.592 V.

Every row built so far holds on the schematic, with thin margins at ss 125 C: 0.34 dB of
S11 and 0.16 dB of gain. The extracted layout adds wiring on OUT and X. (Architecture
section 1 once bounded the gain at ss 125 C at 9.96 dB with ideal elements; that bound held
C_1 at 4 pF and is withdrawn, DR14, since this point beats it on the schematic.) The
figures after extraction are in docs/first-layout.md.

How the point was reached, besides the equations: a grid of 72 schematic points
(R 540-600 ohm, C_1 5-6 pF, Wn 40/48 um with Wp = 2.2 Wn, V_GN 1.161-1.18 V, V_GP
0.02-0.036 V), each at the three corners, run with the netlist generator during this
session (a scratch script, not committed; the optimiser, uwb:optimiser, will do this).
Its best least gain with S11 <= -10 dB at every corner was 10.29 dB at ss 125 C, with
S11 there at -10.01 dB; the point above trades 0.15 dB of that gain for 0.3 dB of S11.

## 8. Second review, case 1: a common-source stage after the block

`make study-cs-stage` (studies/cs_stage/cs_stage.sp; ss 125 C, res and cap wcs,
schematic of this point, ideal bias and load for the added stage, NF at 4 GHz with the
source at 290 K), 2026-12-23:

| case | gain_min_db | s11_max_db | nf_db | supply current of block and stage |
|---|---|---|---|---|
| uwb_lna alone into 20 fF | 10.16 | -10.34 | 6.31 | - |
| + CS 20 um, 600 ohm | 13.33 | -10.58 | 9.25 | 0.99 mA |
| + CS 40 um, 400 ohm | 14.70 | -11.09 | 7.87 | 1.51 mA |
| + CS 60 um, 300 ohm | 13.05 | -11.41 | 7.79 | 1.64 mA |

The added stage gives 2.9-4.5 dB, near the case's estimate, but its input noise, referred
through the first stage's gain of about 1.6 from the source EMF to OUT, raises NF at
ss 125 C from 6.3 dB to 7.8-9.3 dB against the 6.5 dB row, for every size that fits the
2 mW row. The block stays a single stacked stage; the gain row at ss 125 C stays open.

## 9. C_1 against S11 at ss 125 C (DR14)

`make study-c1` (studies/c1/sparam_c1.sp), 2026-12-23: the sparam bench at ss 125 C with
res and cap wcs, on a copy of this point's schematic with C_1's side changed, and once more
with C_1's bottom plate added as a capacitor from X to VSS at the first layout's 6.8 fF per
pF (41 fF at 6 pF, docs/first-layout.md):

| C_1 | side | s11_max_db | gain_min_db | with plate: s11_max_db | gain_min_db |
|---|---|---|---|---|---|
| 3.5 pF | 48.25 um | -9.68 | 10.12 | -9.51 | 10.10 |
| 6 pF (this point) | 63.19 um | -10.34 | 10.16 | -10.13 | 10.14 |
| 8 pF | 72.98 um | -10.57 | 10.18 | -10.32 | 10.15 |

The finding holds on this point: a larger C_1 improves the worst S11 (0.9 dB from 3.5 to
8 pF on the schematic, 0.8 dB with the plate) and moves the gain by less than 0.06 dB.
C_1 is to be a variable of the design map (uwb:optimiser).
