dac_settle: one dac side with its drivers, tracking at the sample instant and msb settling before the latch clock
.include benches/parts.spice

.param tc = 62.5n
.param tf1 = 250n

xvdda vdda 0 bp_supply v={vdd}
xvddd vddd 0 bp_supply v={vddd}
xvref vref 0 bp_vref
xvcm vcm 0 bp_vcm

* input source: pairs of frames, p side then n side; the value changes in the bit 8 trial before each pair
* and alternates above and below 0.6 V, so that every value is tracked from both msb states
Vin src 0 pwl(0 1.2 1218.75n 1.2 1218.95n 0.0 2218.75n 0.0 2218.95n 0.9 3218.75n 0.9 3218.95n 0.3
+ 4218.75n 0.3 4218.95n 0.85 5218.75n 0.85 5218.95n 0.5 6218.75n 0.5 6218.95n 0.95)
xrin src vin bp_rin

* frame of 8 cycles from cycle 14 rise: smpt and az closed, tracking from cycle 14 fall, az opens at
* cycle 3 rise, smpt at cycle 3 fall, bit 9 trial at cycle 4 and bit 8 trial at cycle 5
Vsmpt smpt_src 0 pulse({vddd} 0 {tf1 + 5.5 * tc} 200p 200p {2.5 * tc - 200p} {8 * tc})
Vsmp smp_src 0 pulse(0 {vddd} {tf1 + 0.5 * tc} 200p 200p {5.5 * tc - 200p} {8 * tc})
Vaz az_src 0 pulse({vddd} 0 {tf1 + 5 * tc} 200p 200p {3 * tc - 200p} {8 * tc})
Vclk4 clk4 0 pulse(0 {vddd} {tf1 + 6.5 * tc} 200p 200p {0.5 * tc - 200p} {8 * tc})
Vclk5 clkc_src clk4 pulse(0 {vddd} {tf1 + 7.5 * tc} 200p 200p {0.5 * tc - 200p} {8 * tc})

* codes: p frames try 1000000000 then 0100000000 or 1100000000 with the dummy at vssa; n frames take
* the complement with the dummy at vref; the msb keeps 1 where the input is above 0.6 V
Vd9a d9a 0 pulse(0 {vddd} {tf1 + 6 * tc} 200p 200p {8 * tc - 200p} {32 * tc})
Vd9 d9_src d9a pulse(0 {vddd} {tf1 + 15 * tc} 200p 200p {8 * tc - 200p} {32 * tc})
Vd8 d8_src 0 pulse(0 {vddd} {tf1 + 7 * tc} 200p 200p {8 * tc - 200p} {16 * tc})
Vdl dl_src 0 pulse(0 {vddd} {tf1 + 14 * tc} 200p 200p {8 * tc - 200p} {16 * tc})
Vpd pd_src 0 0

xrsmpt smpt_src smpt bp_rdig
xrsmp smp_src smp bp_rdig
xraz az_src az bp_rdig
xrclk clkc_src clkc bp_rdig
xrpd pd_src pd bp_rdig
xrd9 d9_src d9 bp_rdig
xrd8 d8_src d8 bp_rdig
xrd7 dl_src d7 bp_rdig
xrd6 dl_src d6 bp_rdig
xrd5 dl_src d5 bp_rdig
xrd4 dl_src d4 bp_rdig
xrd3 dl_src d3 bp_rdig
xrd2 dl_src d2 bp_rdig
xrd1 dl_src d1 bp_rdig
xrd0 dl_src d0 bp_rdig
xrdd dl_src ddum bp_rdig

xdac vddd 0 0 vref vcm vin top smp smpt d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ddum
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 cdac

* next stage: the comparator with its real bias; its other input is the other side's top plate, held here at vcm
Xbias vdda 0 pda ib_pre vlcm sar_bias
xcmp vdda 0 vddd 0 vcm top ib_pre vlcm az clkc pd pda cmp cmp_core
Cff cmp 0 2f

* estimated wire loads between the blocks, as in eurus_sar
Cw_top top 0 20f
Cw_vin vin 0 50f
Cw_ib ib_pre 0 30f
Cw_vlcm vlcm 0 30f
Cw_pda pda 0 20f

* the complement code goes to the other side's bit switches
Cq9 q9 0 5f
Cq8 q8 0 5f
Cq7 q7 0 5f
Cq6 q6 0 5f
Cq5 q5 0 5f
Cq4 q4 0 5f
Cq3 q3 0 5f
Cq2 q2 0 5f
Cq1 q1 0 5f
Cq0 q0 0 5f

.control
set num_threads=1
option klu
save src vin top vref smpt clkc xdac.b9 xdac.b8 xdac.b7 xdac.b6 xdac.b5 xdac.b4
+ xdac.xsw9.g_refb xdac.xsw9.g_gnd xdac.xsw8.g_refb xdac.xsw8.g_gnd
tran 0.5n 7250n 0 2n
set filetype=binary
write dac_settle.raw src vin top vref smpt clkc xdac.b9 xdac.b8 xdac.b7 xdac.b6 xdac.b5 xdac.b4
+ xdac.xsw9.g_refb xdac.xsw9.g_gnd xdac.xsw8.g_refb xdac.xsw8.g_gnd
.endc
.end
