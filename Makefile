# risquad build, simulation and tests

BLOCKS := bias_cgm cdta_diff cdta_gm in_mux out_mirror
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/risquad.toml
SIM_RUN := build/signoff/risquad.sim.func/spec/func/tt

.PHONY: all netlists decoder check-schematics sim test clean

all: netlists decoder

# Netlist the leaf schematics
netlists: $(BLOCKS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# Synthesise the decoder to kit cells
decoder: build/risquad_ctrl.spice

build/risquad_ctrl.spice: rtl/risquad_ctrl.sv synth/synth.tcl tools/json2spice.tcl
	@mkdir -p build
	OUT=build yosys -q -l build/synth.log -c synth/synth.tcl
	tclsh tools/json2spice.tcl build/risquad_ctrl.json $@

# Check that xschem netlists each schematic to its block netlist
check-schematics: netlists
	@for block in $(BLOCKS); do \
	    tclsh tools/compare_netlists.tcl blocks/$$block.cir build/xschem/$$block.spice || exit 1; \
	done

# Whole filter at typical, every select code
sim: all
	signoff sim $(CONFIG) func --corner tt
	tclsh tools/report.tcl $(SIM_RUN) build/responses.png

test: all check-schematics
	tclsh tests/run.tcl

clean:
	rm -rf build
