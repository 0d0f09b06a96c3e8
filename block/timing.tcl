# setup and hold of the routed block at one corner: openroad -exit block/timing.tcl, with KIT_LIB, KURIV_LIB,
# ODB, SPEF and CORNER in the environment
read_liberty $::env(KIT_LIB)
read_liberty $::env(KURIV_LIB)
read_db $::env(ODB)
read_sdc [file join [file dirname [info script]] constraint.sdc]
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
puts "corner = $::env(CORNER)"

# the slowest path through each carry cell and the voter, then the worst of each group
report_checks -path_delay max -through [get_pins u_cla1/C*] -fields {slew cap} -digits 3
report_checks -path_delay max -through [get_pins u_cla2f/C*] -fields {slew cap} -digits 3
report_checks -path_delay max -through [get_pins u_vote/Y] -fields {slew cap} -digits 3
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
