cmp_delay: clock-to-output delay at 1 mV overdrive after auto-zero, both polarities
.include benches/parts.spice

.param tper = 62.5n
.param taz = 300n

xvdda vdda 0 bp_supply v={vdd}
xvddd vddd 0 bp_supply v={vddd}

* the real bias, included by path: only cmp_core is a listed cell here
.include build/cells/sar_bias.spice
Xbias vdda 0 pda ib_pre vlcm sar_bias

* top plates at 0.4 V through az; from the first trial on, +1 mV and -1 mV in turn, a trial a cycle
Vcm cm 0 dc 0.4
Vd vd 0 pulse(-1m 1m {taz + tper} 200p 200p {tper - 200p} {2 * tper})
Bd vdg 0 v = v(vd) * (time > {taz + tper - 100p} ? 1 : 0)
Ep inp_src cm vdg 0 0.5
En inn_src cm vdg 0 -0.5
xrp inp_src inp bp_rin
xrn inn_src inn bp_rin
Ctopp inp 0 2.7p
Ctopn inn 0 2.7p

* az and clkc from the logic at vddd, 200 ps edges; clkc high in the second half of each trial
Vaz az_src 0 pwl(0 {vddd} {taz} {vddd} {taz + 200p} 0)
xraz az_src az bp_rdig
Vclk clk_src 0 pulse(0 {vddd} {taz + 1.5 * tper} 200p 200p {tper / 2 - 200p} {tper})
xrclk clk_src clkc bp_rdig
Vpd pd_src 0 dc 0
xrpd pd_src pd bp_rdig

xdut vdda 0 vddd 0 inp inn ib_pre vlcm az clkc pd pda cmp cmp_core

* next stage: a flip-flop's d input
Cff cmp 0 2f
XMPff ffi cmp vddd vddd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
XMNff ffi cmp 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1

.control
set num_threads=1
save clkc cmp vddd xdut.lp xdut.ln xdut.op xdut.on
tran 20p 1000n
set filetype=binary
write cmp_delay.raw clkc cmp vddd xdut.lp xdut.ln
.endc
.end
