Design review record of uwb_lna
===============================

One row for each finding of the design review of the plan (DR1-DR26, with its three later
rounds) and for case 1 of the second review of the plan. Severity is taken from the failing case
(the review's own where it gives one). "Covered by" names the test or run that shows the
finding, and says what was run; "not yet" carries the pending key of the part still to be
built (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - Rin and Av without output conductance: at Wn 40 um, R 550 ohm, tt, Rin 83.7 ohm in
       ngspice against 67.9 ohm by 1/(gmn+gmp); Av 1.8 dB lower than Gm R
     - high
     - gds extracted over VDS per device, corner and L; the full forms of eqs. (37) and
       (40) in the design equations
     - tests/test_extraction_runs.py: the gds table at the first point against a 50 mV
       drain step of a fresh .op; tests/test_stage.py: at the review's case the full form
       gives 83.8 ohm and the R << ro form misses by 19% (CI). ``make agreement`` at the
       tool's point (docs/agreement.md): Rin 1.052 and Av -0.58 dB against ngspice with the
       full forms, while 1/Gm misses Rin by 30% and Gm R overstates Av by 2.42 dB;
       tests/test_agreement.py runs it in CI, and signoff's table1-swap fault shows the
       check failing on each Gm
   * - DR2
     - gate bias leaves a current-source generator no headroom: GN 29 mV and GP 75 mV from
       the rails; the span needed is 1.025-1.154 V
     - medium
     - resistor-topped replica gate nodes; the generator's compliance a map constraint at
       every corner
     - ``make study-crossings`` prints the GN and GP margins of the first-cut dividers at
       eight corner cases (28-31 mV and 34-35 mV, docs/first-layout.md); ``make design``
       holds every point's gates 25 mV inside the rails at every corner and prints the
       margins (docs/design-map.md). The drawn generator tops both gates with 2 kohm;
       signoff's run of 2026-12-23 gives its figures after extraction at the three corners
       (docs/enable.md), and ``make study-crossings`` prints the GN and GP margins with it
       (30.7-145 mV at the hot and fast cases, 0.2-5 mV at ss -40 C, docs/crossings.md)
   * - DR3
     - a constant-gm loop has a zero-current DC state; .op benches and mismatch samples
       may land on it and pass power falsely
     - high
     - a level-sensitive static start-up; every bench prints i_core_ua
     - the generator's start-up MU1-MU4 (docs/enable.md); signoff's rows i_core (power
       bench, three corners: 610-700 uA) and i_core_mismatch (sparam bench, 30 samples at
       tt: 583-665 uA) hold the current in 450-900 uA, and the enable bench's supply ramp
       with EN high settles 103.75-109.5 ns from the ramp's start (run of 2026-12-23, CI)
   * - DR4
     - t_on is set by the bias current charging C_dec, while the hand check used R_on
       C_dec; shrinking a pull switch does not slow t_on
     - medium
     - the enable switch named in the charging path; t_on = C_dec dV / I_ch in tool,
       bench and fault
     - ``make turn-on`` (src/semblance/turn_on.py) gives 38.91, 44.87 and 32.54 ns at tt,
       ss_hot and ff_cold against the bench's 31.25, 33.75 and 26.75 ns after extraction;
       tests/test_turn_on.py holds the bench at tt on the schematic within 1.5x of the
       estimate (CI); the enable-shrunk fault (MSWP 0.3/0.5 um) was predicted at 109, 176
       and 74 ns and measured at 123.75, 188.75 and 85.75 ns, so spec:enable catches it
       (docs/enable.md, CI)
   * - DR5
     - the enable bench judged against its own final value passes an LNA that never
       starts
     - high
     - judge against the settled .ac gain; a run that never enters the band fails
     - benches/enable.sp judges the envelope against the .ac gain and prints no figure
       when the gain never enters the band, ends outside it or is in it before the edge;
       tests/test_enable_bench.py runs a stand-in whose bias never starts and one that EN
       does not switch, and both void the run (CI)
   * - DR6
     - halving Wn in the operating point also halves a tracking replica: Rin moves 13%,
       S11 stays near -24 dB, the fault is not caught
     - medium
     - halve the core MN instance only, with its S11 predicted first
     - tests/faults/input_nmos_halved.patch halves MN alone in the netlist and layout
       generators (4 of 9 fingers), while the generator's replica keeps its width;
       ``make study-halved`` predicted S11 -7.14 dB at tt and signoff's run gave -8.80 to
       -7.49 dB over the mismatch samples, so the fault is caught (docs/faults.md, CI).
       Not yet: it is judged on spec:s11_mismatch, because spec:s11 itself fails at ss_hot
       without it (uwb:fault:input-nmos-halved)
   * - DR7
     - the optimiser models MOS corners only with a fixed bias; at ss 125 C with rppd wcs
       a constant-gm law drives both devices into triode, and margins empty the set
     - high
     - model the built bias law with the rppd and cmim corners and VDS >= VDsat; map
       first with no margins; an empty set exits non-zero
     - signoff simulates the built netlist at each locked corner with the kit's res and
       cap corners (CI); ``make design`` models three bias laws with rppd and cmim at each
       corner, VDS - VDsat >= 50 mV, and exits 1 with the least shortfall when nothing is
       feasible (1.28 dB, S11 at ss_hot, in the run of 2026-12-23 at commit b3d8416);
       tests/test_optimise.py runs an infeasible request (CI)
   * - DR8
     - at ss 125 C, res wcs, Wn 40 um, Wp 132 um the stack caps the current: Rin 110 ohm,
       S11 about -8.5 dB
     - high
     - Rin with ro and VDS constraints at ss 125 C; the map explores lower IC, wider Wn
       and the body connection
     - signoff's s11 and gain rows at ss_hot (CI): after extraction -9.63 dB and 8.72 dB on
       the first layout, -10.58 dB (met) and 8.67 dB on attempt 4 (the gain listed on
       uwb_lna:spec:gain, doc/attempts.md); the map's ss_hot column: best
       single-stage gain 10.34 dB without margins, 9.30 dB with the third layout's residual
       of -1.04 dB (``make design`` of 2026-12-23 at commit b3d8416, docs/design-map.md)
   * - DR9
     - generated views built before their inputs, or compared with their own committed
       copies
     - medium
     - generators write build/ only; [[rebuilt]] holds the committed copies equal
     - [[rebuilt]] on cells/uwb_lna.spice in every signoff run and tests/test_netlist.py
       (CI). Not yet: the stale-report test of the datasheet (uwb:datasheet)
   * - DR10
     - the serial sum of the planned checks is about 89 minutes
     - medium
     - signoff runs checks side by side; measured seconds per check in docs/budget.md
     - docs/budget.md, measured on what is built (whole signoff run and extraction). The
       benches, faults and samples still to come are not in it
   * - DR11
     - budgets assumed 8 cores; on 2 the extraction and mismatch runs take 4x
     - medium
     - every budget stated for 2 cores; ``make mismatch`` sized to about 20 minutes
     - docs/budget.md lines pinned to two cores (signoff run, ``semblance extract --jobs
       2``). Not yet: uwb:mismatch-target
   * - DR12
     - the wiring is counted twice: allowances in the map and margins equal to the
       schematic-to-extracted drop; the set is empty by construction
     - high
     - margins are the residual between the allowance-included prediction and the
       extracted result at the built point
     - ``make design``: the residuals at the built point, now taken from the third layout
       (gain -1.03, -1.04, -1.09 dB at tt, ss_hot, ff_cold in the run of 2026-12-23 at
       commit b3d8416, docs/design-map.md); tests/test_optimise.py flips each row just past
       its limit after the residual (CI)
   * - DR13
     - fixed per-node allowances flatter wide devices: at ss 125 C, Wn 90 um, gain 6.11
       against 5.55 dB with width-scaled ones
     - medium
     - allowances fitted per unit (fF per um, plate fF per pF, gate resistance per
       finger); C_1 a grid variable
     - params/allowances.toml: the allowances per unit fitted on the first layout's
       extraction (``make allowances``, rules in src/semblance/allowance.py,
       tests/test_allowance.py in CI), used per unit by ``make design``. The second layout,
       on the tool's point (docs/second-layout.md), was predicted before it was drawn: per
       node X 93.5 against 95.4 fF extracted, DP 20.3 against 21.3 fF, OUT 13.5 against
       13.5 fF; the gain residual is -1.18 dB at tt and ss_hot on both layouts. Refitted on
       that run, the map picks the same point. The second layout keeps Wn at 40 um, so the
       width terms were tested over an 11% change only. The third layout redraws the core on
       the same point (docs/core-layout.md); refitted on it, the map again picks the same
       point
   * - DR14
     - C_1 at 3-4 pF worsens S11 at every corner; the ideal bound that held C_1 at 4 pF
       was pessimistic
     - medium
     - the series-LC hint withdrawn; C_1 chosen from S11(w) with its plate scaled
     - ``make study-c1`` at ss 125 C on the first point's schematic: S11 -9.68, -10.34,
       -10.57 dB at 3.5, 6, 8 pF, gain within 0.06 dB (docs/first-point.md section 9);
       the bound rerun with C_1 free by ``make design``: 11.14 dB at ss_hot, at C_1 10 pF,
       with the model's own 0.9 dB of optimism (docs/design-map.md)
   * - DR15
     - at ss -40 C no bias law restores Gm: the gate span needed is 60 mV above the rail;
       with gates on the rails 309 uA, S11 -8.5 dB, gain 7.9 dB
     - medium
     - the span at ss -40 C a map constraint; a cold forward body bias evaluated;
       otherwise the crossing listed
     - rows s11_crossing and gain_crossing at ss -40 C in signoff's run (CI): attempt 4 with
       forward body bias gives S11 -10.66 dB (res wcs) and -12.12 dB (res bcs) after
       extraction, so s11_crossing is met and dropped from pending, while gain stays 8.82 and
       8.63 dB (uwb_lna:spec:gain_crossing; signoff run of 2026-12-24 at commit 4a952ec).
       ``make study-crossings`` on attempt 4's schematic at ss -40 C: the gates 13-25 mV from
       their rails at the three passive corners, where the third layout's rested on them
       (docs/crossings.md; tests/test_crossings.py, CI)
   * - DR16
     - at ff 125 C, res bcs, a constant-gm law drives the stack into triode (839 uA, MP
       92 mV into triode, S11 -8.9 dB)
     - medium
     - each device's VDS - VDsat a map constraint at ss 125 C and ff 125 C with both
       passive corners
     - a clamp on I R in the bias generator (RK, MKD, MLA-MLG, src/semblance/netlist.py): at ff
       125 C with rppd bcs the stack draws 773 uA on attempt 4's schematic, and MN sits 40 mV
       over and MP 51 mV under PSP's VDsat (``make study-crossings``, tests/test_crossings.py,
       CI); s11_crossing there is -11.92 dB (bcs) and -10.66 dB (wcs) after extraction, met
       (signoff run of 2026-12-24 at commit 4a952ec). The pick holds S11 but not compliance at
       ff 125 C, because holding it costs 1.7 dB of least gain in the map
       (optimise.compliance_held, doc/attempts.md)
   * - DR17
     - the body-bias probe met ss 125 C by 0.02 dB with lean wiring; with the first
       layout's allowances it gives S11 -9.88 dB, gain 9.59 dB
     - high
     - body bias is a candidate until the map shows it with fitted allowances and
       DR12's margins; the gain row stays pending with its figure
     - attempt 4 builds forward body bias with generated well voltages; the map's best at
       ss_hot with the fitted allowances and residuals is 8.78 dB and the signoff run of
       2026-12-24 at commit 4a952ec gives 8.67 dB after extraction (10.13 dB on the schematic,
       ``make study-crossings``); the gain rows stay pending with the records of
       doc/attempts.md
   * - DR18
     - a well fed through 100 kohm with a series well resistance is no AC ground: 1.9
       kohm gives S11 -9.10 dB at ss 125 C
     - high
     - well taps between finger pairs, decap beside them; well resistance and junction
       capacitance in the fitted allowances
     - attempt 4 draws a tap between every two fingers on each well with the well's own strap
       to its own 2 pF decap beside the row (tests/test_layout.py checks the taps and that
       every tap reaches its decap by metal, CI; docs/core-layout.md). ``make study-well-taps``
       ran on the third layout (0.06 and 0.08 dB). Not yet: MP's n-well has no resistance in
       signoff's extraction (uwb:layout:well-resistance) and neither well's junction is
       extracted (uwb:allowance:well-junction)
   * - DR19
     - with body bias, the ss -40 C crossing still needs the gates within 4 mV of the
       rails; with rppd bcs it misses even at 0 mV
     - medium
     - the gate-span constraint kept for the body-bias option; a larger cold offset with
       lower IC and wider devices evaluated; otherwise listed
     - ``make study-crossings`` on attempt 4's schematic at ss -40 C with res typ, wcs and bcs:
       gates 19/15, 25/19 and 13/10 mV from their rails, S11 -12.64, -11.80 and -13.66 dB, gain
       10.06, 10.23 and 9.81 dB (docs/crossings.md; tests/test_crossings.py holds the margins
       and lists the 9.81 dB, CI); after extraction S11 meets its row there and gain does not
       (uwb_lna:spec:gain_crossing)
   * - DR20
     - the constant-n EKV body term overstates the gate voltage saved by forward body
       bias: 174 against 76 mV at ss -40 C
     - high
     - VT0, n, Ispec, junction capacitance and gmb extracted on a body-bias grid to
       +0.5 V; VGS at the body-bias point in the agreement check
     - ``make extract`` writes VT0, n, Ispec per square, gmb/gm and now gm/ID, gds/ID and VDsat
       at the design's VDS on VBS 0-0.5 V; tests/test_body_bias.py holds VGS at VBS 0.34 V
       within 10 mV of a kit .dc at ss -40 C with a case just past it (CI); ``make agreement``
       compares each VGS at its body bias on the written netlist of attempt 4 within 10 mV
       (tests/test_agreement.py holds the limit in both signs, CI)
   * - DR21
     - two 2 pF well decaps bring the MIM area to 10,500 um2, over the 10,000 um2 stretch
       row
     - low
     - the map's area figure includes the well decaps; a MOS decap weighed; otherwise the
       area row listed
     - signoff's area row (CI): 25,232 um2 on attempt 4's layout with both 2 pF well decaps,
       over the stretch row (listed by signoff as a missed stretch row); the map prints each
       point's MIM area with its well decaps (9,667 um2 at the pick, docs/design-map.md). A MOS
       decap was not weighed
   * - DR22
     - the least-shortfall pick trades S11 and NF for gain: with forward body bias it gives
       S11 -9.37 dB, NF 6.47 dB, gain 9.10 dB at ss_hot, while with S11 and NF held the
       best least gain is 8.81 dB
     - high
     - attempt 4's pick holds S11, NF, power and compliance at every binding corner, then
       takes the greatest least gain; the expected figure comes from the corrected map
       before the layout
     - the pick holds S11, NF, power and compliance at every binding corner with the residuals
       and S11 at the held crossings, compliance there except at ff 125 C, then takes the
       greatest least gain; tests/test_optimise.py holds it with two points in both orders
       (CI). ``make design`` of 2026-12-24 stated 8.78 dB at ss_hot before the layout; the run
       after extraction gave 8.67 dB (doc/attempts.md). Not yet: the gain row itself
       (uwb:optimiser)
   * - DR23
     - with forward body bias, t_on leaves out the wells' recharge: at ss 125 C the gain
       enters the 1 dB band at about 0.56 R_w C_w, 113 ns for 2 pF behind 100 kohm
     - high
     - the well feed sized so that 0.56 R_w C_w stays well under 100 ns at ss_hot; the
       well charge in the tool's t_on, the bench's hand check and the enable-shrunk
       prediction
     - attempt 4's well feeds are about 27 kohm for 2 pF (0.56 R_w C_w about 30 ns); ``make
       turn-on`` carries the wells' charge with the stack's current held by the loop, because
       the replica sits in the same wells, and the wells then cost under 1 dB even at X's level
       (tests/test_turn_on.py, CI); the enable bench prints both wells' offsets at t_on and
       their largest forward bias while the stack is off on the VDD ramp (benches/enable.sp,
       tests/test_enable_bench.py, CI); t_on after extraction 40.75, 43 and 35.25 ns at tt,
       ss_hot and ff_cold (signoff run of 2026-12-24 at commit 4a952ec); tests/test_turn_on.py
       holds the estimate within 1.5x of the bench on the schematic at the three corners (CI)
   * - DR24
     - the model-accuracy target could pass by construction at the point its terms were
       found, leaves out S11, and cannot see the wiring's noise on the schematic
     - medium
     - two accuracy points that are not the built point, S11 within 0.2 dB beside gain and
       NF within 0.1 dB, and the wiring-noise term held against the extracted noise bench at
       ss_hot
     - tests/test_accuracy.py runs the stage model against the schematic's sparam and noise
       benches at the AC-grounded pick (Wn 70 um, R 450 ohm), at Wn 50 um, R 500 ohm, and at
       attempt 4's point with forward body bias, at tt and ss_hot (CI). Listed misses: S11 at
       the AC-grounded pick at tt (0.30 dB) and the least gain with forward body bias (0.13 and
       0.37 dB); tests/test_model.py holds the wiring-noise term against the extracted noise
       bench at ss_hot, a listed miss (0.25 against 0.38 dB). Not yet: those (uwb:optimiser)
   * - DR25
     - the crossings are neither in the pick nor in the out-of-reach route; s11_crossing
       misses at ff 125 C after extraction (-8.22 dB) with both devices under VDsat
     - medium
     - compliance and S11 at ff 125 C and at the passives corners as pick constraints; the
       map's law at the passives corners held against the schematic's current; otherwise a
       record of its own for s11_crossing
     - the passives crossings are corners of signoff/uwb_lna.toml, so every row runs there and
       the crossing rows run them at -40 C and 125 C (CI); on attempt 4 s11_crossing is met
       after extraction and dropped from pending, gain_crossing stays on
       uwb_lna:spec:gain_crossing. The pick holds S11 at ff_hot and the passives corners and
       compliance at the passives corners (tests/test_optimise.py); tests/test_accuracy.py
       holds the law at the passives corners against the schematic's current within 3% (CI)
   * - DR26
     - nothing checks that the out-of-reach records exist: ``signoff validate`` accepts
       ``out_of_reach = ["a"]``
     - low
     - doc/attempts.md with a dated record per attempt naming its run; a project test holds
       three records for every gain row
     - tests/test_attempts.py runs src/semblance/attempts.py on doc/attempts.md, which holds
       the records of attempts 1 to 4 (dated, each naming its signoff run and layout commit,
       with figures for gain, gain_mismatch and gain_crossing) and the analysis, and it passes
       (CI); two records fail, and so do the garbled cases of tests/cases/attempts_*.md (CI).
       Not yet: no row carries out_of_reach, because the limits file is locked
   * - second review, case 1
     - the single stage misses the gain rows while over half the power is unused; a
       resistor-loaded CS stage is suggested
     - high
     - no CS stage: ``make study-cs-stage`` at ss 125 C gives 2.9-4.5 dB more gain but NF
       7.8-9.3 dB against the 6.5 dB row, trading one row for another
     - ``make study-cs-stage`` (docs/first-point.md section 8) and the map's two-stage
       column: 19.21 dB of gain at ss_hot but NF 6.30 dB before the residual, 7.90 dB with
       it (``make design`` of 2026-12-23 at commit b3d8416, docs/design-map.md); the gain row stays on uwb_lna:spec:gain. benches/noise.sp
       now judges NF (docs/noise.md); no second stage is drawn for it to judge
