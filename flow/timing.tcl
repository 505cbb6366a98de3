# one corner per session: DECIMATOR_ODB, _SPEF, _LIB and _SDC name the inputs
read_liberty $::env(DECIMATOR_LIB)
read_db $::env(DECIMATOR_ODB)
read_spef $::env(DECIMATOR_SPEF)

set ::clock_tree_built 1
read_sdc $::env(DECIMATOR_SDC)

# the SDC's loads are timed right only once the parasitics are read after them
read_spef $::env(DECIMATOR_SPEF)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3

puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
