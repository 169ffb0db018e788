cmp_noise: comparator input-referred noise, an estimate from .noise of the preamp plus kT/C of the storage caps
.include benches/parts.spice

xvdda vdda 0 bp_supply v={vdd}
xvddd vddd 0 bp_supply v={vddd}

* stand-in for sar_bias (ib_pre sunk, vlcm through 10k): the integrator replaces these lines by the real bias
Ib_standin ib_pre 0 5u
Vlcm_standin vlcm_src 0 0.8
Rlcm_standin vlcm_src vlcm 10k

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

xdut vdda 0 vddd 0 inp inn ib_pre vlcm az clkc pd cmp cmp_core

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
let cc = @c.xdut.xoos.xccp.c1[capacitance]
set ccv = "$&cc"
let kt = 1.380649e-23 * v(tk)
set ktv = "$&kt"
alter vd dc = 0
ac lin 1 1meg 1meg
let beta = mag(v(xdut.lp) - v(xdut.ln)) / mag(v(xdut.op) - v(xdut.on))
set bv = "$&beta"

* preamp output noise with its real load; flicker below 100 kHz is removed by the auto-zero each conversion
noise v(xdut.op, xdut.on) vd dec 20 1e5 1e11
setplot previous
let psd = onoise_spectrum * onoise_spectrum
let cum = integ(psd)
let n = length(cum)
let tot = cum[n - 1]
let dec_below = cum[n - 21]
* converged: the last decade adds under 1 %
let conv_pct = 100 * (tot - dec_below) / tot
if conv_pct > 1
  echo "cmp_noise: output noise still growing at 100 GHz ($&conv_pct %)"
  quit 1
end
let vn_pre_mv = 1e3 * sqrt(2 * tot) / $av
let vn_ktc_mv = 1e3 * sqrt(2 * $ktv / $ccv) / ($av * $bv)
let vn_in_mv = sqrt(vn_pre_mv^2 + vn_ktc_mv^2)
echo "a_pre = $av"
echo "beta = $bv"
echo "cc_ff = $ccv"
let vn_out_mv = 1e3 * sqrt(tot)
echo "vn_out_mv = $&vn_out_mv"
echo "vn_pre_mv = $&vn_pre_mv"
echo "vn_ktc_mv = $&vn_ktc_mv"
echo "vn_in_mv = $&vn_in_mv"
.endc
.end
