# loopctl slack per corner

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# routed parasitics, at both corners
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Print worst slacks by sta::worst_slack, since report_worst_slack here takes no corner.
foreach corner $::env(CORNERS) {
  puts "corner $corner"
  foreach check {max min} {
    puts [format "worst slack %s %.4f" $check [sta::worst_slack -$check -corner $corner]]
  }
}
