# cmp_core leaves: device tables for gen_sch.tcl

set cells [list \
cmp_preamp {* pmos-input differential preamplifier, diode nmos loads with cross-coupled nmos sinks, pmos tail mirrored x4 from ib_pre, power-down} \
 {vdda io vssa io inp in inn in ib_pre io pd in outp out outn out} \
 {} \
 {} \
 [list \
  {MP1 pfet_01v8_lvt {outn inp tail vdda} 40 1.5 4 1 "pair: wide for gm/id and matching, l 1.5 for low gds at cm 0.2 hot; well on vdda lifts the source there"} \
  {MP2 pfet_01v8_lvt {outp inn tail vdda} 40 1.5 4 1 "pair, same as mp1"} \
  {MN1 nfet_01v8_lvt {outn outn vssa vssa} 0.42 0.5 1 8 "diode load: small gate area for an output pole under 3 ns (raw offset about 6 mv, auto-zeroed); w/l 0.84 keeps vgs low for the pair at ff 125 c cm 0.2"} \
  {MN2 nfet_01v8_lvt {outp outp vssa vssa} 0.42 0.5 1 8 "diode load, same as mn1"} \
  {MN3 nfet_01v8_lvt {outn outp vssa vssa} 0.42 0.5 1 6 "sink, gate on the other output: takes 6/14 of the current and cancels part of the diode gm; r = 6/8 sets a = (gm/id ratio)(1+r)/(1-r)"} \
  {MN4 nfet_01v8_lvt {outp outn vssa vssa} 0.42 0.5 1 6 "sink, same as mn3"} \
  {MP3 pfet_01v8 {ib_pre ib_pre vdda vdda} 4 1 1 1 "tail mirror diode: ib_pre is sunk by the bias"} \
  {MP4 pfet_01v8 {tail ib_pre vdda vdda} 4 1 1 4 "tail x4, 20 ua; vsd 0.21 v left at ss -40 c cm 0.6"} \
  {MP6 pfet_01v8 {ib_pre pdb vdda vdda} 0.42 0.15 1 1 "pd: pulls the mirror gate to vdda"} \
  {MP7 pfet_01v8 {pdb pd vdda vdda} 0.42 0.15 1 1 "pd inverter"} \
  {MN7 nfet_01v8 {pdb pd vssa vssa} 0.42 0.15 1 1 "pd inverter"} \
 ] \
cmp_oos {* output offset storage: mim coupling caps with transmission-gate auto-zero to vlcm} \
 {vdda io vssa io outp in outn in lp out ln out vlcm io az in azb in} \
 {} \
 {} \
 [list \
  {CCP cap_mim_m3_1 {lp outp} 9 9 1 1 "cc: top plate on the latch side; beta >= 0.85 against the latch input"} \
  {CCN cap_mim_m3_1 {ln outn} 9 9 1 1 "cc, same as ccp"} \
  {MN1 nfet_01v8_lvt {lp az vlcm vssa} 1 0.15 1 1 "az switch, lvt: with vlcm at 0.83 V mid-rail an svt 0.42/0.15 tg is 4.5 Mohm at ss -40 C, 1.62 V; this pair is 26 kohm (tau 7 ns) so the kick of cycle 14 is gone before az opens"} \
  {MP1 pfet_01v8_lvt {lp azb vlcm vdda} 1 0.35 1 1 "az switch pmos, lvt at its minimum l; both devices off by 0.5 V or more at mid-rail, so the hold leak stays in pA at ff 125 C"} \
  {MN2 nfet_01v8_lvt {ln az vlcm vssa} 1 0.15 1 1 "az switch, same as mn1"} \
  {MP2 pfet_01v8_lvt {ln azb vlcm vdda} 1 0.35 1 1 "az switch, same as mp1"} \
 ] \
cmp_latch {* nmos-input strongarm latch with pmos precharge, output buffers and a nor sr latch} \
 {vdda io vssa io lp in ln in clk in q out qb out} \
 {} \
 {} \
 [list \
  {MN0 nfet_01v8 {tl clk vssa vssa} 3 0.15 1 1 "clocked tail"} \
  {MN1 nfet_01v8 {dm lp tl vssa} 16 0.5 1 1 "input pair: 8 um2 for a latch offset under 3 mv sigma; beta still 0.87 at ff"} \
  {MN2 nfet_01v8 {dp ln tl vssa} 16 0.5 1 1 "input pair, same as mn1"} \
  {MN3 nfet_01v8 {ym yp dm vssa} 1 0.3 1 1 "cross-coupled nmos: l above minimum for matching"} \
  {MN4 nfet_01v8 {yp ym dp vssa} 1 0.3 1 1 "cross-coupled nmos"} \
  {MP1 pfet_01v8 {ym yp vdda vdda} 1 0.3 1 1 "cross-coupled pmos: l above minimum for matching"} \
  {MP2 pfet_01v8 {yp ym vdda vdda} 1 0.3 1 1 "cross-coupled pmos"} \
  {MP3 pfet_01v8 {ym clk vdda vdda} 0.5 0.15 1 1 "precharge"} \
  {MP4 pfet_01v8 {yp clk vdda vdda} 0.5 0.15 1 1 "precharge"} \
  {MP5 pfet_01v8 {dm clk vdda vdda} 0.5 0.15 1 1 "precharge of the pair drains: no memory"} \
  {MP6 pfet_01v8 {dp clk vdda vdda} 0.5 0.15 1 1 "precharge of the pair drains"} \
  {MP7 pfet_01v8 {sm ym vdda vdda} 0.42 0.15 1 1 "buffer: equal, state-free load on ym and yp"} \
  {MN5 nfet_01v8 {sm ym vssa vssa} 0.42 0.15 1 1 "buffer"} \
  {MP8 pfet_01v8 {sp yp vdda vdda} 0.42 0.15 1 1 "buffer"} \
  {MN6 nfet_01v8 {sp yp vssa vssa} 0.42 0.15 1 1 "buffer"} \
  {MP9 pfet_01v8 {n1 sp vdda vdda} 0.84 0.15 1 1 "sr nor: q = nor(sp, qb)"} \
  {MP10 pfet_01v8 {q qb n1 vdda} 0.84 0.15 1 1 "sr nor"} \
  {MN7 nfet_01v8 {q sp vssa vssa} 0.42 0.15 1 1 "sr nor"} \
  {MN8 nfet_01v8 {q qb vssa vssa} 0.42 0.15 1 1 "sr nor"} \
  {MP11 pfet_01v8 {n2 sm vdda vdda} 0.84 0.15 1 1 "sr nor: qb = nor(sm, q)"} \
  {MP12 pfet_01v8 {qb q n2 vdda} 0.84 0.15 1 1 "sr nor"} \
  {MN9 nfet_01v8 {qb sm vssa vssa} 0.42 0.15 1 1 "sr nor"} \
  {MN10 nfet_01v8 {qb q vssa vssa} 0.42 0.15 1 1 "sr nor"} \
 ] \
ls_up {* cross-coupled pmos level shifter, vddd to vdda, zero static current, true and complement outputs} \
 {vddd io vdda io vssd io vssa io in in out out outb out} \
 {} \
 {} \
 [list \
  {MP1 pfet_01v8 {inb in vddd vddd} 0.42 0.15 1 1 "input inverter on vddd"} \
  {MN1 nfet_01v8 {inb in vssd vssa} 0.42 0.15 1 1 "input inverter; body on the substrate (vssa)"} \
  {MN2 nfet_01v8 {xb in vssa vssa} 1 0.15 1 1 "pull-down: stronger than the pmos at vddd 1.62 vdda 1.98"} \
  {MN3 nfet_01v8 {x inb vssa vssa} 1 0.15 1 1 "pull-down"} \
  {MP2 pfet_01v8 {xb x vdda vdda} 0.42 0.15 1 1 "cross-coupled, weak"} \
  {MP3 pfet_01v8 {x xb vdda vdda} 0.42 0.15 1 1 "cross-coupled, weak"} \
  {MP4 pfet_01v8 {out xb vdda vdda} 0.84 0.15 1 1 "output inverter: out = in"} \
  {MN4 nfet_01v8 {out xb vssa vssa} 0.42 0.15 1 1 "output inverter"} \
  {MP5 pfet_01v8 {outb x vdda vdda} 0.84 0.15 1 1 "complement inverter"} \
  {MN5 nfet_01v8 {outb x vssa vssa} 0.42 0.15 1 1 "complement inverter"} \
 ] \
ls_dn {* cross-coupled pmos level shifter, vdda to vddd, differential input, zero static current} \
 {vdda io vddd io vssa io vssd io in in inb in out out} \
 {} \
 {} \
 [list \
  {MN2 nfet_01v8 {xb in vssd vssa} 1 0.15 1 1 "pull-down: works with vdda below vddd"} \
  {MN3 nfet_01v8 {x inb vssd vssa} 1 0.15 1 1 "pull-down"} \
  {MP2 pfet_01v8 {xb x vddd vddd} 0.42 0.15 1 1 "cross-coupled, weak"} \
  {MP3 pfet_01v8 {x xb vddd vddd} 0.42 0.15 1 1 "cross-coupled, weak"} \
  {MP4 pfet_01v8 {out xb vddd vddd} 0.84 0.15 1 1 "output inverter: out = in"} \
  {MN4 nfet_01v8 {out xb vssd vssa} 0.42 0.15 1 1 "output inverter"} \
  {MP5 pfet_01v8 {xd x vddd vddd} 0.84 0.15 1 1 "dummy inverter: equal load on x and xb"} \
  {MN5 nfet_01v8 {xd x vssd vssa} 0.42 0.15 1 1 "dummy inverter"} \
 ] \
]
