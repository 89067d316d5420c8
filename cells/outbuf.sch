v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1000 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -1000 -570 0 0 {name=p_vss lab=vss}
C {ipin.sym} -1000 -540 0 0 {name=p_in lab=in}
C {opin.sym} -1000 -510 0 0 {name=p_clk_out lab=clk_out}
C {param.sym} -1000 -440 0 0 {name=s1 value="wire_load=1"}
T {four inverters, clk_out in phase with in} -640 -720 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -600 0 0 {name=M1p W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -630 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -570 0 1 {name=l2 sig_type=std_logic lab=a1}
C {lab_pin.sym} -580 -600 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 -600 0 0 {name=l4 sig_type=std_logic lab=in}
T {duty: p/n of 2.4} -450 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -500 0 0 {name=M1n W=0.7 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -580 -530 0 1 {name=l5 sig_type=std_logic lab=a1}
C {lab_pin.sym} -580 -470 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 -500 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 -500 0 0 {name=l8 sig_type=std_logic lab=in}
T {load on ring: 3 fF} -450 -508 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -600 0 0 {name=M2p W=5.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -630 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -570 0 1 {name=l10 sig_type=std_logic lab=a2}
C {lab_pin.sym} -80 -600 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -120 -600 0 0 {name=l12 sig_type=std_logic lab=a1}
T {duty: p/n of 2.6} 50 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 -500 0 0 {name=M2n W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -80 -530 0 1 {name=l13 sig_type=std_logic lab=a2}
C {lab_pin.sym} -80 -470 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 -500 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 -500 0 0 {name=l16 sig_type=std_logic lab=a1}
T {speed: fanout of three} 50 -508 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -600 0 0 {name=M3p W=14.4 L=0.15 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -630 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -570 0 1 {name=l18 sig_type=std_logic lab=a3}
C {lab_pin.sym} 420 -600 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -600 0 0 {name=l20 sig_type=std_logic lab=a2}
T {duty: p/n of 2.4} 550 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=M3n W=6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -530 0 1 {name=l21 sig_type=std_logic lab=a3}
C {lab_pin.sym} 420 -470 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -500 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -500 0 0 {name=l24 sig_type=std_logic lab=a2}
T {speed: fanout of three} 550 -508 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=M4p W=46.8 L=0.15 nf=9 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -630 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -570 0 1 {name=l26 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 920 -600 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 -600 0 0 {name=l28 sig_type=std_logic lab=a3}
T {duty: p/n of 2.6} 1050 -608 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -500 0 0 {name=M4n W=18 L=0.15 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -530 0 1 {name=l29 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 920 -470 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 -500 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 -500 0 0 {name=l32 sig_type=std_logic lab=a3}
T {edge: 200 fF under 100 ps} 1050 -508 0 0 0.2 0.2 {}
T {The finger counts avoid W/nf splits whose model bin fails its parameter check at tt or ff.} -640 -320 0 0 0.25 0.25 {}
T {wire estimates} -640 -180 0 0 0.3 0.3 {}
C {capa.sym} -600 -60 0 0 {name=Cw1 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -600 -90 0 0 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} -600 -30 0 0 {name=l34 sig_type=std_logic lab=vss}
T {route from ring} -580 -68 0 0 0.2 0.2 {}
C {capa.sym} -350 -60 0 0 {name=Cw2 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -350 -90 0 0 {name=l35 sig_type=std_logic lab=a1}
C {lab_pin.sym} -350 -30 0 0 {name=l36 sig_type=std_logic lab=vss}
T {wire} -330 -68 0 0 0.2 0.2 {}
C {capa.sym} -100 -60 0 0 {name=Cw3 m=1 value="'wire_load*2f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -100 -90 0 0 {name=l37 sig_type=std_logic lab=a2}
C {lab_pin.sym} -100 -30 0 0 {name=l38 sig_type=std_logic lab=vss}
T {wire} -80 -68 0 0 0.2 0.2 {}
C {capa.sym} 150 -60 0 0 {name=Cw4 m=1 value="'wire_load*5f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 150 -90 0 0 {name=l39 sig_type=std_logic lab=a3}
C {lab_pin.sym} 150 -30 0 0 {name=l40 sig_type=std_logic lab=vss}
T {wide gate wire} 170 -68 0 0 0.2 0.2 {}
C {capa.sym} 400 -60 0 0 {name=Cw5 m=1 value="'wire_load*5f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 -90 0 0 {name=l41 sig_type=std_logic lab=clk_out}
C {lab_pin.sym} 400 -30 0 0 {name=l42 sig_type=std_logic lab=vss}
T {output strap} 420 -68 0 0 0.2 0.2 {}
