# oscvsl: `make` builds the library's views, `make test` runs the tests and sign-off.

PYTHON ?= python3.11
export PYTHON
CELLS := inv_1 tap_1 fill_1 fa_cvsl_1 fa_lscvsl_1 fa_mirror_1 buf_2 tiehi_1 tielo_1
# cells with Liberty and Verilog views
MODELLED := inv_1 tap_1 fill_1 fa_cvsl_1 fa_lscvsl_1 fa_mirror_1 buf_2 tiehi_1 tielo_1
# One name for each run of make; make's PID keeps two runs in one second apart.
export OSCVSL_RUN := $(shell date -u +%Y%m%dT%H%M%SZ-$$PPID)
STEP := $(PYTHON) -m oscvsl.steptime
# every core that the run is given: independent steps side by side, ngspice processes of one thread each
JOBS ?= $(shell nproc)
MAKEFLAGS += --jobs=$(JOBS)
LAYOUT_CODE := oscvsl/layout.py oscvsl/template.py

LIBERTY := build/lib/oscvsl_tt_1p20V_25C.lib build/lib/oscvsl_ss_1p08V_125C.lib
MODEL_CODE := oscvsl/characterise.py oscvsl/measure.py oscvsl/logic.py $(wildcard oscvsl/cells/*.py) \
	signoff/oscvsl.limits.toml signoff/oscvsl.toml

NETLISTS := $(CELLS:%=build/netlist/%.spice)
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all views netlists gds lef extract models block benches unit unit-netlists unit-block unit-benches signoff test report sizing \
	routecheck add8-kit clean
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

# the kit cells of the comparison's kit-cell full adder too
KIT_CELLS := sg13g2_xor2_1 sg13g2_a22oi_1 sg13g2_inv_1

build/extracted/.stamp: $(GDS) $(NETLISTS) signoff/oscvsl.toml
	$(STEP) extract -- signoff extract signoff/oscvsl.toml
	$(STEP) extract -- signoff extract signoff/oscvsl.toml $(KIT_CELLS)
	touch $@

# CHARACTERISATION
models: $(LIBERTY) build/verilog/.stamp

build/char/tt/%.json: build/extracted/.stamp lef/%.lef $(MODEL_CODE)
	$(STEP) characterisation:tt:$* -- $(PYTHON) -m oscvsl.characterise $* tt --jobs $(JOBS)

# every other corner takes the typical max_capacitance
build/char/ss/%.json: build/char/tt/%.json
	$(STEP) characterisation:ss:$* -- $(PYTHON) -m oscvsl.characterise $* ss --jobs $(JOBS)

build/lib/oscvsl_tt_1p20V_25C.lib: $(MODELLED:%=build/char/tt/%.json) oscvsl/liberty.py oscvsl/templates/liberty.lib.j2
	$(STEP) liberty -- $(PYTHON) -m oscvsl.liberty tt

build/lib/oscvsl_ss_1p08V_125C.lib: $(MODELLED:%=build/char/ss/%.json) oscvsl/liberty.py oscvsl/templates/liberty.lib.j2
	$(STEP) liberty -- $(PYTHON) -m oscvsl.liberty ss

# specify delays come from the typical corner
build/verilog/.stamp: build/lib/oscvsl_tt_1p20V_25C.lib oscvsl/verilog.py $(MODELLED:%=xschem/%.sym)
	$(STEP) verilog -- $(PYTHON) -m oscvsl.verilog $<
	touch $@

# SIZING STUDY, outside CI: the size grid of fa_cvsl_1 on the schematic netlists
SIZING_JOBS ?= 4

sizing: $(NETLISTS) oscvsl/sizing.py
	$(STEP) sizing -- $(PYTHON) -m oscvsl.sizing sweep --jobs $(SIZING_JOBS)

# ROUTING PROOF, outside CI: blocks of each adder and of kit cells placed and routed; ours judged by signoff's routed check
routecheck: views
	$(STEP) routecheck -- $(PYTHON) -m oscvsl.routecheck

# ROUTED BLOCK: add8 through the own platform, and the tap floorplan
ADD8 := build/add8
BLOCK_INPUTS := $(wildcard platform/oscvsl/*) blocks/add8/config.mk blocks/add8/constraint.sdc \
	$(CELLS:%=lef/%.lef) lef/site.lef lib/oscvsl_tt_1p20V_25C.lib lib/oscvsl_ss_1p08V_125C.lib
BLOCK_CODE := oscvsl/add8.py oscvsl/taps.py oscvsl/blockreport.py oscvsl/routecheck.py scripts/lu_a.drc \
	scripts/block/report.tcl

block: $(ADD8)/products.stamp $(ADD8)/add8.json build/taps/checked.stamp

$(ADD8)/add8.v: oscvsl/add8.py
	$(STEP) routing -- $(PYTHON) -m oscvsl.add8 netlist --out $@

$(ADD8)/products.stamp: $(ADD8)/add8.v $(wildcard verilog/*.v)
	$(STEP) routing -- $(PYTHON) -m oscvsl.add8 products $< --folder $(ADD8)/products
	touch $@

$(ADD8)/add8.json: $(ADD8)/add8.v $(GDS) $(BLOCK_INPUTS) $(BLOCK_CODE) $(wildcard verilog/*.v)
	$(STEP) routing -- $(PYTHON) -m oscvsl.add8 route --out $(ADD8)

build/taps/taps.gds: $(GDS) $(BLOCK_INPUTS) $(BLOCK_CODE)
	$(STEP) routing -- $(PYTHON) -m oscvsl.taps floorplan --out build/taps

build/taps/checked.stamp: build/taps/taps.gds
	$(STEP) routing -- $(PYTHON) -m oscvsl.taps check --placed build/taps/taps.odb --gds $< --top taps
	touch $@

# BENCHES
build/vth/vth.txt: oscvsl/vth.py oscvsl/characterise.py oscvsl/sizing.py
	@mkdir -p $(@D)
	$(STEP) bench:vth -- sh -c '$(PYTHON) -m oscvsl.vth > $@.part' && mv $@.part $@
	cat $@

# KIT-CELL ADD8, outside CI: the same adder from sg13g2_stdcell through the stock platform
add8-kit:
	$(STEP) add8-kit -- $(PYTHON) -m oscvsl.blockreport kit --out build/add8_kit --jobs $(JOBS)

unit: all
	$(STEP) unit -- $(PYTHON) -m pytest -q -p no:cacheprovider -m "not netlists and not block and not benches" tests

# the flip checks on the schematic netlists run beside the layout and characterisation
unit-netlists: netlists
	$(STEP) unit -- $(PYTHON) -m pytest -q -p no:cacheprovider -m netlists tests

# the tap floorplan and its planted cases belong to the routed block
unit-block: gds lef
	$(STEP) routing -- $(PYTHON) -m pytest -q -p no:cacheprovider -m block tests

signoff: all block
	$(STEP) signoff -- signoff run signoff/oscvsl.toml

benches: build/vth/vth.txt unit-benches

# the benches' own tests simulate, so they are booked with the benches
unit-benches: all
	$(STEP) bench:tests -- $(PYTHON) -m pytest -q -p no:cacheprovider -m benches tests

test: unit unit-netlists unit-block benches signoff
	$(STEP) report

report:
	$(STEP) report

clean:
	rm -rf build
