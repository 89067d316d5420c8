v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Isolation inverter} -220 -260 0 0 0.4 0.4 {}
C {iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 160 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 0 0 0 {name=p3 lab=a}
C {opin.sym} 360 0 0 0 {name=p4 lab=y}
N -200 -160 20 -160 {lab=vdd}
N 20 -160 20 -90 {lab=vdd}
N -200 160 20 160 {lab=vss}
N 20 90 20 160 {lab=vss}
N -200 0 -60 0 {lab=a}
N -60 -60 -60 60 {lab=a}
N -60 -60 -20 -60 {lab=a}
N -60 60 -20 60 {lab=a}
N 20 -30 20 30 {lab=y}
N 20 0 360 0 {lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -60 0 1 {name=l1 lab=vdd}
T {load: small, equal on every stage node} 150 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=vss}
T {load: small, equal on every stage node} 150 50 0 0 0.2 0.2 {}
