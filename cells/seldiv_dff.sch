v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p latch, first half} -40 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=Mya W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -270 0 1 {name=l2 sig_type=std_logic lab=sy}
C {lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l4 sig_type=std_logic lab=d}
T {speed: series pull-up} 150 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=Myb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=sy}
C {lab_pin.sym} 20 -170 0 1 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -200 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l8 sig_type=std_logic lab=clk}
T {speed: series pull-up} 150 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=Myc W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 1 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -70 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -100 0 0 {name=l12 sig_type=std_logic lab=d}
T {speed: matches pull-up} 150 -108 0 0 0.2 0.2 {}
T {p latch, second half} 460 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=Mza W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -330 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l14 sig_type=std_logic lab=sz}
C {lab_pin.sym} 520 -300 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l16 sig_type=std_logic lab=y}
T {speed: series pull-up} 650 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=Mzb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -230 0 1 {name=l17 sig_type=std_logic lab=sz}
C {lab_pin.sym} 520 -170 0 1 {name=l18 sig_type=std_logic lab=z}
C {lab_pin.sym} 520 -200 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 -200 0 0 {name=l20 sig_type=std_logic lab=clk}
T {speed: series pull-up} 650 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=Mzc W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -130 0 1 {name=l21 sig_type=std_logic lab=z}
C {lab_pin.sym} 520 -70 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -100 0 0 {name=l24 sig_type=std_logic lab=y}
T {speed: matches pull-up} 650 -108 0 0 0.2 0.2 {}
T {n latch, first half} 960 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=Mma W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -330 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -270 0 1 {name=l26 sig_type=std_logic lab=m}
C {lab_pin.sym} 1020 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l28 sig_type=std_logic lab=z}
T {speed: single pull-up} 1150 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=Mmb W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -230 0 1 {name=l29 sig_type=std_logic lab=m}
C {lab_pin.sym} 1020 -170 0 1 {name=l30 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1020 -200 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -200 0 0 {name=l32 sig_type=std_logic lab=clk}
T {speed: series pull-down} 1150 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=Mmc W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -130 0 1 {name=l33 sig_type=std_logic lab=sm}
C {lab_pin.sym} 1020 -70 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -100 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -100 0 0 {name=l36 sig_type=std_logic lab=z}
T {speed: series pull-down} 1150 -108 0 0 0.2 0.2 {}
T {n latch, second half} 1460 -420 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=Mqa W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -330 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -270 0 1 {name=l38 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 -300 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1480 -300 0 0 {name=l40 sig_type=std_logic lab=m}
T {drive: fanout of three} 1650 -308 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -200 0 0 {name=Mqb W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -230 0 1 {name=l41 sig_type=std_logic lab=q}
C {lab_pin.sym} 1520 -170 0 1 {name=l42 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1520 -200 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -200 0 0 {name=l44 sig_type=std_logic lab=clk}
T {speed: series pull-down} 1650 -208 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -100 0 0 {name=Mqc W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -130 0 1 {name=l45 sig_type=std_logic lab=sq}
C {lab_pin.sym} 1520 -70 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -100 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -100 0 0 {name=l48 sig_type=std_logic lab=m}
T {speed: series pull-down} 1650 -108 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -240 0 0 {name=p_clk lab=clk}
C {ipin.sym} -400 -210 0 0 {name=p_d lab=d}
C {opin.sym} -400 -180 0 0 {name=p_q lab=q}
