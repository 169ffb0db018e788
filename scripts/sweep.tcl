# runs benches of a sweep configuration outside CI and keeps what they print
# usage: tclsh scripts/sweep.tcl sweeps/NAME.toml BENCH ...

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set config [lindex $argv 0]
set benches [lrange $argv 1 end]
if {$config eq "" || [llength $benches] == 0} {
    puts stderr "usage: tclsh scripts/sweep.tcl sweeps/NAME.toml BENCH ..."
    exit 1
}
set name [file rootname [file tail $config]]
set out build/sweeps/$name
file mkdir build/sweeps

set log [open build/sweeps/$name.log w]
puts $log "# signoff sim $config $benches, [clock format [clock seconds] -gmt 1 -format {%Y-%m-%d %H:%M UTC}]"
set status [catch {exec signoff sim $config {*}$benches -j 3 --out $out 2>@1} text]
puts $log $text
close $log
puts $text
puts "sweep: $name written to build/sweeps/$name.log and $out"
exit $status
