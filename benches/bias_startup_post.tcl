# bias_startup: settle_us and the final current from the deck's raw file in $SIGNOFF_DIR
# run from the project root: tclsh benches/bias_startup_post.tcl

source [file join [file dirname [info script]] .. meas raw.tcl]
source [file join [file dirname [info script]] .. meas settle.tcl]

# nominal 5 uA spreads as T/R, about x0.65 to x1.5 (3.3 to 7.5 uA); 3 to 8 uA leaves a margin
# and still rejects a bias stuck at zero (pA) or one that found another operating point.
# a bias that never settles in a window reads as the whole window (40 us), which fails the row
set lo 3e-6
set hi 8e-6
set tol 0.02
set min_flat 10e-6

proc fail {msg} {
    puts stderr "bias_startup_post: $msg"
    exit 1
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set rawfile [file join $::env(SIGNOFF_DIR) bias_startup.raw]
if {[catch {
    set raw [meas::read_raw $rawfile]
    set t [meas::vec $raw time]
    set ib [meas::vec $raw i(vib)]
    set src [meas::vec $raw v(src)]
    set pd [meas::vec $raw v(pd)]
} msg]} {
    fail $msg
}

# end of the supply ramp: the first point where the ramp source reaches its final value
# (the pwl corner is a breakpoint, so a time point sits on it)
set vfin [lindex $src end]
set tramp ""
foreach ti $t vi $src {
    if {$vi >= $vfin * (1 - 1e-9)} {
        set tramp $ti
        break
    }
}
if {$tramp eq "" || $vfin < 1.0} {
    fail "no supply ramp found in v(src)"
}
if {[catch {
    set tpd_on [meas::cross $t $pd [expr {$vfin * 0.05}] rise $tramp]
    set tpd_off [meas::cross $t $pd [expr {$vfin / 2}] fall $tpd_on]
} msg]} {
    fail "no pd pulse after the ramp: $msg"
}

# after the ramp: judged up to 50 ns before pd starts to rise (its edge kicks the mirror);
# after pd's release (50% of its fall): judged to the end
set windows [list [list $tramp [expr {$tpd_on - 50e-9}]] [list $tpd_off [lindex $t end]]]
if {[catch {meas::settle_worst $t $ib $windows $tol $min_flat $lo $hi} s]} {
    fail $s
}

# final current of each window, the lower one printed: a stuck start shows here too
set ifinal ""
foreach w $windows {
    set i [meas::at $t $ib [lindex $w 1]]
    if {$ifinal eq "" || $i < $ifinal} {
        set ifinal $i
    }
}
puts [format "settle_us = %.4g" [expr {$s * 1e6}]]
puts [format "ib_final_ua = %.4g" [expr {$ifinal * 1e6}]]
