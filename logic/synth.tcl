yosys read_slang rtl/control.sv
yosys synth -top control -flatten
yosys dfflibmap -liberty $::env(LIBERTY)
yosys abc -liberty $::env(LIBERTY)
yosys opt_clean
yosys stat
yosys write_json build/logic/control.json
