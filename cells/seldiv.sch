v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1000 -570 0 0 {name=p_vss lab=vss}
C {ipin.sym} -1000 -540 0 0 {name=p_fb lab=fb}
C {ipin.sym} -1000 -510 0 0 {name=p_inj_en lab=inj_en}
C {opin.sym} -1000 -480 0 0 {name=p_count8 lab=count8}
C {opin.sym} -1000 -450 0 0 {name=p_div8 lab=div8}
C {param.sym} -1000 -380 0 0 {name=s1 value="wire_load=1"}
T {clock from fb falling} -640 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -600 0 0 {name=Mc1p W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -570 0 1 {name=l2 sig_type=std_logic lab=clk1}
C {lab_pin.sym} -580 -600 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -600 0 0 {name=l4 sig_type=std_logic lab=fb}
T {clock duty: p/n of 2} -450 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -500 0 0 {name=Mc1n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -530 0 1 {name=l5 sig_type=std_logic lab=clk1}
C {lab_pin.sym} -580 -470 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -500 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -500 0 0 {name=l8 sig_type=std_logic lab=fb}
T {load on fb: about 2 fF} -450 -508 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -350 0 0 {name=Mc2p W=1.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -380 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -320 0 1 {name=l10 sig_type=std_logic lab=clk1b}
C {lab_pin.sym} -580 -350 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -350 0 0 {name=l12 sig_type=std_logic lab=clk1}
T {clock duty: p/n of 2} -450 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -250 0 0 {name=Mc2n W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -280 0 1 {name=l13 sig_type=std_logic lab=clk1b}
C {lab_pin.sym} -580 -220 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -250 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -250 0 0 {name=l16 sig_type=std_logic lab=clk1}
T {speed: fanout of three} -450 -258 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -100 0 0 {name=Mc3p W=3.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -130 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -70 0 1 {name=l18 sig_type=std_logic lab=clk2}
C {lab_pin.sym} -580 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -100 0 0 {name=l20 sig_type=std_logic lab=clk1b}
T {clock duty: p/n of 2} -450 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 0 0 0 {name=Mc3n W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -30 0 1 {name=l21 sig_type=std_logic lab=clk2}
C {lab_pin.sym} -580 30 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 0 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 0 0 0 {name=l24 sig_type=std_logic lab=clk1b}
T {drive: twenty clock gates} -450 -8 0 0 0.2 0.2 {}
T {Johnson counter q0 to q3, bit 2 takes q1 and (q0 or q2) to leave unused states} 60 -760 0 0 0.3 0.3 {}
C {seldiv_dff.sym} 200 -600 0 0 {name=xbit0}
C {lab_pin.sym} 100 -620 0 0 {name=l25 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 100 -580 0 0 {name=l26 sig_type=std_logic lab=q3b}
C {lab_pin.sym} 300 -620 0 1 {name=l27 sig_type=std_logic lab=q0}
C {lab_pin.sym} 200 -680 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -520 0 0 {name=l29 sig_type=std_logic lab=vss}
C {seldiv_dff.sym} 700 -600 0 0 {name=xbit1}
C {lab_pin.sym} 600 -620 0 0 {name=l30 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 600 -580 0 0 {name=l31 sig_type=std_logic lab=q0}
C {lab_pin.sym} 800 -620 0 1 {name=l32 sig_type=std_logic lab=q1}
C {lab_pin.sym} 700 -680 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -520 0 0 {name=l34 sig_type=std_logic lab=vss}
C {seldiv_dffc.sym} 1200 -600 0 0 {name=xbit2}
C {lab_pin.sym} 1100 -660 0 0 {name=l35 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 1100 -620 0 0 {name=l36 sig_type=std_logic lab=q1}
C {lab_pin.sym} 1100 -580 0 0 {name=l37 sig_type=std_logic lab=q0}
C {lab_pin.sym} 1100 -540 0 0 {name=l38 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1300 -660 0 1 {name=l39 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1200 -720 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 -480 0 0 {name=l41 sig_type=std_logic lab=vss}
C {seldiv_dff.sym} 1700 -600 0 0 {name=xbit3}
C {lab_pin.sym} 1600 -620 0 0 {name=l42 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 1600 -580 0 0 {name=l43 sig_type=std_logic lab=q2}
C {lab_pin.sym} 1800 -620 0 1 {name=l44 sig_type=std_logic lab=q3}
C {lab_pin.sym} 1700 -680 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -520 0 0 {name=l46 sig_type=std_logic lab=vss}
T {div8 output} 2160 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -600 0 0 {name=Mo1p W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -630 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -570 0 1 {name=l48 sig_type=std_logic lab=q3b}
C {lab_pin.sym} 2220 -600 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -600 0 0 {name=l50 sig_type=std_logic lab=q3}
T {speed: balanced edge} 2350 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -500 0 0 {name=Mo1n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -530 0 1 {name=l51 sig_type=std_logic lab=q3b}
C {lab_pin.sym} 2220 -470 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -500 0 1 {name=l53 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -500 0 0 {name=l54 sig_type=std_logic lab=q3}
T {speed: feeds bit 0} 2350 -508 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -350 0 0 {name=Mo2p W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -380 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -320 0 1 {name=l56 sig_type=std_logic lab=div8}
C {lab_pin.sym} 2220 -350 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 -350 0 0 {name=l58 sig_type=std_logic lab=q3b}
T {drive: balanced edge} 2350 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -250 0 0 {name=Mo2n W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 -280 0 1 {name=l59 sig_type=std_logic lab=div8}
C {lab_pin.sym} 2220 -220 0 1 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 -250 0 1 {name=l61 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 -250 0 0 {name=l62 sig_type=std_logic lab=q3b}
T {drive: div4 and wiring} 2350 -258 0 0 0.2 0.2 {}
T {inj_en sampled on clk2} 60 80 0 0 0.3 0.3 {}
C {seldiv_dff.sym} 200 200 0 0 {name=xinject}
C {lab_pin.sym} 100 180 0 0 {name=l63 sig_type=std_logic lab=clk2}
C {lab_pin.sym} 100 220 0 0 {name=l64 sig_type=std_logic lab=inj_en}
C {lab_pin.sym} 300 180 0 1 {name=l65 sig_type=std_logic lab=inj_s}
C {lab_pin.sym} 200 120 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 280 0 0 {name=l67 sig_type=std_logic lab=vss}
T {sel_n low in state q0..q3 = 1111 with inj_s high} 560 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=Mg1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 170 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 230 0 1 {name=l69 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 720 200 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l71 sig_type=std_logic lab=q0}
T {speed: setup at 1.6 GHz} 850 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=Mg2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 270 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 330 0 1 {name=l73 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 720 300 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l75 sig_type=std_logic lab=q3}
T {speed: setup at 1.6 GHz} 850 292 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=Mg3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 370 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 430 0 1 {name=l77 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 720 400 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 400 0 0 {name=l79 sig_type=std_logic lab=inj_s}
T {speed: setup at 1.6 GHz} 850 392 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mg4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l80 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 1220 230 0 1 {name=l81 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1220 200 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 200 0 0 {name=l83 sig_type=std_logic lab=q0}
T {speed: three in series} 1350 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mg5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 1 {name=l84 sig_type=std_logic lab=g1}
C {lab_pin.sym} 1220 330 0 1 {name=l85 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1220 300 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l87 sig_type=std_logic lab=q3}
T {speed: three in series} 1350 292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mg6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 370 0 1 {name=l88 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1220 430 0 1 {name=l89 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=l90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 400 0 0 {name=l91 sig_type=std_logic lab=inj_s}
T {speed: three in series} 1350 392 0 0 0.2 0.2 {}
T {count8 flop, output latch on fb} 1560 80 0 0 0.3 0.3 {}
C {seldiv_dffo.sym} 1700 200 0 0 {name=xcount}
C {lab_pin.sym} 1600 160 0 0 {name=l92 sig_type=std_logic lab=clk1}
C {lab_pin.sym} 1600 200 0 0 {name=l93 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1600 240 0 0 {name=l94 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 1800 160 0 1 {name=l95 sig_type=std_logic lab=count8_n}
C {lab_pin.sym} 1700 100 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 300 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=Mo3p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 170 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 230 0 1 {name=l99 sig_type=std_logic lab=count8}
C {lab_pin.sym} 2220 200 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2180 200 0 0 {name=l101 sig_type=std_logic lab=count8_n}
T {drive: balanced edge} 2350 192 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=Mo3n W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 270 0 1 {name=l102 sig_type=std_logic lab=count8}
C {lab_pin.sym} 2220 330 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 300 0 1 {name=l104 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 300 0 0 {name=l105 sig_type=std_logic lab=count8_n}
T {drive: window gate in ring} 2350 292 0 0 0.2 0.2 {}
T {wire estimates} -640 560 0 0 0.3 0.3 {}
C {capa.sym} -600 700 0 0 {name=Cw1 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -600 670 0 0 {name=l106 sig_type=std_logic lab=fb}
C {lab_pin.sym} -600 730 0 0 {name=l107 sig_type=std_logic lab=vss}
T {route from ring} -580 692 0 0 0.2 0.2 {}
C {capa.sym} -350 700 0 0 {name=Cw2 m=1 value="'wire_load*2f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -350 670 0 0 {name=l108 sig_type=std_logic lab=clk1}
C {lab_pin.sym} -350 730 0 0 {name=l109 sig_type=std_logic lab=vss}
T {wire} -330 692 0 0 0.2 0.2 {}
C {capa.sym} -100 700 0 0 {name=Cw3 m=1 value="'wire_load*5f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -100 670 0 0 {name=l110 sig_type=std_logic lab=clk2}
C {lab_pin.sym} -100 730 0 0 {name=l111 sig_type=std_logic lab=vss}
T {clock spine} -80 692 0 0 0.2 0.2 {}
C {capa.sym} 150 700 0 0 {name=Cw4 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 150 670 0 0 {name=l112 sig_type=std_logic lab=q0}
C {lab_pin.sym} 150 730 0 0 {name=l113 sig_type=std_logic lab=vss}
T {wire} 170 692 0 0 0.2 0.2 {}
C {capa.sym} 400 700 0 0 {name=Cw5 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 670 0 0 {name=l114 sig_type=std_logic lab=q3}
C {lab_pin.sym} 400 730 0 0 {name=l115 sig_type=std_logic lab=vss}
T {wire} 420 692 0 0 0.2 0.2 {}
C {capa.sym} 650 700 0 0 {name=Cw6 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 650 670 0 0 {name=l116 sig_type=std_logic lab=sel_n}
C {lab_pin.sym} 650 730 0 0 {name=l117 sig_type=std_logic lab=vss}
T {wire} 670 692 0 0 0.2 0.2 {}
C {capa.sym} 900 700 0 0 {name=Cw7 m=1 value="'wire_load*5f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 900 670 0 0 {name=l118 sig_type=std_logic lab=count8}
C {lab_pin.sym} 900 730 0 0 {name=l119 sig_type=std_logic lab=vss}
T {route to ring} 920 692 0 0 0.2 0.2 {}
C {capa.sym} 1150 700 0 0 {name=Cw8 m=1 value="'wire_load*5f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1150 670 0 0 {name=l120 sig_type=std_logic lab=div8}
C {lab_pin.sym} 1150 730 0 0 {name=l121 sig_type=std_logic lab=vss}
T {route to div4} 1170 692 0 0 0.2 0.2 {}
