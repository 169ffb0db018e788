v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* dac sample control: non-overlapping vin transmission-gate drive and hold enable for one side, on vddd} 0 -880 0 0 0.4 0.4 {}
T {the vin gates of every bit of a side are one net, so one driver pair serves them all} 0 -820 0 0 0.25 0.25 {}
T {inverter: smpb} 60 -350 0 0 0.2 0.2 {}
T {en_in = nor(smpb, fhold): the vin gates
turn on only after holdb has been high
for two slow inverters} 240 -350 0 0 0.2 0.2 {}
T {predriver x16: g_inb drives the
lvt pmos of every vin gate
(3.36/0.35), about 800 fF} 660 -350 0 0 0.2 0.2 {}
T {driver x4: the vin nmos
gates, about 110 fF} 840 -350 0 0 0.2 0.2 {}
T {feedback fin from the vin gates:
l = 1 adds dead time} 980 -350 0 0 0.2 0.2 {}
T {en_hold = nor(smp, fin): hold only
after the vin gates read off} 240 130 0 0 0.2 0.2 {}
T {holdb x4: drives
22 nor3 inputs} 660 130 0 0 0.2 0.2 {}
T {feedback fhold from holdb: l = 1 covers the bits'
turn-off, so fhold is high while any bit may still hold} 820 130 0 0 0.2 0.2 {}
C {devices/ipin.sym} 0 -540 0 0 {name=p1 lab=smp}
C {devices/opin.sym} 1360 -580 0 0 {name=p2 lab=g_in}
C {devices/opin.sym} 1360 -620 0 0 {name=p3 lab=g_inb}
C {devices/opin.sym} 1360 -140 0 0 {name=p4 lab=holdb}
C {devices/iopin.sym} 0 -720 2 0 {name=p5 lab=vddd}
C {devices/iopin.sym} 0 120 2 0 {name=p6 lab=vssd}
N 0 -720 140 -720 {lab=vddd}
N 140 -720 320 -720 {lab=vddd}
N 320 -720 700 -720 {lab=vddd}
N 700 -720 860 -720 {lab=vddd}
N 860 -720 1020 -720 {lab=vddd}
N 1020 -720 1180 -720 {lab=vddd}
N 140 -690 140 -720 {lab=vddd}
N 320 -690 320 -720 {lab=vddd}
N 700 -690 700 -720 {lab=vddd}
N 860 -690 860 -720 {lab=vddd}
N 1020 -690 1020 -720 {lab=vddd}
N 1180 -690 1180 -720 {lab=vddd}
N 140 -660 140 -690 {lab=vddd}
N 320 -660 320 -690 {lab=vddd}
N 700 -660 700 -690 {lab=vddd}
N 860 -660 860 -690 {lab=vddd}
N 1020 -660 1020 -690 {lab=vddd}
N 1180 -660 1180 -690 {lab=vddd}
N 60 -360 140 -360 {lab=vssd}
N 140 -360 320 -360 {lab=vssd}
N 320 -360 520 -360 {lab=vssd}
N 520 -360 700 -360 {lab=vssd}
N 700 -360 860 -360 {lab=vssd}
N 860 -360 1020 -360 {lab=vssd}
N 1020 -360 1180 -360 {lab=vssd}
N 140 -390 140 -360 {lab=vssd}
N 320 -390 320 -360 {lab=vssd}
N 520 -390 520 -360 {lab=vssd}
N 700 -390 700 -360 {lab=vssd}
N 860 -390 860 -360 {lab=vssd}
N 1020 -390 1020 -360 {lab=vssd}
N 1180 -390 1180 -360 {lab=vssd}
N 140 -420 140 -390 {lab=vssd}
N 320 -420 320 -390 {lab=vssd}
N 520 -420 520 -390 {lab=vssd}
N 700 -420 700 -390 {lab=vssd}
N 860 -420 860 -390 {lab=vssd}
N 1020 -420 1020 -390 {lab=vssd}
N 1180 -420 1180 -390 {lab=vssd}
N 60 -240 320 -240 {lab=vddd}
N 320 -240 700 -240 {lab=vddd}
N 700 -240 860 -240 {lab=vddd}
N 860 -240 1020 -240 {lab=vddd}
N 1020 -240 1180 -240 {lab=vddd}
N 320 -210 320 -240 {lab=vddd}
N 700 -210 700 -240 {lab=vddd}
N 860 -210 860 -240 {lab=vddd}
N 1020 -210 1020 -240 {lab=vddd}
N 1180 -210 1180 -240 {lab=vddd}
N 320 -180 320 -210 {lab=vddd}
N 700 -180 700 -210 {lab=vddd}
N 860 -180 860 -210 {lab=vddd}
N 1020 -180 1020 -210 {lab=vddd}
N 1180 -180 1180 -210 {lab=vddd}
N 0 120 320 120 {lab=vssd}
N 320 120 520 120 {lab=vssd}
N 520 120 700 120 {lab=vssd}
N 700 120 860 120 {lab=vssd}
N 860 120 1020 120 {lab=vssd}
N 1020 120 1180 120 {lab=vssd}
N 320 90 320 120 {lab=vssd}
N 520 90 520 120 {lab=vssd}
N 700 90 700 120 {lab=vssd}
N 860 90 860 120 {lab=vssd}
N 1020 90 1020 120 {lab=vssd}
N 1180 90 1180 120 {lab=vssd}
N 320 60 320 90 {lab=vssd}
N 520 60 520 90 {lab=vssd}
N 700 60 700 90 {lab=vssd}
N 860 60 860 90 {lab=vssd}
N 1020 60 1020 90 {lab=vssd}
N 1180 60 1180 90 {lab=vssd}
N 0 -540 80 -540 {lab=smp}
N 80 -660 80 -540 {lab=smp}
N 80 -540 80 -420 {lab=smp}
N 80 -660 100 -660 {lab=smp}
N 80 -420 100 -420 {lab=smp}
N 140 -630 140 -540 {lab=smpb}
N 140 -540 140 -500 {lab=smpb}
N 140 -500 140 -450 {lab=smpb}
N 140 -540 220 -540 {lab=smpb}
N 220 -660 220 -540 {lab=smpb}
N 220 -540 220 -420 {lab=smpb}
N 220 -660 280 -660 {lab=smpb}
N 220 -420 280 -420 {lab=smpb}
N 320 -630 320 -615 {lab=n2}
N 320 -615 320 -600 {lab=n2}
N 320 -570 280 -570 {lab=vddd}
N 320 -540 320 -510 {lab=en_in}
N 320 -510 320 -480 {lab=en_in}
N 320 -480 320 -450 {lab=en_in}
N 320 -480 520 -480 {lab=en_in}
N 520 -480 520 -450 {lab=en_in}
N 320 -540 640 -540 {lab=en_in}
N 640 -660 640 -540 {lab=en_in}
N 640 -540 640 -420 {lab=en_in}
N 640 -660 660 -660 {lab=en_in}
N 640 -420 660 -420 {lab=en_in}
N 700 -630 700 -590 {lab=g_inb}
N 700 -590 700 -540 {lab=g_inb}
N 700 -540 700 -450 {lab=g_inb}
N 700 -540 800 -540 {lab=g_inb}
N 800 -660 800 -540 {lab=g_inb}
N 800 -540 800 -420 {lab=g_inb}
N 800 -660 820 -660 {lab=g_inb}
N 800 -420 820 -420 {lab=g_inb}
N 860 -630 860 -590 {lab=g_in}
N 860 -590 860 -540 {lab=g_in}
N 860 -540 860 -450 {lab=g_in}
N 860 -540 960 -540 {lab=g_in}
N 960 -660 960 -540 {lab=g_in}
N 960 -540 960 -420 {lab=g_in}
N 960 -660 980 -660 {lab=g_in}
N 960 -420 980 -420 {lab=g_in}
N 1020 -630 1020 -540 {lab=fi1}
N 1020 -540 1020 -500 {lab=fi1}
N 1020 -500 1020 -450 {lab=fi1}
N 1020 -540 1120 -540 {lab=fi1}
N 1120 -660 1120 -540 {lab=fi1}
N 1120 -540 1120 -420 {lab=fi1}
N 1120 -660 1140 -660 {lab=fi1}
N 1120 -420 1140 -420 {lab=fi1}
N 1180 -630 1180 -540 {lab=fin}
N 1180 -540 1180 -450 {lab=fin}
N 1180 -540 1240 -540 {lab=fin}
N 1300 -620 1360 -620 {lab=g_inb}
N 1300 -580 1360 -580 {lab=g_in}
N 140 -60 220 -60 {lab=smp}
N 220 -180 220 -60 {lab=smp}
N 220 -60 220 60 {lab=smp}
N 220 -180 280 -180 {lab=smp}
N 220 60 280 60 {lab=smp}
N 320 -150 320 -135 {lab=n3}
N 320 -135 320 -120 {lab=n3}
N 320 -90 280 -90 {lab=vddd}
N 320 -60 320 -30 {lab=en_hold}
N 320 -30 320 0 {lab=en_hold}
N 320 0 320 30 {lab=en_hold}
N 320 0 520 0 {lab=en_hold}
N 520 0 520 30 {lab=en_hold}
N 320 -60 640 -60 {lab=en_hold}
N 640 -180 640 -60 {lab=en_hold}
N 640 -60 640 60 {lab=en_hold}
N 640 -180 660 -180 {lab=en_hold}
N 640 60 660 60 {lab=en_hold}
N 700 -150 700 -110 {lab=holdb}
N 700 -110 700 -60 {lab=holdb}
N 700 -60 700 30 {lab=holdb}
N 700 -60 800 -60 {lab=holdb}
N 800 -180 800 -60 {lab=holdb}
N 800 -60 800 60 {lab=holdb}
N 800 -180 820 -180 {lab=holdb}
N 800 60 820 60 {lab=holdb}
N 860 -150 860 -60 {lab=fh1}
N 860 -60 860 -20 {lab=fh1}
N 860 -20 860 30 {lab=fh1}
N 860 -60 960 -60 {lab=fh1}
N 960 -180 960 -60 {lab=fh1}
N 960 -60 960 60 {lab=fh1}
N 960 -180 980 -180 {lab=fh1}
N 960 60 980 60 {lab=fh1}
N 1020 -150 1020 -60 {lab=fh2}
N 1020 -60 1020 -20 {lab=fh2}
N 1020 -20 1020 30 {lab=fh2}
N 1020 -60 1120 -60 {lab=fh2}
N 1120 -180 1120 -60 {lab=fh2}
N 1120 -60 1120 60 {lab=fh2}
N 1120 -180 1140 -180 {lab=fh2}
N 1120 60 1140 60 {lab=fh2}
N 1180 -150 1180 -60 {lab=fhold}
N 1180 -60 1180 30 {lab=fhold}
N 1180 -60 1240 -60 {lab=fhold}
N 1300 -140 1360 -140 {lab=holdb}
C {devices/lab_pin.sym} 60 -360 0 0 {name=l1 sig_type=std_logic lab=vssd}
C {devices/lab_pin.sym} 60 -240 0 0 {name=l2 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l18 sig_type=std_logic lab=en_in}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l19 sig_type=std_logic lab=en_hold}
C {sky130_fd_pr/pfet_01v8.sym} 120 -660 0 0 {name=M1p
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
C {sky130_fd_pr/nfet_01v8.sym} 120 -420 0 0 {name=M1n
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -660 0 0 {name=M2pa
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -570 0 1 {name=M2pb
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
C {devices/lab_pin.sym} 360 -570 0 1 {name=l3 sig_type=std_logic lab=fhold}
C {devices/lab_pin.sym} 280 -570 0 0 {name=l4 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=M2na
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
C {sky130_fd_pr/nfet_01v8.sym} 540 -420 0 1 {name=M2nb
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
C {devices/lab_pin.sym} 560 -420 0 1 {name=l5 sig_type=std_logic lab=fhold}
C {sky130_fd_pr/pfet_01v8.sym} 680 -660 0 0 {name=M4p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=16
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 -420 0 0 {name=M4n
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=16
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 700 -590 0 1 {name=l6 sig_type=std_logic lab=g_inb}
C {sky130_fd_pr/pfet_01v8.sym} 840 -660 0 0 {name=M5p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 840 -420 0 0 {name=M5n
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -590 0 1 {name=l7 sig_type=std_logic lab=g_in}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -660 0 0 {name=M7p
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 -420 0 0 {name=M7n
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
C {sky130_fd_pr/pfet_01v8.sym} 1160 -660 0 0 {name=M8p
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
C {sky130_fd_pr/nfet_01v8.sym} 1160 -420 0 0 {name=M8n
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
C {devices/lab_pin.sym} 1240 -540 0 1 {name=l8 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 1300 -620 0 0 {name=l9 sig_type=std_logic lab=g_inb}
C {devices/lab_pin.sym} 1300 -580 0 0 {name=l10 sig_type=std_logic lab=g_in}
C {devices/lab_pin.sym} 140 -60 0 0 {name=l11 sig_type=std_logic lab=smp}
C {sky130_fd_pr/pfet_01v8.sym} 300 -180 0 0 {name=M3pa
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
C {sky130_fd_pr/pfet_01v8.sym} 340 -90 0 1 {name=M3pb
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
C {devices/lab_pin.sym} 360 -90 0 1 {name=l12 sig_type=std_logic lab=fin}
C {devices/lab_pin.sym} 280 -90 0 0 {name=l13 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M3na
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
C {sky130_fd_pr/nfet_01v8.sym} 540 60 0 1 {name=M3nb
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
C {devices/lab_pin.sym} 560 60 0 1 {name=l14 sig_type=std_logic lab=fin}
C {sky130_fd_pr/pfet_01v8.sym} 680 -180 0 0 {name=M6p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 680 60 0 0 {name=M6n
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
mult=4
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 840 -180 0 0 {name=M9p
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
C {sky130_fd_pr/nfet_01v8.sym} 840 60 0 0 {name=M9n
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
C {sky130_fd_pr/pfet_01v8.sym} 1000 -180 0 0 {name=M10p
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
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=M10n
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
C {sky130_fd_pr/pfet_01v8.sym} 1160 -180 0 0 {name=M11p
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
C {sky130_fd_pr/nfet_01v8.sym} 1160 60 0 0 {name=M11n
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
C {devices/lab_pin.sym} 1240 -60 0 1 {name=l15 sig_type=std_logic lab=fhold}
C {devices/lab_pin.sym} 700 -110 0 1 {name=l16 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 1300 -140 0 0 {name=l17 sig_type=std_logic lab=holdb}
C {devices/lab_pin.sym} 140 -500 0 1 {name=l20 sig_type=std_logic lab=smpb}
C {devices/lab_pin.sym} 320 -615 0 0 {name=l21 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 320 -135 0 0 {name=l22 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1020 -500 0 1 {name=l23 sig_type=std_logic lab=fi1}
C {devices/lab_pin.sym} 860 -20 0 1 {name=l24 sig_type=std_logic lab=fh1}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l25 sig_type=std_logic lab=fh2}
