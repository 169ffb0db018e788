# comparator offset after and before auto-zero, one sample, in one ngspice session
set root [pwd]
source [file join $root meas bisect.tcl]
source [file join $root benches deck.tcl]
source [file join $root benches offset.tcl]

if {[catch {
    lassign [bench::environment cmp_offset {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VCM SIGNOFF_VDDD}] \
        header netlist dir vcm vddd
    # $SIGNOFF_NETLIST holds cmp_core's netlist alone (cell = cmp_core): the deck takes the real bias from build/cells
    offset::session $root $dir $vcm $vddd
    lassign [offset::raw $vcm] gain null vos_latch n1
    set vos_raw [expr {$null + $vos_latch}]
    lassign [offset::after_az] vos_az n2
    set repeat [offset::repeat]
    offset::end
} msg]} {
    puts stderr "cmp_offset: $msg"
    exit 1
}

puts [format "a_pre = %.4f" $gain]
puts [format "vos_pre_mv = %.4f" [expr {$null * 1e3}]]
puts [format "vos_latch_in_mv = %.4f" [expr {$vos_latch * 1e3}]]
puts [format "margin_repeat_uv = %.4f" [expr {$repeat * 1e6}]]
puts [format "trials = %d" [expr {$n1 + $n2 + 1}]]
puts [format "vos_raw_mv = %.4f" [expr {$vos_raw * 1e3}]]
puts [format "vos_az_mv = %.4f" [expr {$vos_az * 1e3}]]
