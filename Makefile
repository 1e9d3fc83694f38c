PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := agc_stage1 agc_stage2 bias rect pkdet ota_hold ota_buf slicer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
STIMULI := $(addprefix build/stim/,prbs48.spice prbs54.spice agcstep.spice agchold.spice unit_prbs.spice acquire.spice drop.spice \
	long_prbs.spice model_levels.spice)
DEMO := build/signoff/ook.sim.prbs48/spec/prbs48/tt

.PHONY: all netlists lvs rtl stimuli demo plots test test-measure signoff clean records record-long-prbs record-hunting \
	record-tlo record-one-step record-hunt-mc record-window-mc record-model record-det-budget record-acquire record-drop record-power-up record-agc-hold crossings crossings-agc-hold layout extracted layout-plot model window logic flow datasheet-files
.DELETE_ON_ERROR:

all: netlists rtl stimuli lvs layout extracted model

netlists: $(NETLISTS)

# xschem can exit 0 without writing a netlist, so the subckt line is checked
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $<
	grep -q '^\.subckt $* ' $@

# ook_core with its leaf cells as one netlist for LVS and the core bench
CORE_CELLS := rect pkdet ota_hold ota_buf
lvs: build/lvs/ook_core.spice

build/lvs/ook_core.spice: spice/ook_core.spice $(CORE_CELLS:%=build/xschem/%.spice) layout/block_netlist.tcl
	tclsh layout/block_netlist.tcl $@ "$(CORE_CELLS:%=build/xschem/%.spice) spice/ook_core.spice"

# core layout, the sub-blocks as top cells of their own and placed in ook_core
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := ook_det ota_buf ook_passives ota_hold ook_core
DET_PORTS := vdd vss inp inn rect rect_idle det rep ib_rect ib_det ib_rep
DET_INSTANCES := xrect xdet xrep
PASSIVE_PORTS := vss held mid zb clr bleed_on tap_hi tap_lo
PASSIVE_INSTANCES := xchold xmclr xrbleed1 xrbleed2 xmbleed xrdiv1 xrdiv2 xcmid xmmidf xmclrm xrlad1 xrlad2 xczb xrzb

layout: $(LAYOUT_CELLS:%=build/layout/%.gds) $(LAYOUT_CELLS:%=build/layout/%.spice)

$(LAYOUT_CELLS:%=build/layout/%.gds) &: layout/ook_core.tcl spice/ook_core.spice
	@mkdir -p build/layout
	rm -f $(LAYOUT_CELLS:%=build/layout/%.gds)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ook_core.tcl > build/layout/magic.log 2>&1 \
		|| (tail -20 build/layout/magic.log; exit 1)
	! grep -q '^Error' build/layout/magic.log
	for cell in $(LAYOUT_CELLS); do test -s build/layout/$$cell.gds || exit 1; done

# the extracted core that the chain benches of signoff/ook.toml simulate: Magic's extraction through signoff,
# with the parallel fingers merged (tools/merge_parallel.tcl); core_netlist is set empty for the extraction, because
# signoff extract refuses a configuration whose extracted netlist does not exist yet
extracted: build/extracted/ook_core.merged.spice

build/extracted/ook_core.merged.spice: build/layout/ook_core.gds build/lvs/ook_core.spice tools/merge_parallel.tcl
	signoff extract signoff/ook_core.toml ook_core -D core_netlist=
	tclsh tools/merge_parallel.tcl build/extracted/ook_core.spice $@

# layout plot of one cell; magic's own pnm plot comes out blank under -dnull, because its colours are the
# display styles, so plot.tcl draws the flattened cell itself
CELL ?= ook_core
layout-plot: doc/$(CELL).png

doc/$(CELL).png: build/layout/$(CELL).gds layout/plot.tcl
	CELL=$(CELL) magic -dnull -noconsole -rcfile $(MAGICRC) layout/plot.tcl < /dev/null > build/layout/plot.log 2>&1 \
		|| (tail -5 build/layout/plot.log; exit 1)

# lvs schematics: the leaf netlists less their wire-load estimates
build/layout/ook_det.spice: layout/block_netlist.tcl spice/ook_core.spice build/xschem/rect.spice \
		build/xschem/pkdet.spice
	tclsh layout/block_netlist.tcl $@ "build/xschem/rect.spice build/xschem/pkdet.spice" ook_det "$(DET_PORTS)" \
		$(DET_INSTANCES)

build/layout/ook_core.spice: build/lvs/ook_core.spice
	cp $< $@

build/layout/ota_buf.spice: layout/block_netlist.tcl build/xschem/ota_buf.spice
	tclsh layout/block_netlist.tcl $@ build/xschem/ota_buf.spice

build/layout/ota_hold.spice: layout/block_netlist.tcl build/xschem/ota_hold.spice
	tclsh layout/block_netlist.tcl $@ build/xschem/ota_hold.spice

build/layout/ook_passives.spice: layout/block_netlist.tcl spice/ook_core.spice
	tclsh layout/block_netlist.tcl $@ "" ook_passives "$(PASSIVE_PORTS)" $(PASSIVE_INSTANCES)

model: build/model/pkdet.osdi

build/model/pkdet.osdi: model/pkdet.va
	@mkdir -p build/model
	openvaf $< -o $@

rtl: build/rtl/agc_ctrl.vvp

build/rtl/agc_ctrl.vvp: rtl/agc_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $<

# the controller's bench and reset test, and its stock flow on sky130hd (build/logic, build/flow)
logic: rtl
	tclsh benches/logic.tcl

flow: rtl
	tclsh flow/agc_ctrl.tcl

stimuli: $(STIMULI)

$(STIMULI) &: tools/stimulus.tcl benches/lib/ook.tcl
	tclsh tools/stimulus.tcl build/stim

demo: all
	signoff sim signoff/ook.toml prbs48 --corner tt
	tclsh tools/plot_link.tcl $(DEMO)/prbs48.txt build/demo/prbs48.png

# datasheet curves: the detector law at the three corners and the -48 dBm link at tt
plots: demo
	mkdir -p build/plots; for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/ook.toml det_law --corner $$corner || exit 1; \
		cp build/signoff/ook.sim.det_law/spec/det_law/$$corner/run.log build/plots/det_law_$$corner.log || exit 1; \
	done
	tclsh tools/plot_law.tcl build/plots/det_law.png tt=build/plots/det_law_tt.log \
		ss_cold=build/plots/det_law_ss_cold.log ff_hot=build/plots/det_law_ff_hot.log
	cp build/plots/det_law.png doc/det_law.png
	cp build/demo/prbs48.png doc/prbs48_tt.png

# storage-capacitor window from the model bench at ss_cold and ff_hot; signoff sim exits 1 when a row of the bench
# is missed (model_step is open in signoff/pending), so its status is not the plot's: the run folder is emptied
# first, its log must exist, and plot_window.tcl fails when a figure that it reads is missing
window: doc/rc_window.png

doc/rc_window.png: model/pkdet.va benches/model.tcl benches/lib/model.tcl $(wildcard benches/model/*.sp) \
		tools/plot_window.tcl $(NETLISTS)
	mkdir -p build/window
	for corner in ss_cold ff_hot; do \
		rm -rf build/window/$$corner; \
		signoff sim signoff/ook.toml model --corner $$corner --out build/window/$$corner; \
		cp build/window/$$corner/spec/model/$$corner/command.log build/window/model_$$corner.log || exit 1; \
	done
	tclsh tools/plot_window.tcl $@ ss_cold=build/window/model_ss_cold.log ff_hot=build/window/model_ff_hot.log

# datasheet table and offset histogram from a sign-off run folder, for example
# make datasheet-files RUN=build/signoff/ook RUN_NAME="signoff run signoff/ook.toml" COMMIT=2255b65
RUN ?= build/signoff/ook
datasheet-files:
	@test -n "$(RUN_NAME)" -a -n "$(COMMIT)" || (echo "set RUN_NAME and COMMIT"; exit 2)
	@mkdir -p build/datasheet
	tclsh tools/results_table.tcl $(RUN) "$(RUN_NAME)" $(COMMIT) > build/datasheet/results_table.rst
	tclsh tools/plot_offset.tcl $(RUN) "$(RUN_NAME)" $(COMMIT) build/datasheet/offset_hist.png
	cp build/datasheet/results_table.rst doc/results_table.rst
	cp build/datasheet/offset_hist.png doc/offset_hist.png

test-measure:
	tclsh tests/run.tcl

signoff: all
	signoff run signoff/ook.toml
	signoff run signoff/ook_core.toml

test: all test-measure signoff

# long records and crossings, outside ci; doc/records.rst keeps their results
records: record-long-prbs record-hunting record-tlo record-one-step record-hunt-mc record-model record-window-mc \
	record-det-budget record-acquire record-drop record-power-up record-agc-hold

record-long-prbs: all
	signoff sim records/records.toml long_prbs --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/records/long_prbs

record-hunting: all
	tclsh tools/hunting.tcl build/records/hunting

record-tlo: all
	signoff sim records/records.toml tlo_prbs --corner tt --samples 30 --out build/records/tlo

# the detector's offset budget at tt, its table copied to build/records/det_budget.txt
record-det-budget: all
	signoff sim records/records.toml det_budget --corner tt --out build/records/det_budget
	cp build/records/det_budget/spec/det_budget/tt/det_budget.txt build/records/det_budget.txt

record-window-mc: all
	signoff sim records/records.toml window_trips --corner tt --samples 30 --out build/records/window_mc

record-hunt-mc: all
	signoff sim records/records.toml hunt --corner tt --samples 30 --out build/records/hunt_mc

# the model chain from reset at every 0.5 dB and through the 100 us level record, at every corner
record-model: all
	tclsh tools/model_records.tcl build/records/model

# acquisition from reset at 11 levels and the four drops, at every corner
record-acquire: all
	signoff sim records/records.toml acquire --corner tt,ss_cold,ff_hot --samples 0 --out build/records/acquire

record-drop: all
	signoff sim records/records.toml drop --corner tt,ss_cold,ff_hot --out build/records/drop

# the zero bus and the supply current from a supply ramp with rst_n held low, at every corner
record-power-up: all
	signoff sim records/records.toml power_up --corner tt,ss_cold,ff_hot --out build/records/power_up

# the code and the hold for 800 bits after the -48 to -8 dBm step, at every corner
record-agc-hold: all
	signoff sim records/records.toml agchold --corner tt,ss_cold,ff_hot -j 3 --out build/records/agc_hold

# the same at the other crossings of process, supply and temperature
crossings-agc-hold: all
	signoff sim records/crossings.toml agchold --corner tt_cold_lv,tt_cold_hv,tt_hot_lv,tt_hot_hv,ss_cold_hv,ss_hot_lv,ss_hot_hv,ff_cold_lv,ff_cold_hv,ff_hot_lv \
		-j 8 --out build/records/agc_hold_crossings

record-one-step: all
	signoff sim records/records.toml acquire --corner tt --samples 30 --at level_dbm=-30 --out build/records/one_step

crossings: all
	signoff sim records/crossings.toml agc_ac det_law ota_loop agc_loop startup slicer rect_loop \
		--corner ss_cold_hv,ff_hot_lv,ss_passive_low,ff_passive_high --samples 0 --out build/records/crossings

clean:
	rm -rf build spec
