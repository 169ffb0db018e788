# the comparator's offset bisection on benches/cmp_offset.sp, in one ngspice session.
# vos is the differential input (inp - inn) at which cmp flips: cmp = 1 above it.

namespace eval offset {
    # the deck's times: az opens at taz, the last trial's clock rises at tclk
    variable tper 62.5e-9
    variable taz 20e-9
    variable tclk [expr {$taz + 10.5 * $tper}]
    variable tdec [expr {$taz + 11 * $tper - 1e-9}]
    variable tstop [expr {$taz + 11 * $tper}]

    # 4 sigma of the 2 mV bar, to 20 uV
    variable bracket 8e-3
    variable tol 20e-6

    variable ng
    variable vddd
    variable last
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
# before the clock
proc offset::trial {x} {
    variable ng
    variable tdec
    variable tclk
    variable tstop
    variable vddd
    variable last
    set out [meas::ng_cmd $ng [list \
        "destroy all" \
        "alter vdiff_trial dc = $x" \
        "tran 5n $tstop" \
        "meas tran vq find v(cmp) at=$tdec" \
        "meas tran vlp find v(xdut.lp) at=[expr {$tclk - 1e-9}]" \
        "meas tran vln find v(xdut.ln) at=[expr {$tclk - 1e-9}]" \
        "let marg = vlp - vln" \
        "echo @@ vq \$&vq" \
        "echo @@ marg \$&marg"]]
    set last [list $x [meas::ng_value $out marg]]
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
    lassign [meas::bisect offset::trial [expr {$null - $bracket}] [expr {$null + $bracket}] $tol] trip n sense
    if {$sense != 1} {error "cmp is 0 above the threshold: inputs or output inverted"}
    return [list $gain $null [expr {$trip - $null}] $n]
}

# after auto-zero: az with both top plates at 0.4 V, trials at the deck's common mode.
# Returns {vos_az steps}.
proc offset::after_az {} {
    variable ng
    variable bracket
    variable tol
    meas::ng_cmd $ng [list "alter vcm_autozero dc = 0.4" "alter vdiff_autozero dc = 0"]
    lassign [meas::bisect offset::trial [expr {-$bracket}] $bracket $tol] vos n sense
    if {$sense != 1} {error "cmp is 0 above the threshold: inputs or output inverted"}
    return [list $vos $n]
}

# the margin at VOS, 1 mV above and at VOS again: the same input twice in one session must give
# the same margin (no redraw of mismatch). Returns {repeat_error gain_ab}, gain_ab the latch-side
# margin per volt of input.
proc offset::repeat {vos} {
    variable last
    trial $vos
    set m1 [lindex $last 1]
    trial [expr {$vos + 1e-3}]
    set m2 [lindex $last 1]
    trial $vos
    set m3 [lindex $last 1]
    if {abs($m3 - $m1) > 1e-6} {
        error "margin at the same input moved from $m1 to $m3 V in one session"
    }
    return [list [expr {abs($m3 - $m1)}] [expr {($m2 - $m1) / 1e-3}]]
}
