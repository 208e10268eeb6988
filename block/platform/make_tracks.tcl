# ------------------------------------------------------------------------------
# make_tracks.tcl : routing tracks counted from the core origin
# ------------------------------------------------------------------------------

# make_tracks counts offsets from the die origin, but the cell pins sit on
# the Metal2 crossings of the row template. Each offset is therefore taken
# back from the origin of the lowest row, where the first site starts.

set block [ord::get_db_block]
set die   [$block getDieArea]
set dbu   [$block getDbUnitsPerMicron]

set origin_x {}
set origin_y {}
foreach row [$block getRows] {
  lassign [$row getOrigin] x y
  if { $origin_y eq "" || $y < $origin_y || ($y == $origin_y && $x < $origin_x) } {
    set origin_x $x
    set origin_y $y
  }
}

proc from_origin { origin die_edge start pitch } {
  global dbu
  set pitch [expr { round($pitch * $dbu) }]
  set offset [expr { ($origin - $die_edge + round($start * $dbu)) % $pitch }]
  return [expr { double($offset) / $dbu }]
}

set x_offset [from_origin $origin_x [$die xMin] 0.24 0.48]
set y_offset [from_origin $origin_y [$die yMin] 0.0 0.42]

# Template layers
foreach layer { Metal1 Metal2 Metal3 Metal4 Metal5 } {
  make_tracks $layer -x_offset $x_offset -x_pitch 0.48 -y_offset $y_offset -y_pitch 0.42
}

# Top metals, power straps only
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0
