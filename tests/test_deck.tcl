source [file join $root benches deck.tcl]
set cases [file join $root build cases]

test pwl_points_and_scale {
    set p [bench::pwl [file join $::cases pwl_deck.sp] Vinp]
    if {[llength $p] != 10} {error "[llength $p] values"}
    expect_near [lindex $p 4] 1.6002e-6 1e-15
    expect_near [lindex $p 7] 0.06 1e-12
    expect_near [lindex $p 8] 2.6002e-6 1e-15
    expect_near [lindex $p 9] -0.924 1e-12
    set n [bench::pwl [file join $::cases pwl_deck.sp] vinn]
    expect_near [lindex $n 2] 1e-3 1e-15
}

test pwl_garbled_or_missing_fails {
    expect_error {bench::pwl [file join $::cases pwl_garbled.sp] Vinp}
    expect_error {bench::pwl [file join $::cases pwl_deck.sp] Vref}
    expect_error {bench::pwl [file join $::cases no_such_deck.sp] Vinp}
}
