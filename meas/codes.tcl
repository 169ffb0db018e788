# converter codes from the logic's outputs, and their error against the ideal transfer

namespace eval meas {}

# one code per done pulse: each bit read at the middle of the pulse, msb first
proc meas::codes {times done bits vhigh} {
    set vth [expr {$vhigh / 2.0}]
    set codes {}
    set t 0
    set after -1e99
    while {![catch {meas::cross $times $done $vth rise $after} rise]} {
        if {[catch {meas::cross $times $done $vth fall $rise} fall]} {
            error "codes: done pulse at $rise never ends"
        }
        set mid [expr {($rise + $fall) / 2.0}]
        set code 0
        foreach bit $bits {
            set v [meas::at $times $bit $mid]
            if {$v > 0.8 * $vhigh} {
                set code [expr {2 * $code + 1}]
            } elseif {$v < 0.2 * $vhigh} {
                set code [expr {2 * $code}]
            } else {
                error "codes: a bit reads $v V at [format %.4g $mid] s, neither level"
            }
        }
        lappend codes $code
        set after $fall
    }
    return $codes
}

# offset binary: floor(vd / lsb) + 2^(n-1), clipped to the code range
proc meas::ideal_code {vd lsb {nbits 10}} {
    set half [expr {1 << ($nbits - 1)}]
    set code [expr {int(floor($vd / $lsb)) + $half}]
    return [expr {max(0, min(2 * $half - 1, $code))}]
}

# worst |code - ideal| over equal-length lists
proc meas::max_error {codes ideals} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $ideals]} {
        error "max_error: [llength $codes] codes against [llength $ideals] ideal codes"
    }
    set worst 0
    foreach c $codes i $ideals {
        set worst [expr {max($worst, abs($c - $i))}]
    }
    return $worst
}

# every crossing of LEVEL in DIR
proc meas::edges {times values level dir} {
    set found {}
    set after -1e99
    while {![catch {meas::cross $times $values $level $dir $after} tc]} {
        lappend found $tc
        set after $tc
    }
    return $found
}

# for each done edge, the last sample instant before it
proc meas::sample_of_each {samples dones} {
    set out {}
    foreach d $dones {
        set last ""
        foreach s $samples {
            if {$s < $d} {set last $s}
        }
        if {$last eq ""} {
            error "sample_of_each: no sample instant before the done edge at $d"
        }
        if {[llength $out] && [lindex $out end] == $last} {
            error "sample_of_each: two done edges after the sample instant at $last"
        }
        lappend out $last
    }
    return $out
}

# vp - vn at each time
proc meas::diff_at {times vp vn at} {
    set out {}
    foreach t $at {
        lappend out [expr {[meas::at $times $vp $t] - [meas::at $times $vn $t]}]
    }
    return $out
}
