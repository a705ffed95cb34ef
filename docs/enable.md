# Bias generator, start-up and enable

The stack's gates GN (MN) and GP (MP) come from a bias generator drawn from the kit's lv
devices and rppd resistors. A beta multiplier (MR1-MR4 with RREF, 6 kohm) sets a reference
of about 14 uA at tt. Its law holds gm R: the reference's gm follows 1/R of the rppd corner,
and so does the stack's through the replica. This is the law the design map picked
(held_gm_rppd, docs/design-map.md). MK copies twice the reference into a replica of the stack (MQN,
MQP, in the core's own wells BN and BP, with RQ as the load), scaled down from the core by
i_core / (2 I_ref). The error at DQP drives two pulls. MC1 pulls GN down from VDD through
RTOP, and MC2 with the mirror MM1, MM2 pushes GP up from VSS through RBOT. Both resistors are
3 kohm, so each gate sits I R_top from its rail, and both move together when the replica needs
a smaller span.

A clamp limits I R at hot corners. MSK feeds RK (48 kohm of rppd in five segments) into the
diode MKD, which sets a limit of (VDD - VGS) / RK, about 14.2 uA at tt. MLA copies the
reference and MLB the limit, the excess of the reference over the limit goes into MLD, and
MLE, MLF and MLG mirror it 2:1 into DQP. The replica therefore carries the lesser of twice
the reference and twice the limit. Each well gets its forward bias from a copy of the
reference (MWN into BN, MWP out of BP) through an rppd feed of about 27 kohm from X (RWN,
RWP), and each is held by its own 2 pF cap_cmim (CWN, CWP). The offset is 0.35 V at tt and
PTAT.

| device | role | W / L (um), fingers |
|---|---|---|
| MR1, MR2, MR3, MR4 | beta multiplier | 4/0.5, 16/0.5 x4, 8/0.5 x2, 8/0.5 x2 |
| RREF | reference resistor, 6 kohm | rppd 0.5 wide |
| MU1-MU4 | static start-up | 1/10 (weak pull-up), 4/0.5, 1/0.5, 1/0.13 |
| ME1, ME2 | reference cut with EN low | 1/0.13 |
| MQN, MQP, RQ | replica of the stack | core widths / ratio, RQ = R_load x ratio |
| MK, MST, MD | reference copy, standing current, error diode | 8/0.5 x2, 2.4/0.5, 2/0.5 |
| MC1, MC2, MM1, MM2 | the pulls on GN and GP | 10/0.5 x5, 10/0.5 x5, 4/0.5, 4/0.5 |
| MSK, RK, MKD | clamp's enable, limit resistor and diode | 2/0.13, 48 kohm rppd 0.5 wide (5 segments), 4/0.5 |
| MLA, MLB, MLD, MLE, MLF, MLG | clamp's copies and 2:1 excess mirror | 8/0.5 x2, 4/0.5, 4/0.5, 8/0.5 x2, 8/0.5 x2, 8/0.5 x2 |
| MWN, MWP | well offsets, the reference's copies | 8/0.5 x2, 4/0.5 |
| RWN, RWP, CWN, CWP | well feeds from X and well decaps | rppd 0.5 wide, 3 segments, about 27 kohm; cap_cmim 36.46 um square, 2 pF |
| MSWN, RTOP | GN's top switch and resistor | 20/0.13 x4, 3 kohm |
| RBOT, MSWP | GP's foot resistor and the enable switch | 3 kohm, 10/0.13 x2 |
| MPN, MPP | GN to VSS, GP to VDD with EN low | 1/0.13, 2/0.13 |
| MDN, MDP | gate decoupling (MOS capacitors) | 80/4 x8, 160/4 x16 |
| MI1N/P, MI2N/P | the two EN inverters (ENB, ENP) | 1/0.13, 2/0.13 |

The start-up is static. While the reference sits at its zero state, NR is low, so MU2 is
off and MU1 pulls SU up. MU3 then draws current out of PR and the reference starts. Once it
runs, NR rises, MU2 pulls SU down and MU3 turns off. Every .op lands on the running state in
this way, and so does every mismatch sample and a supply ramp with EN high. With EN low, ME1
and ME2 hold the reference at zero, MU4 holds SU low, both top switches open, MPN pulls GN
to VSS and MPP pulls GP to VDD. The block then draws leakage only.

The layout places the generator above row A, left of the core (docs/core-layout.md for
the core). Its NMOS lie on a ptap strip with the replica and resistors beside them, a channel
of Metal4 tracks holds one net each, and the PMOS sit under an ntap strip. Nets shared with
the rest of the block drop on Metal5 from their track, at least 1 um apart. In `signoff run signoff/uwb_lna.toml` of 2026-12-24 at
commit 4a952ec, with the clamp and the two wells drawn, DRC is clean, LVS matches and the
block's box is 25,232 um2 (22,284 um2 with the first generator), so the stretch area row
misses.

## Operating figures

Every figure in this table is from `signoff run signoff/uwb_lna.toml` of 2026-12-24 at
commit 4a952ec, after extraction, on attempt 4's point. The 30 mismatch samples at tt draw
686.6 to 839.7 uA, inside the i_core rows' band of 450 to 900 uA. Attempt 3's figures are in
doc/attempts.md.

| figure | tt | ss_hot | ff_cold | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|
| i_core_ua (power bench, stack and bias) | 768.9 | 735.2 | 822.5 | 851.6 | 694.7 |
| power (mW) | 0.923 | 0.882 | 0.987 | 1.022 | 0.834 |
| idd_off (uA) | 0.041 | 0.556 | 0.0066 | 0.556 | 0.0066 |
| S11 (dB) | -12.98 | -10.58 | -15.19 | -11.80 | -13.13 |
| least gain (dB) | 9.43 | 8.67 | 9.61 | 8.48 | 9.82 |
| t_on after the EN step (ns) | 40.75 | 43.00 | 35.25 | 37.50 | 40.75 |
| t_on_vdd_ramp (ns, from the ramp's start) | 114.25 | 114.75 | 108.75 | 110.50 | 112.50 |
| well_n_at_t_on_mv (BN - X) | -157.8 | -179.4 | -93.0 | -106.8 | -148.1 |
| well_p_at_t_on_mv (X - BP) | 458.1 | 467.7 | 401.5 | 456.4 | 411.1 |
| well_n_off_max_mv | 4.3 | 5.3 | 4.1 | 5.5 | 3.9 |
| well_p_off_max_mv | 13.6 | 12.2 | 14.8 | 16.2 | 11.3 |

The well figures were read from the enable bench's logs of that run
(build/signoff/uwb_lna/spec/enable/*/run.log). The supply ramp takes 100 ns, so the gain
settles 8.75 to 14.75 ns after VDD reaches 1.2 V. No row judges that figure. No well is
forward-biased by more than 16.2 mV while the stack is off on the ramp. The crossings are in
docs/crossings.md.

## Turn-on estimate

`make turn-on` (src/semblance/turn_on.py) estimates t_on at every corner of the request.
When EN rises, GP starts at VDD and GN at VSS. Until a gate nears its place, the replica is
far off and the loop holds its own pull off, so the gate runs towards the far rail through
its top resistor and switch. While the switch's saturation current I_sat is less than what
the resistor would pass, the gate slews at I_ch / C_dec. After that knee the loop settles it
with the time constant R_top C_dec. The time runs until the gate comes within the error that
costs 1 dB of least gain, which the design map gives with the other gate in place (about
50 mV at tt). So

    t_on = C_dec (V_start - V_knee) / I_sat + R_top C_dec ln(V_knee / (V_rest + V_band))

where the voltages are measured from the far rail, V_knee = min(V_start, I_sat R_top) and
V_rest is the gate's place. C_dec is the fitted gate capacitance per area at cint = 1 (channel
tied at both ends) at the longest extracted length, times the capacitor's area. I_sat is EKV
at VGS = VDD for the switch's own length. The reference's own start is left out. GP is the
later gate at every corner, because MDP is twice MDN, so MSWP is the named enable switch.

`make turn-on` of 2026-12-24 at commit a58f05b on attempt 4's point (R_top 3 kohm), against
the bench after extraction in the signoff run of 2026-12-24 at commit 4a952ec:

| corner | GN's time (ns) | GP's time, the estimate (ns) | bench after extraction (ns) | estimate / bench |
|---|---|---|---|---|
| tt | 19.65 | 48.55 | 40.75 | 1.19 |
| ss_hot | 19.22 | 48.34 | 43.00 | 1.12 |
| ff_cold | 18.13 | 43.47 | 35.25 | 1.23 |

The 3 kohm tops lengthen the R_top C_dec tail, and the bench went from 31.25 ns at tt on
attempt 3 to 40.75 ns here. Every corner stays under the row's 100 ns.

### The wells under forward body bias

On attempt 4's point each well is fed from X through its rppd feed (RWN for BN, RWP for BP)
and held by its own cap_cmim (CWN, CWP), so after EN rises a well charges towards its offset
with R_w C_w. The replica sits in the same wells, so the loop holds the stack's current while
they charge. With the current held, the stage model keeps the gain within 1 dB of its settled
value even with both wells still at X, so the share of the offset the gain needs is 0 at every
corner and the wells add nothing to t_on in the estimate. The estimate is the gates' alone.
`make turn-on` prints the wells for reference:

| corner | R_w (kohm) | C_w (pF) | R_w C_w (ns) | V_off (mV) | share needed |
|---|---|---|---|---|---|
| tt | 26.99 | 2.04 | 55.0 | 350.0 | 0 |
| ss_hot | 30.30 | 2.24 | 67.8 | 464.3 | 0 |
| ff_cold | 24.06 | 1.83 | 44.1 | 271.9 | 0 |

DR23's premise, with the gates held in place while the wells charge, does not describe the
transient. With EN low X sits near VSS and the wells with it, and after EN rises the wells lag
X through their feeds. On the earlier pick's schematic (benches/enable.sp, 2026-12-24, branch
turnon over b67b568) X sat at 58 mV at tt with EN low, and X - BP peaked at 508 mV about 21 ns
after the edge. After extraction at t_on, BN is still 93 to 179 mV reverse-biased against X
and BP is 402 to 468 mV under X, past its settled forward bias (the table above), while the loop has already moved GN and GP
to make up for it.

tests/test_turn_on.py holds the formula to hand cases and holds two second figures. A kit
.ac of the two capacitors gives 7.83 pF (MDP) and 4.02 pF (MDN), against the estimate's
8.29 and 3.34 pF, and the test allows 20%. The enable bench's EN step on the schematic of
designs/pick.op.toml must lie within 1.5 times the estimate either way at tt, ss_hot and
ff_cold, which catches a factor of 2. The file passed (41 tests) on 2026-12-24 at commit
a58f05b.

## The enable bench

benches/enable.sp first runs an .op (printing i_core_ua) and a one-point .ac at 4 GHz with EN
high, which gives the settled gain G_ac. A transient then steps EN from 0 to VDD at 10 ns
with a 1 mV, 4 GHz tone on the port. The envelope is the half swing of v(out) in each 250 ps
period, after each period's straight-line drift is taken out, because the bias settling moves
OUT by about as much as the tone does in one period. t_on_ns runs from the edge to the end of
the period after the last one outside G_ac +/- 1 dB. A run whose gain never enters the band,
ends outside it, or is already in it before the edge prints no figure, so the row fails (a
dead bias voids the run). A second transient ramps VDD and EN together from 0 over 100 ns and
gives t_on_vdd_ramp_ns from the ramp's start.

The bench also reads the wells on the block's nets X, BN and BP. After the EN step it prints
well_n_at_t_on_mv (BN - X) and well_p_at_t_on_mv (X - BP) at the end of the period that sets
t_on, and it prints nothing for them when there is no t_on. On the ramp it prints the greatest
forward bias of each well while the stack is off (well_n_off_max_mv, well_p_off_max_mv). The
stack counts as off until the drop across its load (VDD - OUT) first reaches 10% of its
settled drop from the .op. We use the load's drop rather than the supply current because the
supply current passes 10% of its settled value while the generator charges the gates'
decoupling, before the stack conducts (about 225 uA at 50 ns on the ramp at tt, with a drop of
7 mV). A stack already on at the start, one that never reaches 10%, or one with no settled
drop prints no off figures. A negative figure is a reverse-biased well and is printed as such.

signoff's extraction names each net as the schematic does wherever LVS matches, and keeps one
piece of every net under its bare name so that a bench can probe it (in the extraction of
2026-12-23, `x` is such a piece beside `x__a_20785_8155t8` and the others). So v(xdut.bn),
v(xdut.bp) and v(xdut.x) are found on both netlists. A netlist without these nets stops the
run with ngspice's "no such vector", which voids every figure of the run. The same happens to
a layout whose LVS fails, unless the top cell carries text labels BN, BP and X on those nets.

On the earlier pick's schematic (R_top 2 kohm, no clamp) the figures were as below, from the
run of 2026-12-24 on branch turnon over b67b568 and the same again from `signoff sim signoff/uwb_lna.toml enable --schematic` on the netlist of `make
netlist OP=designs/pick.op.toml`. That command also runs the two crossings, where well_p_off_max_mv
is 22.0 mV (ss_hot_bcs) and 11.7 mV (ff_cold_wcs).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| t_on_ns | 27.25 | 28.75 | 24.00 |
| well_n_at_t_on_mv | -235.3 | -256.8 | -85.3 |
| well_p_at_t_on_mv | 478.7 | 485.9 | 354.6 |
| t_on_vdd_ramp_ns | 104.75 | 105.00 | 101.25 |
| well_n_off_max_mv | 2.9 | 3.5 | 2.7 |
| well_p_off_max_mv | 14.0 | 16.1 | 16.6 |

So no well is forward-biased by more than 22 mV while the stack is off on the ramp. Each transient is 300 ns at a 10 ps step, a
count of 30,000 steps and 1,200 periods. tests/test_enable_bench.py runs the deck on
behavioural stand-ins in tests/cases/ (an RC settle, a final gain 0.95 and 1.05 dB off, a
late relapse, a supply ramp, a dead bias, a gain that EN does not switch, an undriven output,
a garbled and a missing netlist). Its well cases are a well charging through 50 ns, a ramp
whose BN steps up 0.5 ns either side of the stack's 10% point, an early and a late peak of BP
in both orders, a stack with no off state or none that ends, and a netlist without the well
nets.

## The enable-shrunk fault

tests/faults/enable_shrunk.patch draws MSWP at 0.3 um by 0.5 um in place of 10 um by 0.13 um,
in the netlist writer and so in the layout. Before signoff ran it, `make turn-on` on the
patched tree predicted 108.74 ns at tt, 175.82 ns at ss_hot and 73.89 ns at ff_cold. The
fault's run in `signoff run` of 2026-12-23 measured 123.75, 188.75 and 85.75 ns, so the enable
row fails at tt and ss_hot and the fault is caught. On the pick's point, `make turn-on OP=designs/pick.op.toml` on the patched tree of
2026-12-24 (branch turnon over b67b568) predicts 102.52 ns at tt, 173.73 ns at ss_hot and
69.39 ns at ff_cold, all set by GP, since the wells' times (38.13, 65.00 and 18.55 ns) do not
change. The enable bench on the patched pick's schematic in the same session gives 102.00,
144.00 and 73.00 ns, so the row fails at tt and ss_hot there too. At tt the margin is only
2 ns. A narrower switch (0.15 um) cannot be
drawn, because its drain landing would not fit between its gate and source bars, and the
layout generator refuses it with that message.

## Gate networks

At 3-5 GHz each core gate sees the generator, not an AC ground. GN is held by the decap MDN,
RTOP and the loop's pull MC1, and GP by MDP, RBOT and MM2. `make gate-networks`
(src/semblance/gate_network.py, deck studies/gate_networks/gate_networks.sp) runs every corner
of designs/uwb_tag.toml on the block's schematic and writes params/gate_networks.toml, which
the design map reads through z_gn_ohm() and z_gp_ohm(). In the deck's copy of the netlist MN
and MP take their gates from VCVS copies of GN and GP, so they keep their bias but do not load
the gate under test. A 1 A AC current into GN (then GP) gives the impedance over 1-6 GHz in
26 points, and `.noise` on the same node gives the open-circuit noise at 4 GHz. Every corner
is run twice, once as the schematic is written and once with MDN and MDP in the kit's
rfmode=1 (PSP's NQS channel and its gate resistance).

params/gate_networks.toml now holds attempt 4's point (made by `make gate-networks` on
2026-12-24 and committed at 4a952ec). At tt it gives Z_GN 0.077 - j9.89 ohm, Z_GP 0.010 - j5.08
ohm and a stack current of 597.8 uA, 1.088 times the design's 549.4 uA, and at ff_hot 773.0 uA.
The table and the paragraphs below are from the third layout's point (Wn 45 um, R 620 ohm,
AC-grounded body).

The figures below are from `make gate-networks` of 2026-12-23 at commit 013f96d (3.5 s for
seven corners, two runs each). Impedances are at 4 GHz, noise is the open-circuit density.

| corner | Z_GN (ohm) | Z_GN, rfmode=1 (ohm) | noise on GN, schematic and rfmode=1 (nV/rtHz) | Z_GP (ohm) | I_stack (uA) | I_stack / 471 uA |
|---|---|---|---|---|---|---|
| tt | 0.093 - j9.86 | 47.7 - j12.5 | 0.289, 0.930 | 0.015 - j5.08 | 498.5 | 1.058 |
| ss_hot | 0.092 - j10.36 | 51.3 - j16.4 | 0.320, 1.132 | 0.014 - j5.30 | 503.3 | 1.068 |
| ff_cold | 0.095 - j9.41 | 45.2 - j10.5 | 0.245, 0.789 | 0.015 - j4.89 | 537.7 | 1.141 |
| ss_cold | 0.089 - j10.07 | 45.6 - j11.3 | 0.250, 0.783 | 0.014 - j5.16 | 289.8 | 0.615 |
| ff_hot | 0.097 - j9.69 | 50.5 - j15.4 | 0.309, 1.128 | 0.015 - j5.02 | 773.8 | 1.642 |
| ss_hot_res_bcs | 0.100 - j10.34 | 51.0 - j16.1 | 0.321, 1.127 | 0.017 - j5.30 | 594.2 | 1.261 |
| ff_cold_res_wcs | 0.088 - j9.42 | 45.4 - j10.6 | 0.245, 0.791 | 0.013 - j4.89 | 450.2 | 0.955 |

On the schematic as written the decaps are quasi-static PSP, so each gate sees a near-ideal
capacitor (4.0 pF on GN, 7.8 pF on GP) with well under 1 ohm in series. The noise is another
matter: MDN's induced gate noise (PSP's igig row) gives 0.289 nV/rtHz on GN at tt, which is
54 times 4kT Re(Z_GN), because the quasi-static model carries that noise without the channel
resistance that goes with it (115 times on GP). With rfmode=1 the network is close to thermal
(v^2 / 4kT Re(Z) is 1.09 on GN and 1.37 on GP at tt), and Re(Z_GN) is 47.7 ohm. About 40 ohm of
that is the rf model's fixed gate resistance rgo. A one-off ngspice run of a lone MDN at tt
(2026-12-23, not kept in the tree) shows it whatever the finger count: 49.2 ohm at 8 fingers,
49.3 at 16 and 53.1 at one. The benches and signoff use rfmode=0,
so the map should take the schematic's keys to match them and the _nqs keys as the bound on
what the silicon may add.

As a hand check, MDN as a MOS capacitor at tt is Cox W L = 4.93 pF (the kit's toxo of
2.2404 nm, epsilon 3.9, drawn 80 um by 4 um) in series with R_ch / 12 = 12.0 ohm, where R_ch is
1/gds of MDN at VDS = 0 from the same .op (144 ohm). That gives 12.0 - j8.07 ohm at 4 GHz. The
schematic's reactance is 1.22 times the hand figure and tests/test_gate_network.py holds it
within 35%. The schematic's resistance (0.093 ohm) misses R_ch / 12 by two orders and stays in
the tests as a listed miss. Note that at 4 GHz the channel's omega R_ch C is about 14, so the
R_ch / 12 limit is only approximate (the exact distributed line gives 11.2 - j12.6 ohm by hand with
the .op's Cgg of 3.95 pF), which the rfmode=1 reactance of -j12.5 ohm follows.

The generator sets 498.5 uA in the stack at tt against the design's 471 uA. Two steps make
it. The replica carries 2 x 13.49 uA rather than 2 x 13.86 uA, which scaled by the replica ratio
(17.0) is 458.6 uA. The core then runs 8.7% above its replica, because MQN is a single 2.65 um
finger against MN's nine 5 um fingers. A device of MQN's size at MN's own voltages carries only
418.5 uA scaled, so MQN needs more VGS, XQ sits 4.4 mV below X, and MP gets more VSG than MQP
(MP's VSD is also 31 mV larger, 0.286 V against 0.255 V). A device of MQP's size at MP's
voltages reproduces the stack current within 0.4% at every corner, so the P side's scaling is
exact and the error lies in the N replica's geometry and in the voltages it leaves on MP.
params/gate_networks.toml keeps i_stack_a and these figures per corner.

The error is not the same at other points. `make generator-current` runs the schematic's
.op over 36 points around the block's (IC 1.3 to 3.0, R 400 to 700 ohm, Wn 35 to 70 um) at
every corner (params/generator_current.toml, 27.4 s with 2 workers on 2026-12-23). At tt the
stack draws 0.77 to 1.30 times the current the generator's law asks for: the replica's MQP
sits at the loop's node, so its VSD does not follow X - I R, and the replica's fingers are
sized by the current density. At the map's pick (Wn 70 um, R 450 ohm) MP's VSD is 0.336 V
against MQP's 0.236 V. The design map fits this error per corner (docs/design-map.md).
