# semblance-cg: every view of uwb_lna from source, the tests, and sign-off.
PYTHON   ?= python3
KLAYOUT  ?= klayout
PDK_ROOT ?= /opt/pdk
OP       ?= designs/first_point.toml
export PDK_ROOT
export PYTHONPATH := $(CURDIR)/src

CELL_SPICE := build/cells/uwb_lna.spice
CELL_GDS   := build/gds/uwb_lna.gds
SOURCES    := $(wildcard src/semblance/*.py)

.PHONY: all views netlist gds test signoff first-point study-cs-stage study-parasitics clean

all: views

views: netlist gds

netlist: $(CELL_SPICE)
gds: $(CELL_GDS)

$(CELL_SPICE): $(OP) $(SOURCES)
	$(PYTHON) -m semblance.netlist $(OP) -o $@

# KLayout's own Python runs the generator, with the kit's SG13_dev PCells on KLAYOUT_PATH.
$(CELL_GDS): $(OP) $(SOURCES)
	@mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz \
	  -rd op=$(OP) -rd out=$@ -r src/semblance/layout.py

# The committed copy of the schematic, held equal to the built one by [[rebuilt]].
cells/uwb_lna.spice: $(CELL_SPICE)
	cp $< $@

# pytest lives in a venv of the project's own, so `make test` works on a fresh machine.
VENV := build/venv
$(VENV)/.ok: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q "pytest>=7"
	touch $@

test: $(VENV)/.ok
	$(VENV)/bin/python -m pytest -q tests

# The decks and calculator behind docs/first-point.md, in a run folder of their own.
FP := build/first_point
first-point: $(CELL_SPICE)
	@mkdir -p $(FP)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(FP)/
	sed 's|../../build/cells|../cells|' studies/first_point/oppoint.sp > $(FP)/oppoint.sp
	cp studies/first_point/ispec.sp $(FP)/
	cd $(FP) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ispec.sp > ispec.log 2>&1
	cd $(FP) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b oppoint.sp > oppoint.log 2>&1
	grep ' = ' $(FP)/oppoint.log
	$(PYTHON) studies/first_point/hand.py $(FP)

# Issue 6 case 1: what a common-source stage after the block does to gain and NF at ss 125 C.
CS := build/study_cs_stage
study-cs-stage: $(CELL_SPICE)
	@mkdir -p $(CS)
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit studies/cs_stage/cs_stage.sp $(CS)/
	cd $(CS) && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b cs_stage.sp > cs_stage.log 2>&1
	grep -E '^(case|i_total_ua|gain_min_db|s11_max_db|nf_db)' $(CS)/cs_stage.log

# Where the layout's loss comes from, on the netlist of the last signoff run.
study-parasitics:
	$(PYTHON) studies/parasitics/split.py

signoff: views
	signoff run signoff/uwb_lna.toml

clean:
	rm -rf build
