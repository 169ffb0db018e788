# draws cmp_core in magic, in batch; build/layout/cmp_core.gds is what signoff reads

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "build_layout: PDK_ROOT is not set"
    exit 1
}
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set gds build/layout/cmp_core.gds
file delete -force $gds

# magic exits 0 even when the script stops on an error, so the gds is the proof
catch {exec magic -dnull -noconsole -rcfile $rc layout/cmp_core.tcl </dev/null >build/layout.log 2>@1}
set f [open build/layout.log]
set log [read $f]
close $f
foreach line [split $log \n] {
    if {[string match "cmp_core:*" $line]} { puts $line }
}
if {![file exists $gds] || [file size $gds] == 0} {
    puts stderr "build_layout: magic wrote no $gds (build/layout.log)"
    exit 1
}
puts "layout: $gds"
