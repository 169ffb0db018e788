source [file join $root meas raw.tcl]
source [file join $root meas codes.tcl]
set cases [file join $root build cases]

proc read_codes {name} {
    set r [meas::read_raw [file join $::cases $name]]
    set bits {}
    for {set b 9} {$b >= 0} {incr b -1} {lappend bits [meas::vec $r v(dout$b)]}
    return [meas::codes [meas::vec $r time] [meas::vec $r v(done)] $bits 1.8]
}

test codes_known {
    set c [read_codes codes_three.raw]
    if {$c ne {512 1023 37}} {error "codes $c"}
}

test codes_bit_between_levels_fails {
    expect_error {read_codes codes_midbit.raw}
}

test codes_truncated_fails {
    expect_error {read_codes codes_cut.raw}
}

test ideal_code_floor_and_clip {
    set lsb [expr {2.4 / 1024}]
    if {[meas::ideal_code 0.0 $lsb] != 512} {error "zero"}
    if {[meas::ideal_code [expr {-0.5 * $lsb}] $lsb] != 511} {error "floor of a negative input"}
    if {[meas::ideal_code [expr {1.5 * $lsb}] $lsb] != 513} {error "floor of a positive input"}
    if {[meas::ideal_code 2.0 $lsb] != 1023} {error "top clip"}
    if {[meas::ideal_code -2.0 $lsb] != 0} {error "bottom clip"}
}

test max_error_worst_either_order {
    if {[meas::max_error {10 20 30} {11 23 30}] != 3} {error "first order"}
    if {[meas::max_error {30 20 10} {30 23 11}] != 3} {error "second order"}
    if {[meas::max_error {5 5} {8 4}] != 3} {error "sign"}
    expect_error {meas::max_error {1 2} {1}}
    expect_error {meas::max_error {} {}}
}

test edges_and_pairing {
    set t {0 1 2 3 4 5 6 7 8}
    set smpt {1 0 0 1 0 0 1 1 1}
    set done {0 0 1 0 0 1 0 0 0}
    set s [meas::edges $t $smpt 0.5 fall]
    if {[llength $s] != 2} {error "falls $s"}
    expect_near [lindex $s 0] 0.5 1e-12
    set d [meas::edges $t $done 0.5 rise]
    set pair [meas::sample_of_each $s $d]
    expect_near [lindex $pair 0] 0.5 1e-12
    expect_near [lindex $pair 1] 3.5 1e-12
    expect_error {meas::sample_of_each {2.5} {3 6}}
    expect_error {meas::sample_of_each {7.5} {3}}
}

test diff_at_sign {
    set d [meas::diff_at {0 1} {0 1} {1 0} {0.25 0.75}]
    expect_near [lindex $d 0] -0.5 1e-12
    expect_near [lindex $d 1] 0.5 1e-12
}
