# input from the environment: LIBERTY_FILE

if {![info exists ::env(LIBERTY_FILE)] || $::env(LIBERTY_FILE) eq ""} {
  puts "Error: set LIBERTY_FILE to the Liberty file to read"
  exit 2
}
set liberty_file $::env(LIBERTY_FILE)

if {[catch {read_liberty $liberty_file} msg]} {
  puts "Error: read_liberty $liberty_file: $msg"
  exit 1
}

set lib [lindex [get_libs *] end]
puts "read_liberty: [get_name $lib], [llength [get_lib_cells [get_name $lib]/*]] cells"
exit 0
