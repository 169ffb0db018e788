# cdac leaves: device tables for gen_sch.tcl

set cells [list \
dac_ctl {* dac sample control: non-overlapping vin transmission-gate drive and hold enable for one side, on vddd} \
 {smp in g_in out g_inb out holdb out vddd io vssd io} \
 {} \
 [list \
  {the vin gates of every bit of a side are one net, so one driver pair serves them all} \
  {break-before-make: the vin gates turn on only after holdb has been high for two slow inverters, and hold only after the vin gates read off} \
 ] \
 [list \
  {M1p pfet_01v8 {smpb smp vddd vddd} 0.84 0.15 1 1 "inverter: smpb"} \
  {M1n nfet_01v8 {smpb smp vssd vssd} 0.42 0.15 1 1 "inverter: smpb"} \
  {M2pa pfet_01v8 {n2 smpb vddd vddd} 0.84 0.15 1 1 "en_in = nor(smpb, fhold)"} \
  {M2pb pfet_01v8 {en_in fhold n2 vddd} 0.84 0.15 1 1 "en_in nor2"} \
  {M2na nfet_01v8 {en_in smpb vssd vssd} 0.42 0.15 1 1 "en_in nor2"} \
  {M2nb nfet_01v8 {en_in fhold vssd vssd} 0.42 0.15 1 1 "en_in nor2"} \
  {M3pa pfet_01v8 {n3 smp vddd vddd} 0.84 0.15 1 1 "en_hold = nor(smp, fin)"} \
  {M3pb pfet_01v8 {en_hold fin n3 vddd} 0.84 0.15 1 1 "en_hold nor2"} \
  {M3na nfet_01v8 {en_hold smp vssd vssd} 0.42 0.15 1 1 "en_hold nor2"} \
  {M3nb nfet_01v8 {en_hold fin vssd vssd} 0.42 0.15 1 1 "en_hold nor2"} \
  {M4p pfet_01v8 {g_inb en_in vddd vddd} 0.84 0.15 1 16 "predriver of the vin gates"} \
  {M4n nfet_01v8 {g_inb en_in vssd vssd} 0.42 0.15 1 16 "predriver; g_inb drives every lvt pmos of the vin gates (3.36/0.35), about 800 fF"} \
  {M5p pfet_01v8 {g_in g_inb vddd vddd} 0.84 0.15 1 4 "driver of the vin nmos gates, about 110 fF"} \
  {M5n nfet_01v8 {g_in g_inb vssd vssd} 0.42 0.15 1 4 "driver of the vin nmos gates"} \
  {M6p pfet_01v8 {holdb en_hold vddd vddd} 0.84 0.15 1 4 "holdb: drives 22 nor3 inputs"} \
  {M6n nfet_01v8 {holdb en_hold vssd vssd} 0.42 0.15 1 4 "holdb"} \
  {M7p pfet_01v8 {fi1 g_in vddd vddd} 0.84 1 1 1 "feedback fin from the vin gates; l = 1 adds dead time"} \
  {M7n nfet_01v8 {fi1 g_in vssd vssd} 0.42 1 1 1 "feedback fin, l = 1"} \
  {M8p pfet_01v8 {fin fi1 vddd vddd} 0.84 1 1 1 "feedback fin, l = 1"} \
  {M8n nfet_01v8 {fin fi1 vssd vssd} 0.42 1 1 1 "feedback fin, l = 1"} \
  {M9p pfet_01v8 {fh1 holdb vddd vddd} 0.84 1 1 1 "feedback fhold from holdb; l = 1 covers the bits' turn-off"} \
  {M9n nfet_01v8 {fh1 holdb vssd vssd} 0.42 1 1 1 "feedback fhold, l = 1"} \
  {M10p pfet_01v8 {fh2 fh1 vddd vddd} 0.84 1 1 1 "feedback fhold, l = 1"} \
  {M10n nfet_01v8 {fh2 fh1 vssd vssd} 0.42 1 1 1 "feedback fhold, l = 1"} \
  {M11p pfet_01v8 {fhold fh2 vddd vddd} 0.84 1 1 1 "feedback fhold, l = 1: high while any bit may still hold"} \
  {M11n nfet_01v8 {fhold fh2 vssd vssd} 0.42 1 1 1 "feedback fhold, l = 1"} \
 ] \
dac_sw {* dac bit switch: transmission gate to vin, pmos to vref, nmos to vssa, break-before-make drivers on vddd} \
 {holdb in d in g_in in g_inb in vin io vref io bot io vddd io vssd io vssa io db out} \
 {s=1 b=1} \
 [list \
  {s scales the switches and their last drivers with the bit capacitance, b the middle buffers (about the square root of s)} \
  {break-before-make between vref and vssa: each is enabled only after the other's feedback, taken from its switch gate, reads off} \
  {the vssa delay is one fixed minimum stage ahead of the buffers, so it is the same for every bit} \
  {db also leaves the cell: it is the complement code for the other side of the dac} \
 ] \
 [list \
  {M1p pfet_01v8 {db d vddd vddd} 0.84 0.15 1 1 "inverter: db, also the complement code out"} \
  {M1n nfet_01v8 {db d vssd vssd} 0.42 0.15 1 1 "inverter: db"} \
  {M2pa pfet_01v8 {n2a holdb vddd vddd} 1.26 0.15 1 1 "en_ref = nor(holdb, db, fgnd): three series pmos, so 1.26 wide"} \
  {M2pb pfet_01v8 {n2b db n2a vddd} 1.26 0.15 1 1 "en_ref nor3"} \
  {M2pc pfet_01v8 {en_ref fgnd n2b vddd} 1.26 0.15 1 1 "en_ref nor3"} \
  {M2na nfet_01v8 {en_ref holdb vssd vssd} 0.42 0.15 1 1 "en_ref nor3"} \
  {M2nb nfet_01v8 {en_ref db vssd vssd} 0.42 0.15 1 1 "en_ref nor3"} \
  {M2nc nfet_01v8 {en_ref fgnd vssd vssd} 0.42 0.15 1 1 "en_ref nor3"} \
  {M3pa pfet_01v8 {n3a holdb vddd vddd} 1.26 0.15 1 1 "en_gnd = nor(holdb, d, fref): as en_ref"} \
  {M3pb pfet_01v8 {n3b d n3a vddd} 1.26 0.15 1 1 "en_gnd nor3"} \
  {M3pc pfet_01v8 {en_gnd fref n3b vddd} 1.26 0.15 1 1 "en_gnd nor3"} \
  {M3na nfet_01v8 {en_gnd holdb vssd vssd} 0.42 0.15 1 1 "en_gnd nor3"} \
  {M3nb nfet_01v8 {en_gnd d vssd vssd} 0.42 0.15 1 1 "en_gnd nor3"} \
  {M3nc nfet_01v8 {en_gnd fref vssd vssd} 0.42 0.15 1 1 "en_gnd nor3"} \
  {M4p pfet_01v8 {ref1 en_ref vddd vddd} 0.84 0.15 1 1 "vref buffer 1: minimum, so the nor3 sees the same load in every bit"} \
  {M4n nfet_01v8 {ref1 en_ref vssd vssd} 0.42 0.15 1 1 "vref buffer 1"} \
  {M5p pfet_01v8 {ref2 ref1 vddd vddd} 0.84 0.15 1 b "vref buffer 2: mult b"} \
  {M5n nfet_01v8 {ref2 ref1 vssd vssd} 0.42 0.15 1 b "vref buffer 2"} \
  {M6p pfet_01v8 {g_refb ref2 vddd vddd} 0.84 0.15 1 s "driver g_refb: mult s, fan-out about 5 into the vref pmos"} \
  {M6n nfet_01v8 {g_refb ref2 vssd vssd} 0.42 0.15 1 s "driver g_refb"} \
  {M7p pfet_01v8 {dly en_gnd vddd vddd} 0.84 0.15 1 1 "vssa delay: fast pull-up, so vssa lets go at once"} \
  {M7n nfet_01v8 {dly en_gnd vssd vssd} 0.42 4 1 1 "vssa delay: slow pull-down (l = 4) into cd alone, the same in every bit; a bit that reached vssa while another still floated would pull the top plate below ground"} \
  {MCd nfet_01v8 {vssd dly vssd vssd} 2 2 1 1 "cd: gate capacitor (about 35 fF), the only load of the delay besides m8"} \
  {M8p pfet_01v8 {gnd1 dly vddd vddd} 0.84 0.15 1 1 "vssa buffer 1: minimum, restores the slow edge"} \
  {M8n nfet_01v8 {gnd1 dly vssd vssd} 0.42 0.15 1 1 "vssa buffer 1"} \
  {M9p pfet_01v8 {gnd2 gnd1 vddd vddd} 0.84 0.15 1 b "vssa buffer 2: mult b"} \
  {M9n nfet_01v8 {gnd2 gnd1 vssd vssd} 0.42 0.15 1 b "vssa buffer 2"} \
  {M10p pfet_01v8 {g_gnd gnd2 vddd vddd} 0.84 0.15 1 s "driver g_gnd: mult s"} \
  {M10n nfet_01v8 {g_gnd gnd2 vssd vssd} 0.42 0.15 1 s "driver g_gnd"} \
  {M11p pfet_01v8 {fref g_refb vddd vddd} 0.84 1 1 1 "feedback fref from the pmos gate; l = 1 adds dead time"} \
  {M11n nfet_01v8 {fref g_refb vssd vssd} 0.42 1 1 1 "feedback fref, l = 1"} \
  {M12p pfet_01v8 {fg1 g_gnd vddd vddd} 0.84 2 1 1 "feedback fgnd from the nmos gate; l = 2 and l = 1 keep the dead time over 0.5 ns at ff"} \
  {M12n nfet_01v8 {fg1 g_gnd vssd vssd} 0.42 2 1 1 "feedback fgnd, l = 2"} \
  {M13p pfet_01v8 {fgnd fg1 vddd vddd} 0.84 1 1 1 "feedback fgnd, l = 1"} \
  {M13n nfet_01v8 {fgnd fg1 vssd vssd} 0.42 1 1 1 "feedback fgnd, l = 1"} \
  {MSin nfet_01v8_lvt {bot g_in vin vssa} 0.84 0.15 1 s "vin tg nmos, lvt: at ss, -40 C and vddd 1.62 V an svt gate is near 1 Mohm at 0.85 to 0.95 V; lvt keeps the gate under 20 kohm (s = 1)"} \
  {MSip pfet_01v8_lvt {bot g_inb vin vddd} 3.36 0.35 2 s "vin tg pmos, lvt at its minimum length 0.35; four times the nmos width keeps the on-resistance change over 0 to 1.2 V times the bit capacitance under 0.1 ns at tt"} \
  {MSr pfet_01v8 {bot g_refb vref vddd} 6.3 0.15 2 s "pmos to vref: only 1.2 V of gate drive, 2.5 kohm (s = 1) at ss, -40 C; the bits that hold vref must follow the top plate while another bit falls"} \
  {MSg nfet_01v8 {bot g_gnd gsrc vssa} 0.42 0.15 1 s "nmos to vssa: minimum, so little channel charge lands on the plate when it lets go"} \
  {RSg res_high_po {gsrc vssa vssa} 0.35 25 1 s "26 kohm (s = 1) in series: the plate falls about ten times slower than the bits on vref recover, so the top plate does not undershoot"} \
 ] \
dac_array {* binary-weighted cap_mim_m3_1 array, 512:...:1 plus a dummy unit, top plate common} \
 {top io b0 io b1 io b2 io b3 io b4 io b5 io b6 io b7 io b8 io b9 io bd io} \
 {} \
 [list \
  {unit 1 x 1 um (2.65 fF typical, 2.7 pF a side)} \
  {top plate (c0) to the comparator side, bottom plate (c1, metal3) to the switches; the bottom-plate parasitic goes in the wire loads} \
 ] \
 [list \
  {Cb9 cap_mim_m3_1 {top b9} 1 1 1 512 "bit 9: one device of 512 units, mult = m so the kit scales its mismatch"} \
  {Cb8 cap_mim_m3_1 {top b8} 1 1 1 256 "bit 8: 256 units"} \
  {Cb7 cap_mim_m3_1 {top b7} 1 1 1 128 "bit 7: 128 units"} \
  {Cb6 cap_mim_m3_1 {top b6} 1 1 1 64 "bit 6: 64 units"} \
  {Cb5 cap_mim_m3_1 {top b5} 1 1 1 32 "bit 5: 32 units"} \
  {Cb4 cap_mim_m3_1 {top b4} 1 1 1 16 "bit 4: 16 units"} \
  {Cb3 cap_mim_m3_1 {top b3} 1 1 1 8 "bit 3: 8 units"} \
  {Cb2 cap_mim_m3_1 {top b2} 1 1 1 4 "bit 2: 4 units"} \
  {Cb1 cap_mim_m3_1 {top b1} 1 1 1 2 "bit 1: 2 units"} \
  {Cb0 cap_mim_m3_1 {top b0} 1 1 1 1 "bit 0: 1 unit"} \
  {Cdum cap_mim_m3_1 {top bd} 1 1 1 1 "dummy unit: samples with the array, then to vssa (p side) or vref (n side)"} \
 ] \
dac_top {* top-plate switch to vcm, nmos sized for leakage, with its vddd driver} \
 {smpt in top io vcm io vddd io vssd io vssa io} \
 {} \
 {} \
 [list \
  {M1p pfet_01v8 {smptb smpt vddd vddd} 0.84 0.15 1 1 "smpt buffer"} \
  {M1n nfet_01v8 {smptb smpt vssd vssd} 0.42 0.15 1 1 "smpt buffer"} \
  {M2p pfet_01v8 {g_t smptb vddd vddd} 1.68 0.15 1 1 "driver: the switch gate is about 20 fF"} \
  {M2n nfet_01v8 {g_t smptb vssd vssd} 0.84 0.15 1 1 "driver"} \
  {MS nfet_01v8 {top g_t vcm vssa} 5 0.5 1 1 "l = 0.5 keeps the off leak near 5 nA at ff 125 C with the plate at -0.14 V (0.1 mV a trial); w = 5 gives about 0.9 kohm at vcm, tau 2.4 ns on 2.7 pF"} \
 ] \
]
