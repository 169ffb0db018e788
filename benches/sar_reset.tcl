# reset test: the rtl and its sky130_fd_sc_hd mapping side by side in icarus, every register unknown at the start

set root [pwd]
source [file join $root benches icarus.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "sar_reset: PDK_ROOT is not set"
    exit 1
}
set cells [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
set liberty [file join $cells lib sky130_fd_sc_hd__tt_025C_1v80.lib]
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set dir $::env(SIGNOFF_DIR)
} else {
    set dir [file join build icarus sar_reset]
}
file mkdir $dir
set netlist [file join $dir sar_ctrl_gates.v]
file delete -force $netlist

# gate-level copy with the product's wait; undriven nets stay unknown, nothing is tied off
set script [file join $dir synth.ys]
set f [open $script w]
puts $f "read_liberty -lib $liberty
read_verilog -sv rtl/sar_ctrl.sv
hierarchy -check -top sar_ctrl
synth -top sar_ctrl -flatten
dfflibmap -dont_use *lpflow* -dont_use *probe* -liberty $liberty
abc -dont_use *lpflow* -dont_use *probe* -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert
rename sar_ctrl sar_ctrl_gates
write_verilog -noattr $netlist"
close $f
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} { set ::env(TERM) xterm }
if {[catch {exec yosys -q -l [file join $dir yosys.log] -s $script >@ stdout 2>@ stderr} message]} {
    puts stderr "sar_reset: yosys failed: $message"
    exit 1
}

# the kit's functional cell models, one unit of delay a gate
icarus_run sar_reset [list -DFUNCTIONAL -DUNIT_DELAY=#1 \
    benches/sar_reset.sv rtl/sar_ctrl.sv $netlist \
    [file join $cells verilog primitives.v] [file join $cells verilog sky130_fd_sc_hd.v]]
