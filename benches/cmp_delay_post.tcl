# tcq from the last two trials of cmp_delay: clkc 50% rising to cmp 50%, one rise and one fall, the worse printed
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas raw.tcl]

set raw [meas::read_raw [file join $::env(SIGNOFF_DIR) cmp_delay.raw]]
set t [meas::vec $raw time]
set clk [meas::vec $raw v(clkc)]
set out [meas::vec $raw v(cmp)]
set vddd [meas::vec $raw v(vddd)]
set half [expr {[lindex $vddd end] / 2.0}]

# every rising clkc edge
set edges {}
set after -1
while {![catch {meas::cross $t $clk $half rise $after} tc]} {
    lappend edges $tc
    set after [expr {$tc + 1e-9}]
}
if {[llength $edges] < 3} {
    error "cmp_delay: [llength $edges] clkc edges, need at least 3"
}

# the last two complete trials: each must move cmp, one up and one down
set delays {}
foreach k {end-2 end-1} {
    set t0 [lindex $edges $k]
    set t1 [lindex $edges [expr {[lsearch $edges $t0] + 1}]]
    set tc [meas::cross $t $out $half either $t0]
    if {$tc >= $t1} {
        error "cmp_delay: cmp did not move in the trial at [format %.4g $t0] s"
    }
    set dir [expr {[meas::at $t $out [expr {$tc + 0.5e-9}]] > $half ? "rise" : "fall"}]
    dict set delays $dir [expr {($tc - $t0) * 1e9}]
}
if {[dict size $delays] != 2} {
    error "cmp_delay: the last two trials did not give one rise and one fall ([dict keys $delays])"
}
puts [format "tcq_rise_ns = %.4f" [dict get $delays rise]]
puts [format "tcq_fall_ns = %.4f" [dict get $delays fall]]
puts [format "tcq_ns = %.4f" [tcl::mathfunc::max {*}[dict values $delays]]]
