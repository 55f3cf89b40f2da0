current_design pastel_logic

set period 125.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# inputs
# The comparator decides on eval, a register of this block, so its outputs move only after a clock
# edge and settle well before the next one. rst_n is timed as a synchronous input too. That is
# stricter than needed, because only the synchroniser's first stage can change as rst_n releases.
# chop_en and pair are static settings, read once a drive period on the gated clock.
set inputs [get_ports {rst_n chop_en pair[*] compp compn}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $inputs
set_input_delay -clock clk -max [expr {0.5 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# outputs, each into one sky130_fd_sc_hd__buf_2 and its wire
set outputs [get_ports {drive dem eval reset bs strobe chl start valid code[*]}]
set_load 0.005 $outputs
set_output_delay -clock clk -max [expr {0.5 * $period}] $outputs
set_output_delay -clock clk -min 0.0 $outputs
