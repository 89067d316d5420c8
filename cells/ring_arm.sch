v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Arm latch} -320 -400 0 0 0.5 0.5 {}
C {iopin.sym} -300 -320 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -280 0 0 {name=p3 lab=ref}
C {ipin.sym} -300 -260 0 0 {name=p4 lab=refn}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=win}
C {ipin.sym} -300 -220 0 0 {name=p6 lab=winn}
C {ipin.sym} -300 -200 0 0 {name=p7 lab=en}
C {ipin.sym} -300 -180 0 0 {name=p8 lab=enn}
C {opin.sym} -300 -160 0 0 {name=p9 lab=arm}
C {opin.sym} -300 -140 0 0 {name=p10 lab=armn}
T {armn = not(arm + refn.winn.en), sets on ref low outside the window} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=armn}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=arm}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {speed: Lmin} 70 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -30 0 1 {name=l5 lab=armn}
C {lab_pin.sym} 380 30 0 1 {name=l6 lab=a1}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=refn}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vss}
T {drive: 3-stack} 430 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M3 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -30 0 1 {name=l9 lab=a1}
C {lab_pin.sym} 740 30 0 1 {name=l10 lab=a2}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=winn}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vss}
T {drive: 3-stack} 790 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M4 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 -30 0 1 {name=l13 lab=a2}
C {lab_pin.sym} 1100 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=en}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vss}
T {drive: 3-stack} 1150 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=a3}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=arm}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {drive: 2-stack} 70 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=armn}
C {lab_pin.sym} 380 170 0 1 {name=l22 lab=a3}
C {lab_pin.sym} 340 200 0 0 {name=l23 lab=refn}
C {lab_pin.sym} 380 200 0 1 {name=l24 lab=vdd}
T {drive: 2-stack} 430 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 230 0 1 {name=l25 lab=armn}
C {lab_pin.sym} 740 170 0 1 {name=l26 lab=a3}
C {lab_pin.sym} 700 200 0 0 {name=l27 lab=winn}
C {lab_pin.sym} 740 200 0 1 {name=l28 lab=vdd}
T {drive: 2-stack} 790 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 230 0 1 {name=l29 lab=armn}
C {lab_pin.sym} 1100 170 0 1 {name=l30 lab=a3}
C {lab_pin.sym} 1060 200 0 0 {name=l31 lab=en}
C {lab_pin.sym} 1100 200 0 1 {name=l32 lab=vdd}
T {drive: 2-stack} 1150 190 0 0 0.18 0.18 {}
T {arm = not(armn + used.winn + enn), clears after a used window} -40 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M9 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 1 {name=l33 lab=arm}
C {lab_pin.sym} 20 490 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 460 0 0 {name=l35 lab=armn}
C {lab_pin.sym} 20 460 0 1 {name=l36 lab=vss}
T {speed: Lmin} 70 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 460 0 0 {name=M10 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 430 0 1 {name=l37 lab=arm}
C {lab_pin.sym} 380 490 0 1 {name=l38 lab=a4}
C {lab_pin.sym} 340 460 0 0 {name=l39 lab=used}
C {lab_pin.sym} 380 460 0 1 {name=l40 lab=vss}
T {speed: Lmin} 430 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 460 0 0 {name=M11 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 430 0 1 {name=l41 lab=a4}
C {lab_pin.sym} 740 490 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 700 460 0 0 {name=l43 lab=winn}
C {lab_pin.sym} 740 460 0 1 {name=l44 lab=vss}
T {speed: Lmin} 790 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 460 0 0 {name=M12 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 430 0 1 {name=l45 lab=arm}
C {lab_pin.sym} 1100 490 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1060 460 0 0 {name=l47 lab=enn}
C {lab_pin.sym} 1100 460 0 1 {name=l48 lab=vss}
T {speed: Lmin} 1150 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M13 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 690 0 1 {name=l49 lab=a5}
C {lab_pin.sym} 20 630 0 1 {name=l50 lab=vdd}
C {lab_pin.sym} -20 660 0 0 {name=l51 lab=armn}
C {lab_pin.sym} 20 660 0 1 {name=l52 lab=vdd}
T {drive: 3-stack} 70 650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 660 0 0 {name=M14 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 690 0 1 {name=l53 lab=a6}
C {lab_pin.sym} 380 630 0 1 {name=l54 lab=a5}
C {lab_pin.sym} 340 660 0 0 {name=l55 lab=enn}
C {lab_pin.sym} 380 660 0 1 {name=l56 lab=vdd}
T {drive: 3-stack} 430 650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=M15 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 690 0 1 {name=l57 lab=arm}
C {lab_pin.sym} 740 630 0 1 {name=l58 lab=a6}
C {lab_pin.sym} 700 660 0 0 {name=l59 lab=used}
C {lab_pin.sym} 740 660 0 1 {name=l60 lab=vdd}
T {drive: 3-stack} 790 650 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 660 0 0 {name=M16 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 690 0 1 {name=l61 lab=arm}
C {lab_pin.sym} 1100 630 0 1 {name=l62 lab=a6}
C {lab_pin.sym} 1060 660 0 0 {name=l63 lab=winn}
C {lab_pin.sym} 1100 660 0 1 {name=l64 lab=vdd}
T {drive: 3-stack} 1150 650 0 0 0.18 0.18 {}
T {usedn = not(used + win.arm.ref)} -40 810 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 920 0 0 {name=M17 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 890 0 1 {name=l65 lab=usedn}
C {lab_pin.sym} 20 950 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -20 920 0 0 {name=l67 lab=used}
C {lab_pin.sym} 20 920 0 1 {name=l68 lab=vss}
T {speed: Lmin} 70 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 920 0 0 {name=M18 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 890 0 1 {name=l69 lab=usedn}
C {lab_pin.sym} 380 950 0 1 {name=l70 lab=a7}
C {lab_pin.sym} 340 920 0 0 {name=l71 lab=ref}
C {lab_pin.sym} 380 920 0 1 {name=l72 lab=vss}
T {drive: 3-stack} 430 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 920 0 0 {name=M19 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 890 0 1 {name=l73 lab=a7}
C {lab_pin.sym} 740 950 0 1 {name=l74 lab=a8}
C {lab_pin.sym} 700 920 0 0 {name=l75 lab=arm}
C {lab_pin.sym} 740 920 0 1 {name=l76 lab=vss}
T {drive: 3-stack} 790 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 920 0 0 {name=M20 W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 890 0 1 {name=l77 lab=a8}
C {lab_pin.sym} 1100 950 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1060 920 0 0 {name=l79 lab=win}
C {lab_pin.sym} 1100 920 0 1 {name=l80 lab=vss}
T {drive: 3-stack} 1150 910 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1120 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1150 0 1 {name=l81 lab=a9}
C {lab_pin.sym} 20 1090 0 1 {name=l82 lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l83 lab=used}
C {lab_pin.sym} 20 1120 0 1 {name=l84 lab=vdd}
T {drive: 2-stack} 70 1110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1120 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1150 0 1 {name=l85 lab=usedn}
C {lab_pin.sym} 380 1090 0 1 {name=l86 lab=a9}
C {lab_pin.sym} 340 1120 0 0 {name=l87 lab=ref}
C {lab_pin.sym} 380 1120 0 1 {name=l88 lab=vdd}
T {drive: 2-stack} 430 1110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1120 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1150 0 1 {name=l89 lab=usedn}
C {lab_pin.sym} 740 1090 0 1 {name=l90 lab=a9}
C {lab_pin.sym} 700 1120 0 0 {name=l91 lab=arm}
C {lab_pin.sym} 740 1120 0 1 {name=l92 lab=vdd}
T {drive: 2-stack} 790 1110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1120 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1150 0 1 {name=l93 lab=usedn}
C {lab_pin.sym} 1100 1090 0 1 {name=l94 lab=a9}
C {lab_pin.sym} 1060 1120 0 0 {name=l95 lab=win}
C {lab_pin.sym} 1100 1120 0 1 {name=l96 lab=vdd}
T {drive: 2-stack} 1150 1110 0 0 0.18 0.18 {}
T {used = not(usedn + armn), cleared once arm is clear} -40 1270 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1380 0 0 {name=M25 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1350 0 1 {name=l97 lab=used}
C {lab_pin.sym} 20 1410 0 1 {name=l98 lab=vss}
C {lab_pin.sym} -20 1380 0 0 {name=l99 lab=usedn}
C {lab_pin.sym} 20 1380 0 1 {name=l100 lab=vss}
T {speed: Lmin} 70 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1380 0 0 {name=M26 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1350 0 1 {name=l101 lab=used}
C {lab_pin.sym} 380 1410 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 340 1380 0 0 {name=l103 lab=armn}
C {lab_pin.sym} 380 1380 0 1 {name=l104 lab=vss}
T {speed: Lmin} 430 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1380 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1410 0 1 {name=l105 lab=a10}
C {lab_pin.sym} 740 1350 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 700 1380 0 0 {name=l107 lab=usedn}
C {lab_pin.sym} 740 1380 0 1 {name=l108 lab=vdd}
T {drive: 2-stack} 790 1370 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1380 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 1410 0 1 {name=l109 lab=used}
C {lab_pin.sym} 1100 1350 0 1 {name=l110 lab=a10}
C {lab_pin.sym} 1060 1380 0 0 {name=l111 lab=armn}
C {lab_pin.sym} 1100 1380 0 1 {name=l112 lab=vdd}
T {drive: 2-stack} 1150 1370 0 0 0.18 0.18 {}
