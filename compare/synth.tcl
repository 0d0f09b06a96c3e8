yosys -import
# yosys expands no environment variables in a script, so make compare passes TOP, LIBERTY and JSON
read_verilog compare/[string range $::env(TOP) 4 end].v
synth -top $::env(TOP) -flatten

abc -liberty $::env(LIBERTY)
opt_clean
stat -liberty $::env(LIBERTY)
write_json $::env(JSON)
