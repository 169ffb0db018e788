# writes synthetic dac_settle raw files with known figures for tests/test_dac_settle.tcl
# run from the project root: tclsh tests/cases/gen_dac_settle.tcl

set src [file dirname [file normalize [info script]]]
source [file join $src rawwrite.tcl]
set here [file join [file dirname [file dirname $src]] build cases]

set tc 62.5e-9
set tf1 250e-9
set frames 14
set vh 1.8
set edge 0.2e-9

# piecewise-linear signal from a start level and steps {time level}, each a 0.2 ns ramp
proc pwl {start steps} {
    set pts [list [list 0.0 $start]]
    set level $start
    foreach s [lsort -real -index 0 $steps] {
        lassign $s ts to
        lappend pts [list $ts $level] [list [expr {$ts + $::edge}] $to]
        set level $to
    }
    return $pts
}

proc pwl_at {pts t} {
    set prev [lindex $pts 0]
    foreach p [lrange $pts 1 end] {
        if {$t < [lindex $p 0]} {
            lassign $prev t0 v0
            lassign $p t1 v1
            if {$t1 == $t0} {return $v1}
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set prev $p
    }
    return [lindex $prev 1]
}

# codes of the bench: trial 0 (bit 9) and trial 1 (bit 8) of frame k, as {d9 d8}
proc codes {k} {
    set nside [expr {$k % 2}]
    set high [expr {($k / 2) % 2 == 0}]
    return [list [list [expr {!$nside}] $nside] [list $high [expr {!$nside}]]]
}

# one record; OPTS is a dict of per-case changes:
#   err {k volts}: b9 tracking error, tau {k,j seconds}, dip {k,j amplitude}, float {k,j}: b9 off its rail,
#   dead_ref {k,bit seconds}: vref dead time of a bit going to vref in the bit 8 trial
proc record {file what opts} {
    global tc tf1 frames vh
    set tend [expr {$tf1 + 8 * $tc * $frames}]
    set err [expr {[dict exists $opts err] ? [dict get $opts err] : {}}]
    set taus [expr {[dict exists $opts tau] ? [dict get $opts tau] : {}}]
    set dips [expr {[dict exists $opts dip] ? [dict get $opts dip] : {}}]
    set floats [expr {[dict exists $opts float] ? [dict get $opts float] : {}}]
    set dead_ref [expr {[dict exists $opts dead_ref] ? [dict get $opts dead_ref] : {}}]

    # time points: coarse in tracking, fine at the sample instant and in the trials
    set times {}
    for {set k 0} {$k < $frames} {incr k} {
        set tf [expr {$tf1 + 8 * $tc * $k}]
        for {set x 0.0} {$x < 5.5 * $tc - 1e-9} {set x [expr {$x + 5e-9}]} {lappend times [expr {$tf + $x}]}
        for {set i 0} {$i <= 40} {incr i} {lappend times [expr {$tf + 5.5 * $tc - 1e-9 + $i * 0.05e-9}]}
        for {set i 0} {$i < 1250} {incr i} {lappend times [expr {$tf + 6 * $tc + $i * 0.1e-9}]}
        lappend times [expr {$tf + 6 * $tc}] [expr {$tf + 7 * $tc}]
    }
    for {set x 0.0} {$x < $tf1} {set x [expr {$x + 5e-9}]} {lappend times $x}
    lappend times $tend

    # control, clock and gate steps
    set smpt {}; set clkc {}
    set gates [dict create refb9 {} gnd9 {} refb8 {} gnd8 {}]
    set state [dict create 9 0 8 0]
    for {set k 0} {$k < $frames} {incr k} {
        set tf [expr {$tf1 + 8 * $tc * $k}]
        lappend smpt [list [expr {$tf + 5.5 * $tc}] 0] [list [expr {$tf + 8 * $tc}] $vh]
        lappend clkc [list [expr {$tf + 6.5 * $tc}] $vh] [list [expr {$tf + 7 * $tc}] 0]
        lappend clkc [list [expr {$tf + 7.5 * $tc}] $vh] [list [expr {$tf + 8 * $tc - $::edge}] 0]
        lassign [codes $k] c9 c8
        foreach bit {9 8} idx {0 1} {
            set d [lindex $c9 $idx]
            if {$k > 0} {
                if {[dict get $state $bit]} {
                    dict lappend gates refb$bit [list [expr {$tf + 0.5 * $tc + 1e-9}] $vh]
                } else {
                    dict lappend gates gnd$bit [list [expr {$tf + 0.5 * $tc + 1e-9}] 0]
                }
            }
            set t9 [expr {$tf + 6 * $tc + 5e-9}]
            if {$d} {
                dict lappend gates refb$bit [list $t9 0]
            } else {
                dict lappend gates gnd$bit [list $t9 $vh]
            }
            set d8 [lindex $c8 $idx]
            set t8 [expr {$tf + 7 * $tc + 1e-9}]
            if {$d8 != $d} {
                if {$d8} {
                    set dr [expr {[dict exists $dead_ref $k,$bit] ? [dict get $dead_ref $k,$bit] : 2e-9}]
                    dict lappend gates gnd$bit [list $t8 0]
                    dict lappend gates refb$bit [list [expr {$t8 + $dr}] 0]
                } else {
                    dict lappend gates refb$bit [list $t8 $vh]
                    dict lappend gates gnd$bit [list [expr {$t8 + 4e-9}] $vh]
                }
            }
            dict set state $bit $d8
        }
    }
    set smpt [pwl $vh $smpt]
    set clkc [pwl 0 $clkc]
    foreach g [dict keys $gates] {
        dict set gates $g [pwl [expr {[string match refb* $g] ? $vh : 0}] [dict get $gates $g]]
        foreach p [dict get $gates $g] {lappend times [lindex $p 0]}
    }
    foreach p [concat $smpt $clkc] {lappend times [lindex $p 0]}
    set times [lsort -real -unique $times]

    set names {time v(src) v(vin) v(top) v(vref) v(smpt) v(clkc)}
    foreach bit {9 8 7 6 5 4} {lappend names v(xdac.b$bit)}
    foreach bit {9 8} {lappend names v(xdac.xsw$bit.g_refb) v(xdac.xsw$bit.g_gnd)}
    set rows {}
    foreach t $times {
        set k [expr {min($frames - 1, max(0, int(floor(($t - $tf1) / (8 * $tc) + 1e-9))))}]
        set tf [expr {$tf1 + 8 * $tc * $k}]
        set x [expr {$t - $tf}]
        set row [list $t 0.9 0.9]

        # top plate: vcm until the first trial, then an exponential to 0.3 V in each trial
        set top 0.4
        set b9 0.9
        set b8 0.9
        if {$t >= $tf1 && $x >= 6 * $tc - 1e-15} {
            set j [expr {$x >= 7 * $tc - 1e-15}]
            set t0 [expr {$tf + (6 + $j) * $tc}]
            set tau [expr {[dict exists $taus $k,$j] ? [dict get $taus $k,$j] : 1e-9}]
            set amp [expr {[dict exists $dips $k,$j] ? [dict get $dips $k,$j] : 0.3}]
            set top [expr {0.3 + $amp * exp(-($t - $t0) / $tau)}]
            lassign [lindex [codes $k] $j] d9 d8
            set b9 [expr {$d9 ? 1.2 : 0.0}]
            set b8 [expr {$d8 ? 1.2 : 0.0}]
            if {[dict exists $floats $k,$j]} {set b9 0.6}
        } elseif {$t >= $tf1 && [dict exists $err $k]} {
            set b9 [expr {0.9 + [dict get $err $k]}]
        }
        lappend row $top 1.2 [pwl_at $smpt $t] [pwl_at $clkc $t] $b9 $b8 0.9 0.9 0.9 0.9
        foreach g {refb9 gnd9 refb8 gnd8} {lappend row [pwl_at [dict get $gates $g] $t]}
        lappend rows $row
    }
    set out {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        set col {}
        foreach row $rows {lappend col [lindex $row $i]}
        lappend out $col
    }
    file mkdir [file dirname $file]
    raw_write $file "tests/cases/gen_dac_settle.tcl: $what" $names $out
}

# the same cases in both orders: tracking error 0.40 mV (frame 3 or 8), slowest settle tau 2 ns
# (frame 2 or 9), lowest top plate -0.15 V (frame 4 or 11); one vref dead time of 0.8 ns in frame 6
set ab {err {3 0.40e-3 8 -0.25e-3} tau {2,1 2e-9 9,0 1.5e-9} dip {4,0 -0.45 11,1 -0.40} dead_ref {6,8 0.8e-9}}
set ba {err {3 0.25e-3 8 -0.40e-3} tau {2,1 1.5e-9 9,0 2e-9} dip {4,0 -0.40 11,1 -0.45} dead_ref {6,8 0.8e-9}}
record [file join $here dac_ab dac_settle.raw] "worst cases early" $ab
record [file join $here dac_ba dac_settle.raw] "worst cases late" $ba
record [file join $here dac_float dac_settle.raw] "msb off its rail in frame 5, bit 8 trial" [dict merge $ab {float {5,1 1}}]
file mkdir [file join $here dac_cut]
raw_truncate [file join $here dac_ab dac_settle.raw] [file join $here dac_cut dac_settle.raw] 0.6
