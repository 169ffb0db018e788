# picture of the drawn comparator core for the datasheet

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set gds build/layout/cmp_core.gds
set png docs/cmp_core_layout.png
if {![file exists $gds]} {
    puts stderr "layout_png: $gds is missing (make layout)"
    exit 1
}
# PYTHON_EXE is the python that has the klayout module
if {![info exists ::env(PYTHON_EXE)]} {
    puts stderr "layout_png: PYTHON_EXE is not set"
    exit 1
}
exec $::env(PYTHON_EXE) scripts/layout_png.py $gds $png >@ stdout 2>@ stderr
if {![file exists $png]} {
    puts stderr "layout_png: no $png written"
    exit 1
}
puts "layout-png: $png, [file size $png] bytes"
