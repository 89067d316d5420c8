v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band} -320 -300 0 0 0.5 0.5 {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p2 lab=bandn2}
C {ipin.sym} -300 -180 0 0 {name=p3 lab=bandn1}
C {ipin.sym} -300 -160 0 0 {name=p4 lab=bandn0}
C {iopin.sym} -300 -140 0 0 {name=p5 lab=node}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=1.15 L=1.15 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=node}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=bottom0}
T {band step: binary units} 70 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -30 0 1 {name=l3 lab=bottom0}
C {lab_pin.sym} 380 30 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 340 0 0 0 {name=l5 lab=bandn0}
C {lab_pin.sym} 380 0 0 1 {name=l6 lab=vss}
T {on-resistance vs off load} 430 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C2 model=cap_mim_m3_1 W=1.15 L=1.15 MF=2 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l7 lab=node}
C {lab_pin.sym} 720 30 0 1 {name=l8 lab=bottom1}
T {band step: binary units} 790 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M2 W=0.6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 1 {name=l9 lab=bottom1}
C {lab_pin.sym} 1100 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l11 lab=bandn1}
C {lab_pin.sym} 1100 0 0 1 {name=l12 lab=vss}
T {on-resistance vs off load} 1150 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C3 model=cap_mim_m3_1 W=1.15 L=1.15 MF=4 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=node}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=bottom2}
T {band step: binary units} 70 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 200 0 0 {name=M3 W=0.6 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 170 0 1 {name=l15 lab=bottom2}
C {lab_pin.sym} 380 230 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 340 200 0 0 {name=l17 lab=bandn2}
C {lab_pin.sym} 380 200 0 1 {name=l18 lab=vss}
T {on-resistance vs off load} 430 190 0 0 0.18 0.18 {}
