# semblance-cg

A Python sizing tool based on the inversion coefficient (EKV), proved on one block:
`uwb_lna`, a duty-cycled wideband stacked common-gate LNA for an impulse-radio UWB
ranging-tag receiver on IHP SG13G2 (lv devices, 1.2 V), taken to a layout that is
judged after R/C extraction over corners and mismatch.

## Two commands

    make            # builds every view of the block from source into build/
    make test       # runs the tests (installs pytest into build/venv on first use)

`make` writes build/cells/uwb_lna.spice (netlist generator) and build/gds/uwb_lna.gds
(layout generator, KLayout with the kit's SG13_dev PCells) from the operating point
designs/first_point.toml. `make signoff` builds the views and runs the sign-off. After a
change of the point, `make cells/uwb_lna.spice` renews the committed netlist, which
signoff's [[rebuilt]] check and a test hold equal to the built one.

## What the project needs on the machine

- the IHP SG13G2 kit under `$PDK_ROOT` (default /opt/pdk), ngspice, KLayout, Magic,
  Netgen and Python 3.11 or newer;
- `signoff`, the project's sign-off command: `signoff run signoff/uwb_lna.toml` runs
  DRC, LVS, extraction and every specification bench at the three corners and over
  mismatch, and compares the locked specification. **Only a last line `SIGNOFF PASS`
  is signed off.** `SIGNOFF OPEN` means every failing item is on signoff/pending,
  which lists what is not met yet.

## Where things are

| path | what |
|---|---|
| designs/first_point.toml | the operating point the generators read (hand-sized, docs/first-point.md) |
| src/semblance/ | the tool: oppoint.py, kit.py, netlist.py, layout.py, spice.py |
| cells/uwb_lna.spice | committed copy of the generated netlist, held equal by signoff's [[rebuilt]] |
| benches/ | ngspice benches that signoff runs: sparam.sp, power.sp |
| signoff/ | uwb_lna.toml, the locked uwb_lna.limits.toml, and pending |
| studies/ | the runs behind the docs: `make first-point`, `make study-cs-stage`, `make study-parasitics` |
| docs/ | first-point.md (hand calculation), first-layout.md (after extraction), review.md (review findings and what covers them), budget.md (seconds per check) |
| tests/ | pytest; tests/cases/ own inputs, tests/fixtures/ files from elsewhere, tests/faults/ patches |

CI is `.ci/run`: it installs what it uses, runs `make views`, `make test` and
`signoff run signoff/uwb_lna.toml`, prints signoff/pending and fails when signoff fails.
