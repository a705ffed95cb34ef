# Review table

One row for each finding of the plan's design review (DR1-DR11) and for each case of the
second review of the plan, with the test or run that covers it, or 'not yet'
and the part that will. A row says what was run; where a part is not built, it says so.

## Design review of the plan

| id | finding | covered by | state |
|---|---|---|---|
| DR1 | output conductance left out of Rin and Av | docs/first-point.md sections 4-5 use the full forms of eqs. (37) and (40) beside the R << ro forms (85 vs 70 ohm, 10.0 vs 11.7 dB at the first point). `make extract` now writes gds/ID and gm/gds on |VDS| 0.1-0.6 V at IC 1, 3 and 10 for each device, corner and L into params/sg13g2_lv.toml (at 0.13 um, IC 3 and 0.3 V, tt: gm/gds 12.7 NMOS, 11.6 PMOS; docs/extraction.md), and tests/test_extraction_runs.py checks that table at the first point against a 50 mV drain step of a fresh .op. The agreement test on the real netlist and the unit test that the R << ro form misses the review's case by > 15% come with stage.py and the agreement step | partly: gds extracted; not yet: uwb:equations (stage.py), uwb:agreement |
| DR2 | gate bias leaves the generator no headroom | the first-cut bias is two resistor dividers (no transistor current source): GN sits 26 mV under VDD and GP 33 mV over VSS, which a divider reaches. The generator's compliance as an optimiser constraint, and a bench printing GN and GP margins at every corner, come with the bias generator and the optimiser | not yet: uwb:bias-enable, uwb:optimiser |
| DR3 | no DC start-up of the bias | a resistor divider has one DC solution, so the first cut has no zero-current state. Every bench built (sparam, power) prints i_core_ua, and signoff's 30 mismatch samples of the sparam bench print it per sample (`signoff sim signoff/uwb_lna.toml sparam --schematic --corner tt`, 2026-12-23, on the first point: 30 values from 680.8 to 730.8 uA, block supply current). The static start-up and the enable bench's VDD-ramp case come with the generator | not yet: uwb:bias-enable, uwb:bench:enable |
| DR4 | enable timing model contradicts itself; enable-shrunk cannot be caught | the first cut names its charging switches (MSWN at the head of GN's divider, MSWP at the foot of GP's). t_on = C_dec dV / I_ch in the tool, the bench's hand check and the fault come with the enable bench | not yet: uwb:bench:enable, uwb:fault:enable-shrunk |
| DR5 | the enable bench passes a dead LNA | the enable bench judges against the settled .ac gain; a deck whose bias never starts must void the run | not yet: uwb:bench:enable |
| DR6 | the Wn-halved fault is cancelled by a tracking bias | the first-cut dividers do not follow MN's width at all; the fault patch halves the core MN instance alone, with its S11 predicted first | not yet: uwb:fault:input-nmos-halved |
| DR7 | the optimiser's corners are not the built circuit's; margins empty the feasible set | signoff simulates the built netlist at each corner with the kit's rppd and MIM corners (res/cap wcs at ss_hot, bcs at ff_cold); the first point was checked at all three on the schematic (docs/first-point.md section 7). The design map, the bias law across corners and the empty-set exit come with the optimiser | not yet: uwb:optimiser |
| DR8 | at ss 125 C the stack caps the current and S11 fails | the first point was picked on the schematic at ss 125 C with rppd wcs (S11 -10.34 dB, gain 10.16 dB, docs/first-point.md section 7); signoff's s11 and gain rows at ss_hot after extraction: -9.63 dB and 8.72 dB on the first layout (docs/first-layout.md), both on the pending list | run: shows the finding holds after extraction; the design map's ss column: not yet (uwb:optimiser) |
| DR9 | generated views built before their inputs, or over their own copies | the generators write build/ only; cells/uwb_lna.spice is a committed copy that signoff's [[rebuilt]] compares with build/cells/uwb_lna.spice on every run, and tests/test_netlist.py checks it against the generator. The datasheet step and its stale-report test come with datasheet.py | [[rebuilt]] and the test: in CI; datasheet: not yet (uwb:datasheet) |
| DR10 | CI time does not add up | docs/budget.md: the seconds of each check of the first extracted run, on 8 cores and pinned to 2 (whole signoff run 16.4 s on 2 cores); the benches, faults and samples still to come are not in it | run: docs/budget.md, for what is built |
| DR11 | budgets assumed 8 cores | docs/budget.md states its sums for 2 cores; its extraction line was measured pinned to two cores: `semblance extract --jobs 2` under `taskset -c 0,1`, all three corners and seven lengths, 19 s (25 s on 8 workers). The `make mismatch` line comes with that target | partly: docs/budget.md (extraction included); uwb:mismatch-target not yet |

## Second review of the plan

| case | what was run | state |
|---|---|---|
| 1: the single stage cannot meet the binding gain rows, yet over half the power budget is unused; add a resistor-loaded CS stage | `make study-cs-stage` at ss 125 C on the schematic (docs/first-point.md section 8). The single stage's least gain there is 10.16 dB on the schematic, with ideal elements only in the bench; the case holds for the rows after extraction. A CS stage of 20-60 um within the 2 mW row adds 3-5 dB of gain, but raises NF at 4 GHz from 6.3 dB to 7.8-9.3 dB against the 6.5 dB row. The suggested fix trades the gain row for the NF row at ss 125 C | still open: the gain row at ss_hot stays on the pending list; the NF bench that would judge a second stage is not built yet (uwb:bench:noise) |
