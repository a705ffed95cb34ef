# semblance-cg: every view of uwb_lna from source, the tests, and sign-off.
PYTHON   ?= python3
VENV     := build/venv
PY       := $(VENV)/bin/python
KLAYOUT  ?= klayout
PDK_ROOT ?= /opt/pdk
POINT    := designs/uwb_lna.op.toml
OP       ?= $(POINT)
export PDK_ROOT
export PYTHONPATH := $(CURDIR)/src

CELL_SPICE := build/cells/uwb_lna.spice
CELL_GDS   := build/gds/uwb_lna.gds
SOURCES    := $(wildcard src/semblance/*.py src/semblance/layout/*.py)

.PHONY: all views netlist gds test extract signoff first-point study-cs-stage study-parasitics \
        study-noise-frequency study-crossings study-c1 study-noise paper-fixture paper ratio design allowances \
        agreement turn-on study-halved study-pcell study-nodes layout-sweep guard-ring clean FORCE \
        third-layout study-well-taps gate-networks fbb-model-error study-gate-fingers study-wiring-noise study-wiring-widths \
        study-accuracy generator-current

all: views

views: netlist gds

netlist: $(CELL_SPICE)
gds: $(CELL_GDS)

# The tool, its tests and plots run in a venv of the project's own, so a fresh machine needs
# only python3 and pip to make every target.
$(VENV)/.ok: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test,plot]"
	touch $@

# The point's name, rewritten only when it changes, so that `make views OP=...` rebuilds.
OP_NAME := build/op.name
$(OP_NAME): FORCE
	@mkdir -p $(dir $@)
	@echo '$(OP)' | cmp -s - $@ || echo '$(OP)' > $@

FORCE:

$(CELL_SPICE): $(OP) $(OP_NAME) $(SOURCES) $(VENV)/.ok
	$(PY) -m semblance.netlist $(OP) -o $@

# KLayout's own Python runs the generator, with the kit's SG13_dev PCells on KLAYOUT_PATH.
# The kit's PCell library writes its preprocessed modules into TMPDIR and removes them again,
# so two generators that share /tmp can break each other: each build gets its own.
$(CELL_GDS): $(OP) $(OP_NAME) $(SOURCES)
	@mkdir -p $(dir $@) build/tmp/gds
	TMPDIR=$(CURDIR)/build/tmp/gds KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz \
	  -rd op=$(OP) -rd out=$@ -r src/semblance/layout/run.py

# The committed copy of the schematic, held equal to the built one by [[rebuilt]].
cells/uwb_lna.spice: $(CELL_SPICE)
	cp $< $@

test: $(VENV)/.ok
	$(PY) -m pytest -q tests

# EKV parameters of the lv devices at every corner and L (params/, committed) with the plots
# of docs/extraction.md. JOBS ngspice runs go side by side, one thread each.
JOBS ?= $(shell nproc)
extract: $(VENV)/.ok
	$(VENV)/bin/semblance extract --jobs $(JOBS) --out params/sg13g2_lv.toml \
	  --run-dir build/extract --plots docs/extraction

# A study's run folder: the kit's .spiceinit, held to one ngspice thread (OMP_NUM_THREADS
# does not bind the OpenMP build).
spiceinit = cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(1)/ && \
  echo 'set num_threads=1' >> $(1)/.spiceinit

# The decks and calculator behind docs/first-point.md, in a run folder of their own.
FP := build/first_point
FIRST_POINT := designs/first_point.toml
FIRST_SPICE := $(FP)/uwb_lna.spice
$(FIRST_SPICE): $(FIRST_POINT) $(SOURCES) $(VENV)/.ok
	$(PY) -m semblance.netlist $(FIRST_POINT) -o $@

first-point: $(FIRST_SPICE)
	@mkdir -p $(FP)
	$(call spiceinit,$(FP))
	sed 's|../../build/cells/uwb_lna.spice|uwb_lna.spice|' studies/first_point/oppoint.sp > $(FP)/oppoint.sp
	cp studies/first_point/ispec.sp $(FP)/
	cd $(FP) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ispec.sp > ispec.log 2>&1
	cd $(FP) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b oppoint.sp > oppoint.log 2>&1
	grep ' = ' $(FP)/oppoint.log
	$(PY) studies/first_point/hand.py $(FP)

# Second review, case 1: what a common-source stage after the block does to gain and NF at ss 125 C.
CS := build/study_cs_stage
study-cs-stage: $(CELL_SPICE)
	@mkdir -p $(CS)
	$(call spiceinit,$(CS))
	cp studies/cs_stage/cs_stage.sp $(CS)/
	cd $(CS) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b cs_stage.sp > cs_stage.log 2>&1
	grep -E '^(case|i_total_ua|gain_min_db|s11_max_db|nf_db)' $(CS)/cs_stage.log

# Where the layout's loss comes from, on the netlist of the last signoff run.
study-parasitics: $(VENV)/.ok
	$(PY) studies/parasitics/split.py

# The kit PCells' own drain-to-source coupling per um (studies/parasitics/pcell.toml, committed),
# from signoff's extraction of single devices.
PCELL_STUDY := build/study_pcell
study-pcell: $(VENV)/.ok
	@mkdir -p $(PCELL_STUDY)/tmp
	TMPDIR=$(CURDIR)/$(PCELL_STUDY)/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd out=$(PCELL_STUDY) \
	  -r studies/parasitics/pcell.py
	signoff extract studies/parasitics/pcell_signoff.toml --out $(PCELL_STUDY)/signoff \
	  --to $(PCELL_STUDY)/extracted
	$(PY) studies/parasitics/pcell_share.py

# The substrate guard ring round the input pair, checked on the built GDS (CI runs it).
guard-ring: $(CELL_GDS) $(VENV)/.ok
	$(PY) -m semblance.guard_ring $(CELL_GDS)

# The layout generator over a fixed list of points (the block's, the first, the map's extremes
# and a 20 uA divider), each through signoff's DRC and LVS; not run in CI. It leaves the views
# on the block's point.
layout-sweep: $(VENV)/.ok
	$(PY) studies/layout_sweep/sweep.py

# Wiring capacitance and resistance of X, OUT, DP, GN and GP on the last signoff run, beside
# the first layout's and against the layout targets.
study-nodes: $(VENV)/.ok
	$(PY) studies/parasitics/nodes.py

# Wiring resistance from each gate decap to every finger of the pair, and from RN's and RP's rail
# ends to the rails' pins, on the last signoff run's extracted netlist.
study-gate-fingers: $(VENV)/.ok
	$(PY) studies/parasitics/gate_fingers.py

# docs/extraction.md: the part of PSP's drain noise that rises with frequency.
NF_STUDY := build/study_noise_frequency
study-noise-frequency:
	@mkdir -p $(NF_STUDY)
	$(call spiceinit,$(NF_STUDY))
	cp studies/extraction/noise_frequency.sp $(NF_STUDY)/
	cd $(NF_STUDY) && PDK=ihp-sg13g2 ngspice -b noise_frequency.sp > noise_frequency.log 2>&1
	grep -E '^(sid_thermal|gm_s) = |^[0-9]+\s' $(NF_STUDY)/noise_frequency.log

# The crossings on the schematic: transistors at the other extreme's temperature, and the
# passives at the other extreme's corner (MOS:RES:CAP:TEMP; the first and last are ss_hot, ff_cold).
# ss -40 C is also run with typ passives, so the review's cold case has all three passive corners.
CROSS := build/study_crossings
CROSS_CASES := ss:wcs:wcs:125 ss:typ:typ:-40 ss:wcs:wcs:-40 ss:bcs:bcs:125 ss:bcs:bcs:-40 \
               ff:bcs:bcs:125 ff:wcs:wcs:-40 ff:wcs:wcs:125 ff:bcs:bcs:-40
study-crossings: $(CELL_SPICE)
	@mkdir -p $(CROSS)
	$(call spiceinit,$(CROSS))
	@for c in $(CROSS_CASES); do \
	  set -- $$(echo $$c | tr : ' '); name=$$1_res_$$2_$$4; \
	  sed -e "s/@MOS@/$$1/" -e "s/@RES@/$$2/" -e "s/@CAP@/$$3/" -e "s/@TEMP@/$$4/" \
	    studies/crossings/sparam_corner.sp > $(CROSS)/$$name.sp; \
	  (cd $(CROSS) && PDK=ihp-sg13g2 ngspice -b $$name.sp > $$name.log 2>&1) || exit 1; \
	  echo "case = mos $$1, res $$2, cap $$3, $$4 C"; \
	  grep -E '^[a-z_0-9]+ = ' $(CROSS)/$$name.log || exit 1; \
	done

# C_1 against S11 at ss 125 C on the first point's schematic: a copy of its netlist with C_1's
# side and bottom plate as parameters.
C1_STUDY := build/study_c1
study-c1: $(FIRST_SPICE)
	@mkdir -p $(C1_STUDY)
	$(call spiceinit,$(C1_STUDY))
	sed -e 's/^\.subckt uwb_lna RFIN OUT EN VDD VSS$$/& c1_side=63.19u c1_plate=0/' \
	    -e 's/^XC1 RFIN X cap_cmim w=63.19u l=63.19u$$/XC1 RFIN X cap_cmim w={c1_side} l={c1_side}\nCPLATE X VSS {c1_plate}/' \
	    $(FIRST_SPICE) > $(C1_STUDY)/uwb_lna_c1.spice
	@test $$(grep -c 'c1_side' $(C1_STUDY)/uwb_lna_c1.spice) -eq 2 || \
	  { echo "study-c1: C_1 of $(FIRST_SPICE) is not the 6 pF square this study edits" >&2; exit 1; }
	cp studies/c1/sparam_c1.sp $(C1_STUDY)/
	cd $(C1_STUDY) && PDK=ihp-sg13g2 ngspice -b sparam_c1.sp > sparam_c1.log 2>&1
	grep -E '^(case|s11_max_db|gain_min_db) = ' $(C1_STUDY)/sparam_c1.log

# The pair's well taps between every two fingers (the layout) against taps only at the rows'
# ends (a variant drawn into build/ by studies/well_taps/ends.py, never the product): DRC and
# LVS of the variant, then both extracted by signoff with MN's p-well resistance in and run in
# the sparam and noise benches at tt and ss_hot, two ngspice runs at a time (docs/core-layout.md).
# signoff sim exits non-zero on a missed row; compare.py then reads every figure it needs.
WELL_TAPS := build/study_well_taps
WELL_TAPS_CONFIG := studies/well_taps/uwb_lna_taps.toml
study-well-taps: $(CELL_GDS) $(CELL_SPICE)
	@mkdir -p $(WELL_TAPS)/tmp $(WELL_TAPS)/ends
	TMPDIR=$(CURDIR)/$(WELL_TAPS)/tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz \
	  -rd op=$(OP) -rd out=$(WELL_TAPS)/ends/uwb_lna.gds -r studies/well_taps/ends.py
	signoff run $(WELL_TAPS_CONFIG) -D gds=$(WELL_TAPS)/ends --only drc,lvs --out $(WELL_TAPS)/ends/checks
	signoff sim $(WELL_TAPS_CONFIG) sparam noise --corner tt,ss_hot --samples 0 -j 2 \
	  -D gds=build/gds --out $(WELL_TAPS)/committed/sim || test -s $(WELL_TAPS)/committed/sim/spec/values.csv
	signoff sim $(WELL_TAPS_CONFIG) sparam noise --corner tt,ss_hot --samples 0 -j 2 \
	  -D gds=$(WELL_TAPS)/ends --out $(WELL_TAPS)/ends/sim || test -s $(WELL_TAPS)/ends/sim/spec/values.csv
	$(PY) studies/well_taps/compare.py $(WELL_TAPS)

# NF at 4 GHz on the schematic and on the last signoff run's extracted netlist, three corners.
study-noise: $(CELL_SPICE)
	$(PY) studies/noise/nf.py

# The design map at every corner and crossing (build/design) and its pick (designs/pick.op.toml,
# committed). The block is built on designs/uwb_lna.op.toml, an earlier pick, until a layout is
# drawn on the new one (`make views OP=designs/pick.op.toml`). It exits non-zero when no point
# meets every binding row, after writing the pick.
PICK := designs/pick.op.toml
design: $(VENV)/.ok
	$(PY) -m semblance design designs/uwb_tag.toml --op $(PICK)

# The stage model against ngspice on the schematic of the two accuracy points and the block's,
# at tt and ss_hot (DR24).
study-accuracy: $(VENV)/.ok
	$(PY) studies/accuracy/compare.py tests/cases/accuracy_pick.op.toml \
	  tests/cases/accuracy_away.op.toml $(POINT)

# The stage model's error with forward body bias, on the schematic of the grid's base point at
# every corner of the request; the design map adds it to its forward-body-bias points.
fbb-model-error: $(VENV)/.ok
	$(PY) studies/accuracy/compare.py designs/fbb_grid.op.toml \
	  --corners tt,ss_hot,ff_cold,ss_cold,ff_hot,ss_hot_res_bcs,ff_cold_res_wcs \
	  --error-out params/fbb_model_error.toml

# The tool's Rin, Gm, Av and f_high at the point against ngspice on its netlist, tt 27 C.
agreement: $(VENV)/.ok
	$(PY) -m semblance agreement --op $(OP)

# The bias generator's turn-on after EN rises, by C_dec dV / I_ch and the loop's tail, and on an
# fbb point the wells' R_w C_w charge, at every corner of the request.
turn-on: $(VENV)/.ok
	$(PY) -m semblance.turn_on $(OP)

# The input-nmos-halved fault's S11, predicted at the point before signoff runs it.
study-halved: $(VENV)/.ok
	$(PY) studies/faults/halved.py --op $(OP)

# params/gate_networks.toml (committed, read by the design map): the impedance into GN and GP
# with the core's gates taken off them, their noise at 4 GHz and the stack current, at every
# corner of the request, on the schematic and with the decaps in rfmode=1.
gate-networks: $(VENV)/.ok
	$(PY) -m semblance.gate_network $(OP) --out params/gate_networks.toml --run-dir build/gate_networks

# params/generator_current.toml (committed, read by the design map): the stack current the bias
# generator sets on the schematic over a grid of points around OP's, at every corner.
generator-current: $(VENV)/.ok
	$(PY) -m semblance.generator_current designs/third_layout.op.toml --jobs 4 \
	  --run-dir build/generator_current
	$(PY) -m semblance.generator_current designs/fbb_grid.op.toml --jobs 4 \
	  --out params/generator_current_fbb.toml --run-dir build/generator_current_fbb

# The reference paper's 65 nm analytical columns, rerun, and the P/N ratio derivation.
paper: $(VENV)/.ok
	$(PY) -m semblance paper

ratio: $(VENV)/.ok
	$(PY) -m semblance ratio

# tests/fixtures/paper_65nm.toml from the tables in the reference paper's text.
paper-fixture: $(VENV)/.ok
	$(PY) tests/paper_tables.py

# params/allowances.toml (committed): wiring allowances per unit from the netlist that a
# signoff run extracted (PEX, the last run's by default), and the wells' junction by hand on the
# GDS that run read (src/semblance/junction.py). OP must be the point it was drawn from, ac or
# fbb, and SIGNOFF_RUN names that run (command, date, the views' commit) in the file's header.
# The committed file is fitted to attempt 4, the fbb point of designs/uwb_lna.op.toml:
#   make views && signoff run signoff/uwb_lna.toml --only drc,lvs,pex
#   make allowances SIGNOFF_RUN="..."
# The third layout's fit (ac) is made again with
#   make third-layout
#   make allowances OP=designs/second_layout.op.toml PEX=$(THIRD)/build/signoff/uwb_lna/netlists/uwb_lna.spice
PEX ?= build/signoff/uwb_lna/netlists/uwb_lna.spice
allowances: $(VENV)/.ok
	$(PY) -m semblance allowances --op $(OP) --netlist $(PEX) \
	  $(if $(SIGNOFF_RUN),--signoff-run "$(SIGNOFF_RUN)")

# The third layout (commit e64bbb2, the point of designs/second_layout.op.toml) rebuilt from
# git and extracted by signoff in a tree of its own under build/: the layout that
# designs/third_layout_measured.toml measured and params/allowances.toml was fitted to
# before attempt 4.
THIRD := build/third_layout
THIRD_COMMIT := e64bbb2
third-layout: $(VENV)/.ok
	rm -rf $(THIRD)
	@mkdir -p $(THIRD)/build/cells $(THIRD)/build/tmp/gds
	git archive $(THIRD_COMMIT) | tar -x -C $(THIRD)
	cd $(THIRD) && PYTHONPATH=$(CURDIR)/$(THIRD)/src $(CURDIR)/$(PY) -m semblance.netlist \
	  designs/uwb_lna.op.toml -o build/cells/uwb_lna.spice
	cd $(THIRD) && TMPDIR=$(CURDIR)/$(THIRD)/build/tmp/gds KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout \
	  $(KLAYOUT) -zz -rd op=designs/uwb_lna.op.toml -rd out=build/gds/uwb_lna.gds -r src/semblance/layout.py
	cd $(THIRD) && signoff run signoff/uwb_lna.toml --only drc,lvs,pex

# Wiring noise of the third layout (run make third-layout first): each wiring path of the
# allowances by a second method (ngspice .op, 1 A in), then NF at 4 GHz at ss_hot and tt with
# the wiring resistors as extracted, all at 1 mohm, and one net's back at a time.
study-wiring-noise: $(VENV)/.ok
	$(PY) studies/wiring_noise/r_by_spice.py
	$(PY) studies/wiring_noise/nf_wiring.py

# The same paths with the third layout redrawn at Wn 20, 40 and 60 um (build/wiring_widths).
study-wiring-widths: $(VENV)/.ok
	$(PY) studies/wiring_noise/widths.py

signoff: views
	signoff run signoff/uwb_lna.toml

clean:
	rm -rf build
