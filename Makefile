# oscvsl: `make` builds the library's views, `make test` runs the tests and sign-off.

PYTHON ?= python3.11
export PYTHON
CELLS := inv_1 tap_1 fill_1 fa_cvsl_1
# One name for each run of make; make's PID keeps two runs in one second apart.
export OSCVSL_RUN := $(shell date -u +%Y%m%dT%H%M%SZ-$$PPID)
STEP := $(PYTHON) -m oscvsl.steptime
LAYOUT_CODE := oscvsl/layout.py oscvsl/template.py

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all views netlists gds lef extract unit signoff test report clean
.DELETE_ON_ERROR:

all: views extract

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

unit: all
	$(STEP) unit -- $(PYTHON) -m pytest -q tests

signoff: all
	$(STEP) signoff -- signoff run signoff/oscvsl.toml

test: unit signoff
	$(STEP) report

report:
	$(STEP) report

clean:
	rm -rf build
