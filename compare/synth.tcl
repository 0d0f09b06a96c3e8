yosys -import
read_verilog compare/adder4.v
synth -top kit_adder4 -flatten

# yosys expands no environment variables in a script, so make compare passes LIBERTY and JSON
abc -liberty $::env(LIBERTY)
opt_clean
stat -liberty $::env(LIBERTY)
write_json $::env(JSON)
