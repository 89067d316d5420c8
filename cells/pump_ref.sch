v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pump references: Icp/4 by band into nin, up reference pin, cascode biases} -200 -480 0 0 0.5 0.5 {}
T {Icp/4 = (12 + band) x 0.625 uA x 4} -200 -420 0 0 0.3 0.3 {}
N -200 -300 2400 -300 {lab=vdd}
N -200 500 2400 500 {lab=vss}
N 20 -300 20 -230 {lab=vdd}
N 20 -170 20 -140 {lab=pref}
N -20 -200 -20 -140 {lab=pref}
N -20 -140 20 -140 {lab=pref}
N 20 -140 20 100 {lab=pref}
N 20 100 20 350 {lab=pref}
N 20 410 20 500 {lab=vss}
N -200 380 -20 380 {lab=ibias}
N 300 -300 300 -230 {lab=vdd}
N 300 -170 300 -30 {lab=lbase}
N 300 30 300 120 {lab=nin}
N 580 -300 580 -230 {lab=vdd}
N 580 -170 580 -30 {lab=lb0}
N 580 30 580 120 {lab=nin}
N 860 -300 860 -230 {lab=vdd}
N 860 -170 860 -30 {lab=lb1}
N 860 30 860 120 {lab=nin}
N 1140 -300 1140 -230 {lab=vdd}
N 1140 -170 1140 -30 {lab=lb2}
N 1140 30 1140 120 {lab=nin}
N 300 120 580 120 {lab=nin}
N 580 120 860 120 {lab=nin}
N 860 120 1140 120 {lab=nin}
N 1140 120 1400 120 {lab=nin}
N 1400 120 1400 180 {lab=nin}
N 1400 180 1400 230 {lab=nin}
N 1400 290 1400 350 {lab=nrm}
N 1400 410 1400 500 {lab=vss}
N 1360 380 1320 380 {lab=nin}
N 1320 380 1320 180 {lab=nin}
N 1320 180 1400 180 {lab=nin}
N 1680 -300 1680 -230 {lab=vdd}
N 1680 -170 1680 100 {lab=vbnc}
N 1680 100 1680 300 {lab=vbnc}
N 1680 300 1680 350 {lab=vbnc}
N 1640 380 1600 380 {lab=vbnc}
N 1600 380 1600 300 {lab=vbnc}
N 1600 300 1680 300 {lab=vbnc}
N 1680 410 1680 500 {lab=vss}
N 1960 -300 1960 -230 {lab=vdd}
N 1960 -170 1960 -90 {lab=prm}
N 1960 -30 1960 100 {lab=pin}
N 1960 100 1960 230 {lab=pin}
N 1920 -200 1880 -200 {lab=pin}
N 1880 -200 1880 100 {lab=pin}
N 1880 100 1960 100 {lab=pin}
N 1960 290 1960 350 {lab=nmm}
N 1960 410 1960 500 {lab=vss}
N 2240 -300 2240 -230 {lab=vdd}
N 2240 -170 2240 -120 {lab=vbpc}
N 2200 -200 2200 -120 {lab=vbpc}
N 2200 -120 2240 -120 {lab=vbpc}
N 2240 -120 2240 100 {lab=vbpc}
N 2240 100 2240 350 {lab=vbpc}
N 2240 410 2240 500 {lab=vss}
C {iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -200 500 0 1 {name=p2 lab=vss}
C {ipin.sym} -200 380 0 0 {name=p3 lab=ibias}
C {ipin.sym} -200 -20 0 0 {name=p4 lab=band0}
C {ipin.sym} -200 20 0 0 {name=p5 lab=band1}
C {ipin.sym} -200 60 0 0 {name=p6 lab=band2}
C {opin.sym} 2400 -60 0 0 {name=p7 lab=pref}
C {opin.sym} 2400 -20 0 0 {name=p8 lab=nin}
C {opin.sym} 2400 20 0 0 {name=p9 lab=pin}
C {opin.sym} 2400 60 0 0 {name=p10 lab=vbnc}
C {opin.sym} 2400 100 0 0 {name=p11 lab=vbpc}
C {lab_pin.sym} 20 100 0 1 {name=l1 lab=pref}
C {lab_pin.sym} 1400 120 0 1 {name=l2 lab=nin}
C {lab_pin.sym} 1680 100 0 1 {name=l3 lab=vbnc}
C {lab_pin.sym} 1960 100 0 1 {name=l4 lab=pin}
C {lab_pin.sym} 2240 100 0 1 {name=l5 lab=vbpc}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPref W=0.5 L=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -200 0 1 {name=l6 lab=vdd}
T {speed: small units settle pref in 20 ns} 30 -256 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 380 0 0 {name=MNref W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 380 0 1 {name=l7 lab=vss}
T {unit: mirrors ibias 1:1} 30 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 280 -200 0 0 {name=MPbase W=0.5 L=1 nf=1 mult=12 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -200 0 1 {name=l8 lab=vdd}
C {lab_pin.sym} 260 -200 0 0 {name=l9 lab=pref}
T {Icp at band 0} 310 -256 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=MNsbase W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 0 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 260 0 0 0 {name=l11 lab=vdd}
T {matching: same drop as a band switch} 310 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -200 0 0 {name=MPband0 W=0.5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -200 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 540 -200 0 0 {name=l13 lab=pref}
T {Icp step, weights 1:2:4} 590 -256 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=MNsb0 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 0 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l15 lab=band0}
T {headroom: small drop at 12 uA} 590 40 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -200 0 0 {name=MPband1 W=0.5 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -200 0 1 {name=l16 lab=vdd}
C {lab_pin.sym} 820 -200 0 0 {name=l17 lab=pref}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNsb1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 0 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l19 lab=band1}
C {sky130_fd_pr/pfet_01v8.sym} 1120 -200 0 0 {name=MPband2 W=0.5 L=1 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 -200 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1100 -200 0 0 {name=l21 lab=pref}
C {sky130_fd_pr/nfet_01v8.sym} 1120 0 0 0 {name=MNsb2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 0 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 1100 0 0 0 {name=l23 lab=band2}
C {sky130_fd_pr/nfet_01v8.sym} 1380 260 0 0 {name=MNcasr W=2 L=0.5 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 260 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1360 260 0 0 {name=l25 lab=vbnc}
T {matching: quarter of the output cascode} 1410 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 380 0 0 {name=MNsrcr W=2 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 380 0 1 {name=l26 lab=vss}
T {matching: 4 of the 16 output units} 1410 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -200 0 0 {name=MPcb W=0.5 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 -200 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1640 -200 0 0 {name=l28 lab=pref}
T {start-up: 5 uA settles vbnc fast} 1690 -256 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 380 0 0 {name=MNcb W=0.5 L=4 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1680 380 0 1 {name=l29 lab=vss}
T {headroom: weak diode leaves the source 0.2 V} 1690 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -200 0 0 {name=MPsrcr W=4 L=1 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 -200 0 1 {name=l30 lab=vdd}
T {matching: 8 of the 16 output units} 1970 -256 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -60 0 0 {name=MPcasr W=4 L=0.5 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 -60 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1920 -60 0 0 {name=l32 lab=vbpc}
T {matching: half of the output cascode} 1970 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 260 0 0 {name=MNcasm W=2 L=0.5 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 260 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1920 260 0 0 {name=l34 lab=vbnc}
T {matching: same drain voltage} 1970 200 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1940 380 0 0 {name=MNsrcm W=2 L=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1960 380 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1920 380 0 0 {name=l36 lab=nin}
T {start-up: Icp/2 slews pin in 30 ns} 1970 420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -200 0 0 {name=MPpb W=2 L=2 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2240 -200 0 1 {name=l37 lab=vdd}
T {headroom: weak diode leaves the source 0.2 V} 2250 -256 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2220 380 0 0 {name=MNpb W=2 L=1 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2240 380 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 2200 380 0 0 {name=l39 lab=nin}
T {start-up: two units settle vbpc} 2250 420 0 0 0.18 0.18 {}
