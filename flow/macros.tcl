# Macro placement: each byte's eight lanes in two rows of four against the edge that faces its
# slices (byte 0 the top, byte 1 the bottom) and the die edge (left), and its byte_ctl beside them on
# the right. The top's own cells take the band between the bytes and the rest of the right column.
# Origins snap to 0.432 um in x and 2.16 um in y, where the tracks of M2 to M5 and the rows repeat.
# Macros stand 4.32 um apart: a narrower channel left the power grid a strip it could not reach.
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_lx [expr {double([$core xMin]) / $dbu}]
set core_ly [expr {double([$core yMin]) / $dbu}]
set core_ux [expr {double([$core xMax]) / $dbu}]
set core_uy [expr {double([$core yMax]) / $dbu}]
set gap 4.32

proc snap { value pitch } { expr {round(floor($value / $pitch + 1e-6) * $pitch * 1000) / 1000.0} }
proc snap_up { value pitch } { expr {round(ceil($value / $pitch - 1e-6) * $pitch * 1000) / 1000.0} }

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
set x0 [snap_up [expr {$core_lx + 0.432}] 0.432]
set step_x [expr {$lane_w + $gap}]
set top_a [snap [expr {$core_uy - $lane_h - 0.5}] 2.16]
set top_b [snap [expr {$top_a - $gap - $lane_h}] 2.16]
set bottom_a [snap_up $core_ly 2.16]
set bottom_b [snap_up [expr {$bottom_a + $lane_h + $gap}] 2.16]
set rows [dict create 0 [list $top_a $top_b] 1 [list $bottom_a $bottom_b]]
foreach y {0 1} {
  for { set b 0 } { $b < 8 } { incr b } {
    set x [snap [expr {$x0 + ($b % 4) * $step_x}] 0.432]
    place_at [dict get $lanes $y $b] $x [lindex [dict get $rows $y] [expr {$b / 4}]]
  }
}

# byte_ctl to the right of its lanes
set ctl_x [snap_up [expr {$x0 + 3 * $step_x + $lane_w + $gap}] 0.432]
set ctl_top [snap [expr {$core_uy - $ctl_h - 0.5}] 2.16]
if { $ctl_x + $ctl_w > $core_ux - 0.432 || $ctl_top < $bottom_a + $ctl_h + $gap } {
  error [format "macros.tcl: byte_ctl (%.2f x %.2f um) does not fit the right column (%.2f x %.2f um)" \
           $ctl_w $ctl_h [expr {$core_ux - $ctl_x}] [expr {$core_uy - $core_ly}]]
}
place_at [dict get $ctls 0] $ctl_x $ctl_top
place_at [dict get $ctls 1] $ctl_x $bottom_a
