# Planted faults and the layout checks

Each fault is a patch in tests/faults/ and a `[[fault]]` entry in signoff/uwb_lna.toml.
Signoff applies the patch to a copy of the project, rebuilds what the entry names, and must
see the named item fail where it passed before. Each patch opens with lines that call it a
deliberate test bug. In `signoff run signoff/uwb_lna.toml` of 2026-12-23 on the views with
the bias generator, all five were caught:

| fault | patch | judged by | result |
|---|---|---|---|
| table1-swap | Ispec per square exchanged between NMOS and PMOS where the tool reads its parameters | `make agreement` prints `agreement: FAIL: gm_n_s, gm_p_s, av_db, f_high_hz outside tolerance` (attempt 4's point, 2026-12-24) | caught (docs/agreement.md) |
| out-short-vdd | the layout generator draws Metal1 over RN from its OUT head to its VDD head | lvs | caught: "the ports OUT and VDD are shorted" |
| metal-spacing | the GN track is drawn 0.1 um from the VSS rail, both Metal2, under M2.b's 0.21 um | drc | caught: M2.b |
| input-nmos-halved | the netlist writer, and so the layout, draw the core MN alone with 4 of its 9 fingers | spec:s11_mismatch | caught: S11 from -8.80 to -7.49 dB over the 30 samples at tt |
| enable-shrunk | the netlist writer, and so the layout, draw the enable switch MSWP at 0.3 um by 0.5 um | spec:enable | caught: t_on 123.75, 188.75 and 85.75 ns at tt, ss_hot and ff_cold |

The four generator-side faults rebuild the views in their copy (`build = "make views"`).
The faults check took 352 s in that run. Most of it is enable-shrunk, whose three enable
runs on the extracted netlist go one after the other (about 2 minutes each).

## input-nmos-halved

Halving MN alone leaves the generator's replica as it is, so the gates stay where the replica
holds them, the stack current falls and Rin rises. Before the fault was run, `make
study-halved` (studies/faults/halved.py) predicted its effect at the built point by the
design map's equations, with the wiring allowances and the map's residuals, gates held:

| corner | S11 built | S11 with MN halved | current built | current with MN halved |
|---|---|---|---|---|
| tt | -10.18 dB | -7.14 dB | 471 uA | 331 uA |
| ss_hot | -8.72 dB | -6.72 dB | 482 uA | 343 uA |
| ff_cold | -12.52 dB | -8.49 dB | 499 uA | 345 uA |

Rin goes from 87 to 115 ohm at tt, so the S11 row fails at all three corners. The extracted
run gave -8.80 to -7.49 dB over the samples at tt. The prediction's built figure at tt is
0.55 dB worse than the extracted -10.73 dB, because the map's residuals are still the
dividers' (docs/design-map.md), and the faulted samples lie 0.35 to 1.66 dB better than the
prediction for the nominal. The
specification names spec:s11 as the item that must catch this fault. That item already
fails at ss_hot without the fault (uwb_lna:spec:s11), and signoff refuses such an item with
"spec:s11 fails without the fault too, so it can catch nothing". The entry therefore names
the same row over the mismatch samples at tt, which passes without the fault. It moves back
to spec:s11 once that row passes, and signoff/pending keeps uwb:fault:input-nmos-halved open
until then.

## enable-shrunk

docs/enable.md gives the turn-on estimate and the fault's prediction against its run. On the
forward-biased pick (designs/pick.op.toml) the estimate with the wells' charge predicts
102.52, 173.73 and 69.39 ns at tt, ss_hot and ff_cold (`make turn-on` on the patched tree,
2026-12-24), and the enable bench on the patched pick's schematic gives 102.00, 144.00 and
73.00 ns, so spec:enable still fails with the patch. These are schematic figures, and the
fault has not been run by signoff on the pick's views.

## Guard-ring check

`make guard-ring` (src/semblance/guard_ring.py, run by .ci/run on the GDS it has just built)
reads the GDS with klayout.db. It takes the input pair's wells from the `input_pair` cell
(MP's n-well and MN's isolbox). The ring is Activ, pSD and Metal1 together, outside any
n-well, merged on the flat top cell. It passes when such a ring has a hole that holds the
pair's wells, is nowhere under 0.30 um wide, carries contacts on each of its four sides, and
has its Metal1 on the VSS pin's net through the metal and via stack. The 0.30 um width is
Cnt.a (0.16 um) plus twice Cnt.c (0.07 um), the narrowest Activ strip that carries one row of
contacts. On the block it prints `guard ring: pass, 0.600 um wide at least, closed around
input_pair within (32.500,35.355;82.600,50.390) and tied to VSS`. tests/test_guard_ring.py
builds its cases with klayout.db. It covers a closed ring, a gap of one 5 nm grid step, a
floating ring, widths of 0.295 and 0.30 um, the narrow side named in both orders, no ring, a
side without contacts, no pair cell, no VSS label, and a missing and a garbled GDS.

## Generator sweep

`make layout-sweep` (studies/layout_sweep/sweep.py, not run in CI) builds a fixed list of points
and runs `signoff run signoff/uwb_lna.toml --only drc,lvs` on each. The list holds the block's
point and the first point. It also holds the map's extremes: Wn 25 and 80 um with Wp at the
X = 0.5 ratio, C_1 of 3.5 pF (the block's 10 pF is the largest), and R of 400 and 700 ohm. The
last point has 20 uA dividers. The first run on 2026-12-23 found two failures, which were
mended at their cause in the layout generator (src/semblance/layout/):

| point | failure | mend |
|---|---|---|
| widest (Wn 80 um) | the generator stopped: MP's gate joiner fell left of the GP bus | the pair is moved right until MP's joiner is over the GP bus |
| 20 uA dividers | M2.b: the GN riser's Metal2 landing beside the GP bus, now that the longer bank reaches its height | GN's riser is placed nearer the bank, so the GP bus starts right of it |

After the mends all eight points passed DRC and LVS (60 s on 8 cores).
