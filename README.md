# semblance-cg

A Python sizing tool based on the inversion coefficient (EKV), proved on one block:
`uwb_lna`, a duty-cycled wideband stacked common-gate LNA for an impulse-radio UWB
ranging-tag receiver on IHP SG13G2 (lv devices), taken to a layout that is
judged after R/C extraction over corners and mismatch. The block is specified at
VDD = 1.2 V only; with slow transistors at 1.08 V it fails the S11 row.

## Two commands

    make            # builds every view of the block from source into build/
    make test       # runs the tests (installs pytest into build/venv on first use)

`make` writes build/cells/uwb_lna.spice (netlist generator) and build/gds/uwb_lna.gds
(layout generator, KLayout with the kit's SG13_dev PCells) from the operating point
designs/uwb_lna.op.toml, the block's point (`make views OP=...` builds another point). Both
commands first make build/venv, the project's own Python environment (numpy, pytest, matplotlib from PyPI). `make signoff` builds the views and runs
the sign-off. After a change of the point, `make cells/uwb_lna.spice` renews the committed
netlist, which signoff's [[rebuilt]] check and a test hold equal to the built one.

The tool is installed into the venv only, so `semblance` is not on the shell's PATH. Run it as
`build/venv/bin/semblance design designs/uwb_tag.toml` (after `make` or `make test` has built
the venv), or through the make targets below, which call it.

`make test` ends with a count such as "10 xfailed". These are the listed misses: tests of a
figure that is known to fail today, kept as strict xfails, so each one fails the run if it
starts to pass. `build/venv/bin/python -m pytest -rx tests` prints every miss with its reason,
which gives the figure and names where it is described:

| listed misses | described in |
|---|---|
| tests/test_crossings.py, the block's S11 and gain at the ss -40 C and ff 125 C crossings | docs/crossings.md and the rows of signoff/pending that the reason names |
| tests/test_agreement.py, the table1 swap's move of the predicted Av | docs/agreement.md |
| tests/test_extraction_runs.py, the flipped PMOS sweep that passes the pair check | docs/extraction.md |
| tests/test_optimise.py, the map's NF at the first point against ngspice | docs/design-map.md |

`make extract` (`semblance extract`) fits the EKV parameters of sg13_lv_nmos and
sg13_lv_pmos at the three corners, the two crossings and seven lengths, each with a table
over forward body bias, from ngspice runs of the kit's models, and rewrites
params/sg13g2_lv.toml and the plots of docs/extraction.md (about a minute).
The tests rerun it at tt on two lengths and compare with the committed file.

`make design` (`semblance design designs/uwb_tag.toml`) evaluates the design map at every
corner and crossing with the extracted parameters and the fitted allowances, picks the best
FoM2 point that meets the binding rows after the built point's residuals under the built
generator's law (held gm R, with the generator's own current, clamp on I R included, fitted on
`make generator-current`'s grids), and writes it to designs/pick.op.toml (committed, and held equal to a fresh
run by a test) with build/design/map.toml and map.png (docs/design-map.md). When no point
meets every row, the pick holds S11, NF, power and compliance and takes the greatest least
gain, and the command exits 1 after writing it. With forward body bias the map adds the
model's own error on the schematic (`make fbb-model-error`, params/fbb_model_error.toml). The
block, designs/uwb_lna.op.toml, is a copy of the pick with two lines of its own, attempt 4 of
doc/attempts.md; a new pick becomes the block only when a layout is drawn on it. The request is refused,
with the field named, for any kit but ihp-sg13g2, a supply outside 1.08 to 1.32 V (the rating
of the kit's lv devices), or an l_min_m below 0.13 um or above the map's longest length
(0.18 um). The map takes only the lengths at or above l_min_m. `make agreement`
(`semblance agreement`) compares the stage model's Rin, Gm, Av, f_high and each VGS at the block's point with
ngspice on the netlist it writes (docs/agreement.md). After a new layout has been signed
off, `make allowances` refits the wiring allowances on its extraction and adds the wells'
junction on BODY by hand from the kit's isolbox card (src/semblance/junction.py); the committed
file is fitted to the third layout, which `make third-layout` rebuilds from git (docs/core-layout.md). `make study-noise` gives NF at 4 GHz on the schematic and on the last
signoff run's extracted netlist; signoff's own noise bench is benches/noise.sp (docs/noise.md).

`make turn-on` (src/semblance/turn_on.py) estimates the bias generator's turn-on after EN
rises at every corner (docs/enable.md), and `make study-halved` predicts the input-nmos-halved
fault's S11 before signoff runs it (docs/faults.md).

`make paper` (`semblance paper`) reruns the reference paper's 65 nm analytical columns
(Tables 3 and 5) with the stage equations of src/semblance/stage.py and prints ours beside the
paper's, with a FoM2 grid search beside the paper's pick. `make ratio` (`semblance ratio`)
re-derives the P/N ratio X = 0.5 with sympy (docs/design-equations.md).

## What the project needs on the machine

- the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, KLayout, Magic,
  Netgen and Python 3.11 or newer with venv and pip (PyPI reachable on first use);
- `signoff`, the project's sign-off command: `signoff run signoff/uwb_lna.toml` runs
  DRC, LVS, extraction and every specification bench at five corners (the locked tt,
  ss_hot and ff_cold, and our own ss_hot_bcs and ff_cold_wcs with the passives crossed,
  docs/crossings.md) and over mismatch, and compares the locked specification. **Only a last line `SIGNOFF PASS`
  is signed off.** `SIGNOFF OPEN` means every failing item is on signoff/pending,
  which lists what is not met yet.

## Where things are

| path | what |
|---|---|
| designs/uwb_lna.op.toml | the block's operating point, a copy of the pick of `make design` (attempt 4); the generators read it |
| designs/third_layout.op.toml, fbb_grid.op.toml | the third layout's point and the base point of the forward-body-bias grid of `make generator-current` |
| designs/pick.op.toml | the design map's current pick, written by `make design` |
| designs/second_layout.op.toml, third_layout_measured.toml | the built point and its figures after extraction, whose residuals are the map's margins (the earlier layouts' are kept beside them) |
| designs/uwb_tag.toml | the design request: source, bond wire, supply, band, the specification's rows and the corners with their crossings (src/semblance/request.py) |
| designs/first_point.toml | the hand-sized first point (docs/first-point.md), kept for comparison |
| src/semblance/ | the tool: request.py, oppoint.py, kit.py, spice.py, ekv.py, extract.py, allowance.py, stage.py, ratio.py, optimise.py, turn_on.py, agreement.py, paper.py, netlist.py, layout/ (the layout generator, which KLayout runs through layout/run.py), guard_ring.py, attempts.py, cli.py |
| params/sg13g2_lv.toml | extracted EKV parameters per device, corner (with the crossings), L and forward body bias (generated by `make extract`, committed) |
| params/allowances.toml | wiring allowances per unit, fitted on attempt 4's extraction, and the wells' junctions by hand (generated by `make allowances` after a signoff run's extraction, committed) |
| cells/uwb_lna.spice | committed copy of the generated netlist, held equal by signoff's [[rebuilt]] |
| benches/ | ngspice benches: sparam.sp, power.sp, enable.sp, noise.sp and iip3.sp with its post script iip3_post.py (signoff runs them), agreement.sp (`make agreement`) |
| signoff/ | uwb_lna.toml, the locked uwb_lna.limits.toml, and pending |
| tests/faults/ | the planted faults (docs/faults.md), each a patch that signoff's [[fault]] entries apply to a copy |
| studies/ | the runs behind the docs: `make layout-sweep` (the generator over the map's extremes through DRC and LVS), `make first-point`, `make study-cs-stage`, `make study-parasitics`, `make study-nodes` (per-node wiring against the layout targets), `make study-pcell` (the PCells' own coupling), `make study-noise-frequency`, `make study-crossings`, `make study-c1`, `make study-halved` (a fault's prediction), `make study-well-taps` (taps between finger pairs against taps at the rows' ends, extracted with MN's well resistance), `make study-accuracy` (the stage model against the schematic at the accuracy points, docs/design-map.md), `make gate-networks` (the generator's gate networks and stack current, params/gate_networks.toml), `make study-wiring-noise` (NF with and without the wiring resistance on the third layout), `make generator-current` (the generator's stack current on two grids of schematic runs, params/generator_current*.toml), `make fbb-model-error` (the stage model's error with forward body bias, params/fbb_model_error.toml) |
| doc/design_review.rst | the design-review record: every finding with its severity, fix and the test or run that covers it |
| doc/attempts.md | one record per attempt at the gain rows, with its date, layout commit, run and figures after extraction; tests/test_attempts.py needs three for every gain row (`python -m semblance.attempts`) |
| docs/ | extraction.md (EKV parameters beside the paper's Table 1), design-equations.md (stage equations, P/N ratio, the paper's 65 nm columns), design-map.md (the map and the pick), agreement.md (the tool against ngspice), first-point.md (hand calculation), first-layout.md, second-layout.md and core-layout.md (after extraction, crossings, the per-node table), enable.md (the bias generator, its turn-on and the enable bench), noise.md (the noise bench and its cross-checks), iip3.md (the two-tone bench), crossings.md (the crossings with the generator), faults.md (the planted faults and the guard-ring check), budget.md (seconds per check) |
| tests/ | pytest; tests/cases/ own inputs, tests/fixtures/ files from elsewhere, tests/faults/ patches |

CI is `.ci/run`: it installs what it uses, runs `make views`, `make guard-ring` (the
substrate ring round the input pair, src/semblance/guard_ring.py), `make test` and
`signoff run signoff/uwb_lna.toml`, prints signoff/pending and fails when signoff fails.
