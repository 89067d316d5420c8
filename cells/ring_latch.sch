v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch} -320 -320 0 0 0.5 0.5 {}
C {iopin.sym} -300 -240 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -200 0 0 {name=p3 lab=d}
C {ipin.sym} -300 -180 0 0 {name=p4 lab=clk}
C {ipin.sym} -300 -160 0 0 {name=p5 lab=clkn}
C {opin.sym} -300 -140 0 0 {name=p6 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=x}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=d}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {speed: Lmin} 70 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=x}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=d}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=clkn}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {speed: Lmin} 430 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=q}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=x}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {drive: output} 790 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=q}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=x}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {drive: output} 1150 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=f1}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=q}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {hold only: small} 70 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=x}
C {lab_pin.sym} 380 170 0 1 {name=l22 lab=f1}
C {lab_pin.sym} 340 200 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 380 200 0 1 {name=l24 lab=vdd}
T {hold only: small} 430 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 170 0 1 {name=l25 lab=x}
C {lab_pin.sym} 740 230 0 1 {name=l26 lab=f2}
C {lab_pin.sym} 700 200 0 0 {name=l27 lab=clkn}
C {lab_pin.sym} 740 200 0 1 {name=l28 lab=vss}
T {hold only: small} 790 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 170 0 1 {name=l29 lab=f2}
C {lab_pin.sym} 1100 230 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1060 200 0 0 {name=l31 lab=q}
C {lab_pin.sym} 1100 200 0 1 {name=l32 lab=vss}
T {hold only: small} 1150 190 0 0 0.18 0.18 {}
