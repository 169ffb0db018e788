latch_noise: the strongarm latch's own input-referred noise, an estimate from .noise over its integration time
.include benches/parts.spice
.include build/cells/cmp_core.spice

xvdda vdda 0 bp_supply v={vdd}

* the real bias for vlcm; ib_pre into the preamplifier's tail-mirror diode and its x4 output (svt)
Xbias vdda 0 0 ib_pre vlcm sar_bias
Xtail ldg ldg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
Xmirror mirror ldg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=4 m=4
Vmirror mirror 0 0
Vib ldg ib_pre 0

* both inputs at vlcm, as the storage capacitors leave them; vlp carries the test signal and a
* 1 mV step for the transient
Vlp lp vlcm dc 0 ac 1 pwl(0 0 1n 0 1.2n 1m)
Vln ln vlcm dc 0

* xlat is clocked once for its integration time
Vclk clk_src 0 pulse(0 {vdd} 4n 200p 200p 10n 40n)
xrclk clk_src clk bp_rdig
Xlat vdda 0 lp ln clk q qb sm sp cmp_latch
Cq q 0 2f
Cqb qb 0 2f

* xhold is held at the first instant of evaluation: clock high, drains at their precharge level.
* Its output is the difference of the drain currents through a noiseless ccvs.
Xhold vdda 0 lp ln vdda qh qbh smh sph cmp_latch
Vhm vdda xhold.dm 0
Vhp vdda xhold.dp 0
Hout out 0 poly(2) Vhm Vhp 0 1 -1

.control
set num_threads=1

* integration time: clk at 50% to the first cross-coupled node 0.1 V below vdda
tran 5p 8n
let vhalf = v(vdda)[length(time) - 1] / 2
let vtop = v(vdda)[length(time) - 1] - 0.1
meas tran tclk when v(clk)=$&vhalf rise=1
meas tran tym when v(xlat.ym)=$&vtop fall=1
meas tran typ when v(xlat.yp)=$&vtop fall=1
let tint = min(tym, typ) - tclk

* noise of the held pair, weighted by the integrator's response sinc(pi f tint)^2 and summed from
* 1 kHz, about the length of a record, up
noise v(out) vlp dec 20 1k 100g
setplot noise1
let tint = tran1.tint
let x = pi * frequency * tint
let weighted = inoise_spectrum * inoise_spectrum * (sin(x) / x) * (sin(x) / x)
let total = integ(weighted)
let latch_noise_mv = sqrt(total[length(total) - 1]) * 1e3
let white_nv = inoise_spectrum[length(inoise_spectrum) - 41] * 1e9
let tint_ns = tint * 1e9
echo "tint_ns = $&tint_ns"
echo "white_nv = $&white_nv"
echo "latch_noise_mv = $&latch_noise_mv"
.endc
.end
