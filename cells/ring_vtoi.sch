v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {V to i} -320 -320 0 0 0.5 0.5 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=ibias}
C {opin.sym} -300 -160 0 0 {name=p5 lab=vp}
C {opin.sym} -300 -140 0 0 {name=p6 lab=vn}
T {floor from ibias and control current} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vp}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {matching: unit mirror, floor} 70 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 0 0 0 {name=M2 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=vp}
C {lab_pin.sym} 380 30 0 1 {name=l6 lab=source}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=vctrl}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {headroom: lvt, on at 0.5 V} 430 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 0 0 0 {name=R1 L=12 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 1 {name=l9 lab=source}
C {lab_pin.sym} 720 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=vss}
T {linearity: degeneration} 790 -10 0 0 0.18 0.18 {}
T {mirrors to the starve gates} -40 150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=M3 W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l12 lab=vp}
C {lab_pin.sym} 20 230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l14 lab=vp}
C {lab_pin.sym} 20 260 0 1 {name=l15 lab=vdd}
T {matching: starve unit} 70 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 260 0 0 {name=M4 W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 290 0 1 {name=l16 lab=vn}
C {lab_pin.sym} 380 230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 340 260 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 380 260 0 1 {name=l19 lab=vdd}
T {matching: starve unit} 430 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=M5 W=1 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 230 0 1 {name=l20 lab=vn}
C {lab_pin.sym} 740 290 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 700 260 0 0 {name=l22 lab=vn}
C {lab_pin.sym} 740 260 0 1 {name=l23 lab=vss}
T {matching: starve unit} 790 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 260 0 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 1080 230 0 1 {name=l24 lab=vp}
C {lab_pin.sym} 1080 290 0 1 {name=l25 lab=vdd}
T {decoupling: stage kickback} 1150 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 460 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 430 0 1 {name=l26 lab=vn}
C {lab_pin.sym} 0 490 0 1 {name=l27 lab=vss}
T {decoupling: stage kickback} 70 450 0 0 0.18 0.18 {}
