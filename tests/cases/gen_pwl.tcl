# writes the decks that tests/test_deck.tcl reads: a pwl over continuation lines, and one with a garbled value

set here [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] build cases]
file mkdir $here

set f [open [file join $here pwl_deck.sp] w]
puts $f "pwl test deck
Vinp sp 0 pwl(0 1.14 1600n 1.14 1600.2n 0.06
+ 2600n 0.06 2.6002u -0.924)
Vinn sn 0 pwl(0 0.06 1m 0.5)
.end"
close $f

set f [open [file join $here pwl_garbled.sp] w]
puts $f "pwl test deck
Vinp sp 0 pwl(0 1.14 1600n 1.1x4)
.end"
close $f
