cmp_gain: preamp low-frequency gain at input common mode 0.2, 0.4 and 0.6 V, and its output pole with the real load
.include benches/parts.spice

xvdda vdda 0 bp_supply v={vdd}
xvddd vddd 0 bp_supply v={vddd}

* the real bias: ib_pre sunk from the preamp's tail diode, vlcm with its own decoupling; pd through the core's shifter
Xbias vdda 0 pda ib_pre vlcm sar_bias

* input common mode and differential, each input through 1k into the top-plate capacitance
Vcm cm 0 dc 0.4
Vd vd 0 dc 0 ac 1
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

xdut vdda 0 vddd 0 inp inn ib_pre vlcm az clkc pd pda cmp cmp_core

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

* output pole in the trial state: az open, so op/on drive cc in series with the latch input;
* the transfer is taken from the preamp's input pins, leaving out the bench's 1k into 2.7p
alter vaz dc = 0
set pl = ( )
foreach cmv 0.2 0.4 0.6
  alter vcm dc = $cmv
  alter vd dc = 0
  ac dec 50 1e5 1e10
  let h = mag((v(xdut.op) - v(xdut.on)) / (v(inp) - v(inn)))
  meas ac a_ac_lf find h at=1e5
  let hn = h / a_ac_lf
  meas ac f3db_hz when hn=0.70711
  let tau = 1e9 / (2 * pi * f3db_hz)
  set pl = ( $pl $&tau )
  destroy all
end
let p = vector(3)
let p[0] = $pl[1]
let p[1] = $pl[2]
let p[2] = $pl[3]
let pole_cm02_ns = p[0]
let pole_cm04_ns = p[1]
let pole_cm06_ns = p[2]
let pole_ns = vecmax(p)
echo "pole_cm02_ns = $&pole_cm02_ns"
echo "pole_cm04_ns = $&pole_cm04_ns"
echo "pole_cm06_ns = $&pole_cm06_ns"
echo "pole_ns = $&pole_ns"
.endc
.end
