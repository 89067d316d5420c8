v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: beta multiplier with start-up and v_low divider} -700 -660 0 0 0.5 0.5 {}
T {core: 40 uA a branch, 40 uA into four unit diodes} -700 -600 0 0 0.3 0.3 {}
T {noise: the ring's fixed starve current mirrors this core, so each branch runs more current at the same overdrive to lower its relative thermal noise} -700 -560 0 0 0.2 0.2 {}
N -700 -420 2600 -420 {lab=vdd}
N -700 500 2600 500 {lab=vss}
C {iopin.sym} -700 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -700 500 0 1 {name=p2 lab=vss}
C {ipin.sym} -700 -160 0 0 {name=p3 lab=bias_en}
C {opin.sym} 2600 -380 0 0 {name=p4 lab=ibias}
C {opin.sym} 2600 -60 0 0 {name=p5 lab=v_low}
C {param.sym} -700 600 0 0 {name=s1 value="wire_load=1"}
T {enable} -560 -480 0 0 0.3 0.3 {}
N -700 -160 -540 -160 {lab=bias_en}
N -540 -320 -540 -160 {lab=bias_en}
N -540 -160 -540 0 {lab=bias_en}
N -500 -420 -500 -350 {lab=vdd}
N -500 -290 -500 -160 {lab=en_b}
N -500 -160 -500 -30 {lab=en_b}
N -500 30 -500 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -520 -320 0 0 {name=MPI W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -500 -320 0 1 {name=l1 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -520 0 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -500 0 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -500 -160 0 1 {name=l3 lab=en_b}
T {logic: minimum size} -490 60 0 0 0.18 0.18 {}
T {start-up: st high while ng is under the trip point} -360 -480 0 0 0.3 0.3 {}
N -300 -420 -300 -350 {lab=vdd}
N -300 -290 -300 -210 {lab=su}
N -300 -150 -300 -90 {lab=st}
N -300 -90 -300 -30 {lab=st}
N -300 30 -300 500 {lab=vss}
N -340 -180 -340 -90 {lab=ng}
N -340 -90 -340 0 {lab=ng}
N -300 -90 -150 -90 {lab=st}
N -150 -90 -150 -30 {lab=st}
N -150 -90 -40 -90 {lab=st}
N -40 -90 -40 0 {lab=st}
N -150 30 -150 500 {lab=vss}
N 0 30 0 500 {lab=vss}
N 0 -30 0 -240 {lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} -320 -320 0 0 {name=MPS1 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -300 -320 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} -340 -320 0 0 {name=l5 lab=en_b}
T {leakage: off when disabled} -290 -376 0 0 0.18 0.18 {}
C {lab_wire.sym} -300 -250 0 0 {name=l6 lab=su}
C {sky130_fd_pr/pfet_01v8.sym} -320 -180 0 0 {name=MPS2 W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -300 -180 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -340 -90 0 0 {name=l8 lab=ng}
T {weak: trip near Vth, 0.2 uA idle} -290 -140 0 0 0.18 0.18 {}
C {lab_wire.sym} -220 -90 0 0 {name=l9 lab=st}
C {sky130_fd_pr/nfet_01v8.sym} -320 0 0 0 {name=MNS1 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -300 0 0 1 {name=l10 lab=vss}
T {unit of MN1: trip tracks ng} -290 60 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -170 0 0 0 {name=MNS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -150 0 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -190 0 0 0 {name=l12 lab=en_b}
T {logic: holds start-up off} -200 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 0 0 0 {name=MNST W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 0 0 0 1 {name=l13 lab=vss}
T {drive: pulls pg to vss, any corner} -50 60 0 0 0.18 0.18 {}
N 150 -420 150 -350 {lab=vdd}
N 150 -290 150 -240 {lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 130 -320 0 0 {name=MPE W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 150 -320 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 110 -320 0 0 {name=l15 lab=bias_en}
T {leakage: L=0.5 while off} 60 -376 0 0 0.18 0.18 {}
T {core} 260 -480 0 0 0.3 0.3 {}
N 0 -240 150 -240 {lab=pg}
N 150 -240 260 -240 {lab=pg}
N 260 -240 300 -240 {lab=pg}
N 300 -240 560 -240 {lab=pg}
N 560 -240 860 -240 {lab=pg}
N 260 -320 260 -240 {lab=pg}
N 560 -320 560 -240 {lab=pg}
N 860 -320 860 -240 {lab=pg}
C {lab_wire.sym} 200 -240 0 0 {name=l16 lab=pg}
N 300 -420 300 -350 {lab=vdd}
N 300 -290 300 -240 {lab=pg}
N 300 -240 300 -30 {lab=pg}
N 300 30 300 100 {lab=rs}
N 300 160 300 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 280 -320 0 0 {name=MP3 W=4 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -320 0 1 {name=l17 lab=vdd}
T {start-up: L=1 settles the loop in 30 ns} 310 -376 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 1 {name=MN2 W=2 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 300 0 240 0 {lab=vss}
C {lab_pin.sym} 240 0 0 0 {name=l18 lab=vss}
T {K=4 sets the gm ratio} 340 30 0 0 0.18 0.18 {}
C {lab_wire.sym} 300 65 0 0 {name=l19 lab=rs}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 130 0 0 {name=RS L=3.74 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 280 130 0 0 {name=l20 lab=vss}
T {sets 40 uA, I ~ 1/R^2} 320 175 0 0 0.18 0.18 {}
N 340 0 560 0 {lab=ng}
C {lab_wire.sym} 450 0 0 0 {name=l21 lab=ng}
N 600 -420 600 -350 {lab=vdd}
N 600 -290 600 -80 {lab=ng}
N 600 -80 600 -30 {lab=ng}
N 560 0 560 -80 {lab=ng}
N 560 -80 600 -80 {lab=ng}
N 600 30 600 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 580 -320 0 0 {name=MP4 W=4 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 -320 0 1 {name=l22 lab=vdd}
T {matching: same unit as MP3} 610 -376 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=MN1 W=2 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 0 0 1 {name=l23 lab=vss}
T {matching: unit of MN2} 610 60 0 0 0.18 0.18 {}
N 600 -80 750 -80 {lab=ng}
N 750 -80 750 -30 {lab=ng}
N 750 30 750 500 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 730 0 0 0 {name=MNE1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 750 0 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 710 0 0 0 {name=l25 lab=en_b}
T {leakage: L=0.5 while off} 760 100 0 0 0.18 0.18 {}
N 900 -420 900 -350 {lab=vdd}
N 900 -290 900 -80 {lab=ibias}
N 900 -80 900 -30 {lab=ibias}
N 860 0 860 -80 {lab=ibias}
N 860 -80 900 -80 {lab=ibias}
N 900 30 900 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 880 -320 0 0 {name=MP5 W=4 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -320 0 1 {name=l26 lab=vdd}
T {matching: same unit as MP3} 910 -376 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MNO W=2 L=2 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 0 0 1 {name=l27 lab=vss}
T {four units that consumers mirror, 10 uA each} 910 130 0 0 0.18 0.18 {}
N 900 -80 1050 -80 {lab=ibias}
N 1050 -80 1050 -30 {lab=ibias}
N 1050 30 1050 500 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1030 0 0 0 {name=MNE2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1050 0 0 1 {name=l28 lab=vss}
C {lab_pin.sym} 1010 0 0 0 {name=l29 lab=en_b}
T {leakage: L=0.5 while off} 1060 100 0 0 0.18 0.18 {}
N 1050 -80 1200 -80 {lab=ibias}
N 1200 -80 1200 -380 {lab=ibias}
N 1200 -380 2600 -380 {lab=ibias}
T {v_low divider: 5 of 18 equal units} 1880 -480 0 0 0.3 0.3 {}
N 1920 -420 1920 -230 {lab=vdd}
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
N 2240 -60 2600 -60 {lab=v_low}
N 2240 10 2240 30 {lab=d14}
N 2240 90 2240 110 {lab=d15}
N 2240 170 2240 190 {lab=d16}
N 2240 250 2240 270 {lab=d17}
N 2240 330 2240 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1900 -200 0 0 {name=MPD W=40 L=0.15 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 -200 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1880 -200 0 0 {name=l31 lab=en_b}
T {hvt for leakage, Ron 0.4% of divider} 1930 -256 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 -100 0 0 {name=RD1 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -100 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 -20 0 0 {name=RD2 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -20 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 60 0 0 {name=RD3 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 60 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 140 0 0 {name=RD4 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 140 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 220 0 0 {name=RD5 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 220 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 1920 300 0 0 {name=RD6 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 300 0 0 {name=l37 lab=vss}
T {top units 0.8% short for MPD} 1940 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 300 0 0 {name=RD7 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 300 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 220 0 0 {name=RD8 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 220 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 140 0 0 {name=RD9 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 140 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 60 0 0 {name=RD10 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 60 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 -20 0 0 {name=RD11 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 -20 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2080 -100 0 0 {name=RD12 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2060 -100 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 -100 0 0 {name=RD13 L=4.96 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 -100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 -20 0 0 {name=RD14 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 -20 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 60 0 0 {name=RD15 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 60 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 140 0 0 {name=RD16 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 140 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 220 0 0 {name=RD17 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 220 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 2240 300 0 0 {name=RD18 L=5.0 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 300 0 0 {name=l49 lab=vss}
T {matching: equal units set the ratio} 2260 340 0 0 0.18 0.18 {}
T {wire loads} -700 680 0 0 0.3 0.3 {}
C {capa.sym} -660 780 0 0 {name=CW1 m=1 value="'wire_load*20f'" footprint=1206 device="wire load"}
C {lab_pin.sym} -660 750 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} -660 810 0 0 {name=l51 lab=vss}
T {to ring, pump} -690 822 0 0 0.15 0.15 {}
C {capa.sym} -540 780 0 0 {name=CW2 m=1 value="'wire_load*10f'" footprint=1206 device="wire load"}
C {lab_pin.sym} -540 750 0 0 {name=l52 lab=v_low}
C {lab_pin.sym} -540 810 0 0 {name=l53 lab=vss}
T {to pump} -570 822 0 0 0.15 0.15 {}
C {capa.sym} -420 780 0 0 {name=CW3 m=1 value="'wire_load*2f'" footprint=1206 device="wire load"}
C {lab_pin.sym} -420 750 0 0 {name=l54 lab=ng}
C {lab_pin.sym} -420 810 0 0 {name=l55 lab=vss}
T {local} -450 822 0 0 0.15 0.15 {}
C {capa.sym} -300 780 0 0 {name=CW4 m=1 value="'wire_load*2f'" footprint=1206 device="wire load"}
C {lab_pin.sym} -300 750 0 0 {name=l56 lab=pg}
C {lab_pin.sym} -300 810 0 0 {name=l57 lab=vss}
T {local} -330 822 0 0 0.15 0.15 {}
C {capa.sym} -180 780 0 0 {name=CW5 m=1 value="'wire_load*1f'" footprint=1206 device="wire load"}
C {lab_pin.sym} -180 750 0 0 {name=l58 lab=st}
C {lab_pin.sym} -180 810 0 0 {name=l59 lab=vss}
T {local} -210 822 0 0 0.15 0.15 {}
C {capa.sym} -60 780 0 0 {name=CW6 m=1 value="'wire_load*2f'" footprint=1206 device="wire load"}
C {lab_pin.sym} -60 750 0 0 {name=l60 lab=en_b}
C {lab_pin.sym} -60 810 0 0 {name=l61 lab=vss}
T {local} -90 822 0 0 0.15 0.15 {}
