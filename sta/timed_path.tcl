# INPUTS
foreach name {UNSURE_LIBERTY UNSURE_CLOCK_TRANSITION} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
set here [file dirname [file normalize [info script]]]

# DESIGN
read_liberty $::env(UNSURE_LIBERTY)
set_cmd_units -time ps -capacitance fF
read_verilog [file join $here timed_path.v]
link_design timed_path

# CONSTRAINTS
create_clock -name clk -period 1000 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_transition $::env(UNSURE_CLOCK_TRANSITION) [get_ports clk]

# POINTS
# A path point has an arrival but no slew in this OpenSTA, so the slew printed is the pin's own
# for the point's edge. Where the pin has an arrival of its own, it must equal the point's, which
# confirms the edge. Behind the transparent latch the pins have none (-INF), and their slew is zero.
proc pin_figures {name edge} {
  set pin [get_pins $name]
  return [list [get_property $pin arrival_max_$edge] [get_property $pin slew_max_$edge]]
}

# ARRIVALS
# The path points are read before any other query. A new search frees the path ends that
# find_timing_paths returned, and reading one afterwards crashes sta or returns garbage.
foreach edge {rise fall} {
  set ends [find_timing_paths -path_delay max -through [get_pins latch/D] -${edge}_to [get_pins capture/D]]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths through latch/D to capture/D $edge, not 1"
  }
  set data {}
  foreach point [get_property [lindex $ends 0] points] {
    lappend data [list [get_full_name [get_property $point pin]] [get_property $point arrival]]
  }
  unset ends point
  lassign [lindex $data end] endpoint arrival
  if {$endpoint != "capture/D"} {
    error "path to capture/D $edge ends at $endpoint"
  }

  # Clock network, on its rising edge
  set lines {}
  foreach name {gate/CLK gate/GCLK launch/CLK} {
    lassign [pin_figures $name rise] pin_arrival pin_slew
    lappend lines [format "point %s %s rise %.6f %.6f" $edge $name $pin_arrival $pin_slew]
  }

  # Data path, every point on the endpoint edge
  foreach row $data {
    lassign $row name point_arrival
    lassign [pin_figures $name $edge] pin_arrival pin_slew
    if {![string match -nocase "*inf*" $pin_arrival] && abs($point_arrival - $pin_arrival) > 1e-3} {
      error "$name $edge arrival is $pin_arrival, the path point has $point_arrival"
    }
    lappend lines [format "point %s %s %s %.6f %.6f" $edge $name $edge $point_arrival $pin_slew]
  }

  report_checks -path_delay max -through [get_pins latch/D] -${edge}_to [get_pins capture/D] \
    -format full_clock_expanded -fields {slew cap input_pins} -digits 3
  puts [join $lines "\n"]
  puts "arrival $edge $arrival"
}
