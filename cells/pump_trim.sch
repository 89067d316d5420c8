v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {offset trim: (13.5 - code) LSB into vctrl, LSB = Icp/2176} -120 -700 0 0 0.5 0.5 {}
T {Every branch steers between vctrl and dump, so a code change moves no bias node. pump_on low sends all of it to dump.} -120 -640 0 0 0.25 0.25 {}
N -120 -500 2500 -500 {lab=vdd}
N -120 400 2500 400 {lab=vss}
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
N 360 -160 640 -160 {lab=vctrl}
N 640 -160 920 -160 {lab=vctrl}
N 920 -160 1200 -160 {lab=vctrl}
N 1200 -160 1480 -160 {lab=vctrl}
N 480 -200 760 -200 {lab=dump}
N 760 -200 1040 -200 {lab=dump}
N 1040 -200 1320 -200 {lab=dump}
N 1320 -200 1600 -200 {lab=dump}
N 360 -90 360 -160 {lab=vctrl}
N 480 -90 480 -200 {lab=dump}
N 360 -30 360 0 {lab=s0}
N 480 -30 480 0 {lab=s0}
N 360 0 420 0 {lab=s0}
N 420 0 480 0 {lab=s0}
N 420 0 420 70 {lab=s0}
N 420 130 420 230 {lab=x0}
N 420 290 420 400 {lab=vss}
N 640 -90 640 -160 {lab=vctrl}
N 760 -90 760 -200 {lab=dump}
N 640 -30 640 0 {lab=s1}
N 760 -30 760 0 {lab=s1}
N 640 0 700 0 {lab=s1}
N 700 0 760 0 {lab=s1}
N 700 0 700 70 {lab=s1}
N 700 130 700 230 {lab=x1}
N 700 290 700 400 {lab=vss}
N 920 -90 920 -160 {lab=vctrl}
N 1040 -90 1040 -200 {lab=dump}
N 920 -30 920 0 {lab=s2}
N 1040 -30 1040 0 {lab=s2}
N 920 0 980 0 {lab=s2}
N 980 0 1040 0 {lab=s2}
N 980 0 980 70 {lab=s2}
N 980 130 980 230 {lab=x2}
N 980 290 980 400 {lab=vss}
N 1200 -90 1200 -160 {lab=vctrl}
N 1320 -90 1320 -200 {lab=dump}
N 1200 -30 1200 0 {lab=s3}
N 1320 -30 1320 0 {lab=s3}
N 1200 0 1260 0 {lab=s3}
N 1260 0 1320 0 {lab=s3}
N 1260 0 1260 70 {lab=s3}
N 1260 130 1260 230 {lab=x3}
N 1260 290 1260 400 {lab=vss}
N 1480 -90 1480 -160 {lab=vctrl}
N 1600 -90 1600 -200 {lab=dump}
N 1480 -30 1480 0 {lab=s4}
N 1600 -30 1600 0 {lab=s4}
N 1480 0 1540 0 {lab=s4}
N 1540 0 1600 0 {lab=s4}
N 1540 0 1540 70 {lab=s4}
N 1540 130 1540 230 {lab=x4}
N 1540 290 1540 400 {lab=vss}
N 1820 70 1820 0 {lab=tpp}
N 1820 0 2020 0 {lab=tpp}
N 1820 130 1820 230 {lab=xf}
N 1820 290 1820 400 {lab=vss}
N 2020 -500 2020 -430 {lab=vdd}
N 2020 -370 2020 -340 {lab=tpp}
N 1980 -400 1980 -340 {lab=tpp}
N 1980 -340 2020 -340 {lab=tpp}
N 2020 -340 2020 0 {lab=tpp}
N 2300 -500 2300 -430 {lab=vdd}
N 2300 -370 2300 -290 {lab=xp}
N 2300 -230 2300 -180 {lab=sp}
N 2240 -180 2300 -180 {lab=sp}
N 2300 -180 2400 -180 {lab=sp}
N 2240 -180 2240 -150 {lab=sp}
N 2400 -180 2400 -150 {lab=sp}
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
C {iopin.sym} 2500 -160 0 0 {name=p12 lab=vctrl}
C {iopin.sym} 2500 -200 0 0 {name=p13 lab=dump}
C {iopin.sym} 2500 -40 0 0 {name=p14 lab=tnd}
C {iopin.sym} 2500 0 0 0 {name=p15 lab=tpp}
C {lab_pin.sym} 20 100 0 1 {name=l1 lab=tnd}
C {lab_pin.sym} 140 -330 0 0 {name=l2 lab=pump_on}
C {lab_pin.sym} 220 -330 0 1 {name=l3 lab=offb}
C {lab_pin.sym} 1480 -160 0 1 {name=l4 lab=vctrl}
C {lab_pin.sym} 1600 -200 0 1 {name=l5 lab=dump}
C {lab_pin.sym} 2020 0 0 1 {name=l6 lab=tpp}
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
C {sky130_fd_pr/nfet_01v8.sym} 460 -60 0 0 {name=MNd0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -60 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 440 -60 0 0 {name=l18 lab=selb0}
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
C {sky130_fd_pr/nfet_01v8.sym} 620 -60 0 0 {name=MNv1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 640 -60 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 600 -60 0 0 {name=l24 lab=sel1}
C {sky130_fd_pr/nfet_01v8.sym} 740 -60 0 0 {name=MNd1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 -60 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 720 -60 0 0 {name=l26 lab=selb1}
C {sky130_fd_pr/nfet_01v8.sym} 680 100 0 0 {name=MNc1 W=0.42 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 100 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 660 100 0 0 {name=l28 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 680 260 0 0 {name=MNb1 W=0.42 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 700 260 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 660 260 0 0 {name=l30 lab=tnd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -60 0 0 {name=MNv2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -60 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 880 -60 0 0 {name=l32 lab=sel2}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -60 0 0 {name=MNd2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1040 -60 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1000 -60 0 0 {name=l34 lab=selb2}
C {sky130_fd_pr/nfet_01v8.sym} 960 100 0 0 {name=MNc2 W=0.42 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 100 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 940 100 0 0 {name=l36 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 960 260 0 0 {name=MNb2 W=0.42 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 260 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 940 260 0 0 {name=l38 lab=tnd}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -60 0 0 {name=MNv3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1200 -60 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1160 -60 0 0 {name=l40 lab=sel3}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=MNd3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -60 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1280 -60 0 0 {name=l42 lab=selb3}
C {sky130_fd_pr/nfet_01v8.sym} 1240 100 0 0 {name=MNc3 W=0.42 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 100 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l44 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 1240 260 0 0 {name=MNb3 W=0.42 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1260 260 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 1220 260 0 0 {name=l46 lab=tnd}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -60 0 0 {name=MNv4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1480 -60 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1440 -60 0 0 {name=l48 lab=sel4}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -60 0 0 {name=MNd4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1600 -60 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1560 -60 0 0 {name=l50 lab=selb4}
C {sky130_fd_pr/nfet_01v8.sym} 1520 100 0 0 {name=MNc4 W=0.42 L=0.5 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 100 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1500 100 0 0 {name=l52 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 1520 260 0 0 {name=MNb4 W=0.42 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 260 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1500 260 0 0 {name=l54 lab=tnd}
T {charge injection: minimum switches} 380 -130 0 0 0.18 0.18 {}
T {matching: bit drains held near the diode's} 400 150 0 0 0.18 0.18 {}
T {monotonic: binary count of unit sinks} 400 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MNcf W=0.42 L=0.5 nf=1 mult=54 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 100 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l56 lab=vbnc}
C {sky130_fd_pr/nfet_01v8.sym} 1800 260 0 0 {name=MNbf W=0.42 L=1 nf=1 mult=54 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 260 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1780 260 0 0 {name=l58 lab=tnd}
T {offset: 54 units into a 4:1 pair give 13.5 LSB} 1830 320 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MPpd W=1 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -400 0 1 {name=l59 lab=vdd}
T {speed: four units settle tpp in ns} 2030 -456 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -400 0 0 {name=MPpo W=1 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2300 -400 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 2260 -400 0 0 {name=l61 lab=tpp}
T {offset: 13.5 LSB centres D(16)} 2310 -456 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 -260 0 0 {name=MPpc W=1 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2300 -260 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 2260 -260 0 0 {name=l63 lab=vbpc}
T {matching: drain held near the diode's} 2310 -210 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -120 0 0 {name=MPv W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2240 -120 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 2200 -120 0 0 {name=l65 lab=offb}
C {lab_pin.sym} 2240 -90 0 0 {name=l66 lab=vctrl}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -120 0 0 {name=MPd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2400 -120 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2360 -120 0 0 {name=l68 lab=pump_on}
C {lab_pin.sym} 2400 -90 0 1 {name=l69 lab=dump}
T {charge injection: minimum switches} 2230 -40 0 0 0.18 0.18 {}
C {pump_sel.sym} 440 620 0 0 {name=xsel0}
C {lab_pin.sym} 360 590 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 360 610 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 360 650 0 0 {name=l72 lab=trim0}
C {lab_pin.sym} 360 670 0 0 {name=l73 lab=pump_on}
C {lab_pin.sym} 520 650 0 1 {name=l74 lab=sel0}
C {lab_pin.sym} 520 670 0 1 {name=l75 lab=selb0}
C {pump_sel.sym} 720 620 0 0 {name=xsel1}
C {lab_pin.sym} 640 590 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 640 610 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 640 650 0 0 {name=l78 lab=trim1}
C {lab_pin.sym} 640 670 0 0 {name=l79 lab=pump_on}
C {lab_pin.sym} 800 650 0 1 {name=l80 lab=sel1}
C {lab_pin.sym} 800 670 0 1 {name=l81 lab=selb1}
C {pump_sel.sym} 1000 620 0 0 {name=xsel2}
C {lab_pin.sym} 920 590 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 920 610 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 920 650 0 0 {name=l84 lab=trim2}
C {lab_pin.sym} 920 670 0 0 {name=l85 lab=pump_on}
C {lab_pin.sym} 1080 650 0 1 {name=l86 lab=sel2}
C {lab_pin.sym} 1080 670 0 1 {name=l87 lab=selb2}
C {pump_sel.sym} 1280 620 0 0 {name=xsel3}
C {lab_pin.sym} 1200 590 0 0 {name=l88 lab=vdd}
C {lab_pin.sym} 1200 610 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1200 650 0 0 {name=l90 lab=trim3}
C {lab_pin.sym} 1200 670 0 0 {name=l91 lab=pump_on}
C {lab_pin.sym} 1360 650 0 1 {name=l92 lab=sel3}
C {lab_pin.sym} 1360 670 0 1 {name=l93 lab=selb3}
C {pump_sel.sym} 1560 620 0 0 {name=xsel4}
C {lab_pin.sym} 1480 590 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1480 610 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 1480 650 0 0 {name=l96 lab=trim4}
C {lab_pin.sym} 1480 670 0 0 {name=l97 lab=pump_on}
C {lab_pin.sym} 1640 650 0 1 {name=l98 lab=sel4}
C {lab_pin.sym} 1640 670 0 1 {name=l99 lab=selb4}
