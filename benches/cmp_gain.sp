cmp_gain: preamp low-frequency gain at input common mode 0.2, 0.4 and 0.6 V
.include benches/parts.spice

xvdda vdda 0 bp_supply v={vdd}
xvddd vddd 0 bp_supply v={vddd}

* stand-in for sar_bias (ib_pre sunk, vlcm through 10k): the integrator replaces these lines by the real bias
Ib_standin ib_pre 0 5u
Vlcm_standin vlcm_src 0 0.8
Rlcm_standin vlcm_src vlcm 10k

* input common mode and differential, each input through 1k into the top-plate capacitance
Vcm cm 0 dc 0.4
Vd vd 0 dc 0
Ep inp_src cm vd 0 0.5
En inn_src cm vd 0 -0.5
xrp inp_src inp bp_rin
xrn inn_src inn bp_rin
Ctopp inp 0 2.7p
Ctopn inn 0 2.7p

* az closed (latch side held at vlcm), latch in precharge, pd low
Vaz az_src 0 dc {vddd}
xraz az_src az bp_rdig
Vclk clk_src 0 dc 0
xrclk clk_src clkc bp_rdig
Vpd pd_src 0 dc 0
xrpd pd_src pd bp_rdig
Cff cmp 0 2f

xdut vdda 0 vddd 0 inp inn ib_pre vlcm az clkc pd cmp cmp_core

.control
set num_threads=1
set gl = ( )
foreach cmv 0.2 0.4 0.6
  alter vcm dc = $cmv
  alter vd dc = 1e-3
  op
  let vpos = v(xdut.op) - v(xdut.on)
  set vp = "$&vpos"
  alter vd dc = -1e-3
  op
  let gcm = ($vp - (v(xdut.op) - v(xdut.on))) / 2e-3
  set gl = ( $gl $&gcm )
end
let g = vector(3)
let g[0] = $gl[1]
let g[1] = $gl[2]
let g[2] = $gl[3]
let gain_cm02 = g[0]
let gain_cm04 = g[1]
let gain_cm06 = g[2]
let gain_min = vecmin(g)
let gain_spread_pct = 100 * (vecmax(g) - vecmin(g)) / g[1]
echo "gain_cm02 = $&gain_cm02"
echo "gain_cm04 = $&gain_cm04"
echo "gain_cm06 = $&gain_cm06"
echo "gain_min = $&gain_min"
echo "gain_spread_pct = $&gain_spread_pct"
.endc
.end
