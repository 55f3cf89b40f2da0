yosys read_liberty -lib $::env(LIBERTY)
yosys read_slang -D SYNTHESIS --top pastel_logic rtl/clock_gate.sv rtl/control.sv rtl/decimator.sv rtl/pastel_logic.sv
yosys synth -top pastel_logic -flatten
yosys dfflibmap -dont_use *lpflow* -liberty $::env(LIBERTY)
yosys abc -dont_use *lpflow* -liberty $::env(LIBERTY)
yosys opt_clean
yosys stat -liberty $::env(LIBERTY)
yosys write_json build/logic/pastel_logic.json
