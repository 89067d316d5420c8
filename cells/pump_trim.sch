v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset trim: (13.5 - code) LSB into vctrl, LSB = Icp/2176} -120 -700 0 0 0.5 0.5 {}
T {Every branch steers between vctrl and dump, so a code change moves no bias node. pump_on low sends all of it to dump.} -120 -640 0 0 0.25 0.25 {}
N -120 -500 2900 -500 {lab=vdd}
N -120 400 2900 400 {lab=vss}
N 360 -160 720 -160 {lab=vctrl}
N 720 -160 1080 -160 {lab=vctrl}
N 1080 -160 1440 -160 {lab=vctrl}
N 1440 -160 1800 -160 {lab=vctrl}
N 540 -200 900 -200 {lab=dump}
N 900 -200 1260 -200 {lab=dump}
N 1260 -200 1620 -200 {lab=dump}
N 1620 -200 1980 -200 {lab=dump}
N 20 -500 20 -430 {lab=vdd}
N 20 -370 20 -290 {lab=tfc}
N 20 -230 20 100 {lab=tnd}
N 20 100 20 180 {lab=tnd}
N 20 180 20 230 {lab=tnd}
N -20 260 -20 180 {lab=tnd}
N -20 180 20 180 {lab=tnd}
N 20 290 20 400 {lab=vss}
N 220 -500 220 -430 {lab=vdd}
N 220 -370 220 -330 {lab=offb}
N 220 -330 220 -290 {lab=offb}
N 180 -400 180 -330 {lab=pump_on}
N 180 -330 180 -260 {lab=pump_on}
N 140 -330 180 -330 {lab=pump_on}
N 360 -90 360 -160 {lab=vctrl}
N 540 -90 540 -200 {lab=dump}
N 360 -30 360 0 {lab=s0}
N 540 -30 540 0 {lab=s0}
N 360 0 420 0 {lab=s0}
N 420 0 540 0 {lab=s0}
N 420 0 420 70 {lab=s0}
N 420 130 420 230 {lab=x0}
N 420 290 420 400 {lab=vss}
N 720 -90 720 -160 {lab=vctrl}
N 900 -90 900 -200 {lab=dump}
N 720 -30 720 0 {lab=s1}
N 900 -30 900 0 {lab=s1}
N 720 0 780 0 {lab=s1}
N 780 0 900 0 {lab=s1}
N 780 0 780 70 {lab=s1}
N 780 130 780 230 {lab=x1}
N 780 290 780 400 {lab=vss}
N 1080 -90 1080 -160 {lab=vctrl}
N 1260 -90 1260 -200 {lab=dump}
N 1080 -30 1080 0 {lab=s2}
N 1260 -30 1260 0 {lab=s2}
N 1080 0 1140 0 {lab=s2}
N 1140 0 1260 0 {lab=s2}
N 1140 0 1140 70 {lab=s2}
N 1140 130 1140 230 {lab=x2}
N 1140 290 1140 400 {lab=vss}
N 1440 -90 1440 -160 {lab=vctrl}
N 1620 -90 1620 -200 {lab=dump}
N 1440 -30 1440 0 {lab=s3}
N 1620 -30 1620 0 {lab=s3}
N 1440 0 1500 0 {lab=s3}
N 1500 0 1620 0 {lab=s3}
N 1500 0 1500 70 {lab=s3}
N 1500 130 1500 230 {lab=x3}
N 1500 290 1500 400 {lab=vss}
N 1800 -90 1800 -160 {lab=vctrl}
N 1980 -90 1980 -200 {lab=dump}
N 1800 -30 1800 0 {lab=s4}
N 1980 -30 1980 0 {lab=s4}
N 1800 0 1860 0 {lab=s4}
N 1860 0 1980 0 {lab=s4}
N 1860 0 1860 70 {lab=s4}
N 1860 130 1860 230 {lab=x4}
N 1860 290 1860 400 {lab=vss}
N 2220 70 2220 0 {lab=tpp}
N 2220 0 2420 0 {lab=tpp}
N 2220 130 2220 230 {lab=xf}
N 2220 290 2220 400 {lab=vss}
N 2420 -500 2420 -430 {lab=vdd}
N 2420 -370 2420 -340 {lab=tpp}
N 2380 -400 2380 -340 {lab=tpp}
N 2380 -340 2420 -340 {lab=tpp}
N 2420 -340 2420 0 {lab=tpp}
N 2700 -500 2700 -430 {lab=vdd}
N 2700 -370 2700 -290 {lab=xp}
N 2700 -230 2700 -180 {lab=sp}
N 2640 -180 2700 -180 {lab=sp}
N 2700 -180 2800 -180 {lab=sp}
N 2640 -180 2640 -150 {lab=sp}
N 2800 -180 2800 -150 {lab=sp}
C {iopin.sym} -120 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 400 0 1 {name=p2 lab=vss}
C {ipin.sym} -120 -120 0 0 {name=p3 lab=pump_on}
C {ipin.sym} -120 -80 0 0 {name=p4 lab=trim4}
C {ipin.sym} -120 -40 0 0 {name=p5 lab=trim3}
C {ipin.sym} -120 0 0 0 {name=p6 lab=trim2}
C {ipin.sym} -120 40 0 0 {name=p7 lab=trim1}
C {ipin.sym} -120 80 0 0 {name=p8 lab=trim0}
C {ipin.sym} -120 120 0 0 {name=p9 lab=pin}
C {ipin.sym} -120 160 0 0 {name=p10 lab=vbpc}
C {ipin.sym} -120 200 0 0 {name=p11 lab=vbnc}
C {iopin.sym} 2900 -160 0 0 {name=p12 lab=vctrl}
C {iopin.sym} 2900 -200 0 0 {name=p13 lab=dump}
C {iopin.sym} 2900 -40 0 0 {name=p14 lab=tnd}
C {iopin.sym} 2900 0 0 0 {name=p15 lab=tpp}
C {lab_pin.sym} 20 100 0 1 {name=l1 lab=tnd}
C {lab_pin.sym} 140 -330 0 0 {name=l2 lab=pump_on}
C {lab_pin.sym} 220 -330 0 1 {name=l3 lab=offb}
C {lab_pin.sym} 1800 -160 0 1 {name=l4 lab=vctrl}
C {lab_pin.sym} 1980 -200 0 1 {name=l5 lab=dump}
C {lab_pin.sym} 2420 0 0 1 {name=l6 lab=tpp}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPtf W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -400 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l8 lab=pin}
T {matching: one unit of the up source} 30 -456 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MPtfc W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -260 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -260 0 0 {name=l10 lab=vbpc}
T {matching: same cascode as the up source} 30 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNtd W=0.42 L=1 nf=1 mult=136 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 260 0 1 {name=l11 lab=vss}
T {LSB: 136 units share one up unit} 30 300 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=MPoff W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -400 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -260 0 0 {name=MNoff W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -260 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 220 -230 0 1 {name=l14 lab=vss}
T {minimum: static level} 230 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 -60 0 0 {name=MNv0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 360 -60 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -60 0 0 {name=l16 lab=sel0}
C {sky130_fd_pr/nfet_01v8.sym} 520 -60 0 0 {name=MNd0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -60 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 500 -60 0 0 {name=l18 lab=selb0}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MNc0 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 100 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 380 100 0 0 {name=l20 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MNb0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 260 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=tnd}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=MNv1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 680 -60 0 0 {name=l24 lab=sel1}
C {sky130_fd_pr/nfet_01v8.sym} 880 -60 0 0 {name=MNd1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -60 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 860 -60 0 0 {name=l26 lab=selb1}
C {sky130_fd_pr/nfet_01v8.sym} 760 100 0 0 {name=MNc1 W=0.42 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 100 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 740 100 0 0 {name=l28 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=MNb1 W=0.42 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 260 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 740 260 0 0 {name=l30 lab=tnd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -60 0 0 {name=MNv2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1040 -60 0 0 {name=l32 lab=sel2}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -60 0 0 {name=MNd2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 -60 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1220 -60 0 0 {name=l34 lab=selb2}
C {sky130_fd_pr/nfet_01v8.sym} 1120 100 0 0 {name=MNc2 W=0.42 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 100 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1100 100 0 0 {name=l36 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 1120 260 0 0 {name=MNb2 W=0.42 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 260 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1100 260 0 0 {name=l38 lab=tnd}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -60 0 0 {name=MNv3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1440 -60 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1400 -60 0 0 {name=l40 lab=sel3}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -60 0 0 {name=MNd3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -60 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1580 -60 0 0 {name=l42 lab=selb3}
C {sky130_fd_pr/nfet_01v8.sym} 1480 100 0 0 {name=MNc3 W=0.42 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 100 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1460 100 0 0 {name=l44 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 1480 260 0 0 {name=MNb3 W=0.42 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1500 260 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1460 260 0 0 {name=l46 lab=tnd}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -60 0 0 {name=MNv4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1800 -60 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1760 -60 0 0 {name=l48 lab=sel4}
C {sky130_fd_pr/nfet_01v8.sym} 1960 -60 0 0 {name=MNd4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1980 -60 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1940 -60 0 0 {name=l50 lab=selb4}
C {sky130_fd_pr/nfet_01v8.sym} 1840 100 0 0 {name=MNc4 W=0.42 L=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 100 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l52 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 1840 260 0 0 {name=MNb4 W=0.42 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 260 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1820 260 0 0 {name=l54 lab=tnd}
T {charge injection: minimum switches} 380 -130 0 0 0.18 0.18 {}
T {matching: bit drains held near the diode's} 400 150 0 0 0.18 0.18 {}
T {monotonic: binary count of unit sinks} 400 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MNcf W=0.42 L=0.5 nf=1 mult=54 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2180 100 0 0 {name=l56 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 2200 260 0 0 {name=MNbf W=0.42 L=1 nf=1 mult=54 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 260 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 2180 260 0 0 {name=l58 lab=tnd}
T {offset: 54 units into a 4:1 pair give 13.5 LSB} 2230 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -400 0 0 {name=MPpd W=1 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -400 0 1 {name=l59 lab=vdd}
T {speed: four units settle tpp in ns} 2430 -456 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -400 0 0 {name=MPpo W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2700 -400 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2660 -400 0 0 {name=l61 lab=tpp}
T {offset: 13.5 LSB centres D(16)} 2710 -456 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2680 -260 0 0 {name=MPpc W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2700 -260 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2660 -260 0 0 {name=l63 lab=vbpc}
T {matching: drain held near the diode's} 2710 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2620 -120 0 0 {name=MPv W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2640 -120 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2600 -120 0 0 {name=l65 lab=offb}
C {lab_pin.sym} 2640 -90 0 0 {name=l66 lab=vctrl}
C {sky130_fd_pr/pfet_01v8.sym} 2780 -120 0 0 {name=MPd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2800 -120 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2760 -120 0 0 {name=l68 lab=pump_on}
C {lab_pin.sym} 2800 -90 0 1 {name=l69 lab=dump}
T {charge injection: minimum switches} 2630 -40 0 0 0.18 0.18 {}
C {pump_sel.sym} 440 620 0 0 {name=xsel0}
C {lab_pin.sym} 360 590 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 360 610 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 360 650 0 0 {name=l72 lab=trim0}
C {lab_pin.sym} 360 670 0 0 {name=l73 lab=pump_on}
C {lab_pin.sym} 520 650 0 1 {name=l74 lab=sel0}
C {lab_pin.sym} 520 670 0 1 {name=l75 lab=selb0}
C {pump_sel.sym} 820 620 0 0 {name=xsel1}
C {lab_pin.sym} 740 590 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 740 610 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 740 650 0 0 {name=l78 lab=trim1}
C {lab_pin.sym} 740 670 0 0 {name=l79 lab=pump_on}
C {lab_pin.sym} 900 650 0 1 {name=l80 lab=sel1}
C {lab_pin.sym} 900 670 0 1 {name=l81 lab=selb1}
C {pump_sel.sym} 1200 620 0 0 {name=xsel2}
C {lab_pin.sym} 1120 590 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1120 610 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1120 650 0 0 {name=l84 lab=trim2}
C {lab_pin.sym} 1120 670 0 0 {name=l85 lab=pump_on}
C {lab_pin.sym} 1280 650 0 1 {name=l86 lab=sel2}
C {lab_pin.sym} 1280 670 0 1 {name=l87 lab=selb2}
C {pump_sel.sym} 1580 620 0 0 {name=xsel3}
C {lab_pin.sym} 1500 590 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1500 610 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1500 650 0 0 {name=l90 lab=trim3}
C {lab_pin.sym} 1500 670 0 0 {name=l91 lab=pump_on}
C {lab_pin.sym} 1660 650 0 1 {name=l92 lab=sel3}
C {lab_pin.sym} 1660 670 0 1 {name=l93 lab=selb3}
C {pump_sel.sym} 1960 620 0 0 {name=xsel4}
C {lab_pin.sym} 1880 590 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1880 610 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1880 650 0 0 {name=l96 lab=trim4}
C {lab_pin.sym} 1880 670 0 0 {name=l97 lab=pump_on}
C {lab_pin.sym} 2040 650 0 1 {name=l98 lab=sel4}
C {lab_pin.sym} 2040 670 0 1 {name=l99 lab=selb4}
