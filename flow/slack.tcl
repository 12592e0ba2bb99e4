# Sign-off slack of the routed sequencer at one corner: openroad -no_init -exit flow/slack.tcl, with
# FLOW_LIB (that corner's Liberty, the only one loaded), FLOW_ODB (6_final.odb), FLOW_SPEF (6_final.spef),
# FLOW_SDC (flow/chola_seq.sdc, 5% derate inside) and FLOW_REPORT (where the figures go) in the environment.
# tools/flow_figures.py reads the report's two 'worst slack' lines.
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
set sta_recovery_removal_checks_enabled 1 ;# the reset's recovery and removal count as setup and hold
set ::clock_tree_built 1                   ;# propagated clocks, port budgets from the tree's mean arrival
read_sdc $::env(FLOW_SDC)

set out [open $::env(FLOW_REPORT) w]
puts $out "liberty $::env(FLOW_LIB)"
puts $out "worst slack max [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $out "worst slack min [sta::format_time [sta::worst_slack_cmd min] 4]"
close $out
# the paths behind the figures, for the record
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -violators
