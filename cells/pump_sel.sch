v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trim bit select} -140 -320 0 0 0.5 0.5 {}
T {sel high steers the bit into vctrl} -140 -270 0 0 0.25 0.25 {}
N -100 -160 700 -160 {lab=vdd}
N -100 240 700 240 {lab=vss}
N 20 -160 20 -110 {lab=vdd}
N 300 -160 300 -110 {lab=vdd}
N 580 -160 580 -110 {lab=vdd}
N 20 190 20 240 {lab=vss}
N 580 190 580 240 {lab=vss}
N 20 -50 20 -20 {lab=selb}
N 300 -50 300 -20 {lab=selb}
N 20 -20 300 -20 {lab=selb}
N 20 -20 20 30 {lab=selb}
N 300 -20 460 -20 {lab=selb}
N 460 -20 680 -20 {lab=selb}
N 460 -20 460 40 {lab=selb}
N 460 40 540 40 {lab=selb}
N 540 -80 540 40 {lab=selb}
N 540 40 540 160 {lab=selb}
N 20 90 20 130 {lab=stack}
N -20 -80 -20 -10 {lab=trim}
N -20 -10 -20 60 {lab=trim}
N -100 -10 -20 -10 {lab=trim}
N -20 160 -60 160 {lab=pump_on}
N -60 160 -60 200 {lab=pump_on}
N -100 200 -60 200 {lab=pump_on}
N 260 -80 220 -80 {lab=pump_on}
N 580 -50 580 40 {lab=sel}
N 580 40 580 130 {lab=sel}
N 580 40 680 40 {lab=sel}
C {iopin.sym} -100 -160 0 1 {name=p1 lab=vdd}
C {iopin.sym} -100 240 0 1 {name=p2 lab=vss}
C {ipin.sym} -100 -10 0 0 {name=p3 lab=trim}
C {ipin.sym} -100 200 0 0 {name=p4 lab=pump_on}
C {opin.sym} 680 40 0 0 {name=p5 lab=sel}
C {opin.sym} 680 -20 0 0 {name=p6 lab=selb}
C {lab_pin.sym} 220 -80 0 0 {name=l1 lab=pump_on}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MPa W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -80 0 1 {name=l2 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 280 -80 0 0 {name=MPb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -80 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MNa W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 160 0 1 {name=l5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 -80 0 0 {name=MPi W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -80 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 160 0 0 {name=MNi W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 160 0 1 {name=l7 lab=vss}
T {minimum: static levels} 100 100 0 0 0.2 0.2 {}
T {minimum: static levels} 620 90 0 0 0.2 0.2 {}
