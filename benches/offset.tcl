# the comparator's offset bisection on benches/cmp_offset.sp, in one ngspice session.
# vos is the differential input (inp - inn) at which cmp flips: cmp = 1 above it.

namespace eval offset {
    # the deck's times: az opens at taz, the last trial's clock rises at tclk
    variable tper 62.5e-9
    variable taz 20e-9
    variable tclk [expr {$taz + 10.5 * $tper}]
    variable tdec [expr {$taz + 11 * $tper - 1e-9}]
    variable tstop [expr {$taz + 11 * $tper}]

    # 4 sigma of the offsets met before the clear (0.77 mV rms of the latch's part, 0.67 mV after
    # auto-zero, 270 samples on the extracted core), to 20 uV. With the clear the sigma after auto-zero
    # is up to 0.81 mV at ss, whose 4 sigma lies inside the first doubling; a bracket that holds no
    # crossing is doubled up to three times (to +-25.6 mV)
    variable bracket 3.2e-3
    variable tol 20e-6
    variable expand 3

    variable ng
    variable vddd
    variable last
    variable history {}
}

# fills in the deck for trials at common mode VCM and opens its session
proc offset::session {root dir vcm vddd_level {name cmp_offset}} {
    variable ng
    variable vddd $vddd_level
    set deck [bench::fill $root [file join $root benches cmp_offset.sp] [file join $dir $name.sp] \
        [list vcm_trial $vcm]]
    set ng [meas::ng_open $deck [file join $dir $name.ngspice.log]]
}

proc offset::end {} {
    variable ng
    meas::ng_close $ng
}

# one trial at difference x: the decision from cmp; last holds x and the latch-side margin
# before the clock. A 50 ns step cap in the quiet cycles gave the same offsets as a 5 ns one, to
# 0.1 uV, on two samples at tt (vcm 0.2 and 0.6).
proc offset::trial {x} {
    variable ng
    variable tdec
    variable tclk
    variable tstop
    variable vddd
    variable last
    variable history
    set out [meas::ng_cmd $ng [list \
        "destroy all" \
        "alter vdiff_trial dc = $x" \
        "tran 20n $tstop 0 50n" \
        "meas tran vq find v(cmp) at=$tdec" \
        "meas tran vlp find v(xdut.lp) at=[expr {$tclk - 1e-9}]" \
        "meas tran vln find v(xdut.ln) at=[expr {$tclk - 1e-9}]" \
        "let marg = vlp - vln" \
        "echo @@ vq \$&vq" \
        "echo @@ marg \$&marg"]]
    set last [list $x [meas::ng_value $out marg]]
    lappend history $last
    return [meas::logic_level [meas::ng_value $out vq] $vddd]
}

# preamp output at the az setting, by operating point
proc offset::preamp_out {} {
    variable ng
    set out [meas::ng_cmd $ng [list "destroy all" "op" "let vo = v(xdut.op) - v(xdut.on)" "echo @@ vo \$&vo"]]
    return [meas::ng_value $out vo]
}

# before auto-zero at VCM: the preamp's gain and null by dc, then the latch's offset through
# the core with az at vcm and the preamp nulled (nothing stored on cc). Returns
# {gain null vos_latch steps}.
proc offset::raw {vcm} {
    variable ng
    variable bracket
    variable tol
    variable expand
    meas::ng_cmd $ng [list "alter vcm_autozero dc = $vcm" "alter vdiff_autozero dc = 0"]
    set v0 [preamp_out]
    meas::ng_cmd $ng [list "alter vdiff_autozero dc = 1e-3"]
    set v1 [preamp_out]
    set gain [expr {($v1 - $v0) / 1e-3}]
    if {!($gain > 0)} {error "preamp gain $gain at cm $vcm"}
    set null [expr {-$v0 / $gain}]
    meas::ng_cmd $ng [list "alter vdiff_autozero dc = $null"]
    set v2 [preamp_out]
    set null [expr {$null - $v2 / $gain}]

    meas::ng_cmd $ng [list "alter vdiff_autozero dc = $null"]
    lassign [meas::bisect offset::trial [expr {$null - $bracket}] [expr {$null + $bracket}] $tol $expand] trip n sense
    if {$sense != 1} {error "cmp is 0 above the threshold: inputs or output inverted"}
    return [list $gain $null [expr {$trip - $null}] $n]
}

# after auto-zero: az with both top plates at 0.4 V, trials at the deck's common mode.
# Returns {vos_az steps}.
proc offset::after_az {} {
    variable ng
    variable bracket
    variable tol
    variable expand
    variable history {}
    meas::ng_cmd $ng [list "alter vcm_autozero dc = 0.4" "alter vdiff_autozero dc = 0"]
    lassign [meas::bisect offset::trial [expr {-$bracket}] $bracket $tol $expand] vos n sense
    if {$sense != 1} {error "cmp is 0 above the threshold: inputs or output inverted"}
    return [list $vos $n]
}

# the first trial after auto-zero once more: the same input in one session must give the same
# margin (no redraw of mismatch). Returns the change in volts.
proc offset::repeat {} {
    variable history
    variable last
    if {[llength $history] == 0} {
        error "no trial after auto-zero to repeat"
    }
    lassign [lindex $history 0] x m1
    trial $x
    set m2 [lindex $last 1]
    if {abs($m2 - $m1) > 1e-6} {
        error "margin at the same input moved from $m1 to $m2 V in one session"
    }
    return [expr {abs($m2 - $m1)}]
}
