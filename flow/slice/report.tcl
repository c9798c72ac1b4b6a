# Figures of the routed slice at one corner: openroad -exit flow/slice/report.tcl
# with SLICE_RESULTS (the flow's results folder), SLICE_LIBERTY and SLICE_CORNER.
foreach name {SLICE_RESULTS SLICE_LIBERTY SLICE_CORNER} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "$name is not set"
  }
}
set results $::env(SLICE_RESULTS)
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
  if { ![file isfile $results/$file] } {
    error "missing $results/$file"
  }
}

read_liberty $::env(SLICE_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

set block [ord::get_db_block]
set um2 [expr { double([$block getDefUnits]) ** 2 }]

# areas, with taps and fill apart from the logic
set logic 0.0
set taps 0.0
set fill 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set area [expr { [$master getWidth] * [$master getHeight] / $um2 }]
  switch -glob [$master getName] {
    abwide_tap { set taps [expr { $taps + $area }] }
    abwide_fill_* { set fill [expr { $fill + $area }] }
    default { set logic [expr { $logic + $area }] }
  }
}
set core [$block getCoreArea]
set core_area [expr { [$core dx] * [$core dy] / $um2 }]

# routed wire of signal and clock nets, summed over the layers
utl::redirectStringBegin
report_wire_length -summary -detailed_route
set lengths [utl::redirectStringEnd]
set wire 0.0
set layers 0
foreach line [split $lengths "\n"] {
  if { [regexp {^\s*(Metal\d|TopMetal\d)\s+([0-9.]+)um} $line -> layer length] } {
    set wire [expr { $wire + $length }]
    incr layers
  }
}
if { $layers == 0 } {
  error "no wire length by layer in:\n$lengths"
}

puts [format "figure corner %s" $::env(SLICE_CORNER)]
puts [format "figure cell_area_um2 %.1f" $logic]
puts [format "figure tap_area_um2 %.1f" $taps]
puts [format "figure fill_area_um2 %.1f" $fill]
puts [format "figure core_area_um2 %.1f" $core_area]
puts [format "figure utilisation %.3f" [expr { ($logic + $taps) / $core_area }]]
puts [format "figure wire_length_um %.1f" $wire]
puts [format "figure worst_setup_slack_ns %.3f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts [format "figure worst_hold_slack_ns %.3f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
