v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {switch drivers: the through path is three gates on both sides} -160 -640 0 0 0.5 0.5 {}
T {up side} -160 -560 0 0 0.4 0.4 {}
N -160 -500 1200 -500 {lab=vdd}
N -160 -100 1200 -100 {lab=vss}
N 20 -500 20 -430 {lab=vdd}
N 200 -500 200 -430 {lab=vdd}
N 20 -370 20 -330 {lab=ua}
N 200 -370 200 -330 {lab=ua}
N 20 -330 200 -330 {lab=ua}
N 20 -330 20 -290 {lab=ua}
N 20 -230 20 -190 {lab=ua_n}
N 20 -130 20 -100 {lab=vss}
N -20 -400 -20 -330 {lab=up}
N -20 -330 -20 -260 {lab=up}
N -160 -330 -20 -330 {lab=up}
N 200 -330 280 -330 {lab=ua}
N 280 -330 280 -280 {lab=ua}
N 280 -280 340 -280 {lab=ua}
N 340 -400 340 -280 {lab=ua}
N 340 -280 340 -160 {lab=ua}
N 380 -500 380 -430 {lab=vdd}
N 380 -370 380 -280 {lab=ub}
N 380 -280 380 -190 {lab=ub}
N 380 -130 380 -100 {lab=vss}
N 380 -280 520 -280 {lab=ub}
N 520 -400 520 -280 {lab=ub}
N 520 -280 520 -160 {lab=ub}
N 560 -500 560 -430 {lab=vdd}
N 560 -370 560 -280 {lab=gupb}
N 560 -280 560 -190 {lab=gupb}
N 560 -130 560 -100 {lab=vss}
N 280 -330 280 -350 {lab=ua}
N 280 -350 740 -350 {lab=ua}
N 740 -350 880 -350 {lab=ua}
N 740 -350 740 -330 {lab=ua}
N 880 -350 880 -330 {lab=ua}
N 740 -270 740 -250 {lab=uc}
N 880 -270 880 -250 {lab=uc}
N 740 -250 880 -250 {lab=uc}
N 880 -250 1020 -250 {lab=uc}
N 1020 -400 1020 -250 {lab=uc}
N 1020 -250 1020 -160 {lab=uc}
N 1060 -500 1060 -430 {lab=vdd}
N 1060 -370 1060 -280 {lab=gup}
N 1060 -280 1060 -190 {lab=gup}
N 1060 -130 1060 -100 {lab=vss}
C {iopin.sym} -160 -500 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 -100 0 1 {name=p2 lab=vss}
C {ipin.sym} -160 -330 0 0 {name=p3 lab=up}
C {ipin.sym} -160 -220 0 0 {name=p4 lab=pump_on}
C {opin.sym} 1200 -320 0 0 {name=p5 lab=gupb}
C {opin.sym} 1200 -280 0 0 {name=p6 lab=gup}
C {lab_pin.sym} 560 -280 0 1 {name=l1 lab=gupb}
C {lab_pin.sym} 1060 -280 0 1 {name=l2 lab=gup}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=MPuaa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -400 0 1 {name=l3 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 180 -400 0 0 {name=MPuab W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 -400 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 160 -400 0 0 {name=l5 lab=pump_on}
C {sky130_fd_pr/nfet_01v8.sym} 0 -260 0 0 {name=MNuaa W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -260 0 1 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -160 0 0 {name=MNuab W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -160 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -20 -160 0 0 {name=l8 lab=pump_on}
T {speed: same on both sides} 60 -460 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -400 0 0 {name=MPub W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -400 0 1 {name=l9 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 -160 0 0 {name=MNub W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -160 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 -400 0 0 {name=MPgupb W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 560 -400 0 1 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 -160 0 0 {name=MNgupb W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 560 -160 0 1 {name=l12 lab=vss}
T {skew: both pfet switches on at the crossing} 420 -130 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -300 0 0 {name=MPtgu W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 -300 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 700 -300 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 -300 0 0 {name=MNtgu W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 -300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 840 -300 0 0 {name=l16 lab=vdd}
T {delay: stands in for one inverter} 720 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -400 0 0 {name=MPgup W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -400 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -160 0 0 {name=MNgup W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -160 0 1 {name=l18 lab=vss}
T {skew: both pfet switches on at the crossing} 920 -130 0 0 0.18 0.18 {}
T {down side} -160 40 0 0 0.4 0.4 {}
N -160 100 1200 100 {lab=vdd}
N -160 500 1200 500 {lab=vss}
N 20 100 20 170 {lab=vdd}
N 200 100 200 170 {lab=vdd}
N 20 230 20 270 {lab=da}
N 200 230 200 270 {lab=da}
N 20 270 200 270 {lab=da}
N 20 270 20 310 {lab=da}
N 20 370 20 410 {lab=da_n}
N 20 470 20 500 {lab=vss}
N -20 200 -20 270 {lab=dn}
N -20 270 -20 340 {lab=dn}
N -160 270 -20 270 {lab=dn}
N 200 270 280 270 {lab=da}
N 280 270 280 320 {lab=da}
N 280 320 340 320 {lab=da}
N 340 200 340 320 {lab=da}
N 340 320 340 440 {lab=da}
N 380 100 380 170 {lab=vdd}
N 380 230 380 320 {lab=db}
N 380 320 380 410 {lab=db}
N 380 470 380 500 {lab=vss}
N 380 320 520 320 {lab=db}
N 520 200 520 320 {lab=db}
N 520 320 520 440 {lab=db}
N 560 100 560 170 {lab=vdd}
N 560 230 560 320 {lab=gdnb}
N 560 320 560 410 {lab=gdnb}
N 560 470 560 500 {lab=vss}
N 280 270 280 250 {lab=da}
N 280 250 740 250 {lab=da}
N 740 250 880 250 {lab=da}
N 740 250 740 270 {lab=da}
N 880 250 880 270 {lab=da}
N 740 330 740 350 {lab=dc}
N 880 330 880 350 {lab=dc}
N 740 350 880 350 {lab=dc}
N 880 350 1020 350 {lab=dc}
N 1020 200 1020 350 {lab=dc}
N 1020 350 1020 440 {lab=dc}
N 1060 100 1060 170 {lab=vdd}
N 1060 230 1060 320 {lab=gdn}
N 1060 320 1060 410 {lab=gdn}
N 1060 470 1060 500 {lab=vss}
C {ipin.sym} -160 270 0 0 {name=p7 lab=dn}
C {opin.sym} 1200 280 0 0 {name=p8 lab=gdnb}
C {opin.sym} 1200 320 0 0 {name=p9 lab=gdn}
C {lab_pin.sym} 560 320 0 1 {name=l19 lab=gdnb}
C {lab_pin.sym} 1060 320 0 1 {name=l20 lab=gdn}
C {lab_pin.sym} -160 100 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} -160 500 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPdaa W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 200 0 1 {name=l23 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 180 200 0 0 {name=MPdab W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 200 200 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 160 200 0 0 {name=l25 lab=pump_on}
C {sky130_fd_pr/nfet_01v8.sym} 0 340 0 0 {name=MNdaa W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 340 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNdab W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 440 0 1 {name=l27 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l28 lab=pump_on}
T {speed: same on both sides} 60 140 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 200 0 0 {name=MPdb W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 200 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MNdb W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 440 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 540 200 0 0 {name=MPgdnb W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 560 200 0 1 {name=l31 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 540 440 0 0 {name=MNgdnb W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 560 440 0 1 {name=l32 lab=vss}
T {skew: both nfet switches on at the crossing} 420 470 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=MPtgd W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 740 300 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 700 300 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 860 300 0 0 {name=MNtgd W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 880 300 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 840 300 0 0 {name=l36 lab=vdd}
T {delay: stands in for one inverter} 720 380 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 200 0 0 {name=MPgdn W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 200 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MNgdn W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 440 0 1 {name=l38 lab=vss}
T {skew: both nfet switches on at the crossing} 920 470 0 0 0.18 0.18 {}
