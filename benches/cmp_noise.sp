cmp_noise: comparator input-referred noise, an estimate from .noise of the preamp plus kT/C of the storage caps
.include benches/parts.spice

xvdda vdda 0 bp_supply v={vdd}
xvddd vddd 0 bp_supply v={vddd}

* the real bias: ib_pre sunk from the preamp's tail diode, vlcm with its own decoupling; pd through the core's shifter
Xbias vdda 0 pda ib_pre vlcm sar_bias

Vcm cm 0 dc 0.4
Vd vd 0 dc 0 ac 1
Ep inp_src cm vd 0 0.5
En inn_src cm vd 0 -0.5
xrp inp_src inp bp_rin
xrn inn_src inn bp_rin
Ctopp inp 0 2.7p
Ctopn inn 0 2.7p

* trial state: az open (cc floating on the latch side), latch in precharge
Vaz az_src 0 dc 0
xraz az_src az bp_rdig
Vclk clk_src 0 dc 0
xrclk clk_src clkc bp_rdig
Vpd pd_src 0 dc 0
xrpd pd_src pd bp_rdig
Cff cmp 0 2f

xdut vdda 0 vddd 0 inp inn ib_pre vlcm az clkc pd pda cmp cmp_core

* ac-only test currents into the latch side, zero but in the cc measurement below
Iccp 0 xdut.lp dc 0 ac 0
Iccn 0 xdut.ln dc 0 ac 0

Btk tk 0 v = temper + 273.15

.control
set num_threads=1
* low-frequency gain a of the preamp, and beta of the storage at 1 MHz
alter vd dc = 1e-3
op
let vpos = v(xdut.op) - v(xdut.on)
set vp = "$&vpos"
alter vd dc = -1e-3
op
let a = ($vp - (v(xdut.op) - v(xdut.on))) / 2e-3
set av = "$&a"
let kt = 1.380649e-23 * v(tk)
set ktv = "$&kt"
alter vd dc = 0
ac lin 1 1meg 1meg
let bc = (v(xdut.lp) - v(xdut.ln)) / (v(xdut.op) - v(xdut.on))
let beta = mag(bc)
set bv = "$&beta"
let bre = real(bc)
set brv = "$&bre"
let bim = imag(bc)
set biv = "$&bim"

* cc from the netlist by ac, no instance name: beta = cc/(cc + cpar) above; a current i into lp
* and -i into ln then gives i = jw cc (vlp - vop) + jw cpar vlp, so cc = 2i / (jw (vd(l)/beta - vd(o)))
alter vd acmag = 0
alter iccp acmag = 1e-9
alter iccn acmag = -1e-9
ac lin 1 1meg 1meg
let bcx = $brv + j($biv)
let x = (v(xdut.lp) - v(xdut.ln)) / bcx - (v(xdut.op) - v(xdut.on))
let ccx = 2e-9 / (j(2 * pi * 1e6) * x)
let cc = real(ccx)
let cc_im_pct = 100 * abs(imag(ccx)) / cc
if (cc < 20e-15) | (cc > 2e-12) | (cc_im_pct > 1)
  echo "cmp_noise: cc by ac is $&cc F ($&cc_im_pct % imaginary), not a capacitor"
  quit 1
end
set ccv = "$&cc"
alter vd acmag = 1
alter iccp acmag = 0
alter iccn acmag = 0

* preamp output noise with its real load; flicker below 100 kHz is removed by the auto-zero each conversion
noise v(xdut.op, xdut.on) vd dec 20 1e5 1e11
setplot previous
let psd = onoise_spectrum * onoise_spectrum
let cum = integ(psd)
let n = length(cum)
let tot = cum[n - 1]
let dec_below = cum[n - 21]
* converged: the last decade moves the rms under 1 %. above 10 GHz only a floor is left (the models'
* drain and body resistances into capacitive dividers), which does not settle and no latch follows
let conv_pct = 100 * (sqrt(tot) - sqrt(dec_below)) / sqrt(tot)
if conv_pct > 1
  echo "cmp_noise: output noise rms still growing at 100 GHz ($&conv_pct %)"
  quit 1
end
let vn_pre_mv = 1e3 * sqrt(2 * tot) / $av
let vn_ktc_mv = 1e3 * sqrt(2 * $ktv / $ccv) / ($av * $bv)
let vn_in_mv = sqrt(vn_pre_mv^2 + vn_ktc_mv^2)
echo "a_pre = $av"
echo "beta = $bv"
let cc_ff = 1e15 * $ccv
echo "cc_ff = $&cc_ff"
let vn_out_mv = 1e3 * sqrt(tot)
echo "vn_out_mv = $&vn_out_mv"
echo "vn_pre_mv = $&vn_pre_mv"
echo "vn_ktc_mv = $&vn_ktc_mv"
echo "vn_in_mv = $&vn_in_mv"
.endc
.end
