.subckt cdac vddd vssd vssa vref vcm vin top smp smpt d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ddum
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
* one side of a binary-weighted bottom-plate-sampled capacitive dac; top plate to vcm through smpt;
* q is the complement of the code, for the other side

Xctl smp g_in g_inb holdb vddd vssd dac_ctl

Xarr top b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 bd dac_array

* switches scale with the bit from 16 units up; below that a minimum switch is already fast.
* b is the middle buffer of each driver, near the square root of s
Xsw9 holdb d9 g_in g_inb vin vref b9 vddd vssd vssa q9 dac_sw s=32 b=6
Xsw8 holdb d8 g_in g_inb vin vref b8 vddd vssd vssa q8 dac_sw s=16 b=4
Xsw7 holdb d7 g_in g_inb vin vref b7 vddd vssd vssa q7 dac_sw s=8 b=3
Xsw6 holdb d6 g_in g_inb vin vref b6 vddd vssd vssa q6 dac_sw s=4 b=2
Xsw5 holdb d5 g_in g_inb vin vref b5 vddd vssd vssa q5 dac_sw s=2 b=1
Xsw4 holdb d4 g_in g_inb vin vref b4 vddd vssd vssa q4 dac_sw s=1 b=1
Xsw3 holdb d3 g_in g_inb vin vref b3 vddd vssd vssa q3 dac_sw s=1 b=1
Xsw2 holdb d2 g_in g_inb vin vref b2 vddd vssd vssa q2 dac_sw s=1 b=1
Xsw1 holdb d1 g_in g_inb vin vref b1 vddd vssd vssa q1 dac_sw s=1 b=1
Xsw0 holdb d0 g_in g_inb vin vref b0 vddd vssd vssa q0 dac_sw s=1 b=1
Xswd holdb ddum g_in g_inb vin vref bd vddd vssd vssa qd dac_sw s=1 b=1

Xtop smpt top vcm vddd vssd vssa dac_top

* estimated wire loads: top-plate routing over the array (metal4) and to the comparator; each
* bottom plate's metal3 to substrate, which the kit's mim model lacks (about 3% of the unit), plus
* its route from the switch (2 to 15 fF, wider for the larger switches)
Cw_top top vssa 100f
Cw_b9 b9 vssa 56f
Cw_b8 b8 vssa 30f
Cw_b7 b7 vssa 16f
Cw_b6 b6 vssa 9f
Cw_b5 b5 vssa 6f
Cw_b4 b4 vssa 5f
Cw_b3 b3 vssa 3f
Cw_b2 b2 vssa 3f
Cw_b1 b1 vssa 3f
Cw_b0 b0 vssa 3f
Cw_bd bd vssa 3f
Cw_vin vin vssa 60f
Cw_gin g_in vssd 30f
Cw_ginb g_inb vssd 45f
Cw_holdb holdb vssd 30f
Cw_vref vref vssa 60f
.ends cdac
