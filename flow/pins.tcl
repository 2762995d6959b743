# Each byte's word bus and read bundle leave on the edge that faces its slices: byte 0 (DQ0 to DQ7,
# DQS0) the top edge, byte 1 the bottom. The controller, APB and ZQ pins face the core (right), and
# the clock entry the die edge (left).
proc byte_pins { y } {
  set pins {}
  for { set lane [expr {8 * $y}] } { $lane < 8 * $y + 8 } { incr lane } {
    for { set i [expr {8 * $lane}] } { $i < 8 * $lane + 8 } { incr i } {
      lappend pins "dq_q\[$i\]" "rd_byte\[$i\]"
    }
    for { set i [expr {6 * $lane}] } { $i < 6 * $lane + 6 } { incr i } {
      lappend pins "dq_dly\[$i\]"
    }
    lappend pins "rd_wclk\[$lane\]" "rd_rst\[$lane\]"
  }
  for { set i [expr {8 * $y}] } { $i < 8 * $y + 8 } { incr i } {
    lappend pins "dqs_q\[$i\]" "gate_q\[$i\]"
  }
  for { set i [expr {6 * $y}] } { $i < 6 * $y + 6 } { incr i } {
    lappend pins "wdqs_code\[$i\]"
  }
  lappend pins "dqs\[$y\]" "gate\[$y\]"
  return $pins
}

set_io_pin_constraint -pin_names [byte_pins 0] -region top:*
set_io_pin_constraint -pin_names [byte_pins 1] -region bottom:*
set_io_pin_constraint -pin_names {ck1g rst_n} -region left:*
