v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Injection mux} -640 -560 0 0 0.4 0.4 {}
T {An unstarved NAND-NAND select ahead of a starved inverter identical to stages 2 to 5. Outside the window x follows fb; inside it x follows rs or fbd, whichever rises first.} -640 -520 0 0 0.22 0.22 {}
T {No node that depends on the window, the reference or the timeout touches n1, so every cycle of a frame leaves n1 the same way. sel brings x out for the late latch.} -640 -490 0 0 0.22 0.22 {}
C {iopin.sym} -640 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -640 400 0 0 {name=p2 lab=vss}
C {ipin.sym} -640 -200 0 0 {name=p5 lab=fb}
C {ipin.sym} -640 -140 0 0 {name=p10 lab=fben}
C {ipin.sym} -640 -60 0 0 {name=p6 lab=rs}
C {ipin.sym} -640 0 0 0 {name=p8 lab=fbd}
C {ipin.sym} -640 60 0 0 {name=p9 lab=win}
C {ipin.sym} -640 240 0 0 {name=p3 lab=vp}
C {ipin.sym} -640 300 0 0 {name=p4 lab=vn}
C {opin.sym} 1240 -40 0 0 {name=p11 lab=n1}
C {opin.sym} 1240 -240 0 0 {name=p12 lab=sel}
C {lab_pin.sym} -640 -140 0 1 {name=l1 lab=fben}
C {lab_pin.sym} -640 -60 0 1 {name=l2 lab=rs}
C {lab_pin.sym} -640 0 0 1 {name=l3 lab=fbd}
C {lab_pin.sym} -640 60 0 1 {name=l4 lab=win}
N -640 -400 620 -400 {lab=vdd}
N -640 400 500 400 {lab=vss}
T {y1 = NAND(fb, fben)} -380 -460 0 0 0.25 0.25 {}
N -300 -400 -300 -330 {lab=vdd}
N -180 -400 -180 -330 {lab=vdd}
N -300 -270 -300 -240 {lab=y1}
N -180 -270 -180 -240 {lab=y1}
N -300 -240 -180 -240 {lab=y1}
N -300 -240 -300 -130 {lab=y1}
N -300 -70 -300 -30 {lab=a1}
N -300 30 -300 400 {lab=vss}
N -640 -200 -360 -200 {lab=fb}
N -360 -300 -360 -100 {lab=fb}
N -360 -300 -340 -300 {lab=fb}
N -360 -100 -340 -100 {lab=fb}
C {lab_wire.sym} -240 -240 0 0 {name=l5 lab=y1}
C {sky130_fd_pr/pfet_01v8.sym} -320 -300 0 0 {name=MA3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -300 -300 0 1 {name=l6 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MA4 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -220 -300 0 0 {name=l7 lab=fben}
C {lab_pin.sym} -180 -300 0 1 {name=l8 lab=vdd}
T {load: 2 um keeps fb's load under the old mux's 12.5 um} -380 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 -100 0 0 {name=MA1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -300 -100 0 1 {name=l9 lab=vss}
T {speed: lvt on the timed input, next to y1} -280 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -320 0 0 0 {name=MA2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -340 0 0 0 {name=l10 lab=fben}
C {lab_pin.sym} -300 0 0 1 {name=l11 lab=vss}
T {enable: steady in each cycle, so only the stack's size matters} -280 20 0 0 0.2 0.2 {}
T {y2 = NOT(win (rs + fbd))} 20 -460 0 0 0.25 0.25 {}
N 100 -400 100 -330 {lab=vdd}
N 220 -400 220 -370 {lab=vdd}
N 220 -310 220 -290 {lab=b2}
N 100 -270 100 -200 {lab=y2}
N 220 -230 220 -200 {lab=y2}
N 100 -200 220 -200 {lab=y2}
N 100 -200 100 -130 {lab=y2}
N 220 -200 220 -130 {lab=y2}
N 100 -70 100 -40 {lab=b1}
N 220 -70 220 -40 {lab=b1}
N 100 -40 220 -40 {lab=b1}
N 100 -40 100 -20 {lab=b1}
N 100 40 100 400 {lab=vss}
C {lab_wire.sym} 160 -200 0 0 {name=l12 lab=y2}
C {sky130_fd_pr/pfet_01v8.sym} 80 -300 0 0 {name=MB4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 60 -300 0 0 {name=l13 lab=win}
C {lab_pin.sym} 100 -300 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -340 0 0 {name=MB6 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -340 0 0 {name=l15 lab=fbd}
C {lab_pin.sym} 220 -340 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=MB5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -260 0 0 {name=l17 lab=rs}
C {lab_pin.sym} 220 -260 0 1 {name=l18 lab=vdd}
T {speed: win's pull-up restores y2 before fb falls, one stage after the window closes; rs and fbd restore it only when both are low, so they stay small} 260 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -100 0 0 {name=MB1 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 60 -100 0 0 {name=l19 lab=rs}
C {lab_pin.sym} 100 -100 0 1 {name=l20 lab=vss}
T {lead: lvt and wide, so the reference branch runs ahead of the fb branch and the window opens before the reference} -60 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=MB2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -100 0 0 {name=l21 lab=fbd}
C {lab_pin.sym} 220 -100 0 1 {name=l22 lab=vss}
T {timeout: narrower than rs, so the late edge passes 0.4 stage delays after the own edge} 260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 80 10 0 0 {name=MB3 W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 60 10 0 0 {name=l23 lab=win}
C {lab_pin.sym} 100 10 0 1 {name=l24 lab=vss}
T {speed: as wide as rs's device, so the stack does not slow it} 130 20 0 0 0.2 0.2 {}
T {x = NAND(y1, y2)} 440 -460 0 0 0.25 0.25 {}
N 500 -400 500 -330 {lab=vdd}
N 620 -400 620 -330 {lab=vdd}
N 500 -270 500 -240 {lab=x}
N 620 -270 620 -240 {lab=x}
N 500 -240 620 -240 {lab=x}
N 500 -240 500 -130 {lab=x}
N 500 -70 500 -30 {lab=c1}
N 500 30 500 400 {lab=vss}
N 620 -240 1240 -240 {lab=sel}
N 760 -240 760 0 {lab=sel}
N 760 0 820 0 {lab=sel}
C {lab_wire.sym} 700 -240 0 0 {name=l25 lab=sel}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=MC3 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 -300 0 0 {name=l26 lab=y1}
C {lab_pin.sym} 500 -300 0 1 {name=l27 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=MC4 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 580 -300 0 0 {name=l28 lab=y2}
C {lab_pin.sym} 620 -300 0 1 {name=l29 lab=vdd}
T {speed: x rises through one pull-up from either branch; 4 um drive the starved inverter's 12 um of gate} 660 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 -100 0 0 {name=MC1 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 -100 0 0 {name=l30 lab=y1}
C {lab_pin.sym} 500 -100 0 1 {name=l31 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MC2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 460 0 0 0 {name=l32 lab=y2}
C {lab_pin.sym} 500 0 0 1 {name=l33 lab=vss}
T {speed: lvt 2-stack, so x falls for the next n1 rise as fast as it rises} 530 20 0 0 0.2 0.2 {}
C {ring_inv.sym} 900 -40 0 0 {name=xinv}
C {lab_pin.sym} 820 -80 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 820 -60 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 820 -40 0 0 {name=l36 lab=vp}
C {lab_pin.sym} 820 -20 0 0 {name=l37 lab=vn}
N 980 -80 1100 -80 {lab=n1}
N 1100 -80 1100 -40 {lab=n1}
N 1100 -40 1240 -40 {lab=n1}
T {starved inverter identical to stages 2 to 5} 830 40 0 0 0.2 0.2 {}
N -640 240 -560 240 {lab=vp}
N -640 300 -560 300 {lab=vn}
C {lab_pin.sym} -560 240 0 1 {name=l38 lab=vp}
C {lab_pin.sym} -560 300 0 1 {name=l39 lab=vn}
