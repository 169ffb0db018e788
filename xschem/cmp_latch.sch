v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* nmos-input strongarm latch with pmos precharge, output buffers and a nor sr latch} 0 -560 0 0 0.4 0.4 {}
T {cross-coupled pmos and nmos:
l 0.3, above minimum for matching} 300 -460 0 0 0.2 0.2 {}
T {precharge} 110 -380 0 0 0.2 0.2 {}
T {precharge} 590 -380 0 0 0.2 0.2 {}
T {precharge of the pair
drains: no memory} -70 -240 0 0 0.2 0.2 {}
T {precharge of the
pair drains} 760 -240 0 0 0.2 0.2 {}
T {input pair 16/0.5: 8 um2 for a latch offset
under 3 mV sigma, beta still 0.87 at ff} -60 80 0 0 0.2 0.2 {}
T {clocked tail 4/0.15: pulls tl low fast,
for the delay at ss with drawn wiring} 480 60 0 0 0.2 0.2 {}
T {buffers: equal, state-free load on
ym and yp; nmos 0.84/0.15, pmos 1.68/0.15
because sm and sp rise through it at ss
into the drawn nets and the clear drivers} 880 70 0 0 0.2 0.2 {}
T {sr nor: q = nor(sp, qb),
1.68 series pmos, 0.84 nmos} 1130 70 0 0 0.2 0.2 {}
T {sr nor: qb = nor(sm, q)} 1640 70 0 0 0.2 0.2 {}
N -100 -400 40 -400 {lab=vdda}
N 40 -400 160 -400 {lab=vdda}
N 160 -400 300 -400 {lab=vdda}
N 300 -400 500 -400 {lab=vdda}
N 500 -400 640 -400 {lab=vdda}
N 640 -400 760 -400 {lab=vdda}
N 760 -400 920 -400 {lab=vdda}
N 920 -400 1060 -400 {lab=vdda}
N 1060 -400 1220 -400 {lab=vdda}
N 1220 -400 1780 -400 {lab=vdda}
N 40 -180 40 -400 {lab=vdda}
N 160 -330 160 -400 {lab=vdda}
N 300 -330 300 -400 {lab=vdda}
N 500 -330 500 -400 {lab=vdda}
N 640 -330 640 -400 {lab=vdda}
N 760 -180 760 -400 {lab=vdda}
N 920 -330 920 -400 {lab=vdda}
N 1060 -330 1060 -400 {lab=vdda}
N 1220 -330 1220 -400 {lab=vdda}
N 1780 -330 1780 -400 {lab=vdda}
N 40 -150 40 -180 {lab=vdda}
N 160 -300 160 -330 {lab=vdda}
N 300 -300 300 -330 {lab=vdda}
N 500 -300 500 -330 {lab=vdda}
N 640 -300 640 -330 {lab=vdda}
N 760 -150 760 -180 {lab=vdda}
N 920 -300 920 -330 {lab=vdda}
N 1060 -300 1060 -330 {lab=vdda}
N 1220 -300 1220 -330 {lab=vdda}
N 1780 -300 1780 -330 {lab=vdda}
N -100 160 400 160 {lab=vssa}
N 400 160 920 160 {lab=vssa}
N 920 160 1060 160 {lab=vssa}
N 1060 160 1220 160 {lab=vssa}
N 1220 160 1380 160 {lab=vssa}
N 1380 160 1620 160 {lab=vssa}
N 1620 160 1780 160 {lab=vssa}
N 400 90 400 160 {lab=vssa}
N 920 30 920 160 {lab=vssa}
N 1060 30 1060 160 {lab=vssa}
N 1220 30 1220 160 {lab=vssa}
N 1380 30 1380 160 {lab=vssa}
N 1620 30 1620 160 {lab=vssa}
N 1780 30 1780 160 {lab=vssa}
N 400 60 400 90 {lab=vssa}
N 920 0 920 30 {lab=vssa}
N 1060 0 1060 30 {lab=vssa}
N 1220 0 1220 30 {lab=vssa}
N 1380 0 1380 30 {lab=vssa}
N 1620 0 1620 30 {lab=vssa}
N 1780 0 1780 30 {lab=vssa}
N 300 -270 300 -250 {lab=ym}
N 300 -250 300 -210 {lab=ym}
N 160 -270 160 -250 {lab=ym}
N 160 -250 300 -250 {lab=ym}
N 460 -300 460 -250 {lab=ym}
N 460 -250 460 -180 {lab=ym}
N 460 -250 300 -250 {lab=ym}
N 500 -270 500 -230 {lab=yp}
N 500 -230 500 -210 {lab=yp}
N 640 -270 640 -230 {lab=yp}
N 640 -230 500 -230 {lab=yp}
N 340 -300 340 -230 {lab=yp}
N 340 -230 340 -180 {lab=yp}
N 340 -230 500 -230 {lab=yp}
N 300 -150 300 -120 {lab=dm}
N 300 -120 300 -90 {lab=dm}
N 40 -120 300 -120 {lab=dm}
N 500 -150 500 -120 {lab=dp}
N 500 -120 500 -90 {lab=dp}
N 760 -120 500 -120 {lab=dp}
N 300 -30 300 0 {lab=tl}
N 300 0 400 0 {lab=tl}
N 400 0 500 0 {lab=tl}
N 500 0 500 -30 {lab=tl}
N 400 0 400 30 {lab=tl}
N -100 -60 260 -60 {lab=lp}
N -100 60 360 60 {lab=clk}
N 880 -300 860 -300 {lab=ym}
N 860 -300 860 -100 {lab=ym}
N 860 -100 860 0 {lab=ym}
N 860 0 880 0 {lab=ym}
N 920 -270 920 -150 {lab=sm}
N 920 -150 920 -30 {lab=sm}
N 1020 -300 1000 -300 {lab=yp}
N 1000 -300 1000 -150 {lab=yp}
N 1000 -150 1000 0 {lab=yp}
N 1000 0 1020 0 {lab=yp}
N 1060 -270 1060 -150 {lab=sp}
N 1060 -150 1060 -30 {lab=sp}
N 1060 -150 1120 -150 {lab=sp}
N 1180 -300 1120 -300 {lab=sp}
N 1120 -300 1120 -150 {lab=sp}
N 1120 -150 1120 0 {lab=sp}
N 1120 0 1180 0 {lab=sp}
N 1220 -270 1220 -255 {lab=n1}
N 1220 -255 1220 -240 {lab=n1}
N 1220 -180 1220 -120 {lab=q}
N 1220 -120 1220 -60 {lab=q}
N 1220 -60 1220 -30 {lab=q}
N 1220 -60 1380 -60 {lab=q}
N 1380 -60 1380 -30 {lab=q}
N 1260 -210 1420 -210 {lab=qb}
N 1420 -210 1420 -140 {lab=qb}
N 1420 -140 1420 0 {lab=qb}
N 1220 -120 1580 -120 {lab=q}
N 1740 -210 1580 -210 {lab=q}
N 1580 -210 1580 -120 {lab=q}
N 1580 -120 1580 0 {lab=q}
N 1780 -270 1780 -255 {lab=n2}
N 1780 -255 1780 -240 {lab=n2}
N 1780 -180 1780 -140 {lab=qb}
N 1780 -140 1780 -60 {lab=qb}
N 1780 -60 1780 -30 {lab=qb}
N 1780 -60 1620 -60 {lab=qb}
N 1620 -60 1620 -30 {lab=qb}
N 1780 -140 1420 -140 {lab=qb}
N 1820 -300 1880 -300 {lab=sm}
N 1880 -300 1880 -150 {lab=sm}
N 1880 -150 1880 0 {lab=sm}
N 1880 0 1820 0 {lab=sm}
C {devices/iopin.sym} -100 -400 2 0 {name=p1 lab=vdda}
C {devices/iopin.sym} -100 160 2 0 {name=p2 lab=vssa}
C {devices/ipin.sym} -100 -60 0 0 {name=p3 lab=lp}
C {devices/ipin.sym} -100 -20 0 0 {name=p4 lab=ln}
C {devices/ipin.sym} -100 60 0 0 {name=p5 lab=clk}
C {devices/opin.sym} 1960 -120 0 0 {name=p6 lab=q}
C {devices/opin.sym} 1960 -80 0 0 {name=p7 lab=qb}
C {devices/opin.sym} 1960 -40 0 0 {name=p8 lab=sm}
C {devices/opin.sym} 1960 0 0 0 {name=p9 lab=sp}
C {sky130_fd_pr/nfet_01v8.sym} 380 60 0 0 {name=MN0
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1 sig_type=std_logic lab=tl}
C {sky130_fd_pr/nfet_01v8.sym} 280 -60 0 0 {name=MN1
L=0.5
W=16
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -60 0 1 {name=l2 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 520 -60 0 1 {name=MN2
L=0.5
W=16
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -60 0 0 {name=l3 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 540 -60 0 1 {name=l4 sig_type=std_logic lab=ln}
C {sky130_fd_pr/nfet_01v8.sym} 320 -180 0 1 {name=MN3
L=0.3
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
C {devices/lab_pin.sym} 300 -180 0 0 {name=l5 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 480 -180 0 0 {name=MN4
L=0.3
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
C {devices/lab_pin.sym} 500 -180 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 1 {name=MP1
L=0.3
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=MP2
L=0.3
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 140 -300 0 0 {name=MP3
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -300 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 160 -250 0 0 {name=l8 sig_type=std_logic lab=ym}
C {sky130_fd_pr/pfet_01v8.sym} 660 -300 0 1 {name=MP4
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -300 0 1 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 640 -230 0 1 {name=l10 sig_type=std_logic lab=yp}
C {sky130_fd_pr/pfet_01v8.sym} 20 -150 0 0 {name=MP5
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -150 0 0 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 40 -120 0 0 {name=l12 sig_type=std_logic lab=dm}
C {sky130_fd_pr/pfet_01v8.sym} 780 -150 0 1 {name=MP6
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 800 -150 0 1 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 760 -120 0 1 {name=l14 sig_type=std_logic lab=dp}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MP7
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
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN5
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
C {devices/lab_pin.sym} 860 -100 0 0 {name=l15 sig_type=std_logic lab=ym}
C {devices/lab_pin.sym} 920 -150 0 1 {name=l16 sig_type=std_logic lab=sm}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -300 0 0 {name=MP8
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
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=MN6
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
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l17 sig_type=std_logic lab=yp}
C {devices/lab_pin.sym} 1060 -150 0 0 {name=l25 sig_type=std_logic lab=sp}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MP9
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
C {devices/lab_pin.sym} 1220 -255 0 0 {name=l18 sig_type=std_logic lab=n1}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -210 0 1 {name=MP10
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
C {devices/lab_pin.sym} 1220 -210 0 0 {name=l19 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN7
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
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 1 {name=MN8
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
C {devices/lab_pin.sym} 1220 -120 0 0 {name=l20 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 1 {name=MP11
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
C {devices/lab_pin.sym} 1780 -255 0 1 {name=l21 sig_type=std_logic lab=n2}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -210 0 0 {name=MP12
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
C {devices/lab_pin.sym} 1780 -210 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 1 {name=MN9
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
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN10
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
C {devices/lab_pin.sym} 1780 -140 0 1 {name=l23 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1880 -150 0 1 {name=l24 sig_type=std_logic lab=sm}
