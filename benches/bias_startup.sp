bias_startup: sar_bias start-up after a supply ramp and after a power-down pulse
* signoff supplies the models, .param vdd and ramp_us (1 or 100) and the sar_bias netlist
.include benches/parts.spice

* vdda ramp 0 to vdd in ramp_us, no .ic; the source and pin are bp_supply's (1 ohm, 1 nF),
* written out here because bp_supply holds a dc source
Vdda src 0 pwl(0 0 {ramp_us*1u} {vdd})
Rdda src vdda 1
Cdda vdda 0 1n

* pd high for 5 us from 40 us after the ramp, 200 ps edges, through the 50 ohm driver part;
* 40 us of each window let a start-up of up to 30 us still show its time (it must then stay
* flat for 10 us), so a slow start prints a time over the 5 us row instead of no figure
Vpd pdsrc 0 pwl(0 0 {ramp_us*1u + 40u} 0 {ramp_us*1u + 40.0002u} {vdd} {ramp_us*1u + 45u} {vdd} {ramp_us*1u + 45.0002u} 0)
Xpd pdsrc pd bp_rdig

Xb vdda 0 pd ib_pre vlcm sar_bias

* ib_pre load: the preamp's tail-mirror diode and its x4 output (cmp_core's xmp3, xmp4, svt), the
* output's drain at ground; vib reads the sunk current
Xload ldg ldg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=1 m=1
Xmirror mirror ldg vdda vdda sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 mult=4 m=4
Vmirror mirror 0 0
Vib ldg ib_pre 0

* small-signal values for the loop gain need the schematic's device names (xm1, xm2, xmp1, xmp2)
.save i(vib) v(vlcm) v(src) v(pd) v(xb.nr)
.save @m.xb.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xb.xm1.msky130_fd_pr__nfet_01v8[gds]
.save @m.xb.xm2.msky130_fd_pr__nfet_01v8[gm] @m.xb.xm2.msky130_fd_pr__nfet_01v8[gmbs]
.save @m.xb.xm2.msky130_fd_pr__nfet_01v8[gds] @m.xb.xm2.msky130_fd_pr__nfet_01v8[id]
.save @m.xb.xmp1.msky130_fd_pr__pfet_01v8[gm] @m.xb.xmp1.msky130_fd_pr__pfet_01v8[gds]
.save @m.xb.xmp2.msky130_fd_pr__pfet_01v8[gm] @m.xb.xmp2.msky130_fd_pr__pfet_01v8[gds]

* 40 us after the ramp, 5 us of pd, 40 us after its release
.options method=gear
.tran 5n {ramp_us*1u + 85u} 0 20n

.control
run
set filetype=binary
write bias_startup.raw i(vib) v(vlcm) v(src) v(pd)
let n = length(time) - 1
let ib_ua = i(vib)[n] * 1e6
let vlcm_v = v(vlcm)[n]
* loop gain broken at xmp1's gate, xmp2's diode kept as the load, at the run's last point:
* T = gmp1/(gmp2 + gdsp2) * gm2/(1 + (gm2 + gmb2 + gds2) R) / (gm1 + gds1 + gdsp1),
* R = V(nr)/Id(xm2) of the res_high_po; below 1 the running point is the stable one
let gm1 = @m.xb.xm1.msky130_fd_pr__nfet_01v8[gm][n]
let gds1 = @m.xb.xm1.msky130_fd_pr__nfet_01v8[gds][n]
let gm2 = @m.xb.xm2.msky130_fd_pr__nfet_01v8[gm][n]
let gmb2 = @m.xb.xm2.msky130_fd_pr__nfet_01v8[gmbs][n]
let gds2 = @m.xb.xm2.msky130_fd_pr__nfet_01v8[gds][n]
let id2 = @m.xb.xm2.msky130_fd_pr__nfet_01v8[id][n]
let gmp1 = @m.xb.xmp1.msky130_fd_pr__pfet_01v8[gm][n]
let gdsp1 = @m.xb.xmp1.msky130_fd_pr__pfet_01v8[gds][n]
let gmp2 = @m.xb.xmp2.msky130_fd_pr__pfet_01v8[gm][n]
let gdsp2 = @m.xb.xmp2.msky130_fd_pr__pfet_01v8[gds][n]
let rdeg = v(xb.nr)[n] / id2
let loop_gain = gmp1/(gmp2 + gdsp2) * gm2/(1 + (gm2 + gmb2 + gds2)*rdeg) / (gm1 + gds1 + gdsp1)
echo "ib_ua = $&ib_ua"
echo "vlcm_v = $&vlcm_v"
echo "loop_gain = $&loop_gain"
.endc
.end
