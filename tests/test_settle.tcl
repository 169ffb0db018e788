# meas::settle and bias_startup_post.tcl on the synthetic records of tests/cases/gen_settle.tcl (in build/cases)
# sourced by tests/run.tcl, which sets root and counts the results

source [file join $root meas raw.tcl]
source [file join $root meas settle.tcl]

set cases [file join $root build cases]

proc rec {name} {
    set raw [meas::read_raw $::cases/$name.raw]
    return [list [meas::vec $raw time] [meas::vec $raw i(vib)]]
}
# tolerance 2%, flat 10 us, range 3 to 8 uA, as the bench uses
proc settle {name {t0 1e-6}} {
    lassign [rec $name] t v
    return [meas::settle $t $v $t0 0.02 10e-6 3e-6 8e-6]
}

test clean_rise {
    expect_near [settle settle_clean] 0.7824e-6 0.01e-6
}
test falling_from_above {
    expect_near [settle settle_over] 0.3912e-6 0.01e-6
}
test t0_after_settled_is_zero {
    expect_near [settle settle_clean 5e-6] 0.0 1e-12
}
test t0_counts_from_t0 {
    # from 0.5 us the same entry time reads 0.5 us longer
    expect_near [settle settle_clean 0.5e-6] 1.2824e-6 0.01e-6
}
# a record that never settles reads as its whole length after t0 (16 us record, t0 1 us)
test stuck_at_zero_gives_window {
    expect_near [settle settle_stuck] 15e-6 1e-12
}
test still_rising_gives_window {
    expect_near [settle settle_rising] 15e-6 1e-12
}
test truncated_file_fails {
    expect_error {rec settle_truncated}
}
test missing_file_fails {
    expect_error {rec settle_nonexistent}
}
test above_range_gives_window {
    lassign [rec settle_clean] t v
    expect_near [meas::settle $t $v 1e-6 0.02 10e-6 1e-6 4e-6] 15e-6 1e-12
}
test unequal_vectors_fail {
    lassign [rec settle_clean] t v
    expect_error {meas::settle $t [lrange $v 1 end] 1e-6 0.02 10e-6 3e-6 8e-6}
}
test bad_number_fails {
    lassign [rec settle_clean] t v
    expect_error {meas::settle $t $v 1e-6 two 10e-6 3e-6 8e-6}
}
test too_short_after_t0_fails {
    lassign [rec settle_clean] t v
    expect_error {meas::settle $t $v 8e-6 0.02 10e-6 3e-6 8e-6}
}
test worst_of_two_both_orders {
    foreach c {startup_ab startup_ba} {
        set raw [meas::read_raw $cases/$c/bias_startup.raw]
        set t [meas::vec $raw time]
        set v [meas::vec $raw i(vib)]
        expect_near [meas::settle_worst $t $v {{1e-6 15.9e-6} {21e-6 36e-6}} 0.02 10e-6 3e-6 8e-6] 0.7824e-6 0.01e-6
    }
}
test worst_fails_if_one_window_fails {
    lassign [rec settle_clean] t v
    expect_error {meas::settle_worst $t $v {{1e-6 16e-6} {1e-6 5e-6}} 0.02 10e-6 3e-6 8e-6}
}

proc post {dir} {
    set ::env(SIGNOFF_DIR) [file normalize $dir]
    return [exec tclsh benches/bias_startup_post.tcl 2>@1]
}
test post_worse_of_ramp_and_release {
    foreach c {startup_ab startup_ba} {
        set out [post $cases/$c]
        if {![regexp -line {^settle_us = (\S+)$} $out -> s]} {
            error "$c: post printed '$out'"
        }
        expect_near $s 0.7824 0.01
        if {![regexp -line {^ib_final_ua = (\S+)$} $out -> i]} {
            error "$c: post printed '$out'"
        }
        expect_near $i 5.0 0.01
    }
}
# stuck in both windows: the longer window (pd release at 21 us to the end at 36 us) is printed,
# three times the 5 us row, and the final current fails its 3 uA floor
test post_stuck_gives_failing_figures {
    set out [post $cases/startup_stuck]
    if {![regexp -line {^settle_us = (\S+)$} $out -> s]} {
        error "post printed '$out'"
    }
    expect_near $s 15.0 1e-6
    if {![regexp -line {^ib_final_ua = (\S+)$} $out -> i]} {
        error "post printed '$out'"
    }
    expect_near $i 3e-6 1e-9
}
test post_no_raw_gives_no_figure {
    expect_error {post $cases/no_such_run}
}

# meas::last_outside on records built here: 0 to 20 ns in 10 ps steps
proc ns_record {body} {
    set ts {}; set vs {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 10e-12}]
        lappend ts $t
        lappend vs [apply [list t $body] $t]
    }
    return [list $ts $vs]
}
test last_outside_rise {
    # 1 - exp(-t / 1 ns) is within 1 mV of 1 from ln(1000) ns
    lassign [ns_record {expr {1 - exp(-$t / 1e-9)}}] t v
    expect_near [meas::last_outside $t $v 0 20e-9 1.0 1e-3] 6.9078e-9 0.005e-9
}
test last_outside_fall_from_above {
    lassign [ns_record {expr {1 + 0.5 * exp(-$t / 1e-9)}}] t v
    expect_near [meas::last_outside $t $v 0 20e-9 1.0 1e-3] 6.2146e-9 0.005e-9
}
test last_outside_counts_only_the_window {
    lassign [ns_record {expr {1 - exp(-$t / 1e-9)}}] t v
    expect_near [meas::last_outside $t $v 8e-9 20e-9 1.0 1e-3] 8e-9 1e-15
}
test last_outside_still_outside_at_the_end {
    lassign [ns_record {expr {1 - exp(-$t / 10e-9)}}] t v
    expect_near [meas::last_outside $t $v 0 20e-9 1.0 1e-3] 20e-9 1e-15
}
test last_outside_later_excursion_in_both_orders {
    # a large and a small excursion, in either order: the later one counts
    lassign [ns_record {expr {$t > 3e-9 && $t < 4e-9 ? 1.1 : ($t > 12e-9 && $t < 12.5e-9 ? 1.002 : 1.0)}}] t v
    expect_near [meas::last_outside $t $v 0 20e-9 1.0 1e-3] 12.5e-9 0.011e-9
    lassign [ns_record {expr {$t > 3e-9 && $t < 4e-9 ? 1.002 : ($t > 12e-9 && $t < 12.5e-9 ? 1.1 : 1.0)}}] t v
    expect_near [meas::last_outside $t $v 0 20e-9 1.0 1e-3] 12.5e-9 0.011e-9
}
test last_outside_bad_input_fails {
    lassign [ns_record {expr {1.0}}] t v
    expect_error {meas::last_outside $t [lrange $v 1 end] 0 20e-9 1.0 1e-3}
    expect_error {meas::last_outside $t $v 0 20e-9 1.0 0}
    expect_error {meas::last_outside $t $v 10e-9 5e-9 1.0 1e-3}
    expect_error {meas::last_outside $t $v 0 30e-9 1.0 1e-3}
    expect_error {meas::last_outside $t $v 0 20e-9 one 1e-3}
}
