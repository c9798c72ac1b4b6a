# Tracks of the abwide template, counted from the first row's origin: Metal1,
# Metal3 and Metal5 at y = 0.21 + 0.42 k, Metal2 and Metal4 at x = 0.24 + 0.48 k.
set block [ord::get_db_block]
set origin [[lindex [$block getRows] 0] getOrigin]
set dbu [$block getDefUnits]
set x_offset [expr { ([lindex $origin 0] + round(0.24 * $dbu)) % round(0.48 * $dbu) / double($dbu) }]
set y_offset [expr { ([lindex $origin 1] + round(0.21 * $dbu)) % round(0.42 * $dbu) / double($dbu) }]

foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
