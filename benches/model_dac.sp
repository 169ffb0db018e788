model_dac: the macro's two dacs tracking a ramp, then held through code steps and leak holds
.include benches/parts.spice
.include cells/eurus_sar.spice

* each input ramps 0.03 to 1.17 V and back at 3.5 V/us, twice the near-Nyquist sine's fastest
* slope; smpt opens on the way down at mid-scale (tsample), so the held charge is a ramp's
.param tc = 62.5n
.param slope = 3.5meg
.param vlow = 0.03
.param vhigh = 1.17
.param tramp = 100n
.param tturn = {tramp + (vhigh - vlow) / slope}
.param tsample = {tturn + (vhigh - 0.6) / slope}

* after smp opens: code 512 held for 200 ns, then a carry into each bit at 40 ns intervals
* (512 + 2^k - 1 to 512 + 2^k for bits 0 to 8, 511 to 512 for bit 9), so that every step is about
* an lsb with the top plates near vcm; then code 1023 and code 0 held for 200 ns each, with a
* 10 fC charge step into each top plate near the end
.param tcode = {tsample + tc / 2}
.param tpairs = {tcode + 200n}
.param thigh = {tpairs + 800n}
.param tlow = {thigh + 200n}
.param tcharge = {tlow + 150n}

Xvdda vdda 0 bp_supply v={vdd}
Xvddd vddd 0 bp_supply v={vddd}
Xvref vref 0 bp_vref
Xvcm vcm 0 bp_vcm

Vinp sp 0 pwl(0 {vlow} {tramp} {vlow} {tturn} {vhigh} {2 * tturn - tramp} {vlow})
Vinn sn 0 pwl(0 {vhigh} {tramp} {vhigh} {tturn} {vlow} {2 * tturn - tramp} {vhigh})
Xrinp sp vinp bp_rin
Xrinn sn vinn bp_rin

* control pins at vddd with 200 ps edges, as the logic drives them; clkc stays low
Vaz az_src 0 pwl(0 {vddd} {tsample - tc / 2 - 100p} {vddd} {tsample - tc / 2 + 100p} 0)
Vsmpt smpt_src 0 pwl(0 {vddd} {tsample - 100p} {vddd} {tsample + 100p} 0)
Vsmp smp_src 0 pwl(0 {vddd} {tsample + tc / 2 - 100p} {vddd} {tsample + tc / 2 + 100p} 0)
Vclkc clkc_src 0 0
Vpd pd_src 0 0
Xaz az_src az bp_rdig
Xsmpt smpt_src smpt bp_rdig
Xsmp smp_src smp bp_rdig
Xclkc clkc_src clkc bp_rdig
Xpd pd_src pd bp_rdig

* the code, 512 while the bottoms track
Vd9 d9_src 0 pwl(0 {vddd} {tpairs + 720n - 100p} {vddd} {tpairs + 720n + 100p} 0
+ {tpairs + 760n - 100p} 0 {tpairs + 760n + 100p} {vddd} {tlow - 100p} {vddd} {tlow + 100p} 0)
Vd8 d8_src 0 pwl(0 0 {tpairs + 680n - 100p} 0 {tpairs + 680n + 100p} {vddd}
+ {tpairs + 760n - 100p} {vddd} {tpairs + 760n + 100p} 0 {thigh - 100p} 0 {thigh + 100p} {vddd}
+ {tlow - 100p} {vddd} {tlow + 100p} 0)
Vd7 d7_src 0 pwl(0 0 {tpairs + 600n - 100p} 0 {tpairs + 600n + 100p} {vddd}
+ {tpairs + 680n - 100p} {vddd} {tpairs + 680n + 100p} 0 {tpairs + 720n - 100p} 0
+ {tpairs + 720n + 100p} {vddd} {tpairs + 760n - 100p} {vddd} {tpairs + 760n + 100p} 0
+ {thigh - 100p} 0 {thigh + 100p} {vddd} {tlow - 100p} {vddd} {tlow + 100p} 0)
Vd6 d6_src 0 pwl(0 0 {tpairs + 520n - 100p} 0 {tpairs + 520n + 100p} {vddd}
+ {tpairs + 600n - 100p} {vddd} {tpairs + 600n + 100p} 0 {tpairs + 640n - 100p} 0
+ {tpairs + 640n + 100p} {vddd} {tpairs + 680n - 100p} {vddd} {tpairs + 680n + 100p} 0
+ {tpairs + 720n - 100p} 0 {tpairs + 720n + 100p} {vddd} {tpairs + 760n - 100p} {vddd}
+ {tpairs + 760n + 100p} 0 {thigh - 100p} 0 {thigh + 100p} {vddd} {tlow - 100p} {vddd}
+ {tlow + 100p} 0)
Vd5 d5_src 0 pwl(0 0 {tpairs + 440n - 100p} 0 {tpairs + 440n + 100p} {vddd}
+ {tpairs + 520n - 100p} {vddd} {tpairs + 520n + 100p} 0 {tpairs + 560n - 100p} 0
+ {tpairs + 560n + 100p} {vddd} {tpairs + 600n - 100p} {vddd} {tpairs + 600n + 100p} 0
+ {tpairs + 640n - 100p} 0 {tpairs + 640n + 100p} {vddd} {tpairs + 680n - 100p} {vddd}
+ {tpairs + 680n + 100p} 0 {tpairs + 720n - 100p} 0 {tpairs + 720n + 100p} {vddd}
+ {tpairs + 760n - 100p} {vddd} {tpairs + 760n + 100p} 0 {thigh - 100p} 0 {thigh + 100p} {vddd}
+ {tlow - 100p} {vddd} {tlow + 100p} 0)
Vd4 d4_src 0 pwl(0 0 {tpairs + 360n - 100p} 0 {tpairs + 360n + 100p} {vddd}
+ {tpairs + 440n - 100p} {vddd} {tpairs + 440n + 100p} 0 {tpairs + 480n - 100p} 0
+ {tpairs + 480n + 100p} {vddd} {tpairs + 520n - 100p} {vddd} {tpairs + 520n + 100p} 0
+ {tpairs + 560n - 100p} 0 {tpairs + 560n + 100p} {vddd} {tpairs + 600n - 100p} {vddd}
+ {tpairs + 600n + 100p} 0 {tpairs + 640n - 100p} 0 {tpairs + 640n + 100p} {vddd}
+ {tpairs + 680n - 100p} {vddd} {tpairs + 680n + 100p} 0 {tpairs + 720n - 100p} 0
+ {tpairs + 720n + 100p} {vddd} {tpairs + 760n - 100p} {vddd} {tpairs + 760n + 100p} 0
+ {thigh - 100p} 0 {thigh + 100p} {vddd} {tlow - 100p} {vddd} {tlow + 100p} 0)
Vd3 d3_src 0 pwl(0 0 {tpairs + 280n - 100p} 0 {tpairs + 280n + 100p} {vddd}
+ {tpairs + 360n - 100p} {vddd} {tpairs + 360n + 100p} 0 {tpairs + 400n - 100p} 0
+ {tpairs + 400n + 100p} {vddd} {tpairs + 440n - 100p} {vddd} {tpairs + 440n + 100p} 0
+ {tpairs + 480n - 100p} 0 {tpairs + 480n + 100p} {vddd} {tpairs + 520n - 100p} {vddd}
+ {tpairs + 520n + 100p} 0 {tpairs + 560n - 100p} 0 {tpairs + 560n + 100p} {vddd}
+ {tpairs + 600n - 100p} {vddd} {tpairs + 600n + 100p} 0 {tpairs + 640n - 100p} 0
+ {tpairs + 640n + 100p} {vddd} {tpairs + 680n - 100p} {vddd} {tpairs + 680n + 100p} 0
+ {tpairs + 720n - 100p} 0 {tpairs + 720n + 100p} {vddd} {tpairs + 760n - 100p} {vddd}
+ {tpairs + 760n + 100p} 0 {thigh - 100p} 0 {thigh + 100p} {vddd} {tlow - 100p} {vddd}
+ {tlow + 100p} 0)
Vd2 d2_src 0 pwl(0 0 {tpairs + 200n - 100p} 0 {tpairs + 200n + 100p} {vddd}
+ {tpairs + 280n - 100p} {vddd} {tpairs + 280n + 100p} 0 {tpairs + 320n - 100p} 0
+ {tpairs + 320n + 100p} {vddd} {tpairs + 360n - 100p} {vddd} {tpairs + 360n + 100p} 0
+ {tpairs + 400n - 100p} 0 {tpairs + 400n + 100p} {vddd} {tpairs + 440n - 100p} {vddd}
+ {tpairs + 440n + 100p} 0 {tpairs + 480n - 100p} 0 {tpairs + 480n + 100p} {vddd}
+ {tpairs + 520n - 100p} {vddd} {tpairs + 520n + 100p} 0 {tpairs + 560n - 100p} 0
+ {tpairs + 560n + 100p} {vddd} {tpairs + 600n - 100p} {vddd} {tpairs + 600n + 100p} 0
+ {tpairs + 640n - 100p} 0 {tpairs + 640n + 100p} {vddd} {tpairs + 680n - 100p} {vddd}
+ {tpairs + 680n + 100p} 0 {tpairs + 720n - 100p} 0 {tpairs + 720n + 100p} {vddd}
+ {tpairs + 760n - 100p} {vddd} {tpairs + 760n + 100p} 0 {thigh - 100p} 0 {thigh + 100p} {vddd}
+ {tlow - 100p} {vddd} {tlow + 100p} 0)
Vd1 d1_src 0 pwl(0 0 {tpairs + 120n - 100p} 0 {tpairs + 120n + 100p} {vddd}
+ {tpairs + 200n - 100p} {vddd} {tpairs + 200n + 100p} 0 {tpairs + 240n - 100p} 0
+ {tpairs + 240n + 100p} {vddd} {tpairs + 280n - 100p} {vddd} {tpairs + 280n + 100p} 0
+ {tpairs + 320n - 100p} 0 {tpairs + 320n + 100p} {vddd} {tpairs + 360n - 100p} {vddd}
+ {tpairs + 360n + 100p} 0 {tpairs + 400n - 100p} 0 {tpairs + 400n + 100p} {vddd}
+ {tpairs + 440n - 100p} {vddd} {tpairs + 440n + 100p} 0 {tpairs + 480n - 100p} 0
+ {tpairs + 480n + 100p} {vddd} {tpairs + 520n - 100p} {vddd} {tpairs + 520n + 100p} 0
+ {tpairs + 560n - 100p} 0 {tpairs + 560n + 100p} {vddd} {tpairs + 600n - 100p} {vddd}
+ {tpairs + 600n + 100p} 0 {tpairs + 640n - 100p} 0 {tpairs + 640n + 100p} {vddd}
+ {tpairs + 680n - 100p} {vddd} {tpairs + 680n + 100p} 0 {tpairs + 720n - 100p} 0
+ {tpairs + 720n + 100p} {vddd} {tpairs + 760n - 100p} {vddd} {tpairs + 760n + 100p} 0
+ {thigh - 100p} 0 {thigh + 100p} {vddd} {tlow - 100p} {vddd} {tlow + 100p} 0)
Vd0 d0_src 0 pwl(0 0 {tpairs + 40n - 100p} 0 {tpairs + 40n + 100p} {vddd}
+ {tpairs + 120n - 100p} {vddd} {tpairs + 120n + 100p} 0 {tpairs + 160n - 100p} 0
+ {tpairs + 160n + 100p} {vddd} {tpairs + 200n - 100p} {vddd} {tpairs + 200n + 100p} 0
+ {tpairs + 240n - 100p} 0 {tpairs + 240n + 100p} {vddd} {tpairs + 280n - 100p} {vddd}
+ {tpairs + 280n + 100p} 0 {tpairs + 320n - 100p} 0 {tpairs + 320n + 100p} {vddd}
+ {tpairs + 360n - 100p} {vddd} {tpairs + 360n + 100p} 0 {tpairs + 400n - 100p} 0
+ {tpairs + 400n + 100p} {vddd} {tpairs + 440n - 100p} {vddd} {tpairs + 440n + 100p} 0
+ {tpairs + 480n - 100p} 0 {tpairs + 480n + 100p} {vddd} {tpairs + 520n - 100p} {vddd}
+ {tpairs + 520n + 100p} 0 {tpairs + 560n - 100p} 0 {tpairs + 560n + 100p} {vddd}
+ {tpairs + 600n - 100p} {vddd} {tpairs + 600n + 100p} 0 {tpairs + 640n - 100p} 0
+ {tpairs + 640n + 100p} {vddd} {tpairs + 680n - 100p} {vddd} {tpairs + 680n + 100p} 0
+ {tpairs + 720n - 100p} 0 {tpairs + 720n + 100p} {vddd} {tpairs + 760n - 100p} {vddd}
+ {tpairs + 760n + 100p} 0 {thigh - 100p} 0 {thigh + 100p} {vddd} {tlow - 100p} {vddd}
+ {tlow + 100p} 0)
Xd9 d9_src dp9 bp_rdig
Xd8 d8_src dp8 bp_rdig
Xd7 d7_src dp7 bp_rdig
Xd6 d6_src dp6 bp_rdig
Xd5 d5_src dp5 bp_rdig
Xd4 d4_src dp4 bp_rdig
Xd3 d3_src dp3 bp_rdig
Xd2 d2_src dp2 bp_rdig
Xd1 d1_src dp1 bp_rdig
Xd0 d0_src dp0 bp_rdig

Xadc vdda 0 vddd 0 vref vcm vinp vinn pd smp smpt az clkc dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 cmp eurus_sar

* next stage: a flip-flop's d input
Cff cmp 0 2f

* the charge step that gives each top plate's whole capacitance: 1 uA for 10 ns
Iqp 0 xadc.topp pulse(0 1u {tcharge} 100p 100p {10n - 100p} 1)
Iqn 0 xadc.topn pulse(0 1u {tcharge} 100p 100p {10n - 100p} 1)

.control
set num_threads=1
* trtol 20 and a 10 ns step cap take 40% off the run against trtol 7 and 2 ns: the bit weights, each
* over its side's sum, moved by at most 0.01 lsb, and a side's sum by 0.06% (tt, by hand, 2026-12-26)
option klu trtol=20
save sp sn vcm vref smpt xadc.topp xadc.topn
+ xadc.xdacp.b9 xadc.xdacp.b8 xadc.xdacp.b7 xadc.xdacp.b6 xadc.xdacp.b5 xadc.xdacp.b4
+ xadc.xdacn.b9 xadc.xdacn.b8 xadc.xdacn.b7 xadc.xdacn.b6 xadc.xdacn.b5 xadc.xdacn.b4
tran 0.5n 2010n 0 10n
set filetype=binary
write model_dac.raw sp sn vcm vref smpt xadc.topp xadc.topn
+ xadc.xdacp.b9 xadc.xdacp.b8 xadc.xdacp.b7 xadc.xdacp.b6 xadc.xdacp.b5 xadc.xdacp.b4
+ xadc.xdacn.b9 xadc.xdacn.b8 xadc.xdacn.b7 xadc.xdacn.b6 xadc.xdacn.b5 xadc.xdacn.b4
.endc
.end
