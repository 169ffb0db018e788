# comparator offset after and before auto-zero, one sample, in one ngspice session.
# vos is the differential input (inp - inn) at which cmp flips: cmp = 1 above it.
set root [pwd]
source [file join $root meas bisect.tcl]

foreach v {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VCM SIGNOFF_VDD SIGNOFF_VDDD} {
    if {![info exists ::env($v)] || $::env($v) eq ""} {
        puts stderr "cmp_offset: $v is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
set vcm $::env(SIGNOFF_VCM)
set vddd $::env(SIGNOFF_VDDD)

# frame: az opens at taz, the first trial starts a cycle later, the last trial (bit 0)
# compares in the second half of the eleventh cycle after az opens
set tper 62.5e-9
set taz 20e-9
set tstep [expr {$taz + $tper}]
set tclk [expr {$taz + 10.5 * $tper}]
set tdec [expr {$taz + 11 * $tper - 1e-9}]
set tstop [expr {$taz + 11 * $tper}]

# 4 sigma of the 2 mV bar, to 20 uV
set bracket 8e-3
set tol 20e-6

set includes ".include $::env(SIGNOFF_HEADER)\n"
foreach n $::env(SIGNOFF_NETLIST) {
    append includes ".include $n\n"
}
# $SIGNOFF_NETLIST holds cmp_core's netlist alone (cell = cmp_core): the real bias comes from build/cells
set biasnet [file join $root build cells sar_bias.spice]
if {![file exists $biasnet]} {
    puts stderr "cmp_offset: $biasnet is missing (tclsh scripts/build_cells.tcl)"
    exit 1
}
set deck [file join $dir cmp_offset.sp]
set f [open $deck w]
puts $f "cmp_offset: comparator offset by bisection, after and before auto-zero
$includes.include [file join $root benches parts.spice]

xvdda vdda 0 bp_supply v={vdd}
xvddd vddd 0 bp_supply v={vddd}

* the real bias, pd through the core's shifter (its netlist from build/cells, not in the signoff netlist)
.include $biasnet
Xbias vdda 0 pda ib_pre vlcm sar_bias

* common mode and differential: vcmz, vdz while az is closed; vcmt, vdt from the first trial on
Vcmz cmz 0 dc 0.4
Vdz dz 0 dc 0
Vcmt cmt 0 dc $vcm
Vdt dt 0 dc 0
Vsw sw 0 pulse(0 1 $tstep 200p 200p 1 2)
Bcm cm 0 v = v(cmz) * (1 - v(sw)) + v(cmt) * v(sw)
Bd vd 0 v = v(dz) * (1 - v(sw)) + v(dt) * v(sw)
Ep inp_src cm vd 0 0.5
En inn_src cm vd 0 -0.5
xrp inp_src inp bp_rin
xrn inn_src inn bp_rin
Ctopp inp 0 2.7p
Ctopn inn 0 2.7p

* az from the logic at vddd; one clkc pulse, the last trial's
Vaz az_src 0 pwl(0 {vddd} $taz {vddd} [expr {$taz + 200e-12}] 0)
xraz az_src az bp_rdig
Vclk clk_src 0 pwl(0 0 $tclk 0 [expr {$tclk + 200e-12}] {vddd} [expr {$tstop - 200e-12}] {vddd} $tstop 0)
xrclk clk_src clkc bp_rdig
Vpd pd_src 0 dc 0
xrpd pd_src pd bp_rdig

xdut vdda 0 vddd 0 inp inn ib_pre vlcm az clkc pd pda cmp cmp_core
Cff cmp 0 3f

.control
set num_threads=1
* the decision rests on microvolts at the latch: tight tolerance, else +-0.5 mV of numerical offset
option reltol=1e-5
save cmp xdut.lp xdut.ln xdut.op xdut.on
.endc
.end"
close $f

if {[catch {
    set ng [meas::ng_open $deck [file join $dir cmp_offset.ngspice.log]]

    # one trial at vdt = x: decision from cmp, margin = latch-side differential before the clock
    proc trial {x} {
        global ng tdec tclk vddd last
        set out [meas::ng_cmd $ng [list \
            "destroy all" \
            "alter vdt dc = $x" \
            "tran 5n $::tstop" \
            "meas tran vq find v(cmp) at=$tdec" \
            "meas tran vlp find v(xdut.lp) at=[expr {$tclk - 1e-9}]" \
            "meas tran vln find v(xdut.ln) at=[expr {$tclk - 1e-9}]" \
            "let marg = vlp - vln" \
            "echo @@ vq \$&vq" \
            "echo @@ marg \$&marg"]]
        set last [list $x [meas::ng_value $out marg]]
        return [meas::logic_level [meas::ng_value $out vq] $vddd]
    }

    # preamp output at the az setting, by operating point
    proc preamp_out {} {
        global ng
        set out [meas::ng_cmd $ng [list "destroy all" "op" "let vo = v(xdut.op) - v(xdut.on)" "echo @@ vo \$&vo"]]
        return [meas::ng_value $out vo]
    }

    # before auto-zero. preamp offset at vcm by dc: the input that nulls its output
    meas::ng_cmd $ng [list "alter vcmz dc = $vcm" "alter vdz dc = 0"]
    set v0 [preamp_out]
    meas::ng_cmd $ng [list "alter vdz dc = 1e-3"]
    set v1 [preamp_out]
    set gain [expr {($v1 - $v0) / 1e-3}]
    if {!($gain > 0)} {error "preamp gain $gain at cm $vcm"}
    set null [expr {-$v0 / $gain}]
    meas::ng_cmd $ng [list "alter vdz dc = $null"]
    set v2 [preamp_out]
    set null [expr {$null - $v2 / $gain}]

    # latch offset through the core: az at vcm with the preamp nulled (nothing stored on cc),
    # then the bisection about the null point
    meas::ng_cmd $ng [list "alter vdz dc = $null"]
    lassign [meas::bisect trial [expr {$null - $bracket}] [expr {$null + $bracket}] $tol] trip_latch n1 sense
    if {$sense != 1} {error "cmp is 0 above the threshold: inputs or output inverted"}
    set vos_latch [expr {$trip_latch - $null}]
    set vos_raw [expr {$null + $vos_latch}]

    # after auto-zero: az with both top plates at 0.4 V, trials at vcm
    meas::ng_cmd $ng [list "alter vcmz dc = 0.4" "alter vdz dc = 0"]
    lassign [meas::bisect trial [expr {-$bracket}] $bracket $tol] vos_az n2 sense
    if {$sense != 1} {error "cmp is 0 above the threshold: inputs or output inverted"}

    # the same input twice in this session must give the same margin (no redraw of mismatch)
    trial $vos_az
    set m1 [lindex $last 1]
    trial [expr {$vos_az + 1e-3}]
    set m2 [lindex $last 1]
    trial $vos_az
    set m3 [lindex $last 1]
    if {abs($m3 - $m1) > 1e-6} {
        error "margin at the same input moved from $m1 to $m3 V in one session"
    }
    set gain_ab [expr {($m2 - $m1) / 1e-3}]

    meas::ng_close $ng
} msg]} {
    puts stderr "cmp_offset: $msg"
    exit 1
}

puts [format "a_pre = %.4f" $gain]
puts [format "a_beta = %.4f" $gain_ab]
puts [format "vos_pre_mv = %.4f" [expr {$null * 1e3}]]
puts [format "vos_latch_in_mv = %.4f" [expr {$vos_latch * 1e3}]]
puts [format "margin_repeat_uv = %.4f" [expr {abs($m3 - $m1) * 1e6}]]
puts [format "trials = %d" [expr {$n1 + $n2 + 3}]]
puts [format "vos_raw_mv = %.4f" [expr {$vos_raw * 1e3}]]
puts [format "vos_az_mv = %.4f" [expr {$vos_az * 1e3}]]
