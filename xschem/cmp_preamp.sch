v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* pmos-input differential preamplifier, diode nmos loads with cross-coupled nmos sinks, pmos tail mirrored x4 from ib_pre, power-down} 0 -760 0 0 0.4 0.4 {}
T {pd inverter} 20 -640 0 0 0.2 0.2 {}
T {pd pulls the mirror
gate to vdda} 200 -640 0 0 0.2 0.2 {}
T {tail mirror diode,
ib_pre is sunk
by the bias} 350 -660 0 0 0.2 0.2 {}
T {tail x4, 20 uA: vsd 0.21 V
left at ss -40 C, cm 0.6} 480 -640 0 0 0.2 0.2 {}
T {pair 40/1.5 lvt: wide for gm/id
and matching, l 1.5 for low gds
at cm 0.2 hot, well on vdda
lifts the source there} 380 -285 0 0 0.2 0.2 {}
T {diode load: 14 units of 0.42/0.5,
small units for the output pole
(2.8 ns at tt, 3.7 ns at ss),
w/l 0.84 a unit keeps vgs low,
so the pair stays saturated at
cm 0.2, ff 125 C, vdda 1.62 V} 160 130 0 0 0.2 0.2 {}
T {sink, gate on the other
output: takes 11/25 of the
current and cancels part of
the diode gm, r = 11/14 sets
a = (gm/id ratio)(1+r)/(1-r)} 380 130 0 0 0.2 0.2 {}
T {sink, as mn3} 600 130 0 0 0.2 0.2 {}
T {diode load, as mn1} 740 130 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -560 2 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 0 100 2 0 {name=p2 lab=vssa}
C {devices/ipin.sym} 0 -250 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 0 -160 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} 0 -340 2 0 {name=p5 lab=ib_pre}
C {devices/ipin.sym} 0 -445 0 0 {name=p6 lab=pd}
C {devices/opin.sym} 900 -190 0 0 {name=p7 lab=outp}
C {devices/opin.sym} 900 -150 0 0 {name=p8 lab=outn}
N 0 -560 120 -560 {lab=vdda}
N 120 -560 260 -560 {lab=vdda}
N 260 -560 410 -560 {lab=vdda}
N 410 -560 520 -560 {lab=vdda}
N 120 -520 120 -560 {lab=vdda}
N 260 -520 260 -560 {lab=vdda}
N 410 -520 410 -560 {lab=vdda}
N 520 -520 520 -560 {lab=vdda}
N 120 -490 120 -520 {lab=vdda}
N 260 -490 260 -520 {lab=vdda}
N 410 -490 410 -520 {lab=vdda}
N 520 -490 520 -520 {lab=vdda}
N 0 -445 60 -445 {lab=pd}
N 80 -490 60 -490 {lab=pd}
N 60 -490 60 -445 {lab=pd}
N 60 -445 60 -400 {lab=pd}
N 60 -400 80 -400 {lab=pd}
N 120 -460 120 -445 {lab=pdb}
N 120 -445 120 -430 {lab=pdb}
N 120 -445 160 -445 {lab=pdb}
N 160 -445 160 -490 {lab=pdb}
N 160 -490 220 -490 {lab=pdb}
N 120 -400 120 -370 {lab=vssa}
N 260 -460 260 -430 {lab=ib_pre}
N 260 -430 410 -430 {lab=ib_pre}
N 410 -460 410 -430 {lab=ib_pre}
N 410 -430 470 -430 {lab=ib_pre}
N 470 -430 470 -490 {lab=ib_pre}
N 450 -490 470 -490 {lab=ib_pre}
N 470 -490 480 -490 {lab=ib_pre}
N 260 -430 260 -340 {lab=ib_pre}
N 0 -340 260 -340 {lab=ib_pre}
N 520 -460 520 -380 {lab=tail}
N 520 -380 520 -300 {lab=tail}
N 280 -300 520 -300 {lab=tail}
N 520 -300 760 -300 {lab=tail}
N 280 -300 280 -280 {lab=tail}
N 760 -300 760 -280 {lab=tail}
N 0 -250 240 -250 {lab=inp}
N 280 -250 320 -250 {lab=vdda}
N 760 -250 720 -250 {lab=vdda}
N 280 -220 280 -150 {lab=outn}
N 280 -150 280 -120 {lab=outn}
N 280 -120 280 -60 {lab=outn}
N 280 -60 280 -30 {lab=outn}
N 760 -220 760 -190 {lab=outp}
N 760 -190 760 -90 {lab=outp}
N 760 -90 760 -60 {lab=outp}
N 760 -60 760 -30 {lab=outp}
N 280 -150 900 -150 {lab=outn}
N 760 -190 900 -190 {lab=outp}
N 240 0 240 -60 {lab=outn}
N 240 -60 280 -60 {lab=outn}
N 460 -30 460 -60 {lab=outn}
N 460 -60 280 -60 {lab=outn}
N 500 0 500 -90 {lab=outp}
N 500 -90 760 -90 {lab=outp}
N 580 -30 580 -60 {lab=outp}
N 580 -60 760 -60 {lab=outp}
N 540 0 540 -120 {lab=outn}
N 540 -120 280 -120 {lab=outn}
N 800 0 800 -60 {lab=outp}
N 800 -60 760 -60 {lab=outp}
N 280 0 280 30 {lab=vssa}
N 460 0 460 30 {lab=vssa}
N 580 0 580 30 {lab=vssa}
N 760 0 760 30 {lab=vssa}
N 280 30 280 100 {lab=vssa}
N 460 30 460 100 {lab=vssa}
N 580 30 580 100 {lab=vssa}
N 760 30 760 100 {lab=vssa}
N 0 100 280 100 {lab=vssa}
N 280 100 460 100 {lab=vssa}
N 460 100 580 100 {lab=vssa}
N 580 100 760 100 {lab=vssa}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 260 -250 0 0 {name=MP1
L=1.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -250 0 1 {name=MP2
L=1.5
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l2 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 800 -250 0 1 {name=l3 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 0 0 0 {name=MN1
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=14
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 0 0 1 {name=MN2
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=14
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 1 {name=MN3
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=11
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=MN4
L=0.5
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=11
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 430 -490 0 1 {name=MP3
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 500 -490 0 0 {name=MP4
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l4 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 240 -490 0 0 {name=MP6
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -490 0 0 {name=MP7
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -400 0 0 {name=MN7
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
C {devices/lab_pin.sym} 120 -370 0 0 {name=l5 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 160 -445 0 1 {name=l6 sig_type=std_logic lab=pdb}
