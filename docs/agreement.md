# Agreement of the tool with ngspice

`make agreement` (`semblance agreement`, src/semblance/agreement.py) checks that the stage
model (src/semblance/model.py, the same one the design map evaluates) describes the netlist the
tool writes. It writes the netlist of the block's point (designs/uwb_lna.op.toml), runs
benches/agreement.sp once at tt 27 C in build/agreement (one .op, three .ac runs, one ngspice
thread) and compares six figures with the model at the same point. The model runs under the
bias law of the point's generator with the generator's gate networks and stack current
(params/gate_networks.toml) and with no wiring allowances, because the schematic has no
wiring. The command exits 1 when any figure is outside its tolerance, and a missing ngspice
line, a nan or an ngspice error stops it with a message.

## What is compared

X is driven through C_1 by a 1 A AC current into RFIN, so the impedance at X is V(X) over
the current in C_1. Rin is its real part. The mid-band figures are taken at 500 MHz, well
above the well decap's corner (32 MHz) and well below the output pole.

| figure | ngspice | tolerance |
|---|---|---|
| gm_n_s, gm_p_s | the gm of MN and MP from .op | 5% |
| r_in_low_ohm | Re Z(X) at 500 MHz | 5% |
| r_in_rf_ohm | Re Z(X) at 4 GHz | 5% |
| av_db | V(OUT)/V(X) at 500 MHz | 0.3 dB |
| f_high_hz | where V(OUT)/V(X) falls 3 dB under its 500 MHz value | 10% |

The model takes Rin, Av and f_high from the same nodal solve the map uses, f_high on a sweep
of 100 points a decade. The stack current, X and both gate-source voltages are printed beside,
not compared. The report also prints the R << ro forms of eqs. (37) and (40) (Rin = 1/Gm,
Av = Gm R) beside the model's figures.

## Result at the block's point

Run of 2026-12-23 at commit 73d5ef8 (`make agreement`, about 1 s):

| figure | predicted | ngspice | ratio or difference |
|---|---|---|---|
| gm_n_s | 6.393 mS | 6.384 mS | 0.999 |
| gm_p_s | 5.855 mS | 5.843 mS | 0.998 |
| r_in_low_ohm | 88.34 ohm | 88.82 ohm | 1.005 |
| r_in_rf_ohm | 72.46 ohm | 72.81 ohm | 1.005 |
| av_db | 10.75 dB | 10.70 dB | -0.05 dB |
| f_high_hz | 6.63 GHz | 6.77 GHz | 1.021 |
| stack current (shown) | 499.5 uA | 498.5 uA | 0.998 |

Every figure passes with most of its tolerance to spare. The stack current comes from the
fit of the generator's error on the grid of params/generator_current.toml, which holds this
point among others (docs/design-map.md). The map's
earlier closed forms, with the fits at VDS 0.6 V, missed Gm by 6-10% and Av by 0.58 dB here
(run at commit f58d66b, under the earlier 15% and 1 dB tolerances). The R << ro
forms fail the same run: 1/Gm gives 72.2 ohm for Rin (ngspice 23% higher) and Gm R gives
12.66 dB for Av (1.95 dB too high).

## The table1-swap fault

tests/faults/table1_swap.patch exchanges Ispec per square of the NMOS and the PMOS of every
corner and L as src/semblance/ekv.py reads them (at tt, L = 0.13 um: 594.5 and 322.5 nA).
The prediction with the swapped parameters comes from agreement.predict
(tests/test_agreement.py holds it): the predicted gm of MN falls to 0.817 of its right value
and that of MP rises to 1.235. Rin moves by 2.5%, f_high by 7.8% and Av by 0.24 dB, each
inside its own tolerance, so only the two Gm lines catch the fault. A copy of the tree with
the patch applied gave `agreement: FAIL: gm_n_s, gm_p_s outside tolerance` on 2026-12-23 at
commit 49daa7d, the line signoff's faults check expects.

## Tests

tests/test_agreement.py runs each tolerance just past its limit in both signs, a missing or
nan figure on either side, a missing ngspice line, a netlist without MP, the review's DR1
case with the full and the short forms, the tool's point against ngspice, and a netlist with
NMOS and PMOS swapped. In the last case the stack carries 0.3 uA, the gain from X to OUT
never reaches a 3 dB fall, and the check stops on the failed f_high measurement.
