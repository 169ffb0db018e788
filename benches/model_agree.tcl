# the real-number model's codes against the whole transistor converter's on the same inputs: the six dc
# inputs of adc_dc, or with "sine" the near-nyquist sine of model_sndr for 32 conversions (adc_sine)
set root [pwd]
if {[lindex $argv 0] eq "sine"} {
    set deck adc_sine
    set conversions 32
} else {
    set deck adc_dc
    set conversions 6
}
source [file join $root benches model_params.tcl]
source [file join $root meas codes.tcl]

if {[catch {
    lassign [bench::environment model_agree {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDDD SIGNOFF_TEMP}] \
        header netlist dir vddd temp
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }
    set lsb [expr {2.4 / 1024}]

    # the transistors
    set start [clock milliseconds]
    model::spice $root $dir $deck
    set raw [meas::read_raw [file join $dir adc.raw]]
    set t [meas::vec $raw time]
    set bits {}
    for {set b 9} {$b >= 0} {incr b -1} {
        lappend bits [meas::vec $raw v(dout$b)]
    }
    set transistor [meas::codes $t [meas::vec $raw v(done)] $bits $vddd]
    if {[llength $transistor] < $conversions} {
        error "$deck: [llength $transistor] conversions, $conversions expected"
    }
    set transistor [lrange $transistor 0 [expr {$conversions - 1}]]
    model::took $deck start

    # the model on the same source waveforms, with this corner's parameters
    set params [model::all $root $dir $vddd $temp]
    set start [clock milliseconds]
    model::write $params [file join $dir model.params]
    set image [file join $dir model_bench.vvp]
    exec iverilog -g2012 -Wall -s model_bench -o $image \
        [file join $root benches model_bench.sv] [file join $root rtl sar_ctrl.sv] \
        [file join $root model eurus_sar_model.sv] 2>@1
    set arguments [list +model_params=[file join $dir model.params] +model_seed=$seed \
        +conversions=$conversions +codes=[file join $dir codes.txt]]
    if {$deck eq "adc_sine"} {
        lappend arguments +frequency=[expr {1e6 * 2029 / 4096}] +amplitude=[expr {1.2 * 10 ** (-0.5 / 20)}] +common=0.6
    } else {
        set inp [bench::pwl [file join $dir $deck.sp] Vinp]
        set inn [bench::pwl [file join $dir $deck.sp] Vinn]
        set f [open [file join $dir inputs.pwl] w]
        foreach {time p} $inp {
            puts $f "$time $p [meas::at [dict keys $inn] [dict values $inn] $time]"
        }
        close $f
        lappend arguments +pwl=[file join $dir inputs.pwl]
    }
    exec vvp -n $image {*}$arguments > [file join $dir model_bench.log] 2>@1
    lassign [meas::read_codes [file join $dir codes.txt] $conversions] model vd
    model::took model start
} message]} {
    puts stderr "model_agree: $message"
    exit 1
}

set k 0
foreach a $transistor b $model v $vd {
    puts [format "conversion %d: vd %+.4f V, transistors %4d, model %4d, ideal %4d" [incr k] $v $a $b \
        [meas::ideal_code $v $lsb]]
}
set misses 0
foreach a $transistor b $model {
    if {abs($a - $b) > 1} {
        incr misses
    }
}
puts "conversions_over_1_lsb = $misses"
puts "max_diff_lsb = [meas::max_error $model $transistor]"
