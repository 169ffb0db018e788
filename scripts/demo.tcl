# the main job: the six dc conversions at the typical corner on the whole transistor circuit

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
exec signoff sim signoff/eurus_sar.toml adc_dc --corner tt >@ stdout 2>@ stderr
set post build/signoff/eurus_sar.sim.adc_dc/spec/adc_dc/tt/post.log
if {![file exists $post]} {
    puts stderr "demo: no codes, $post is missing"
    exit 1
}
set f [open $post]
set text [read -nonewline $f]
close $f
if {![regexp {max_err_lsb = (\d+)} $text]} {
    puts stderr "demo: the converter gave no codes:\n$text"
    exit 1
}
puts $text
