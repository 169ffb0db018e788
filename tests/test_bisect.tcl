# tests of meas/bisect.tcl: bisection, logic levels, the ngspice session and its values
# sourced by tests/run.tcl, which sets root and counts the results
source [file join $root meas bisect.tcl]

proc above {thr x} {expr {$x > $thr ? 1 : 0}}
proc below {thr x} {expr {$x < $thr ? 1 : 0}}
proc window {lo hi x} {expr {$x > $lo && $x < $hi ? 1 : 0}}
proc broken {x} {error "simulation failed at $x"}
proc garbled {x} {return 0.5}

test known_threshold {
    lassign [meas::bisect {above 3.1e-3} -8e-3 8e-3 20e-6] x steps
    expect_near $x 3.1e-3 20e-6
    if {$steps > 14} {error "$steps steps"}
}
test known_threshold_negative {
    lassign [meas::bisect {above -5.37e-3} -8e-3 8e-3 20e-6] x
    expect_near $x -5.37e-3 20e-6
}
test swapped_sense_gives_opposite_sign {
    lassign [meas::bisect {below -3.1e-3} -8e-3 8e-3 20e-6] x steps sense
    expect_near $x -3.1e-3 20e-6
    if {$sense != 0} {error "sense $sense for a falling decision"}
    lassign [meas::bisect {above 3.1e-3} -8e-3 8e-3 20e-6] y steps sense
    if {$sense != 1} {error "sense $sense for a rising decision"}
    if {$x * $y >= 0} {error "same sign: $x $y"}
}
test threshold_outside_bracket_widened {
    lassign [meas::bisect {above 20e-3} -8e-3 8e-3 20e-6] x
    expect_near $x 20e-3 20e-6
}
test threshold_far_outside_fails {
    expect_error {meas::bisect {above 0.5} -8e-3 8e-3 20e-6}
}
test non_monotonic_fails {
    expect_error {meas::bisect {window 1e-3 4e-3} -8e-3 8e-3 20e-6}
}
test failing_decision_fails {
    expect_error {meas::bisect broken -8e-3 8e-3 20e-6}
}
test garbled_decision_fails {
    expect_error {meas::bisect garbled -8e-3 8e-3 20e-6}
}
test wrong_bracket_fails {
    expect_error {meas::bisect {above 0} 8e-3 -8e-3 20e-6}
}

test logic_levels {
    if {[meas::logic_level 1.79 1.8] != 1} {error "high read as low"}
    if {[meas::logic_level 0.02 1.8] != 0} {error "low read as high"}
    if {[meas::logic_level 1.5 1.62] != 1} {error "high at 1.62 V read as low"}
}
test logic_level_between_fails {
    expect_error {meas::logic_level 0.9 1.8}
}
test logic_level_garbled_fails {
    expect_error {meas::logic_level nan 1.8}
    expect_error {meas::logic_level {} 1.8}
}

test value_parsed {
    expect_near [meas::ng_value {{ngspice 3 -> echo} {@@ vq 1.79e+00} {@@ marg -2.5e-4}} marg] -2.5e-4 1e-12
}
test value_missing_fails {
    expect_error {meas::ng_value {{@@ vq 1.8}} marg}
}
test value_garbled_fails {
    expect_error {meas::ng_value {{@@ marg &marg}} marg}
}

# a real session on a small rc deck: a value through alter and tran, then an error
set dir [file join $root build tests]
file mkdir $dir
set deck [file join $dir bisect_rc.sp]
set f [open $deck w]
puts $f "bisect test rc\nV1 a 0 dc 1\nR1 a b 1k\nC1 b 0 1p\n.control\nset num_threads=1\n.endc\n.end"
close $f
test session_value {
    set ng [meas::ng_open $deck [file join $dir bisect_rc.log]]
    meas::ng_cmd $ng {"alter v1 dc = 2" "tran 10p 5n"}
    set out [meas::ng_cmd $ng {"meas tran vb find v(b) at=4n" "echo @@ vb $&vb"}]
    meas::ng_close $ng
    expect_near [meas::ng_value $out vb] 2.0 1e-3
}
test session_error_fails {
    set ng [meas::ng_open $deck [file join $dir bisect_rc.log]]
    set r [catch {meas::ng_cmd $ng {"meas tran vb find v(nonode) at=4n" "echo @@ vb $&vb"}}]
    meas::ng_close $ng
    if {!$r} {error "no error on a missing vector"}
}
