# writes the synthetic converter outputs that tests/test_codes.tcl reads

set src [file dirname [file normalize [info script]]]
source [file join $src rawwrite.tcl]
# outputs are built files: build/cases under the project root
set here [file join [file dirname [file dirname $src]] build cases]
file mkdir $here

# three conversions, codes 512, 1023 and 37; done one cycle high from 100 ns, every 1 us
proc frame {codes {midbit -1}} {
    set period 62.5e-9
    set times {}
    set cols [lrepeat 11 {}]
    set t 0.0
    set level {0 0 0 0 0 0 0 0 0 0 0}
    set edges {}
    set k 0
    foreach code $codes {
        set t0 [expr {100e-9 + $k * 1e-6}]
        lappend edges [list $t0 1 $code] [list [expr {$t0 + $period}] 0 $code]
        incr k
    }
    set pts {}
    lappend pts [list 0.0 0 -1]
    foreach e $edges {
        lassign $e te d code
        lappend pts [list [expr {$te - 0.1e-9}] [expr {1 - $d}] $code] [list [expr {$te + 0.1e-9}] $d $code]
    }
    lappend pts [list 4e-6 0 -1]
    set vh 1.8
    foreach p $pts {
        lassign $p tp done code
        lappend times $tp
        set row [list [expr {$done * $vh}]]
        for {set b 9} {$b >= 0} {incr b -1} {
            if {$code < 0} {
                lappend row 0.0
            } elseif {$b == $midbit && $done} {
                lappend row 0.9
            } else {
                lappend row [expr {(($code >> $b) & 1) * $vh}]
            }
        }
        set new {}
        set i 0
        foreach c $cols {
            lappend c [lindex $row $i]
            lappend new $c
            incr i
        }
        set cols $new
    }
    return [list $times $cols]
}

set names {time v(done)}
for {set b 9} {$b >= 0} {incr b -1} {lappend names v(dout$b)}

lassign [frame {512 1023 37}] times cols
raw_write [file join $here codes_three.raw] gen_codes.tcl $names [list $times {*}$cols]
lassign [frame {512 1023 37} 4] times cols
raw_write [file join $here codes_midbit.raw] gen_codes.tcl $names [list $times {*}$cols]
raw_truncate [file join $here codes_three.raw] [file join $here codes_cut.raw] 0.6
