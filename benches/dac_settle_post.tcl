# figures of dac_settle from its raw file; the frame table must match the deck's sources
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root meas raw.tcl]
source [file join $root meas settle.tcl]

set raw [meas::read_raw [file join $::env(SIGNOFF_DIR) dac_settle.raw]]
set t [meas::vec $raw time]
foreach name {src vin top vref smpt clkc} {
    set v($name) [meas::vec $raw v($name)]
}
foreach bit {9 8 7 6 5 4} {
    set v(b$bit) [meas::vec $raw v(xdac.b$bit)]
}
foreach bit {9 8} {
    set v(refb$bit) [meas::vec $raw v(xdac.xsw$bit.g_refb)]
    set v(gnd$bit) [meas::vec $raw v(xdac.xsw$bit.g_gnd)]
}

set tc 62.5e-9
set tf1 250e-9
set frames 14
set half [expr {[meas::at $t $v(smpt) 0] / 2.0}]

# half an lsb of the differential code on one side's top plate (vref / 1024 / 2)
set band [expr {1.2 / 2048}]

# a bottom plate further than this from its rail at the latch clock never connected
set rail_tol 10e-3

# a trial with a missing edge or an unconnected plate is scored as a whole half cycle late
set late [expr {-$tc / 2}]

# the first DIR crossing of a switch gate within the trial that starts at T0, or "" for none
proc gate_edge {name dir t0} {
    global t v half tc
    if {[catch {meas::cross $t $v($name) $half $dir $t0} tx] || $tx > $t0 + $tc} {
        return ""
    }
    return $tx
}

set track_err 0.0
set track_b9 0.0
set margin ""
set margin_b9 ""
set margin_b8 ""
set top_min ""
set bbm ""
set order ""
set msb_vssa 0.0

for {set k 0} {$k < $frames} {incr k} {
    set tf [expr {$tf1 + 8 * $tc * $k}]
    set nside [expr {$k % 2}]
    set high [expr {($k / 2) % 2 == 0}]

    # tracking error at the sample instant
    set ts [meas::cross $t $v(smpt) $half fall [expr {$tf + 5 * $tc}]]
    set vs [meas::at $t $v(src) $ts]
    foreach bit {9 8 7 6 5 4} {
        set e [expr {abs([meas::at $t $v(b$bit) $ts] - $vs)}]
        if {$e > $track_err} {set track_err $e}
        if {$bit == 9 && $e > $track_b9} {set track_b9 $e}
    }

    # codes of the two trials and of the cycle before them
    set codes [list \
        [list [expr {!$nside}] $nside] \
        [list $high [expr {!$nside}]]]

    foreach trial {0 1} {
        set t0 [expr {$tf + (6 + $trial) * $tc}]
        set tl [meas::cross $t $v(clkc) $half rise $t0]
        lassign [lindex $codes $trial] d9 d8

        # top plate settled to half an lsb before the latch clock
        set final [meas::at $t $v(top) $tl]
        set m [expr {$tl - [meas::last_outside $t $v(top) $t0 $tl $final $band]}]
        foreach bit {9 8} d [list $d9 $d8] {
            set rail [expr {$d ? [meas::at $t $v(vref) $tl] : 0.0}]
            if {abs([meas::at $t $v(b$bit) $tl] - $rail) > $rail_tol} {
                set m $late
            }
        }
        if {$margin eq "" || $m < $margin} {set margin $m}
        if {$trial == 0 && ($margin_b9 eq "" || $m < $margin_b9)} {set margin_b9 $m}
        if {$trial == 1 && ($margin_b8 eq "" || $m < $margin_b8)} {set margin_b8 $m}

        # break-before-make of each bit that changes rail in the bit 8 trial, and the order between
        # the bit that goes to vssa and the one that goes to vref
        if {$trial == 1} {
            set was [lindex $codes 0]
            set gnd_on none
            set ref_on none
            foreach bit {9 8} d [list $d9 $d8] d_was $was {
                if {$d == $d_was} continue
                if {$d} {
                    set off [gate_edge gnd$bit fall $t0]
                    set on [gate_edge refb$bit fall $t0]
                    set ref_on $on
                } else {
                    set off [gate_edge refb$bit rise $t0]
                    set on [gate_edge gnd$bit rise $t0]
                    set gnd_on $on
                    if {$bit == 9 && $on ne "" && $on - $t0 > $msb_vssa} {
                        set msb_vssa [expr {$on - $t0}]
                    }
                }
                set dead [expr {$off eq "" || $on eq "" ? $late : $on - $off}]
                if {$bbm eq "" || $dead < $bbm} {set bbm $dead}
            }
            if {$gnd_on eq "none" || $ref_on eq "none"} continue
            if {$gnd_on ne "" && $ref_on ne ""} {
                set o [expr {$gnd_on - $ref_on}]
            } else {
                set o $late
            }
            if {$order eq "" || $o < $order} {set order $o}
        }
    }

    # lowest top plate from the sample instant to the end of the frame
    lassign [meas::window $t $v(top) $ts [expr {$tf + 8 * $tc - 1e-12}]] tw vw
    foreach x $vw {
        if {$top_min eq "" || $x < $top_min} {set top_min $x}
    }
}

puts [format "track_err_mv = %.4f" [expr {$track_err * 1e3}]]
puts [format "track_err_b9_mv = %.4f" [expr {$track_b9 * 1e3}]]
puts [format "settle_margin_ns = %.3f" [expr {$margin * 1e9}]]
puts [format "settle_margin_b9_ns = %.3f" [expr {$margin_b9 * 1e9}]]
puts [format "settle_margin_b8_ns = %.3f" [expr {$margin_b8 * 1e9}]]
puts [format "top_min_v = %.4f" $top_min]
puts [format "bbm_ns = %.3f" [expr {$bbm * 1e9}]]
puts [format "vssa_after_vref_ns = %.3f" [expr {$order * 1e9}]]
puts [format "msb_vssa_ns = %.3f" [expr {$msb_vssa * 1e9}]]
