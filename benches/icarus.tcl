# usage: tclsh benches/icarus.tcl TOP [-DNAME=VALUE ...] FILE...
# compiles in $SIGNOFF_DIR (else build/icarus/TOP) and runs it; the bench prints its own figures

proc icarus_run {top arguments} {
    set defines {}
    set files {}
    foreach argument $arguments {
        if {[string match -D* $argument]} { lappend defines $argument } else { lappend files $argument }
    }
    foreach file $files {
        if {![file exists $file]} {
            puts stderr "icarus: $file is missing"
            exit 1
        }
    }
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set dir $::env(SIGNOFF_DIR)
    } else {
        set dir [file join build icarus $top]
    }
    file mkdir $dir
    set image [file join $dir $top.vvp]
    file delete -force $image

    if {[catch {exec iverilog -g2012 -Wall -s $top {*}$defines -o $image {*}$files >@ stdout 2>@ stderr} message]} {
        puts stderr "icarus: iverilog failed: $message"
        exit 1
    }
    if {[catch {exec vvp -n $image >@ stdout 2>@ stderr} message]} {
        puts stderr "icarus: vvp failed: $message"
        exit 1
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh benches/icarus.tcl TOP FILE..."
        exit 1
    }
    icarus_run [lindex $argv 0] [lrange $argv 1 end]
}
