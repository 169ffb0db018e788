v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* cross-coupled pmos level shifter, vddd to vdda, zero static current, true and complement outputs} 0 -400 0 0 0.4 0.4 {}
T {input inverter on vddd,
nmos body on the
substrate (vssa)} 20 170 0 0 0.2 0.2 {}
T {pull-downs 1/0.15: stronger than
the pmos at vddd 1.62 V, vdda 1.98 V} 240 170 0 0 0.2 0.2 {}
T {cross-coupled,
weak} 360 -280 0 0 0.2 0.2 {}
T {output inverter:
out = in} 600 170 0 0 0.2 0.2 {}
T {complement
inverter} 760 170 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -180 2 0 {name=p1 lab=vddd}
C {devices/iopin.sym} 0 -300 2 0 {name=p2 lab=vdda}
C {devices/iopin.sym} 0 80 2 0 {name=p3 lab=vssd}
C {devices/iopin.sym} 0 150 2 0 {name=p4 lab=vssa}
C {devices/ipin.sym} 0 -50 0 0 {name=p5 lab=in}
C {devices/opin.sym} 920 -120 0 0 {name=p6 lab=out}
C {devices/opin.sym} 920 -80 0 0 {name=p7 lab=outb}
N 0 -300 300 -300 {lab=vdda}
N 300 -300 500 -300 {lab=vdda}
N 500 -300 660 -300 {lab=vdda}
N 660 -300 800 -300 {lab=vdda}
N 300 -230 300 -300 {lab=vdda}
N 500 -230 500 -300 {lab=vdda}
N 660 -230 660 -300 {lab=vdda}
N 800 -230 800 -300 {lab=vdda}
N 300 -200 300 -230 {lab=vdda}
N 500 -200 500 -230 {lab=vdda}
N 660 -200 660 -230 {lab=vdda}
N 800 -200 800 -230 {lab=vdda}
N 0 150 300 150 {lab=vssa}
N 300 150 500 150 {lab=vssa}
N 500 150 660 150 {lab=vssa}
N 660 150 800 150 {lab=vssa}
N 300 30 300 150 {lab=vssa}
N 500 30 500 150 {lab=vssa}
N 660 30 660 150 {lab=vssa}
N 800 30 800 150 {lab=vssa}
N 300 0 300 30 {lab=vssa}
N 500 0 500 30 {lab=vssa}
N 660 0 660 30 {lab=vssa}
N 800 0 800 30 {lab=vssa}
N 0 -180 120 -180 {lab=vddd}
N 120 -130 120 -180 {lab=vddd}
N 120 -100 120 -130 {lab=vddd}
N 0 80 120 80 {lab=vssd}
N 120 30 120 80 {lab=vssd}
N 0 -50 60 -50 {lab=in}
N 80 -100 60 -100 {lab=in}
N 60 -100 60 -50 {lab=in}
N 60 -50 60 0 {lab=in}
N 60 0 80 0 {lab=in}
N 120 -70 120 -50 {lab=inb}
N 120 -50 120 -30 {lab=inb}
N 120 -50 220 -50 {lab=inb}
N 220 -50 220 0 {lab=inb}
N 220 0 260 0 {lab=inb}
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
N 800 -170 800 -80 {lab=outb}
N 800 -80 800 -30 {lab=outb}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=MP1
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
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MN1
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
C {devices/lab_pin.sym} 120 0 0 1 {name=l1 sig_type=std_logic lab=vssa}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 1 {name=MN2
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
C {devices/lab_pin.sym} 540 0 0 1 {name=l2 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MN3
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
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=MP2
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
C {sky130_fd_pr/pfet_01v8.sym} 320 -200 0 1 {name=MP3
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
C {sky130_fd_pr/pfet_01v8.sym} 640 -200 0 0 {name=MP4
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
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=MN4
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
C {devices/lab_pin.sym} 660 -80 0 1 {name=l3 sig_type=std_logic lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 780 -200 0 0 {name=MP5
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
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MN5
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
C {devices/lab_pin.sym} 740 -140 0 0 {name=l4 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l5 sig_type=std_logic lab=outb}
C {devices/lab_pin.sym} 340 -130 0 0 {name=l6 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 300 -110 0 0 {name=l7 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 220 -50 0 0 {name=l8 sig_type=std_logic lab=inb}
