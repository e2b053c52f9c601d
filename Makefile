# rxfe: build, main simulation and tests
SHELL := /bin/bash
BUILD := build
XSCHEM_HOME := $(BUILD)/xschem/home

.PHONY: all sim test measure-tests logic-bench signoff clean flow core-minutes
all: $(BUILD)/xschem/lna.spice $(BUILD)/layout/lna.gds $(BUILD)/extracted/lna_merged.spice logic $(BUILD)/model/rxfe.osdi

include rtl/rtl.mk
include layout/layout.mk
include runs/runs.mk
include runs/datasheet.mk
include runs/twotone.mk
include runs/iip2.mk

# LNA netlist from its schematic
# xschem wants a ~/.xschem folder, so it gets a home of its own under build/.
$(BUILD)/xschem/lna.spice: xschem/lna.sch xschem/lna.sym xschem/xschemrc
	mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	HOME=$(abspath $(XSCHEM_HOME)) xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' \
	  -o $(BUILD)/xschem -N lna.spice xschem/lna.sch
	grep -qi '^\.subckt lna ' $@

# Verilog-A model of the channel; the model bench compiles its own copy in each run folder
$(BUILD)/model/rxfe.osdi: model/rxfe.va
	mkdir -p $(BUILD)/model
	openvaf $< -o $@

# main job: calibrate and receive at the typical corner
sim: all
	signoff sim signoff/rxfe.toml chan --corner typical

measure-tests:
	tclsh tests/merge_test.tcl
	tclsh tests/core_minutes_test.tcl
	tclsh tests/fingers_test.tcl
	tclsh tests/flow_test.tcl
	tclsh tests/run.tcl
	tclsh tests/model_fit_test.tcl
	tclsh tests/linefit_test.tcl
	tclsh tests/iip2_test.tcl
	tclsh tests/iip2_codes_test.tcl
	tclsh tests/logic_test.tcl

# SAR logic: Verilator testbench and Icarus reset test
logic-bench:
	tclsh benches/logic.tcl

# SAR logic through the stock OpenROAD flow, in build/flow
flow:
	tclsh flow/flow.tcl

signoff: all
	signoff run signoff/lna.toml
	signoff run signoff/rxfe.toml

# both configurations run even when the first fails, so that CI prints every open item
test: all measure-tests report-tests
	status=0; \
	signoff run signoff/lna.toml || status=1; \
	signoff run signoff/rxfe.toml || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# core-minutes of each bench in the last signoff runs, for the README
core-minutes:
	tclsh runs/core_minutes.tcl $(BUILD)/signoff/rxfe $(BUILD)/signoff/lna

clean:
	rm -rf $(BUILD)
