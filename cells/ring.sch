v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five-stage starved ring with reference injection} -700 -760 0 0 0.6 0.6 {}
T {Stage 1 passes fb outside the window and the shaped reference rs inside it. A replica of stage 1, driven by fb alone, gives the own edge for the detector and the sampler. Inside the window stage 1 also passes fbd, a slower copy of fb, so the ring's own edge passes about half a stage delay late when no reference comes.} -700 -700 0 0 0.28 0.28 {}
T {Every stage node drives one isolation inverter, so no node carries a load that switches only in the window cycle.} -700 -670 0 0 0.28 0.28 {}
C {iopin.sym} -700 -580 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -550 0 0 {name=p2 lab=vss}
C {ipin.sym} -700 -500 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -700 -470 0 0 {name=p4 lab=v_low}
C {ipin.sym} -700 -440 0 0 {name=p5 lab=ref_in}
C {ipin.sym} -700 -410 0 0 {name=p6 lab=count8}
C {ipin.sym} -700 -380 0 0 {name=p7 lab=inj_en}
C {ipin.sym} -700 -350 0 0 {name=p8 lab=band2}
C {ipin.sym} -700 -320 0 0 {name=p9 lab=band1}
C {ipin.sym} -700 -290 0 0 {name=p10 lab=band0}
C {opin.sym} 1700 -40 0 0 {name=p11 lab=fb}
C {opin.sym} -400 -580 0 0 {name=p12 lab=ref_g}
C {opin.sym} -400 -550 0 0 {name=p13 lab=fb_g}
C {opin.sym} -400 -520 0 0 {name=p14 lab=late}
C {opin.sym} -400 -490 0 0 {name=p15 lab=early}
C {opin.sym} -400 -460 0 0 {name=p16 lab=late_first}
C {opin.sym} -400 -430 0 0 {name=p17 lab=inj}
C {opin.sym} -400 -400 0 0 {name=p18 lab=own}
C {opin.sym} -400 -370 0 0 {name=p19 lab=samp}
C {lab_pin.sym} -700 -580 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -700 -550 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -700 -500 0 1 {name=l3 lab=vctrl}
C {lab_pin.sym} -700 -470 0 1 {name=l4 lab=v_low}
C {lab_pin.sym} -700 -440 0 1 {name=l5 lab=ref_in}
C {lab_pin.sym} -700 -410 0 1 {name=l6 lab=count8}
C {lab_pin.sym} -700 -380 0 1 {name=l7 lab=inj_en}
C {lab_pin.sym} -700 -350 0 1 {name=l8 lab=band2}
C {lab_pin.sym} -700 -320 0 1 {name=l9 lab=band1}
C {lab_pin.sym} -700 -290 0 1 {name=l10 lab=band0}
C {lab_pin.sym} -400 -580 0 0 {name=l11 lab=ref_g}
C {lab_pin.sym} -400 -550 0 0 {name=l12 lab=fb_g}
C {lab_pin.sym} -400 -520 0 0 {name=l13 lab=late}
C {lab_pin.sym} -400 -490 0 0 {name=l14 lab=early}
C {lab_pin.sym} -400 -460 0 0 {name=l15 lab=late_first}
C {lab_pin.sym} -400 -430 0 0 {name=l16 lab=inj}
C {lab_pin.sym} -400 -400 0 0 {name=l17 lab=own}
C {lab_pin.sym} -400 -370 0 0 {name=l18 lab=samp}
C {param.sym} -100 -560 0 0 {name=s1 value="wire_load=1"}
T {starve bias} 80 -600 0 0 0.3 0.3 {}
C {ring_vtoi.sym} 200 -480 0 0 {name=xbias}
C {lab_pin.sym} 120 -510 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 120 -490 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 120 -470 0 0 {name=l21 lab=vctrl}
C {lab_pin.sym} 120 -450 0 0 {name=l22 lab=v_low}
C {lab_pin.sym} 280 -510 0 1 {name=l23 lab=vp}
C {lab_pin.sym} 280 -490 0 1 {name=l24 lab=vn}
T {ring: stage 1 is the injection mux, fb drives it back} -300 -360 0 0 0.3 0.3 {}
C {ring_mux.sym} 0 0 0 0 {name=xstage1}
C {lab_pin.sym} -80 -90 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -80 -70 0 0 {name=l26 lab=vss}
C {lab_pin.sym} -80 -50 0 0 {name=l27 lab=vp}
C {lab_pin.sym} -80 -30 0 0 {name=l28 lab=vn}
C {lab_pin.sym} -80 10 0 0 {name=l29 lab=rs}
C {lab_pin.sym} -80 50 0 0 {name=l31 lab=fbd}
C {lab_pin.sym} -80 70 0 0 {name=l32 lab=win}
C {lab_pin.sym} -80 90 0 0 {name=l33 lab=opened}
C {lab_pin.sym} 80 -70 0 1 {name=l600 lab=sel}
N 80 -90 150 -90 {lab=n1}
N 150 -90 150 40 {lab=n1}
N 150 40 320 40 {lab=n1}
C {ring_inv.sym} 400 0 0 0 {name=xstage2}
C {lab_pin.sym} 320 -40 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 320 -20 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l36 lab=vp}
C {lab_pin.sym} 320 20 0 0 {name=l37 lab=vn}
N 480 -40 550 -40 {lab=n2}
N 550 -40 550 40 {lab=n2}
N 550 40 620 40 {lab=n2}
C {ring_inv.sym} 700 0 0 0 {name=xstage3}
C {lab_pin.sym} 620 -40 0 0 {name=l38 lab=vdd}
C {lab_pin.sym} 620 -20 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l40 lab=vp}
C {lab_pin.sym} 620 20 0 0 {name=l41 lab=vn}
N 780 -40 850 -40 {lab=n3}
N 850 -40 850 40 {lab=n3}
N 850 40 920 40 {lab=n3}
C {ring_inv.sym} 1000 0 0 0 {name=xstage4}
C {lab_pin.sym} 920 -40 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 920 -20 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l44 lab=vp}
C {lab_pin.sym} 920 20 0 0 {name=l45 lab=vn}
N 1080 -40 1150 -40 {lab=n4}
N 1150 -40 1150 240 {lab=n4}
N 1150 40 1220 40 {lab=n4}
N 1150 240 1220 240 {lab=n4}
C {ring_inv.sym} 1300 0 0 0 {name=xstage5a}
C {lab_pin.sym} 1220 -40 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 1220 -20 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l48 lab=vp}
C {lab_pin.sym} 1220 20 0 0 {name=l49 lab=vn}
C {ring_inv.sym} 1300 200 0 0 {name=xstage5b}
C {lab_pin.sym} 1220 160 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 180 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l52 lab=vp}
C {lab_pin.sym} 1220 220 0 0 {name=l53 lab=vn}
T {drive: fb carries twice a node load} 1230 270 0 0 0.2 0.2 {}
N 1380 -40 1700 -40 {lab=fb}
N 1380 160 1450 160 {lab=fb}
N 1450 160 1450 -40 {lab=fb}
N 1450 -40 1450 -300 {lab=fb}
N 1450 -300 -150 -300 {lab=fb}
N -150 -300 -150 -10 {lab=fb}
N -150 -10 -80 -10 {lab=fb}
C {lab_wire.sym} 150 40 0 0 {name=l300 lab=n1}
C {lab_wire.sym} 550 40 0 0 {name=l301 lab=n2}
C {lab_wire.sym} 850 40 0 0 {name=l302 lab=n3}
C {lab_wire.sym} 1150 40 0 0 {name=l303 lab=n4}
C {lab_wire.sym} 150 1640 0 0 {name=l304 lab=own1}
C {lab_wire.sym} 350 2950 0 0 {name=l305 lab=arm}
T {bands, code 0 = all capacitors on; fb, the replica and rs carry the same banks as the node they match} -300 420 0 0 0.3 0.3 {}
C {ring_not.sym} -200 560 0 0 {name=xbandn0}
C {lab_pin.sym} -280 540 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} -280 560 0 0 {name=l55 lab=vss}
C {lab_pin.sym} -280 580 0 0 {name=l56 lab=band0}
C {lab_pin.sym} -120 540 0 1 {name=l57 lab=bandn0}
C {ring_not.sym} -200 680 0 0 {name=xbandn1}
C {lab_pin.sym} -280 660 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} -280 680 0 0 {name=l59 lab=vss}
C {lab_pin.sym} -280 700 0 0 {name=l60 lab=band1}
C {lab_pin.sym} -120 660 0 1 {name=l61 lab=bandn1}
C {ring_not.sym} -200 800 0 0 {name=xbandn2}
C {lab_pin.sym} -280 780 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} -280 800 0 0 {name=l63 lab=vss}
C {lab_pin.sym} -280 820 0 0 {name=l64 lab=band2}
C {lab_pin.sym} -120 780 0 1 {name=l65 lab=bandn2}
C {ring_band.sym} 200 560 0 0 {name=xband1}
C {lab_pin.sym} 120 530 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 120 550 0 0 {name=l67 lab=bandn2}
C {lab_pin.sym} 120 570 0 0 {name=l68 lab=bandn1}
C {lab_pin.sym} 120 590 0 0 {name=l69 lab=bandn0}
C {lab_pin.sym} 280 530 0 1 {name=l70 lab=n1}
C {ring_band.sym} 500 560 0 0 {name=xband2}
C {lab_pin.sym} 420 530 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 420 550 0 0 {name=l72 lab=bandn2}
C {lab_pin.sym} 420 570 0 0 {name=l73 lab=bandn1}
C {lab_pin.sym} 420 590 0 0 {name=l74 lab=bandn0}
C {lab_pin.sym} 580 530 0 1 {name=l75 lab=n2}
C {ring_band.sym} 800 560 0 0 {name=xband3}
C {lab_pin.sym} 720 530 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 720 550 0 0 {name=l77 lab=bandn2}
C {lab_pin.sym} 720 570 0 0 {name=l78 lab=bandn1}
C {lab_pin.sym} 720 590 0 0 {name=l79 lab=bandn0}
C {lab_pin.sym} 880 530 0 1 {name=l80 lab=n3}
C {ring_band.sym} 1100 560 0 0 {name=xband4}
C {lab_pin.sym} 1020 530 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1020 550 0 0 {name=l82 lab=bandn2}
C {lab_pin.sym} 1020 570 0 0 {name=l83 lab=bandn1}
C {lab_pin.sym} 1020 590 0 0 {name=l84 lab=bandn0}
C {lab_pin.sym} 1180 530 0 1 {name=l85 lab=n4}
C {ring_band.sym} 1400 560 0 0 {name=xband5}
C {lab_pin.sym} 1320 530 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1320 550 0 0 {name=l87 lab=bandn2}
C {lab_pin.sym} 1320 570 0 0 {name=l88 lab=bandn1}
C {lab_pin.sym} 1320 590 0 0 {name=l89 lab=bandn0}
C {lab_pin.sym} 1480 530 0 1 {name=l90 lab=fb}
C {ring_band.sym} 1400 720 0 0 {name=xband6}
C {lab_pin.sym} 1320 690 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 1320 710 0 0 {name=l92 lab=bandn2}
C {lab_pin.sym} 1320 730 0 0 {name=l93 lab=bandn1}
C {lab_pin.sym} 1320 750 0 0 {name=l94 lab=bandn0}
C {lab_pin.sym} 1480 690 0 1 {name=l95 lab=fb}
T {isolation inverters, one on every stage node} -300 940 0 0 0.3 0.3 {}
C {ring_isolow.sym} 200 1060 0 0 {name=xiso1}
C {lab_pin.sym} 120 1040 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 120 1060 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 120 1080 0 0 {name=l98 lab=n1}
C {lab_pin.sym} 280 1040 0 1 {name=l99 lab=n1x}
T {matching: same as the replica's} 130 1100 0 0 0.2 0.2 {}
C {ring_hi.sym} 500 1060 0 0 {name=xiso2}
C {lab_pin.sym} 420 1040 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 420 1060 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 420 1080 0 0 {name=l102 lab=n2}
C {lab_pin.sym} 580 1040 0 1 {name=l103 lab=n2x}
T {timing: sees n2 fall early, for the window} 430 1100 0 0 0.2 0.2 {}
C {ring_opener.sym} 800 1060 0 0 {name=xiso3}
C {lab_pin.sym} 720 1040 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 720 1060 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 720 1080 0 0 {name=l106 lab=n3}
C {lab_pin.sym} 880 1040 0 1 {name=l107 lab=n3x}
T {timing: sets the window lead} 730 1100 0 0 0.2 0.2 {}
C {ring_iso.sym} 1100 1060 0 0 {name=xiso4}
C {lab_pin.sym} 1020 1040 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} 1020 1060 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1020 1080 0 0 {name=l110 lab=n4}
C {lab_pin.sym} 1180 1040 0 1 {name=l111 lab=n4x}
C {ring_iso.sym} 1400 1060 0 0 {name=xiso5}
C {lab_pin.sym} 1320 1040 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 1320 1060 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1320 1080 0 0 {name=l114 lab=fb}
C {lab_pin.sym} 1480 1040 0 1 {name=l115 lab=fbx}
C {ring_not4.sym} 500 1220 0 0 {name=xinj}
C {lab_pin.sym} 420 1200 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 420 1220 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 420 1240 0 0 {name=l118 lab=n1x}
C {lab_pin.sym} 580 1200 0 1 {name=l119 lab=injn}
T {drive: sampler input, same as own} 430 1260 0 0 0.2 0.2 {}
C {ring_not4.sym} 800 1220 0 0 {name=xinj2}
C {lab_pin.sym} 720 1200 0 0 {name=l500 lab=vdd}
C {lab_pin.sym} 720 1220 0 0 {name=l501 lab=vss}
C {lab_pin.sym} 720 1240 0 0 {name=l502 lab=injn}
C {lab_pin.sym} 880 1200 0 1 {name=l503 lab=inj}
T {polarity: the sampler's inputs rise at the compared edge} 700 1260 0 0 0.2 0.2 {}
T {replica of stage 1 for the own edge: enables at their outside-window levels, same band, next stage and isolation load as n1} -300 1380 0 0 0.3 0.3 {}
C {ring_mux.sym} 0 1600 0 0 {name=xrep}
C {lab_pin.sym} -80 1510 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} -80 1530 0 0 {name=l121 lab=vss}
C {lab_pin.sym} -80 1550 0 0 {name=l122 lab=vp}
C {lab_pin.sym} -80 1570 0 0 {name=l123 lab=vn}
C {lab_pin.sym} -80 1590 0 0 {name=l124 lab=fb}
C {lab_pin.sym} -80 1610 0 0 {name=l125 lab=vss}
C {lab_pin.sym} -80 1650 0 0 {name=l127 lab=fbd}
C {lab_pin.sym} -80 1670 0 0 {name=l128 lab=vss}
C {lab_pin.sym} -80 1690 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 80 1530 0 1 {name=l601 lab=selrep}
N 80 1510 150 1510 {lab=own1}
N 150 1510 150 1640 {lab=own1}
N 150 1640 320 1640 {lab=own1}
C {ring_inv.sym} 400 1600 0 0 {name=xrep2}
C {lab_pin.sym} 320 1560 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 320 1580 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 320 1600 0 0 {name=l132 lab=vp}
C {lab_pin.sym} 320 1620 0 0 {name=l133 lab=vn}
C {lab_pin.sym} 480 1560 0 1 {name=l134 lab=own2}
T {load: the next stage of n1} 330 1660 0 0 0.2 0.2 {}
C {ring_band.sym} 200 1840 0 0 {name=xrepband}
C {lab_pin.sym} 120 1810 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 120 1830 0 0 {name=l136 lab=bandn2}
C {lab_pin.sym} 120 1850 0 0 {name=l137 lab=bandn1}
C {lab_pin.sym} 120 1870 0 0 {name=l138 lab=bandn0}
C {lab_pin.sym} 280 1810 0 1 {name=l139 lab=own1}
C {ring_band.sym} 500 1840 0 0 {name=xrepband2}
C {lab_pin.sym} 420 1810 0 0 {name=l140 lab=vss}
C {lab_pin.sym} 420 1830 0 0 {name=l141 lab=bandn2}
C {lab_pin.sym} 420 1850 0 0 {name=l142 lab=bandn1}
C {lab_pin.sym} 420 1870 0 0 {name=l143 lab=bandn0}
C {lab_pin.sym} 580 1810 0 1 {name=l144 lab=own2}
C {ring_isolow.sym} 800 1560 0 0 {name=xrepiso}
C {lab_pin.sym} 720 1540 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 720 1560 0 0 {name=l146 lab=vss}
C {lab_pin.sym} 720 1580 0 0 {name=l147 lab=own1}
C {lab_pin.sym} 880 1540 0 1 {name=l148 lab=own1x}
C {ring_iso.sym} 800 1700 0 0 {name=xrepiso2}
C {lab_pin.sym} 720 1680 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 720 1700 0 0 {name=l150 lab=vss}
C {lab_pin.sym} 720 1720 0 0 {name=l151 lab=own2}
C {lab_pin.sym} 880 1680 0 1 {name=l152 lab=own2x}
C {ring_not4.sym} 1100 1560 0 0 {name=xown}
C {lab_pin.sym} 1020 1540 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 1020 1560 0 0 {name=l154 lab=vss}
C {lab_pin.sym} 1020 1580 0 0 {name=l155 lab=own1x}
C {lab_pin.sym} 1180 1540 0 1 {name=l156 lab=ownn}
T {drive: sampler input, same as inj} 1030 1600 0 0 0.2 0.2 {}
C {ring_not4.sym} 1400 1560 0 0 {name=xown2}
C {lab_pin.sym} 1320 1540 0 0 {name=l504 lab=vdd}
C {lab_pin.sym} 1320 1560 0 0 {name=l505 lab=vss}
C {lab_pin.sym} 1320 1580 0 0 {name=l506 lab=ownn}
C {lab_pin.sym} 1480 1540 0 1 {name=l507 lab=own}
T {polarity: as inj} 1330 1600 0 0 0.2 0.2 {}
T {timeout: fbd follows n4 through a stage with fewer starve units, with its own band bank, so it lags fb by a share of the stage delay at every band and corner} -300 1980 0 0 0.3 0.3 {}
C {ring_invt.sym} 200 2100 0 0 {name=xstage5c}
C {lab_pin.sym} 120 2060 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 120 2080 0 0 {name=l158 lab=vss}
C {lab_pin.sym} 120 2100 0 0 {name=l159 lab=vp}
C {lab_pin.sym} 120 2120 0 0 {name=l160 lab=vn}
C {lab_pin.sym} 120 2140 0 0 {name=l306 lab=n4}
N 280 2060 320 2060 {lab=fbd}
N 320 2030 320 2060 {lab=fbd}
N 320 2030 680 2030 {lab=fbd}
N 680 2030 680 2060 {lab=fbd}
N 640 2060 680 2060 {lab=fbd}
C {lab_wire.sym} 400 2030 0 0 {name=l161 lab=fbd}
T {timing: 15 of 26 starve units set the lag} 130 2170 0 0 0.2 0.2 {}
C {ring_band.sym} 560 2090 0 0 {name=xband7}
C {lab_pin.sym} 480 2060 0 0 {name=l162 lab=vss}
C {lab_pin.sym} 480 2080 0 0 {name=l163 lab=bandn2}
C {lab_pin.sym} 480 2100 0 0 {name=l164 lab=bandn1}
C {lab_pin.sym} 480 2120 0 0 {name=l165 lab=bandn0}
T {tracking: the same bank as a node} 490 2150 0 0 0.2 0.2 {}
T {window: count8 while n2 is low and n1 or the replica is high, so it opens after n1 has risen and closes on the later of the two falls} -300 2260 0 0 0.3 0.3 {}
C {ring_nand2.sym} 200 2400 0 0 {name=xwincond}
C {lab_pin.sym} 120 2370 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 120 2390 0 0 {name=l170 lab=vss}
C {lab_pin.sym} 120 2410 0 0 {name=l171 lab=n1x}
C {lab_pin.sym} 120 2430 0 0 {name=l172 lab=own1x}
C {ring_nand3.sym} 500 2400 0 0 {name=xwindown}
C {lab_pin.sym} 420 2360 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} 420 2380 0 0 {name=l174 lab=vss}
C {lab_pin.sym} 420 2420 0 0 {name=l175 lab=count8}
C {lab_pin.sym} 420 2400 0 0 {name=l308 lab=n2x}
N 280 2370 340 2370 {lab=wincond}
N 340 2370 340 2440 {lab=wincond}
N 340 2440 420 2440 {lab=wincond}
T {timing: n2 low, so n1 has finished rising when the branches swap} 400 2480 0 0 0.2 0.2 {}
C {ring_not8.sym} 800 2400 0 0 {name=xwindow}
C {lab_pin.sym} 720 2380 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 720 2400 0 0 {name=l177 lab=vss}
N 580 2360 640 2360 {lab=opened}
C {lab_wire.sym} 640 2360 0 0 {name=l309 lab=opened}
N 640 2360 640 2420 {lab=opened}
N 640 2420 720 2420 {lab=opened}
T {drive: both mux enables} 730 2440 0 0 0.2 0.2 {}
C {ring_not4.sym} 1100 2400 0 0 {name=xwinn}
C {lab_pin.sym} 1020 2380 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1020 2400 0 0 {name=l179 lab=vss}
N 880 2380 940 2380 {lab=win}
N 940 2380 940 2420 {lab=win}
N 940 2420 1020 2420 {lab=win}
C {lab_pin.sym} 880 2380 0 1 {name=l180 lab=win}
C {lab_pin.sym} 1180 2380 0 1 {name=l181 lab=winn}
C {ring_not4.sym} 1400 2400 0 0 {name=xsamp}
C {lab_pin.sym} 1320 2380 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 1320 2400 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 1320 2420 0 0 {name=l184 lab=opened}
C {lab_pin.sym} 1480 2380 0 1 {name=l185 lab=samp}
T {timing: one gate after the window, so samp leads fb} 1330 2440 0 0 0.2 0.2 {}
T {reference: buffer, arm latch, armed gate and the shaper that gives rs the slope of fb} -300 2560 0 0 0.3 0.3 {}
C {ring_not4.sym} 200 2700 0 0 {name=xrefn}
C {lab_pin.sym} 120 2680 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 120 2700 0 0 {name=l187 lab=vss}
C {lab_pin.sym} 120 2720 0 0 {name=l188 lab=ref_in}
C {ring_not8.sym} 500 2700 0 0 {name=xref}
C {lab_pin.sym} 420 2680 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} 420 2700 0 0 {name=l190 lab=vss}
N 280 2680 340 2680 {lab=refn}
N 340 2680 340 2720 {lab=refn}
N 340 2720 420 2720 {lab=refn}
C {lab_pin.sym} 280 2680 0 1 {name=l191 lab=refn}
C {lab_pin.sym} 580 2680 0 1 {name=l192 lab=ref}
T {drive: arm latch and armed gate} 430 2740 0 0 0.2 0.2 {}
C {ring_not.sym} 800 2700 0 0 {name=xenn}
C {lab_pin.sym} 720 2680 0 0 {name=l193 lab=vdd}
C {lab_pin.sym} 720 2700 0 0 {name=l194 lab=vss}
C {lab_pin.sym} 720 2720 0 0 {name=l195 lab=inj_en}
C {lab_pin.sym} 880 2680 0 1 {name=l196 lab=enn}
C {ring_arm.sym} 200 2960 0 0 {name=xarm}
C {lab_pin.sym} 120 2890 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 120 2910 0 0 {name=l198 lab=vss}
C {lab_pin.sym} 120 2930 0 0 {name=l199 lab=ref}
C {lab_pin.sym} 120 2950 0 0 {name=l200 lab=refn}
C {lab_pin.sym} 120 2970 0 0 {name=l201 lab=win}
C {lab_pin.sym} 120 2990 0 0 {name=l202 lab=winn}
C {lab_pin.sym} 120 3010 0 0 {name=l203 lab=inj_en}
C {lab_pin.sym} 120 3030 0 0 {name=l204 lab=enn}
C {lab_pin.sym} 280 2910 0 1 {name=l205 lab=armn}
C {ring_nand3.sym} 500 2930 0 0 {name=xrefan}
C {lab_pin.sym} 420 2890 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 420 2910 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 420 2930 0 0 {name=l208 lab=ref}
C {lab_pin.sym} 420 2970 0 0 {name=l209 lab=count8}
N 280 2890 350 2890 {lab=arm}
N 350 2890 350 2950 {lab=arm}
N 350 2950 420 2950 {lab=arm}
T {timing: ready a cycle before the window} 430 2990 0 0 0.2 0.2 {}
C {ring_shaper.sym} 800 2940 0 0 {name=xshaper}
C {lab_pin.sym} 720 2890 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 720 2910 0 0 {name=l211 lab=vss}
C {lab_pin.sym} 720 2930 0 0 {name=l212 lab=vp}
C {lab_pin.sym} 720 2950 0 0 {name=l213 lab=vn}
C {lab_pin.sym} 720 2990 0 0 {name=l214 lab=n3x}
N 580 2890 640 2890 {lab=refan}
N 640 2890 640 2970 {lab=refan}
N 640 2970 720 2970 {lab=refan}
C {lab_pin.sym} 580 2890 0 1 {name=l215 lab=refan}
N 880 2890 1000 2890 {lab=rs}
C {lab_pin.sym} 1000 2890 0 1 {name=l216 lab=rs}
C {ring_band.sym} 1200 2920 0 0 {name=xrsband}
C {lab_pin.sym} 1120 2890 0 0 {name=l217 lab=vss}
C {lab_pin.sym} 1120 2910 0 0 {name=l218 lab=bandn2}
C {lab_pin.sym} 1120 2930 0 0 {name=l219 lab=bandn1}
C {lab_pin.sym} 1120 2950 0 0 {name=l220 lab=bandn0}
C {lab_pin.sym} 1280 2890 0 1 {name=l221 lab=rs}
C {ring_not4.sym} 1200 3080 0 0 {name=xrsload}
C {lab_pin.sym} 1120 3060 0 0 {name=l222 lab=vdd}
C {lab_pin.sym} 1120 3080 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 1120 3100 0 0 {name=l224 lab=rs}
C {lab_pin.sym} 1280 3060 0 1 {name=l225 lab=rsload}
T {lead: fixed load slows rs most where the band caps are off} 1130 3120 0 0 0.2 0.2 {}
C {ring_not8.sym} 1200 3200 0 0 {name=xrsload2}
C {lab_pin.sym} 1120 3180 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 1120 3200 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 1120 3220 0 0 {name=l168 lab=rs}
C {lab_pin.sym} 1280 3180 0 1 {name=l307 lab=rsload2}
T {lead: the same input as the fbd stage puts on n4} 1130 3240 0 0 0.2 0.2 {}
C {ring_iso.sym} 1500 3080 0 0 {name=xisors}
C {lab_pin.sym} 1420 3060 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 1420 3080 0 0 {name=l227 lab=vss}
C {lab_pin.sym} 1420 3100 0 0 {name=l228 lab=rs}
C {lab_pin.sym} 1580 3060 0 1 {name=l229 lab=rsx}
T {detector edges from n1 and the replica through equal gates, late latch, flags} -300 3240 0 0 0.3 0.3 {}
C {ring_nand2.sym} 200 3400 0 0 {name=xrefgn}
C {lab_pin.sym} 120 3370 0 0 {name=l230 lab=vdd}
C {lab_pin.sym} 120 3390 0 0 {name=l231 lab=vss}
C {lab_pin.sym} 120 3410 0 0 {name=l232 lab=n1x}
C {lab_pin.sym} 120 3430 0 0 {name=l233 lab=win}
C {ring_not4.sym} 500 3400 0 0 {name=xrefg}
C {lab_pin.sym} 420 3380 0 0 {name=l234 lab=vdd}
C {lab_pin.sym} 420 3400 0 0 {name=l235 lab=vss}
N 280 3370 340 3370 {lab=refgn}
N 340 3370 340 3420 {lab=refgn}
N 340 3420 420 3420 {lab=refgn}
C {lab_pin.sym} 580 3380 0 1 {name=l236 lab=ref_g}
C {ring_nand2.sym} 200 3600 0 0 {name=xfbgn}
C {lab_pin.sym} 120 3570 0 0 {name=l237 lab=vdd}
C {lab_pin.sym} 120 3590 0 0 {name=l238 lab=vss}
C {lab_pin.sym} 120 3610 0 0 {name=l239 lab=own1x}
C {lab_pin.sym} 120 3630 0 0 {name=l240 lab=win}
C {ring_not4.sym} 500 3600 0 0 {name=xfbg}
C {lab_pin.sym} 420 3580 0 0 {name=l241 lab=vdd}
C {lab_pin.sym} 420 3600 0 0 {name=l242 lab=vss}
N 280 3570 340 3570 {lab=fbgn}
N 340 3570 340 3620 {lab=fbgn}
N 340 3620 420 3620 {lab=fbgn}
C {lab_pin.sym} 580 3580 0 1 {name=l243 lab=fb_g}
T {matching: same gates as ref_g} 430 3640 0 0 0.2 0.2 {}
C {ring_late.sym} 900 3420 0 0 {name=xlate}
C {lab_pin.sym} 820 3380 0 0 {name=l244 lab=vdd}
C {lab_pin.sym} 820 3400 0 0 {name=l245 lab=vss}
C {lab_pin.sym} 820 3420 0 0 {name=l246 lab=selb}
C {lab_pin.sym} 820 3440 0 0 {name=l247 lab=rsx}
C {lab_pin.sym} 820 3460 0 0 {name=l248 lab=fwin}
N 980 3380 1100 3380 {lab=late}
C {lab_pin.sym} 1100 3380 0 1 {name=l249 lab=late}
C {ring_nand3.sym} 1400 3420 0 0 {name=xlatedummy}
C {lab_pin.sym} 1320 3380 0 0 {name=l508 lab=vdd}
C {lab_pin.sym} 1320 3400 0 0 {name=l509 lab=vss}
C {lab_pin.sym} 1320 3420 0 0 {name=l510 lab=selrepb}
C {lab_pin.sym} 1320 3440 0 0 {name=l511 lab=vss}
C {lab_pin.sym} 1320 3460 0 0 {name=l512 lab=vss}
C {lab_pin.sym} 1480 3380 0 1 {name=l513 lab=latedummy}
T {matching: the late latch's load on selb} 1330 3490 0 0 0.2 0.2 {}
C {ring_flags.sym} 900 3660 0 0 {name=xflags}
C {lab_pin.sym} 820 3610 0 0 {name=l250 lab=vdd}
C {lab_pin.sym} 820 3630 0 0 {name=l251 lab=vss}
C {lab_pin.sym} 820 3650 0 0 {name=l252 lab=count8}
C {lab_pin.sym} 820 3670 0 0 {name=l253 lab=n3x}
C {lab_pin.sym} 820 3690 0 0 {name=l254 lab=refan}
C {lab_pin.sym} 820 3710 0 0 {name=l255 lab=late}
C {lab_pin.sym} 980 3610 0 1 {name=l256 lab=early}
C {lab_pin.sym} 980 3630 0 1 {name=l257 lab=late_first}
C {lab_pin.sym} 980 3650 0 1 {name=l258 lab=fwin}
C {lab_pin.sym} 980 3670 0 1 {name=l259 lab=fwinn}
T {estimated wire loads} -300 3820 0 0 0.3 0.3 {}
C {capa.sym} -200 3940 0 0 {name=C1 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -200 3910 0 1 {name=l260 lab=n1}
C {lab_pin.sym} -200 3970 0 1 {name=l261 lab=vss}
C {capa.sym} -50 3940 0 0 {name=C2 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -50 3910 0 1 {name=l262 lab=n2}
C {lab_pin.sym} -50 3970 0 1 {name=l263 lab=vss}
C {capa.sym} 100 3940 0 0 {name=C3 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 100 3910 0 1 {name=l264 lab=n3}
C {lab_pin.sym} 100 3970 0 1 {name=l265 lab=vss}
C {capa.sym} 250 3940 0 0 {name=C4 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 250 3910 0 1 {name=l266 lab=n4}
C {lab_pin.sym} 250 3970 0 1 {name=l267 lab=vss}
C {capa.sym} 400 3940 0 0 {name=C5 m=1 value="'wire_load*4f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 3910 0 1 {name=l268 lab=fb}
C {lab_pin.sym} 400 3970 0 1 {name=l269 lab=vss}
C {capa.sym} 550 3940 0 0 {name=C6 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 550 3910 0 1 {name=l270 lab=own1}
C {lab_pin.sym} 550 3970 0 1 {name=l271 lab=vss}
C {capa.sym} 700 3940 0 0 {name=C7 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 700 3910 0 1 {name=l272 lab=own2}
C {lab_pin.sym} 700 3970 0 1 {name=l273 lab=vss}
C {capa.sym} 850 3940 0 0 {name=C8 m=1 value="'wire_load*2f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 850 3910 0 1 {name=l274 lab=rs}
C {lab_pin.sym} 850 3970 0 1 {name=l275 lab=vss}
C {capa.sym} 1000 3940 0 0 {name=C9 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1000 3910 0 1 {name=l276 lab=fbd}
C {lab_pin.sym} 1000 3970 0 1 {name=l277 lab=vss}
C {capa.sym} 1150 3940 0 0 {name=C10 m=1 value="'wire_load*4f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1150 3910 0 1 {name=l278 lab=win}
C {lab_pin.sym} 1150 3970 0 1 {name=l279 lab=vss}
C {capa.sym} 1300 3940 0 0 {name=C11 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1300 3910 0 1 {name=l280 lab=winn}
C {lab_pin.sym} 1300 3970 0 1 {name=l281 lab=vss}
C {capa.sym} -200 4140 0 0 {name=C12 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -200 4110 0 1 {name=l282 lab=ref}
C {lab_pin.sym} -200 4170 0 1 {name=l283 lab=vss}
C {capa.sym} -50 4140 0 0 {name=C13 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} -50 4110 0 1 {name=l284 lab=arm}
C {lab_pin.sym} -50 4170 0 1 {name=l285 lab=vss}
C {capa.sym} 100 4140 0 0 {name=C14 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 100 4110 0 1 {name=l286 lab=late}
C {lab_pin.sym} 100 4170 0 1 {name=l287 lab=vss}
C {capa.sym} 250 4140 0 0 {name=C15 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 250 4110 0 1 {name=l288 lab=ref_g}
C {lab_pin.sym} 250 4170 0 1 {name=l289 lab=vss}
C {capa.sym} 400 4140 0 0 {name=C16 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 400 4110 0 1 {name=l290 lab=fb_g}
C {lab_pin.sym} 400 4170 0 1 {name=l291 lab=vss}
T {isolation: sel sees one small inverter in every cycle, whatever the late latch holds} 1620 3320 0 0 0.2 0.2 {}
C {ring_iso.sym} 1700 3400 0 0 {name=xselbuf}
C {lab_pin.sym} 1620 3380 0 0 {name=l602 lab=vdd}
C {lab_pin.sym} 1620 3400 0 0 {name=l603 lab=vss}
C {lab_pin.sym} 1620 3420 0 0 {name=l604 lab=sel}
N 1780 3380 1800 3380 {lab=seln}
N 1800 3380 1800 3420 {lab=seln}
N 1800 3420 1820 3420 {lab=seln}
C {ring_not.sym} 1900 3400 0 0 {name=xselbuf2}
C {lab_pin.sym} 1820 3380 0 0 {name=l605 lab=vdd}
C {lab_pin.sym} 1820 3400 0 0 {name=l606 lab=vss}
C {lab_pin.sym} 1980 3380 0 1 {name=l607 lab=selb}
C {ring_iso.sym} 1700 3520 0 0 {name=xrepselbuf}
C {lab_pin.sym} 1620 3500 0 0 {name=l608 lab=vdd}
C {lab_pin.sym} 1620 3520 0 0 {name=l609 lab=vss}
C {lab_pin.sym} 1620 3540 0 0 {name=l610 lab=selrep}
N 1780 3500 1800 3500 {lab=selrepn}
N 1800 3500 1800 3540 {lab=selrepn}
N 1800 3540 1820 3540 {lab=selrepn}
C {ring_not.sym} 1900 3520 0 0 {name=xrepselbuf2}
C {lab_pin.sym} 1820 3500 0 0 {name=l611 lab=vdd}
C {lab_pin.sym} 1820 3520 0 0 {name=l612 lab=vss}
C {lab_pin.sym} 1980 3500 0 1 {name=l613 lab=selrepb}
T {matching: the replica's sel carries the same buffer} 1620 3570 0 0 0.2 0.2 {}
