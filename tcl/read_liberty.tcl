# Read one Liberty file with OpenSTA and exit.
#
#   LIBERTY_FILE=path/to/cells.lib sta -no_init -exit tcl/read_liberty.tcl
#
# OpenSTA's sta takes only the script, no script arguments, so the file comes
# from the environment variable LIBERTY_FILE. OpenSTA prints its own warnings
# on stdout as lines starting with "Warning"; callers treat any line with
# "Warning" or "Error" as a failure. Exit code: 0 read, 1 read failed,
# 2 no file given.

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
