eurus_sar power: two conversions at 1 MS/s from vdda, vddd and vref, control at gate level
.include benches/parts.spice
.include cells/eurus_sar.spice
.include build/logic/sar_ctrl_gl.spice

Xvdda vdda 0 bp_supply v={vdd}
Xvddd vddd 0 bp_supply v={vddd}
Xvref vref 0 bp_vref
Xvcm vcm 0 bp_vcm
Xclk clk 0 bp_clk v={vddd}
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vddd})
Xrst rst_src rst_n bp_rdig
Vpd pd_src 0 0
Xpd pd_src pd bp_rdig

* vd = +0.3 V, then -0.5 V: two ordinary codes
Vinp sp 0 pwl(0 0.75 1600n 0.75 1600.2n 0.35)
Vinn sn 0 pwl(0 0.45 1600n 0.45 1600.2n 0.85)
Xrinp sp vinp bp_rin
Xrinn sn vinn bp_rin

Xadc vdda 0 vddd 0 vref vcm vinp vinn pd smp smpt az clkc dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 cmp eurus_sar
Xlogic vddd 0 clk rst_n pd cmp smp smpt az clkc dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done sar_ctrl_gl
Cdout9 dout9 0 2f
Cdout8 dout8 0 2f
Cdout7 dout7 0 2f
Cdout6 dout6 0 2f
Cdout5 dout5 0 2f
Cdout4 dout4 0 2f
Cdout3 dout3 0 2f
Cdout2 dout2 0 2f
Cdout1 dout1 0 2f
Cdout0 dout0 0 2f
Cdone done 0 2f

.save v(done) v(xvdda.src) v(xvddd.src) v(xvref.src) i(v.xvdda.vs) i(v.xvddd.vs) i(v.xvref.vs)

* klu takes a quarter to a half off the transient of the whole converter. reltol 1e-3 in place of
* the global 1e-4 halves the time steps and moved the top-plate difference at every trial by at most
* 5 uV (two conversions at tt); the offset bench keeps its own 1e-5
.option klu reltol=1e-3

.control
tran 5n 3300n
* two whole frames: the first starts with cycle 14 at 1187.5 ns
let pa = v(xvdda.src) * -i(v.xvdda.vs)
let pd = v(xvddd.src) * -i(v.xvddd.vs)
let pr = v(xvref.src) * -i(v.xvref.vs)
meas tran pa_mean avg pa from=1187.5n to=3187.5n
meas tran pd_mean avg pd from=1187.5n to=3187.5n
meas tran pr_mean avg pr from=1187.5n to=3187.5n
* both frames must have ended with done; a failed measure voids the figure
meas tran tdone2 when v(done)=0.8 rise=2
let vdda_uw = pa_mean * 1e6
let vddd_uw = pd_mean * 1e6
let vref_uw = pr_mean * 1e6
let total_uw = vdda_uw + vddd_uw + vref_uw + 0 * tdone2
echo "vdda_uw = $&vdda_uw"
echo "vddd_uw = $&vddd_uw"
echo "vref_uw = $&vref_uw"
echo "total_uw = $&total_uw"
.endc
.end
