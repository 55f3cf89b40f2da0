XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := wien_bridge demodulator ota_telescopic ota_miller comparator bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all netlists logic model run test clean

all: netlists logic model

logic: build/logic/control_cells.spice

model: build/model/pastel_model.vvp

build/logic/control.json: rtl/control.sv logic/synth.tcl
	@mkdir -p $(dir $@)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/logic/synth.log -c logic/synth.tcl

build/logic/control_cells.spice: build/logic/control.json logic/spice_from_json.py
	python3 logic/spice_from_json.py $< $(STDCELLS) control $@ clk,rst_n,compp,compn,drive,dem,eval,reset,bs,strobe

build/model/pastel_model.vvp: model/pastel_model.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

netlists: $(NETLISTS)

# xschem wants its user folder, and runs started in one second can cut a netlist short
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# build, then the whole circuit against the model at the typical corner
run: all
	signoff sim signoff/pastel_bridge.toml modulator --corner tt

test: all
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --no-cache-dir -q pytest
	python3 -m pytest -q

clean:
	rm -rf build
