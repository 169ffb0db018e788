source [file join $root meas settle.tcl]
source [file join $root meas sndr.tcl]
source [file join $root meas fit.tcl]
set cases [file join $root build cases]

# a sine of AMPLITUDE at CYCLES of N samples with gaussian noise of rms SIGMA and a harmonic
proc synthetic {n cycles amplitude sigma {harmonic 0} {order 3} {seed 11}} {
    expr {srand($seed)}
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {2 * acos(-1) * $cycles * $i / $n + 0.7}]
        set u1 [expr {max(rand(), 1e-300)}]
        set u2 [expr {rand()}]
        set g [expr {sqrt(-2 * log($u1)) * cos(2 * acos(-1) * $u2)}]
        lappend out [expr {0.25 + $amplitude * sin($x) + $harmonic * sin($order * $x) + $sigma * $g}]
    }
    return $out
}

proc codes_to_volts {codes} {
    set out {}
    foreach c $codes {
        lappend out [expr {($c - 511.5) * 2.4 / 1024}]
    }
    return $out
}

test sndr_noise_known {
    # 1 V amplitude and 1 mV rms: 56.99 dB
    expect_near [meas::sndr [synthetic 4096 2029 1.0 1e-3] 2029] 56.990 0.15
}

test sndr_noise_power_doubled {
    set a [meas::sndr [synthetic 4096 2029 1.0 1e-3] 2029]
    set b [meas::sndr [synthetic 4096 2029 1.0 [expr {sqrt(2) * 1e-3}]] 2029]
    expect_near [expr {$a - $b}] 3.01 0.2
}

test sndr_harmonic_exact {
    # a third harmonic at 1/1000 of the fundamental, no noise: 60 dB
    expect_near [meas::sndr [synthetic 4096 2029 0.5 0 0.5e-3 3] 2029] 60.0 0.01
    expect_near [meas::sndr [synthetic 4096 2029 0.5 0 0.25e-3 2] 2029] 66.02 0.01
}

test sine_fit_parameters {
    set fit [meas::sine_fit [synthetic 4096 2029 0.8 0] 2029.2]
    expect_near [dict get $fit amplitude] 0.8 1e-9
    expect_near [dict get $fit offset] 0.25 1e-9
    expect_near [dict get $fit cycles] 2029 1e-6
    expect_near [dict get $fit residual_rms] 0 1e-9
}

test sndr_ideal_ten_bit_record {
    # quantisation alone at -0.5 dBFS: 6.02 * 10 + 1.76 - 0.5 dB
    lassign [meas::read_codes [file join $::cases sndr_ideal.txt] 4096] codes vd
    expect_near [meas::sndr [codes_to_volts $codes] 2029] 61.46 0.3
}

test sndr_record_cut_fails {
    expect_error {meas::read_codes [file join $::cases sndr_cut.txt] 4096}
    expect_error {meas::read_codes [file join $::cases sndr_cut.txt] 3000}
}

test sndr_record_garbled_or_missing_fails {
    expect_error {meas::read_codes [file join $::cases sndr_garbled.txt] 4096}
    expect_error {meas::read_codes [file join $::cases no_such_record.txt] 4096}
}

test sndr_short_or_bad_input_fails {
    expect_error {meas::sndr {1 2 3} 1}
    expect_error {meas::sndr [lreplace [synthetic 64 5 1.0 0] 3 3 x] 5}
    expect_error {meas::sndr [synthetic 64 5 1.0 0] 40}
}

test line_slope_both_signs {
    set t {}
    set up {}
    set down {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend t [expr {$i * 1e-9}]
        lappend up [expr {0.3 + 2e3 * $i * 1e-9}]
        lappend down [expr {0.3 - 5e3 * $i * 1e-9}]
    }
    expect_near [lindex [meas::line $t $up 10e-9 90e-9] 1] 2e3 1e-6
    expect_near [lindex [meas::line $t $down 10e-9 90e-9] 1] -5e3 1e-6
    expect_near [lindex [meas::line $t $down 10e-9 90e-9] 0] 0.3 1e-12
    expect_error {meas::line $t $up 10e-9 10.5e-9}
}

test step_with_drift {
    # 1 mV up at 50 ns on a drift of 1 V/ms: the drift is taken out
    set t {}
    set v {}
    for {set i 0} {$i <= 100} {incr i} {
        lappend t [expr {$i * 1e-9}]
        lappend v [expr {0.4 + 1e3 * $i * 1e-9 + ($i > 50 ? 1e-3 : 0)}]
    }
    expect_near [meas::step $t $v 50.5e-9 20e-9 1e-9 30e-9] 1e-3 1e-9
}

test poly_fit_known {
    set xs {-0.5 -0.25 0 0.25 0.5}
    set ys {}
    foreach x $xs {
        lappend ys [expr {3e-9 + 1e-9 * $x - 2e-9 * $x * $x}]
    }
    lassign [meas::poly_fit $xs $ys 2] c0 c1 c2
    expect_near $c0 3e-9 1e-18
    expect_near $c1 1e-9 1e-18
    expect_near $c2 -2e-9 1e-18
    expect_error {meas::poly_fit {1 2} {1 2} 2}
    expect_error {meas::poly_fit {1 2 x} {1 2 3} 1}
}
