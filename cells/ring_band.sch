v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Band} -400 -340 0 0 0.5 0.5 {}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=node}
C {iopin.sym} -400 300 0 0 {name=p1 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p4 lab=bandn0}
C {ipin.sym} -400 80 0 0 {name=p3 lab=bandn1}
C {ipin.sym} -400 160 0 0 {name=p2 lab=bandn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=C1 model=cap_mim_m3_1 W=1.7 L=1.7 MF=1 spiceprefix=X}
T {band step: binary units} 20 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=M1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 0 0 1 {name=l1 lab=vss}
T {on-resistance vs off load} 20 55 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -150 0 0 {name=C2 model=cap_mim_m3_1 W=1.7 L=1.7 MF=2 spiceprefix=X}
T {band step: binary units} 320 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 80 0 0 {name=M2 W=0.6 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 80 0 1 {name=l2 lab=vss}
T {on-resistance vs off load} 320 135 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=C3 model=cap_mim_m3_1 W=1.7 L=1.7 MF=4 spiceprefix=X}
T {band step: binary units} 620 -225 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 160 0 0 {name=M3 W=0.6 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 160 0 1 {name=l3 lab=vss}
T {on-resistance vs off load} 620 215 0 0 0.18 0.18 {}
N -400 -240 600 -240 {lab=node}
N -400 300 600 300 {lab=vss}
N 0 -240 0 -180 {lab=node}
N 0 -120 0 -30 {lab=bottom0}
N 0 30 0 300 {lab=vss}
N -400 0 -40 0 {lab=bandn0}
N 300 -240 300 -180 {lab=node}
N 300 -120 300 50 {lab=bottom1}
N 300 110 300 300 {lab=vss}
N -400 80 260 80 {lab=bandn1}
N 600 -240 600 -180 {lab=node}
N 600 -120 600 130 {lab=bottom2}
N 600 190 600 300 {lab=vss}
N -400 160 560 160 {lab=bandn2}
C {lab_wire.sym} 0 -80 0 0 {name=l10 sig_type=std_logic lab=bottom0}
C {lab_wire.sym} 300 -80 0 0 {name=l11 sig_type=std_logic lab=bottom1}
C {lab_wire.sym} 600 -80 0 0 {name=l12 sig_type=std_logic lab=bottom2}
