v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfd: tri-state detector, reset width set by a starved pfet} -400 -120 0 0 0.5 0.5 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 30 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 60 0 0 {name=p3 lab=ref_g}
C {ipin.sym} -400 90 0 0 {name=p4 lab=fb_g}
C {ipin.sym} -400 120 0 0 {name=p5 lab=late}
C {ipin.sym} -400 150 0 0 {name=p6 lab=en}
C {opin.sym} -400 180 0 0 {name=p7 lab=up}
C {opin.sym} -400 210 0 0 {name=p8 lab=dn}
T {en and late inverters} -60 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=MPen W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 310 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=l2 lab=enb}
C {lab_pin.sym} 20 340 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 340 0 0 {name=l4 lab=en}
T {minimum: en is static} -40 388 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 0 0 {name=MNen W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 310 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 320 370 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 340 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 280 340 0 0 {name=l8 lab=en}
T {minimum: en is static} 260 388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 340 0 0 {name=MPlate W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 310 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 620 370 0 1 {name=l10 lab=lateb}
C {lab_pin.sym} 620 340 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 580 340 0 0 {name=l12 lab=late}
T {drive: four gates, late clears at once} 560 388 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 340 0 0 {name=MNlate W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 310 0 1 {name=l13 lab=lateb}
C {lab_pin.sym} 920 370 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 340 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 880 340 0 0 {name=l16 lab=late}
T {drive: four gates, late clears at once} 860 388 0 0 0.2 0.2 {}
C {param.sym} 1200 340 0 0 {name=s1 value="wire_load=1"}
T {up side} -60 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 680 0 0 {name=MParmu W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 650 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 710 0 1 {name=l18 lab=p1u}
C {lab_pin.sym} 20 680 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} -20 680 0 0 {name=l20 lab=ref_g}
T {small: precharge has a whole frame} -40 728 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 680 0 0 {name=MPheldu W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 650 0 1 {name=l21 lab=p1u}
C {lab_pin.sym} 320 710 0 1 {name=l22 lab=p2u}
C {lab_pin.sym} 320 680 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 280 680 0 0 {name=l24 lab=qu}
T {small: precharge has a whole frame} 260 728 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 680 0 0 {name=MPlateu W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 650 0 1 {name=l25 lab=p2u}
C {lab_pin.sym} 620 710 0 1 {name=l26 lab=p3u}
C {lab_pin.sym} 620 680 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 680 0 0 {name=l28 lab=late}
T {small: precharge has a whole frame} 560 728 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 680 0 0 {name=MPenu W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 650 0 1 {name=l29 lab=p3u}
C {lab_pin.sym} 920 710 0 1 {name=l30 lab=xu}
C {lab_pin.sym} 920 680 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 880 680 0 0 {name=l32 lab=enb}
T {small: precharge has a whole frame} 860 728 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 680 0 0 {name=MNbothuu W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 650 0 1 {name=l33 lab=xu}
C {lab_pin.sym} 1220 710 0 1 {name=l34 lab=ru}
C {lab_pin.sym} 1220 680 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1180 680 0 0 {name=l36 lab=qu}
T {speed: quick next to the delay pfet} 1160 728 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 680 0 0 {name=MNbothdu W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 650 0 1 {name=l37 lab=ru}
C {lab_pin.sym} 1520 710 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1520 680 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1480 680 0 0 {name=l40 lab=qd}
T {speed: quick next to the delay pfet} 1460 728 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 680 0 0 {name=MNlateu W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 650 0 1 {name=l41 lab=xu}
C {lab_pin.sym} 1820 710 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 1820 680 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1780 680 0 0 {name=l44 lab=late}
T {small: the kill pfet clears y} 1760 728 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MNenu W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 910 0 1 {name=l45 lab=xu}
C {lab_pin.sym} 20 970 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 20 940 0 1 {name=l47 lab=vss}
C {lab_pin.sym} -20 940 0 0 {name=l48 lab=enb}
T {minimum: en is static} -40 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 940 0 0 {name=MPclru W=1.03 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 910 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 320 970 0 1 {name=l50 lab=yu}
C {lab_pin.sym} 320 940 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 280 940 0 0 {name=l52 lab=xu}
T {delay: sets the reset width, pfet current spreads least over corners} 260 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 940 0 0 {name=MPkillu W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 910 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 620 970 0 1 {name=l54 lab=yu}
C {lab_pin.sym} 620 940 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 580 940 0 0 {name=l56 lab=lateb}
T {drive: late clears y at once} 560 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 940 0 0 {name=MNclku W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 910 0 1 {name=l57 lab=yu}
C {lab_pin.sym} 920 970 0 1 {name=l58 lab=mu}
C {lab_pin.sym} 920 940 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 880 940 0 0 {name=l60 lab=ref_g}
T {speed: input edge to output} 860 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 940 0 0 {name=MNsetu W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 910 0 1 {name=l61 lab=mu}
C {lab_pin.sym} 1220 970 0 1 {name=l62 lab=nu}
C {lab_pin.sym} 1220 940 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1180 940 0 0 {name=l64 lab=xu}
T {speed: stacked with the input} 1160 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 940 0 0 {name=MNcutu W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 910 0 1 {name=l65 lab=nu}
C {lab_pin.sym} 1520 970 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1520 940 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1480 940 0 0 {name=l68 lab=lateb}
T {speed: stacked with the input} 1460 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 940 0 0 {name=MPkeepu W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 910 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1820 970 0 1 {name=l70 lab=yu}
C {lab_pin.sym} 1820 940 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1780 940 0 0 {name=l72 lab=qu}
T {weak: long, only holds against leakage} 1760 988 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPqu W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l74 lab=qu}
C {lab_pin.sym} 20 1200 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l76 lab=yu}
T {speed: inside the reset loop} -40 1248 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MNqu W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1170 0 1 {name=l77 lab=qu}
C {lab_pin.sym} 320 1230 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 280 1200 0 0 {name=l80 lab=yu}
T {speed: inside the reset loop} 260 1248 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MPqbu W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1170 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 620 1230 0 1 {name=l82 lab=qbu}
C {lab_pin.sym} 620 1200 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 580 1200 0 0 {name=l84 lab=qu}
T {taper: 3x to the output} 560 1248 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=MNqbu W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1170 0 1 {name=l85 lab=qbu}
C {lab_pin.sym} 920 1230 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 880 1200 0 0 {name=l88 lab=qu}
T {taper: 3x to the output} 860 1248 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPoutu W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1170 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1220 1230 0 1 {name=l90 lab=up}
C {lab_pin.sym} 1220 1200 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1180 1200 0 0 {name=l92 lab=qbu}
T {drive: pump gates and wire} 1160 1248 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNoutu W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1170 0 1 {name=l93 lab=up}
C {lab_pin.sym} 1520 1230 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1520 1200 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1480 1200 0 0 {name=l96 lab=qbu}
T {drive: pump gates and wire} 1460 1248 0 0 0.2 0.2 {}
C {capa.sym} 1800 1200 0 0 {name=Cwxu m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 1170 0 1 {name=l97 lab=xu}
C {lab_pin.sym} 1800 1230 0 1 {name=l98 lab=vss}
C {capa.sym} 0 1460 0 0 {name=Cwyu m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 1430 0 1 {name=l99 lab=yu}
C {lab_pin.sym} 0 1490 0 1 {name=l100 lab=vss}
C {capa.sym} 300 1460 0 0 {name=Cwqu m=1 value="'wire_load*2f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 1430 0 1 {name=l101 lab=qu}
C {lab_pin.sym} 300 1490 0 1 {name=l102 lab=vss}
C {capa.sym} 600 1460 0 0 {name=Cwou m=1 value="'wire_load*5f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 1430 0 1 {name=l103 lab=up}
C {lab_pin.sym} 600 1490 0 1 {name=l104 lab=vss}
T {dn side} -60 1680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MParmd W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1770 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l106 lab=p1d}
C {lab_pin.sym} 20 1800 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l108 lab=fb_g}
T {small: precharge has a whole frame} -40 1848 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=MPheldd W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1770 0 1 {name=l109 lab=p1d}
C {lab_pin.sym} 320 1830 0 1 {name=l110 lab=p2d}
C {lab_pin.sym} 320 1800 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 280 1800 0 0 {name=l112 lab=qd}
T {small: precharge has a whole frame} 260 1848 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MPlated W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1770 0 1 {name=l113 lab=p2d}
C {lab_pin.sym} 620 1830 0 1 {name=l114 lab=p3d}
C {lab_pin.sym} 620 1800 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 580 1800 0 0 {name=l116 lab=late}
T {small: precharge has a whole frame} 560 1848 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1800 0 0 {name=MPend W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1770 0 1 {name=l117 lab=p3d}
C {lab_pin.sym} 920 1830 0 1 {name=l118 lab=xd}
C {lab_pin.sym} 920 1800 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 880 1800 0 0 {name=l120 lab=enb}
T {small: precharge has a whole frame} 860 1848 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1800 0 0 {name=MNbothud W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1770 0 1 {name=l121 lab=xd}
C {lab_pin.sym} 1220 1830 0 1 {name=l122 lab=rd}
C {lab_pin.sym} 1220 1800 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1180 1800 0 0 {name=l124 lab=qu}
T {speed: quick next to the delay pfet} 1160 1848 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1800 0 0 {name=MNbothdd W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1770 0 1 {name=l125 lab=rd}
C {lab_pin.sym} 1520 1830 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1520 1800 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1480 1800 0 0 {name=l128 lab=qd}
T {speed: quick next to the delay pfet} 1460 1848 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MNlated W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 1770 0 1 {name=l129 lab=xd}
C {lab_pin.sym} 1820 1830 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1820 1800 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 1780 1800 0 0 {name=l132 lab=late}
T {small: the kill pfet clears y} 1760 1848 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2060 0 0 {name=MNend W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2030 0 1 {name=l133 lab=xd}
C {lab_pin.sym} 20 2090 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 20 2060 0 1 {name=l135 lab=vss}
C {lab_pin.sym} -20 2060 0 0 {name=l136 lab=enb}
T {minimum: en is static} -40 2108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2060 0 0 {name=MPclrd W=1.03 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2030 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 320 2090 0 1 {name=l138 lab=yd}
C {lab_pin.sym} 320 2060 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 280 2060 0 0 {name=l140 lab=xd}
T {delay: sets the reset width, pfet current spreads least over corners} 260 2108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2060 0 0 {name=MPkilld W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2030 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 620 2090 0 1 {name=l142 lab=yd}
C {lab_pin.sym} 620 2060 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 580 2060 0 0 {name=l144 lab=lateb}
T {drive: late clears y at once} 560 2108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2060 0 0 {name=MNclkd W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2030 0 1 {name=l145 lab=yd}
C {lab_pin.sym} 920 2090 0 1 {name=l146 lab=md}
C {lab_pin.sym} 920 2060 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 880 2060 0 0 {name=l148 lab=fb_g}
T {speed: input edge to output} 860 2108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2060 0 0 {name=MNsetd W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2030 0 1 {name=l149 lab=md}
C {lab_pin.sym} 1220 2090 0 1 {name=l150 lab=nd}
C {lab_pin.sym} 1220 2060 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1180 2060 0 0 {name=l152 lab=xd}
T {speed: stacked with the input} 1160 2108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2060 0 0 {name=MNcutd W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2030 0 1 {name=l153 lab=nd}
C {lab_pin.sym} 1520 2090 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1520 2060 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1480 2060 0 0 {name=l156 lab=lateb}
T {speed: stacked with the input} 1460 2108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2060 0 0 {name=MPkeepd W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 2030 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1820 2090 0 1 {name=l158 lab=yd}
C {lab_pin.sym} 1820 2060 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 1780 2060 0 0 {name=l160 lab=qd}
T {weak: long, only holds against leakage} 1760 2108 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2320 0 0 {name=MPqd W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2290 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 20 2350 0 1 {name=l162 lab=qd}
C {lab_pin.sym} 20 2320 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} -20 2320 0 0 {name=l164 lab=yd}
T {speed: inside the reset loop} -40 2368 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2320 0 0 {name=MNqd W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 2290 0 1 {name=l165 lab=qd}
C {lab_pin.sym} 320 2350 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 320 2320 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 280 2320 0 0 {name=l168 lab=yd}
T {speed: inside the reset loop} 260 2368 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2320 0 0 {name=MPqbd W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2290 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 620 2350 0 1 {name=l170 lab=qbd}
C {lab_pin.sym} 620 2320 0 1 {name=l171 lab=vdd}
C {lab_pin.sym} 580 2320 0 0 {name=l172 lab=qd}
T {taper: 3x to the output} 560 2368 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 2320 0 0 {name=MNqbd W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 2290 0 1 {name=l173 lab=qbd}
C {lab_pin.sym} 920 2350 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 920 2320 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 880 2320 0 0 {name=l176 lab=qd}
T {taper: 3x to the output} 860 2368 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2320 0 0 {name=MPoutd W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2290 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1220 2350 0 1 {name=l178 lab=dn}
C {lab_pin.sym} 1220 2320 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 1180 2320 0 0 {name=l180 lab=qbd}
T {drive: pump gates and wire} 1160 2368 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2320 0 0 {name=MNoutd W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 2290 0 1 {name=l181 lab=dn}
C {lab_pin.sym} 1520 2350 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1520 2320 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1480 2320 0 0 {name=l184 lab=qbd}
T {drive: pump gates and wire} 1460 2368 0 0 0.2 0.2 {}
C {capa.sym} 1800 2320 0 0 {name=Cwxd m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1800 2290 0 1 {name=l185 lab=xd}
C {lab_pin.sym} 1800 2350 0 1 {name=l186 lab=vss}
C {capa.sym} 0 2580 0 0 {name=Cwyd m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 2550 0 1 {name=l187 lab=yd}
C {lab_pin.sym} 0 2610 0 1 {name=l188 lab=vss}
C {capa.sym} 300 2580 0 0 {name=Cwqd m=1 value="'wire_load*2f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 300 2550 0 1 {name=l189 lab=qd}
C {lab_pin.sym} 300 2610 0 1 {name=l190 lab=vss}
C {capa.sym} 600 2580 0 0 {name=Cwod m=1 value="'wire_load*5f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 600 2550 0 1 {name=l191 lab=dn}
C {lab_pin.sym} 600 2610 0 1 {name=l192 lab=vss}
