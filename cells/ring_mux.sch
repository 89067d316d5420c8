v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Injection mux} -440 -560 0 0 0.4 0.4 {}
T {Two mirrored starved branches share the starve pair. The enables sit next to vpi and n1, so a disabled branch never hangs its inner node on n1.} -440 -520 0 0 0.22 0.22 {}
T {The fb branch passes outside the window, the shaped reference rs inside it. Inside the window a third branch passes fbd, a slower copy of fb. rs and fbd both cut the pull-up and share the starve pair, so the first of the two passes.} -440 -490 0 0 0.22 0.22 {}
C {iopin.sym} -440 -420 0 0 {name=p1 lab=vdd}
C {iopin.sym} -440 300 0 0 {name=p2 lab=vss}
C {ipin.sym} -440 -360 0 0 {name=p3 lab=vp}
C {ipin.sym} -440 220 0 0 {name=p4 lab=vn}
C {ipin.sym} -440 -120 0 0 {name=p5 lab=fb}
C {ipin.sym} -440 -40 0 0 {name=p6 lab=rs}
C {ipin.sym} -440 400 0 0 {name=p8 lab=fbd}
C {ipin.sym} -440 440 0 0 {name=p9 lab=win}
C {ipin.sym} -440 480 0 0 {name=p10 lab=winn}
C {opin.sym} 960 -100 0 0 {name=p11 lab=n1}
C {lab_pin.sym} -440 400 0 1 {name=l2 lab=fbd}
C {lab_pin.sym} -440 440 0 1 {name=l3 lab=win}
C {lab_pin.sym} -440 480 0 1 {name=l4 lab=winn}
N -440 -420 220 -420 {lab=vdd}
N 220 -420 220 -390 {lab=vdd}
N -440 -360 200 -360 {lab=vp}
N 220 -330 220 -300 {lab=vpi}
N 20 -300 420 -300 {lab=vpi}
N 420 -300 420 -270 {lab=vpi}
N 420 -210 520 -210 {lab=pr}
N 520 -280 520 -210 {lab=pr}
N 520 -280 620 -280 {lab=pr}
N 620 -280 620 -270 {lab=pr}
N 620 -210 620 -190 {lab=pq}
N 420 -190 620 -190 {lab=pq}
N 20 -300 20 -270 {lab=vpi}
N 20 -210 20 -190 {lab=pf}
N 20 -130 20 -70 {lab=n1}
N 420 -130 420 -100 {lab=n1}
N 420 -100 420 -70 {lab=n1}
N 20 -100 960 -100 {lab=n1}
N 620 -100 620 -70 {lab=n1}
N 20 -10 20 10 {lab=nf}
N 420 -10 420 10 {lab=nr}
N 20 70 20 100 {lab=vni}
N 420 70 420 100 {lab=vni}
N 20 100 420 100 {lab=vni}
N 220 100 220 190 {lab=vni}
N -440 220 200 220 {lab=vn}
N 220 250 220 300 {lab=vss}
N -440 300 220 300 {lab=vss}
N 620 -10 620 10 {lab=la}
N 620 70 620 100 {lab=vni}
N 420 100 620 100 {lab=vni}
N -440 -120 -60 -120 {lab=fb}
N -60 -160 -60 40 {lab=fb}
N -60 -160 -20 -160 {lab=fb}
N -60 40 -20 40 {lab=fb}
N -440 -40 -100 -40 {lab=rs}
N -100 -40 -100 150 {lab=rs}
N -100 150 340 150 {lab=rs}
N 340 -160 340 150 {lab=rs}
N 340 -160 380 -160 {lab=rs}
N 340 40 380 40 {lab=rs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -360 0 0 {name=MSP W=2 L=0.35 nf=1 mult=26 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -360 0 1 {name=l5 lab=vdd}
T {flicker: matches the stages} 300 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=MFP1 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -240 0 0 {name=l6 lab=win}
C {lab_pin.sym} 20 -240 0 1 {name=l7 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 -160 0 0 {name=MFP2 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=vdd}
T {speed: 2-stack, wide so the rise stays starve-limited} 60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -240 0 0 {name=MRP1 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -240 0 0 {name=l9 lab=winn}
C {lab_pin.sym} 420 -240 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -160 0 0 {name=MRP2 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -160 0 1 {name=l11 lab=vdd}
T {matching: mirror of the fb branch} 460 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -240 0 0 {name=MRP3 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -240 0 0 {name=l26 lab=fbd}
C {lab_pin.sym} 620 -240 0 1 {name=l27 lab=vdd}
T {timeout: fbd lets go of n1 when the late edge passes; next to rs, so only one node hangs on n1} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=MFN2 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 -40 0 0 {name=l12 lab=winn}
C {lab_pin.sym} 20 -40 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 40 0 0 {name=MFN1 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 40 0 1 {name=l14 lab=vss}
T {speed: lvt on the timed input} 60 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MRN2 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 380 -40 0 0 {name=l15 lab=win}
C {lab_pin.sym} 420 -40 0 1 {name=l16 lab=vss}
N 420 0 500 0 {lab=nr}
C {sky130_fd_pr/pfet_01v8.sym} 480 -30 0 0 {name=MRPC W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 -30 0 0 {name=l23 lab=win}
C {lab_pin.sym} 500 -60 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 500 -30 0 1 {name=l25 lab=vdd}
T {precharge: the branch node meets a high n1 when the window opens} 520 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 40 0 0 {name=MRN1 W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 40 0 1 {name=l17 lab=vss}
T {matching: mirror of the fb branch} 460 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -40 0 0 {name=MLF W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -40 0 0 {name=l18 lab=fbd}
C {lab_pin.sym} 620 -40 0 1 {name=l19 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MLW W=4.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 40 0 0 {name=l20 lab=win}
C {lab_pin.sym} 620 40 0 1 {name=l21 lab=vss}
T {timeout: same stack as the fb branch, so a late edge falls like the own edge} 660 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 220 0 0 {name=MSN W=1 L=0.3 nf=1 mult=26 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 220 0 1 {name=l22 lab=vss}
T {flicker: matches the stages} 300 230 0 0 0.2 0.2 {}
