# runs every tests/test_*.tcl; the last line is the count

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib.tcl]
cd $root
# the test inputs are built first, into build/cases, by their generators in tests/cases
foreach gen [lsort [glob -directory [file join $root tests cases] gen_*.tcl]] {
    if {[catch {exec tclsh $gen 2>@1} msg]} {
        puts "FAIL [file tail $gen]: $msg"
        puts "0 passed, 1 failed"
        exit 1
    }
}
foreach file [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    puts "# [file tail $file]"
    if {[catch {source $file} msg]} {
        incr t::failed
        puts "FAIL [file tail $file]: $msg"
    }
}
puts "$t::passed passed, $t::failed failed"
exit [expr {$t::failed > 0}]
