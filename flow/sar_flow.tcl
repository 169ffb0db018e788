# sar_ctrl through the stock OpenROAD flow, then its timing at the slow and fast corners on the routed block

set root [pwd]
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sar_flow: $name is not set"
        exit 1
    }
}
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build flow]
}
file mkdir $dir
foreach folder {results logs reports objects} { file delete -force [file join $dir $folder] }
set config [file join $root flow config.mk]
set sdc [file join $root flow sar_ctrl.sdc]
set results [file join $dir results sky130hd sar_ctrl base]
set logs [file join $dir logs sky130hd sar_ctrl base]

# yosys's abc hangs where TERM is unset or dumb and TMPDIR is long
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} { set ::env(TERM) xterm }

# two threads: the block is small and other benches run beside it
set log [file join $dir flow.log]
set start [clock seconds]
cd $dir
if {[catch {exec make -f [file join $::env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config WORK_HOME=$dir \
        NUM_CORES=2 finish >& $log} message]} {
    puts stderr "sar_flow: the flow stopped (see $log)"
    puts stderr [exec tail -n 30 $log]
    exit 1
}
puts "sar_flow: flow took [expr {[clock seconds] - $start}] s"
foreach file {6_final.odb 6_final.spef} {
    if {![file exists [file join $results $file]]} {
        puts stderr "sar_flow: the flow wrote no $file"
        exit 1
    }
}

# routing violations from the detailed router's own count, size from the final report
proc metric {file key} {
    if {![file exists $file]} {
        puts stderr "sar_flow: $file is missing"
        exit 1
    }
    set f [open $file]
    set text [read $f]
    close $f
    if {![regexp "\"$key\"\\s*:\\s*(\[0-9.eE+-\]+)" $text -> value] || ![string is double -strict $value]} {
        puts stderr "sar_flow: no $key in $file"
        exit 1
    }
    return $value
}
set route [file join $logs 5_2_route.json]
set final [file join $logs 6_report.json]
set drc_errors [metric $route detailedroute__route__drc_errors]
set antenna_nets [metric $route detailedroute__antenna__violating__nets]
set cells [metric $final finish__design__instance__count__stdcell]
set area [metric $final finish__design__instance__area__stdcell]
set die_area [metric $final finish__design__die__area]

# timing of the routed block, one session with both corners, the committed constraints read afresh
set slow [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ss_n40C_1v60.lib]
set fast [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__ff_n40C_1v95.lib]
set timing [file join $dir timing.tcl]
set f [open $timing w]
puts $f "define_corners slow fast
read_liberty -corner slow $slow
read_liberty -corner fast $fast
read_db [file join $results 6_final.odb]
read_spef [file join $results 6_final.spef]
read_sdc $sdc
set_propagated_clock \[all_clocks\]
foreach corner {slow fast} {
    puts \"slack \$corner \[worst_slack -max -corner \$corner\] \[worst_slack -min -corner \$corner\]\"
}
puts \"electrical \[expr {\[sta::max_slew_violation_count\] + \[sta::max_capacitance_violation_count\]}\]\"
report_check_types -max_slew -max_capacitance -violators"
close $f
if {[catch {exec openroad -no_init -no_splash -exit $timing 2>@1} report]} {
    puts stderr "sar_flow: timing failed: $report"
    exit 1
}
set f [open [file join $dir timing.log] w]
puts $f $report
close $f

set setup {}
set hold {}
foreach corner {slow fast} {
    if {![regexp "slack $corner (\\S+) (\\S+)" $report -> corner_setup corner_hold]
        || ![string is double -strict $corner_setup] || ![string is double -strict $corner_hold]} {
        puts stderr "sar_flow: no slack at the $corner corner in $timing's report"
        exit 1
    }
    puts [format "setup_slack_%s_ns = %.3f" $corner $corner_setup]
    puts [format "hold_slack_%s_ns = %.3f" $corner $corner_hold]
    lappend setup $corner_setup
    lappend hold $corner_hold
}
if {![regexp {electrical (\d+)} $report -> electrical]} {
    puts stderr "sar_flow: no slew or capacitance count in $timing's report"
    exit 1
}

puts "drc_errors = $drc_errors"
puts "antenna_nets = $antenna_nets"
puts "cells = $cells"
puts "cell_area_um2 = $area"
puts "die_area_um2 = $die_area"
puts "route_violations = [expr {$drc_errors + $antenna_nets}]"
puts "electrical_violations = $electrical"
puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold]]
