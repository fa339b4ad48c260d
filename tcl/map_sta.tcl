# Time the netlist of `nudge map` (design review D6) in OpenSTA.
#
#   MAP_LIBERTY="a.lib
#   b.lib" MAP_NETLIST=netlist.v MAP_TOP=reg4_en MAP_CLOCK=clk MAP_PERIOD=1000 \
#     sta -no_init -exit tcl/map_sta.tcl
#
# OpenSTA's sta takes only the script, so the inputs come from the environment:
#   MAP_LIBERTY  Liberty files, one a line, read in that order
#   MAP_NETLIST  the mapped Verilog netlist written by Yosys
#   MAP_TOP      the top module
#   MAP_CLOCK    the clock port
#   MAP_PERIOD   the clock period in the time unit of the first library read
#                (1000 for 1000 ps when time_unit is "1ps")
# Inputs other than the clock and all outputs get a delay of 0 against the clock.
# It prints "map_sta: registers N, data pins with setup and hold paths M", then
# "map_sta: path_delay max" and "map_sta: path_delay min" before the two reports;
# the caller reads the slack line after each and treats any line with "Warning" or
# "Error" as a failure. Exit code: 0 timed, 1 a step failed, 2 an input missing.

foreach var {MAP_LIBERTY MAP_NETLIST MAP_TOP MAP_CLOCK MAP_PERIOD} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    puts "Error: set $var (see the head of map_sta.tcl)"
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

# A flip-flop whose Liberty cell has no setup or hold timing group on its data pin leaves
# that pin out of all_registers -data_pins and out of every report; count both so the
# caller can tell.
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
