# runs every tests/test_*.tcl; the last line is the count

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
foreach file [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    puts "# [file tail $file]"
    if {[catch {source $file} msg]} {
        incr t::failed
        puts "FAIL [file tail $file]: $msg"
    }
}
puts "$t::passed passed, $t::failed failed"
exit [expr {$t::failed > 0}]
