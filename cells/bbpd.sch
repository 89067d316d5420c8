v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bbpd: StrongARM sampler of fb against ref, SR latch} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -380 -620 0 0 {name=p1 lab=vdd}
C {iopin.sym} -380 -600 0 0 {name=p2 lab=vss}
C {ipin.sym} -380 -580 0 0 {name=p3 lab=ref}
C {ipin.sym} -380 -560 0 0 {name=p4 lab=fb}
C {opin.sym} -330 -540 0 0 {name=p5 lab=bb}
C {param.sym} -380 -480 0 0 {name=s1 value="wire_load=1"}
T {sampler: fb and ref enter as equal inputs, so edges of equal slope balance at zero delay} 0 -700 0 0 0.25 0.25 {}
T {xp and xn have no reset device and recharge through MXP and MXN while ref is low} 0 -670 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MIP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=xp}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=fb}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vss}
T {lvt, W=2: decides early, fb load 2.5 fF} -40 -158 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -200 0 0 {name=MIN W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -230 0 1 {name=l5 lab=xn}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=ref}
C {lab_pin.sym} 320 -170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vss}
T {same as MIP: symmetry sets offset} 260 -158 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -80 0 0 {name=MT W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 170 -110 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 130 -80 0 0 {name=l10 lab=ref}
C {lab_pin.sym} 170 -50 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 170 -80 0 1 {name=l12 lab=vss}
T {speed: twice MIP, less slope offset} 110 -38 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=MXP W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -350 0 1 {name=l13 lab=outn}
C {lab_pin.sym} -20 -320 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 20 -290 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 20 -320 0 1 {name=l16 lab=vss}
T {speed: regeneration gain} -40 -278 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=MXN W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -350 0 1 {name=l17 lab=outp}
C {lab_pin.sym} 280 -320 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 320 -290 0 1 {name=l19 lab=xn}
C {lab_pin.sym} 320 -320 0 1 {name=l20 lab=vss}
T {speed: regeneration gain} 260 -278 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -440 0 0 {name=MPP W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -470 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} -20 -440 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 20 -410 0 1 {name=l23 lab=outn}
C {lab_pin.sym} 20 -440 0 1 {name=l24 lab=vdd}
T {speed: regeneration, full swing} -40 -398 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=MPN W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -470 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 280 -440 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 320 -410 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 320 -440 0 1 {name=l28 lab=vdd}
T {speed: regeneration, full swing} 260 -398 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -440 0 0 {name=MRP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 570 -470 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 530 -440 0 0 {name=l30 lab=ref}
C {lab_pin.sym} 570 -410 0 1 {name=l31 lab=outn}
C {lab_pin.sym} 570 -440 0 1 {name=l32 lab=vdd}
T {reset only: keeps ref load low} 510 -398 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 710 -440 0 0 {name=MRN W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 730 -470 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 690 -440 0 0 {name=l34 lab=ref}
C {lab_pin.sym} 730 -410 0 1 {name=l35 lab=outp}
C {lab_pin.sym} 730 -440 0 1 {name=l36 lab=vdd}
T {reset only: keeps ref load low} 670 -398 0 0 0.15 0.15 {}
T {latch: inverters keep the latch state off the sampler outputs} 0 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPIS W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l38 lab=outn}
C {lab_pin.sym} 20 230 0 1 {name=l39 lab=set}
C {lab_pin.sym} 20 200 0 1 {name=l40 lab=vdd}
T {symmetry: equal load on outp and outn} -40 242 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MNIS W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 290 0 1 {name=l41 lab=set}
C {lab_pin.sym} -20 320 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 20 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 320 0 1 {name=l44 lab=vss}
T {symmetry: equal load on outp and outn} -40 362 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MPIR W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 280 200 0 0 {name=l46 lab=outp}
C {lab_pin.sym} 320 230 0 1 {name=l47 lab=reset}
C {lab_pin.sym} 320 200 0 1 {name=l48 lab=vdd}
T {symmetry: equal load on outp and outn} 260 242 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 320 0 0 {name=MNIR W=0.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 290 0 1 {name=l49 lab=reset}
C {lab_pin.sym} 280 320 0 0 {name=l50 lab=outp}
C {lab_pin.sym} 320 350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 320 320 0 1 {name=l52 lab=vss}
T {symmetry: equal load on outp and outn} 260 362 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPSA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=set}
C {lab_pin.sym} 620 230 0 1 {name=l55 lab=sm}
C {lab_pin.sym} 620 200 0 1 {name=l56 lab=vdd}
T {series pair: 2x width} 560 242 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 320 0 0 {name=MPSB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 290 0 1 {name=l57 lab=sm}
C {lab_pin.sym} 580 320 0 0 {name=l58 lab=q}
C {lab_pin.sym} 620 350 0 1 {name=l59 lab=qb}
C {lab_pin.sym} 620 320 0 1 {name=l60 lab=vdd}
T {series pair: 2x width} 560 362 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=MNSA W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 410 0 1 {name=l61 lab=qb}
C {lab_pin.sym} 580 440 0 0 {name=l62 lab=set}
C {lab_pin.sym} 620 470 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 620 440 0 1 {name=l64 lab=vss}
T {speed: flips the latch} 560 482 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 440 0 0 {name=MNSB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 780 410 0 1 {name=l65 lab=qb}
C {lab_pin.sym} 740 440 0 0 {name=l66 lab=q}
C {lab_pin.sym} 780 470 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 780 440 0 1 {name=l68 lab=vss}
T {hold: latch node only} 720 482 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPRA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 170 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l70 lab=reset}
C {lab_pin.sym} 1020 230 0 1 {name=l71 lab=rm}
C {lab_pin.sym} 1020 200 0 1 {name=l72 lab=vdd}
T {series pair: 2x width} 960 242 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MPRB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 290 0 1 {name=l73 lab=rm}
C {lab_pin.sym} 980 320 0 0 {name=l74 lab=qb}
C {lab_pin.sym} 1020 350 0 1 {name=l75 lab=q}
C {lab_pin.sym} 1020 320 0 1 {name=l76 lab=vdd}
T {series pair: 2x width} 960 362 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 440 0 0 {name=MNRA W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 410 0 1 {name=l77 lab=q}
C {lab_pin.sym} 980 440 0 0 {name=l78 lab=reset}
C {lab_pin.sym} 1020 470 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1020 440 0 1 {name=l80 lab=vss}
T {speed: flips the latch} 960 482 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 440 0 0 {name=MNRB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1180 410 0 1 {name=l81 lab=q}
C {lab_pin.sym} 1140 440 0 0 {name=l82 lab=qb}
C {lab_pin.sym} 1180 470 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1180 440 0 1 {name=l84 lab=vss}
T {hold: latch node only} 1120 482 0 0 0.15 0.15 {}
T {output} 1400 100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MPO W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 170 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l86 lab=qb}
C {lab_pin.sym} 1420 230 0 1 {name=l87 lab=bb}
C {lab_pin.sym} 1420 200 0 1 {name=l88 lab=vdd}
T {drive: synchroniser and wire} 1360 242 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 320 0 0 {name=MNO W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 290 0 1 {name=l89 lab=bb}
C {lab_pin.sym} 1380 320 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 1420 350 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1420 320 0 1 {name=l92 lab=vss}
T {drive: synchroniser and wire} 1360 362 0 0 0.15 0.15 {}
T {wire loads} 0 560 0 0 0.25 0.25 {}
C {capa.sym} 0 660 0 0 {name=CW1 m=1 value="'wire_load*0.5f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 0 630 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 0 690 0 0 {name=l94 lab=vss}
T {local} -30 702 0 0 0.15 0.15 {}
C {capa.sym} 100 660 0 0 {name=CW2 m=1 value="'wire_load*0.5f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 100 630 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 100 690 0 0 {name=l96 lab=vss}
T {local} 70 702 0 0 0.15 0.15 {}
C {capa.sym} 200 660 0 0 {name=CW3 m=1 value="'wire_load*0.3f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 200 630 0 0 {name=l97 lab=set}
C {lab_pin.sym} 200 690 0 0 {name=l98 lab=vss}
T {local} 170 702 0 0 0.15 0.15 {}
C {capa.sym} 300 660 0 0 {name=CW4 m=1 value="'wire_load*0.3f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 300 630 0 0 {name=l99 lab=reset}
C {lab_pin.sym} 300 690 0 0 {name=l100 lab=vss}
T {local} 270 702 0 0 0.15 0.15 {}
C {capa.sym} 400 660 0 0 {name=CW5 m=1 value="'wire_load*0.5f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 400 630 0 0 {name=l101 lab=q}
C {lab_pin.sym} 400 690 0 0 {name=l102 lab=vss}
T {local} 370 702 0 0 0.15 0.15 {}
C {capa.sym} 500 660 0 0 {name=CW6 m=1 value="'wire_load*0.5f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 500 630 0 0 {name=l103 lab=qb}
C {lab_pin.sym} 500 690 0 0 {name=l104 lab=vss}
T {local} 470 702 0 0 0.15 0.15 {}
C {capa.sym} 600 660 0 0 {name=CW7 m=1 value="'wire_load*0.2f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 600 630 0 0 {name=l105 lab=xp}
C {lab_pin.sym} 600 690 0 0 {name=l106 lab=vss}
T {local} 570 702 0 0 0.15 0.15 {}
C {capa.sym} 700 660 0 0 {name=CW8 m=1 value="'wire_load*0.2f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 700 630 0 0 {name=l107 lab=xn}
C {lab_pin.sym} 700 690 0 0 {name=l108 lab=vss}
T {local} 670 702 0 0 0.15 0.15 {}
C {capa.sym} 800 660 0 0 {name=CW9 m=1 value="'wire_load*0.3f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 800 630 0 0 {name=l109 lab=tail}
C {lab_pin.sym} 800 690 0 0 {name=l110 lab=vss}
T {local} 770 702 0 0 0.15 0.15 {}
C {capa.sym} 940 660 0 0 {name=CW10 m=1 value="'wire_load*5f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 940 630 0 0 {name=l111 lab=bb}
C {lab_pin.sym} 940 690 0 0 {name=l112 lab=vss}
T {to logic synchroniser} 910 702 0 0 0.15 0.15 {}
