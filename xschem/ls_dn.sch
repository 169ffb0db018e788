v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* cross-coupled pmos level shifter, vdda to vddd, differential input, zero static current} 0 -400 0 0 0.4 0.4 {}
T {vdda has no device here. It stays a port
because cmp_core instantiates the cell by position.} 80 -375 0 0 0.2 0.2 {}
T {nmos bodies on the
substrate (vssa)} 20 170 0 0 0.2 0.2 {}
T {pull-downs 2/0.15: work
with vdda below vddd} 240 170 0 0 0.2 0.2 {}
T {cross-coupled 1.26/0.15: lift the slow
edge, still weak against 2 um} 360 -280 0 0 0.2 0.2 {}
T {output inverter 1.68/0.84:
out = in} 600 170 0 0 0.2 0.2 {}
T {dummy inverter: equal
load on x and xb} 760 170 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -360 2 0 {name=p1 lab=vdda}
C {devices/iopin.sym} 0 -300 2 0 {name=p2 lab=vddd}
C {devices/iopin.sym} 0 220 2 0 {name=p3 lab=vssa}
C {devices/iopin.sym} 0 150 2 0 {name=p4 lab=vssd}
C {devices/ipin.sym} 0 -80 0 0 {name=p5 lab=in}
C {devices/ipin.sym} 0 0 0 0 {name=p6 lab=inb}
C {devices/opin.sym} 920 -80 0 0 {name=p7 lab=out}
N 0 -300 300 -300 {lab=vddd}
N 300 -300 500 -300 {lab=vddd}
N 500 -300 660 -300 {lab=vddd}
N 660 -300 800 -300 {lab=vddd}
N 300 -230 300 -300 {lab=vddd}
N 500 -230 500 -300 {lab=vddd}
N 660 -230 660 -300 {lab=vddd}
N 800 -230 800 -300 {lab=vddd}
N 300 -200 300 -230 {lab=vddd}
N 500 -200 500 -230 {lab=vddd}
N 660 -200 660 -230 {lab=vddd}
N 800 -200 800 -230 {lab=vddd}
N 0 150 300 150 {lab=vssd}
N 300 150 500 150 {lab=vssd}
N 500 150 660 150 {lab=vssd}
N 660 150 800 150 {lab=vssd}
N 300 30 300 150 {lab=vssd}
N 500 30 500 150 {lab=vssd}
N 660 30 660 150 {lab=vssd}
N 800 30 800 150 {lab=vssd}
N 0 0 260 0 {lab=inb}
N 300 -170 300 -110 {lab=x}
N 300 -110 300 -30 {lab=x}
N 500 -170 500 -130 {lab=xb}
N 500 -130 500 -80 {lab=xb}
N 500 -80 500 -30 {lab=xb}
N 340 -200 340 -130 {lab=xb}
N 340 -130 500 -130 {lab=xb}
N 460 -200 460 -110 {lab=x}
N 460 -110 300 -110 {lab=x}
N 500 -80 600 -80 {lab=xb}
N 620 -200 600 -200 {lab=xb}
N 600 -200 600 -80 {lab=xb}
N 600 -80 600 0 {lab=xb}
N 600 0 620 0 {lab=xb}
N 660 -170 660 -80 {lab=out}
N 660 -80 660 -30 {lab=out}
N 760 -200 740 -200 {lab=x}
N 740 -200 740 -140 {lab=x}
N 740 -140 740 0 {lab=x}
N 740 0 760 0 {lab=x}
N 800 -170 800 -80 {lab=xd}
N 800 -80 800 -30 {lab=xd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 1 {name=MN2
L=0.15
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
C {devices/lab_pin.sym} 540 0 0 1 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 500 0 0 0 {name=l2 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MN3
L=0.15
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
C {devices/lab_pin.sym} 300 0 0 1 {name=l3 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=MP2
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
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 1 {name=MP3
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
C {devices/lab_pin.sym} 300 -110 0 0 {name=l4 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l5 sig_type=std_logic lab=xb}
C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=MP4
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
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN4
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
C {devices/lab_pin.sym} 660 0 0 1 {name=l6 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 660 -80 0 1 {name=l7 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 780 -200 0 0 {name=MP5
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
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN5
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
C {devices/lab_pin.sym} 800 0 0 1 {name=l8 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 740 -140 0 0 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l10 sig_type=std_logic lab=xd}
