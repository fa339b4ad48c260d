# Read one Liberty file with OpenSTA and write it back with OpenSTA's own writer.
#
#   LIBERTY_FILE=in.lib LIBERTY_OUT=out.lib sta -no_init -no_splash -exit tcl/write_liberty.tcl
#
# OpenSTA's sta takes only the script, so both files come from environment
# variables. The writer is sta::write_liberty LIBNAME FILE (OpenSTA 3.1.0; it is
# not exported to the global namespace). Its text is OpenSTA's view of the
# library: two libraries OpenSTA reads the same way give the same text.
# It prints the wall time of read_liberty and of sta::write_liberty in
# microseconds (Tcl clock microseconds around each command).
# Exit code: 0 written, 1 read or write failed, 2 a variable is not set.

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
if {[catch {sta::write_liberty $lib_name $liberty_out} msg]} {
  puts "Error: sta::write_liberty $lib_name $liberty_out: $msg"
  exit 1
}
set t2 [clock microseconds]
puts "write_liberty: $lib_name"
# Wall time of each command inside this sta process, in microseconds (Tcl clock).
puts "write_liberty: read_liberty_us [expr {$t1 - $t0}] write_liberty_us [expr {$t2 - $t1}]"
exit 0
