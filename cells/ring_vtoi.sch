v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {V to I} -400 -500 0 0 0.5 0.5 {}
T {control current less its copy at v_low, on a resistor floor from vp} -400 -450 0 0 0.25 0.25 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=v_low}
C {ipin.sym} -400 140 0 0 {name=p4 lab=vctrl}
C {opin.sym} 960 -180 0 0 {name=p5 lab=vp}
C {opin.sym} 960 40 0 0 {name=p6 lab=vn}
N -400 -400 840 -400 {lab=vdd}
N -400 400 840 400 {lab=vss}
N 20 -400 20 -330 {lab=vdd}
N 20 -270 20 -180 {lab=copy}
N 20 -180 20 -90 {lab=copy}
N -20 -300 -60 -300 {lab=copy}
N -60 -300 -60 -180 {lab=copy}
N -60 -180 20 -180 {lab=copy}
N 20 -30 20 70 {lab=copy_source}
N 20 130 20 400 {lab=vss}
N -400 -60 -20 -60 {lab=v_low}
N 180 -400 180 -330 {lab=vdd}
N 140 -300 100 -300 {lab=copy}
N 100 -300 100 -180 {lab=copy}
N 100 -180 20 -180 {lab=copy}
N 180 -270 180 -180 {lab=vp}
N 180 -180 240 -180 {lab=vp}
N 320 -400 320 -330 {lab=vdd}
N 320 -270 320 -180 {lab=vp}
N 320 -180 320 -90 {lab=vp}
N 280 -300 240 -300 {lab=vp}
N 240 -300 240 -180 {lab=vp}
N 240 -180 320 -180 {lab=vp}
N 320 -30 320 70 {lab=source}
N 320 130 320 400 {lab=vss}
N -400 140 200 140 {lab=vctrl}
N 200 140 200 -60 {lab=vctrl}
N 200 -60 280 -60 {lab=vctrl}
N 320 -180 440 -180 {lab=vp}
N 440 -180 440 -30 {lab=vp}
N 440 30 440 400 {lab=vss}
N 540 -400 540 -330 {lab=vdd}
N 540 -270 540 -180 {lab=vp}
N 440 -180 540 -180 {lab=vp}
N 700 -400 700 -330 {lab=vdd}
N 660 -300 620 -300 {lab=vp}
N 620 -300 620 -180 {lab=vp}
N 540 -180 620 -180 {lab=vp}
N 620 -180 960 -180 {lab=vp}
N 700 -270 700 40 {lab=vn}
N 660 100 620 100 {lab=vn}
N 620 100 620 40 {lab=vn}
N 620 40 700 40 {lab=vn}
N 700 40 700 70 {lab=vn}
N 700 130 700 400 {lab=vss}
N 820 190 820 400 {lab=vss}
N 820 130 820 40 {lab=vn}
N 700 40 820 40 {lab=vn}
N 820 40 960 40 {lab=vn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M6 W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -300 0 1 {name=l1 lab=vdd}
T {matching: starve unit} -250 -270 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -60 0 0 {name=M7 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -60 0 1 {name=l2 lab=vss}
T {matching: copy of M2} -250 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 20 100 0 0 {name=R2 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 100 0 0 {name=l3 lab=vss}
T {matching: copy of R1} -250 110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -300 0 0 {name=M8 W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -300 0 1 {name=l4 lab=vdd}
T {matching: starve unit} 100 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -300 0 0 {name=M3 W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -300 0 1 {name=l5 lab=vdd}
T {matching: starve unit} 330 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 0 {name=M2 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -60 0 1 {name=l6 lab=vss}
T {headroom: lvt, on at 0.5 V} 250 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 320 100 0 0 {name=R1 L=10 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 100 0 0 {name=l7 lab=vss}
T {range: 0.7 V of control adds 1.3 floors} 250 160 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 440 0 0 0 {name=R3 L=103 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {floor: band 0 at v_low under 600 MHz fast and hot} 460 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 -300 2 0 {name=C1 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {decoupling: stage kickback} 400 -370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -300 0 0 {name=M4 W=2 L=0.35 nf=1 mult=2 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 -300 0 1 {name=l9 lab=vdd}
T {matching: starve unit} 760 -250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=M5 W=1 L=0.3 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 100 0 1 {name=l10 lab=vss}
T {matching: starve unit} 520 180 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 160 0 0 {name=C2 model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
T {decoupling: stage kickback} 840 230 0 0 0.18 0.18 {}
C {lab_wire.sym} 320 20 0 0 {name=l11 sig_type=std_logic lab=source}
C {lab_wire.sym} -60 -240 0 0 {name=l12 sig_type=std_logic lab=copy}
C {lab_wire.sym} 20 20 0 0 {name=l13 sig_type=std_logic lab=copy_source}
