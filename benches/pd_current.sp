eurus_sar pd_current: analog-supply current in power-down, whole macro with its gate-level control
.include benches/parts.spice
.include cells/eurus_sar.spice
.include build/logic/sar_ctrl_gl.spice

Xvdda vdda 0 bp_supply v={vdd}
Xvddd vddd 0 bp_supply v={vddd}
Xvref vref 0 bp_vref
Xvcm vcm 0 bp_vcm
* the soc keeps the clock running and reset released; pd alone holds the macro
Xclk clk 0 bp_clk v={vddd}
Vrst rst_src 0 {vddd}
Xrst rst_src rst_n bp_rdig
Vpd pd_src 0 {vddd}
Xpd pd_src pd bp_rdig
Vinp sp 0 {0.6 + 0}
Vinn sn 0 {0.6 + 0}
Xrinp sp vinp bp_rin
Xrinn sn vinn bp_rin

Xadc vdda 0 vddd 0 vref vcm vinp vinn pd smp smpt az clkc dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 cmp eurus_sar
Xlogic vddd 0 clk rst_n pd cmp smp smpt az clkc dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done sar_ctrl_gl

.save i(v.xvdda.vs) i(v.xvddd.vs) i(v.xvref.vs)

* klu takes a quarter to a half off the transient of the whole converter
.option klu

.control
* 0.25 to 0.5 us gives the vdda current of 0.5 to 1 us to 1 pA at ff
tran 5n 0.5u
let idda = -i(v.xvdda.vs)
let iddd = -i(v.xvddd.vs)
let iref = -i(v.xvref.vs)
meas tran idda_mean avg idda from=0.25u to=0.5u
meas tran iddd_mean avg iddd from=0.25u to=0.5u
meas tran iref_mean avg iref from=0.25u to=0.5u
let idda_ua = idda_mean * 1e6
let iddd_ua = iddd_mean * 1e6
let iref_ua = iref_mean * 1e6
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
