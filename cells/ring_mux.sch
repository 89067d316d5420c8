v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Injection mux} -320 -440 0 0 0.5 0.5 {}
C {iopin.sym} -300 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -340 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=vp}
C {ipin.sym} -300 -300 0 0 {name=p4 lab=vn}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=fb}
C {ipin.sym} -300 -260 0 0 {name=p6 lab=opened}
C {ipin.sym} -300 -240 0 0 {name=p7 lab=win}
C {ipin.sym} -300 -220 0 0 {name=p8 lab=winn}
C {ipin.sym} -300 -200 0 0 {name=p9 lab=armed}
C {ipin.sym} -300 -180 0 0 {name=p10 lab=ref}
C {ipin.sym} -300 -160 0 0 {name=p11 lab=late}
C {opin.sym} -300 -140 0 0 {name=p12 lab=n1}
T {pull-up, the static complement of the pull-down} -40 -110 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M1 W=2 L=0.35 nf=1 mult=21 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=vpi}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {flicker: matches stages} 70 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=M2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 30 0 1 {name=l5 lab=x2}
C {lab_pin.sym} 380 -30 0 1 {name=l6 lab=vpi}
C {lab_pin.sym} 340 0 0 0 {name=l7 lab=win}
C {lab_pin.sym} 380 0 0 1 {name=l8 lab=vdd}
T {load: x2 hangs on n1 while ref injects, so it is kept small} 430 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 30 0 1 {name=l9 lab=x3}
C {lab_pin.sym} 740 -30 0 1 {name=l10 lab=vpi}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=ref}
C {lab_pin.sym} 740 0 0 1 {name=l12 lab=vdd}
T {hold in the window only} 790 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 30 0 1 {name=l13 lab=x3}
C {lab_pin.sym} 1100 -30 0 1 {name=l14 lab=vpi}
C {lab_pin.sym} 1060 0 0 0 {name=l15 lab=armed}
C {lab_pin.sym} 1100 0 0 1 {name=l16 lab=vdd}
T {hold in the window only} 1150 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=x2}
C {lab_pin.sym} 20 170 0 1 {name=l18 lab=x3}
C {lab_pin.sym} -20 200 0 0 {name=l19 lab=late}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
T {hold in the window only} 70 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=M6 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 230 0 1 {name=l21 lab=n1}
C {lab_pin.sym} 380 170 0 1 {name=l22 lab=x2}
C {lab_pin.sym} 340 200 0 0 {name=l23 lab=fb}
C {lab_pin.sym} 380 200 0 1 {name=l24 lab=vdd}
T {load: x2 hangs on n1 while ref injects, so it is kept small} 430 190 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 230 0 1 {name=l25 lab=n1}
C {lab_pin.sym} 740 170 0 1 {name=l26 lab=x2}
C {lab_pin.sym} 700 200 0 0 {name=l27 lab=opened}
C {lab_pin.sym} 740 200 0 1 {name=l28 lab=vdd}
T {hold in the window only} 790 190 0 0 0.18 0.18 {}
T {fb branch, outside the window} -40 350 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M8 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 0 1 {name=l29 lab=n1}
C {lab_pin.sym} 20 490 0 1 {name=l30 lab=y1}
C {lab_pin.sym} -20 460 0 0 {name=l31 lab=winn}
C {lab_pin.sym} 20 460 0 1 {name=l32 lab=vss}
T {speed: 3-stack} 70 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 460 0 0 {name=M9 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 430 0 1 {name=l33 lab=y1}
C {lab_pin.sym} 380 490 0 1 {name=l34 lab=y2}
C {lab_pin.sym} 340 460 0 0 {name=l35 lab=fb}
C {lab_pin.sym} 380 460 0 1 {name=l36 lab=vss}
T {matching: ref device} 430 450 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 460 0 0 {name=M10 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 430 0 1 {name=l37 lab=y2}
C {lab_pin.sym} 740 490 0 1 {name=l38 lab=vni}
C {lab_pin.sym} 700 460 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 740 460 0 1 {name=l40 lab=vss}
T {matching: ref stack} 790 450 0 0 0.18 0.18 {}
T {ref branch, gated at both ends so ref never loads n1 or vni outside the window} -40 610 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=M11 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 690 0 1 {name=l41 lab=n1}
C {lab_pin.sym} 20 750 0 1 {name=l42 lab=y3}
C {lab_pin.sym} -20 720 0 0 {name=l43 lab=win}
C {lab_pin.sym} 20 720 0 1 {name=l44 lab=vss}
T {speed: 3-stack} 70 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 720 0 0 {name=M12 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 690 0 1 {name=l45 lab=y3}
C {lab_pin.sym} 380 750 0 1 {name=l46 lab=y4}
C {lab_pin.sym} 340 720 0 0 {name=l47 lab=ref}
C {lab_pin.sym} 380 720 0 1 {name=l48 lab=vss}
T {speed: lvt, ref fast path} 430 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 720 0 0 {name=M13 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 690 0 1 {name=l49 lab=y4}
C {lab_pin.sym} 740 750 0 1 {name=l50 lab=vni}
C {lab_pin.sym} 700 720 0 0 {name=l51 lab=armed}
C {lab_pin.sym} 740 720 0 1 {name=l52 lab=vss}
T {speed: 3-stack} 790 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 720 0 0 {name=M14 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1100 750 0 1 {name=l53 lab=pc}
C {lab_pin.sym} 1100 690 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1060 720 0 0 {name=l55 lab=armed}
C {lab_pin.sym} 1100 720 0 1 {name=l56 lab=vdd}
T {precharge: small} 1150 710 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 920 0 0 {name=M15 W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 950 0 1 {name=l57 lab=y3}
C {lab_pin.sym} 20 890 0 1 {name=l58 lab=pc}
C {lab_pin.sym} -20 920 0 0 {name=l59 lab=win}
C {lab_pin.sym} 20 920 0 1 {name=l60 lab=vdd}
T {precharge: small} 70 910 0 0 0.18 0.18 {}
T {late branch and starve} -40 1070 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1180 0 0 {name=M16 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1150 0 1 {name=l61 lab=n1}
C {lab_pin.sym} 20 1210 0 1 {name=l62 lab=lx}
C {lab_pin.sym} -20 1180 0 0 {name=l63 lab=late}
C {lab_pin.sym} 20 1180 0 1 {name=l64 lab=vss}
T {timeout: not starved, so n1 follows late at once} 70 1170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1180 0 0 {name=M18 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 1150 0 1 {name=l65 lab=lx}
C {lab_pin.sym} 380 1210 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 340 1180 0 0 {name=l67 lab=fb}
C {lab_pin.sym} 380 1180 0 1 {name=l68 lab=vss}
T {release: n1 is free to rise once fb falls} 430 1170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1180 0 0 {name=M17 W=1 L=0.3 nf=1 mult=21 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 1150 0 1 {name=l69 lab=vni}
C {lab_pin.sym} 740 1210 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 700 1180 0 0 {name=l71 lab=vn}
C {lab_pin.sym} 740 1180 0 1 {name=l72 lab=vss}
T {flicker: matches stages} 790 1170 0 0 0.18 0.18 {}
