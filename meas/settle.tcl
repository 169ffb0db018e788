# settling of a waveform that must end flat and in range (bias start-up)

namespace eval meas {}

# seconds after T0 until VALUES stays within TOL_FRAC of its final (last) value.
# A record that never settles gives its whole length after T0, so a stuck bias fails any
# row shorter than the window instead of leaving no figure: the final value outside LO..HI
# (stuck at zero or running away), or not flat within the band for the last MIN_FLAT
# seconds (still moving). Errors on bad input, or a record after T0 shorter than MIN_FLAT.
proc meas::settle {times values t0 tol_frac min_flat lo hi} {
    foreach {name x} [list t0 $t0 tol_frac $tol_frac min_flat $min_flat lo $lo hi $hi] {
        if {![string is double -strict $x]} {
            error "settle: $name '$x' is not a number"
        }
    }
    if {$tol_frac <= 0 || $min_flat <= 0 || $lo >= $hi} {
        error "settle: needs tol_frac > 0, min_flat > 0 and lo < hi"
    }
    set n [llength $times]
    if {$n < 2 || $n != [llength $values]} {
        error "settle: empty or unequal vectors ($n times, [llength $values] values)"
    }
    set tend [lindex $times end]
    if {$t0 < [lindex $times 0] || $t0 >= $tend} {
        error "settle: t0 $t0 outside [lindex $times 0] .. $tend"
    }
    if {$tend - $t0 < $min_flat} {
        error "settle: only [expr {$tend - $t0}] s after t0, less than the $min_flat s it must stay flat"
    }
    set final [lindex $values end]
    if {$final < $lo || $final > $hi} {
        return [expr {$tend - $t0}]
    }
    set band [expr {$tol_frac * abs($final)}]

    # the record from t0 on, starting with the value interpolated at t0
    set ts [list $t0]
    set vs [list [meas::at $times $values $t0]]
    for {set i 0} {$i < $n} {incr i} {
        set t [lindex $times $i]
        if {$t > $t0} {
            lappend ts $t
            lappend vs [lindex $values $i]
        }
    }
    set last [meas::last_out $vs $final $band]
    if {$last < 0} {
        return 0.0
    }
    set tin [meas::band_entry $ts $vs $last $final $band]
    if {$tin > $tend - $min_flat} {
        return [expr {$tend - $t0}]
    }
    return [expr {$tin - $t0}]
}

# the part of a record between T1 and T2 (both kept, interpolated) as {times values}
proc meas::window {times values t1 t2} {
    if {$t2 <= $t1} {
        error "window: empty window $t1 .. $t2"
    }
    set ts [list $t1]
    set vs [list [meas::at $times $values $t1]]
    foreach t $times v $values {
        if {$t > $t1 && $t < $t2} {
            lappend ts $t
            lappend vs $v
        }
    }
    lappend ts $t2
    lappend vs [meas::at $times $values $t2]
    return [list $ts $vs]
}

# the longest of meas::settle over several windows {t0 t1} of one record, each judged
# on its own final value; a window that can't be judged fails the whole
proc meas::settle_worst {times values windows tol_frac min_flat lo hi} {
    if {[llength $windows] == 0} {
        error "settle_worst: no windows"
    }
    set worst ""
    foreach w $windows {
        if {[llength $w] != 2} {
            error "settle_worst: window '$w' is not {t0 t1}"
        }
        lassign $w t0 t1
        lassign [meas::window $times $values $t0 $t1] ts vs
        if {[catch {meas::settle $ts $vs $t0 $tol_frac $min_flat $lo $hi} s]} {
            error "settle_worst: window $t0 .. $t1: $s"
        }
        if {$worst eq "" || $s > $worst} {
            set worst $s
        }
    }
    return $worst
}

# the last time in T0..T1 at which VALUES is more than BAND away from REF, interpolated to where
# it enters the band; T0 when it never leaves the band, T1 when it is still outside at T1
proc meas::last_outside {times values t0 t1 ref band} {
    foreach {name x} [list t0 $t0 t1 $t1 ref $ref band $band] {
        if {![string is double -strict $x]} {
            error "last_outside: $name '$x' is not a number"
        }
    }
    if {$band <= 0 || $t1 <= $t0} {
        error "last_outside: needs band > 0 and t0 < t1"
    }
    set n [llength $times]
    if {$n < 2 || $n != [llength $values]} {
        error "last_outside: empty or unequal vectors ($n times, [llength $values] values)"
    }
    lassign [meas::window $times $values $t0 $t1] ts vs
    set last [meas::last_out $vs $ref $band]
    if {$last < 0} {
        return $t0
    }
    if {$last == [llength $ts] - 1} {
        return $t1
    }
    return [meas::band_entry $ts $vs $last $ref $band]
}

# index of the last of VS more than BAND away from REF, or -1
proc meas::last_out {vs ref band} {
    for {set j [expr {[llength $vs] - 1}]} {$j >= 0} {incr j -1} {
        if {abs([lindex $vs $j] - $ref) > $band} {
            return $j
        }
    }
    return -1
}

# time at which the record enters the band about REF between sample LAST, outside it, and the next
proc meas::band_entry {ts vs last ref band} {
    set ta [lindex $ts $last]; set va [lindex $vs $last]
    set tb [lindex $ts $last+1]; set vb [lindex $vs $last+1]
    set edge [expr {$va > $ref ? $ref + $band : $ref - $band}]
    return [expr {$ta + ($edge - $va) * ($tb - $ta) / ($vb - $va)}]
}
