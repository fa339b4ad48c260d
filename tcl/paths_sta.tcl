# sta takes no script arguments, so the inputs come from the environment: PATHS_LIBERTY (one
# file), PATHS_NETLIST, PATHS_TOP, PATHS_CLOCK, PATHS_PERIOD and PATHS_CLOCK_SLEW (both in the
# library's time unit) and PATHS_SELECT, which is empty or holds one path a line as pairs of
# report_checks option and pin (from _34_/CLK fall_through _34_/QN ... rise_to _34_/D)

foreach var {PATHS_LIBERTY PATHS_NETLIST PATHS_TOP PATHS_CLOCK PATHS_PERIOD PATHS_CLOCK_SLEW} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    puts "Error: set $var"
    exit 2
  }
}
set select ""
if {[info exists ::env(PATHS_SELECT)]} {
  set select $::env(PATHS_SELECT)
}

if {[catch {read_liberty $::env(PATHS_LIBERTY)} msg]} {
  puts "Error: read_liberty $::env(PATHS_LIBERTY): $msg"
  exit 1
}
if {[catch {read_verilog $::env(PATHS_NETLIST)} msg]} {
  puts "Error: read_verilog $::env(PATHS_NETLIST): $msg"
  exit 1
}
if {[catch {link_design $::env(PATHS_TOP)} msg]} {
  puts "Error: link_design $::env(PATHS_TOP): $msg"
  exit 1
}

# constraints
set clock_port [get_ports $::env(PATHS_CLOCK)]
create_clock -name $::env(PATHS_CLOCK) -period $::env(PATHS_PERIOD) $clock_port
set_input_transition $::env(PATHS_CLOCK_SLEW) $clock_port
# An ideal clock takes its slew from the clock, not from the port, so the clock pins would see
# 0 ps and every launching stage would be read off its table below the first slew.
set_clock_transition $::env(PATHS_CLOCK_SLEW) [get_clocks $::env(PATHS_CLOCK)]
set_input_delay 0 -clock $::env(PATHS_CLOCK) [delete_from_list [all_inputs] $clock_port]
set_output_delay 0 -clock $::env(PATHS_CLOCK) [all_outputs]

# connectivity
puts "paths_sta: netlist"
foreach inst [get_cells *] {
  set cell [get_property $inst ref_name]
  foreach pin [get_pins -of_objects $inst -filter "direction == input || direction == output"] {
    set nets [get_nets -quiet -of_objects $pin]
    set net [expr {[llength $nets] == 1 ? [get_full_name $nets] : "-"}]
    set name [get_property $pin lib_pin_name]
    puts "paths_sta: pin [get_full_name $inst] $cell $name [get_property $pin direction] $net"
  }
}
foreach port [get_ports *] {
  puts "paths_sta: port [get_full_name $port] [get_property $port direction]"
}

# paths
set fields {slew capacitance input_pin net fanout}
puts "paths_sta: paths"
if {$select eq ""} {
  set ends [all_registers -edge_triggered -data_pins]
  set starts [all_registers -edge_triggered -clock_pins]
  if {[llength $ends] == 0 || [llength $starts] == 0} {
    puts "paths_sta: no edge-triggered registers"
  } else {
    report_checks -path_delay max -from $starts -to $ends -group_path_count [llength $ends] \
      -endpoint_path_count 1 -fields $fields -digits 4 -format full_clock_expanded
  }
} else {
  foreach line [split $select "\n"] {
    if {$line eq ""} { continue }
    set options {}
    foreach {option pin} $line {
      lappend options -$option [get_pins $pin]
    }
    puts "paths_sta: path"
    report_checks -path_delay max {*}$options -group_path_count 1 -endpoint_path_count 1 \
      -fields $fields -digits 4 -format full_clock_expanded
  }
}
puts "paths_sta: end"
exit 0
