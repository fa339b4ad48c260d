# inputs from the environment: LIBERTY_FILE (read) and LIBERTY_OUT (written)

foreach var {LIBERTY_FILE LIBERTY_OUT} {
  if {![info exists ::env($var)] || $::env($var) eq ""} {
    puts "Error: set $var (LIBERTY_FILE: the Liberty file to read, LIBERTY_OUT: the file to write)"
    exit 2
  }
}
set liberty_file $::env(LIBERTY_FILE)
set liberty_out $::env(LIBERTY_OUT)

set t0 [clock microseconds]
if {[catch {read_liberty $liberty_file} msg]} {
  puts "Error: read_liberty $liberty_file: $msg"
  exit 1
}
set t1 [clock microseconds]
set lib_name [get_name [lindex [get_libs *] end]]
# sta::write_liberty is not exported to the global namespace (OpenSTA 3.1.0)
if {[catch {sta::write_liberty $lib_name $liberty_out} msg]} {
  puts "Error: sta::write_liberty $lib_name $liberty_out: $msg"
  exit 1
}
set t2 [clock microseconds]
puts "write_liberty: $lib_name"
# wall time of each command in microseconds
puts "write_liberty: read_liberty_us [expr {$t1 - $t0}] write_liberty_us [expr {$t2 - $t1}]"
exit 0
