# oscvsl: `make` builds the library's views, `make test` runs the tests and sign-off.

PYTHON ?= python3.11
export PYTHON
CELLS := inv_1 tap_1 fill_1 fa_cvsl_1
# One name for each run of make; make's PID keeps two runs in one second apart.
export OSCVSL_RUN := $(shell date -u +%Y%m%dT%H%M%SZ-$$PPID)
STEP := $(PYTHON) -m oscvsl.steptime
# every core that the run is given: independent steps side by side, ngspice processes of one thread each
JOBS ?= $(shell nproc)
MAKEFLAGS += --jobs=$(JOBS)
LAYOUT_CODE := oscvsl/layout.py oscvsl/template.py

LIBERTY := build/lib/oscvsl_tt_1p20V_25C.lib build/lib/oscvsl_ss_1p08V_125C.lib
MODEL_CODE := oscvsl/characterise.py oscvsl/measure.py oscvsl/logic.py $(wildcard oscvsl/cells/*.py) \
	signoff/oscvsl.limits.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all views netlists gds lef extract models unit unit-netlists signoff test report sizing routecheck clean
.DELETE_ON_ERROR:

all: views extract models

views: netlists gds lef

netlists: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym scripts/netlist.sh oscvsl/schematic.py oscvsl/cells/__init__.py
	$(STEP) netlists -- scripts/netlist.sh $*

gds: $(GDS)

build/gds/%.gds: oscvsl/cells/%.py $(LAYOUT_CODE)
	$(STEP) gds -- $(PYTHON) -m oscvsl.build $*

lef: build/lef/site.lef

# one writer run for all cells, so that parallel jobs never share site.lef
build/lef/site.lef: $(GDS) $(CELLS:%=xschem/%.sym) oscvsl/lef.py
	$(STEP) lef -- $(PYTHON) -m oscvsl.lef $(CELLS) --gds build/gds --out build/lef

extract: build/extracted/.stamp

build/extracted/.stamp: $(GDS) $(NETLISTS) signoff/oscvsl.toml
	$(STEP) extract -- signoff extract signoff/oscvsl.toml
	touch $@

# CHARACTERISATION
models: $(LIBERTY) build/verilog/.stamp

build/char/tt/%.json: build/extracted/.stamp lef/%.lef $(MODEL_CODE)
	$(STEP) characterisation:tt:$* -- $(PYTHON) -m oscvsl.characterise $* tt --jobs $(JOBS)

# every other corner takes the typical max_capacitance
build/char/ss/%.json: build/char/tt/%.json
	$(STEP) characterisation:ss:$* -- $(PYTHON) -m oscvsl.characterise $* ss --jobs $(JOBS)

build/lib/oscvsl_tt_1p20V_25C.lib: $(CELLS:%=build/char/tt/%.json) oscvsl/liberty.py oscvsl/templates/liberty.lib.j2
	$(STEP) liberty -- $(PYTHON) -m oscvsl.liberty tt

build/lib/oscvsl_ss_1p08V_125C.lib: $(CELLS:%=build/char/ss/%.json) oscvsl/liberty.py oscvsl/templates/liberty.lib.j2
	$(STEP) liberty -- $(PYTHON) -m oscvsl.liberty ss

# specify delays come from the typical corner
build/verilog/.stamp: build/lib/oscvsl_tt_1p20V_25C.lib oscvsl/verilog.py $(CELLS:%=xschem/%.sym)
	$(STEP) verilog -- $(PYTHON) -m oscvsl.verilog $<
	touch $@

# SIZING STUDY, outside CI: the size grid of fa_cvsl_1 on the schematic netlists
SIZING_JOBS ?= 4

sizing: $(NETLISTS) oscvsl/sizing.py
	$(STEP) sizing -- $(PYTHON) -m oscvsl.sizing sweep --jobs $(SIZING_JOBS)

# ROUTING PROOF, outside CI: fa_cvsl_1 and kit-cell blocks placed and routed, judged by signoff's routed check
routecheck: views
	$(STEP) routecheck -- $(PYTHON) -m oscvsl.routecheck

unit: all
	$(STEP) unit -- $(PYTHON) -m pytest -q -p no:cacheprovider -m "not netlists" tests

# the flip checks on the schematic netlists run beside the layout and characterisation
unit-netlists: netlists
	$(STEP) unit -- $(PYTHON) -m pytest -q -p no:cacheprovider -m netlists tests

signoff: all
	$(STEP) signoff -- signoff run signoff/oscvsl.toml

test: unit unit-netlists signoff
	$(STEP) report

report:
	$(STEP) report

clean:
	rm -rf build
