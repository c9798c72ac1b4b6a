# Worst slacks of the routed slice in OpenSTA alone, from the written netlist
# and parasitics: sta -exit flow/slice/sta.tcl with SLICE_RESULTS, SLICE_LIBERTY
# and SLICE_CORNER, as for report.tcl.
foreach name {SLICE_RESULTS SLICE_LIBERTY SLICE_CORNER} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
set results $::env(SLICE_RESULTS)

read_liberty $::env(SLICE_LIBERTY)
read_verilog $results/6_final.v
link_design onehot_slice
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

puts [format "figure corner %s" $::env(SLICE_CORNER)]
puts [format "figure worst_setup_slack_ns %.3f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "figure worst_hold_slack_ns %.3f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
