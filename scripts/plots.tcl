# the datasheet's curves, drawn by gnuplot from the run folders of a signoff run
# usage: tclsh scripts/plots.tcl [RUNS]   (RUNS: build/signoff/eurus_sar/spec, as make test leaves it)
# writes docs/plot_*.png; the data files go to build/plots

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source meas/raw.tcl

set runs [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/eurus_sar/spec"}]
set work build/plots
file mkdir $work
set corners {tt ss ff}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

if {[catch {exec gnuplot --version} version]} {
    fail "gnuplot is not on PATH"
}
if {![file isdirectory $runs]} {
    fail "no run folder $runs (make test)"
}

proc slurp {file} {
    if {![file readable $file]} { fail "$file is missing" }
    set f [open $file]
    set text [read $f]
    close $f
    return $text
}

proc figure {file name} {
    if {![regexp -line "^$name = (\\S+)" [slurp $file] -> value] || ![string is double -strict $value]} {
        fail "no $name in $file"
    }
    return $value
}

proc write_data {file rows} {
    set f [open $file w]
    puts $f [join $rows \n]
    close $f
}

proc gnuplot {script png} {
    set file [file join $::work [file rootname [file tail $png]].gp]
    set f [open $file w]
    puts $f "set terminal pngcairo size 720,440 font 'sans,10'\nset output '$png'\nset grid"
    puts $f $script
    close $f
    if {[catch {exec gnuplot $file} message]} { fail "gnuplot $file: $message" }
    if {![file exists $png] || [file size $png] == 0} { fail "gnuplot wrote no $png" }
    puts "plots: $png, [file size $png] bytes"
}

# bias start-up, both ramps at each corner
set series {}
foreach ramp {1 100} {
    foreach corner $corners {
        set raw [meas::read_raw [file join $runs bias_startup ${corner}_ramp_us_$ramp bias_startup.raw]]
        set rows {}
        foreach t [meas::vec $raw time] i [meas::vec $raw i(vib)] v [meas::vec $raw v(src)] {
            if {$t > ($ramp + 4) * 1e-6} break
            lappend rows [format "%.6g %.6g %.6g" [expr {$t * 1e6}] [expr {$i * 1e6}] $v]
        }
        write_data [file join $work bias_${corner}_$ramp.dat] $rows
    }
}
set plots {}
foreach ramp {1 100} {
    set lines {}
    foreach corner $corners {
        lappend lines "'$work/bias_${corner}_$ramp.dat' using 1:2 with lines lw 2 title '$corner'"
    }
    lappend lines "'$work/bias_tt_$ramp.dat' using 1:3 axes x1y2 with lines dt 2 lc rgb 'gray40' title 'VDDA at tt'"
    lappend plots "set title 'supply ramp of $ramp us'\nplot [join $lines {, }]"
}
gnuplot "set multiplot layout 1,2
set xlabel 'time (us)'
set ylabel 'ib\\_pre (uA)'
set y2label 'VDDA (V)'
set yrange \[0:12\]
set y2range \[0:2.2\]
set y2tics
set key center right
[join $plots \n]
unset multiplot" docs/plot_bias_startup.png

# offset after auto-zero against comparator common mode: every sample, and the sigma
set samples {}
set sigmas {}
foreach corner $corners {
    set shift [dict get {tt -0.01 ss 0 ff 0.01} $corner]
    foreach vcm {0.2 0.4 0.6} {
        set values {}
        foreach folder [glob -nocomplain -directory [file join $runs cmp_offset] ${corner}_vcm_${vcm}_sample_*] {
            lappend values [figure [file join $folder command.log] vos_az_mv]
        }
        if {[llength $values] < 2} { fail "fewer than two cmp_offset samples at $corner, vcm $vcm" }
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        set sum 0.0
        foreach v $values {
            set sum [expr {$sum + ($v - $mean) ** 2}]
            lappend samples [format "%s %.3f %.4f" $corner [expr {$vcm + $shift}] $v]
        }
        lappend sigmas [format "%s %.2f %.4f %.4f %d" $corner $vcm $mean [expr {sqrt($sum / ([llength $values] - 1))}] [llength $values]]
    }
}
foreach corner $corners {
    write_data [file join $work offset_$corner.dat] [lsearch -all -inline -index 0 $samples $corner]
    write_data [file join $work sigma_$corner.dat] [lsearch -all -inline -index 0 $sigmas $corner]
}
set left {}
set right {}
foreach corner $corners {
    lappend left "'$work/offset_$corner.dat' using 2:3 with points pt 7 ps 0.5 title '$corner'"
    lappend right "'$work/sigma_$corner.dat' using 2:4 with linespoints lw 2 pt 7 title '$corner'"
}
lappend right "2 with lines lc rgb 'red' dt 2 title 'limit'" "1 with lines lc rgb 'gray40' dt 3 title 'stretch'"
gnuplot "set multiplot layout 1,2
set xlabel 'comparator common mode (V)'
set xrange \[0.15:0.65\]
set title 'offset after auto-zero, each sample'
set key bottom right
set ylabel 'offset (mV)'
plot [join $left {, }]
set title 'sigma of the samples'
set ylabel 'sigma (mV)'
set yrange \[0:2.5\]
plot [join $right {, }]
unset multiplot" docs/plot_offset_cm.png

# code error of the six dc inputs at each corner
set rows {}
foreach corner $corners {
    set log [slurp [file join $runs adc_dc $corner post.log]]
    set found 0
    foreach {- vd code ideal} [regexp -all -inline -line {^conversion \d+: vd (\S+) V, code +(\d+), ideal +(\d+)} $log] {
        lappend rows [format "%s %.4f %d" $corner [expr {$vd + [dict get {tt -0.02 ss 0 ff 0.02} $corner]}] [expr {$code - $ideal}]]
        incr found
    }
    if {$found != 6} { fail "adc_dc at $corner: $found conversions in its post.log, not 6" }
}
set lines {}
foreach corner $corners {
    write_data [file join $work codes_$corner.dat] [lsearch -all -inline -index 0 $rows $corner]
    set colour [dict get {tt #9400d3 ss #009e73 ff #56b4e9} $corner]
    lappend lines "'$work/codes_$corner.dat' using 2:3 with impulses lw 3 lc rgb '$colour' title '$corner', '' using 2:3 with points pt 7 lc rgb '$colour' notitle"
}
gnuplot "set xlabel 'differential input (V)'
set ylabel 'code - ideal (LSB)'
set yrange \[-2.5:2.5\]
set xrange \[-1.2:1.2\]
set title 'six dc conversions, whole converter with the extracted core'
plot [join $lines {, }], 2 with lines lc rgb 'red' dt 2 title 'limit', -2 with lines lc rgb 'red' dt 2 notitle" docs/plot_codes.png

# the model's output spectrum at its worst run: the lowest sndr_db of every model_sndr folder
proc fft {re im} {
    set n [llength $re]
    if {$n == 1} { return [list $re $im] }
    set even_re {}; set even_im {}; set odd_re {}; set odd_im {}
    foreach {a b} $re {c d} $im {
        lappend even_re $a; lappend odd_re $b
        lappend even_im $c; lappend odd_im $d
    }
    lassign [fft $even_re $even_im] er ei
    lassign [fft $odd_re $odd_im] or oi
    set out_re [lrepeat $n 0.0]
    set out_im [lrepeat $n 0.0]
    set half [expr {$n / 2}]
    for {set k 0} {$k < $half} {incr k} {
        set angle [expr {-2.0 * acos(-1) * $k / $n}]
        set c [expr {cos($angle)}]
        set s [expr {sin($angle)}]
        set xr [lindex $or $k]
        set xi [lindex $oi $k]
        set tr [expr {$c * $xr - $s * $xi}]
        set ti [expr {$c * $xi + $s * $xr}]
        lset out_re $k [expr {[lindex $er $k] + $tr}]
        lset out_im $k [expr {[lindex $ei $k] + $ti}]
        lset out_re [expr {$k + $half}] [expr {[lindex $er $k] - $tr}]
        lset out_im [expr {$k + $half}] [expr {[lindex $ei $k] - $ti}]
    }
    return [list $out_re $out_im]
}

set worst ""
foreach folder [glob -nocomplain -directory [file join $runs model_sndr] *] {
    set sndr [figure [file join $folder command.log] sndr_db]
    # a run whose comparator failed its delay bench has no codes, only its failing figure
    if {![file exists [file join $folder codes.txt]]} {
        if {![regexp -line {^model_sndr: model_delay: } [slurp [file join $folder command.log]]]} {
            fail "$folder has no codes.txt"
        }
        continue
    }
    if {$worst eq "" || $sndr < [lindex $worst 1]} { set worst [list $folder $sndr] }
}
if {$worst eq ""} { fail "no model_sndr runs in $runs" }
lassign $worst folder sndr
set codes {}
foreach line [split [string trim [slurp [file join $folder codes.txt]]] \n] {
    lappend codes [expr {[lindex $line 0] - 511.5}]
}
set count [llength $codes]
if {$count != 4096} { fail "$folder/codes.txt holds $count codes, not 4096" }
lassign [fft $codes [lrepeat $count 0.0]] re im
set full [expr {(512.0 * $count / 2) ** 2}]
set rows {}
for {set k 1} {$k <= $count / 2} {incr k} {
    set power [expr {([lindex $re $k] ** 2 + [lindex $im $k] ** 2) / $full}]
    lappend rows [format "%.4f %.2f" [expr {1e3 * $k / $count}] [expr {10 * log10(max($power, 1e-20))}]]
}
write_data [file join $work spectrum.dat] $rows
set name [file tail $folder]
gnuplot "set xlabel 'frequency (kHz)'
set ylabel 'power (dBFS)'
set yrange \[-140:5\]
set xrange \[0:500\]
set title 'model, $name, 4096 conversions at 1 MS/s, 495.4 kHz at -0.5 dBFS: SNDR [format %.1f $sndr] dB'
set title noenhanced
plot '$work/spectrum.dat' using 1:2 with lines lw 1 notitle" docs/plot_spectrum.png
