v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nor2} -320 -300 0 0 0.5 0.5 {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=a}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=b}
C {opin.sym} -300 -140 0 0 {name=p5 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=y}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=a}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {drive: 2-stack} 70 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=b}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {drive: 2-stack} 430 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=y}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=a}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {speed: Lmin} 790 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=b}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {speed: Lmin} 1150 -10 0 0 0.18 0.18 {}
