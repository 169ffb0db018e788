eurus_sar adc_sine: the near-nyquist sine of model_sndr through 1 kohm, whole transistor converter
.include benches/parts.spice
.include cells/eurus_sar.spice
.include benches/sar_ctrl_xs.spice

Xvdda vdda 0 bp_supply v={vdd}
Xvddd vddd 0 bp_supply v={vddd}
Xvref vref 0 bp_vref
Xvcm vcm 0 bp_vcm
Xclk clk 0 bp_clk v={vddd}
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vddd})
Xrst rst_src rst_n bp_rdig
Vpd pd_src 0 0
Xpd pd_src pd bp_rdig

* bin 2029 of 4096 at 1 MS/s, -0.5 dBFS of the 2.4 V differential full scale, about cm 0.6 V
.param frequency = {1e6 * 2029 / 4096}
.param amplitude = {1.2 * pwr(10, -0.5 / 20)}
Vinp sp 0 sin(0.6 {amplitude / 2} {frequency} 0 0 0)
Vinn sn 0 sin(0.6 {-amplitude / 2} {frequency} 0 0 0)
Xrinp sp vinp bp_rin
Xrinn sn vinn bp_rin

Xadc vdda 0 vddd 0 vref vcm vinp vinn pd smp smpt az clkc dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 cmp eurus_sar
Xlogic vddd 0 clk rst_n pd cmp smp smpt az clkc dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done sar_ctrl_xs
* the next stage of the outputs: a flip-flop input each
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

.save v(vinp) v(vinn) v(smpt) v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)
+ v(dout3) v(dout2) v(dout1) v(dout0)

* klu takes a quarter to a half off the transient of the whole converter. reltol 1e-3 in place of
* the global 1e-4 halves the time steps and moved the top-plate difference at every trial by at most
* 5 uV (two conversions at tt); the offset bench keeps its own 1e-5
.option klu reltol=1e-3

.control
tran 5n 34300n
write adc.raw v(vinp) v(vinn) v(smpt) v(done) v(dout9) v(dout8) v(dout7) v(dout6) v(dout5) v(dout4)
+ v(dout3) v(dout2) v(dout1) v(dout0)
.endc
.end
