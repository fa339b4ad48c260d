# sta takes no script arguments, so the inputs come from the environment: MAP_LIBERTY (one file
# a line), MAP_NETLIST, MAP_TOP, MAP_CLOCK and MAP_PERIOD (in the first library's time unit)

foreach var {MAP_LIBERTY MAP_NETLIST MAP_TOP MAP_CLOCK MAP_PERIOD} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    puts "Error: set $var"
    exit 2
  }
}

foreach liberty_file [split $::env(MAP_LIBERTY) "\n"] {
  if {$liberty_file eq ""} { continue }
  if {[catch {read_liberty $liberty_file} msg]} {
    puts "Error: read_liberty $liberty_file: $msg"
    exit 1
  }
}
if {[catch {read_verilog $::env(MAP_NETLIST)} msg]} {
  puts "Error: read_verilog $::env(MAP_NETLIST): $msg"
  exit 1
}
if {[catch {link_design $::env(MAP_TOP)} msg]} {
  puts "Error: link_design $::env(MAP_TOP): $msg"
  exit 1
}

set clock_port [get_ports $::env(MAP_CLOCK)]
create_clock -name $::env(MAP_CLOCK) -period $::env(MAP_PERIOD) $clock_port
set_input_delay 0 -clock $::env(MAP_CLOCK) [delete_from_list [all_inputs] $clock_port]
set_output_delay 0 -clock $::env(MAP_CLOCK) [all_outputs]

# A flip-flop cell without setup and hold groups on its data pin leaves that pin out of every
# report, so the timed pins are counted for the caller to compare with the registers.
set data_pins [all_registers -data_pins]
set timed 0
foreach pin $data_pins {
  set ok 1
  foreach delay {max min} {
    if {[llength [find_timing_paths -to $pin -path_delay $delay]] == 0} {
      puts "map_sta: untimed [get_full_name $pin] path_delay $delay"
      set ok 0
    }
  }
  incr timed $ok
}
puts "map_sta: registers [llength [all_registers -cells]], data pins with setup and hold paths $timed"

puts "map_sta: path_delay max"
report_checks -path_delay max -digits 3
puts "map_sta: path_delay min"
report_checks -path_delay min -digits 3
puts "map_sta: end"
exit 0
