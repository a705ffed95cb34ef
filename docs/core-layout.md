# Core layout of uwb_lna

The input pair is now drawn for low wiring parasitics. Each device is a row of two-finger
units of the kit's nmos or pmos PCell, with a well tap between every two units and at both
ends. Every gate finger is contacted at both ends by a poly bar under Metal1, and a Metal2
joiner at the row's outer end ties the two bars together. The sources leave upwards. Each
source stripe carries Via1 and Via2 along its upper part and a Metal3 stub into X's bus, which
is Metal3 to Metal5 over both rows and runs straight into the bottom plates of C_1 above the
pair. The drains leave downwards. Each drain stripe has Via1 at its lower end and a Metal2 stub
into its own bus (DP under MP, OUT under MN). C_c sits under the pair between the two buses.
DP drops into its bottom plate on Metal5 and OUT into its top plate on TopMetal1, so neither
net has to climb past the pair. RP stands left of the ring at DP's height and RN right of it at
OUT's height. CB sits right of RN, and C_1's two 5 pF pieces lie side by side over everything.

The layout generator is the package src/semblance/layout/, which KLayout runs through its
run.py (`make gds`). It draws the block in named steps: `draw_below` (bias rows), `place_pair`
(the core, C_c and the loads), `wire_pair` (GN and GP), `draw_caps` (C_1 and CB) and `build`
(rails and pins). The modules follow the same split:

| module | contains |
|---|---|
| canvas.py | layers and cut rules, the canvas, the PCell wrappers (mos, rppd, cmim, tap), the guard ring and plain wires |
| core.py | the input pair's rows, wells and ring (`core_row`, `draw_core`) |
| bias.py | the divider bank, the enable path, MDP and MDN (`draw_below`), the bias generator and its drops, `wire_bias` |
| capacitors.py | C_1 and CB, each from its cap_cmim pieces |
| wells.py | the wells under forward body bias: CWN, CWP, the feeds RWN and RWP, and their links (`plan_wells`, `draw_wells`) |
| top.py | `place_pair`, `wire_pair`, `build` and `main` |

Each two-finger unit already has its drain on the shared middle stripe and its sources on the two
outer stripes, which face the well taps. A unit of one finger (an odd finger count) has one source
stripe and one drain stripe.

## Forward body bias

With `body = "fbb"` in the operating point, MN's isolated p-well is net BN and MP's n-well is net BP.
The two rows keep their Metal3 straps across the taps, but the straps are no longer joined, and RB's
place between the wells stays empty. Each well is AC-grounded by its own 2 pF decap and held at its
DC by a copy of the generator's reference (MWN, MWP) against a feed of rppd from X (RWN, RWP).

| net | from the strap | decap | feed | to the generator |
|---|---|---|---|---|
| BN | Metal3 past MN's joiner, Metal4 out of the ring to a TopMetal1 landing (6 TopVia1) | CWN, right of RN, its plates' top edge 2 um under the strap's centre | RWN lying right of RN under C_1, its X end rising into C_1's bottom plate | Metal4 under the ring, between the ring and C_c, then up a Metal5 drop left of the ring onto BN's track |
| BP | Metal3 over the ring's left side to a landing there (6 TopVia1), TopMetal1 across to CWP | CWP, over the generator's right end as near the ring as the two drops allow, under C_1's level, its top plate level with the strap | RWP standing over CWP left of C_1, its X end bridged on Metal5 into C_1's plate and its BP end dropping on TopMetal1 into CWP | a Metal5 drop from BP's track onto the TopMetal1 strap |

MWN sits beside MR4 in the generator's PMOS row and MWP beside MR1 in its NMOS row, so both take PR
and NR from the channel like the rest. The replica keeps its own isolbox and n-well, but their taps
go to BN and BP, and each replica device gets its source (XQ) landing between its tap and its
active. The ring is lifted 1.6 um over C_c instead of 1 um to make room for BN's Metal4. CWP's
bottom plate reaches the VSS rail through a Metal2 to Metal5 stack at its lower right corner, and
CWN's joins the ring's lower right corner on Metal5 as CB's did.

The generator's device lists (GEN_NMOS, GEN_PMOS and GEN_RESISTORS in bias.py) give each row in
drawing order. A new device of the generator is added by its name there, and the channel gives each
of its nets a track. The clamp on I R sits in both rows: MKD, MLB, MLD and MLE between ME2 and MK in the
NMOS row, MLA after MWN and MSK, MLF and MLG between ME1 and MST in the PMOS row. The generator's
resistors (RREF, RQ and RK, each as one device or as its segments RK1, RK2, ...) are folded into one
bank right of the replica. Each segment lies along x, right-aligned with the others, and the segments
of one resistor are stacked at 0.86 um so that their pSD, SalBlock and EXTBlock merge. Metal1 joins
them at alternate ends. Two resistors of unequal length stand 1.32 um apart, because a longer
SalBlock beside a shorter resistor's bare head poly fails Sal.d when they abut. Only the two end heads
of each resistor reach the channel, each on a column of its own past the bank's side, so the joints
(RK_1, RK_2) take no track. Drawn in line along the NMOS row, RK alone made the block 31,625 um2.

### X, BN and BP by name

The enable bench probes v(xdut.x), v(xdut.bn) and v(xdut.bp). The top cell carries text labels X (on
the Metal5 that takes X's bus into C_1's plates), BN (on MN's strap past the ring, Metal3) and BP (on
MP's strap over the ring's left side, Metal3). They are on the metals' text datatype 25, which the pins
use too. Magic's cifin reads datatype 25 as text, not as a port, so LVS still counts the 5 ports
RFIN OUT EN VDD VSS, and the extracted netlist keeps a piece of each net as x, bn and bp.
tests/test_layout.py probes the net under every label and fails on a missing label or one on another net.

### Gate networks and rails

GN's track (Metal2, 1.5 um) is doubled on Metal4 from MDN to MN's drop, except under C_c, where
Metal4 would couple GN to C_c's bottom plate (DP). Its vias stand only where no Metal3 riser crosses
the track (the ring's corner risers and GP's riser). GN's and GP's Metal3 drops from the joiners
are 1.6 um wide instead of 1.0 um, and the GP bus gets Metal4 over its Metal3 double. The VSS rail is
Metal2 and Metal4, joined at the stacks that land on it, and the VDD rail is Metal2 to Metal4. RN's VDD
riser is doubled on Metal4 up to RN, with Via3 along its whole length, and its Metal3 takes RN's head
over its full width. RP's VSS head drops on Metal3 along RP's outer side to the ring's lower left
corner riser, which is 1.0 um wide (was 0.6 um), like the right one. The inner part of RP's head stays
free for BP's landing. `make study-gate-fingers` (studies/parasitics/gate_fingers.py) reads the
extracted netlist and gives the resistance from each decap's gate (all its fingers together) to
every finger of the pair, and from each load's rail end to the rail's pin.

| (ohm) | before | after |
|---|---|---|
| GN, MDN to one MN finger (least, mean, greatest) | 19.76, 20.60, 23.22 | 15.95, 16.78, 19.40 |
| GN, MDN to all 9 fingers together | 16.97 | 13.15 |
| GP, MDP to one MP finger (least, mean, greatest) | 14.05, 15.47, 20.29 | 11.92, 13.34, 18.17 |
| GP, MDP to all 15 fingers together | 11.33 | 9.20 |
| RN's VDD end to the VDD pin | 18.76 | 10.24 |
| RP's VSS end to the VSS pin | 26.28 | 14.60 |

C_c keeps DP on its bottom plate. With the drops swapped (OUT into the bottom plate, DP into the top
plate) the block passes DRC but fails LVS, since the kit's netgen setup does not permute cap_cmim's
plates and the schematic has XCC OUT DP. Its extraction still simulates: gain_min came to 9.389 dB at
tt and 8.663 dB at ss_hot, against 9.404 dB and 8.676 dB with DP on the bottom plate (the "before"
layout, same run).

### The fbb layout after extraction

"Before" is the views of commit cbeab82 (the clamp and the labels on f9cf8cf), "after" those of
commit 4d79d01. Both are the fbb point of designs/uwb_lna.op.toml (`make views`). Each was checked by
`signoff run signoff/uwb_lna.toml --only drc,lvs,pex` (DRC clean, LVS 61 devices and 5 ports) and
simulated by `signoff sim signoff/uwb_lna.toml sparam noise --corner tt,ss_hot --samples 0`, on
2026-12-24. Note that `signoff sim` extracts the GDS again itself. Its netlist has the same elements
as the pex run's, with the pieces numbered differently.

| | before | after |
|---|---|---|
| area (um2) | 24,909 | 24,909 |
| S11 tt (dB) | -13.70 | -13.88 |
| S11 ss_hot | -11.11 | -11.24 |
| gain tt (dB) | 9.40 | 9.36 |
| gain ss_hot | 8.68 | 8.68 |
| gain at 4 GHz, tt | 10.25 | 10.19 |
| gain at 4 GHz, ss_hot | 9.67 | 9.66 |
| NF tt (dB) | 5.05 | 5.03 |
| NF ss_hot | 6.42 | 6.37 |
| I from VDD, tt (uA) | 882.9 | 879.5 |

The lower resistance buys 0.13 to 0.18 dB of S11 and 0.02 to 0.05 dB of NF. Gain at ss_hot, the row
that binds, does not move, while gain at tt drops by 0.04 dB. We have not split that loss by change.
The ac point (`make views OP=designs/third_layout.op.toml`) passed DRC and LVS (54 devices, 5 ports)
the same day with 23,160 um2. Its pair now stands clear of the bank's columns, which the
generator's outline did not hold before.

### Per-node table of the fbb layout

Under forward body bias `make study-nodes` gives BN and BP rows of their own, each with its wiring
capacitance, the resistance from its decap (CWN, CWP) to the bulks of its own fingers, and the
resistance from its feed's well end (RWN, RWP) to the same bulks. On the ac layout BODY gets the
same rows with CB and XRB. Magic renames the feeds' joints (RWN_1 becomes net_...), so the tool
follows each feed from X through joints that touch nothing but two rppd segments. It stops with
"no rppd between x and bn (RWN)" if a feed is not there.

The attempt 4 column is `make study-nodes` of 2026-12-24 at commit a547a75, on the netlist that
`signoff run signoff/uwb_lna.toml --only drc,lvs,pex` extracted the same day from the views of
commit 4a952ec (`make views`, designs/uwb_lna.op.toml). The third layout column is the same tool
on the netlist of `make third-layout` (views of e64bbb2, netlist sha256 18d78150...b77d). Both use
the PCells' coupling of studies/parasitics/pcell.toml.

| node (fF) | third layout (ac) | attempt 4 (fbb) | target |
|---|---|---|---|
| X total | 107 | 118 | |
| X to VSS (C_1's plate) | 66.7 | 73.3 | |
| X to RFIN (parallel to C_1) | 11.6 | 12.0 | |
| X to the wells | 10.5 (BODY) | 4.0 (BN), 8.0 (BP) | |
| X routing | **16.6** | **19.0** | at most 12 and 13.5 (0.3 fF/um of Wn) |
| OUT total | 13.8 | 15.7 | |
| OUT to the wells | 1.2 (BODY) | 1.9 (BN) | |
| OUT routing | **9.5** | **10.8** | at most 2 |
| DP total | 22.5 | 26.0 | |
| DP to VSS (C_c's plate) | 7.3 | 8.4 | |
| DP to the wells | 1.4 (BODY) | 1.0 (BN), 1.5 (BP) | |
| DP routing | **7.3** | **8.6** | at most 2 |
| GN total | 70.2 | 146 | |
| GN to VSS | 58.2 | 111 | |
| GP total | 119 | 174 | |
| GP to VSS | 23.7 | 56.7 | |
| well total | 31.2 (BODY) | 51.4 (BN), 51.9 (BP) | |
| well to VSS | 5.9 (BODY) | 20.2 (BN), 13.7 (BP) | |
| BN to BP | | 10.5 | |
| R from C_1 to the sources (ohm) | 0.45 | 0.36 | under 0.5 |
| R on GN, decap and divider to gates (ohm) | 11.7 | 13.0 | |
| R on GP (ohm) | 8.8 | 9.1 | |
| R from the well's decap to its bulks (ohm) | 18.5 (CB, both rows) | 51.5 (CWN, MN), 3.4 (CWP, MP) | |
| R from the feed's end to the bulks (ohm) | 35.8 (XRB, both rows) | 93.6 (RWN, MN), 56.6 (RWP, MP) | |

X's routing target grows with Wn (40 um, then 45 um), and X misses it on both layouts. The couplings
from X to the two wells add up to 12.0 fF, against 10.5 fF to BODY. GN and GP carry about twice the
capacitance to VSS of the third layout. Their Metal4 doubles and the VSS rail's Metal4 were added
between the two runs (commit 4d79d01), but this table does not split the rise by change. MN's
bulks lie 51.5 ohm from CWN because Magic gives the p-well a sheet resistance. MP's n-well has
none, so CWP reaches MP's single bulk node through 3.4 ohm of metal.

`make allowances` fits either body, and params/allowances.toml is now fitted on the attempt 4
netlist above (its header names that run). The stage model has one set of well terms and applies
it to both wells, so the fit maps the two wells onto it as follows.

| model term | ac (BODY) | fbb (BN and BP) |
|---|---|---|
| x_body_coupling_f, out_body_coupling_f, dp_body_coupling_f | the node's coupling to BODY | the node's coupling to BN plus that to BP |
| body_well_ohm | XRB's end to all bulks | mean of CWN to MN's bulks and CWP to MP's bulks |
| vss_body_ohm | VSS pin to CB's bottom plate | mean of the VSS pin to CWN's and to CWP's bottom plate |
| body_wiring_f | BODY to every net but the signal nodes | mean of BN's and BP's, each without the signal nodes and the other well |

The mean keeps the sum over the two wells, which is what the model sees when it gives both wells
the same value. The [extracted] table keeps each well's own figures (bn_decap_ohm, vss_bp_ohm,
x_bn_f and so on). The wells' junction ([well_junction]) is taken at V(X) plus the point's
v_well_n_v (0.35 V) on BN and V(X) minus its v_well_p_v (0.35 V) on BP.

Unless a line names another run, every figure here comes from `signoff run
signoff/uwb_lna.toml` of 2026-12-23 on the views of commit e64bbb2. That run passed DRC and LVS
(25 devices, 5 ports) and put 13,168 um2 in the bounding box. `make study-nodes`,
`make study-parasitics` and `make study-noise` were then run on its extracted netlist.

## Results after extraction

| corner | first layout (first point) | second layout (tool's point, old core) | this layout | schematic |
|---|---|---|---|---|
| S11 tt | -11.86 | -10.56 | -10.77 | -11.69 |
| S11 ss_hot | -9.63 | -8.65 | **-8.82** | -9.43 |
| S11 ff_cold | -14.16 | -13.49 | -13.62 | -15.03 |
| gain tt | 9.30 | 9.24 | **9.40** | 10.58 |
| gain ss_hot | 8.72 | 8.66 | **8.80** | 10.16 |
| gain ff_cold | 9.64 | 9.81 | **9.99** | 10.95 |
| NF tt (`make study-noise`) | 5.56 | 5.86 | 5.68 | 5.33 |
| NF ss_hot | 6.90 | 7.23 | **7.06** | 6.67 |
| NF ff_cold | 4.43 | 4.61 | 4.43 | 4.11 |
| power tt (mW) | 0.815 | 0.688 | 0.691 | |
| power ss_hot | 0.736 | 0.626 | 0.629 | |
| power ff_cold | 1.029 | 0.876 | 0.881 | |
| area (um2) | 9,023 | 14,212 | 13,168 | |

S11 and gain are in dB against the limits of -10 dB and 10 dB, NF against 6.5 dB. The 30
mismatch samples at tt give S11 from -10.87 to -10.59 dB (met) and gain from 9.34 to 9.47 dB
(missed). At the crossings the figures are S11 -5.36 dB and gain 5.61 dB at ss -40 C (208 uA),
and -5.72 dB and 6.87 dB at ff 125 C (989 uA). On the same point the new core gains
0.14-0.18 dB of gain and 0.13-0.21 dB of S11 over the second layout. No row that missed
before is met now.

`make study-parasitics` drops parts of the wiring from the extracted netlist. At tt all
wiring resistance costs 0.34 dB of gain (0.49 dB on the second layout) and all wiring
capacitance 0.92 dB (0.88 dB). By net, the capacitance on DP costs 0.52 dB, on OUT 0.40 dB
and on X 0.29 dB. The couplings to GN and GP cost 0.17 dB. The resistance on GN and GP costs
0.11 dB and on X 0.05 dB. Moving C_1's bottom plate from X to RFIN gains 0.02 dB, and moving
C_c's from DP to OUT loses 0.05 dB, so both plates stay where they are.

## Per-node table

`make study-nodes` (studies/parasitics/nodes.py) reads signoff's extracted netlist. For X,
OUT and DP it subtracts what the layout cannot change, namely the PCells' own drain-to-source
coupling and the bottom plate of a MIM on the node, and compares the rest (the routing) with
the targets. C(X, RFIN) sits in parallel with C_1, so it is shown but not counted.
`make study-pcell` measured the PCells' own coupling: the kit's nmos and pmos, drawn alone
with drains and sources strapped apart and extracted by `signoff extract`, give 0.108 and
0.107 fF per um of width (the slope over 2, 4 and 8 fingers, with residuals under 0.4 aF).
That is below the 0.14 fF/um assumed before. The first layout's row comes from the same
tool on a rebuild of commit be1d7c7 (studies/parasitics/first_layout_nodes.toml).

| node (fF) | first layout | second layout | this layout | target |
|---|---|---|---|---|
| X total | 69.2 | 95.4 | 107 | |
| X to VSS (C_1's plate) | 41.1 | 64.0 | 66.7 | |
| X to RFIN (parallel to C_1) | 4.9 | 10.6 | 11.6 | |
| X to BODY | | 2.2 | 10.2 | |
| X routing | 9.5 | 8.6 | **16.6** | at most 12 (0.3 fF/um of Wn) |
| OUT total | 13.5 | 13.5 | 13.8 | |
| OUT routing | 9.2 | 9.2 | **9.5** | at most 2 |
| DP total | 22.9 | 21.3 | 22.5 | |
| DP to VSS (C_c's plate) | 6.8 | 6.9 | 7.3 | |
| DP routing | 6.6 | 6.5 | **7.3** | at most 2 |
| R from C_1 to the sources (ohm) | 1.74 | 1.87 | 0.45 | under 0.5 |
| R on GN, decap and divider to gates (ohm) | 23.7 | 23.4 | 11.7 | |
| R on GP (ohm) | 16.7 | 16.9 | 8.8 | |

The second layout's column comes from nodes.py's printout for that run's netlist, before
the core was redrawn. That printout used 0.14 fF/um, so its routing figures are recomputed here
by the tool's rule with the measured coupling. The resistance targets are met. The series resistance on X fell from
1.87 to 0.45 ohm, because the Via1 and Via2 landings run along the upper 1.7 um (MN) and 2.4 um (MP) of every
source stripe and X's bus joins C_1's plates over its full width. The gate resistance halved once
each joiner got a 1.5 um landing with several cuts, since a single Via1 is 9 ohm in the
kit's extraction table. Every gate finger is contacted at both ends, and tests/test_layout.py
checks that on the GDS.

The three capacitance targets are missed, and the geometry that holds each one is as follows.

- **OUT, 9.5 fF against 2 fF.** The largest part is 4.0 fF to VSS. C_c's top plate is a
  TopMetal1 square of about 18 um, and the kit's extraction table gives TopMetal1 37 aF per
  um of edge to the substrate, so its perimeter alone accounts for about 2.7 fF. That estimate
  comes from the table, not from a run. OUT's stack and its short TopMetal1 drop account for
  the rest. Next come 1.6 fF to GN (the bottom gate bar and the joiner, which the
  double-ended gate adds beside the drains), 1.4 fF to DP (C_c's rim, in parallel with C_c),
  1.2 fF to BODY (the isolbox's p-well under OUT's bus) and 0.5 fF to VDD (the isolbox ring).
- **DP, 7.3 fF against 2 fF.** It has 2.6 fF to GP, against 1.1 fF on the first layout. The
  bottom gate bar runs the whole row beside DP's bus and stubs. It also has 1.4 fF to OUT
  (C_c's rim), 1.4 fF to BODY (MP's n-well under the stubs) and 0.7 fF to GN, where C_c's
  plate crosses the GN track.
- **X, 16.6 fF against 12 fF.** It has 10.2 fF to BODY, against 2.2 fF with taps only at
  the ends of each row (a run of commit e64bbb2 with `UNIT_FINGERS` at 100, not committed).
  Every two-finger unit puts its two outer source stripes beside a
  well, and a stripe's edge couples to the well along the whole finger. It also has 2.5 fF
  to GP and 1.5 fF to GN (the gate bars under the source stubs).

### The wells' taps, with MN's well resistance in

Signoff's extracted netlist holds MN's p-well resistance. Magic's tech file gives pwell a sheet
resistance, so each of MN's 9 finger bulks is a node of its own. On the block's layout (the views of
commit b3d8416, extracted by signoff 1.6c on 2026-12-23) two bulks in one unit are joined by
164 ohm and two bulks on either side of a tap by 7.3 to 7.9 kohm. BODY's metal over the taps
reaches the bulks through 214 to 809 ohm of well. The bulks lie 135 to 454 ohm from the node that carries the net's
name (`body`, itself one finger's bulk), 207 to 242 ohm from CB's plate, which AC-grounds the wells,
and 229 to 262 ohm from RB's end. MP's n-well has no resistance in the extraction: its 15 fingers
share one bulk node, 36 ohm of metal from RB's end. Neither well's junction is in the netlist
(see the Allowances section below).

`make study-well-taps` reruns the taps-at-the-ends comparison with MN's well in. The variant comes
from studies/well_taps/ends.py, which runs the generator with `UNIT_FINGERS` at 100 and writes into
build/ only, so the product never changes. It passes signoff's DRC and LVS. Signoff extracts both
layouts through studies/well_taps/uwb_lna_taps.toml (the locked limits and this project's benches,
with the layout's folder as a variable) and runs them in the sparam and noise benches at tt and
ss_hot. The run below was made on 2026-12-23 on the views of commit b3d8416 with signoff 1.6c; the
layout generator is the same at the commit that adds the study.

| | taps between every two fingers (the layout) | taps at the rows' ends | ends minus layout |
|---|---|---|---|
| S11 tt (dB) | -10.73 | -10.81 | -0.07 |
| S11 ss_hot | -9.11 | -9.17 | -0.05 |
| gain tt (dB) | 9.33 | 9.39 | +0.06 |
| gain ss_hot | 8.87 | 8.95 | +0.08 |
| NF tt (dB) | 5.44 | 5.43 | -0.02 |
| NF ss_hot | 6.63 | 6.60 | -0.03 |
| MN's bulks from CB's plate (ohm) | 207-242 | 328-535 | |
| MN's bulks together from RB's end (ohm) | 75 | 227 | |
| C(X, BODY) (fF) | 11.9 | 2.1 | |
| BODY's wiring C (fF) | 34.6 | 19.9 | |
| wells' junction on BODY, by hand (fF) | 198.0 | 113.1 | |

The layout column matches the pending figures of this point (S11 -9.11 dB, gain 8.87 dB and NF 6.63 dB
at ss_hot). With taps only at the ends MN's bulks lie 1.5 to 2.2 times farther from CB's plate. The
variant still comes out ahead: 0.06 to 0.08 dB of gain, 0.05 to 0.07 dB of S11 and 0.02 to 0.03 dB
of NF. The taps between finger pairs add 9.8 fF between X and BODY, and with MN's well resistance in,
that coupling costs more than the lower well resistance gains. The study leaves out the wells'
junctions, which the extraction lacks. By hand they come to 198 fF on BODY with the taps and 113 fF
with the taps at the ends. They reach VDD and VSS, so they sit beside CB's 1 pF. Spread over MN's 9
fingers, about 18 fF each is 2.2 kohm at 4 GHz, against 207 to 242 ohm to CB's plate. That is an
estimate, not a run. This study does not change the layout.

The extraction gives MP's n-well no resistance, so the benches cannot show what MP's taps do. For
MP's n-well alone, tests/test_layout.py stands in with a check on the GDS that a tap stands within
1.5 um on both sides of every two-finger unit. This stays open as the 'tool:' row
uwb:layout:well-resistance. The extraction above judges MN's taps.

## Allowances and the map

`make allowances` refitted params/allowances.toml on this run. It no longer counts
C(X, RFIN) as wiring on X, and it now fails on a net with no wiring capacitance rather than
reading a zero. The residual basis moved to this layout (designs/third_layout_measured.toml,
on the point frozen in designs/second_layout.op.toml). With the same code, `make design` then
picks the same point again. Its least shortfall is 1.20 dB (gain at ss_hot), against 1.35 dB
before, and the residuals are -1.03, -1.04 and -1.09 dB of gain at tt, ss_hot and ff_cold.

### Wiring resistance and its noise

After extraction the wiring resistance adds noise that the design map does not yet hold. We
measured it on the third layout with `make third-layout` followed by `make study-wiring-noise`,
run on 2026-12-23 at commit aef1f32 with signoff 1.6c (netlist sha256 18d78150...b77d). The
study runs the noise deck of studies/noise/nf.py (NF at 4 GHz) on the extracted netlist as it is,
with every wiring resistor (Rw) set to 1 mohm, and with all at 1 mohm except one net's. In a
one-off run, 10 mohm or 0.1 mohm instead of 1 mohm moved NF by under 0.001 dB.

| | ss 125 C | tt 27 C |
|---|---|---|
| NF as extracted (dB) | 6.979 (F 4.987) | 5.571 (F 3.607) |
| NF, wiring R at 1 mohm (dB) | 6.597 (F 4.568) | 5.221 (F 3.327) |
| F added by the wiring R | 0.419 | 0.280 |
| of which VSS | 0.114 | 0.067 |
| GN | 0.086 | 0.067 |
| BODY | 0.050 | 0.026 |
| GP | 0.042 | 0.030 |
| X | 0.041 | 0.031 |
| OUT | 0.036 | 0.022 |
| GNT and GPB (the divider heads' feeds) | 0.017 each | 0.014 each |
| DP | 0.010 | 0.006 |
| VDD | -0.006 | -0.005 |
| every other net | -0.001 | -0.001 |

The nets' shares add up to within 0.02 of the whole, so they barely interact. The map's
wiring-noise term will be held against the first two rows at ss 125 C, within 0.1 dB. Note that
an earlier extraction of the same views gave 5.68 and 7.06 dB (the table at the top); we have
not looked into the difference.

params/allowances.toml now holds the resistance of each path whose noise reaches the core, in
ohm. A path is the effective resistance of the net's Rw between two sets of pieces, each set
shorted (allowance.resistance).

| key | from | to | ohm |
|---|---|---|---|
| gn_ohm | MDN's gates | MN's gates | 11.86 |
| gp_ohm | MDP's gates | MP's gates | 8.90 |
| vss_rp_ohm | the VSS pin | RP's VSS end | 11.08 |
| vss_gn_decap_ohm | the VSS pin | MDN's drains, sources and bulks | 3.65 |
| vss_body_ohm | the VSS pin | CB's bottom plate | 29.88 |
| vdd_rn_ohm | the VDD pin | RN's VDD end | 15.97 |
| vdd_gp_decap_ohm | the VDD pin | MDP's drains, sources and bulks | 1.24 |
| out_ohm | MN's drains | RN's OUT end | 6.89 |
| out_pin_ohm | MN's drains | the OUT pin | 3.49 |
| dp_ohm | MP's drains | RP's DP end | 6.21 |

X (x_series_ohm, 0.45 ohm) and the wells (body_well_ohm, 35.8 ohm) were there before. The
gate paths start at the decap alone, because at 4 GHz the divider sits behind a kilohm or more.
The older per-finger gate keys (gn_gate_ohm_per_finger, gp_gate_ohm_per_finger) shorted the
divider's ends to the decap and scaled with the fingers, which the redraws below do not bear
out; the design map reads gn_ohm and gp_ohm, so the per-finger keys are no longer written.
[extracted] keeps the divider-and-decap figures (gn_gate_ohm, gp_gate_ohm) as a record.

Every new key is an absolute figure, used as it is at any point of the map. `make
study-wiring-widths` (run on 2026-12-23 at commit 4e93fb9) redrew the third layout at Wn 20
and 60 um (4 and 12 fingers of MN, 6 and 20 of MP) and extracted both. The wide one fails two
DRC rules (M3.b and V2.a) at the GP bus near (23, 13) um, while LVS and PEX pass.

| path (ohm) | Wn 20 um | Wn 40 um (the layout) | Wn 60 um |
|---|---|---|---|
| GN | 12.25 | 11.86 | 12.06 |
| GP | 8.74 | 8.90 | 13.49 |
| VSS to RP, to MDN, to CB | 11.09, 3.75, 29.70 | 11.08, 3.65, 29.88 | 10.49, 3.59, 29.93 |
| VDD to RN, to MDP | 15.92, 1.24 | 15.97, 1.24 | 16.08, 1.24 |
| OUT to RN, to the pin | 8.37, 4.97 | 6.89, 3.49 | 6.53, 3.13 |
| DP to RP | 7.06 | 6.21 | 6.14 |
| X, C_1 to the sources | 0.81 | 0.45 | 0.25 |

The gates and rails hold within 6%, apart from GP on the wide layout with its DRC errors. The
gate resistance comes from the route from the decap to the row and not from the fingers, so the
per-finger keys would be off by about 2 times at 4 and 12 fingers. The drawn figures miss OUT
and DP by 30% at most over the range (OUT to the pin at 20 um), since part of each path lies in
the drain stubs in parallel. X is the one path
that scales with the design, falling a little faster than 1/Wn, while x_series_ohm is still an
absolute figure.

studies/wiring_noise/r_by_spice.py checks every path a second time with ngspice's .op on the
net's resistors, 1 A driven in, and fails on a difference above 1%. On this netlist the two agree
to 0.01%. That check covers the solver, not the choice of the pieces at either end, and no hand
figure from the drawn straps was made.

### The wells' junction on BODY

Magic's extraction holds no diode between a well and what lies around it. `make allowances` now adds
a hand figure for the junction capacitance on BODY to params/allowances.toml ([well_junction],
src/semblance/junction.py). It comes from the kit's isolbox card in
$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib, read at run time by src/semblance/kit.py:

- MN's p-well faces the isolbox's n-region, which is tied to VDD, not the substrate. Its card is
  dpwdnw's dincaparea_mod: cj 967.2 aF/um2, mj 0.3436, vj 0.7312 V, cjsw 436 aF/um, mjsw 0.3234,
  php 0.7036 V. It applies over the isolbox's hole, with the perimeter less the 3 um the card takes
  off, at a reverse bias of VDD - V(BODY).
- MP's n-well, 98% of it on nBuLay, faces the p-substrate at VSS. Its card is ddnwpsub at
  xd = 0. doutcaparea_mod (cj 70.13 aF/um2, mj 0.3874, vj 0.3357 V, cjsw 471.3 aF/um, mjsw 0.2843,
  php 0.6372 V) applies over the drawn n-well, and doutcapcorner_mod gives 389.8 aF/um over a
  fixed 14.4 um. The reverse bias is V(BODY).

BODY sits at X's DC through RB. At tt the design map puts it at 0.600 V, and ngspice on the schematic
gives 0.594 V (`make agreement`), so each junction sees 0.6 V of reverse bias. The areas and
perimeters come from the pair's NWell in the GDS that the signoff run read, which is held to the
digest in the run's report.

| | block's layout (b3d8416; Wn 45, Wp 83 um) | third layout (e64bbb2; Wn 40, Wp 73.7 um) | taps at the ends (study) |
|---|---|---|---|
| MN's p-well: area, perimeter | 177.9 um2, 56.8 um | 153.6 um2, 51.6 um | 99.6 um2, 40.0 um |
| MN's junction (fF) | 159.3 | 138.3 | 91.7 |
| MP's n-well: area, perimeter | 169.3 um2, 67.4 um | 152.3 um2, 61.0 um | 70.3 um2, 35.2 um |
| MP's junction (fF) | 38.7 | 35.4 | 21.5 |
| on BODY (fF) | 198.0 | 173.7 | 113.1 |

The file stays fitted to the third layout, the design map's residual basis. `make third-layout`
rebuilds the views of commit e64bbb2 from git into build/third_layout and extracts them with signoff.
`make allowances OP=designs/second_layout.op.toml PEX=build/third_layout/build/signoff/uwb_lna/netlists/uwb_lna.spice`
then refits the file. The wiring allowances come out as before, to every printed digit, so `make
design` picks the same point and writes the same designs/uwb_lna.op.toml. The file now names that
netlist, its digests and the run's verdict, PARTIAL, since only DRC, LVS and PEX were run. Its
junction is 173.7 fF: 3.46 fF per um of MN's width and 0.48 fF per um of MP's. The figure is
stored but not used by the design map, which reads [allowance] only; the body network comes into
the map in a later issue. Its [extracted] table now also gives MN's well from RB's end (84.5 ohm to
its 8 bulks together) and MP's (35.9 ohm, one node).

tests/test_junction.py holds the stored figure against ngspice on the kit's own subcircuits at the
same l, w and bias (tests/cases/well_junction.sp, with C taken from the .ac current at 1 MHz). The run
gives 138.27 and 35.42 fF, equal to the hand figure to four digits, against a tolerance of 10%,
which a factor of 2 exceeds. It also checks the hand figure, cards that are garbled or missing, and
a case just past the tolerance.
