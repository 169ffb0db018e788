# the real-number model's parameters from this corner's and sample's block simulations

foreach file {raw bisect settle sndr fit} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] meas $file.tcl]
}
source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] offset.tcl]

namespace eval model {
    variable charge 10e-15
    variable tper 62.5e-9
}

# one plain deck through ngspice in batch, in DIR; returns its log
proc model::spice {root dir name {params {}}} {
    set deck [bench::fill $root [file join $root benches $name.sp] [file join $dir $name.sp] $params]
    set log [file join $dir $name.log]
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $deck -o $log 2>@1} message]
    cd $here
    set f [open $log]
    set text [read $f]
    close $f
    if {$failed || [regexp -nocase -line {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small} $text]} {
        error "$name: ngspice failed (see $log)"
    }
    return $text
}

# "name = value" printed by a deck
proc model::printed {text name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
        error "no figure $name in the log"
    }
    return $value
}

# bit weights, top-plate capacitance, tracking and leak of both dac sides, from model_dac. The deck's
# times follow its smpt edge, the sample instant.
proc model::dac {root dir} {
    variable charge
    variable tper
    model::spice $root $dir model_dac
    set raw [meas::read_raw [file join $dir model_dac.raw]]
    set t [meas::vec $raw time]
    set tsample [meas::cross $t [meas::vec $raw v(smpt)] [expr {[lindex [meas::vec $raw v(smpt)] 0] / 2}] fall]
    set tcode [expr {$tsample + $tper / 2}]
    set tpairs [expr {$tcode + 200e-9}]
    set thigh [expr {$tpairs + 800e-9}]
    set tlow [expr {$thigh + 200e-9}]
    set tcharge [expr {$tlow + 150e-9}]
    set vref [meas::at $t [meas::vec $raw v(vref)] $tpairs]
    set params {}

    # bit weights: a carry into bit k steps the top plate by bit k less the bits below it. Each level
    # is read 39 ns after its code edge, so that both have settled alike; the leak over 40 ns is
    # left in, under 0.1 mV at ff.
    foreach side {p n} sign {1 -1} {
        set top [meas::vec $raw v(xadc.top$side)]
        set below 0.0
        for {set k 0} {$k < 10} {incr k} {
            set edge [expr {$tpairs + 80e-9 * $k + 40e-9}]
            set step [expr {[meas::at $t $top [expr {$edge + 39e-9}]] - [meas::at $t $top [expr {$edge - 1e-9}]]}]
            set weight [expr {$sign * $step / $vref + $below}]
            if {!($weight > 0)} {
                error "model_dac: bit $k of side $side has a weight of $weight"
            }
            dict set params weight_$side$k $weight
            set below [expr {$below + $weight}]
        }
        # the dummy unit is never switched on its own: it is taken as bit 0's equal
        dict set params weight_${side}d [dict get $params weight_${side}0]
        set jump [meas::step $t $top $tcharge 20e-9 1e-9 15e-9]
        if {!($jump > 0)} {
            error "model_dac: top$side did not rise under the test charge ($jump V)"
        }
        dict set params ctop_$side [expr {$charge / $jump}]
    }

    # tracking: the lag of the bottom plates (bits 9 to 4, by weight) behind the source on the ramp,
    # over the slope, away from the ramp's corners
    set source {p sp n sn}
    foreach side {p n} {
        set src [meas::vec $raw v([dict get $source $side])]
        set bottoms {}
        for {set k 9} {$k >= 4} {incr k -1} {
            lappend bottoms [meas::vec $raw v(xadc.xdac$side.b$k)]
        }
        set xs {}
        set ys {}
        for {set at 150e-9} {$at < $tsample - 5e-9} {set at [expr {$at + 5e-9}]} {
            set bottom 0.0
            set total 0
            foreach b $bottoms w {512 256 128 64 32 16} {
                set bottom [expr {$bottom + $w * [meas::at $t $b $at]}]
                incr total $w
            }
            set bottom [expr {$bottom / $total}]
            set slope [expr {([meas::at $t $src [expr {$at + 1e-9}]] - [meas::at $t $src [expr {$at - 1e-9}]]) / 2e-9}]
            set ahead [expr {([meas::at $t $src [expr {$at + 40e-9}]] - [meas::at $t $src $at]) / 40e-9}]
            set behind [expr {([meas::at $t $src $at] - [meas::at $t $src [expr {$at - 40e-9}]]) / 40e-9}]
            # only where the source has ramped at one slope for 40 ns either side
            if {abs($slope) < 1e6 || abs($ahead - $slope) > 1e4 || abs($behind - $slope) > 1e4} {
                continue
            }
            lappend xs [expr {$bottom - 0.6}]
            lappend ys [expr {([meas::at $t $src $at] - $bottom) / $slope}]
        }
        if {[llength $xs] < 20} {
            error "model_dac: [llength $xs] tracking points on side $side"
        }
        lassign [meas::poly_fit $xs $ys 2] c0 c1 c2
        if {!($c0 > 0)} {
            error "model_dac: side $side tracks with a time constant of $c0 s"
        }
        dict set params track_${side}_tau0 $c0
        dict set params track_${side}_tau1 $c1
        dict set params track_${side}_tau2 $c2
    }

    # leak: drift of each top plate in the holds at code 512, 1023 and 0
    set holds [list [list [expr {$tcode + 60e-9}] [expr {$tpairs - 1e-9}]] \
        [list [expr {$thigh + 50e-9}] [expr {$tlow - 1e-9}]] \
        [list [expr {$tlow + 90e-9}] [expr {$tcharge - 1e-9}]]]
    foreach side {p n} {
        set top [meas::vec $raw v(xadc.top$side)]
        set points {}
        foreach hold $holds {
            lassign $hold t1 t2
            lassign [meas::line $t $top $t1 $t2] a b
            lappend points [list [expr {$a + $b * ($t1 + $t2) / 2}] $b]
        }
        set k 0
        foreach point [lsort -real -index 0 $points] {
            dict set params leak_${side}_v$k [lindex $point 0]
            dict set params leak_${side}_rate$k [lindex $point 1]
            incr k
        }
    }
    return $params
}

# offset after auto-zero at comparator common mode 0.4 V, by bisection as in cmp_offset
proc model::offset {root dir vddd} {
    offset::session $root $dir 0.4 $vddd model_offset
    lassign [offset::after_az] vos steps
    offset::end
    return $vos
}

# decision delay against overdrive from model_delay, fitted as delay = t0 + tau ln(1 V / od)
proc model::delay {root dir vos} {
    variable tper
    set overdrives {100e-3 30e-3 10e-3 3e-3 1e-3 0.5e-3 0.3e-3 0.2e-3}
    set params [list vos $vos]
    set k 0
    foreach od $overdrives {
        lappend params od$k $od
        incr k
    }
    model::spice $root $dir model_delay $params
    set raw [meas::read_raw [file join $dir model_delay.raw]]
    set t [meas::vec $raw time]
    set clk [meas::vec $raw v(clkc)]
    set out [meas::vec $raw v(cmp)]
    set half [expr {[lindex [meas::vec $raw v(vddd)] end] / 2.0}]
    set first [meas::cross $t $clk $half rise 0]
    set after [expr {$first + $tper / 2}]
    if {[meas::at $t $out $after] > $half} {
        return -code error -errorcode {MODEL COMPARATOR} "model_delay: the first trial left cmp high"
    }
    set xs {}
    set ys {}
    set k 0
    foreach od $overdrives {
        set edge [meas::cross $t $clk $half rise $after]
        set after [expr {$edge + $tper / 2}]
        if {[catch {meas::cross $t $out $half either $edge} tc] || $tc > $edge + $tper / 2} {
            return -code error -errorcode {MODEL COMPARATOR} \
                "model_delay: no decision within half a cycle at [expr {$od * 1e3}] mV of overdrive"
        }
        set want [expr {$k % 2 == 0 ? "rise" : "fall"}]
        set got [expr {[meas::at $t $out [expr {$tc + 0.5e-9}]] > $half ? "rise" : "fall"}]
        if {$got ne $want} {
            return -code error -errorcode {MODEL COMPARATOR} \
                "model_delay: cmp went the wrong way ($got) at [expr {$od * 1e3}] mV of overdrive"
        }
        lappend xs [expr {log(1.0 / $od)}]
        lappend ys [expr {$tc - $edge}]
        incr k
    }
    lassign [meas::poly_fit $xs $ys 1] t0 tau
    return [list delay_t0 $t0 delay_tau $tau delay_1mv [expr {$t0 + $tau * log(1e3)}]]
}

# input-referred noise, an estimate from .noise: cmp_noise's preamplifier (doubled for the stored
# sample) and kT/C of the storage capacitors, and the latch's own noise over its integration time
# (latch_noise, on the latch's schematic) referred back through the preamplifier's gain and beta
proc model::noise {root dir} {
    set text [model::spice $root $dir cmp_noise]
    set comparator [expr {[model::printed $text vn_in_mv] * 1e-3}]
    set gain [expr {[model::printed $text a_pre] * [model::printed $text beta]}]
    set text [model::spice $root $dir latch_noise]
    set latch [expr {[model::printed $text latch_noise_mv] * 1e-3 / $gain}]
    puts [format "noise_preamp_estimate_mv = %.4f" [expr {$comparator * 1e3}]]
    puts [format "noise_latch_estimate_mv = %.4f" [expr {$latch * 1e3}]]
    return [expr {sqrt($comparator ** 2 + $latch ** 2)}]
}

# every parameter of the model; the corner's temperature from signoff
proc model::all {root dir vddd temp} {
    set start [clock milliseconds]
    set params [model::dac $root $dir]
    dict set params temperature [expr {$temp + 273.15}]
    model::took dac start
    set vos [model::offset $root $dir $vddd]
    dict set params offset $vos
    model::took offset start
    set delay [model::delay $root $dir $vos]
    dict for {name value} $delay {
        if {$name ne "delay_1mv"} {
            dict set params $name $value
        }
    }
    puts [format "tcq_1mv_ns = %.4f" [expr {[dict get $delay delay_1mv] * 1e9}]]
    model::took delay start
    dict set params noise [model::noise $root $dir]
    model::took noise start
    return $params
}

proc model::took {block variable} {
    upvar 1 $variable start
    set now [clock milliseconds]
    puts [format "block %s: %.1f s" $block [expr {($now - $start) / 1e3}]]
    set start $now
}

proc model::write {params file} {
    set f [open $file w]
    dict for {name value} $params {
        puts $f [format "%s %.9g" $name $value]
    }
    close $f
}
