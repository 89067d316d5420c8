v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference shaper} -320 -440 0 0 0.4 0.4 {}
T {rs rises like fb: at the armed reference, or at the opening when the reference is already high} -320 -400 0 0 0.22 0.22 {}
C {iopin.sym} -320 -340 0 0 {name=p1 lab=vdd}
C {iopin.sym} -320 240 0 0 {name=p2 lab=vss}
C {ipin.sym} -320 -240 0 0 {name=p3 lab=vp}
C {ipin.sym} -320 180 0 0 {name=p4 lab=vn}
C {ipin.sym} -320 -80 0 0 {name=p5 lab=refan}
C {ipin.sym} -320 -160 0 0 {name=p6 lab=opening}
C {opin.sym} 460 -50 0 0 {name=p7 lab=rs}
N -320 -340 20 -340 {lab=vdd}
N 20 -340 20 -270 {lab=vdd}
N 20 -210 20 -190 {lab=vpi}
N 20 -130 20 -110 {lab=s1}
N 20 -50 20 -10 {lab=rs}
N 20 -50 460 -50 {lab=rs}
N 200 -50 200 -10 {lab=rs}
N 20 50 20 90 {lab=vni}
N 200 50 200 90 {lab=vni}
N 20 90 200 90 {lab=vni}
N 20 90 20 150 {lab=vni}
N 20 210 20 240 {lab=vss}
N -320 240 20 240 {lab=vss}
N -320 -240 -20 -240 {lab=vp}
N -320 180 -20 180 {lab=vn}
N -320 -80 -20 -80 {lab=refan}
N -100 -80 -100 20 {lab=refan}
N -100 20 -20 20 {lab=refan}
N -320 -160 -20 -160 {lab=opening}
N -60 -160 -60 60 {lab=opening}
N -60 60 140 60 {lab=opening}
N 140 20 140 60 {lab=opening}
N 140 20 180 20 {lab=opening}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -240 0 0 {name=MSP W=2 L=0.35 nf=1 mult=26 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -240 0 1 {name=l1 lab=vdd}
T {matching: same starve as a ring stage} 150 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MP1 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -160 0 1 {name=l2 lab=vdd}
T {timing: the opening, sets the window lead} 150 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MP2 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -80 0 1 {name=l3 lab=vdd}
T {timing: next to rs, so a reference near the opening is not taken for early} 150 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 20 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 180 20 0 0 {name=MN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 20 0 1 {name=l5 lab=vss}
T {reset only: fall not timed} 260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 180 0 0 {name=MSN W=1 L=0.3 nf=1 mult=26 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 180 0 1 {name=l6 lab=vss}
T {matching: same starve as a ring stage} 150 170 0 0 0.2 0.2 {}
