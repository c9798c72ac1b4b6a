# The flow must place and route the mapped rivals as they are. Without this,
# eliminate_dead_logic takes the bus keeper for the only driver of a tri-state
# bus and removes the sixteen drivers as unused, and timing-driven placement
# removes the select and clock buffers. The domino cells stay free, because
# clock tree synthesis reconnects their CK pins.

# supplies first: global_connect leaves the pins of a dont_touch instance alone
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

foreach pattern {abwide_tinv_* abwide_buskeep abwide_buf_x4} {
  set cells [get_cells -filter "ref_name =~ $pattern" *]
  if { [llength $cells] > 0 } {
    set_dont_touch $cells
  }
}
