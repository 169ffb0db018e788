v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* weak-inversion beta multiplier (nmos 1:8, res_high_po, pmos mirror) with zero-static start-up, power-down and a vlcm diode} 0 -840 0 0 0.4 0.4 {}
T {i = n ut ln 8 / r1, about 1.1 uA a branch at tt,
so it spreads only as t/r (x0.65 to x1.5)} 1100 -780 0 0 0.25 0.25 {}
T {pd inverter, l 0.5
for low leakage} 40 -380 0 0 0.2 0.2 {}
T {sense 0.42/4: about a tenth of the
branch current into cs; weak, so n1
is up before injection stops} 260 -720 0 0 0.2 0.2 {}
T {pd re-arms s low; nothing
flows, msa is off in pd} 160 200 0 0 0.2 0.2 {}
T {cs 8 x 8, about 130 fF: s starts
low at power-up and sets how
long the injector pulls} 340 200 0 0 0.2 0.2 {}
T {inj = nor(s, pd):
pd holds inj low} 560 -270 0 0 0.2 0.2 {}
T {injector 0.42/8: long,
so its pull on pg
stays weak} 920 -120 0 0 0.2 0.2 {}
T {series pd switch:
opens the injector} 840 200 0 0 0.2 0.2 {}
T {pd: pg to vdda} 980 -720 0 0 0.2 0.2 {}
T {mirror 2/2: l 2 for output
resistance, vov about 0.2 V} 1220 -480 0 0 0.2 0.2 {}
T {1:8 pair, unit 7.5/0.5: gm/id
about 23 /V at 1.1 uA, weak to
moderate inversion; m2 is 8 units,
so n ut ln 8 (about 72 mV)
lies across r1} 1220 -260 0 0 0.2 0.2 {}
T {r1 63 kohm (0.35 x 63 um,
300 ohm/sq): i = 1.1 uA} 1230 200 0 0 0.2 0.2 {}
T {pd: n1 to vssa} 1440 200 0 0 0.2 0.2 {}
T {vlcm branch:
1.1 uA, as mp1} 1620 -720 0 0 0.2 0.2 {}
T {long diode 0.5/3.5: its vt fall
and overdrive rise with t and
corner cancel, 0.82 to 0.83 V
over tt, ss and ff} 1560 200 0 0 0.2 0.2 {}
T {cv 20 x 20, about 0.8 pF:
holds vlcm against the
auto-zero kicks} 1750 -20 0 0 0.2 0.2 {}
T {4 units of m1, plus dibl
at its higher vds: sinks 5 uA} 1820 200 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -640 2 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 0 180 2 0 {name=p2 lab=vssa}
C {devices/ipin.sym} 0 -520 0 0 {name=p3 lab=pd}
C {devices/iopin.sym} 2000 -100 0 0 {name=p4 lab=ib_pre}
C {devices/opin.sym} 2000 -200 0 0 {name=p5 lab=vlcm}
N 0 -640 160 -640 {lab=vdda}
N 160 -640 380 -640 {lab=vdda}
N 380 -640 520 -640 {lab=vdda}
N 520 -640 1020 -640 {lab=vdda}
N 1020 -640 1200 -640 {lab=vdda}
N 1200 -640 1360 -640 {lab=vdda}
N 1360 -640 1640 -640 {lab=vdda}
N 160 -610 160 -640 {lab=vdda}
N 380 -610 380 -640 {lab=vdda}
N 520 -610 520 -640 {lab=vdda}
N 1020 -610 1020 -640 {lab=vdda}
N 1200 -610 1200 -640 {lab=vdda}
N 1360 -610 1360 -640 {lab=vdda}
N 1640 -610 1640 -640 {lab=vdda}
N 160 -580 160 -610 {lab=vdda}
N 380 -580 380 -610 {lab=vdda}
N 520 -580 520 -610 {lab=vdda}
N 1020 -580 1020 -610 {lab=vdda}
N 1200 -580 1200 -610 {lab=vdda}
N 1360 -580 1360 -610 {lab=vdda}
N 1640 -580 1640 -610 {lab=vdda}
N 0 180 260 180 {lab=vssa}
N 260 180 380 180 {lab=vssa}
N 380 180 900 180 {lab=vssa}
N 900 180 1100 180 {lab=vssa}
N 1100 180 1200 180 {lab=vssa}
N 1200 180 1360 180 {lab=vssa}
N 1360 180 1480 180 {lab=vssa}
N 1480 180 1640 180 {lab=vssa}
N 1640 180 1740 180 {lab=vssa}
N 1740 180 1900 180 {lab=vssa}
N 260 130 260 180 {lab=vssa}
N 380 130 380 180 {lab=vssa}
N 900 130 900 180 {lab=vssa}
N 1200 130 1200 180 {lab=vssa}
N 1360 30 1360 180 {lab=vssa}
N 1480 130 1480 180 {lab=vssa}
N 1640 130 1640 180 {lab=vssa}
N 1740 130 1740 180 {lab=vssa}
N 1900 130 1900 180 {lab=vssa}
N 260 100 260 130 {lab=vssa}
N 900 100 900 130 {lab=vssa}
N 1360 0 1360 30 {lab=vssa}
N 1480 100 1480 130 {lab=vssa}
N 1640 100 1640 130 {lab=vssa}
N 1900 100 1900 130 {lab=vssa}
N 1200 0 1100 0 {lab=vssa}
N 1100 0 1100 100 {lab=vssa}
N 1180 100 1100 100 {lab=vssa}
N 1100 100 1100 180 {lab=vssa}
N 0 -520 100 -520 {lab=pd}
N 100 -580 100 -520 {lab=pd}
N 100 -580 120 -580 {lab=pd}
N 100 -520 100 -460 {lab=pd}
N 100 -460 120 -460 {lab=pd}
N 160 -550 160 -520 {lab=pdb}
N 160 -520 160 -490 {lab=pdb}
N 160 -520 200 -520 {lab=pdb}
N 160 -460 160 -430 {lab=vssa}
N 160 -430 160 -400 {lab=vssa}
N 380 -550 380 -420 {lab=s}
N 380 -420 380 -200 {lab=s}
N 380 -200 380 40 {lab=s}
N 380 40 380 70 {lab=s}
N 260 70 260 40 {lab=s}
N 260 40 380 40 {lab=s}
N 380 -420 460 -420 {lab=s}
N 460 -480 460 -420 {lab=s}
N 460 -480 480 -480 {lab=s}
N 460 -420 460 -360 {lab=s}
N 460 -360 480 -360 {lab=s}
N 520 -550 520 -530 {lab=nx}
N 520 -530 520 -510 {lab=nx}
N 520 -480 560 -480 {lab=vdda}
N 520 -450 520 -420 {lab=inj}
N 520 -420 520 -390 {lab=inj}
N 520 -420 740 -420 {lab=inj}
N 740 -420 740 -390 {lab=inj}
N 740 -420 840 -420 {lab=inj}
N 840 -420 840 -200 {lab=inj}
N 840 -200 840 0 {lab=inj}
N 840 0 860 0 {lab=inj}
N 520 -360 520 -330 {lab=vssa}
N 740 -360 740 -330 {lab=vssa}
N 520 -330 520 -300 {lab=vssa}
N 520 -300 740 -300 {lab=vssa}
N 740 -300 740 -330 {lab=vssa}
N 900 -30 900 -520 {lab=pg}
N 900 -520 1020 -520 {lab=pg}
N 1020 -550 1020 -520 {lab=pg}
N 1020 -520 1200 -520 {lab=pg}
N 1200 -550 1200 -520 {lab=pg}
N 1200 -520 1200 -300 {lab=pg}
N 1200 -300 1200 -30 {lab=pg}
N 1200 -520 1280 -520 {lab=pg}
N 1280 -520 1280 -580 {lab=pg}
N 1240 -580 1280 -580 {lab=pg}
N 1280 -580 1320 -580 {lab=pg}
N 900 0 940 0 {lab=vssa}
N 900 30 900 50 {lab=xi}
N 900 50 900 70 {lab=xi}
N 1200 30 1200 50 {lab=nr}
N 1200 50 1200 70 {lab=nr}
N 1360 -550 1360 -300 {lab=n1}
N 1360 -300 1360 -60 {lab=n1}
N 1360 -60 1360 -30 {lab=n1}
N 1280 -60 1360 -60 {lab=n1}
N 1280 -60 1280 0 {lab=n1}
N 1240 0 1280 0 {lab=n1}
N 1280 0 1320 0 {lab=n1}
N 1360 -60 1480 -60 {lab=n1}
N 1480 -60 1480 70 {lab=n1}
N 1640 -550 1640 -200 {lab=vlcm}
N 1640 -200 1640 40 {lab=vlcm}
N 1640 40 1640 70 {lab=vlcm}
N 1640 40 1580 40 {lab=vlcm}
N 1580 40 1580 100 {lab=vlcm}
N 1580 100 1600 100 {lab=vlcm}
N 1640 -200 1740 -200 {lab=vlcm}
N 1740 -200 1740 70 {lab=vlcm}
N 1740 -200 2000 -200 {lab=vlcm}
N 1900 70 1900 -100 {lab=ib_pre}
N 1900 -100 2000 -100 {lab=ib_pre}
C {sky130_fd_pr/pfet_01v8.sym} 140 -580 0 0 {name=MPI
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 140 -460 0 0 {name=MNI
L=0.5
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
C {devices/lab_pin.sym} 160 -400 0 0 {name=l1 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 200 -520 0 1 {name=l2 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 360 -580 0 0 {name=MSA
L=4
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
C {devices/lab_pin.sym} 340 -580 0 0 {name=l3 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l4 sig_type=std_logic lab=s}
C {cap_mim_m3_1_mult.sym} 380 100 0 0 {name=CS model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 240 100 0 0 {name=MR
L=0.5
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
C {devices/lab_pin.sym} 220 100 0 0 {name=l5 sig_type=std_logic lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 500 -580 0 0 {name=MNP1
L=0.5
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
C {devices/lab_pin.sym} 480 -580 0 0 {name=l6 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 520 -530 0 1 {name=l7 sig_type=std_logic lab=nx}
C {sky130_fd_pr/pfet_01v8.sym} 500 -480 0 0 {name=MNP2
L=0.5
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
C {devices/lab_pin.sym} 560 -480 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 500 -360 0 0 {name=MNN1
L=0.5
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
C {sky130_fd_pr/nfet_01v8.sym} 760 -360 0 1 {name=MNN2
L=0.5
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
C {devices/lab_pin.sym} 780 -360 0 1 {name=l9 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l10 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 840 -200 0 1 {name=l11 sig_type=std_logic lab=inj}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MI
L=8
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
C {devices/lab_pin.sym} 940 0 0 1 {name=l12 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 880 100 0 0 {name=MSER
L=0.5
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
C {devices/lab_pin.sym} 860 100 0 0 {name=l13 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 900 50 0 1 {name=l14 sig_type=std_logic lab=xi}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -580 0 0 {name=MCP
L=0.5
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
C {devices/lab_pin.sym} 980 -580 0 0 {name=l15 sig_type=std_logic lab=pdb}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -580 0 1 {name=MP2
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -580 0 0 {name=MP1
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -300 0 0 {name=l16 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1360 -300 0 1 {name=l17 sig_type=std_logic lab=n1}
C {sky130_fd_pr/nfet_01v8.sym} 1220 0 0 1 {name=M2
L=0.5
W=7.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=8
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1340 0 0 0 {name=M1
L=0.5
W=7.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=R1
W=0.35
L=63
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 50 0 1 {name=l18 sig_type=std_logic lab=nr}
C {sky130_fd_pr/nfet_01v8.sym} 1460 100 0 0 {name=MCN
L=0.5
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
C {devices/lab_pin.sym} 1440 100 0 0 {name=l19 sig_type=std_logic lab=pd}
C {sky130_fd_pr/pfet_01v8.sym} 1620 -580 0 0 {name=MPV
L=2
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -580 0 0 {name=l20 sig_type=std_logic lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 1620 100 0 0 {name=MV
L=3.5
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {cap_mim_m3_1_mult.sym} 1740 100 0 0 {name=CV model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1880 100 0 0 {name=MO
L=0.5
W=7.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1860 100 0 0 {name=l21 sig_type=std_logic lab=n1}
T {estimated wire loads, met1 at 0.2 fF/um (the kit's 0.14 um met1 with a neighbour at minimum spacing on each
side gives 0.22 fF/um at typical). Wires over the substrate load vssa and those over the n-well vdda; nx and xi
only join stacked devices. The loads are plain capacitors because the kit's wire models (mcm1f) need cm1f,
which its combined library leaves undefined.} 120 320 0 0 0.2 0.2 {}
C {devices/capa.sym} 160 440 0 0 {name=Cw_pd
m=1
value=10f}
C {devices/lab_pin.sym} 160 410 0 0 {name=l22 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 160 470 0 0 {name=l23 sig_type=std_logic lab=vssa}
T {pd: 50 um to the gates
of mpi, mni, mr, mnp1,
mnn2 and mcn} 100 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 440 0 0 {name=Cw_pdb
m=1
value=8f}
C {devices/lab_pin.sym} 340 410 0 0 {name=l24 sig_type=std_logic lab=pdb}
C {devices/lab_pin.sym} 340 470 0 0 {name=l25 sig_type=std_logic lab=vssa}
T {pdb: 40 um across
the block to mcp
and mser} 280 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 440 0 0 {name=Cw_s
m=1
value=5f}
C {devices/lab_pin.sym} 520 410 0 0 {name=l26 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 520 470 0 0 {name=l27 sig_type=std_logic lab=vssa}
T {s: 25 um from msa
to cs, mr and the nor} 460 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 440 0 0 {name=Cw_inj
m=1
value=3f}
C {devices/lab_pin.sym} 700 410 0 0 {name=l28 sig_type=std_logic lab=inj}
C {devices/lab_pin.sym} 700 470 0 0 {name=l29 sig_type=std_logic lab=vssa}
T {inj: 15 um to mi} 640 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 880 440 0 0 {name=Cw_pgw
m=1
value=4f}
C {devices/lab_pin.sym} 880 410 0 0 {name=l30 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 880 470 0 0 {name=l31 sig_type=std_logic lab=vdda}
T {pg in the pmos row:
20 um over the n-well} 820 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1060 440 0 0 {name=Cw_pg
m=1
value=3f}
C {devices/lab_pin.sym} 1060 410 0 0 {name=l32 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 1060 470 0 0 {name=l33 sig_type=std_logic lab=vssa}
T {pg down to m2
and mi: 15 um} 1000 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1240 440 0 0 {name=Cw_n1
m=1
value=8f}
C {devices/lab_pin.sym} 1240 410 0 0 {name=l34 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1240 470 0 0 {name=l35 sig_type=std_logic lab=vssa}
T {n1: 40 um along the
gates of m1, m2 and mo} 1180 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1420 440 0 0 {name=Cw_nr
m=1
value=4f}
C {devices/lab_pin.sym} 1420 410 0 0 {name=l36 sig_type=std_logic lab=nr}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l37 sig_type=std_logic lab=vssa}
T {nr: 20 um from the
sources of m2 to r1} 1360 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 440 0 0 {name=Cw_vlcm
m=1
value=6f}
C {devices/lab_pin.sym} 1600 410 0 0 {name=l38 sig_type=std_logic lab=vlcm}
C {devices/lab_pin.sym} 1600 470 0 0 {name=l39 sig_type=std_logic lab=vssa}
T {vlcm: 30 um from mpv
and mv to cv and the pin} 1540 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 1780 440 0 0 {name=Cw_ib
m=1
value=2f}
C {devices/lab_pin.sym} 1780 410 0 0 {name=l40 sig_type=std_logic lab=ib_pre}
C {devices/lab_pin.sym} 1780 470 0 0 {name=l41 sig_type=std_logic lab=vssa}
T {ib_pre: 10 um from
mo to the pin} 1720 490 0 0 0.2 0.2 {}
