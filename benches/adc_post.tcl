# codes against the ideal transfer, vd taken at the macro's pins at the sample instant (smpt falling)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas raw.tcl]
source [file join $root meas codes.tcl]

set vddd $env(SIGNOFF_VDDD)
set lsb [expr {2.4 / 1024}]
set want [lindex $argv 0]

set raw [meas::read_raw [file join $env(SIGNOFF_DIR) adc.raw]]
set t [meas::vec $raw time]
set bits {}
for {set b 9} {$b >= 0} {incr b -1} {lappend bits [meas::vec $raw v(dout$b)]}
set codes [meas::codes $t [meas::vec $raw v(done)] $bits $vddd]
set samples [meas::edges $t [meas::vec $raw v(smpt)] [expr {$vddd / 2}] fall]
set vd [meas::diff_at $t [meas::vec $raw v(vinp)] [meas::vec $raw v(vinn)] \
    [meas::sample_of_each $samples [meas::edges $t [meas::vec $raw v(done)] [expr {$vddd / 2}] rise]]]

if {[llength $codes] != $want} {
    error "adc: [llength $codes] conversions, $want expected"
}
set ideals {}
set k 0
foreach c $codes v $vd {
    set i [meas::ideal_code $v $lsb]
    lappend ideals $i
    puts [format "conversion %d: vd %+.4f V, code %4d, ideal %4d" [incr k] $v $c $i]
}
puts "max_err_lsb = [meas::max_error $codes $ideals]"

# with "top": how far apart the two top plates are when az opens (az falls) before each conversion,
# the imbalance that the output offset storage keeps for all ten trials
if {[lindex $argv 1] eq "top"} {
    set opens [meas::sample_of_each [meas::edges $t [meas::vec $raw v(az)] [expr {$vddd / 2}] fall] \
        [meas::edges $t [meas::vec $raw v(done)] [expr {$vddd / 2}] rise]]
    set worst 0.0
    foreach d [meas::diff_at $t [meas::vec $raw v(xadc.topp)] [meas::vec $raw v(xadc.topn)] $opens] \
        at $opens {
        puts [format "az opens at %.2f ns: topp - topn %+.2f mV" [expr {$at * 1e9}] [expr {$d * 1e3}]]
        set worst [expr {max($worst, abs($d))}]
    }
    puts [format "top_diff_az_mv = %.3f" [expr {$worst * 1e3}]]
}
