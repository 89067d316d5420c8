v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier with start-up and v_low divider} -300 -520 0 0 0.5 0.5 {}
T {core: 5 uA a branch, 10 uA out} -300 -460 0 0 0.3 0.3 {}
N -300 -300 2400 -300 {lab=vdd}
N -300 400 2400 400 {lab=vss}
N 20 -300 20 -230 {lab=vdd}
N 20 -170 20 -120 {lab=pg}
N -20 -200 -20 -120 {lab=pg}
N -20 -120 20 -120 {lab=pg}
N 20 -120 20 90 {lab=pg}
N -220 -300 -220 -230 {lab=vdd}
N -220 -170 -220 -120 {lab=pg}
N -220 -120 -20 -120 {lab=pg}
N 20 150 20 230 {lab=rs}
C {lab_wire.sym} 20 190 0 0 {name=lrs lab=rs}
N 20 290 20 400 {lab=vss}
N 260 -300 260 -230 {lab=vdd}
N 260 -170 260 100 {lab=ng}
N 260 100 260 140 {lab=ng}
N 260 140 260 170 {lab=ng}
N 220 200 220 140 {lab=ng}
N 220 140 260 140 {lab=ng}
N 260 230 260 400 {lab=vss}
N 500 -300 500 -230 {lab=vdd}
N 500 -170 500 100 {lab=ibias}
N 500 100 500 140 {lab=ibias}
N 500 140 500 170 {lab=ibias}
N 460 200 460 140 {lab=ibias}
N 460 140 500 140 {lab=ibias}
N 500 230 500 400 {lab=vss}
N 720 -300 720 -230 {lab=vdd}
N 720 -170 720 0 {lab=en_b}
N 720 0 720 170 {lab=en_b}
N 680 -200 680 0 {lab=bias_en}
N 680 0 680 200 {lab=bias_en}
N 640 0 680 0 {lab=bias_en}
N 720 230 720 400 {lab=vss}
N 920 230 920 400 {lab=vss}
N 1120 230 1120 400 {lab=vss}
N 1320 -300 1320 -230 {lab=vdd}
N 1320 -170 1320 -90 {lab=su}
N 1320 -30 1320 100 {lab=st}
N 1320 100 1320 170 {lab=st}
N 1320 100 1480 100 {lab=st}
N 1480 100 1480 170 {lab=st}
N 1480 100 1600 100 {lab=st}
N 1600 100 1600 200 {lab=st}
N 1600 200 1640 200 {lab=st}
N 1320 230 1320 400 {lab=vss}
N 1480 230 1480 400 {lab=vss}
N 1680 230 1680 400 {lab=vss}
N 1920 -300 1920 -230 {lab=vdd}
N 1920 -170 1920 -130 {lab=dtop}
N 1920 -70 1920 -50 {lab=d1}
N 1920 10 1920 30 {lab=d2}
N 1920 90 1920 110 {lab=d3}
N 1920 170 1920 190 {lab=d4}
N 1920 250 1920 270 {lab=d5}
N 1920 330 1920 360 {lab=d6}
N 1920 360 2080 360 {lab=d6}
N 2080 360 2080 330 {lab=d6}
N 2080 270 2080 250 {lab=d7}
N 2080 190 2080 170 {lab=d8}
N 2080 110 2080 90 {lab=d9}
N 2080 30 2080 10 {lab=d10}
N 2080 -50 2080 -70 {lab=d11}
N 2080 -130 2080 -160 {lab=d12}
N 2080 -160 2240 -160 {lab=d12}
N 2240 -160 2240 -130 {lab=d12}
N 2240 -70 2240 -60 {lab=v_low}
N 2240 -60 2240 -50 {lab=v_low}
N 2240 10 2240 30 {lab=d14}
N 2240 90 2240 110 {lab=d15}
N 2240 170 2240 190 {lab=d16}
N 2240 250 2240 270 {lab=d17}
N 2240 330 2240 400 {lab=vss}
C {iopin.sym} -300 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=bias_en}
C {opin.sym} 2400 0 0 0 {name=p4 lab=ibias}
C {opin.sym} 2400 40 0 0 {name=p5 lab=v_low}
C {param.sym} -300 100 0 0 {name=s1 value="wire_load=1"}
C {lab_pin.sym} 260 100 0 1 {name=l1 lab=ng}
C {lab_pin.sym} 500 100 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 640 0 0 0 {name=l3 lab=bias_en}
C {lab_pin.sym} 720 0 0 1 {name=l4 lab=en_b}
C {lab_pin.sym} 20 0 0 1 {name=l5 lab=pg}
C {lab_pin.sym} 2240 -60 0 1 {name=l6 lab=v_low}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP3 W=2 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -200 0 1 {name=l7 lab=vdd}
T {start-up: L=1 settles the loop in 40 ns} 30 -256 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 -200 0 0 {name=MP4 W=2 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 -200 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 220 -200 0 0 {name=l9 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 480 -200 0 0 {name=MP5 W=2 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -200 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 460 -200 0 0 {name=l11 lab=pg}
T {matching: 2:1 from equal units} 510 -256 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MN2 W=1 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 120 0 1 {name=l12 lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l13 lab=ng}
T {K=4 sets the gm ratio} 30 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 20 260 0 0 {name=RS L=39.2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 260 0 0 {name=l14 lab=vss}
T {sets 5 uA, I ~ 1/R^2} 40 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 240 200 0 0 {name=MN1 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 260 200 0 1 {name=l15 lab=vss}
T {matching: unit of MN2} 270 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MNO W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 200 0 1 {name=l16 lab=vss}
T {unit diode that consumers mirror} 510 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} -240 -200 0 0 {name=MPE W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 -200 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -260 -200 0 0 {name=l18 lab=bias_en}
T {leakage: L=0.5 while off} -290 -90 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPI W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -200 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 200 0 1 {name=l20 lab=vss}
T {logic: minimum size} 730 250 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MNE1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 200 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=en_b}
C {lab_pin.sym} 920 170 0 1 {name=l23 lab=ng}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MNE2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 200 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1080 200 0 0 {name=l25 lab=en_b}
C {lab_pin.sym} 1120 170 0 1 {name=l26 lab=ibias}
T {leakage: L=0.5 while off} 930 250 0 0 0.18 0.18 {}
T {start-up: st high while ng is under the trip point} 1300 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MPS1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1280 -200 0 0 {name=l28 lab=en_b}
T {leakage: off when disabled} 1330 -256 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -60 0 0 {name=MPS2 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -60 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1280 -60 0 0 {name=l30 lab=ng}
T {weak: trip near Vth, 0.2 uA idle} 1330 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNS1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 200 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1280 200 0 0 {name=l32 lab=ng}
T {Vth near MN1: trip tracks ng} 1250 260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 200 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 200 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1440 200 0 0 {name=l34 lab=en_b}
T {logic: holds start-up off} 1450 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 200 0 0 {name=MNST W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 200 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1680 170 0 1 {name=l36 lab=pg}
T {drive: pulls pg to vss, any corner} 1650 250 0 0 0.18 0.18 {}
T {v_low divider: 5 of 18 equal units} 1900 -440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -200 0 0 {name=MPD W=40 L=0.15 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -200 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l38 lab=en_b}
T {hvt for leakage, Ron 0.4% of divider} 1930 -256 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 -100 0 0 {name=RD1 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -100 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 -20 0 0 {name=RD2 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -20 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 60 0 0 {name=RD3 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 60 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 140 0 0 {name=RD4 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 140 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 220 0 0 {name=RD5 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 220 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 300 0 0 {name=RD6 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 300 0 0 {name=l44 lab=vss}
T {top units 0.8% short for MPD} 1940 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 300 0 0 {name=RD7 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 300 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 220 0 0 {name=RD8 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 220 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 140 0 0 {name=RD9 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 140 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 60 0 0 {name=RD10 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 60 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 -20 0 0 {name=RD11 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 -20 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 -100 0 0 {name=RD12 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 -100 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 -100 0 0 {name=RD13 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 -100 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 -20 0 0 {name=RD14 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 -20 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 60 0 0 {name=RD15 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 60 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 140 0 0 {name=RD16 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 140 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 220 0 0 {name=RD17 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 220 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 300 0 0 {name=RD18 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 300 0 0 {name=l56 lab=vss}
T {matching: equal units set the ratio} 2260 340 0 0 0.18 0.18 {}
T {wire loads} -300 480 0 0 0.3 0.3 {}
C {capa.sym} -260 580 0 0 {name=CW1 m=1 value="'wire_load*20f'" footprint=1206 device="wire load"}
C {lab_pin.sym} -260 550 0 0 {name=l57 lab=ibias}
C {lab_pin.sym} -260 610 0 0 {name=l58 lab=vss}
T {to ring, pump} -290 622 0 0 0.15 0.15 {}
C {capa.sym} -140 580 0 0 {name=CW2 m=1 value="'wire_load*10f'" footprint=1206 device="wire load"}
C {lab_pin.sym} -140 550 0 0 {name=l59 lab=v_low}
C {lab_pin.sym} -140 610 0 0 {name=l60 lab=vss}
T {to pump} -170 622 0 0 0.15 0.15 {}
C {capa.sym} -20 580 0 0 {name=CW3 m=1 value="'wire_load*2f'" footprint=1206 device="wire load"}
C {lab_pin.sym} -20 550 0 0 {name=l61 lab=ng}
C {lab_pin.sym} -20 610 0 0 {name=l62 lab=vss}
T {local} -50 622 0 0 0.15 0.15 {}
C {capa.sym} 100 580 0 0 {name=CW4 m=1 value="'wire_load*2f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 100 550 0 0 {name=l63 lab=pg}
C {lab_pin.sym} 100 610 0 0 {name=l64 lab=vss}
T {local} 70 622 0 0 0.15 0.15 {}
C {capa.sym} 220 580 0 0 {name=CW5 m=1 value="'wire_load*1f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 220 550 0 0 {name=l65 lab=st}
C {lab_pin.sym} 220 610 0 0 {name=l66 lab=vss}
T {local} 190 622 0 0 0.15 0.15 {}
C {capa.sym} 340 580 0 0 {name=CW6 m=1 value="'wire_load*2f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 340 550 0 0 {name=l67 lab=en_b}
C {lab_pin.sym} 340 610 0 0 {name=l68 lab=vss}
T {local} 310 622 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 100 0 0 {name=l69 lab=st}
