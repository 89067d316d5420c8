v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window flags} -320 -360 0 0 0.5 0.5 {}
C {iopin.sym} -300 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -240 0 0 {name=p3 lab=win}
C {ipin.sym} -300 -220 0 0 {name=p4 lab=arm}
C {ipin.sym} -300 -200 0 0 {name=p5 lab=ref}
C {ipin.sym} -300 -180 0 0 {name=p6 lab=late}
C {opin.sym} -300 -160 0 0 {name=p7 lab=early}
C {opin.sym} -300 -140 0 0 {name=p8 lab=late_first}
T {non-overlapping inside and outside phases} -40 -110 0 0 0.3 0.3 {}
C {ring_not.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 0 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -80 20 0 0 {name=l3 lab=win}
C {lab_pin.sym} 80 -20 0 1 {name=l4 lab=delayn}
C {ring_not.sym} 360 0 0 0 {name=x2}
C {lab_pin.sym} 280 -20 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 280 20 0 0 {name=l7 lab=delayn}
C {lab_pin.sym} 440 -20 0 1 {name=l8 lab=delayed}
C {ring_nand2.sym} 720 0 0 0 {name=x3}
C {lab_pin.sym} 640 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 640 -10 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 640 10 0 0 {name=l11 lab=win}
C {lab_pin.sym} 640 30 0 0 {name=l12 lab=delayed}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=insiden}
C {ring_not.sym} 1080 0 0 0 {name=x4}
C {lab_pin.sym} 1000 -20 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 20 0 0 {name=l16 lab=insiden}
C {lab_pin.sym} 1160 -20 0 1 {name=l17 lab=inside}
C {ring_nor2.sym} 0 200 0 0 {name=x5}
C {lab_pin.sym} -80 170 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -80 190 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -80 210 0 0 {name=l20 lab=win}
C {lab_pin.sym} -80 230 0 0 {name=l21 lab=delayed}
C {lab_pin.sym} 80 170 0 1 {name=l22 lab=outside}
C {ring_not.sym} 360 200 0 0 {name=x6}
C {lab_pin.sym} 280 180 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 280 220 0 0 {name=l25 lab=outside}
C {lab_pin.sym} 440 180 0 1 {name=l26 lab=outsiden}
T {early: armed ref already high at the opening, moved out at the close} -40 350 0 0 0.3 0.3 {}
C {ring_nand2.sym} 0 460 0 0 {name=x7}
C {lab_pin.sym} -80 430 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -80 450 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -80 470 0 0 {name=l29 lab=arm}
C {lab_pin.sym} -80 490 0 0 {name=l30 lab=ref}
C {lab_pin.sym} 80 430 0 1 {name=l31 lab=armedn}
C {ring_latch.sym} 360 460 0 0 {name=x8}
C {lab_pin.sym} 280 420 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 280 440 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 280 460 0 0 {name=l34 lab=armedn}
C {lab_pin.sym} 280 480 0 0 {name=l35 lab=outside}
C {lab_pin.sym} 280 500 0 0 {name=l36 lab=outsiden}
C {lab_pin.sym} 440 420 0 1 {name=l37 lab=opening}
C {ring_latch.sym} 720 460 0 0 {name=x9}
C {lab_pin.sym} 640 420 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 640 440 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 640 460 0 0 {name=l40 lab=opening}
C {lab_pin.sym} 640 480 0 0 {name=l41 lab=inside}
C {lab_pin.sym} 640 500 0 0 {name=l42 lab=insiden}
C {lab_pin.sym} 800 420 0 1 {name=l43 lab=earlyn}
C {ring_latch.sym} 1080 460 0 0 {name=x10}
C {lab_pin.sym} 1000 420 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 1000 440 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1000 460 0 0 {name=l46 lab=earlyn}
C {lab_pin.sym} 1000 480 0 0 {name=l47 lab=outside}
C {lab_pin.sym} 1000 500 0 0 {name=l48 lab=outsiden}
C {lab_pin.sym} 1160 420 0 1 {name=l49 lab=early}
T {late won: set by late, cleared inside the next window unless late wins again} -40 610 0 0 0.3 0.3 {}
C {ring_not.sym} 0 720 0 0 {name=x12}
C {lab_pin.sym} -80 700 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} -80 720 0 0 {name=l51 lab=vss}
C {lab_pin.sym} -80 740 0 0 {name=l52 lab=late}
C {lab_pin.sym} 80 700 0 1 {name=l53 lab=latn}
C {sky130_fd_pr/nfet_01v8.sym} 360 720 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 690 0 1 {name=l54 lab=lostn}
C {lab_pin.sym} 380 750 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 340 720 0 0 {name=l56 lab=late}
C {lab_pin.sym} 380 720 0 1 {name=l57 lab=vss}
T {speed: Lmin} 430 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=M2 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 690 0 1 {name=l58 lab=lostn}
C {lab_pin.sym} 740 750 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 700 720 0 0 {name=l60 lab=won}
C {lab_pin.sym} 740 720 0 1 {name=l61 lab=vss}
T {speed: Lmin} 790 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 720 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 750 0 1 {name=l62 lab=b1}
C {lab_pin.sym} 1100 690 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1060 720 0 0 {name=l64 lab=late}
C {lab_pin.sym} 1100 720 0 1 {name=l65 lab=vdd}
T {drive: 2-stack} 1150 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 950 0 1 {name=l66 lab=lostn}
C {lab_pin.sym} 20 890 0 1 {name=l67 lab=b1}
C {lab_pin.sym} -20 920 0 0 {name=l68 lab=won}
C {lab_pin.sym} 20 920 0 1 {name=l69 lab=vdd}
T {drive: 2-stack} 70 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 920 0 0 {name=M5 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 890 0 1 {name=l70 lab=won}
C {lab_pin.sym} 380 950 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 340 920 0 0 {name=l72 lab=lostn}
C {lab_pin.sym} 380 920 0 1 {name=l73 lab=vss}
T {speed: Lmin} 430 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 920 0 0 {name=M6 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 890 0 1 {name=l74 lab=won}
C {lab_pin.sym} 740 950 0 1 {name=l75 lab=b2}
C {lab_pin.sym} 700 920 0 0 {name=l76 lab=inside}
C {lab_pin.sym} 740 920 0 1 {name=l77 lab=vss}
T {drive: 2-stack} 790 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 920 0 0 {name=M7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 890 0 1 {name=l78 lab=b2}
C {lab_pin.sym} 1100 950 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1060 920 0 0 {name=l80 lab=latn}
C {lab_pin.sym} 1100 920 0 1 {name=l81 lab=vss}
T {drive: 2-stack} 1150 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1150 0 1 {name=l82 lab=b3}
C {lab_pin.sym} 20 1090 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l84 lab=lostn}
C {lab_pin.sym} 20 1120 0 1 {name=l85 lab=vdd}
T {drive: 2-stack} 70 1110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1120 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1150 0 1 {name=l86 lab=won}
C {lab_pin.sym} 380 1090 0 1 {name=l87 lab=b3}
C {lab_pin.sym} 340 1120 0 0 {name=l88 lab=inside}
C {lab_pin.sym} 380 1120 0 1 {name=l89 lab=vdd}
T {drive: 2-stack} 430 1110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1120 0 0 {name=M10 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1150 0 1 {name=l90 lab=won}
C {lab_pin.sym} 740 1090 0 1 {name=l91 lab=b3}
C {lab_pin.sym} 700 1120 0 0 {name=l92 lab=latn}
C {lab_pin.sym} 740 1120 0 1 {name=l93 lab=vdd}
T {drive: 2-stack} 790 1110 0 0 0.18 0.18 {}
T {late_first moved out at the close} -40 1270 0 0 0.3 0.3 {}
C {ring_latch.sym} 0 1380 0 0 {name=x11}
C {lab_pin.sym} -80 1340 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} -80 1360 0 0 {name=l95 lab=vss}
C {lab_pin.sym} -80 1380 0 0 {name=l96 lab=lostn}
C {lab_pin.sym} -80 1400 0 0 {name=l97 lab=outside}
C {lab_pin.sym} -80 1420 0 0 {name=l98 lab=outsiden}
C {lab_pin.sym} 80 1340 0 1 {name=l99 lab=late_first}
