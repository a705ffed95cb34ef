# Bias generator, start-up and enable

The stack's gates GN (MN) and GP (MP) come from a bias generator drawn from the kit's lv
devices and rppd resistors. A beta multiplier (MR1-MR4 with RREF, 6 kohm) sets a reference
of about 14 uA at tt. Its law holds gm R: the reference's gm follows 1/R of the rppd corner,
and so does the stack's through the replica. This is the law the design map picked
(held_gm_rppd, docs/design-map.md). MK copies twice the reference into a replica of the stack (MQN,
MQP, in wells of their own on their X, with RQ as the load), scaled down from the core by
i_core / (2 I_ref). The error at DQP drives two pulls. MC1 pulls GN down from VDD through
RTOP, and MC2 with the mirror MM1, MM2 pushes GP up from VSS through RBOT. Both resistors are
2 kohm, so each gate sits I R_top from its rail, and both move together when the replica needs
a smaller span.

| device | role | W / L (um), fingers |
|---|---|---|
| MR1, MR2, MR3, MR4 | beta multiplier | 4/0.5, 16/0.5 x4, 8/0.5 x2, 8/0.5 x2 |
| RREF | reference resistor, 6 kohm | rppd 0.5 wide |
| MU1-MU4 | static start-up | 1/10 (weak pull-up), 4/0.5, 1/0.5, 1/0.13 |
| ME1, ME2 | reference cut with EN low | 1/0.13 |
| MQN, MQP, RQ | replica of the stack | core widths / ratio, RQ = R_load x ratio |
| MK, MST, MD | reference copy, standing current, error diode | 8/0.5 x2, 2.4/0.5, 2/0.5 |
| MC1, MC2, MM1, MM2 | the pulls on GN and GP | 10/0.5 x5, 10/0.5 x5, 4/0.5, 4/0.5 |
| MSWN, RTOP | GN's top switch and resistor | 20/0.13 x4, 2 kohm |
| RBOT, MSWP | GP's foot resistor and the enable switch | 2 kohm, 10/0.13 x2 |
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
the rest of the block drop on Metal5 from their track, at least 1 um apart. DRC and LVS are
clean in `signoff run signoff/uwb_lna.toml` of 2026-12-23. The block's box grew from
13,168 um2 to 22,284 um2, so the stretch area row misses by more than before.

## Operating figures

Every figure in this table is from `signoff run signoff/uwb_lna.toml` of 2026-12-23 (the
run that closed this change), after extraction. The 30 mismatch samples at tt draw 583 to
665 uA, inside the i_core rows' band of 450 to 900 uA. The divider column is that run's figure for the first-cut dividers on the
previous views (signoff/pending before this change).

| figure | tt | ss_hot | ff_cold | first-cut dividers |
|---|---|---|---|---|
| i_core_ua (power bench, stack and bias) | 622 | 610 | 700 | |
| power (mW) | 0.746 | 0.732 | 0.840 | 0.691 / 0.629 / 0.881 |
| idd_off (uA) | 0.011 | 0.139 | 0.002 | at most 0.14 |
| S11 (dB) | -10.73 | -9.11 | -12.62 | -10.77 / -8.82 / -13.62 |
| least gain (dB) | 9.33 | 8.87 | 9.65 | 9.40 / 8.80 / 9.99 |
| t_on after the EN step (ns) | 31.25 | 33.75 | 26.75 | not measured |
| t_on_vdd_ramp (ns, from the ramp's start) | 107.75 | 109.5 | 103.75 | not measured |

The supply ramp takes 100 ns, so the gain settles 3.75 to 9.5 ns after VDD reaches 1.2 V.
No row judges that figure. The crossings are in docs/crossings.md, where at ss -40 C the
gates rest on their rails and at ff 125 C both core devices sit under VDsat.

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

| corner | t_on estimate (ns) | bench after extraction (ns) | estimate / bench |
|---|---|---|---|
| tt | 38.91 | 31.25 | 1.25 |
| ss_hot | 44.87 | 33.75 | 1.33 |
| ff_cold | 32.54 | 26.75 | 1.22 |

tests/test_turn_on.py holds the formula to hand cases and holds two second figures. A kit
.ac of the two capacitors gives 7.83 pF (MDP) and 4.02 pF (MDN), against the estimate's
8.29 and 3.34 pF, and the test allows 20%. The enable bench's EN step on the schematic at
tt (29.25 ns in the run of 2026-12-23) must lie within 1.5 times the estimate either way, which
catches a factor of 2.

## The enable bench

benches/enable.sp first runs an .op (printing i_core_ua) and a one-point .ac at 4 GHz with EN
high, which gives the settled gain G_ac. A transient then steps EN from 0 to VDD at 10 ns
with a 1 mV, 4 GHz tone on the port. The envelope is the half swing of v(out) in each 250 ps
period, after each period's straight-line drift is taken out, because the bias settling moves
OUT by about as much as the tone does in one period. t_on_ns runs from the edge to the end of
the period after the last one outside G_ac +/- 1 dB. A run whose gain never enters the band,
ends outside it, or is already in it before the edge prints no figure, so the row fails (a
dead bias voids the run). A second transient ramps VDD and EN together from 0 over 100 ns and
gives t_on_vdd_ramp_ns from the ramp's start. Each transient is 300 ns at a 10 ps step, a
count of 30,000 steps and 1,200 periods. tests/test_enable_bench.py runs the deck on
behavioural stand-ins in tests/cases/ (an RC settle, a final gain 0.95 and 1.05 dB off, a
late relapse, a supply ramp, a dead bias, a gain that EN does not switch, an undriven output,
a garbled and a missing netlist).

## The enable-shrunk fault

tests/faults/enable_shrunk.patch draws MSWP at 0.3 um by 0.5 um in place of 10 um by 0.13 um,
in the netlist writer and so in the layout. Before signoff ran it, `make turn-on` on the
patched tree predicted 108.74 ns at tt, 175.82 ns at ss_hot and 73.89 ns at ff_cold. The
fault's run in `signoff run` of 2026-12-23 measured 123.75, 188.75 and 85.75 ns, so the enable
row fails at tt and ss_hot and the fault is caught. A narrower switch (0.15 um) cannot be
drawn, because its drain landing would not fit between its gate and source bars, and the
layout generator refuses it with that message.
