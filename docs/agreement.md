# Agreement of the tool with ngspice

`make agreement` (`semblance agreement`, src/semblance/agreement.py) checks that the stage
model (src/semblance/model.py, the same one the design map evaluates) describes the netlist the
tool writes. It writes the netlist of the block's point (designs/uwb_lna.op.toml), runs
benches/agreement.sp once at tt 27 C in build/agreement (one .op, three .ac runs, one ngspice
thread) and compares eight figures with the model at the same point. The model runs under the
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
| vgs_n_v, vsg_p_v | each device's gate-source voltage from .op, at its own body bias | 10 mV (DR20) |

The model takes Rin, Av and f_high from the same nodal solve the map uses, f_high on a sweep
of 100 points a decade. The stack current and X are printed beside, not compared. The report also prints the R << ro forms of eqs. (37) and (40) (Rin = 1/Gm,
Av = Gm R) beside the model's figures.

## Result at the block's point

Run of 2026-12-24 at commit a58f05b (`make agreement`) on attempt 4's point, with both wells
forward-biased. The last column is ngspice over the prediction, or ngspice minus it:

| figure | predicted | ngspice | ratio or difference |
|---|---|---|---|
| gm_n_s | 7.321 mS | 7.316 mS | 0.999 |
| gm_p_s | 6.544 mS | 6.582 mS | 1.006 |
| r_in_low_ohm | 74.66 ohm | 75.14 ohm | 1.007 |
| r_in_rf_ohm | 63.73 ohm | 62.80 ohm | 0.985 |
| av_db | 11.19 dB | 11.12 dB | -0.07 dB |
| f_high_hz | 7.18 GHz | 7.12 GHz | 0.992 |
| vgs_n_v | 0.515 V | 0.512 V | -2.9 mV |
| vsg_p_v | 0.500 V | 0.501 V | +0.6 mV |
| stack current (shown) | 598.1 uA | 597.8 uA | 0.999 |
| X (shown) | 0.593 V | 0.583 V | |

Every figure passes with most of its tolerance to spare. The stack current comes from the
fit of the generator's error on the grid of params/generator_current_fbb.toml
(docs/design-map.md). The map's earlier closed forms, with the fits at VDS 0.6 V, missed Gm by
6-10% and Av by 0.58 dB at the third layout's point (run at commit f58d66b). The R << ro forms
fail this run: 1/Gm gives 61.5 ohm for Rin (ngspice 22% higher) and Gm R gives 12.85 dB for Av
(1.73 dB too high).

## The table1-swap fault

tests/faults/table1_swap.patch exchanges Ispec per square of the NMOS and the PMOS of every
corner and L as src/semblance/ekv.py reads them (at tt, L = 0.13 um: 594.5 and 322.5 nA).
A copy of the tree at commit a58f05b with the patch applied gave, with `make agreement` on
2026-12-24:

| figure | predicted | ngspice | ratio or difference |
|---|---|---|---|
| gm_n_s | 5.903 mS | 7.316 mS | 1.239 |
| gm_p_s | 8.215 mS | 6.582 mS | 0.801 |
| av_db | 10.80 dB | 11.12 dB | +0.32 dB |
| f_high_hz | 8.02 GHz | 7.12 GHz | 0.888 |

So the tool predicts Gm at 0.81 and 1.25 times ngspice's, Av 0.32 dB low and f_high 13% high,
while Rin (1.034 and 1.006) and each VGS stay inside their tolerances. The run ends with
`agreement: FAIL: gm_n_s, gm_p_s, av_db, f_high_hz outside tolerance`, the line signoff's
faults check expects. Note that Av fails by only 0.02 dB over its 0.3 dB tolerance, so the
two Gm lines remain the fault's firm catch.

## Tests

tests/test_agreement.py runs each tolerance just past its limit in both signs (each VGS's
10 mV among them), a missing or
nan figure on either side, a missing ngspice line, a netlist without MP, the review's DR1
case with the full and the short forms, the tool's point against ngspice, and a netlist with
NMOS and PMOS swapped. In the last case the stack carries 0.3 uA, the gain from X to OUT
never reaches a 3 dB fall, and the check stops on the failed f_high measurement.
