# Conversion logic: isolation cells in the synthesised netlist

The first synthesis of pastel_logic with the decimator put kit isolation cells (sky130_fd_sc_hd__lpflow_*)
into the netlist, because abc took them as ordinary gates from the tt Liberty. They belong to power-domain
crossings, which the logic does not have, and the SPICE netlist of kit cells would have carried them into
the power row. `logic/synth.tcl` now passes `-dont_use *lpflow*` to dfflibmap and abc, and the netlist holds only plain
gates, flip-flops and the clock gates.
