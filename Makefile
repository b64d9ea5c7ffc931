PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export TMPDIR := /tmp

CELLS := wlr_ota hair_cell comparator alpha_dac bias aon
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists cosim flow layout plots setup cal test signoff crossings mismatch logic-bench yield clean
all: netlists cosim flow layout

# tools the project needs beside the machine's EDA set (signoff, ngspice, xschem, verilator)
setup:
	@command -v signoff ngspice xschem verilator > /dev/null || { echo "missing one of signoff ngspice xschem verilator"; exit 1; }
	@command -v g++ > /dev/null || { apt-get update -qq && apt-get install -y -qq g++; }
	@python3 -c 'import numpy, pytest' 2> /dev/null || python3 -m pip install -q numpy pytest

# main job: power-on calibration of the whole circuit at the typical corner
cal: setup all
	signoff sim signoff/sutqtrim.toml cal --corner tt --samples 0

test: setup
	python3 -m pytest -q tests

signoff: setup all
	signoff run signoff/sutqtrim.toml

netlists: $(NETLISTS)

# blocks and calibration at the crossings of process, supply, temperature and passives,
# outside CI; the table is left in build/crossings/spec
crossings: setup all
	signoff run crossings/sutqtrim_crossings.toml -j 2 --out build/crossings; status=$$?; \
		cat build/crossings/spec/table.md && exit $$status

# calibration over 40 mismatch samples at tt, a draw other than CI's, outside CI; about
# 40 minutes on 8 cores, the table is left in build/mismatch/spec
MISMATCH_SEED ?= 2
mismatch: setup all
	signoff run mismatch/sutqtrim_mismatch.toml --seed $(MISMATCH_SEED) -j $$(nproc) --out build/mismatch; status=$$?; \
		cat build/mismatch/spec/table.md && exit $$status

# xschem exits 1 with no netlist when $HOME has no .xschem, and drops runs
# that share its undo files, so both are set for every call.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(@D)) -N $(@F) $<
	@test -s $@

# the core drawn in Magic from the kit's device generators; the script also writes the
# stand-in for its input wells, which the extraction leaves out
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/sos.gds build/layout/wlr_ota.spice

build/layout/sos.gds: layout/sos.tcl
	@rm -rf $(@D)/*.mag $@ && mkdir -p $(@D)
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) . > magic.log 2>&1 \
		|| { tail -n 20 magic.log; exit 1; }
	@test -s $@
	@test -s $(@D)/sos_wells.spice
	@grep '^wells' $(@D)/magic.log

# the picture in the datasheet, generated from the GDS by KLayout's Python module
doc/sos_layout.png: build/layout/sos.gds doc/layout_png.py
	$(PYTHON_EXE) doc/layout_png.py $< $@ --layers $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# the datasheet's curves, from the whole signoff run in build/signoff/sutqtrim and
# runs of the qcode bench at each corner, which no row uses and signoff run leaves out
plots: setup all
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/sutqtrim.toml qcode --corner $$corner --samples 0 -j 1 --out build/signoff/qcode_$$corner || exit 1; \
	done
	python3 doc/plots.py build/signoff/sutqtrim --qcode build/signoff

# wlr_ota as drawn, for the layout check of sos: the schematic's well loads stand for
# junctions of the drawn wells, and an ideal element can't be compared
build/layout/wlr_ota.spice: build/xschem/wlr_ota.spice
	@mkdir -p $(@D)
	grep -v -i cparasitic $< > $@

RTL := rtl/qtrim_clock_gate.sv rtl/qtrim_ctrl.sv rtl/qtrim_cosim.sv
cosim: build/cosim/qtrim_cosim.so

# vlnggen names the library after the first .v source, and these are .sv,
# so it writes a bare .so that is renamed here
build/cosim/qtrim_cosim.so: $(RTL)
	@rm -rf $(@D) && mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- --top-module qtrim_cosim $(abspath $(RTL)) > vlnggen.log 2>&1 \
		|| { tail -n 20 vlnggen.log; exit 1; }
	mv $(@D)/.so $@

# calibration yield of the real-number model over 1000 fixed-seed mismatch draws at tt, outside CI;
# the model bench at tt gives the nominal parameters and ten mismatch samples of the block
# benches give the spreads, about 50 minutes on two cores; the result is left in build/yield/result.txt
YIELD_BENCHES := ota sos_ring detector
yield: setup all
	rm -rf build/yield && mkdir -p build/yield
	signoff sim signoff/sutqtrim.toml model --corner tt --samples 0 -j 1 --out build/signoff/model_tt
	for bench in $(YIELD_BENCHES); do \
		signoff sim signoff/sutqtrim.toml $$bench --corner tt --samples 10 -j 2 --out build/yield/$$bench > build/yield/$$bench.log || exit 1; \
	done
	python3 -m meas.model_yield build/yield --draws 1000 --seed 1

# self-checking bench of the search logic in Icarus, around the real-number model of the section and a behavioural aon;
# prints reset_unknowns and failures
logic-bench: build/logic/bench.vvp
	vvp -n $<

BENCH := model/qtrim_aon_model.sv model/qtrim_section.sv tb/qtrim_ctrl_tb.sv
build/logic/bench.vvp: $(BENCH) rtl/qtrim_clock_gate.sv rtl/qtrim_ctrl.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s qtrim_ctrl_tb -o $@ $^

# the kit's stock OpenROAD flow on the search logic, through routing and fill;
# work and reports in build/flow, the routed netlist in the kit's pin order beside them
FLOW_SOURCES := rtl/qtrim_clock_gate.sv rtl/qtrim_ctrl.sv $(wildcard flow/*)
flow: build/flow/qtrim_ctrl.cdl

build/flow/qtrim_ctrl.cdl: $(FLOW_SOURCES)
	flow/run.sh

clean:
	rm -rf build
