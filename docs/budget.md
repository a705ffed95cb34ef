# Budget: minutes of each check

Measured on 2026-12-23 on this machine (8 cores), on the first extracted run of uwb_lna
(docs/first-layout.md). "2 cores" lines were measured with the run pinned to two cores
(`taskset -c 0,1`), not scaled by hand.

## signoff run signoff/uwb_lna.toml

Each check's seconds as report.json gives them; signoff runs checks side by side, so the
wall time is less than their sum.

| check | 8 cores (s) | 2 cores (s) | what it runs |
|---|---|---|---|
| lock | 0.0 | 0.1 | compares signoff/ with the locked copy |
| drc | 5.2 | 9.5 | KLayout, the kit's deck, one cell |
| lvs | 0.7 | 0.8 | Magic extraction and Netgen |
| pex | 1.8 | 4.3 | Magic R/C extraction |
| spec | 4.7 | 15.7 | 36 ngspice runs: sparam at 3 corners and 30 mismatch samples, power at 3 corners |
| rebuilt | 0.0 | 0.0 | cells/uwb_lna.spice against build/cells/uwb_lna.spice |
| **whole run, wall** | **5.8** | **16.4** | |

One ngspice run of a bench on the extracted netlist, one thread, run alone from signoff's
own run folders with the kit's .spiceinit (8-core machine, idle):

| bench | tt (s) | ss_hot (s) | ff_cold (s) | one mismatch sample (s) |
|---|---|---|---|---|
| sparam (.op, .ac 39 points, .ac 185 points) | 0.53 | 0.43 | 0.51 | 0.61 |
| power (two .op) | 0.46 | 0.29 | 0.34 | - |

Sum of the spec runs for 2 cores: (3 x 0.49 + 30 x 0.61 + 3 x 0.36) s / 2 = 10.4 s by
these single-run figures, against 15.7 s measured pinned to two cores (signoff's own
start-up of each run is in the latter).

The noise and iip3 benches and the schematic hold are not built yet, so their minutes are
not here (the enable bench's are in its own section); architecture section 8 plans 3 corners x 5
benches + 30 samples + 5 faults + DRC/LVS/PEX under 45 minutes on 2 cores. Before the
enable bench, what was built took a quarter of a minute.

## The crossing rows (s11_crossing, gain_crossing)

Four more runs of the sparam bench on the extracted netlist: ss and ff, each at -40 C and
125 C. Each took 0.30-0.32 s run alone from signoff's run folder (one thread, 8-core machine,
2026-12-23). Whole `signoff run signoff/uwb_lna.toml`, twice each way, without and with the
two rows (the configuration with the rows cut off, and as committed):

| run | wall, 8 cores (s) | spec check, 8 cores (s) | wall, 2 cores (s) | spec check, 2 cores (s) |
|---|---|---|---|---|
| without the rows | 13.5, 15.0 | 10.2, 12.1 | 27.9, 27.5 | 26.9, 26.4 |
| with the rows | 11.2, 11.9 | 9.2, 9.6 | 27.4, 28.5 | 26.3, 27.4 |

The rows add 4 x 0.31 = 1.2 s of ngspice, 0.6 s on 2 cores, which is under the spread of
these runs; the drc check (10-19 s in these runs, against 5-10 s in the first table; the
cause was not looked into) runs side by side with spec and sets the wall time with it. `make study-crossings` (8 runs on
the schematic) and `make study-c1` (one run, six cases) run outside CI.

## Extraction (make extract)

All five corners (the three binding ones and the crossings ss_cold and ff_hot), both
devices and seven lengths, each fit with its table over forward body bias: 70 fits and 210
ngspice runs, measured on 2026-12-23 at commit 17cdd2d. The fits are Python and take most
of the time, so two workers do nearly as well as eight.

| run | 8 cores (s) | 2 cores (s) |
|---|---|---|
| `make extract` (fits and the three plots) | 57.1 | |
| `semblance extract --jobs 8`, inside it | 52.0 | |
| `semblance extract --jobs 2`, no plots, under `taskset -c 0,1` | | 60.4 |
| CI's regression inside `make test`: tt, 0.13 and 0.5 um, with the body-bias tables, and the checks of tests/test_extraction_runs.py | 8.5 (that test file alone) | |

Before the crossings and the body-bias tables (three corners, commit ea41400) `make
extract` took 25.2 s on 8 cores and `semblance extract --jobs 2` 18.9 s pinned to two. The target of architecture section 8 is under 10 minutes on 2 cores.
With the tables over VDS and the drain junction split (one more deck a fit, 18 bias points
with a .noise each, and two junction devices), `make extract JOBS=2` under `taskset -c 0,1`
took 51.0 s (47.1 s inside `semblance extract`) on 2026-12-23 at commit 8c314a7, the run
named in params/sg13g2_lv.toml's header. With the grid refined to nine VDS and six IC (54 bias
points a fit, VGS and the kit's vdss kept at each), `make extract JOBS=6` took 54.1 to 54.8 s on 8 cores on
2026-12-23 at commit 49daa7d (2 cores not timed). tests/test_extraction_runs.py alone took 9.6 s
and the whole of `make test` 134 s on 8 cores (commit f021ee2).
A first 2-worker run pinned to two cores took 205 s: ngspice built with OpenMP starts two
threads whatever OMP_NUM_THREADS says, and two runs side by side then spin on two cores.
Every run folder's .spiceinit now sets num_threads=1 (src/semblance/spice.py).

## Design map (make design)

`semblance design designs/uwb_tag.toml` of 2026-12-23 at commit 561d9f8 (before the generator fit): 151,200 points at 7
corners with the fitted allowances, and the 34,560 buildable single-stage points again without
them for the ideal-element bound, 27.7 s inside the command on one core of the 8-core machine
(numpy runs the map on one thread, so two cores take the same). The stage model's nodal solve
is Gaussian elimination on entry arrays (src/semblance/model.py), about half the time of
numpy.linalg.solve on the same systems; with numpy's solver the map took 48 s. The target of
the map is under 30 s on 2 cores. tests/test_optimise.py runs the command once on an
infeasible request, and tests/test_agreement.py once more to hold designs/pick.op.toml equal to
a fresh run. tests/test_accuracy.py (12 ngspice runs) and tests/test_model.py (about 12 small
runs) took 7.3 s and 3.1 s. At commit 73d5ef8 the map also fits the generator's error on
params/generator_current.toml; the command then took 36.8 s while a CI run shared the machine
(not timed alone). `make generator-current` (252 .op runs, 2 workers) took 27.4 s on 8 cores.

## Agreement and the faults check

`make agreement` at commit f58d66b takes about 1.1 s (one ngspice run of one .op and three
.ac analyses, one thread). In `signoff run signoff/uwb_lna.toml` of 2026-12-23 on the second
layout the faults check took 8 s for table1-swap (copy, patch, `make agreement`), and the
whole run 15 s on 8 cores. With the three layout-side faults added (each rebuilds the views in
its copy before signoff judges it), the faults check took 15 to 19 s and the whole run 20 to 26 s
on 8 cores (2026-12-23, commit b0095e8, docs/faults.md): the faults add 5 to 10 s of wall
time there. On 2 cores
the four copies run two at a time; that has not been measured. `make guard-ring` takes about
1 s, and `make layout-sweep` (eight points, not in CI) 60 s.

## Layout studies

On 2026-12-23 at commit e64bbb2, on 8 cores: `make study-pcell` (13 test cells drawn by
KLayout, `signoff extract` on them, the fit) took 4.8 s. `make study-nodes` takes about 1 s
and `make study-parasitics` (16 variants, two corners) 8 s. The whole `signoff run` on the
low-parasitic core took 15 s, as before. `make study-well-taps` (the variant's DRC and LVS, and
the sparam and noise benches at tt and ss_hot on both layouts) took about 20 s on 2026-12-23.

## CI (.ci/run)

On a clean clone with an empty HOME at commit 3f1a187 (the enable bench and the bias
generator), on 8 cores shared with other simulation jobs, the whole `.ci/run` took 741 s:
`make test` 86 s (405 tests and 9 listed misses), signoff's spec check 131 s and its faults
500 s. At commit 91ee8ee, with the noise and IIP3 benches, the same run took 616 s: `make
test` 103 s (424 tests and 9 listed misses), the spec check 122 s and the faults 363 s. The
earlier figures below are from before the enable bench. At commit e63c37a (the stage model,
the finer extraction grid and the generator fit) the run took 1,057 s on 8 cores shared with
other jobs: `make test` 252 s (638 tests and 13 listed misses), the spec check 126 s and the
faults 646 s.

Measured on a clean clone with an empty HOME on 2026-12-23 at commit 27a0486, once pinned
to two cores (`taskset -c 0,1`) and once on all eight. The fresh venv takes numpy, sympy,
pydantic, pytest and matplotlib from PyPI.

| step | 2 cores (s) | 8 cores (s) |
|---|---|---|
| make test (268 tests and two listed misses, with the extraction rerun at tt) | 39.2 | 38.3 |
| **whole .ci/run** | **112** | **91** |

Inside the 2-core run signoff's checks took drc 16 s, pex 8 s, lvs 1 s and spec 25 s, side
by side. In minutes: about 1.9 on 2 cores, against the 45-minute target of architecture
section 8.

## The enable bench and the bias generator

The enable bench runs an .op, a one-point .ac and two transients of 300 ns at a 10 ps step.
On the extracted netlist of the generator point, one run took 113 s at tt run by signoff
beside the other two corners (8 cores, 2026-12-23). With a 5 ps step the same run took
265 s alone and gave t_on within 0.25 ns of the 10 ps figures, so the step was doubled.
In `signoff run signoff/uwb_lna.toml` of 2026-12-23 on 8 cores:

| check | seconds | what it runs |
|---|---|---|
| spec | 116 | sparam, power and enable at 3 corners, the crossings, 30 sparam samples |
| faults | 352 | five faults; enable-shrunk runs its three enable corners one after another |
| **whole run, wall** | **469** | |

So the enable bench adds about 2 minutes to the spec check and 6 minutes to the faults,
which now set the run's wall time. Not measured on 2 cores. By the single-run figures, the
spec check's three enable runs take 3 x 113 s / 2 = 170 s there, and enable-shrunk keeps its
340 s in series, so we expect a 2-core run of about 7 to 8 minutes. tests/test_turn_on.py
runs the EN step once on the schematic, about 12 s.

## The noise bench

One .op and a 39-point .noise from 3.1 to 5 GHz. Each run of `signoff sim signoff/uwb_lna.toml
noise` on the extracted netlist took about a second at each corner and crossing (8 cores,
2026-12-23), so the bench adds five runs of about a second to the spec check.

## The IIP3 bench

Two transients of 20 ns at a 5 ps step and the post script. On the extracted netlist one run
took 20.5 to 21.0 s at each corner with `signoff sim` (8 cores, 2026-12-23), of which the
script takes about 0.3 s. At a 2.5 ps step the same runs took 46 to 59 s. The three corners
run side by side in the spec check, so the bench adds about 21 s there on 8 cores and, by
these single-run figures, about 42 s on 2 cores.

## Five corners

signoff/uwb_lna.toml adds the passives crossings ss_hot_bcs and ff_cold_wcs beside the three
locked corners (docs/crossings.md), so every bench without its own corner list runs five times,
and the crossing rows run eight sparam cases and four noise cases. Measured on 2026-12-23:

| run | spec (s) | faults (s) | whole (s) |
|---|---|---|---|
| `signoff run signoff/uwb_lna.toml`, 8 cores shared with three other engineers' runs, commit 94e1ee6's configuration | 130 | 674 | 805 (signoff alone) |
| clean-clone `.ci/run` with an empty HOME at commit 94e1ee6, pinned to two cores (`taskset -c 6,7`) | 387 | 613 | 1,153 (the whole CI, `make test` 119 s of it) |

The faults set the wall time in both. enable-shrunk now runs the enable bench at five corners one
after another (84 to 199 ns, so it still fails spec:enable). The two-core CI took 19.2 minutes,
within the 45-minute target and the 60-minute limit. Before the two corners the CI took 646 s on
8 cores (commit b3d8416, the closing note of that stop); the two-core figure of that commit was
not measured.

## Attempt 4

On attempt 4's views (forward body bias, the clamp, 61 devices) the whole `signoff run
signoff/uwb_lna.toml` of 2026-12-24 at commit 4a952ec took about 19 minutes on 8 cores shared
with a `make test` run: the spec check 266 s and the faults 1,186 s, side by side. The faults
set the wall time; each layout-side fault now rebuilds a larger layout and runs five corners of
its benches. `make test` took 412 to 451 s for 770 tests and 11 listed misses, single-process.
The two-core CI time was not measured; on 8 cores the clean-clone CI of this stop's closing
note gives the figure.

## Not measured yet

- `make mismatch` (uwb:mismatch-target), to be sized to about 20 minutes on 2 cores.
