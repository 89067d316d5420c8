v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up kick: about 25 ns after ibias appears, pull the slow mirror lines toward their operating points} -120 -620 0 0 0.5 0.5 {}
T {Each kick is a current that flows through the line's own diode, so it cannot overshoot by more than the diode's voltage at that current.} -120 -560 0 0 0.25 0.25 {}
N -120 -400 2560 -400 {lab=vdd}
N -120 300 2560 300 {lab=vss}
N 20 -400 20 -330 {lab=vdd}
N 20 -270 20 -100 {lab=off}
N 20 -100 20 70 {lab=off}
N 20 130 20 300 {lab=vss}
N -20 -300 -20 -100 {lab=ibias}
N -20 -100 -20 100 {lab=ibias}
N -120 -100 -20 -100 {lab=ibias}
N 220 -400 220 -330 {lab=vdd}
N 20 -100 180 -100 {lab=off}
N 180 -300 180 -100 {lab=off}
N 180 -100 180 100 {lab=off}
N 220 -270 220 -100 {lab=d1}
N 220 -100 220 70 {lab=d1}
N 220 130 220 300 {lab=vss}
N 420 -400 420 -330 {lab=vdd}
N 220 -100 380 -100 {lab=d1}
N 380 -300 380 -100 {lab=d1}
N 380 -100 380 0 {lab=d1}
N 420 -270 420 -100 {lab=d2}
N 420 -100 420 -30 {lab=d2}
N 420 30 420 90 {lab=d2s}
N 420 150 420 300 {lab=vss}
N 420 -100 500 -100 {lab=d2}
N 500 -100 500 200 {lab=d2}
N 500 200 540 200 {lab=d2}
N 580 230 580 300 {lab=vss}
N 500 -100 680 -100 {lab=d2}
N 720 -400 720 -330 {lab=vdd}
N 680 -300 680 -100 {lab=d2}
N 680 -100 680 100 {lab=d2}
N 720 -270 720 -100 {lab=d3}
N 720 -100 720 70 {lab=d3}
N 720 130 720 300 {lab=vss}
N 920 -400 920 -330 {lab=vdd}
N 920 -270 920 -200 {lab=nor}
N 720 -100 860 -100 {lab=d3}
N 860 -100 860 -170 {lab=d3}
N 860 -170 880 -170 {lab=d3}
N 920 -140 920 0 {lab=kick}
N 920 0 920 70 {lab=kick}
N 920 0 1080 0 {lab=kick}
N 1080 0 1080 70 {lab=kick}
N 920 130 920 300 {lab=vss}
N 1080 130 1080 300 {lab=vss}
N 1320 -400 1320 -330 {lab=vdd}
N 1080 0 1280 0 {lab=kick}
N 1280 -300 1280 0 {lab=kick}
N 1280 0 1280 100 {lab=kick}
N 1320 -270 1320 0 {lab=kickb}
N 1320 0 1320 70 {lab=kickb}
N 1320 130 1320 300 {lab=vss}
N 1620 -70 1620 30 {lab=kpin}
N 1620 90 1620 300 {lab=vss}
N 1900 -70 1900 30 {lab=kvbpc}
N 1900 90 1900 300 {lab=vss}
N 2180 -70 2180 30 {lab=ktpp}
N 2180 90 2180 300 {lab=vss}
N 2460 -400 2460 -330 {lab=vdd}
N 2460 -270 2460 -190 {lab=ktnd}
C {iopin.sym} -120 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -120 -100 0 0 {name=p3 lab=ibias}
C {ipin.sym} -120 -20 0 0 {name=p4 lab=pref}
C {iopin.sym} 2560 -170 0 0 {name=p5 lab=pin}
C {iopin.sym} 2560 -130 0 0 {name=p6 lab=vbpc}
C {iopin.sym} 2560 -90 0 0 {name=p7 lab=tpp}
C {iopin.sym} 2560 -50 0 0 {name=p8 lab=tnd}
C {lab_pin.sym} 720 -100 0 1 {name=l1 lab=d3}
C {lab_pin.sym} 1080 0 0 1 {name=l2 lab=kick}
C {lab_pin.sym} 1320 0 0 1 {name=l3 lab=kickb}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=off}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MPde W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -300 0 1 {name=l5 lab=vdd}
T {detect: weak, ibias at 0.85 V reads high} 30 -356 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNde W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 100 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=MPi1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -300 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNi1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MPd2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -300 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MNd2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 0 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MNd2s W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 120 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 380 120 0 0 {name=l12 lab=ibias}
T {delay: 2 uA from ibias sets the kick width} 250 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 200 0 0 {name=MNdc W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 200 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 580 170 0 1 {name=l14 lab=vss}
T {delay: gate capacitance} 590 240 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MPi3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -300 0 1 {name=l15 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MNi3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 100 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPna W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -300 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 880 -300 0 0 {name=l18 lab=off}
C {sky130_fd_pr/pfet_01v8.sym} 900 -170 0 0 {name=MPnb W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -170 0 1 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MNna W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 100 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 880 100 0 0 {name=l21 lab=off}
C {sky130_fd_pr/nfet_01v8.sym} 1060 100 0 0 {name=MNnb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 100 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1040 100 0 0 {name=l23 lab=d3}
T {minimum: logic} 940 170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MPk W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 -300 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=MNk W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 100 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MNkpin W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -100 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1580 -100 0 0 {name=l27 lab=kick}
C {lab_pin.sym} 1620 -130 0 0 {name=l28 lab=pin}
C {sky130_fd_pr/nfet_01v8.sym} 1600 60 0 0 {name=MNlpin W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 60 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 1580 60 0 0 {name=l30 lab=ibias}
T {kick: 20 uA, about the pin feed} 1630 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -100 0 0 {name=MNkvbpc W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 -100 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1860 -100 0 0 {name=l32 lab=kick}
C {lab_pin.sym} 1900 -130 0 0 {name=l33 lab=vbpc}
C {sky130_fd_pr/nfet_01v8.sym} 1880 60 0 0 {name=MNlvbpc W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1900 60 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1860 60 0 0 {name=l35 lab=ibias}
T {kick: 10 uA} 1910 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -100 0 0 {name=MNktpp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 -100 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2140 -100 0 0 {name=l37 lab=kick}
C {lab_pin.sym} 2180 -130 0 0 {name=l38 lab=tpp}
C {sky130_fd_pr/nfet_01v8.sym} 2160 60 0 0 {name=MNltpp W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2180 60 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2140 60 0 0 {name=l40 lab=ibias}
T {kick: 10 uA} 2190 100 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -300 0 0 {name=MPltnd W=0.5 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2460 -300 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 2420 -300 0 0 {name=l42 lab=pref}
T {kick: 5 uA, three times the tnd feed} 2470 -356 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2440 -160 0 0 {name=MPktnd W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2460 -160 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2420 -160 0 0 {name=l44 lab=kickb}
C {lab_pin.sym} 2460 -130 0 0 {name=l45 lab=tnd}
T {switches: minimum} 1630 -40 0 0 0.18 0.18 {}
