# bisection on a 0/1 decision, and a pipe to one ngspice session that runs its steps

namespace eval meas {}

# logic level of a sampled output: 1 above 70% of the supply, 0 below 30%, error between
proc meas::logic_level {v supply} {
    if {![string is double -strict $v] || ![string is double -strict $supply] || $supply <= 0} {
        error "logic_level: not a number: '$v' of '$supply'"
    }
    if {$v > 0.7 * $supply} {return 1}
    if {$v < 0.3 * $supply} {return 0}
    error "logic_level: [format %.4g $v] V is no logic level of [format %.4g $supply] V (metastable or failed)"
}

# threshold of DECIDE (a command prefix called with x, returning 0 or 1) between LO and HI, to TOL.
# Either sense is accepted; the bracket is widened to twice its span up to EXPAND times while
# both ends decide alike, and an error is raised if they still do. Returns {x steps above} where
# x is the midpoint of the last bracket and above the decision above it.
proc meas::bisect {decide lo hi tol {expand 2}} {
    if {!($lo < $hi) || !($tol > 0)} {
        error "bisect: bracket $lo .. $hi or tolerance $tol is wrong"
    }
    set steps 0
    set dlo [meas::bisect_call $decide $lo]
    set dhi [meas::bisect_call $decide $hi]
    incr steps 2
    while {$dlo == $dhi} {
        if {$expand <= 0} {
            error "bisect: both ends decide $dlo over $lo .. $hi (no crossing, or not monotonic)"
        }
        incr expand -1
        set mid [expr {($lo + $hi) / 2.0}]
        set span [expr {$hi - $lo}]
        set lo [expr {$mid - $span}]
        set hi [expr {$mid + $span}]
        set dlo [meas::bisect_call $decide $lo]
        set dhi [meas::bisect_call $decide $hi]
        incr steps 2
    }
    while {$hi - $lo > $tol} {
        set mid [expr {($lo + $hi) / 2.0}]
        set d [meas::bisect_call $decide $mid]
        incr steps
        if {$d == $dlo} {set lo $mid} else {set hi $mid}
    }
    return [list [expr {($lo + $hi) / 2.0}] $steps $dhi]
}

proc meas::bisect_call {decide x} {
    set d [uplevel #0 [linsert $decide end $x]]
    if {$d ne "0" && $d ne "1"} {
        error "bisect: decision at $x is '$d', not 0 or 1"
    }
    return $d
}

# one ngspice session on a pipe: open on a deck, send commands, read what they print
proc meas::ng_open {deck log} {
    set ch [open [list |ngspice -p $deck 2>@1] r+]
    fconfigure $ch -buffering line
    set lf [open $log w]
    set ::meas::ng_log($ch) $lf
    set ::meas::ng_logname($ch) $log
    meas::ng_cmd $ch {}
    return $ch
}

# runs COMMANDS (a list of lines); returns the lines printed. Raises on an ngspice error or
# a lost session. Lines starting with "@@ " are the caller's values.
proc meas::ng_cmd {ch commands} {
    set lf $::meas::ng_log($ch)
    foreach c $commands {
        puts $ch $c
    }
    puts $ch "echo @@done"
    flush $ch
    set out {}
    while 1 {
        if {[gets $ch line] < 0} {
            error "ngspice: session ended (see [meas::ng_logname $ch])"
        }
        puts $lf $line
        set l [string trim $line]
        if {$l eq "@@done"} break
        if {[regexp -nocase {^(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector|not available|invalid|singular matrix} $l]} {
            flush $lf
            error "ngspice: $l"
        }
        lappend out $l
    }
    return $out
}

# value printed by "echo @@ NAME $&VECTOR"
proc meas::ng_value {lines name} {
    foreach l $lines {
        if {[regexp {^@@ (\S+) (\S+)$} $l -> n v] && $n eq $name} {
            if {![string is double -strict $v]} {
                error "ngspice: $name is '$v', not a number"
            }
            return $v
        }
    }
    error "ngspice: no value $name in the output"
}

proc meas::ng_logname {ch} {
    return $::meas::ng_logname($ch)
}

proc meas::ng_close {ch} {
    catch {puts $ch quit; flush $ch}
    catch {close $ch}
    close $::meas::ng_log($ch)
    unset ::meas::ng_log($ch) ::meas::ng_logname($ch)
}
