# ----------------------------------------------------------------------------------------------
# slack.tcl: worst setup and hold slack of the routed erdon_cal at one corner (OpenROAD)
# ----------------------------------------------------------------------------------------------
# Environment: ODB, SPEF, LIB (that corner's Liberty alone), SDC, CORNER. Prints
# "slack_<CORNER>_ns = X", the lower of setup and hold, with the SDC's 5 % derates.

read_db $::env(ODB)
read_liberty $::env(LIB)
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded
set setup [sta::worst_slack -max]
set hold  [sta::worst_slack -min]
puts [format "setup_%s_ns = %.3f" $::env(CORNER) $setup]
puts [format "hold_%s_ns = %.3f" $::env(CORNER) $hold]
puts [format "slack_%s_ns = %.3f" $::env(CORNER) [expr {min($setup, $hold)}]]
