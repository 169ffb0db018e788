v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname s=@s b=@b"
template="name=x1 s=1 b=1"}
V {}
S {}
E {}
T {* dac bit switch: transmission gate to vin, pmos to vref, nmos to vssa, break-before-make drivers on vddd} 0 -980 0 0 0.4 0.4 {}
T {params: s=1 b=1} 0 -930 0 0 0.25 0.25 {}
T {s scales the switches and their last drivers with the bit capacitance, b the middle buffers (about the square root of s).
Each of vref and vssa is enabled only after the other's feedback, taken from its switch gate, reads off.} 0 -890 0 0 0.25 0.25 {}
T {inverter: db, also the
complement code out} 60 -290 0 0 0.2 0.2 {}
T {en_ref = nor(holdb, db, fgnd):
three series pmos, so 1.26 wide} 280 -290 0 0 0.2 0.2 {}
T {vref buffer 1: minimum, so
the nor3 sees the same
load in every bit} 740 -290 0 0 0.2 0.2 {}
T {buffer 2:
mult b} 940 -290 0 0 0.2 0.2 {}
T {driver g_refb: mult s,
fan-out about 5 into
the vref pmos} 1170 -290 0 0 0.2 0.2 {}
T {en_gnd = nor(holdb, d, fref):
as en_ref} 280 250 0 0 0.2 0.2 {}
T {vssa delay: fast pull-up, so vssa lets
go at once; slow pull-down (l = 4) into
cd alone, the same in every bit} 720 250 0 0 0.2 0.2 {}
T {cd 2/2: gate capacitor,
about 35 fF, the only load
of the delay besides m8} 940 -20 0 0 0.2 0.2 {}
T {buffer 1: minimum,
restores the slow edge} 1060 250 0 0 0.2 0.2 {}
T {buffer 2:
mult b} 1330 250 0 0 0.2 0.2 {}
T {driver g_gnd:
mult s} 1490 250 0 0 0.2 0.2 {}
T {feedback fref from the
pmos gate: l = 1 adds
dead time} 60 660 0 0 0.2 0.2 {}
T {feedback fgnd from the nmos gate: l = 2 and
l = 1 keep the dead time over 0.5 ns at ff} 380 660 0 0 0.2 0.2 {}
T {pmos to vref 6.3/0.15: only 1.2 V of
gate drive, 2.5 kohm (s = 1) at ss,
-40 C; the bits that hold vref must
follow the top plate while another
bit falls} 2160 -740 0 0 0.2 0.2 {}
T {vin tg, lvt: an svt nmos is near 1 Mohm at
0.85 to 0.95 V at ss, -40 C, vddd 1.62 V;
lvt keeps the gate under 20 kohm (s = 1).
pmos 3.36/0.35 at its minimum length,
four times the nmos width: the on-resistance
change over 0 to 1.2 V times the bit
capacitance stays under 0.1 ns at tt} 1680 -420 0 0 0.2 0.2 {}
T {nmos to vssa: minimum, so little
channel charge lands on the plate
when it lets go} 2160 100 0 0 0.2 0.2 {}
T {26 kohm (s = 1) in series: the plate
falls about ten times slower than the
bits on vref recover, so the top
plate does not undershoot} 2130 360 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -620 0 0 {name=p1 lab=holdb}
C {devices/ipin.sym} 0 -450 0 0 {name=p2 lab=d}
C {devices/ipin.sym} 0 -60 0 0 {name=p3 lab=g_in}
C {devices/ipin.sym} 0 -20 0 0 {name=p4 lab=g_inb}
C {devices/iopin.sym} 1820 0 1 0 {name=p5 lab=vin}
C {devices/iopin.sym} 2100 -820 3 0 {name=p6 lab=vref}
C {devices/iopin.sym} 2260 -160 0 0 {name=p7 lab=bot}
C {devices/iopin.sym} 0 -760 2 0 {name=p8 lab=vddd}
C {devices/iopin.sym} 0 640 2 0 {name=p9 lab=vssd}
C {devices/iopin.sym} 2100 440 1 0 {name=p10 lab=vssa}
C {devices/opin.sym} 2260 -560 0 0 {name=p11 lab=db}
N 0 -760 160 -760 {lab=vddd}
N 160 -760 360 -760 {lab=vddd}
N 360 -760 820 -760 {lab=vddd}
N 820 -760 980 -760 {lab=vddd}
N 980 -760 1220 -760 {lab=vddd}
N 160 -730 160 -760 {lab=vddd}
N 360 -730 360 -760 {lab=vddd}
N 820 -730 820 -760 {lab=vddd}
N 980 -730 980 -760 {lab=vddd}
N 1220 -730 1220 -760 {lab=vddd}
N 160 -700 160 -730 {lab=vddd}
N 360 -700 360 -730 {lab=vddd}
N 820 -700 820 -730 {lab=vddd}
N 980 -700 980 -730 {lab=vddd}
N 1220 -700 1220 -730 {lab=vddd}
N 60 -320 160 -320 {lab=vssd}
N 160 -320 360 -320 {lab=vssd}
N 360 -320 520 -320 {lab=vssd}
N 520 -320 680 -320 {lab=vssd}
N 680 -320 820 -320 {lab=vssd}
N 820 -320 980 -320 {lab=vssd}
N 980 -320 1220 -320 {lab=vssd}
N 160 -350 160 -320 {lab=vssd}
N 360 -350 360 -320 {lab=vssd}
N 520 -350 520 -320 {lab=vssd}
N 680 -350 680 -320 {lab=vssd}
N 820 -350 820 -320 {lab=vssd}
N 980 -350 980 -320 {lab=vssd}
N 1220 -350 1220 -320 {lab=vssd}
N 160 -380 160 -350 {lab=vssd}
N 360 -380 360 -350 {lab=vssd}
N 520 -380 520 -350 {lab=vssd}
N 680 -380 680 -350 {lab=vssd}
N 820 -380 820 -350 {lab=vssd}
N 980 -380 980 -350 {lab=vssd}
N 1220 -380 1220 -350 {lab=vssd}
N 0 -450 100 -450 {lab=d}
N 100 -700 100 -450 {lab=d}
N 100 -450 100 -380 {lab=d}
N 100 -700 120 -700 {lab=d}
N 100 -380 120 -380 {lab=d}
N 160 -670 160 -450 {lab=db}
N 160 -450 160 -410 {lab=db}
N 160 -450 220 -450 {lab=db}
N 360 -670 360 -655 {lab=n2a}
N 360 -655 360 -640 {lab=n2a}
N 360 -580 360 -565 {lab=n2b}
N 360 -565 360 -550 {lab=n2b}
N 360 -610 400 -610 {lab=vddd}
N 360 -520 400 -520 {lab=vddd}
N 360 -490 360 -470 {lab=en_ref}
N 360 -470 360 -450 {lab=en_ref}
N 360 -450 360 -410 {lab=en_ref}
N 360 -450 520 -450 {lab=en_ref}
N 520 -450 520 -410 {lab=en_ref}
N 520 -450 680 -450 {lab=en_ref}
N 680 -450 680 -410 {lab=en_ref}
N 680 -450 760 -450 {lab=en_ref}
N 760 -700 760 -450 {lab=en_ref}
N 760 -450 760 -380 {lab=en_ref}
N 760 -700 780 -700 {lab=en_ref}
N 760 -380 780 -380 {lab=en_ref}
N 820 -670 820 -530 {lab=ref1}
N 820 -530 820 -450 {lab=ref1}
N 820 -450 820 -410 {lab=ref1}
N 820 -450 920 -450 {lab=ref1}
N 920 -700 920 -450 {lab=ref1}
N 920 -450 920 -380 {lab=ref1}
N 920 -700 940 -700 {lab=ref1}
N 920 -380 940 -380 {lab=ref1}
N 980 -670 980 -530 {lab=ref2}
N 980 -530 980 -450 {lab=ref2}
N 980 -450 980 -410 {lab=ref2}
N 980 -450 1160 -450 {lab=ref2}
N 1160 -700 1160 -450 {lab=ref2}
N 1160 -450 1160 -380 {lab=ref2}
N 1160 -700 1180 -700 {lab=ref2}
N 1160 -380 1180 -380 {lab=ref2}
N 1220 -670 1220 -450 {lab=g_refb}
N 1220 -450 1220 -410 {lab=g_refb}
N 60 -220 360 -220 {lab=vddd}
N 360 -220 820 -220 {lab=vddd}
N 820 -220 1220 -220 {lab=vddd}
N 1220 -220 1380 -220 {lab=vddd}
N 1380 -220 1540 -220 {lab=vddd}
N 360 -190 360 -220 {lab=vddd}
N 820 -190 820 -220 {lab=vddd}
N 1220 -190 1220 -220 {lab=vddd}
N 1380 -190 1380 -220 {lab=vddd}
N 1540 -190 1540 -220 {lab=vddd}
N 360 -160 360 -190 {lab=vddd}
N 820 -160 820 -190 {lab=vddd}
N 1220 -160 1220 -190 {lab=vddd}
N 1380 -160 1380 -190 {lab=vddd}
N 1540 -160 1540 -190 {lab=vddd}
N 60 220 360 220 {lab=vssd}
N 360 220 520 220 {lab=vssd}
N 520 220 680 220 {lab=vssd}
N 680 220 820 220 {lab=vssd}
N 820 220 980 220 {lab=vssd}
N 980 220 1060 220 {lab=vssd}
N 1060 220 1220 220 {lab=vssd}
N 1220 220 1380 220 {lab=vssd}
N 1380 220 1540 220 {lab=vssd}
N 360 190 360 220 {lab=vssd}
N 520 190 520 220 {lab=vssd}
N 680 190 680 220 {lab=vssd}
N 820 190 820 220 {lab=vssd}
N 980 190 980 220 {lab=vssd}
N 1060 130 1060 220 {lab=vssd}
N 1220 190 1220 220 {lab=vssd}
N 1380 190 1380 220 {lab=vssd}
N 1540 190 1540 220 {lab=vssd}
N 360 160 360 190 {lab=vssd}
N 520 160 520 190 {lab=vssd}
N 680 160 680 190 {lab=vssd}
N 820 160 820 190 {lab=vssd}
N 980 160 980 190 {lab=vssd}
N 1220 160 1220 190 {lab=vssd}
N 1380 160 1380 190 {lab=vssd}
N 1540 160 1540 190 {lab=vssd}
N 980 130 1060 130 {lab=vssd}
N 360 -130 360 -115 {lab=n3a}
N 360 -115 360 -100 {lab=n3a}
N 360 -40 360 -25 {lab=n3b}
N 360 -25 360 -10 {lab=n3b}
N 360 -70 400 -70 {lab=vddd}
N 360 20 400 20 {lab=vddd}
N 360 50 360 70 {lab=en_gnd}
N 360 70 360 90 {lab=en_gnd}
N 360 90 360 130 {lab=en_gnd}
N 360 90 520 90 {lab=en_gnd}
N 520 90 520 130 {lab=en_gnd}
N 520 90 680 90 {lab=en_gnd}
N 680 90 680 130 {lab=en_gnd}
N 680 90 760 90 {lab=en_gnd}
N 760 -160 760 90 {lab=en_gnd}
N 760 90 760 160 {lab=en_gnd}
N 760 -160 780 -160 {lab=en_gnd}
N 760 160 780 160 {lab=en_gnd}
N 820 -130 820 0 {lab=dly}
N 820 0 820 90 {lab=dly}
N 820 90 820 130 {lab=dly}
N 820 90 920 90 {lab=dly}
N 920 90 1160 90 {lab=dly}
N 920 90 920 160 {lab=dly}
N 920 160 940 160 {lab=dly}
N 1160 -160 1160 90 {lab=dly}
N 1160 90 1160 160 {lab=dly}
N 1160 -160 1180 -160 {lab=dly}
N 1160 160 1180 160 {lab=dly}
N 1220 -130 1220 0 {lab=gnd1}
N 1220 0 1220 90 {lab=gnd1}
N 1220 90 1220 130 {lab=gnd1}
N 1220 90 1320 90 {lab=gnd1}
N 1320 -160 1320 90 {lab=gnd1}
N 1320 90 1320 160 {lab=gnd1}
N 1320 -160 1340 -160 {lab=gnd1}
N 1320 160 1340 160 {lab=gnd1}
N 1380 -130 1380 0 {lab=gnd2}
N 1380 0 1380 90 {lab=gnd2}
N 1380 90 1380 130 {lab=gnd2}
N 1380 90 1480 90 {lab=gnd2}
N 1480 -160 1480 90 {lab=gnd2}
N 1480 90 1480 160 {lab=gnd2}
N 1480 -160 1500 -160 {lab=gnd2}
N 1480 160 1500 160 {lab=gnd2}
N 1540 -130 1540 90 {lab=g_gnd}
N 1540 90 1540 130 {lab=g_gnd}
N 60 320 160 320 {lab=vddd}
N 160 320 480 320 {lab=vddd}
N 480 320 640 320 {lab=vddd}
N 160 350 160 320 {lab=vddd}
N 480 350 480 320 {lab=vddd}
N 640 350 640 320 {lab=vddd}
N 160 380 160 350 {lab=vddd}
N 480 380 480 350 {lab=vddd}
N 640 380 640 350 {lab=vddd}
N 0 640 160 640 {lab=vssd}
N 160 640 480 640 {lab=vssd}
N 480 640 640 640 {lab=vssd}
N 160 610 160 640 {lab=vssd}
N 480 610 480 640 {lab=vssd}
N 640 610 640 640 {lab=vssd}
N 160 580 160 610 {lab=vssd}
N 480 580 480 610 {lab=vssd}
N 640 580 640 610 {lab=vssd}
N 60 480 100 480 {lab=g_refb}
N 100 380 100 480 {lab=g_refb}
N 100 480 100 580 {lab=g_refb}
N 100 380 120 380 {lab=g_refb}
N 100 580 120 580 {lab=g_refb}
N 160 410 160 480 {lab=fref}
N 160 480 160 550 {lab=fref}
N 160 480 220 480 {lab=fref}
N 380 480 420 480 {lab=g_gnd}
N 420 380 420 480 {lab=g_gnd}
N 420 480 420 580 {lab=g_gnd}
N 420 380 440 380 {lab=g_gnd}
N 420 580 440 580 {lab=g_gnd}
N 480 410 480 445 {lab=fg1}
N 480 445 480 480 {lab=fg1}
N 480 480 480 550 {lab=fg1}
N 480 480 580 480 {lab=fg1}
N 580 380 580 480 {lab=fg1}
N 580 480 580 580 {lab=fg1}
N 580 380 600 380 {lab=fg1}
N 580 580 600 580 {lab=fg1}
N 640 410 640 480 {lab=fgnd}
N 640 480 640 550 {lab=fgnd}
N 640 480 700 480 {lab=fgnd}
N 1220 -450 2020 -450 {lab=g_refb}
N 2020 -450 2020 -540 {lab=g_refb}
N 2020 -540 2020 -640 {lab=g_refb}
N 2020 -640 2060 -640 {lab=g_refb}
N 2100 -670 2100 -820 {lab=vref}
N 2100 -640 2140 -640 {lab=vddd}
N 2100 -610 2100 -160 {lab=bot}
N 2100 -160 2100 170 {lab=bot}
N 2100 -160 2260 -160 {lab=bot}
N 1700 -130 1700 -160 {lab=bot}
N 1940 -130 1940 -160 {lab=bot}
N 1700 -160 1940 -160 {lab=bot}
N 1940 -160 2100 -160 {lab=bot}
N 1700 -70 1700 -40 {lab=vin}
N 1940 -70 1940 -40 {lab=vin}
N 1700 -40 1820 -40 {lab=vin}
N 1820 -40 1940 -40 {lab=vin}
N 1820 -40 1820 0 {lab=vin}
N 1700 -100 1760 -100 {lab=vssa}
N 1940 -100 1880 -100 {lab=vddd}
N 1540 90 2020 90 {lab=g_gnd}
N 2020 90 2020 150 {lab=g_gnd}
N 2020 150 2020 200 {lab=g_gnd}
N 2020 200 2060 200 {lab=g_gnd}
N 2100 200 2140 200 {lab=vssa}
N 2100 230 2100 250 {lab=gsrc}
N 2100 250 2100 270 {lab=gsrc}
N 2080 300 2060 300 {lab=vssa}
N 2100 330 2100 440 {lab=vssa}
C {devices/lab_pin.sym} 60 -320 0 0 {name=l1 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 60 -220 0 0 {name=l2 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 60 220 0 0 {name=l3 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 60 320 0 0 {name=l4 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 140 -700 0 0 {name=M1p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 140 -380 0 0 {name=M1n
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l5 sig_type=std_logic lab=db}
C {sky130_fd_pr/pfet_01v8.sym} 340 -700 0 0 {name=M2pa
L=0.15
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l6 sig_type=std_logic lab=holdb}
C {sky130_fd_pr/pfet_01v8.sym} 340 -610 0 0 {name=M2pb
L=0.15
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -610 0 0 {name=l7 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 400 -610 0 1 {name=l8 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 340 -520 0 0 {name=M2pc
L=0.15
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l9 sig_type=std_logic lab=fgnd}
C {devices/lab_pin.sym} 400 -520 0 1 {name=l10 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 360 -470 0 1 {name=l11 sig_type=std_logic lab=en_ref}
C {sky130_fd_pr/nfet_01v8.sym} 340 -380 0 0 {name=M2na
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l12 sig_type=std_logic lab=holdb}
C {sky130_fd_pr/nfet_01v8.sym} 500 -380 0 0 {name=M2nb
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -380 0 0 {name=l13 sig_type=std_logic lab=db}
C {sky130_fd_pr/nfet_01v8.sym} 660 -380 0 0 {name=M2nc
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -380 0 0 {name=l14 sig_type=std_logic lab=fgnd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=M4p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 -380 0 0 {name=M4n
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 960 -700 0 0 {name=M5p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=b
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 960 -380 0 0 {name=M5n
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=b
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -700 0 0 {name=M6p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=s
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -380 0 0 {name=M6n
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=s
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -540 0 0 {name=l15 sig_type=std_logic lab=g_refb}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -640 0 0 {name=MSr
L=0.15
W=6.3
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=s
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -640 0 1 {name=l16 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -100 0 0 {name=MSin
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=s
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1660 -100 0 0 {name=l17 sig_type=std_logic lab=g_in}
C {devices/lab_pin.sym} 1760 -100 0 1 {name=l18 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1960 -100 2 0 {name=MSip
L=0.35
W=3.36
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=s
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1980 -100 0 1 {name=l19 sig_type=std_logic lab=g_inb}
C {devices/lab_pin.sym} 1880 -100 0 0 {name=l20 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 200 0 0 {name=MSg
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=s
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l21 sig_type=std_logic lab=g_gnd}
C {devices/lab_pin.sym} 2140 200 0 1 {name=l22 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l23 sig_type=std_logic lab=gsrc}
C {sky130_fd_pr/res_high_po.sym} 2100 300 0 0 {name=RSg
W=0.35
L=25
model=res_high_po
spiceprefix=X
mult=s}
C {devices/lab_pin.sym} 2060 300 0 0 {name=l24 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 340 -160 0 0 {name=M3pa
L=0.15
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -160 0 0 {name=l25 sig_type=std_logic lab=holdb}
C {sky130_fd_pr/pfet_01v8.sym} 340 -70 0 0 {name=M3pb
L=0.15
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -70 0 0 {name=l26 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l27 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8.sym} 340 20 0 0 {name=M3pc
L=0.15
W=1.26
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 20 0 0 {name=l28 sig_type=std_logic lab=fref}
C {devices/lab_pin.sym} 400 20 0 1 {name=l29 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 360 70 0 1 {name=l30 sig_type=std_logic lab=en_gnd}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=M3na
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 160 0 0 {name=l31 sig_type=std_logic lab=holdb}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=M3nb
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 160 0 0 {name=l32 sig_type=std_logic lab=d}
C {sky130_fd_pr/nfet_01v8.sym} 660 160 0 0 {name=M3nc
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 160 0 0 {name=l33 sig_type=std_logic lab=fref}
C {sky130_fd_pr/pfet_01v8.sym} 800 -160 0 0 {name=M7p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=M7n
L=4
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 0 0 1 {name=l34 sig_type=std_logic lab=dly}
C {sky130_fd_pr/nfet_01v8.sym} 960 160 0 0 {name=MCd
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -160 0 0 {name=M8p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M8n
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -160 0 0 {name=M9p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=b
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1360 160 0 0 {name=M9n
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=b
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -160 0 0 {name=M10p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=s
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1520 160 0 0 {name=M10n
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=s
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 60 480 0 0 {name=l35 sig_type=std_logic lab=g_refb}
C {sky130_fd_pr/pfet_01v8.sym} 140 380 0 0 {name=M11p
L=1
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 140 580 0 0 {name=M11n
L=1
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 480 0 1 {name=l36 sig_type=std_logic lab=fref}
C {devices/lab_pin.sym} 380 480 0 0 {name=l37 sig_type=std_logic lab=g_gnd}
C {sky130_fd_pr/pfet_01v8.sym} 460 380 0 0 {name=M12p
L=2
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 580 0 0 {name=M12n
L=2
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 620 380 0 0 {name=M13p
L=1
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 620 580 0 0 {name=M13n
L=1
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 480 0 1 {name=l38 sig_type=std_logic lab=fgnd}
C {devices/lab_pin.sym} 360 -655 0 0 {name=l39 sig_type=std_logic lab=n2a}
C {devices/lab_pin.sym} 360 -565 0 0 {name=l40 sig_type=std_logic lab=n2b}
C {devices/lab_pin.sym} 360 -115 0 0 {name=l41 sig_type=std_logic lab=n3a}
C {devices/lab_pin.sym} 360 -25 0 0 {name=l42 sig_type=std_logic lab=n3b}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l43 sig_type=std_logic lab=ref1}
C {devices/lab_pin.sym} 980 -530 0 1 {name=l44 sig_type=std_logic lab=ref2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l45 sig_type=std_logic lab=gnd1}
C {devices/lab_pin.sym} 1380 0 0 1 {name=l46 sig_type=std_logic lab=gnd2}
C {devices/lab_pin.sym} 480 445 0 1 {name=l47 sig_type=std_logic lab=fg1}
