# sar_bias device table, for gen_sch.tcl

set cells [list \
sar_bias {* weak-inversion beta multiplier (nmos 1:8, res_high_po, pmos mirror) with zero-static start-up, power-down and a vlcm diode} \
 {vdda io vssa io pd in ib_pre io vlcm out} \
 {} \
 [list \
  {i = n*ut*ln(8)/r, about 1.1 uA a branch at tt; spreads as t/r. ib_pre = 4.5 x i sunk, vlcm from its own diode branch.} \
  {start-up: s starts low (cs), inj = nor(s, pd) pulls pg through mi and mser until msa, mirroring the loop, charges s; no static current once s is high.} \
  {pd: mser opens the injector, nor holds inj low, mr re-arms s (no current: msa is off), mcp/mcn pull pg to vdda and n1 to vssa.} \
 ] \
 [list \
  {MP1 pfet_01v8 {n1 pg vdda vdda} 2 2 1 1 "1:1 mirror; l = 2 for output resistance, vov about 0.2 V"} \
  {MP2 pfet_01v8 {pg pg vdda vdda} 2 2 1 1 "diode of the mirror, as mp1"} \
  {M1 nfet_01v8 {n1 n1 vssa vssa} 7.5 0.5 1 1 "unit of the 1:8 pair: w/l = 15, gm/id about 23 /V at 1.1 uA (weak to moderate inversion)"} \
  {M2 nfet_01v8 {pg n1 nr vssa} 7.5 0.5 1 8 "k = 8 units: n*ut*ln 8 (about 72 mV) across r1"} \
  {R1 res_high_po {nr vssa vssa} 0.35 63 1 1 "63 kohm (0.35 um poly, 300 ohm/sq): sets i = 1.1 uA"} \
  {MO nfet_01v8 {ib_pre n1 vssa vssa} 7.5 0.5 1 4 "4 units of m1 (plus dibl at its higher vds): sinks 5 uA"} \
  {MPV pfet_01v8 {vlcm pg vdda vdda} 2 2 1 1 "vlcm branch: 1.1 uA, as mp1"} \
  {MV nfet_01v8 {vlcm vlcm vssa vssa} 0.5 3.5 1 1 "long diode (l = 3.5): its vt fall and its overdrive rise with t and corner cancel, 0.82 to 0.83 V over tt ss ff"} \
  {CV cap_mim_m3_1 {vlcm vssa} 20 20 1 1 "about 0.8 pF: holds vlcm against the auto-zero kicks"} \
  {MPI pfet_01v8 {pdb pd vdda vdda} 0.42 0.5 1 1 "pd inverter on vdda; l = 0.5 for low leakage"} \
  {MNI nfet_01v8 {pdb pd vssa vssa} 0.42 0.5 1 1 "pd inverter"} \
  {MCP pfet_01v8 {pg pdb vdda vdda} 0.42 0.5 1 1 "pd: mirror gates to vdda"} \
  {MCN nfet_01v8 {n1 pd vssa vssa} 0.42 0.5 1 1 "pd: nmos gates to vssa"} \
  {MSA pfet_01v8 {s pg vdda vdda} 0.42 4 1 1 "sense: about 0.1 of the branch current into cs; weak, so n1 is up before injection stops"} \
  {CS cap_mim_m3_1 {s vssa} 8 8 1 1 "about 130 fF: s starts low at power-up; sets how long it injects"} \
  {MR nfet_01v8 {s pd vssa vssa} 0.42 0.5 1 1 "pd re-arms s low; nothing flows, msa is off in pd"} \
  {MNP1 pfet_01v8 {nx pd vdda vdda} 0.42 0.5 1 1 "nor(s, pd): pd side of the stack"} \
  {MNP2 pfet_01v8 {inj s nx vdda} 0.42 0.5 1 1 "nor(s, pd)"} \
  {MNN1 nfet_01v8 {inj s vssa vssa} 0.42 0.5 1 1 "nor(s, pd)"} \
  {MNN2 nfet_01v8 {inj pd vssa vssa} 0.42 0.5 1 1 "nor(s, pd): pd holds inj low"} \
  {MI nfet_01v8 {pg inj xi vssa} 0.42 8 1 1 "injector: long (l = 8) so its pull on pg stays weak"} \
  {MSER nfet_01v8 {xi pdb vssa vssa} 0.42 0.5 1 1 "series pd switch: opens the injector in pd"} \
 ] \
]
