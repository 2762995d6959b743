# Macro placement: each byte's eight lanes in two rows of four against the edge that faces its
# slices (byte 0 the top, byte 1 the bottom), the two byte_ctl side by side in the band between.
# Origins snap to 0.432 um in x and 2.16 um in y, where the tracks of M2 to M5 and the rows repeat.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_lx [expr {double([$core xMin]) / $dbu}]
set core_ly [expr {double([$core yMin]) / $dbu}]
set core_ux [expr {double([$core xMax]) / $dbu}]
set core_uy [expr {double([$core yMax]) / $dbu}]
set gap 1.728

proc snap { value pitch } { expr {round(floor($value / $pitch + 1e-6) * $pitch * 1000) / 1000.0} }

proc size_of { master } {
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  list [expr {double([$master getWidth]) / $dbu}] [expr {double([$master getHeight]) / $dbu}]
}

proc place_at { inst x y } {
  set dbu [[ord::get_db_block] getDbUnitsPerMicron]
  $inst setOrient R0
  $inst setLocation [expr {round($x * $dbu)}] [expr {round($y * $dbu)}]
  $inst setPlacementStatus FIRM
  puts "macro [$inst getName] at $x $y"
}

# instances by byte and lane
set lanes [dict create]
set ctls [dict create]
foreach inst [$block getInsts] {
  set master [[$inst getMaster] getName]
  set name [$inst getName]
  if { $master == "dq_lane" } {
    regexp {g_byte\\?\[(\d)\\?\]\.g_lane\\?\[(\d)\\?\]} $name -> y b
    dict set lanes $y $b $inst
    set lane_size [size_of [$inst getMaster]]
  } elseif { $master == "byte_ctl" } {
    regexp {g_byte\\?\[(\d)\\?\]} $name -> y
    dict set ctls $y $inst
    set ctl_size [size_of [$inst getMaster]]
  }
}
if { [dict size $lanes] != 2 || [dict size [dict get $lanes 0]] != 8 || [dict size [dict get $lanes 1]] != 8 \
       || [dict size $ctls] != 2 } {
  error "macros.tcl: expected 16 dq_lane and 2 byte_ctl instances"
}
lassign $lane_size lane_w lane_h
lassign $ctl_size ctl_w ctl_h

# lanes
set span [expr {4 * $lane_w + 3 * $gap}]
set x0 [snap [expr {$core_lx + ($core_ux - $core_lx - $span) / 2}] 0.432]
set step_x [expr {$lane_w + $gap}]
set top_a [snap [expr {$core_uy - $lane_h - 0.5}] 2.16]
set top_b [snap [expr {$top_a - $gap - $lane_h}] 2.16]
set bottom_a [expr {ceil($core_ly / 2.16) * 2.16}]
set bottom_b [expr {ceil(($bottom_a + $lane_h + $gap) / 2.16) * 2.16}]
set rows [dict create 0 [list $top_a $top_b] 1 [list $bottom_a $bottom_b]]
foreach y {0 1} {
  for { set b 0 } { $b < 8 } { incr b } {
    set x [snap [expr {$x0 + ($b % 4) * $step_x}] 0.432]
    place_at [dict get $lanes $y $b] $x [lindex [dict get $rows $y] [expr {$b / 4}]]
  }
}

# byte_ctl in the band between the lane rows
set band_ly [expr {$bottom_b + $lane_h + $gap}]
set band_uy [expr {$top_b - $gap}]
if { $band_uy - $band_ly < $ctl_h || 2 * $ctl_w + 3 * $gap > $core_ux - $core_lx } {
  error [format "macros.tcl: byte_ctl (%.2f x %.2f um) does not fit the band of %.2f x %.2f um between the lanes" \
           $ctl_w $ctl_h [expr {$core_ux - $core_lx}] [expr {$band_uy - $band_ly}]]
}
set ctl_y [snap [expr {($band_ly + $band_uy - $ctl_h) / 2}] 2.16]
if { $ctl_y < $band_ly } { set ctl_y [expr {ceil($band_ly / 2.16) * 2.16}] }
place_at [dict get $ctls 0] [snap [expr {$core_lx + $gap}] 0.432] $ctl_y
place_at [dict get $ctls 1] [snap [expr {$core_ux - $gap - $ctl_w}] 0.432] $ctl_y
