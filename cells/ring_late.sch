v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Timeout replica} -320 -360 0 0 0.5 0.5 {}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=vp}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=vn}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=fbg}
C {ipin.sym} -300 -180 0 0 {name=p6 lab=rgn}
C {opin.sym} -300 -160 0 0 {name=p7 lab=lgn}
C {opin.sym} -300 -140 0 0 {name=p8 lab=late}
T {starved gate on fb_g: late always reaches the detector after fb_g} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=lgn}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=fbg}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {restore only: small} 70 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=lgn}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=rgn}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {restore only: small} 430 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=lgn}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=x1}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=fbg}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {speed: strong vs starve} 790 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=x1}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=vr}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=rgn}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {speed: strong vs starve} 1150 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 W=1 L=0.3 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=vr}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=vn}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {timeout: starve share tracks the stage delay} 70 190 0 0 0.18 0.18 {}
T {sharp late, so the mux passes it like fb} -40 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=M6 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 490 0 1 {name=l21 lab=late}
C {lab_pin.sym} 20 430 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} -20 460 0 0 {name=l23 lab=lgn}
C {lab_pin.sym} 20 460 0 1 {name=l24 lab=vdd}
T {speed: drives the mux late branch} 70 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 460 0 0 {name=M7 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 430 0 1 {name=l25 lab=late}
C {lab_pin.sym} 380 490 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 340 460 0 0 {name=l27 lab=lgn}
C {lab_pin.sym} 380 460 0 1 {name=l28 lab=vss}
T {fall not timed} 430 450 0 0 0.18 0.18 {}
