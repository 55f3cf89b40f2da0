XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := wien_bridge demodulator ota_telescopic ota_miller comparator bias
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.PHONY: all netlists logic model core layout extracted picture plots run run-unchopped run-schematic mean-range offsets test clean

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

# the drawn cells: the core, and each block whose Magic script is in layout/
CORE_LEAVES := wien_bridge demodulator ota_telescopic
BLOCKS := $(filter bias integrator2 comparator,$(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl)))
DRAWN := core $(BLOCKS)
core: build/core/core.spice

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/core.gds $(BLOCKS:%=build/layout/%.gds)

# Magic exits 0 after a script error, so the old GDS goes first and the log is read
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null > $*.log 2>&1 \
	  || { tail -20 $*.log; exit 1; }
	@! grep -n "^Error" build/layout/$*.log || { echo "$< stopped on an error"; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; exit 1; }

# the committed pictures of the layouts in doc/figures
picture: $(DRAWN:%=build/layout/%.gds)
	for cell in $(DRAWN); do \
	  klayout -zz -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd png=doc/figures/$${cell}_layout.png || exit 1; \
	done

# the datasheet's curves from the bench outputs of the last signoff run
plots:
	python3 doc/plots.py build/signoff/pastel_bridge

# magic's netlist plus the poly bodies' capacitance, which its tech file leaves out;
# the schematic copy with the same bodies serves the schematic runs of the bridge
TECH := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.tech
extracted: $(foreach cell,$(DRAWN),build/$(cell)/$(cell)_extracted.spice)

# each drawn cell: its schematic with every subcircuit that it uses, the
# match of its layout, and the project's extraction
define drawn_cell
build/$(1)/$(1).spice: $(2)
	@mkdir -p $$(dir $$@)
	cat $$^ > $$@

build/extracted/$(1).spice: build/layout/$(1).gds build/$(1)/$(1).spice
	signoff extract signoff/$(1).toml $(1) -D extracted=

build/$(1)/$(1)_extracted.spice build/$(1)/$(1)_body.spice &: build/extracted/$(1).spice build/$(1)/$(1).spice layout/extraction.py
	python3 layout/extraction.py $(TECH) build/extracted/$(1).spice build/$(1)/$(1).spice \
	  build/$(1)/$(1)_extracted.spice build/$(1)/$(1)_body.spice
endef

$(eval $(call drawn_cell,core,$(CORE_LEAVES:%=build/xschem/%.spice) spice/core.spice))
$(eval $(call drawn_cell,bias,build/xschem/bias.spice))
$(eval $(call drawn_cell,integrator2,build/xschem/ota_miller.spice spice/integrator2.spice))
$(eval $(call drawn_cell,comparator,build/xschem/comparator.spice))

# xschem wants its user folder, and runs started in one second can cut a netlist short
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# build, then the whole circuit against the model at the typical corner
run: all
	signoff sim signoff/pastel_bridge.toml modulator --corner tt --samples 0

# the unchopped stream: 137 decisions of a half at the product's N, against the model's free-running mean
run-unchopped: all
	signoff sim signoff/pastel_bridge.toml modulator_unchopped --corner tt --samples 0 --out build/signoff/unchopped

# the model's mean at every locked and crossed corner, with the pair each is given
CROSSED_CORNERS := $(shell sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' signoff/crossed.toml | paste -sd, -)
mean-range: all
	signoff sim signoff/crossed.toml mean_range --corner $(CROSSED_CORNERS) --samples 0 -j 2 --out build/signoff/mean_range

# offsets before trim over 30 fixed-seed mismatch samples at tt, from the
# block runs, in mean and kelvin, chopped and unchopped
OFFSETS := offset_first_uv offset_comparator_mv offset_mu offset_k offset_mu_chopped offset_k_chopped
offsets: all
	signoff sim signoff/pastel_bridge.toml offsets --corner tt --samples 30 -j 4 --out build/signoff/offsets
	python3 measure/spread.py build/signoff/offsets offsets 30 $(OFFSETS)

# the same with the schematic core, its poly bodies added by the bench
run-schematic: all
	signoff sim signoff/pastel_bridge.toml modulator --corner tt --samples 0 --schematic --out build/signoff/schematic

test: all
	python3 -c 'import pytest' 2>/dev/null || python3 -m pip install --no-cache-dir -q pytest
	python3 -m pytest -q

clean:
	rm -rf build
