# the dac array, a regular array of units, typed out by gen_sch.tcl

set cells [list \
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
]
