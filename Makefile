XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := wien_bridge demodulator ota_telescopic ota_miller comparator bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all netlists logic model core layout extracted picture plots run run-unchopped run-schematic mean-range test clean

all: netlists logic model core layout extracted

logic: build/logic/pastel_logic_cells.spice

model: build/model/pastel_model.vvp

RTL := rtl/clock_gate.sv rtl/control.sv rtl/decimator.sv rtl/pastel_logic.sv
LOGIC_PORTS := clk,rst_n,chop_en,pair,compp,compn,drive,dem,eval,reset,bs,strobe,chl,start,valid,code

build/logic/pastel_logic.json: $(RTL) logic/synth.tcl
	@mkdir -p $(dir $@)
	TMPDIR=/tmp LIBERTY=$(LIBERTY) yosys -q -l build/logic/synth.log -c logic/synth.tcl

build/logic/pastel_logic_cells.spice: build/logic/pastel_logic.json logic/spice_from_json.py
	python3 logic/spice_from_json.py $< $(STDCELLS) pastel_logic $@ $(LOGIC_PORTS)

build/model/pastel_model.vvp: model/pastel_model.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

netlists: $(NETLISTS)

# the drawn core's schematic for sign-off: core and every subcircuit that it uses
CORE_LEAVES := wien_bridge demodulator ota_telescopic
core: build/core/core.spice

build/core/core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/core.spice
	@mkdir -p $(dir $@)
	cat $^ > $@

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p $(dir $@)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/core.tcl) </dev/null > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "layout/core.tcl wrote no $@"; exit 1; }

# the committed picture of the layout in doc/figures
picture: build/layout/core.gds
	klayout -zz -r layout/picture.py -rd gds=build/layout/core.gds -rd png=doc/figures/core_layout.png

# the datasheet's curves from the bench outputs of the last signoff run
plots:
	python3 doc/plots.py build/signoff/pastel_bridge

# magic's netlist plus the poly bodies' capacitance, which its tech file leaves out;
# the schematic copy with the same bodies serves the schematic runs of the bridge
TECH := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
extracted: build/core/core_extracted.spice

build/extracted/core.spice: build/layout/core.gds build/core/core.spice
	signoff extract signoff/core.toml core -D extracted=

build/core/core_extracted.spice build/core/core_body.spice &: build/extracted/core.spice build/core/core.spice layout/extraction.py
	python3 layout/extraction.py $(TECH) build/extracted/core.spice build/core/core.spice \
	  build/core/core_extracted.spice build/core/core_body.spice

# xschem wants its user folder, and runs started in one second can cut a netlist short
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# build, then the whole circuit against the model at the typical corner
run: all
	signoff sim signoff/pastel_bridge.toml modulator --corner tt

# the unchopped stream: 137 decisions of a half at the product's N, against the model's free-running mean
run-unchopped: all
	signoff sim signoff/pastel_bridge.toml modulator_unchopped --corner tt --samples 0 --out build/signoff/unchopped

# the model's mean at every locked and crossed corner, with the pair each is given
CROSSED_CORNERS := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' signoff/crossed.toml | paste -sd, -)
mean-range: all
	signoff sim signoff/crossed.toml mean_range --corner $(CROSSED_CORNERS) --samples 0 -j 2 --out build/signoff/mean_range

# the same with the schematic core, its poly bodies added by the bench
run-schematic: all
	signoff sim signoff/pastel_bridge.toml modulator --corner tt --schematic --out build/signoff/schematic

test: all
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --no-cache-dir -q pytest
	python3 -m pytest -q

clean:
	rm -rf build
