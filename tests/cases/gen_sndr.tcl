# writes the converter code records that tests/test_sndr.tcl reads: an ideal 10-bit converter on the
# near-nyquist sine of model_sndr, the same record cut off inside a line, and one with a garbled code

set here [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] build cases]
file mkdir $here

set lsb [expr {2.4 / 1024}]
set amplitude [expr {1.2 * 10 ** (-0.5 / 20)}]
set lines {}
for {set n 0} {$n < 4096} {incr n} {
    set vd [expr {$amplitude * sin(2 * acos(-1) * 2029 * $n / 4096.0 + 0.3)}]
    set code [expr {max(0, min(1023, int(floor($vd / $lsb)) + 512))}]
    lappend lines [format "%d %.9f" $code $vd]
}

set f [open [file join $here sndr_ideal.txt] w]
puts $f [join $lines \n]
close $f

set text [join [lrange $lines 0 2999] \n]
set f [open [file join $here sndr_cut.txt] w]
puts -nonewline $f [string range $text 0 end-6]
close $f

set f [open [file join $here sndr_garbled.txt] w]
puts $f [join [lreplace $lines 100 100 "5x2 0.1"] \n]
close $f
