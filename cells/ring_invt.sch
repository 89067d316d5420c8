v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Slow starved inverter} -320 -360 0 0 0.4 0.4 {}
T {A ring stage with 15 of the 26 starve units, so its output lags a stage output by a fixed share of the stage delay} -320 -320 0 0 0.22 0.22 {}
C {iopin.sym} -320 -280 0 0 {name=p1 lab=vdd}
C {iopin.sym} -320 220 0 0 {name=p2 lab=vss}
C {ipin.sym} -320 -180 0 0 {name=p3 lab=vp}
C {ipin.sym} -320 140 0 0 {name=p4 lab=vn}
C {ipin.sym} -320 -20 0 0 {name=p5 lab=in}
C {opin.sym} 400 -20 0 0 {name=p6 lab=out}
N -320 -280 20 -280 {lab=vdd}
N 20 -280 20 -210 {lab=vdd}
N 20 -150 20 -130 {lab=vpi}
N 20 -70 20 30 {lab=out}
N 20 -20 400 -20 {lab=out}
N 20 90 20 110 {lab=vni}
N 20 170 20 220 {lab=vss}
N -320 220 20 220 {lab=vss}
N -320 -180 -20 -180 {lab=vp}
N -320 140 -20 140 {lab=vn}
N -320 -20 -60 -20 {lab=in}
N -60 -100 -60 60 {lab=in}
N -60 -100 -20 -100 {lab=in}
N -60 60 -20 60 {lab=in}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -180 0 0 {name=M1 W=2 L=0.35 nf=1 mult=15 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -180 0 1 {name=l1 lab=vdd}
T {timing: 15 units set the timeout; same device as the stages so it tracks vctrl and corner} 150 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M2 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -100 0 1 {name=l2 lab=vdd}
T {speed: Lmin, strong against the starve} 150 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 60 0 1 {name=l3 lab=vss}
T {speed: Lmin, strong against the starve} 150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=M4 W=1 L=0.3 nf=1 mult=15 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 140 0 1 {name=l4 lab=vss}
T {timing: 15 units, matched to the p starve} 150 130 0 0 0.2 0.2 {}
