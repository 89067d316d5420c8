v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1000 -570 0 0 {name=p_vss lab=vss}
C {ipin.sym} -1000 -540 0 0 {name=p_div8 lab=div8}
C {opin.sym} -1000 -510 0 0 {name=p_div32 lab=div32}
C {param.sym} -1000 -440 0 0 {name=s1 value="wire_load=1"}
T {clock from div8 falling} -640 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -600 0 0 {name=Mc1p W=1.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -570 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} -580 -600 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -600 0 0 {name=l4 sig_type=std_logic lab=div8}
T {drive: balanced edge} -450 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -500 0 0 {name=Mc1n W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -530 0 1 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} -580 -470 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -500 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -500 0 0 {name=l8 sig_type=std_logic lab=div8}
T {drive: eight clock gates} -450 -508 0 0 0.2 0.2 {}
T {two-bit Johnson counter, no unused state} 60 -720 0 0 0.3 0.3 {}
C {div4_dff.sym} 200 -600 0 0 {name=xbit0}
C {lab_pin.sym} 100 -620 0 0 {name=l9 sig_type=std_logic lab=clk}
C {lab_pin.sym} 100 -580 0 0 {name=l10 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 300 -620 0 1 {name=l11 sig_type=std_logic lab=q0}
C {lab_pin.sym} 200 -680 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 -520 0 0 {name=l13 sig_type=std_logic lab=vss}
C {div4_dff.sym} 700 -600 0 0 {name=xbit1}
C {lab_pin.sym} 600 -620 0 0 {name=l14 sig_type=std_logic lab=clk}
C {lab_pin.sym} 600 -580 0 0 {name=l15 sig_type=std_logic lab=q0}
C {lab_pin.sym} 800 -620 0 1 {name=l16 sig_type=std_logic lab=q1}
C {lab_pin.sym} 700 -680 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -520 0 0 {name=l18 sig_type=std_logic lab=vss}
T {div32 output} 1160 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=Mo1p W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -630 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -570 0 1 {name=l20 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 1220 -600 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -600 0 0 {name=l22 sig_type=std_logic lab=q1}
T {speed: balanced edge} 1350 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=Mo1n W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -530 0 1 {name=l23 sig_type=std_logic lab=q1b}
C {lab_pin.sym} 1220 -470 0 1 {name=l24 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -500 0 1 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -500 0 0 {name=l26 sig_type=std_logic lab=q1}
T {speed: feeds bit 0} 1350 -508 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=Mo2p W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -380 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -320 0 1 {name=l28 sig_type=std_logic lab=div32}
C {lab_pin.sym} 1220 -350 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -350 0 0 {name=l30 sig_type=std_logic lab=q1b}
T {drive: balanced edge} 1350 -358 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -250 0 0 {name=Mo2n W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -280 0 1 {name=l31 sig_type=std_logic lab=div32}
C {lab_pin.sym} 1220 -220 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -250 0 1 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -250 0 0 {name=l34 sig_type=std_logic lab=q1b}
T {drive: counter clock and wiring} 1350 -258 0 0 0.2 0.2 {}
T {wire estimates} -640 -100 0 0 0.3 0.3 {}
C {capa.sym} -600 0 0 0 {name=Cw1 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -600 -30 0 0 {name=l35 sig_type=std_logic lab=div8}
C {lab_pin.sym} -600 30 0 0 {name=l36 sig_type=std_logic lab=vss}
T {route from seldiv} -580 -8 0 0 0.2 0.2 {}
C {capa.sym} -350 0 0 0 {name=Cw2 m=1 value="'wire_load*2f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -350 -30 0 0 {name=l37 sig_type=std_logic lab=clk}
C {lab_pin.sym} -350 30 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire} -330 -8 0 0 0.2 0.2 {}
C {capa.sym} -100 0 0 0 {name=Cw3 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -100 -30 0 0 {name=l39 sig_type=std_logic lab=q0}
C {lab_pin.sym} -100 30 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wire} -80 -8 0 0 0.2 0.2 {}
C {capa.sym} 150 0 0 0 {name=Cw4 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 150 -30 0 0 {name=l41 sig_type=std_logic lab=q1}
C {lab_pin.sym} 150 30 0 0 {name=l42 sig_type=std_logic lab=vss}
T {wire} 170 -8 0 0 0.2 0.2 {}
C {capa.sym} 400 0 0 0 {name=Cw5 m=1 value="'wire_load*10f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 -30 0 0 {name=l43 sig_type=std_logic lab=div32}
C {lab_pin.sym} 400 30 0 0 {name=l44 sig_type=std_logic lab=vss}
T {route to logic} 420 -8 0 0 0.2 0.2 {}
