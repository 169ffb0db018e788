source [file join $root meas raw.tcl]
set cases [file join $root build cases]

test raw_binary_known_ramp {
    set r [meas::read_raw [file join $cases raw_ramp_binary.raw]]
    set t [meas::vec $r time]
    expect_near [meas::at $t [meas::vec $r v(a)] 0.5e-6] 0.5 1e-6
    expect_near [meas::at $t [meas::vec $r v(b)] 0.25e-6] 0.5 1e-6
}

test raw_ascii_equals_binary {
    set a [meas::read_raw [file join $cases raw_ramp_ascii.raw]]
    set b [meas::read_raw [file join $cases raw_ramp_binary.raw]]
    foreach x [meas::vec $a v(b)] y [meas::vec $b v(b)] {expect_near $x $y 1e-9}
}

test raw_missing_vector_fails {
    set r [meas::read_raw [file join $cases raw_ramp_ascii.raw]]
    expect_error {meas::vec $r v(nothere)}
}

test raw_truncated_binary_fails {
    expect_error {meas::read_raw [file join $cases raw_ramp_binary_cut.raw]}
}

test raw_truncated_ascii_fails {
    expect_error {meas::read_raw [file join $cases raw_ramp_ascii_cut.raw]}
}

test raw_garbled_fails {
    expect_error {meas::read_raw [file join $cases raw_ramp_garbled.raw]}
}

test raw_missing_file_fails {
    expect_error {meas::read_raw [file join $cases no_such.raw]}
}

test cross_rise_and_fall_differ {
    set t {0 1 2 3 4}
    set v {0 1 0 1 0}
    expect_near [meas::cross $t $v 0.5 rise] 0.5 1e-12
    expect_near [meas::cross $t $v 0.5 fall] 1.5 1e-12
    expect_near [meas::cross $t $v 0.5 rise 1] 2.5 1e-12
    expect_error {meas::cross $t $v 2 either}
    expect_error {meas::cross $t $v 0.5 sideways}
}

test at_outside_fails {
    expect_error {meas::at {0 1} {0 1} 2}
}
