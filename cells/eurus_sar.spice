.subckt eurus_sar vdda vssa vddd vssd vref vcm vinp vinn pd smp smpt az clkc
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 cmp
* differential charge-redistribution sar adc, analog part: beta-multiplier bias, two bottom-plate-sampled
* capacitive dacs, pmos preamplifier with output offset storage into a strongarm latch; logic ports exposed

* the bias takes power-down at the vdda level, from the core's shifter
Xbias vdda vssa pda ib_pre vlcm sar_bias

* p side takes the code and ends its dummy at vssa
Xdacp vddd vssd vssa vref vcm vinp topp smp smpt dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vssd
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 cdac

* n side takes the complement and ends its dummy at vref
Xdacn vddd vssd vssa vref vcm vinn topn smp smpt dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vddd
+ nc9 nc8 nc7 nc6 nc5 nc4 nc3 nc2 nc1 nc0 cdac

* the bit is kept when v(topn) > v(topp): topn drives the (+) input
Xcmp vdda vssa vddd vssd topn topp ib_pre vlcm az clkc pd pda cmp cmp_core

* estimated wire loads between the blocks
Cw_topp topp vssa 20f
Cw_topn topn vssa 20f
Cw_ib ib_pre vssa 30f
Cw_vlcm vlcm vssa 30f
Cw_pda pda vssa 20f
Cw_vinp vinp vssa 50f
Cw_vinn vinn vssa 50f
.ends eurus_sar
