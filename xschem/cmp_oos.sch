v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* output offset storage: mim coupling caps with transmission-gate auto-zero to vlcm} 0 -400 0 0 0.4 0.4 {}
T {cc 9 x 9: top plate on the latch side,
beta >= 0.85 against the latch input} 110 -250 0 0 0.2 0.2 {}
T {cc, as ccp} 110 215 0 0 0.2 0.2 {}
T {lvt az switch: 26 kohm
at ss -40 C 1.62 V (tau 7 ns),
so the kick of cycle 14
is gone before az opens} 90 -80 0 0 0.2 0.2 {}
T {pmos lvt at its minimum l: both off
by 0.5 V at mid-rail, hold leak
in pA at ff 125 C} 690 -150 0 0 0.2 0.2 {}
T {as mn1} 200 90 0 0 0.2 0.2 {}
T {as mp1} 690 90 0 0 0.2 0.2 {}
C {devices/iopin.sym} 40 -340 0 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 40 380 0 0 {name=p2 lab=vssa}
C {devices/ipin.sym} 40 -200 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} 40 200 0 0 {name=p4 lab=outn}
C {devices/opin.sym} 800 -200 0 0 {name=p5 lab=lp}
C {devices/opin.sym} 800 200 0 0 {name=p6 lab=ln}
C {devices/iopin.sym} 40 0 2 0 {name=p7 lab=vlcm}
C {devices/ipin.sym} 40 300 0 0 {name=p8 lab=az}
C {devices/ipin.sym} 40 340 0 0 {name=p9 lab=azb}
N 40 -200 170 -200 {lab=outp}
N 230 -200 360 -200 {lab=lp}
N 360 -200 600 -200 {lab=lp}
N 600 -200 800 -200 {lab=lp}
N 40 200 170 200 {lab=outn}
N 230 200 360 200 {lab=ln}
N 360 200 600 200 {lab=ln}
N 600 200 800 200 {lab=ln}
N 360 -200 360 -130 {lab=lp}
N 600 -200 600 -130 {lab=lp}
N 360 130 360 200 {lab=ln}
N 600 130 600 200 {lab=ln}
N 360 -70 360 0 {lab=vlcm}
N 600 -70 600 0 {lab=vlcm}
N 360 0 360 70 {lab=vlcm}
N 600 0 600 70 {lab=vlcm}
N 40 0 360 0 {lab=vlcm}
N 360 0 600 0 {lab=vlcm}
N 360 -100 400 -100 {lab=vssa}
N 600 -100 560 -100 {lab=vdda}
N 360 100 400 100 {lab=vssa}
N 600 100 560 100 {lab=vdda}
C {cap_mim_m3_1_mult.sym} 200 -200 1 0 {name=CCP model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {cap_mim_m3_1_mult.sym} 200 200 1 0 {name=CCN model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 -100 0 0 {name=MN1
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -100 0 0 {name=l1 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 400 -100 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 -100 2 0 {name=MP1
L=0.35
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l3 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 100 2 1 {name=MN2
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 100 0 0 {name=l5 sig_type=std_logic lab=az}
C {devices/lab_pin.sym} 400 100 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 620 100 0 1 {name=MP2
L=0.35
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 640 100 0 1 {name=l7 sig_type=std_logic lab=azb}
C {devices/lab_pin.sym} 560 100 0 0 {name=l8 sig_type=std_logic lab=vdda}
