# straight-line and polynomial fits to records, for the model's parameters

namespace eval meas {}

# least-squares line v = a + b t over the part of a record between T1 and T2, as {a b}
proc meas::line {times values t1 t2} {
    lassign [meas::window $times $values $t1 $t2] ts vs
    if {[llength $ts] < 3} {
        error "line: [llength $ts] points between $t1 and $t2"
    }
    set n 0
    set st 0.0
    set sv 0.0
    foreach t $ts v $vs {
        set st [expr {$st + $t}]
        set sv [expr {$sv + $v}]
        incr n
    }
    set tm [expr {$st / $n}]
    set vm [expr {$sv / $n}]
    set stt 0.0
    set stv 0.0
    foreach t $ts v $vs {
        set stt [expr {$stt + ($t - $tm) ** 2}]
        set stv [expr {$stv + ($t - $tm) * ($v - $vm)}]
    }
    if {!($stt > 0)} {
        error "line: no spread in time between $t1 and $t2"
    }
    set b [expr {$stv / $stt}]
    return [list [expr {$vm - $b * $tm}] $b]
}

# the jump of a record at T across a code change, with the drift before it taken out:
# the line over the last SPAN before T - GAP is carried to T + SETTLED and the level there is
# subtracted from the record's
proc meas::step {times values t span gap settled} {
    lassign [meas::line $times $values [expr {$t - $gap - $span}] [expr {$t - $gap}]] a b
    set before [expr {$a + $b * ($t + $settled)}]
    return [expr {[meas::at $times $values [expr {$t + $settled}]] - $before}]
}

# least-squares polynomial y = c0 + c1 x + ... of ORDER through the pairs XS, YS, as {c0 c1 ...}
proc meas::poly_fit {xs ys order} {
    if {[llength $xs] != [llength $ys] || [llength $xs] <= $order} {
        error "poly_fit: [llength $xs] points against [llength $ys] for order $order"
    }
    foreach x $xs y $ys {
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "poly_fit: point '$x $y' is not a number"
        }
    }
    return [meas::least_squares $ys [list meas::powers $xs $order]]
}

proc meas::powers {xs order n} {
    set x [lindex $xs $n]
    set row {}
    for {set k 0} {$k <= $order} {incr k} {
        lappend row [expr {$x ** $k}]
    }
    return $row
}
