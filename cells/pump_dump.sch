v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dump buffer: holds dump at vctrl so a steered current sees one drain voltage} -120 -480 0 0 0.5 0.5 {}
T {two followers in parallel cover the whole vctrl window} -120 -420 0 0 0.3 0.3 {}
N -120 -300 1100 -300 {lab=vdd}
N -120 300 1100 300 {lab=vss}
N 20 -300 20 -230 {lab=vdd}
N 300 -300 300 -230 {lab=vdd}
N 20 -170 20 -150 {lab=od1}
N -20 -200 -20 -150 {lab=od1}
N -20 -150 20 -150 {lab=od1}
N 20 -150 20 -30 {lab=od1}
N 20 -150 260 -150 {lab=od1}
N 260 -150 260 -200 {lab=od1}
N 300 -170 300 -100 {lab=dump}
N 300 -100 300 -30 {lab=dump}
N 300 -100 240 -100 {lab=dump}
N 240 -100 240 0 {lab=dump}
N 240 0 260 0 {lab=dump}
N 20 30 20 100 {lab=tn}
N 300 30 300 100 {lab=tn}
N 20 100 160 100 {lab=tn}
N 160 100 300 100 {lab=tn}
N 160 100 160 150 {lab=tn}
N 160 210 160 300 {lab=vss}
N 720 -300 720 -230 {lab=vdd}
N 720 -170 720 -120 {lab=tp}
N 600 -120 720 -120 {lab=tp}
N 720 -120 820 -120 {lab=tp}
N 600 -120 600 -90 {lab=tp}
N 820 -120 820 -90 {lab=tp}
N 600 -30 600 100 {lab=od2}
N 600 100 600 150 {lab=od2}
N 560 180 560 100 {lab=od2}
N 560 100 600 100 {lab=od2}
N 600 100 700 100 {lab=od2}
N 700 100 700 180 {lab=od2}
N 700 180 780 180 {lab=od2}
N 600 210 600 300 {lab=vss}
N 820 210 820 300 {lab=vss}
N 820 -30 820 40 {lab=dump}
N 820 40 820 150 {lab=dump}
N 820 40 760 40 {lab=dump}
N 760 40 760 -60 {lab=dump}
N 760 -60 780 -60 {lab=dump}
N 820 40 1000 40 {lab=dump}
N 1000 100 1000 300 {lab=vss}
C {iopin.sym} -120 -300 0 1 {name=p1 lab=vdd}
C {iopin.sym} -120 300 0 1 {name=p2 lab=vss}
C {ipin.sym} -120 -20 0 0 {name=p3 lab=ibias}
C {ipin.sym} -120 20 0 0 {name=p4 lab=pref}
C {ipin.sym} -120 60 0 0 {name=p5 lab=vctrl}
C {iopin.sym} 1100 40 0 0 {name=p6 lab=dump}
C {lab_pin.sym} 300 -100 0 1 {name=l1 lab=dump}
C {lab_pin.sym} 1000 40 0 1 {name=l2 lab=dump}
C {lab_pin.sym} 720 -120 0 1 {name=l17 lab=tp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MPld W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -200 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 280 -200 0 0 {name=MPlo W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 -200 0 1 {name=l4 lab=vdd}
T {headroom: lvt keeps the pair saturated} 30 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNinp W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 0 0 1 {name=l5 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=vctrl}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 280 0 0 0 {name=MNinm W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 300 0 0 1 {name=l7 lab=vss}
T {headroom: lvt, long against drain-induced offset} 30 50 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 140 180 0 0 {name=MNtail W=2 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 160 180 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 120 180 0 0 {name=l9 lab=ibias}
T {drive: 20 uA during a lone pulse} 170 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPtail W=0.5 L=1 nf=1 mult=32 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -200 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 680 -200 0 0 {name=l11 lab=pref}
T {drive: 20 uA during a lone pulse} 730 -260 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -60 0 0 {name=MPinp W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 -60 0 1 {name=l12 lab=tp}
C {lab_pin.sym} 560 -60 0 0 {name=l13 lab=vctrl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -60 0 0 {name=MPinm W=8 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -60 0 1 {name=l14 lab=tp}
T {headroom: lvt in its own well, long} 830 -10 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 180 0 0 {name=MNld W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 600 180 0 1 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 180 0 0 {name=MNlo W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 180 0 1 {name=l16 lab=vss}
T {matching: long load} 830 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 70 0 0 {name=Cdump model=cap_mim_m3_1 W=15.6 L=15.6 MF=2 spiceprefix=X}
T {hold: dump droops 30 mV in a 1 ns lone pulse} 1020 110 0 0 0.18 0.18 {}
