# EKV extraction of the lv devices

The sizing tool describes sg13_lv_nmos and sg13_lv_pmos with the parameter set of the
reference paper's Table 1 (section 3): Ispec per square, n, VT0, X1 and X2 of the gate
capacitance, CGD0, and gamma_w and alpha_n of the drain noise, with lambda_c kept where it
helps. `make extract` fits them from ngspice runs of the kit's compiled PSP models
(cornerMOSlv.lib, sections mos_tt, mos_ss and mos_ff) at tt 27 C, ss 125 C and ff -40 C,
and at the crossings ss -40 C (ss_cold) and ff 125 C (ff_hot), for L = 0.13, 0.18, 0.26,
0.36, 0.5, 0.72 and 1.0 um, and writes params/sg13g2_lv.toml. Each fit also has a table
over forward body bias (below). The three binding corners' figures on this page were
written by `make extract` on 2026-12-23 at commit c076e20 (42 fits, 27 s on 8 workers);
the crossings and the body-bias tables by a run at commit 17cdd2d (70 fits), and the tables
over VDS and the drain junction split by the run named in params/sg13g2_lv.toml's header,
each of which left every earlier figure as it was.

## How the parameters are measured

Each device is simulated with the fingers the layout draws: Mn as 8 fingers of 5 um, Mp as
16 fingers of 5.5 um (a test holds these equal to designs/first_point.toml). Source and body
are grounded. One job (device, corner, L) runs two decks in its own run folder, with
ngspice held to one thread.

| step | analysis | bias | gives |
|---|---|---|---|
| gm/ID | .dc of VGS, -0.2 to 1.2 V in 5 mV steps | \|VDS\| = 0.6 V | Ispec per square, n, lambda_c, VT0 |
| output conductance | the same sweep at \|VDS\| = 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.5 and 0.6 V | IC 1, 1.5, 2, 3, 5 and 10 | gds/ID and gm/gds tables, VGS and VT0 at each VDS |
| capacitance | .ac at 100 MHz, AC on the source or the drain | IC 0.01 to 30, 8 points | X1, X2 (eqs. 14-16), CGD0 (eq. 17) |
| junctions | .ac at 100 MHz, device off | \|VDB\| = 0.3 V, VSB = 0 | drain and source junction capacitance per width |
| noise | .noise at 1 GHz (and 4 GHz), drain current into a CCVS | IC 0.01 to 30 | gamma_w, alpha_n (eq. 18) |
| at the design's VDS | .op, .ac at 100 MHz and .noise at 4 GHz on the gds grid | the same grid | gm/ID, gamma at 4 GHz and Cgd per width at each point |
| drain junction split | .ac at 100 MHz of the device and of one with 1 um fingers, both off | \|VDB\| = 0.3 V | drain junction per area and per perimeter |
| body bias | the gm/ID sweep with the body at VBS 0 to 0.5 V forward, in 0.1 V steps | \|VDS\| = 0.6 V | VT0, n, Ispec per square and gmb/gm (at IC 3) at each VBS |

The gm/ID method fits gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)) (eq. 7 with eq. 6) on 61
points spaced evenly in log IC from 0.01 to 30. For a trial Ispec and lambda_c, n follows
in closed form, so only Ispec is searched (a grid over the sweep's range, then a
golden-section step) for each lambda_c from 0 to 1 in steps of 0.02. The fit of least
relative RMS error is kept, and lambda_c = 0 wins a tie. VT0 then follows from eq. (13) as
the mean of VGS - n UT (2 qs + ln qs) over the same points. A fit worse than 5% RMS fails
the extraction, as does n outside 1.0 to 2.0, VT0 outside 0 to 1 V, or an NMOS whose Ispec
per square is less than 1.2 times the PMOS's at the same corner and length.

|VDS| = 0.6 V keeps every device in saturation up to IC 30: PSP's VDsat at IC 30 is at most
0.53 V (PMOS, ss, 0.13 um). The design sits at 0.2 to 0.3 V, so the tool reads the VT0 shift
with VDS from the vt0_at_vds_v rows rather than from the 0.6 V value.

Cgs is the gate current with the AC source on the source terminal, so it holds the overlap
as well as the intrinsic part, as eq. (14) intends. At L = 0.13 um the NMOS's Cgs per area is
still 3.4 fF/um2 at IC 0.01, where the intrinsic part is small, against 7.2 fF/um2 at IC 30,
so X1 comes out positive there.
gamma is S_id / (4 k T Gm) with Gm from the .op of the same instance, and the line of
eq. (18) is fitted for the least relative error.

## The parameters at L = 0.13 um beside the paper's 65 nm Table 1

X1 and X2 are in mF/m2 (equal to fF/um2). The paper prints them as -0.3 m and 19.8 m with no
unit; we read them as mF/m2, which gives the paper's devices about 15 fF/um2 in strong
inversion.

| device | corner | Ispec/sq (uA) | n | lambda_c | VT0 (mV) | X1 | X2 | CGD0 (fF/um) | Cjd (fF/um) | Cjs (fF/um) | gamma_w | alpha_n (x1e-3) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| paper NMOS | 65 nm | 1.5 | 1.5 | (0) | 380 | -0.3 | 19.8 | 0.4 | | | 0.5 | 10 |
| paper PMOS | 65 nm | 0.5 | 1.5 | (0) | 390 | -0.3 | 19.8 | 0.4 | | | 0.5 | 3 |
| sg13_lv_nmos | tt | 0.595 | 1.389 | 0 | 434 | 1.04 | 7.83 | 0.425 | 0.198 | 0.266 | 0.66 | 12.5 |
| sg13_lv_pmos | tt | 0.322 | 1.402 | 0.14 | 433 | 1.07 | 7.61 | 0.376 | 0.179 | 0.216 | 1.18 | 28.8 |
| sg13_lv_nmos | ss | 0.704 | 1.228 | 0.12 | 430 | 1.77 | 6.86 | 0.408 | 0.224 | 0.311 | 0.66 | 19.3 |
| sg13_lv_pmos | ss | 0.428 | 1.315 | 0.22 | 444 | 1.37 | 7.16 | 0.363 | 0.206 | 0.258 | 1.19 | 47.3 |
| sg13_lv_nmos | ff | 0.470 | 1.522 | 0 | 412 | 0.40 | 8.86 | 0.442 | 0.179 | 0.236 | 0.66 | 8.9 |
| sg13_lv_pmos | ff | 0.276 | 1.536 | 0.10 | 407 | 0.47 | 8.46 | 0.389 | 0.159 | 0.189 | 1.17 | 22.2 |

The errors of those fits (relative RMS over the fitted points unless a unit is given):

| device | corner | gm/ID RMS (%) | gm/ID worst (%) | VT0 residual (mV) | Cgs (%) | CGD0 spread (%) | gamma (%) |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 2.8 | 5.5 | 2.2 | 4.7 | 3.9 | 11 |
| sg13_lv_pmos | tt | 1.0 | 1.8 | 0.5 | 1.3 | 5.0 | 5 |
| sg13_lv_nmos | ss | 1.9 | 5.3 | 1.5 | 5.9 | 4.5 | 11 |
| sg13_lv_pmos | ss | 1.0 | 4.3 | 0.9 | 1.7 | 7.3 | 3 |
| sg13_lv_nmos | ff | 4.4 | 7.8 | 3.1 | 3.5 | 3.6 | 11 |
| sg13_lv_pmos | ff | 1.5 | 2.7 | 0.7 | 1.1 | 4.2 | 6 |

The worst gm/ID fit of the whole file is the NMOS at ff, 0.13 um, at 4.4% RMS, inside the
5% limit with little room. The plot shows why: at 0.13 um the NMOS's gm/ID falls below the
EKV curve around IC 1 and rises above it near IC 10, a shape no choice of n and lambda_c
follows. At 0.5 um and longer every fit is under 1.2%.

## Length and temperature

At tt, the fits along L (gm/gds at IC 3 and |VDS| = 0.3 V from the gds table):

| L (um) | NMOS Ispec/sq (uA) | NMOS n | NMOS VT0 (mV) | NMOS gm/gds | PMOS Ispec/sq (uA) | PMOS n | PMOS VT0 (mV) | PMOS gm/gds |
|---|---|---|---|---|---|---|---|---|
| 0.13 | 0.595 | 1.389 | 434 | 12.7 | 0.322 | 1.402 | 433 | 11.6 |
| 0.18 | 0.618 | 1.312 | 371 | 13.5 | 0.238 | 1.326 | 413 | 19.0 |
| 0.26 | 0.664 | 1.266 | 322 | 15.2 | 0.220 | 1.274 | 397 | 28.3 |
| 0.36 | 0.703 | 1.243 | 292 | 17.1 | 0.215 | 1.244 | 386 | 37.2 |
| 0.5 | 0.729 | 1.228 | 271 | 19.1 | 0.214 | 1.224 | 377 | 47.6 |
| 0.72 | 0.749 | 1.218 | 254 | 21.4 | 0.214 | 1.211 | 371 | 61.4 |
| 1.0 | 0.762 | 1.212 | 242 | 23.6 | 0.214 | 1.204 | 366 | 76.8 |

A few things the sizing steps must keep in mind:

- The Ispec ratio, which sets the P/N width ratio at X = 0.5 (eq. 29e), is 1.84 at
  0.13 um and 3.56 at 1.0 um (tt), against 3 in the paper. At ss it is 1.64 and at ff
  1.70 at 0.13 um. So the PMOS of the stack is about 1.8 times the NMOS's width at the
  design length, not 3 times.
- gm/gds at 0.13 um and IC 3 is 12.7 (NMOS) and 11.6 (PMOS) at 0.3 V, which is why the
  full forms of eqs. (37) and (40) are needed (DR1). At 0.1 V both devices are close to
  triode (2.3 and 1.4).
- VT0 moves with VDS at 0.13 um: from 472 mV at 0.1 V to 433 mV at 0.6 V for the NMOS
  (459 to 433 mV for the PMOS), fitted over IC 0.01 to 1 of each sweep.
- The NMOS at ss 125 C has a higher Ispec per square and a lower n than at tt at 0.13 um
  (0.704 against 0.595 uA), because the fit takes lambda_c = 0.12 there.
- PSP's drain noise at 1 GHz holds, besides the channel's thermal noise, a part that rises
  with frequency. On the PMOS at 1.0 um in weak inversion it dominates:
  `make study-noise-frequency` (tt, IC 0.01) gives 1.14e-25 A2/Hz at 10 MHz, equal to the
  .op's thermal sid, 1.04e-24 at 1 GHz and 9.0e-23 at 10 GHz, close to f squared above
  1 GHz. There gamma reaches 10.6 at 1 GHz and the line of eq. (18) fits it to 49% only
  (the dashed PMOS curves). At 0.13 um the 4 GHz figure is within 11% of the 1 GHz one at
  every IC, corner and device (lower at 4 GHz in strong inversion), so the design length
  is barely touched. The file keeps the 4 GHz fit beside the 1 GHz one (gamma_w_4ghz,
  alpha_n_4ghz) for the NF row.
- The PMOS's gamma in weak inversion at 0.13 um is 1.14, against 0.59 for the NMOS. The
  long-channel figure there is n/2, 0.69 for n = 1.39.

The passives per corner are read from the kit's cards at run time into the same file: rppd
260, 286 and 234 ohm/sq (res_typ, res_wcs, res_bcs) with tc1 170 ppm/K and tc2
0.4 ppm/K2, and cmim 1.5, 1.65 and 1.35 fF/um2 (cap_typ, cap_wcs, cap_bcs).
rppd's own capacitance to the substrate is not in the file, because it depends on w and l
only: kit.rppd_end_capacitance_f evaluates the subcircuit's a and p and res_rppd's ca and cp
(r3_cmc takes them per um2 and per um). For the block's RN (w 3 um, l 6.9 um) it gives
1.317 fF at each end, equal to an ngspice .ac of the subcircuit to four figures
(tests/test_kit.py holds it within 10%).

## At the design's VDS

The stacked stage's devices sit at |VDS| 0.25 to 0.3 V, where the 0.6 V fits are optimistic.
Each entry therefore carries four tables on the gds grid (rows gds_vds_v, columns gds_ic; VGS, `vgs_at_vds_v`, was added with the finer grid, because the design map sets VGS on it),
taken with source and body at 0 and the drain current at IC Ispec:

| key | unit | what |
|---|---|---|
| gm_over_id_at_vds_per_v | 1/V | gm/ID off the DC sweep at that VDS (equal to gm_over_gds times gds_over_id_per_v) |
| gamma_4ghz_at_vds | | S_id at 4 GHz over 4 k T gm, gate and source AC-grounded, gm from the same instance's .op |
| cgd_at_vds_f_per_m | F/m | gate current per width with the AC source on the drain, as CGD0 is found |
| cjd_area_f_per_m2, cjd_perimeter_f_per_m | F/m2, F/m | drain junction at \|VDB\| = 0.3 V = area ad + perimeter pd |

The gate voltage for each point is read off the sweep at that VDS, and the deck fails if the
.op's current is more than 2% from IC Ispec. The junction split comes from two off devices
on the same finger count: the drawn one and one with 1 um fingers. ad and pd are those the
kit's subcircuit gives PSP when the netlist leaves them out (src/semblance/kit.py reads the
odd and even finger branches of sg13g2_moslv_mod.lib). PSP's gate-edge junction, which
scales with W, is folded into the perimeter term, which is close enough for fingers of a
few um.

At tt and 0.13 um the NMOS's gm/ID at IC 3 is 11.97 /V at 0.3 V against 11.79 /V at 0.6 V,
and its gamma at 4 GHz is 0.80 against 0.84. The PMOS's gamma is 1.44 against 1.37.
Most of what the map missed in gamma is the line of eq. (18), not VDS: at 0.6 V the NMOS's
4 GHz line gives 0.70 at IC 3, 17% under the run's own 0.84.
The NMOS's Cgd per width at IC 3 is 0.450 fF/um at 0.3 V against 0.428 fF/um at 0.6 V
(CGD0, the mean over IC 0.01 to 30 at 0.6 V, is 0.425 fF/um).

tests/test_extraction_runs.py checks the tables on the block's devices, MN (45 um, 9
fingers) and MP (82.95 um, 15 fingers) at 0.13 um, tt, |VDS| 0.3 V and IC near 2.3. It
compares Cgd from the table plus the split junction against the .op's drain capacitance,
cdd + cgdol + cjd. That sum is the capacitance the drain sees with gate, source and body
held: cdd is PSP's intrinsic drain charge derivative, which holds the channel's Cgd, Csd
and Cbd. Our Cgd is only the gate's share, and Csd + Cbd is under 0.3% of the sum here.
Run on 2026-12-23 at commit f021ee2 (the probe of the test, IC 2.15 for both):

| device | table Cgd + junction (fF) | .op cdd + cgdol + cjd (fF) | 0.6 V map (fF) | table gamma, 4 GHz | .noise gamma, 4 GHz | .op gamma |
|---|---|---|---|---|---|---|
| MN | 29.89 (+0.7%) | 29.68 | 28.08 (-5.4%) | 0.786 | 0.787 | 0.772 |
| MP | 48.98 (-0.4%) | 49.19 | 45.98 (-6.5%) | 1.402 | 1.396 | 1.390 |

The test holds both within 3% and also checks that the 0.6 V figures (CGD0 plus Cjd per
width of the extraction's fingers, and the 4 GHz line of eq. 18) miss by more than that.
The .op gamma uses PSP's sid, which leaves out the part that rises with frequency.

## lambda_c at 0.13 um

lambda_c is fitted at every length, on a grid from 0 to 1 in steps of 0.02. Nothing holds it
at 0. At 0.13 um the NMOS's error rises with lambda_c from 0 on at tt, ff and ss_cold (2.79%
at 0, 2.83% at 0.02 and 3.75% at 0.1 at tt), because its gm/ID rises above the EKV curve
near IC 10, where velocity saturation would lower it. So the fit keeps 0 there and Ispec is
unchanged. The PMOS gains from it at every corner. From the DC sweeps of the run below:

| device | corner | lambda_c | Ispec/sq (uA) | n | RMS (%) | Ispec/sq at lambda_c = 0 (uA) | n at 0 | RMS at 0 (%) |
|---|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 0 | 0.595 | 1.389 | 2.79 | 0.595 | 1.389 | 2.79 |
| sg13_lv_pmos | tt | 0.14 | 0.322 | 1.402 | 0.99 | 0.257 | 1.380 | 2.48 |
| sg13_lv_nmos | ss | 0.12 | 0.704 | 1.228 | 1.88 | 0.587 | 1.211 | 2.22 |
| sg13_lv_pmos | ss | 0.22 | 0.428 | 1.315 | 1.02 | 0.285 | 1.274 | 3.69 |
| sg13_lv_nmos | ff | 0 | 0.470 | 1.522 | 4.35 | 0.470 | 1.522 | 4.35 |
| sg13_lv_pmos | ff | 0.10 | 0.276 | 1.536 | 1.50 | 0.241 | 1.524 | 2.17 |
| sg13_lv_nmos | ss_cold | 0 | 0.309 | 1.300 | 3.54 | 0.309 | 1.300 | 3.54 |
| sg13_lv_pmos | ss_cold | 0.14 | 0.200 | 1.322 | 2.14 | 0.161 | 1.304 | 3.46 |
| sg13_lv_nmos | ff_hot | 0.08 | 0.906 | 1.360 | 2.09 | 0.822 | 1.352 | 2.12 |
| sg13_lv_pmos | ff_hot | 0.18 | 0.593 | 1.460 | 1.18 | 0.432 | 1.425 | 2.77 |

The map's gm/ID at the design's VDS now comes from gm_over_id_at_vds_per_v, so the NMOS's
shape error at 0.6 V no longer reaches Gm there.

## The crossings

At the crossings the same devices run cold and slow or hot and fast. At 0.13 um:

| device | corner | Ispec/sq (uA) | n | lambda_c | VT0 (mV) | gm/ID RMS (%) | gm/gds (IC 3, 0.3 V) |
|---|---|---|---|---|---|---|---|
| sg13_lv_nmos | ss_cold (ss -40 C) | 0.309 | 1.300 | 0 | 506 | 3.5 | 16.1 |
| sg13_lv_nmos | ff_hot (ff 125 C) | 0.906 | 1.360 | 0.08 | 328 | 2.1 | 9.7 |
| sg13_lv_pmos | ss_cold | 0.200 | 1.322 | 0.14 | 529 | 2.1 | 12.8 |
| sg13_lv_pmos | ff_hot | 0.593 | 1.460 | 0.18 | 320 | 1.2 | 8.8 |

Cold and slow, VT0 is 72 mV (NMOS) and 96 mV (PMOS) above tt, which is the gate span that
the first-cut dividers cannot give (DR15). Hot and fast, VT0 is about 110 mV below tt and
Ispec per square 52% (NMOS) and 84% (PMOS) above, so held gates draw far more current
(DR16). At ff 125 C
the weak-inversion end of the fit lies below VGS = 0, so every sweep is now read from its
start at -0.2 V, from the last point where the current stops rising. This left every
figure of the three binding corners unchanged.

## Forward body bias

Each fit carries a table over VBS = 0 to 0.5 V forward (NMOS body above the source, PMOS
below) for the body-bias option of the design map (DR20). lambda_c is kept at its VBS = 0
value, because velocity saturation follows L and the lateral field, not the body; with it
fixed, each table costs one more deck and six quick fits. VT0 must fall at every step, or
the extraction fails. At 0.13 um:

| device | corner | VT0 at VBS 0 / 0.3 / 0.5 V (mV) | n at 0 / 0.5 V | Ispec/sq at 0 / 0.5 V (uA) | gmb/gm at 0 / 0.5 V |
|---|---|---|---|---|---|
| sg13_lv_nmos | tt | 434 / 404 / 380 | 1.389 / 1.498 | 0.595 / 0.763 | 0.113 / 0.177 |
| sg13_lv_nmos | ss_cold | 506 / 479 / 457 | 1.300 / 1.376 | 0.309 / 0.395 | 0.102 / 0.147 |
| sg13_lv_pmos | tt | 433 / 387 / 351 | 1.402 / 1.538 | 0.322 / 0.408 | 0.154 / 0.236 |
| sg13_lv_pmos | ss_cold | 529 / 486 / 453 | 1.322 / 1.409 | 0.200 / 0.236 | 0.139 / 0.194 |

The tool's VGS at a forward bias comes from these tables, interpolated linearly in VBS, in
eq. (13). tests/test_body_bias.py holds it to a kit .dc of the first point's devices at
ss -40 C with VBS = 0.34 V, within 10 mV at 0.2, 0.537 and 1 mA. With the committed file it
was 2.1 to 4.0 mV low for the NMOS and within 1.3 mV for the PMOS. The constant-n body term
(n - 1) VBS of the EKV model is not used: at 0.537 mA it gives 102 mV of relief for the
NMOS, where the kit gives 40 mV and the tables 39 mV (110 against 52 mV for the PMOS).

## Plots

Points are the ngspice figures, lines the fits, at 0.13 um (solid) and 1.0 um (dashed), one
colour a corner.

![gm n UT / ID against IC, and the fit's error](extraction/gm_id.png)

![Cgs per area against IC](extraction/cgs.png)

![gamma against IC at 1 GHz](extraction/gamma.png)

## Checks

The tests (`make test`) run these against the kit:

- the tool's VGS under forward body bias against a kit .dc at ss -40 C (above);

- a rerun at tt for 0.13 and 0.5 um against the committed file, each parameter within its
  own fit error (CI runs it with the tests);
- a hand calculation at the first point's bias (tt, 0.65 mA, |VDS| 0.6 V): ID and gm
  predicted from the file by eqs. (1), (2), (7) and (13), against a fresh .op. The NMOS
  misses by 4.8% on ID and 4.9% on gm, inside the 5% tolerance with little room; the PMOS by
  0.4% and 0.9%. The PMOS's parameters used for the NMOS miss by more than 5%;
- second simulations of the other figures at the same bias, from PSP's .op variables:
  Cgs (cgs + cgsol), Cgd (cgd + cgdol) and Cjd within 15%, gamma from sid within 25% (the
  NMOS's line of eq. 18 is 14% under the .op's 0.82 there), and gds/ID at 0.3 V from a
  50 mV step of the drain within 10%;
- a PMOS model put in the NMOS's deck fails the pair check (ratio 1.00);
- the tables over VDS and the drain junction on the block's devices (above).

One case is a listed miss (an expected failure in tests/test_extraction_runs.py): the PMOS's
own sweep with its signs flipped, read as the NMOS's and divided by the NMOS's squares,
passes every bound. At X = 0.5 the wider PMOS carries about the NMOS's current at equal
gate drive, and its n and VT0 at 0.13 um are within 1% of the NMOS's, so nothing in the fit
tells the two apart. The decks name the model and the sign of every source, so this needs a
file swapped by hand.
