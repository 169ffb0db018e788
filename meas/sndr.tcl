# four-parameter sine fit and the sndr from its residual

namespace eval meas {}

# solves A x = B (A a list of rows) by elimination with partial pivoting
proc meas::solve {a b} {
    set n [llength $b]
    for {set i 0} {$i < $n} {incr i} {
        lset a $i [concat [lindex $a $i] [lindex $b $i]]
    }
    for {set c 0} {$c < $n} {incr c} {
        set pivot $c
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            if {abs([lindex $a $r $c]) > abs([lindex $a $pivot $c])} {set pivot $r}
        }
        if {abs([lindex $a $pivot $c]) < 1e-300} {
            error "solve: singular system"
        }
        set row [lindex $a $pivot]
        lset a $pivot [lindex $a $c]
        lset a $c $row
        for {set r [expr {$c + 1}]} {$r < $n} {incr r} {
            set f [expr {[lindex $a $r $c] / [lindex $row $c]}]
            set new {}
            foreach x [lindex $a $r] y $row {lappend new [expr {$x - $f * $y}]}
            lset a $r $new
        }
    }
    set x [lrepeat $n 0.0]
    for {set r [expr {$n - 1}]} {$r >= 0} {incr r -1} {
        set s [lindex $a $r $n]
        for {set c [expr {$r + 1}]} {$c < $n} {incr c} {
            set s [expr {$s - [lindex $a $r $c] * [lindex $x $c]}]
        }
        lset x $r [expr {$s / [lindex $a $r $r]}]
    }
    return $x
}

# least squares of SAMPLES on the columns that COLUMNS (a proc taking n) returns for each n
proc meas::least_squares {samples columns} {
    set m [llength [{*}$columns 0]]
    set a [lrepeat $m [lrepeat $m 0.0]]
    set b [lrepeat $m 0.0]
    set n 0
    foreach y $samples {
        set row [{*}$columns $n]
        for {set i 0} {$i < $m} {incr i} {
            set ri [lindex $row $i]
            lset b $i [expr {[lindex $b $i] + $ri * $y}]
            for {set j $i} {$j < $m} {incr j} {
                lset a $i $j [expr {[lindex $a $i $j] + $ri * [lindex $row $j]}]
            }
        }
        incr n
    }
    for {set i 0} {$i < $m} {incr i} {
        for {set j 0} {$j < $i} {incr j} {
            lset a $i $j [lindex $a $j $i]
        }
    }
    return [meas::solve $a $b]
}

proc meas::three_columns {w n} {
    set x [expr {$w * $n}]
    return [list [expr {cos($x)}] [expr {sin($x)}] 1.0]
}

proc meas::four_columns {w a b n} {
    set x [expr {$w * $n}]
    set c [expr {cos($x)}]
    set s [expr {sin($x)}]
    return [list $c $s 1.0 [expr {$n * ($b * $c - $a * $s)}]]
}

# sine fit y = a cos(w n) + b sin(w n) + c to SAMPLES (one a sample period), starting from
# CYCLES periods over the record. Returns a dict: amplitude, phase, offset, cycles and
# residual_rms. Fails on a short or garbled record and on a fit that does not settle.
proc meas::sine_fit {samples cycles} {
    set n [llength $samples]
    if {$n < 16} {
        error "sine_fit: $n samples, at least 16 are needed"
    }
    foreach y $samples {
        if {![string is double -strict $y]} {
            error "sine_fit: sample '$y' is not a number"
        }
    }
    if {![string is double -strict $cycles] || $cycles <= 0 || $cycles >= $n / 2.0} {
        error "sine_fit: $cycles cycles in $n samples is no frequency below half the sample rate"
    }
    set w [expr {2.0 * acos(-1) * $cycles / $n}]
    lassign [meas::least_squares $samples [list meas::three_columns $w]] a b c

    set settled 0
    for {set k 0} {$k < 20} {incr k} {
        lassign [meas::least_squares $samples [list meas::four_columns $w $a $b]] a b c dw
        set w [expr {$w + $dw}]
        if {abs($dw) * $n < 1e-9} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        error "sine_fit: the frequency did not settle in 20 steps"
    }
    lassign [meas::least_squares $samples [list meas::three_columns $w]] a b c

    set sum 0.0
    set i 0
    foreach y $samples {
        set x [expr {$w * $i}]
        set r [expr {$y - $a * cos($x) - $b * sin($x) - $c}]
        set sum [expr {$sum + $r * $r}]
        incr i
    }
    return [dict create amplitude [expr {hypot($a, $b)}] phase [expr {atan2(-$b, $a)}] \
        offset $c cycles [expr {$w * $n / (2.0 * acos(-1))}] residual_rms [expr {sqrt($sum / $n)}]]
}

# signal to noise and distortion in dB: the fitted sine's power over the residual's
proc meas::sndr {samples cycles} {
    set fit [meas::sine_fit $samples $cycles]
    set rms [dict get $fit residual_rms]
    if {!($rms > 0)} {
        error "sndr: the residual is exactly zero"
    }
    return [expr {20.0 * log10([dict get $fit amplitude] / sqrt(2.0) / $rms)}]
}

# codes of the model bench: one "code vd" line a conversion, COUNT of them, each code 0 .. 1023
proc meas::read_codes {file count} {
    if {![file readable $file]} {
        error "read_codes: no file $file"
    }
    set f [open $file]
    set text [read $f]
    close $f
    # every line is ended by the bench, so a record without a last newline was cut off
    if {[string index $text end] ne "\n"} {
        error "read_codes: $file ends inside a line"
    }
    set codes {}
    set vd {}
    set line 0
    foreach l [split [string trimright $text \n] \n] {
        incr line
        if {[llength $l] != 2 || ![string is integer -strict [lindex $l 0]]
            || ![string is double -strict [lindex $l 1]]
            || [lindex $l 0] < 0 || [lindex $l 0] > 1023} {
            error "read_codes: $file line $line is garbled: '$l'"
        }
        lappend codes [lindex $l 0]
        lappend vd [lindex $l 1]
    }
    if {[llength $codes] != $count} {
        error "read_codes: $file holds [llength $codes] conversions, $count expected"
    }
    return [list $codes $vd]
}
