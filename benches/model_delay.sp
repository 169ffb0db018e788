model_delay: comparator decision delay against overdrive, one transient with the overdrive stepped
.include benches/parts.spice

* az opens at taz. The first trial, a cycle later, leaves cmp low; the next ones take vos + od0,
* vos - od1 and so on, so that cmp changes in every trial. clkc is high in the second half of each.
.param tper = 62.5n
.param taz = 20n
.param vos = 0
.param od0 = 100m
.param od1 = 30m
.param od2 = 10m
.param od3 = 3m
.param od4 = 1m
.param od5 = 0.5m
.param od6 = 0.3m
.param od7 = 0.2m

xvdda vdda 0 bp_supply v={vdd}
xvddd vddd 0 bp_supply v={vddd}

* the real bias, pd through the core's shifter
.include build/cells/sar_bias.spice
Xbias vdda 0 pda ib_pre vlcm sar_bias

* both top plates at 0.4 V through az, then the stepped difference
Vcm cm 0 dc 0.4
Vdiff vd 0 pwl(0 0 {taz + tper - 100p} 0
+ {taz + tper + 100p} {vos - od0} {taz + 2 * tper - 100p} {vos - od0}
+ {taz + 2 * tper + 100p} {vos + od0} {taz + 3 * tper - 100p} {vos + od0}
+ {taz + 3 * tper + 100p} {vos - od1} {taz + 4 * tper - 100p} {vos - od1}
+ {taz + 4 * tper + 100p} {vos + od2} {taz + 5 * tper - 100p} {vos + od2}
+ {taz + 5 * tper + 100p} {vos - od3} {taz + 6 * tper - 100p} {vos - od3}
+ {taz + 6 * tper + 100p} {vos + od4} {taz + 7 * tper - 100p} {vos + od4}
+ {taz + 7 * tper + 100p} {vos - od5} {taz + 8 * tper - 100p} {vos - od5}
+ {taz + 8 * tper + 100p} {vos + od6} {taz + 9 * tper - 100p} {vos + od6}
+ {taz + 9 * tper + 100p} {vos - od7})
Ep inp_src cm vd 0 0.5
En inn_src cm vd 0 -0.5
xrp inp_src inp bp_rin
xrn inn_src inn bp_rin
Ctopp inp 0 2.7p
Ctopn inn 0 2.7p

* az and clkc from the logic at vddd
Vaz az_src 0 pwl(0 {vddd} {taz} {vddd} {taz + 200p} 0)
xraz az_src az bp_rdig
Vclk clk_src 0 pulse(0 {vddd} {taz + 1.5 * tper} 200p 200p {tper / 2 - 200p} {tper} 9)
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
option reltol=1e-5
save clkc cmp vddd
tran 0.2n 645n 0 200p
set filetype=binary
write model_delay.raw clkc cmp vddd
.endc
.end
