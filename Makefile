PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := agc_stage1 agc_stage2 bias rect pkdet ota_hold ota_buf slicer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := $(addprefix build/stim/,prbs48.spice prbs54.spice agcstep.spice unit_prbs.spice)
DEMO := build/signoff/ook.sim.prbs48/spec/prbs48/tt

.PHONY: all netlists rtl stimuli demo test test-measure signoff clean
.DELETE_ON_ERROR:

all: netlists rtl stimuli

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the subckt line is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $<
	grep -q '^\.subckt $* ' $@

rtl: build/rtl/agc_ctrl.vvp

build/rtl/agc_ctrl.vvp: rtl/agc_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

stimuli: $(STIMULI)

$(STIMULI) &: tools/stimulus.tcl benches/lib/ook.tcl
	tclsh tools/stimulus.tcl build/stim

demo: all
	signoff sim signoff/ook.toml prbs48 --corner tt
	tclsh tools/plot_link.tcl $(DEMO)/prbs48.txt build/demo/prbs48.png

test-measure:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/ook.toml

test: all test-measure signoff

clean:
	rm -rf build spec
