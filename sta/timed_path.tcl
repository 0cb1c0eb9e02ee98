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

# ARRIVALS
# The arrival is read before report_checks runs. A new search frees the path ends that
# find_timing_paths returned, and reading one afterwards crashes sta.
foreach edge {rise fall} {
  set ends [find_timing_paths -path_delay max -through [get_pins latch/D] -${edge}_to [get_pins capture/D]]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths through latch/D to capture/D $edge, not 1"
  }
  set last [lindex [get_property [lindex $ends 0] points] end]
  set endpoint [get_full_name [get_property $last pin]]
  set arrival [get_property $last arrival]
  unset ends last
  if {$endpoint != "capture/D"} {
    error "path to capture/D $edge ends at $endpoint"
  }

  report_checks -path_delay max -through [get_pins latch/D] -${edge}_to [get_pins capture/D] \
    -format full_clock_expanded -fields {slew cap input_pins} -digits 3
  puts "arrival $edge $arrival"
}
