# sndr of the real-number model near nyquist, its parameters from this corner's and sample's block benches
set root [pwd]
source [file join $root benches model_params.tcl]

# coherent near-nyquist sine: bin 2029 of 4096 at 1 MS/s, -0.5 dBFS of the 2.4 V differential full scale
set samples 4096
set cycles 2029
set frequency [expr {1e6 * $cycles / $samples}]
set amplitude [expr {1.2 * 10 ** (-0.5 / 20)}]
set lsb [expr {2.4 / 1024}]

if {[catch {
    lassign [bench::environment model_sndr {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDDD SIGNOFF_TEMP}] \
        header netlist dir vddd temp
    # a run without mismatch has no seed of its own; the model's draws then start from 1
    set seed 1
    if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
        set seed $::env(SIGNOFF_SEED)
    }
    set params [model::all $root $dir $vddd $temp]
    model::write $params [file join $dir model.params]
    dict for {name value} $params {
        puts [format "parameter %s = %.6g" $name $value]
    }

    # the product control with the benches' short wait, in icarus
    set image [file join $dir model_bench.vvp]
    exec iverilog -g2012 -Wall -s model_bench -o $image \
        [file join $root benches model_bench.sv] [file join $root rtl sar_ctrl.sv] \
        [file join $root model eurus_sar_model.sv] 2>@1
    exec vvp -n $image +model_params=[file join $dir model.params] +model_seed=$seed \
        +conversions=$samples +codes=[file join $dir codes.txt] \
        +frequency=$frequency +amplitude=$amplitude +common=0.6 > [file join $dir model_bench.log] 2>@1

    lassign [meas::read_codes [file join $dir codes.txt] $samples] codes vd
    set levels {}
    foreach code $codes {
        lappend levels [expr {($code - 511.5) * $lsb}]
    }
    set sndr [meas::sndr $levels $cycles]
} message options]} {
    # a comparator that misses or inverts a decision in its delay bench cannot be described by the
    # model, and the converter would miss codes with it: the run prints 0 dB, which fails the row
    if {[dict get $options -errorcode] eq {MODEL COMPARATOR}} {
        puts "model_sndr: $message"
        puts "sndr_db = 0.000"
        exit 0
    }
    puts stderr "model_sndr: $message"
    exit 1
}

puts [format "noise_estimate_mv = %.4f" [expr {[dict get $params noise] * 1e3}]]
puts [format "vos_az_mv = %.4f" [expr {[dict get $params offset] * 1e3}]]
puts [format "sndr_db = %.3f" $sndr]
