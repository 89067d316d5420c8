v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pump: current-steering charge pump with offset trim, C_int and clamp} -800 -640 0 0 0.5 0.5 {}
T {Up and down currents steer between vctrl and dump. dump follows vctrl, so the sources never see a step.} -800 -580 0 0 0.25 0.25 {}
N 600 -400 1500 -400 {lab=vdd}
N 600 560 1500 560 {lab=vss}
N 820 -400 820 -330 {lab=vdd}
N 820 -270 820 -210 {lab=pm}
N 820 -150 820 -100 {lab=pc}
N 760 -100 820 -100 {lab=pc}
N 820 -100 920 -100 {lab=pc}
N 920 -100 1000 -100 {lab=pc}
N 760 -100 760 -70 {lab=pc}
N 920 -100 920 -70 {lab=pc}
N 760 -10 760 140 {lab=dump}
N 760 140 760 210 {lab=dump}
N 640 140 760 140 {lab=dump}
N 920 -10 920 100 {lab=vctrl}
N 920 100 920 210 {lab=vctrl}
N 920 100 1100 100 {lab=vctrl}
N 1100 100 1200 100 {lab=vctrl}
N 1200 100 1300 100 {lab=vctrl}
N 1300 100 1500 100 {lab=vctrl}
N 1100 100 1100 130 {lab=vctrl}
N 1100 190 1100 560 {lab=vss}
N 1200 100 1200 130 {lab=vctrl}
N 1200 190 1200 560 {lab=vss}
N 1300 100 1300 230 {lab=vctrl}
N 760 270 760 300 {lab=nc}
N 920 270 920 300 {lab=nc}
N 760 300 820 300 {lab=nc}
N 820 300 920 300 {lab=nc}
N 920 300 1000 300 {lab=nc}
N 820 300 820 330 {lab=nc}
N 820 390 820 430 {lab=nmo}
N 820 490 820 560 {lab=vss}
C {iopin.sym} -800 -420 0 1 {name=p1 lab=vdd}
C {iopin.sym} -800 -390 0 1 {name=p2 lab=vss}
C {ipin.sym} -800 -340 0 0 {name=p3 lab=up}
C {ipin.sym} -800 -310 0 0 {name=p4 lab=dn}
C {ipin.sym} -800 -280 0 0 {name=p5 lab=pump_on}
C {ipin.sym} -800 -250 0 0 {name=p6 lab=band2}
C {ipin.sym} -800 -220 0 0 {name=p7 lab=band1}
C {ipin.sym} -800 -190 0 0 {name=p8 lab=band0}
C {ipin.sym} -800 -160 0 0 {name=p9 lab=trim4}
C {ipin.sym} -800 -130 0 0 {name=p10 lab=trim3}
C {ipin.sym} -800 -100 0 0 {name=p11 lab=trim2}
C {ipin.sym} -800 -70 0 0 {name=p12 lab=trim1}
C {ipin.sym} -800 -40 0 0 {name=p13 lab=trim0}
C {ipin.sym} -800 -10 0 0 {name=p14 lab=ibias}
C {ipin.sym} -800 20 0 0 {name=p15 lab=clamp}
C {ipin.sym} -800 50 0 0 {name=p16 lab=v_low}
C {iopin.sym} 1500 100 0 0 {name=p17 lab=vctrl}
C {param.sym} -800 160 0 0 {name=s1 value="wire_load=1"}
C {capa.sym} -700 300 0 0 {name=Cwibias m=1 value="'wire_load*5f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -700 270 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -700 330 0 1 {name=l2 lab=vss}
C {capa.sym} -600 300 0 0 {name=Cwup m=1 value="'wire_load*2f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -600 270 0 1 {name=l3 lab=up}
C {lab_pin.sym} -600 330 0 1 {name=l4 lab=vss}
C {capa.sym} -500 300 0 0 {name=Cwdn m=1 value="'wire_load*2f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -500 270 0 1 {name=l5 lab=dn}
C {lab_pin.sym} -500 330 0 1 {name=l6 lab=vss}
C {pump_ref.sym} -200 -320 0 0 {name=xref}
C {lab_pin.sym} -290 -350 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -290 -330 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -290 -290 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} -290 -250 0 0 {name=l10 lab=band2}
C {lab_pin.sym} -290 -230 0 0 {name=l11 lab=band1}
C {lab_pin.sym} -290 -210 0 0 {name=l12 lab=band0}
C {lab_pin.sym} -110 -290 0 1 {name=l13 lab=pref}
C {lab_pin.sym} -110 -270 0 1 {name=l14 lab=nin}
C {lab_pin.sym} -110 -250 0 1 {name=l15 lab=pin}
C {lab_pin.sym} -110 -230 0 1 {name=l16 lab=vbnc}
C {lab_pin.sym} -110 -210 0 1 {name=l17 lab=vbpc}
C {pump_drive.sym} -200 -40 0 0 {name=xdrive}
C {lab_pin.sym} -290 -70 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} -290 -50 0 0 {name=l19 lab=vss}
C {lab_pin.sym} -290 -10 0 0 {name=l20 lab=up}
C {lab_pin.sym} -290 10 0 0 {name=l21 lab=dn}
C {lab_pin.sym} -290 30 0 0 {name=l22 lab=pump_on}
C {lab_pin.sym} -110 -30 0 1 {name=l23 lab=gupb}
C {lab_pin.sym} -110 -10 0 1 {name=l24 lab=gup}
C {lab_pin.sym} -110 10 0 1 {name=l25 lab=gdn}
C {lab_pin.sym} -110 30 0 1 {name=l26 lab=gdnb}
C {pump_dump.sym} -200 200 0 0 {name=xdump}
C {lab_pin.sym} -290 170 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -290 190 0 0 {name=l28 lab=vss}
C {lab_pin.sym} -290 220 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} -290 240 0 0 {name=l30 lab=pref}
C {lab_pin.sym} -290 260 0 0 {name=l31 lab=vctrl}
C {lab_pin.sym} -110 220 0 1 {name=l32 lab=dump}
C {pump_trim.sym} -200 420 0 0 {name=xtrim}
C {lab_pin.sym} -290 390 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} -290 410 0 0 {name=l34 lab=vss}
C {lab_pin.sym} -290 450 0 0 {name=l35 lab=pump_on}
C {lab_pin.sym} -290 490 0 0 {name=l36 lab=trim4}
C {lab_pin.sym} -290 510 0 0 {name=l37 lab=trim3}
C {lab_pin.sym} -290 530 0 0 {name=l38 lab=trim2}
C {lab_pin.sym} -290 550 0 0 {name=l39 lab=trim1}
C {lab_pin.sym} -290 570 0 0 {name=l40 lab=trim0}
C {lab_pin.sym} -290 590 0 0 {name=l41 lab=pin}
C {lab_pin.sym} -290 610 0 0 {name=l42 lab=vbpc}
C {lab_pin.sym} -290 630 0 0 {name=l43 lab=vbnc}
C {lab_pin.sym} -110 450 0 1 {name=l44 lab=vctrl}
C {lab_pin.sym} -110 470 0 1 {name=l45 lab=dump}
C {lab_pin.sym} -110 510 0 1 {name=l46 lab=tnd}
C {lab_pin.sym} -110 530 0 1 {name=l47 lab=tpp}
C {pump_kick.sym} -200 780 0 0 {name=xkick}
C {lab_pin.sym} -290 750 0 0 {name=l48 lab=vdd}
C {lab_pin.sym} -290 770 0 0 {name=l49 lab=vss}
C {lab_pin.sym} -290 810 0 0 {name=l50 lab=ibias}
C {lab_pin.sym} -290 830 0 0 {name=l51 lab=pref}
C {lab_pin.sym} -110 770 0 1 {name=l52 lab=pin}
C {lab_pin.sym} -110 790 0 1 {name=l53 lab=vbpc}
C {lab_pin.sym} -110 810 0 1 {name=l54 lab=tpp}
C {lab_pin.sym} -110 830 0 1 {name=l55 lab=tnd}
C {lab_pin.sym} 600 -400 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 600 560 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=MPsrc W=4 L=1 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -300 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 780 -300 0 0 {name=l59 lab=pin}
T {matching and flicker: 16 long units} 830 -356 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -180 0 0 {name=MPcas W=4 L=0.5 nf=2 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -180 0 1 {name=l60 lab=vdd}
C {lab_pin.sym} 780 -180 0 0 {name=l61 lab=vbpc}
T {headroom at the window ends, two fingers halve the switch node} 830 -236 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 740 -40 0 0 {name=MPupd W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 -40 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 720 -40 0 0 {name=l63 lab=gup}
C {sky130_fd_pr/pfet_01v8.sym} 900 -40 0 0 {name=MPup W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -40 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 880 -40 0 0 {name=l65 lab=gupb}
T {small: charge injection, the dump switch matches it} 940 -10 0 0 0.18 0.18 {}
C {capa.sym} 1000 -70 0 0 {name=Cwpc m=1 value="'wire_load*2f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 -40 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 760 140 0 0 {name=l67 lab=dump}
C {capa.sym} 640 170 0 0 {name=Cwdump m=1 value="'wire_load*5f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 640 200 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 240 0 0 {name=MNdnd W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 760 240 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 720 240 0 0 {name=l70 lab=gdnb}
C {sky130_fd_pr/nfet_01v8.sym} 900 240 0 0 {name=MNdn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 240 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 880 240 0 0 {name=l72 lab=gdn}
T {small: charge injection, the dump switch matches it} 940 270 0 0 0.18 0.18 {}
C {capa.sym} 1000 330 0 0 {name=Cwnc m=1 value="'wire_load*2f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 360 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 360 0 0 {name=MNcas W=2 L=0.5 nf=2 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 360 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 780 360 0 0 {name=l75 lab=vbnc}
T {headroom at the window ends, two fingers halve the switch node} 830 410 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 460 0 0 {name=MNsrc W=2 L=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 460 0 1 {name=l76 lab=vss}
C {lab_pin.sym} 780 460 0 0 {name=l77 lab=nin}
T {matching and flicker: 16 long units} 830 510 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 160 0 0 {name=Cint model=cap_mim_m3_1 W=15.6 L=15.6 MF=4 spiceprefix=X}
T {C_int 2 pF} 1060 210 0 0 0.18 0.18 {}
C {capa.sym} 1200 160 0 0 {name=Cwvctrl m=1 value="'wire_load*10f'" footprint=1206 device="wire estimate"}
C {sky130_fd_pr/nfet_01v8.sym} 1280 260 0 0 {name=MNclamp W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 260 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 1260 260 0 0 {name=l79 lab=clamp}
C {lab_pin.sym} 1300 290 0 1 {name=l80 lab=v_low}
T {leakage: long, still settles 2 pF in 25 ns} 1310 310 0 0 0.18 0.18 {}
