* model line written by scripts/build_logic.tcl (absolute path of the icarus object); relative to this file
.include ../build/logic/sar_ctrl_cosim_model.spice

.subckt sar_ctrl_xs vddd vssd clk rst_n pd cmp smp smpt az clkc dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done
* sar control as rtl in xspice d_cosim (icarus), bridged at vddd/2, 0.2 ns output edges
* xspice bridges default to 1 ns delays and edges: all set here
Ain [%vd(clk vssd) %vd(rst_n vssd) %vd(pd vssd) %vd(cmp vssd)] [d_clk d_rst_n d_pd d_cmp] sar_ctrl_in
Actrl [d_clk d_rst_n d_pd d_cmp]
+ [d_smp d_smpt d_az d_clkc d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done] sar_ctrl_vvp
Aout [d_smp d_smpt d_az d_clkc d_dp9 d_dp8 d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done]
+ [%vd(smp vssd) %vd(smpt vssd) %vd(az vssd) %vd(clkc vssd) %vd(dp9 vssd) %vd(dp8 vssd) %vd(dp7 vssd)
+ %vd(dp6 vssd) %vd(dp5 vssd) %vd(dp4 vssd) %vd(dp3 vssd) %vd(dp2 vssd) %vd(dp1 vssd) %vd(dp0 vssd)
+ %vd(dout9 vssd) %vd(dout8 vssd) %vd(dout7 vssd) %vd(dout6 vssd) %vd(dout5 vssd) %vd(dout4 vssd)
+ %vd(dout3 vssd) %vd(dout2 vssd) %vd(dout1 vssd) %vd(dout0 vssd) %vd(done vssd)] sar_ctrl_out
* threshold at mid-supply, 1 ps so the clock is not held back
.model sar_ctrl_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p
* rails of the corner's vddd, 0.2 ns ramps
.model sar_ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.2n t_fall=0.2n
.ends sar_ctrl_xs
