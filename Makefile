# risquad build, simulation and tests

BLOCKS := bias_cgm cdta_diff cdta_gm in_mux out_mirror
LAYOUTS := cdta_gm cdta_diff
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/risquad.toml
SIM_RUN := build/signoff/risquad.sim.func/spec/func/tt

.PHONY: all netlists decoder layout layout-plots sim allpass-peak supply-split model-records model-checks datasheet test clean

all: netlists decoder layout

# Netlist the leaf schematics
netlists: $(BLOCKS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# Draw the CDTA core in Magic, and netlist its schematics without wire loads for LVS
layout: $(LAYOUTS:%=build/mag/%.mag) $(LAYOUTS:%=build/lvs/%.spice)

build/mag/%.mag: layout/%.tcl layout/draw.tcl
	@mkdir -p build/mag
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null 2>&1 | tee build/mag/$*.log | grep --line-buffered '^$*:' || true
	@test -s $@ || { tail -5 build/mag/$*.log; echo "Magic wrote no $@, see build/mag/$*.log"; exit 1; }

build/lvs/%.spice: xschem/%.sch
	@mkdir -p build/lvs build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory; set lvs_ignore 1' -o $(CURDIR)/build/lvs $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# Picture the drawn cells for the docs
layout-plots: layout
	signoff extract signoff/cdta.toml $(LAYOUTS)
	@for cell in $(LAYOUTS); do \
	    klayout -b -r tools/plot_layout.py -rd gds=build/extracted/$$cell.gds -rd png=doc/plots/$${cell}_layout.png || exit 1; \
	done

# Synthesise the decoder to kit cells
decoder: build/risquad_ctrl.spice

build/risquad_ctrl.spice: rtl/risquad_ctrl.sv synth/synth.tcl tools/json2spice.tcl
	@mkdir -p build
	OUT=build yosys -q -l build/synth.log -c synth/synth.tcl
	tclsh tools/json2spice.tcl build/risquad_ctrl.json $@

# Whole filter at typical, every select code
sim: all
	signoff sim $(CONFIG) func --corner tt
	tclsh tools/report.tcl $(SIM_RUN) build/responses.png

# All-pass at 0.71 f0 and 15 uA peak at slow, where the transconductor swings most
allpass-peak: all
	signoff sim $(CONFIG) allpass_peak --corner slow

# Supply ripple to OUTP and OUTN from each block's own feed, at CORNER (tt by default)
CORNER := tt
supply-split: all
	signoff sim $(CONFIG) supply_split --corner $(CORNER) --out build/supply_split/$(CORNER)

# Every code through the model at each corner: responses from 10 kHz to 20 MHz and a 1 ms bandpass tone
MODEL_CORNERS := tt slow fast
model-records: all
	@for corner in $(MODEL_CORNERS); do \
	    signoff sim $(CONFIG) model --corner $$corner --out build/model/$$corner || exit 1; \
	done
	tclsh tools/model_records.tcl build/model $(MODEL_CORNERS)

# BSIM4 parameter checks of every device at each corner and at the fast 1.62 V
# crossing; fails on any device that its model refuses, or on a run that fails
MODEL_CHECK_RUNS := tt slow fast fast_1v62
model-checks: all
	@status=0; \
	for run in $(MODEL_CHECK_RUNS); do \
	    case $$run in \
	        fast_1v62) options="--corner fast --at vdd=1.62" ;; \
	        *) options="--corner $$run" ;; \
	    esac; \
	    signoff sim $(CONFIG) model_check $$options --out build/model_check/$$run || status=1; \
	done; \
	tclsh tools/model_check.tcl build/model_check $(MODEL_CHECK_RUNS) || status=1; \
	exit $$status

# Datasheet tables, README results and plots from the runs in build/signoff of
# both configurations; RUN_NAME names them, e.g. "the signoff run of commit abc1234"
datasheet:
	@test -n "$(RUN_NAME)" || { echo "make datasheet needs RUN_NAME"; exit 1; }
	tclsh tools/datasheet_plots.tcl build/signoff/risquad doc/plots
	tclsh tools/datasheet.tcl build/signoff/risquad build/signoff/cdta "$(RUN_NAME)"

test: all
	tclsh tests/run.tcl

clean:
	rm -rf build
