v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Timeout detector on the replica node} -300 -360 0 0 0.4 0.4 {}
T {tim rises when the replica's own edge has fallen inside the window} -300 -320 0 0 0.22 0.22 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -60 0 0 {name=p3 lab=own}
C {ipin.sym} -300 140 0 0 {name=p4 lab=win}
C {ipin.sym} -300 20 0 0 {name=p6 lab=winn}
C {opin.sym} 1000 -60 0 0 {name=p5 lab=tim}
N -300 -240 780 -240 {lab=vdd}
N -300 200 780 200 {lab=vss}
N -300 -60 -60 -60 {lab=own}
N -60 -100 -60 -60 {lab=own}
N -60 -100 -20 -100 {lab=own}
N -300 20 -20 20 {lab=winn}
N 20 -240 20 -130 {lab=vdd}
N 20 -70 20 -10 {lab=det}
N 20 -60 200 -60 {lab=det}
N 20 50 20 200 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP1 W=3 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
T {timing: lvt, conducts as soon as the own edge starts, no pull-down to fight} 60 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 20 0 0 {name=MN1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 20 0 1 {name=l2 lab=vss}
T {reset outside the window: weak and long, so the detector does not fight the own edge} 60 60 0 0 0.2 0.2 {}
N 200 -60 200 20 {lab=det}
N 200 -100 200 -60 {lab=det}
N 200 -100 240 -100 {lab=det}
N 200 20 240 20 {lab=det}
N 280 -240 280 -130 {lab=vdd}
N 440 -240 440 -130 {lab=vdd}
N 280 -70 280 -40 {lab=detn}
N 440 -70 440 -40 {lab=detn}
N 280 -40 700 -40 {lab=detn}
N 280 -40 280 -10 {lab=detn}
N 280 50 280 70 {lab=nx}
N 280 130 280 200 {lab=vss}
N -300 140 160 140 {lab=win}
N 160 100 160 140 {lab=win}
N 160 100 240 100 {lab=win}
C {lab_pin.sym} 400 -100 0 0 {name=l3 lab=win}
C {sky130_fd_pr/pfet_01v8.sym} 260 -100 0 0 {name=MP2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -100 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 -100 0 0 {name=MP3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 440 -100 0 1 {name=l5 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 20 0 0 {name=MN2 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 20 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 100 0 0 {name=MN3 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 100 0 1 {name=l7 lab=vss}
T {timing: passes only inside the window} 320 120 0 0 0.2 0.2 {}
N 700 -100 700 20 {lab=detn}
N 700 -100 740 -100 {lab=detn}
N 700 20 740 20 {lab=detn}
N 780 -240 780 -130 {lab=vdd}
N 780 -70 780 -10 {lab=tim}
N 780 -60 1000 -60 {lab=tim}
N 780 50 780 200 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 760 -100 0 0 {name=MP4 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 -100 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 760 20 0 0 {name=MN4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 20 0 1 {name=l9 lab=vss}
T {drive: the late pull-down and the latch} 820 -20 0 0 0.2 0.2 {}
T {restore only: small} 150 -170 0 0 0.2 0.2 {}
T {timing: wide stack, it drives the big p device of the driver} 320 40 0 0 0.2 0.2 {}
T {restore only: small} 820 60 0 0 0.2 0.2 {}
