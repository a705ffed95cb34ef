# Agreement of the tool with ngspice

`make agreement` (`semblance agreement`, src/semblance/agreement.py) checks that the design
map's equations describe the netlist the tool writes. It writes the netlist of the block's
point (designs/uwb_lna.op.toml), runs benches/agreement.sp once at tt 27 C in build/agreement
(one .op, three .ac runs, one ngspice thread) and compares six figures with the map's
prediction at the same point. The prediction is the map's evaluation at tt with the gates
held where the point's dividers put them and with no wiring allowances, because the
schematic has no wiring. The command exits 1 when any figure is outside its tolerance, and
a missing ngspice line, a nan or an ngspice error stops it with a message.

## What is compared

X is driven through C_1 by a 1 A AC current into RFIN, so the impedance at X is V(X) over
the current in C_1. Rin is its real part. The mid-band figures are taken at 500 MHz, well
above the well decap's corner (32 MHz) and well below the output pole.

| figure | ngspice | tolerance |
|---|---|---|
| gm_n_s, gm_p_s | the gm of MN and MP from .op | 15% |
| r_in_low_ohm | Re Z(X) at 500 MHz | 15% |
| r_in_rf_ohm | Re Z(X) at 4 GHz, against Re of Rin in parallel with C_X | 15% |
| av_db | V(OUT)/V(X) at 500 MHz | 1.0 dB |
| f_high_hz | where V(OUT)/V(X) falls 3 dB under its 500 MHz value | 20% |

The stack current, X and both gate-source voltages are printed beside, not compared. The
VGS comparison within 10 mV (DR20) belongs to points with forward-biased wells, which the
generators cannot draw yet. The report also prints the R << ro forms of eqs. (37) and (40)
(Rin = 1/Gm, Av = Gm R) beside the full forms the map uses.

## Result at the block's point

Run of 2026-12-23 at commit f58d66b (`make agreement`, about 1 s):

| figure | predicted | ngspice | ratio or difference |
|---|---|---|---|
| gm_n_s | 6.659 mS | 6.261 mS | 0.940 |
| gm_p_s | 6.316 mS | 5.702 mS | 0.903 |
| r_in_low_ohm | 84.09 ohm | 88.49 ohm | 1.052 |
| r_in_rf_ohm | 79.63 ohm | 75.71 ohm | 0.951 |
| av_db | 10.75 dB | 10.17 dB | -0.58 dB |
| f_high_hz | 8.52 GHz | 7.73 GHz | 0.908 |
| stack current (shown) | 552 uA | 511 uA | 0.926 |

Every figure passes. ngspice gives 6-10% less Gm than the map and 7% less current, so the
map's held-gate solution sets the current 8% high at this point. Av uses up 0.58 of its
1.0 dB. The R << ro forms would fail the same run: 1/Gm gives 68.1 ohm for Rin (ngspice is
30% higher) and Gm R gives 12.59 dB for Av (2.42 dB too high). This is DR1's finding again
on the tool's own point, so the full forms are needed to pass on a correct netlist.

## The table1-swap fault

tests/faults/table1_swap.patch exchanges Ispec per square of the NMOS and the PMOS of every
corner and L as src/semblance/ekv.py reads them (at tt, L = 0.13 um: 594.5 and 322.5 nA).
Before it was run, the prediction at the block's point with the swapped parameters was
made with agreement.predict (tests/test_agreement.py holds it). The NMOS then looks 1.84
times weaker and the PMOS 1.84 times stronger, so the predicted gm of MN falls to 0.784 of
its right value and that of MP rises to 1.199. Against ngspice the ratios become 1.187 and
0.760, both outside 15%. Rin, Av and f_high move by less than 2%, because the sum of the
two Gm hardly changes, so only the two Gm lines can catch this fault.

Signoff's faults check applies the patch to a copy and runs `make agreement`. In the run of
2026-12-23 on the second layout (docs/second-layout.md) it failed as predicted and printed
`agreement: FAIL: gm_n_s, gm_p_s outside tolerance`. The fault is caught by 3.7 points over
the limit on MN's Gm. A smaller Ispec ratio between the two types would slip past. The
reference paper's 65 nm devices differ by a factor near 3, this kit's by 1.84.

## Tests

tests/test_agreement.py runs each tolerance just past its limit in both signs, a missing or
nan figure on either side, a missing ngspice line, a netlist without MP, the review's DR1
case with the full and the short forms, the tool's point against ngspice, and a netlist with
NMOS and PMOS swapped. In the last case the stack carries 0.3 uA, the gain from X to OUT
never reaches a 3 dB fall, and the check stops on the failed f_high measurement.
