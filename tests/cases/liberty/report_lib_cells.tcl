# input from the environment: LIBERTY_FILE

if {![info exists ::env(LIBERTY_FILE)] || $::env(LIBERTY_FILE) eq ""} {
  puts "Error: set LIBERTY_FILE to the Liberty file to read"
  exit 2
}

if {[catch {read_liberty $::env(LIBERTY_FILE)} msg]} {
  puts "Error: read_liberty $::env(LIBERTY_FILE): $msg"
  exit 1
}

# every cell of the library just read
set lib [get_name [lindex [get_libs *] end]]
foreach cell [get_lib_cells $lib/*] {
  report_lib_cell $lib/[get_name $cell]
}
exit 0
