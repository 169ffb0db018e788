v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* clear of the preamplifier outputs: series nmos pairs across op and on, closed from the latch decision to the next precharge, with inverter drivers for their gate lines} 0 -640 0 0 0.4 0.4 {}
T {drivers 0.42/0.15, the least
load on sm and sp: the latch
delay rises about 20 ps a fF
there, and 60 ps a fF on ym
and yp, so neither is taken
down the core itself} 60 -600 0 0 0.2 0.2 {}
T {gate lines of 100 to 130 um
(15 to 23 fF) down to the loads
row beside op and on} 380 -600 0 0 0.2 0.2 {}
T {ymc and ypc follow ym and yp,
smc and spc follow sm and sp,
one and two stages later} 60 300 0 0 0.2 0.2 {}
T {series pair 1/0.15: closes only once the latch
has decided (smc high with ypc still high), so
a partial rise of both s nodes during
regeneration can't close it; opens when the
clock falls and the latch precharges. 1 um
leaves 7 to 20 mV on op - on at ss where
0.42 um left 33 to 70 mV} 620 -600 0 0 0.2 0.2 {}
T {pair as mn5, gated
by spc and ymc} 960 -240 0 0 0.2 0.2 {}
N 100 -460 200 -460 {lab=vdda}
N 200 -460 360 -460 {lab=vdda}
N 100 -140 200 -140 {lab=vssa}
N 200 -140 360 -140 {lab=vssa}
N 200 -430 200 -460 {lab=vdda}
N 200 -400 200 -430 {lab=vdda}
N 200 -170 200 -140 {lab=vssa}
N 360 -430 360 -460 {lab=vdda}
N 360 -400 360 -430 {lab=vdda}
N 360 -170 360 -140 {lab=vssa}
N 0 -300 160 -300 {lab=sm}
N 160 -400 160 -300 {lab=sm}
N 160 -300 160 -200 {lab=sm}
N 200 -370 200 -300 {lab=ymc}
N 200 -300 200 -230 {lab=ymc}
N 200 -300 260 -300 {lab=ymc}
N 260 -300 320 -300 {lab=ymc}
N 320 -400 320 -300 {lab=ymc}
N 320 -300 320 -200 {lab=ymc}
N 360 -370 360 -300 {lab=smc}
N 360 -300 360 -230 {lab=smc}
N 360 -300 440 -300 {lab=smc}
N 100 -40 200 -40 {lab=vdda}
N 200 -40 360 -40 {lab=vdda}
N 100 280 200 280 {lab=vssa}
N 200 280 360 280 {lab=vssa}
N 200 -10 200 -40 {lab=vdda}
N 200 20 200 -10 {lab=vdda}
N 200 250 200 280 {lab=vssa}
N 360 -10 360 -40 {lab=vdda}
N 360 20 360 -10 {lab=vdda}
N 360 250 360 280 {lab=vssa}
N 0 120 160 120 {lab=sp}
N 160 20 160 120 {lab=sp}
N 160 120 160 220 {lab=sp}
N 200 50 200 120 {lab=ypc}
N 200 120 200 190 {lab=ypc}
N 200 120 260 120 {lab=ypc}
N 260 120 320 120 {lab=ypc}
N 320 20 320 120 {lab=ypc}
N 320 120 320 220 {lab=ypc}
N 360 50 360 120 {lab=spc}
N 360 120 360 190 {lab=spc}
N 360 120 440 120 {lab=spc}
N 700 -380 900 -380 {lab=op}
N 900 -380 1040 -380 {lab=op}
N 700 -330 700 -380 {lab=op}
N 900 -330 900 -380 {lab=op}
N 700 -270 700 -200 {lab=midm}
N 700 -200 700 -130 {lab=midm}
N 900 -270 900 -200 {lab=midp}
N 900 -200 900 -130 {lab=midp}
N 700 -70 700 0 {lab=on}
N 900 -70 900 0 {lab=on}
N 700 0 900 0 {lab=on}
N 900 0 1040 0 {lab=on}
C {devices/iopin.sym} 100 -460 2 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 100 -140 2 0 {name=p2 lab=vssa}
C {devices/ipin.sym} 0 -300 0 0 {name=p3 lab=sm}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=sp}
C {devices/iopin.sym} 1040 -380 0 0 {name=p5 lab=op}
C {devices/iopin.sym} 1040 0 0 0 {name=p6 lab=on}
C {sky130_fd_pr/pfet_01v8.sym} 180 -400 0 0 {name=MP1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 -200 0 0 {name=MN1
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -400 0 0 {name=MP2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 340 -200 0 0 {name=MN2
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
C {sky130_fd_pr/pfet_01v8.sym} 180 20 0 0 {name=MP3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 220 0 0 {name=MN3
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
C {sky130_fd_pr/pfet_01v8.sym} 340 20 0 0 {name=MP4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 340 220 0 0 {name=MN4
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
C {sky130_fd_pr/nfet_01v8.sym} 680 -300 0 0 {name=MN5
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 -100 0 0 {name=MN6
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 920 -300 0 1 {name=MN7
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 920 -100 0 1 {name=MN8
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -40 0 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 100 280 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 360 -200 0 1 {name=l4 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 200 220 0 1 {name=l5 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 360 220 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 260 -300 0 1 {name=l7 sig_type=std_logic lab=ymc}
C {devices/lab_pin.sym} 440 -300 0 1 {name=l8 sig_type=std_logic lab=smc}
C {devices/lab_pin.sym} 260 120 0 1 {name=l9 sig_type=std_logic lab=ypc}
C {devices/lab_pin.sym} 440 120 0 1 {name=l10 sig_type=std_logic lab=spc}
C {devices/lab_pin.sym} 700 -300 0 1 {name=l11 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 700 -100 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 900 -300 0 0 {name=l13 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 900 -100 0 0 {name=l14 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l15 sig_type=std_logic lab=smc}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l16 sig_type=std_logic lab=ypc}
C {devices/lab_pin.sym} 940 -300 0 1 {name=l17 sig_type=std_logic lab=ymc}
C {devices/lab_pin.sym} 940 -100 0 1 {name=l18 sig_type=std_logic lab=spc}
C {devices/lab_pin.sym} 700 -200 0 1 {name=l19 sig_type=std_logic lab=midm}
C {devices/lab_pin.sym} 900 -200 0 0 {name=l20 sig_type=std_logic lab=midp}
