# benches/dac_settle_post.tcl on the synthetic records of tests/cases/gen_dac_settle.tcl (in build/cases)
# sourced by tests/run.tcl, which sets root and counts the results

proc dac_post {name} {
    set ::env(SIGNOFF_DIR) [file normalize [file join $::root build cases $name]]
    set figures {}
    foreach line [split [exec tclsh [file join $::root benches dac_settle_post.tcl] 2>@1] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

test dac_worst_in_both_orders {
    foreach c {dac_ab dac_ba} {
        set f [dac_post $c]
        # 0.40 mV on b9; tau 2 ns from 0.3 V to half an lsb is 2 ln 512 ns before a latch clock at 31.35 ns
        expect_near [dict get $f track_err_mv] 0.40 0.001
        expect_near [dict get $f settle_margin_ns] [expr {31.35 - 2 * log(512)}] 0.02
        expect_near [dict get $f top_min_v] -0.15 0.0005
    }
}
test dac_dead_times {
    set f [dac_post dac_ab]
    expect_near [dict get $f bbm_ns] 0.8 0.01
    expect_near [dict get $f vssa_after_vref_ns] 2.0 0.01
    expect_near [dict get $f msb_vssa_ns] 5.1 0.01
}
test dac_plate_off_its_rail_fails_the_margin {
    set f [dac_post dac_float]
    expect_near [dict get $f settle_margin_ns] -31.25 0.001
}
test dac_truncated_raw_fails {
    expect_error {dac_post dac_cut}
}
test dac_missing_raw_fails {
    expect_error {dac_post dac_none}
}
