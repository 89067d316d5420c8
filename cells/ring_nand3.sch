v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Nand3} -300 -320 0 0 0.4 0.4 {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 0 0 0 {name=p3 lab=a}
C {ipin.sym} -300 60 0 0 {name=p4 lab=b}
C {ipin.sym} -300 120 0 0 {name=p5 lab=c}
C {opin.sym} 500 -60 0 0 {name=p6 lab=y}
N -300 -220 260 -220 {lab=vdd}
N 20 -220 20 -150 {lab=vdd}
N 140 -220 140 -150 {lab=vdd}
N 260 -220 260 -150 {lab=vdd}
N 20 -90 20 -60 {lab=y}
N 140 -90 140 -60 {lab=y}
N 260 -90 260 -60 {lab=y}
N 20 -60 500 -60 {lab=y}
N 260 -60 260 -30 {lab=y}
N -300 0 240 0 {lab=a}
N -300 60 240 60 {lab=b}
N -300 120 240 120 {lab=c}
N 260 150 260 260 {lab=vss}
N -300 260 260 260 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -120 0 0 {name=M1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=a}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 120 -120 0 0 {name=M2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 100 -120 0 0 {name=l3 lab=b}
C {lab_pin.sym} 140 -120 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 240 -120 0 0 {name=M3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -120 0 0 {name=l5 lab=c}
C {lab_pin.sym} 260 -120 0 1 {name=l6 lab=vdd}
T {restore only: small} 330 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=M4 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 0 0 1 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 60 0 0 {name=M5 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 60 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 240 120 0 0 {name=M6 W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 120 0 1 {name=l9 lab=vss}
T {drive: 3-stack} 330 60 0 0 0.2 0.2 {}
