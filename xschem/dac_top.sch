v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* top-plate switch to vcm, nmos sized for leakage, with its vddd driver} 0 -320 0 0 0.4 0.4 {}
T {smpt buffer,
minimum} 60 140 0 0 0.2 0.2 {}
T {driver 1.68/0.84: the
switch gate is about 20 fF} 240 140 0 0 0.2 0.2 {}
T {switch 5/0.5: l = 0.5 keeps the off leak near 5 nA
at ff 125 C with the plate at -0.14 V (0.1 mV a
trial); w = 5 gives about 0.9 kohm at vcm, so
tau is 2.4 ns on 2.7 pF} 560 90 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -50 0 0 {name=p1 lab=smpt}
C {devices/iopin.sym} 760 -140 0 0 {name=p2 lab=top}
C {devices/iopin.sym} 760 60 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} 0 -200 2 0 {name=p4 lab=vddd}
C {devices/iopin.sym} 0 100 2 0 {name=p5 lab=vssd}
C {devices/iopin.sym} 0 180 2 0 {name=p6 lab=vssa}
N 0 -200 140 -200 {lab=vddd}
N 140 -200 320 -200 {lab=vddd}
N 140 -200 140 -170 {lab=vddd}
N 140 -170 140 -140 {lab=vddd}
N 320 -200 320 -170 {lab=vddd}
N 320 -170 320 -140 {lab=vddd}
N 0 100 140 100 {lab=vssd}
N 140 100 320 100 {lab=vssd}
N 140 70 140 100 {lab=vssd}
N 140 40 140 70 {lab=vssd}
N 320 70 320 100 {lab=vssd}
N 320 40 320 70 {lab=vssd}
N 0 -50 80 -50 {lab=smpt}
N 80 -140 80 -50 {lab=smpt}
N 80 -50 80 40 {lab=smpt}
N 80 -140 100 -140 {lab=smpt}
N 80 40 100 40 {lab=smpt}
N 140 -110 140 -80 {lab=smptb}
N 140 -80 140 -50 {lab=smptb}
N 140 -50 140 10 {lab=smptb}
N 140 -50 260 -50 {lab=smptb}
N 260 -140 260 -50 {lab=smptb}
N 260 -50 260 40 {lab=smptb}
N 260 -140 280 -140 {lab=smptb}
N 260 40 280 40 {lab=smptb}
N 320 -110 320 -80 {lab=g_t}
N 320 -80 320 -50 {lab=g_t}
N 320 -50 320 10 {lab=g_t}
N 320 -50 540 -50 {lab=g_t}
N 580 -80 580 -140 {lab=top}
N 580 -140 760 -140 {lab=top}
N 580 -20 580 60 {lab=vcm}
N 580 60 760 60 {lab=vcm}
N 580 -50 680 -50 {lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 120 -140 0 0 {name=M1p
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
C {sky130_fd_pr/nfet_01v8.sym} 120 40 0 0 {name=M1n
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -140 0 0 {name=M2p
L=0.15
W=1.68
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=M2n
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 -50 0 0 {name=MS
L=0.5
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 140 -80 0 1 {name=l1 sig_type=std_logic lab=smptb}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l2 sig_type=std_logic lab=g_t}
C {devices/lab_pin.sym} 680 -50 0 1 {name=l3 sig_type=std_logic lab=vssa}
