v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier with start-up and v_low divider} -520 -260 0 0 0.5 0.5 {}
C {iopin.sym} -500 -160 0 0 {name=p1 lab=vdd}
C {iopin.sym} -500 -130 0 0 {name=p2 lab=vss}
C {ipin.sym} -500 -100 0 0 {name=p3 lab=bias_en}
C {opin.sym} -440 -70 0 0 {name=p4 lab=ibias}
C {opin.sym} -440 -40 0 0 {name=p5 lab=v_low}
C {param.sym} -500 40 0 0 {name=s1 value="wire_load=1"}
T {core: 5 uA a branch, 10 uA out} -40 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP3 W=4 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pg}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {flicker, matching: long L} -40 42 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MP4 W=4 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=ng}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=vdd}
T {flicker, matching: long L} 220 42 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP5 W=4 L=2 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=ibias}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=vdd}
T {matching: 2:1 from equal fingers} 480 42 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN2 W=2 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=pg}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=vss}
T {K=4 sets the gm ratio} -40 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 150 0 0 {name=MN1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 120 0 1 {name=l17 lab=ng}
C {lab_pin.sym} 240 150 0 0 {name=l18 lab=ng}
C {lab_pin.sym} 280 180 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 280 150 0 1 {name=l20 lab=vss}
T {matching: unit of MN2} 220 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 150 0 0 {name=MNO W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 120 0 1 {name=l21 lab=ibias}
C {lab_pin.sym} 500 150 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 540 180 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 150 0 1 {name=l24 lab=vss}
T {unit diode that consumers mirror} 480 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 20 300 0 0 {name=RS L=37 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=rs}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 0 300 0 0 {name=l27 lab=vss}
T {sets 5 uA, I ~ 1/R^2} -20 342 0 0 0.15 0.15 {}
T {enable: bias_en low holds every node off} -40 360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MPI W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 420 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=l29 lab=bias_en}
C {lab_pin.sym} 20 480 0 1 {name=l30 lab=en_b}
C {lab_pin.sym} 20 450 0 1 {name=l31 lab=vdd}
T {logic: minimum size} -40 492 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l32 lab=en_b}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=bias_en}
C {lab_pin.sym} 20 630 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l35 lab=vss}
T {logic: minimum size} -40 642 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 450 0 0 {name=MPE W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 420 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 240 450 0 0 {name=l37 lab=bias_en}
C {lab_pin.sym} 280 480 0 1 {name=l38 lab=pg}
C {lab_pin.sym} 280 450 0 1 {name=l39 lab=vdd}
T {leakage: L=0.5 while off} 220 492 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 600 0 0 {name=MNE1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 570 0 1 {name=l40 lab=ng}
C {lab_pin.sym} 240 600 0 0 {name=l41 lab=en_b}
C {lab_pin.sym} 280 630 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 280 600 0 1 {name=l43 lab=vss}
T {leakage: L=0.5 while off} 220 642 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 600 0 0 {name=MNE2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 570 0 1 {name=l44 lab=ibias}
C {lab_pin.sym} 500 600 0 0 {name=l45 lab=en_b}
C {lab_pin.sym} 540 630 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 540 600 0 1 {name=l47 lab=vss}
T {leakage: L=0.5 while off} 480 642 0 0 0.15 0.15 {}
T {start-up: st high while ng is under the trip point} 740 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 0 0 0 {name=MPS1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 -30 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 760 0 0 0 {name=l49 lab=en_b}
C {lab_pin.sym} 800 30 0 1 {name=l50 lab=su}
C {lab_pin.sym} 800 0 0 1 {name=l51 lab=vdd}
T {leakage: off when disabled} 740 42 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 150 0 0 {name=MPS2 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 120 0 1 {name=l52 lab=su}
C {lab_pin.sym} 760 150 0 0 {name=l53 lab=ng}
C {lab_pin.sym} 800 180 0 1 {name=l54 lab=st}
C {lab_pin.sym} 800 150 0 1 {name=l55 lab=vdd}
T {weak: trip near Vth, 0.2 uA idle} 740 192 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 780 300 0 0 {name=MNS1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 800 270 0 1 {name=l56 lab=st}
C {lab_pin.sym} 760 300 0 0 {name=l57 lab=ng}
C {lab_pin.sym} 800 330 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 800 300 0 1 {name=l59 lab=vss}
T {Vth near MN1: trip tracks ng} 740 342 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 300 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 270 0 1 {name=l60 lab=st}
C {lab_pin.sym} 1020 300 0 0 {name=l61 lab=en_b}
C {lab_pin.sym} 1060 330 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1060 300 0 1 {name=l63 lab=vss}
T {logic: holds start-up off} 1000 342 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 150 0 0 {name=MNST W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 120 0 1 {name=l64 lab=pg}
C {lab_pin.sym} 1020 150 0 0 {name=l65 lab=st}
C {lab_pin.sym} 1060 180 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1060 150 0 1 {name=l67 lab=vss}
T {drive: pulls pg to vss, any corner} 1000 192 0 0 0.15 0.15 {}
T {v_low divider: 5 of 18 equal units} 1260 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1300 0 0 0 {name=MPD W=40 L=0.15 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -30 0 1 {name=l68 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l69 lab=en_b}
C {lab_pin.sym} 1320 30 0 1 {name=l70 lab=dtop}
C {lab_pin.sym} 1320 0 0 1 {name=l71 lab=vdd}
T {hvt for leakage, Ron 0.4% of divider} 1260 42 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 0 0 0 {name=RD1 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 -30 0 1 {name=l72 lab=dtop}
C {lab_pin.sym} 1560 30 0 1 {name=l73 lab=d1}
C {lab_pin.sym} 1540 0 0 0 {name=l74 lab=vss}
T {matching: equal units set the ratio} 1520 42 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 100 0 0 {name=RD2 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 70 0 1 {name=l75 lab=d1}
C {lab_pin.sym} 1560 130 0 1 {name=l76 lab=d2}
C {lab_pin.sym} 1540 100 0 0 {name=l77 lab=vss}
T {top units 0.8% short for MPD} 1520 142 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 200 0 0 {name=RD3 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 170 0 1 {name=l78 lab=d2}
C {lab_pin.sym} 1560 230 0 1 {name=l79 lab=d3}
C {lab_pin.sym} 1540 200 0 0 {name=l80 lab=vss}
T {equal unit} 1520 242 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 300 0 0 {name=RD4 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 270 0 1 {name=l81 lab=d3}
C {lab_pin.sym} 1560 330 0 1 {name=l82 lab=d4}
C {lab_pin.sym} 1540 300 0 0 {name=l83 lab=vss}
T {equal unit} 1520 342 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 400 0 0 {name=RD5 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 370 0 1 {name=l84 lab=d4}
C {lab_pin.sym} 1560 430 0 1 {name=l85 lab=d5}
C {lab_pin.sym} 1540 400 0 0 {name=l86 lab=vss}
T {equal unit} 1520 442 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1560 500 0 0 {name=RD6 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 470 0 1 {name=l87 lab=d5}
C {lab_pin.sym} 1560 530 0 1 {name=l88 lab=d6}
C {lab_pin.sym} 1540 500 0 0 {name=l89 lab=vss}
T {equal unit} 1520 542 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 0 0 0 {name=RD7 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1720 -30 0 1 {name=l90 lab=d6}
C {lab_pin.sym} 1720 30 0 1 {name=l91 lab=d7}
C {lab_pin.sym} 1700 0 0 0 {name=l92 lab=vss}
T {equal unit} 1680 42 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 100 0 0 {name=RD8 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1720 70 0 1 {name=l93 lab=d7}
C {lab_pin.sym} 1720 130 0 1 {name=l94 lab=d8}
C {lab_pin.sym} 1700 100 0 0 {name=l95 lab=vss}
T {equal unit} 1680 142 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 200 0 0 {name=RD9 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1720 170 0 1 {name=l96 lab=d8}
C {lab_pin.sym} 1720 230 0 1 {name=l97 lab=d9}
C {lab_pin.sym} 1700 200 0 0 {name=l98 lab=vss}
T {equal unit} 1680 242 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 300 0 0 {name=RD10 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1720 270 0 1 {name=l99 lab=d9}
C {lab_pin.sym} 1720 330 0 1 {name=l100 lab=d10}
C {lab_pin.sym} 1700 300 0 0 {name=l101 lab=vss}
T {equal unit} 1680 342 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 400 0 0 {name=RD11 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1720 370 0 1 {name=l102 lab=d10}
C {lab_pin.sym} 1720 430 0 1 {name=l103 lab=d11}
C {lab_pin.sym} 1700 400 0 0 {name=l104 lab=vss}
T {equal unit} 1680 442 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1720 500 0 0 {name=RD12 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1720 470 0 1 {name=l105 lab=d11}
C {lab_pin.sym} 1720 530 0 1 {name=l106 lab=d12}
C {lab_pin.sym} 1700 500 0 0 {name=l107 lab=vss}
T {equal unit} 1680 542 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1880 0 0 0 {name=RD13 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 -30 0 1 {name=l108 lab=d12}
C {lab_pin.sym} 1880 30 0 1 {name=l109 lab=v_low}
C {lab_pin.sym} 1860 0 0 0 {name=l110 lab=vss}
T {equal unit} 1840 42 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1880 100 0 0 {name=RD14 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 70 0 1 {name=l111 lab=v_low}
C {lab_pin.sym} 1880 130 0 1 {name=l112 lab=d14}
C {lab_pin.sym} 1860 100 0 0 {name=l113 lab=vss}
T {equal unit} 1840 142 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1880 200 0 0 {name=RD15 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 170 0 1 {name=l114 lab=d14}
C {lab_pin.sym} 1880 230 0 1 {name=l115 lab=d15}
C {lab_pin.sym} 1860 200 0 0 {name=l116 lab=vss}
T {equal unit} 1840 242 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1880 300 0 0 {name=RD16 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 270 0 1 {name=l117 lab=d15}
C {lab_pin.sym} 1880 330 0 1 {name=l118 lab=d16}
C {lab_pin.sym} 1860 300 0 0 {name=l119 lab=vss}
T {equal unit} 1840 342 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1880 400 0 0 {name=RD17 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 370 0 1 {name=l120 lab=d16}
C {lab_pin.sym} 1880 430 0 1 {name=l121 lab=d17}
C {lab_pin.sym} 1860 400 0 0 {name=l122 lab=vss}
T {equal unit} 1840 442 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1880 500 0 0 {name=RD18 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 470 0 1 {name=l123 lab=d17}
C {lab_pin.sym} 1880 530 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1860 500 0 0 {name=l125 lab=vss}
T {equal unit} 1840 542 0 0 0.15 0.15 {}
T {wire loads} 740 360 0 0 0.3 0.3 {}
C {capa.sym} 780 480 0 0 {name=CW1 m=1 value="'wire_load*20f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 780 450 0 0 {name=l126 lab=ibias}
C {lab_pin.sym} 780 510 0 0 {name=l127 lab=vss}
T {to ring, pump} 750 522 0 0 0.15 0.15 {}
C {capa.sym} 900 480 0 0 {name=CW2 m=1 value="'wire_load*10f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 900 450 0 0 {name=l128 lab=v_low}
C {lab_pin.sym} 900 510 0 0 {name=l129 lab=vss}
T {to pump} 870 522 0 0 0.15 0.15 {}
C {capa.sym} 1020 480 0 0 {name=CW3 m=1 value="'wire_load*2f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 1020 450 0 0 {name=l130 lab=ng}
C {lab_pin.sym} 1020 510 0 0 {name=l131 lab=vss}
T {local} 990 522 0 0 0.15 0.15 {}
C {capa.sym} 1140 480 0 0 {name=CW4 m=1 value="'wire_load*2f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 1140 450 0 0 {name=l132 lab=pg}
C {lab_pin.sym} 1140 510 0 0 {name=l133 lab=vss}
T {local} 1110 522 0 0 0.15 0.15 {}
C {capa.sym} 1260 480 0 0 {name=CW5 m=1 value="'wire_load*1f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 1260 450 0 0 {name=l134 lab=st}
C {lab_pin.sym} 1260 510 0 0 {name=l135 lab=vss}
T {local} 1230 522 0 0 0.15 0.15 {}
C {capa.sym} 1380 480 0 0 {name=CW6 m=1 value="'wire_load*2f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 1380 450 0 0 {name=l136 lab=en_b}
C {lab_pin.sym} 1380 510 0 0 {name=l137 lab=vss}
T {local} 1350 522 0 0 0.15 0.15 {}
