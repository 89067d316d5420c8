v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Five-stage starved ring with reference injection} -320 -520 0 0 0.5 0.5 {}
C {iopin.sym} -300 -440 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -420 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -400 0 0 {name=p3 lab=vctrl}
C {ipin.sym} -300 -380 0 0 {name=p4 lab=ibias}
C {ipin.sym} -300 -360 0 0 {name=p5 lab=ref_in}
C {ipin.sym} -300 -340 0 0 {name=p6 lab=count8}
C {ipin.sym} -300 -320 0 0 {name=p7 lab=inj_en}
C {ipin.sym} -300 -300 0 0 {name=p8 lab=band2}
C {ipin.sym} -300 -280 0 0 {name=p9 lab=band1}
C {ipin.sym} -300 -260 0 0 {name=p10 lab=band0}
C {opin.sym} -300 -240 0 0 {name=p11 lab=fb}
C {opin.sym} -300 -220 0 0 {name=p12 lab=ref_g}
C {opin.sym} -300 -200 0 0 {name=p13 lab=fb_g}
C {opin.sym} -300 -180 0 0 {name=p14 lab=late}
C {opin.sym} -300 -160 0 0 {name=p15 lab=early}
C {opin.sym} -300 -140 0 0 {name=p16 lab=late_first}
T {starve bias} -40 -110 0 0 0.3 0.3 {}
C {ring_vtoi.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} -80 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 -10 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -80 10 0 0 {name=l3 lab=vctrl}
C {lab_pin.sym} -80 30 0 0 {name=l4 lab=ibias}
C {lab_pin.sym} 80 -30 0 1 {name=l5 lab=vp}
C {lab_pin.sym} 80 -10 0 1 {name=l6 lab=vn}
T {stages, fb = n5} -40 150 0 0 0.3 0.3 {}
C {ring_mux.sym} 0 260 0 0 {name=xstage1}
C {lab_pin.sym} -80 160 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -80 180 0 0 {name=l8 lab=vss}
C {lab_pin.sym} -80 200 0 0 {name=l9 lab=vp}
C {lab_pin.sym} -80 220 0 0 {name=l10 lab=vn}
C {lab_pin.sym} -80 240 0 0 {name=l11 lab=fb}
C {lab_pin.sym} -80 260 0 0 {name=l12 lab=opened}
C {lab_pin.sym} -80 280 0 0 {name=l13 lab=win}
C {lab_pin.sym} -80 300 0 0 {name=l14 lab=winn}
C {lab_pin.sym} -80 320 0 0 {name=l15 lab=armed}
C {lab_pin.sym} -80 340 0 0 {name=l16 lab=ref}
C {lab_pin.sym} -80 360 0 0 {name=l17 lab=late}
C {lab_pin.sym} 80 160 0 1 {name=l18 lab=n1}
C {ring_inv.sym} 360 260 0 0 {name=xstage2}
C {lab_pin.sym} 280 220 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 280 240 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 280 260 0 0 {name=l21 lab=vp}
C {lab_pin.sym} 280 280 0 0 {name=l22 lab=vn}
C {lab_pin.sym} 280 300 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 440 220 0 1 {name=l24 lab=n2}
C {ring_inv.sym} 720 260 0 0 {name=xstage3}
C {lab_pin.sym} 640 220 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 640 240 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 640 260 0 0 {name=l27 lab=vp}
C {lab_pin.sym} 640 280 0 0 {name=l28 lab=vn}
C {lab_pin.sym} 640 300 0 0 {name=l29 lab=n2}
C {lab_pin.sym} 800 220 0 1 {name=l30 lab=n3}
C {ring_inv.sym} 1080 260 0 0 {name=xstage4}
C {lab_pin.sym} 1000 220 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1000 240 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1000 260 0 0 {name=l33 lab=vp}
C {lab_pin.sym} 1000 280 0 0 {name=l34 lab=vn}
C {lab_pin.sym} 1000 300 0 0 {name=l35 lab=n3}
C {lab_pin.sym} 1160 220 0 1 {name=l36 lab=n4}
C {ring_inv.sym} 0 460 0 0 {name=xstage5a}
C {lab_pin.sym} -80 420 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} -80 440 0 0 {name=l38 lab=vss}
C {lab_pin.sym} -80 460 0 0 {name=l39 lab=vp}
C {lab_pin.sym} -80 480 0 0 {name=l40 lab=vn}
C {lab_pin.sym} -80 500 0 0 {name=l41 lab=n4}
C {lab_pin.sym} 80 420 0 1 {name=l42 lab=fb}
T {drive: fb carries twice a node load} -60 526 0 0 0.18 0.18 {}
C {ring_inv.sym} 360 460 0 0 {name=xstage5b}
C {lab_pin.sym} 280 420 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 280 440 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 280 460 0 0 {name=l45 lab=vp}
C {lab_pin.sym} 280 480 0 0 {name=l46 lab=vn}
C {lab_pin.sym} 280 500 0 0 {name=l47 lab=n4}
C {lab_pin.sym} 440 420 0 1 {name=l48 lab=fb}
T {bands, code 0 = all capacitors on} -40 610 0 0 0.3 0.3 {}
C {ring_not.sym} 0 720 0 0 {name=xbandn0}
C {lab_pin.sym} -80 700 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} -80 720 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -80 740 0 0 {name=l51 lab=band0}
C {lab_pin.sym} 80 700 0 1 {name=l52 lab=bandn0}
C {ring_not.sym} 360 720 0 0 {name=xbandn1}
C {lab_pin.sym} 280 700 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 280 720 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 280 740 0 0 {name=l55 lab=band1}
C {lab_pin.sym} 440 700 0 1 {name=l56 lab=bandn1}
C {ring_not.sym} 720 720 0 0 {name=xbandn2}
C {lab_pin.sym} 640 700 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 640 720 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 640 740 0 0 {name=l59 lab=band2}
C {lab_pin.sym} 800 700 0 1 {name=l60 lab=bandn2}
C {ring_band.sym} 1080 720 0 0 {name=xband1}
C {lab_pin.sym} 1000 690 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 1000 710 0 0 {name=l62 lab=bandn2}
C {lab_pin.sym} 1000 730 0 0 {name=l63 lab=bandn1}
C {lab_pin.sym} 1000 750 0 0 {name=l64 lab=bandn0}
C {lab_pin.sym} 1160 690 0 1 {name=l65 lab=n1}
C {ring_band.sym} 0 920 0 0 {name=xband2}
C {lab_pin.sym} -80 890 0 0 {name=l66 lab=vss}
C {lab_pin.sym} -80 910 0 0 {name=l67 lab=bandn2}
C {lab_pin.sym} -80 930 0 0 {name=l68 lab=bandn1}
C {lab_pin.sym} -80 950 0 0 {name=l69 lab=bandn0}
C {lab_pin.sym} 80 890 0 1 {name=l70 lab=n2}
C {ring_band.sym} 360 920 0 0 {name=xband3}
C {lab_pin.sym} 280 890 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 280 910 0 0 {name=l72 lab=bandn2}
C {lab_pin.sym} 280 930 0 0 {name=l73 lab=bandn1}
C {lab_pin.sym} 280 950 0 0 {name=l74 lab=bandn0}
C {lab_pin.sym} 440 890 0 1 {name=l75 lab=n3}
C {ring_band.sym} 720 920 0 0 {name=xband4}
C {lab_pin.sym} 640 890 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 640 910 0 0 {name=l77 lab=bandn2}
C {lab_pin.sym} 640 930 0 0 {name=l78 lab=bandn1}
C {lab_pin.sym} 640 950 0 0 {name=l79 lab=bandn0}
C {lab_pin.sym} 800 890 0 1 {name=l80 lab=n4}
C {ring_band.sym} 1080 920 0 0 {name=xband5}
C {lab_pin.sym} 1000 890 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1000 910 0 0 {name=l82 lab=bandn2}
C {lab_pin.sym} 1000 930 0 0 {name=l83 lab=bandn1}
C {lab_pin.sym} 1000 950 0 0 {name=l84 lab=bandn0}
C {lab_pin.sym} 1160 890 0 1 {name=l85 lab=fb}
T {matching: fb gets two banks} 1020 976 0 0 0.18 0.18 {}
C {ring_band.sym} 0 1120 0 0 {name=xband6}
C {lab_pin.sym} -80 1090 0 0 {name=l86 lab=vss}
C {lab_pin.sym} -80 1110 0 0 {name=l87 lab=bandn2}
C {lab_pin.sym} -80 1130 0 0 {name=l88 lab=bandn1}
C {lab_pin.sym} -80 1150 0 0 {name=l89 lab=bandn0}
C {lab_pin.sym} 80 1090 0 1 {name=l90 lab=fb}
T {window = count8 and n3} -40 1270 0 0 0.3 0.3 {}
C {ring_nand2.sym} 0 1380 0 0 {name=xwindown}
C {lab_pin.sym} -80 1350 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} -80 1370 0 0 {name=l92 lab=vss}
C {lab_pin.sym} -80 1390 0 0 {name=l93 lab=count8}
C {lab_pin.sym} -80 1410 0 0 {name=l94 lab=n3}
C {lab_pin.sym} 80 1350 0 1 {name=l95 lab=opened}
C {ring_not8.sym} 360 1380 0 0 {name=xwindow}
C {lab_pin.sym} 280 1360 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 280 1380 0 0 {name=l97 lab=vss}
C {lab_pin.sym} 280 1400 0 0 {name=l98 lab=opened}
C {lab_pin.sym} 440 1360 0 1 {name=l99 lab=win}
T {speed: sets the window lead} 300 1426 0 0 0.18 0.18 {}
C {ring_not4.sym} 720 1380 0 0 {name=xwinn}
C {lab_pin.sym} 640 1360 0 0 {name=l100 lab=vdd}
C {lab_pin.sym} 640 1380 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 640 1400 0 0 {name=l102 lab=win}
C {lab_pin.sym} 800 1360 0 1 {name=l103 lab=winn}
C {ring_not4.sym} 1080 1380 0 0 {name=xwinl}
C {lab_pin.sym} 1000 1360 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 1000 1380 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1000 1400 0 0 {name=l106 lab=winn}
C {lab_pin.sym} 1160 1360 0 1 {name=l107 lab=winl}
T {timing: releases gate pull-ups late} 1020 1426 0 0 0.18 0.18 {}
C {ring_not.sym} 0 1580 0 0 {name=xwinlogic}
C {lab_pin.sym} -80 1560 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} -80 1580 0 0 {name=l109 lab=vss}
C {lab_pin.sym} -80 1600 0 0 {name=l110 lab=winn}
C {lab_pin.sym} 80 1560 0 1 {name=l111 lab=winlogic}
C {ring_nand2.sym} 360 1580 0 0 {name=xdummy1}
C {lab_pin.sym} 280 1550 0 0 {name=l112 lab=vdd}
C {lab_pin.sym} 280 1570 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 280 1590 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 280 1610 0 0 {name=l115 lab=n1}
C {lab_pin.sym} 440 1550 0 1 {name=l116 lab=dummy1}
T {matching: window gate load} 300 1636 0 0 0.18 0.18 {}
C {ring_nand2.sym} 720 1580 0 0 {name=xdummy2}
C {lab_pin.sym} 640 1550 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 640 1570 0 0 {name=l118 lab=vss}
C {lab_pin.sym} 640 1590 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 640 1610 0 0 {name=l120 lab=n2}
C {lab_pin.sym} 800 1550 0 1 {name=l121 lab=dummy2}
T {matching: window gate load} 660 1636 0 0 0.18 0.18 {}
C {ring_nand2.sym} 1080 1580 0 0 {name=xdummy3}
C {lab_pin.sym} 1000 1550 0 0 {name=l122 lab=vdd}
C {lab_pin.sym} 1000 1570 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 1000 1590 0 0 {name=l124 lab=vss}
C {lab_pin.sym} 1000 1610 0 0 {name=l125 lab=n4}
C {lab_pin.sym} 1160 1550 0 1 {name=l126 lab=dummy3}
T {matching: window gate load} 1020 1636 0 0 0.18 0.18 {}
C {ring_nand2.sym} 0 1780 0 0 {name=xdummy4}
C {lab_pin.sym} -80 1750 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} -80 1770 0 0 {name=l128 lab=vss}
C {lab_pin.sym} -80 1790 0 0 {name=l129 lab=vss}
C {lab_pin.sym} -80 1810 0 0 {name=l130 lab=fb}
C {lab_pin.sym} 80 1750 0 1 {name=l131 lab=dummy4}
T {matching: window gate load} -60 1836 0 0 0.18 0.18 {}
T {reference buffer and arm latch} -40 1930 0 0 0.3 0.3 {}
C {ring_not4.sym} 0 2040 0 0 {name=xrefn}
C {lab_pin.sym} -80 2020 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} -80 2040 0 0 {name=l133 lab=vss}
C {lab_pin.sym} -80 2060 0 0 {name=l134 lab=ref_in}
C {lab_pin.sym} 80 2020 0 1 {name=l135 lab=refn}
T {speed: sharp ref at the multiplexer} -60 2086 0 0 0.18 0.18 {}
C {ring_not8.sym} 360 2040 0 0 {name=xref}
C {lab_pin.sym} 280 2020 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 280 2040 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 280 2060 0 0 {name=l138 lab=refn}
C {lab_pin.sym} 440 2020 0 1 {name=l139 lab=ref}
T {drive: multiplexer, gate and arm latch} 300 2086 0 0 0.18 0.18 {}
C {ring_not.sym} 720 2040 0 0 {name=xenn}
C {lab_pin.sym} 640 2020 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 640 2040 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 640 2060 0 0 {name=l142 lab=inj_en}
C {lab_pin.sym} 800 2020 0 1 {name=l143 lab=enn}
C {ring_arm.sym} 1080 2040 0 0 {name=xarm}
C {lab_pin.sym} 1000 1970 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 1000 1990 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1000 2010 0 0 {name=l146 lab=ref}
C {lab_pin.sym} 1000 2030 0 0 {name=l147 lab=refn}
C {lab_pin.sym} 1000 2050 0 0 {name=l148 lab=winlogic}
C {lab_pin.sym} 1000 2070 0 0 {name=l149 lab=winn}
C {lab_pin.sym} 1000 2090 0 0 {name=l150 lab=inj_en}
C {lab_pin.sym} 1000 2110 0 0 {name=l151 lab=enn}
C {lab_pin.sym} 1160 1970 0 1 {name=l152 lab=arm}
C {lab_pin.sym} 1160 1990 0 1 {name=l153 lab=armn}
C {ring_nand2.sym} 0 2240 0 0 {name=xarmedn}
C {lab_pin.sym} -80 2210 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} -80 2230 0 0 {name=l155 lab=vss}
C {lab_pin.sym} -80 2250 0 0 {name=l156 lab=arm}
C {lab_pin.sym} -80 2270 0 0 {name=l157 lab=count8}
C {lab_pin.sym} 80 2210 0 1 {name=l158 lab=armedn}
T {timing: ready a cycle before the window} -60 2296 0 0 0.18 0.18 {}
C {ring_not.sym} 360 2240 0 0 {name=xarmed}
C {lab_pin.sym} 280 2220 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 280 2240 0 0 {name=l160 lab=vss}
C {lab_pin.sym} 280 2260 0 0 {name=l161 lab=armedn}
C {lab_pin.sym} 440 2220 0 1 {name=l162 lab=armed}
T {detector edges, ref_g and late exclude each other} -40 2390 0 0 0.3 0.3 {}
C {ring_gate.sym} 0 2500 0 0 {name=xrefg}
C {lab_pin.sym} -80 2440 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} -80 2460 0 0 {name=l164 lab=vss}
C {lab_pin.sym} -80 2480 0 0 {name=l165 lab=ref}
C {lab_pin.sym} -80 2500 0 0 {name=l166 lab=arm}
C {lab_pin.sym} -80 2520 0 0 {name=l167 lab=lgn}
C {lab_pin.sym} -80 2540 0 0 {name=l168 lab=win}
C {lab_pin.sym} -80 2560 0 0 {name=l169 lab=winl}
C {lab_pin.sym} 80 2440 0 1 {name=l170 lab=rgn}
C {ring_nand2x4.sym} 360 2500 0 0 {name=xrefgo}
C {lab_pin.sym} 280 2470 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 280 2490 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 280 2510 0 0 {name=l173 lab=rgn}
C {lab_pin.sym} 280 2530 0 0 {name=l174 lab=lgn}
C {lab_pin.sym} 440 2470 0 1 {name=l175 lab=ref_g}
T {acquisition: late also sets the detector, so a late frame pumps down for the timeout} 300 2556 0 0 0.18 0.18 {}
C {ring_gate.sym} 720 2500 0 0 {name=xfbg}
C {lab_pin.sym} 640 2440 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 640 2460 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 640 2480 0 0 {name=l178 lab=fb}
C {lab_pin.sym} 640 2500 0 0 {name=l179 lab=vdd}
C {lab_pin.sym} 640 2520 0 0 {name=l180 lab=vdd}
C {lab_pin.sym} 640 2540 0 0 {name=l181 lab=win}
C {lab_pin.sym} 640 2560 0 0 {name=l182 lab=winl}
C {lab_pin.sym} 800 2440 0 1 {name=l183 lab=fbgn}
T {matching: ref_g path} 660 2586 0 0 0.18 0.18 {}
C {ring_nand2x4.sym} 1080 2500 0 0 {name=xfbgo}
C {lab_pin.sym} 1000 2470 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 1000 2490 0 0 {name=l185 lab=vss}
C {lab_pin.sym} 1000 2510 0 0 {name=l186 lab=fbgn}
C {lab_pin.sym} 1000 2530 0 0 {name=l187 lab=vdd}
C {lab_pin.sym} 1160 2470 0 1 {name=l188 lab=fb_g}
T {matching: ref_g path} 1020 2556 0 0 0.18 0.18 {}
C {ring_late.sym} 0 2700 0 0 {name=xtimeout}
C {lab_pin.sym} -80 2650 0 0 {name=l189 lab=vdd}
C {lab_pin.sym} -80 2670 0 0 {name=l190 lab=vss}
C {lab_pin.sym} -80 2690 0 0 {name=l191 lab=vp}
C {lab_pin.sym} -80 2710 0 0 {name=l192 lab=vn}
C {lab_pin.sym} -80 2730 0 0 {name=l193 lab=fb_g}
C {lab_pin.sym} -80 2750 0 0 {name=l194 lab=rgn}
C {lab_pin.sym} 80 2650 0 1 {name=l195 lab=lgn}
C {lab_pin.sym} 80 2670 0 1 {name=l196 lab=late}
T {timing: starts from fb_g, so the detector sees fb_g first} -60 2776 0 0 0.18 0.18 {}
T {early and late_first flags} -40 2850 0 0 0.3 0.3 {}
C {ring_flags.sym} 0 2960 0 0 {name=xflags}
C {lab_pin.sym} -80 2910 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} -80 2930 0 0 {name=l198 lab=vss}
C {lab_pin.sym} -80 2950 0 0 {name=l199 lab=winlogic}
C {lab_pin.sym} -80 2970 0 0 {name=l200 lab=arm}
C {lab_pin.sym} -80 2990 0 0 {name=l201 lab=ref}
C {lab_pin.sym} -80 3010 0 0 {name=l202 lab=late}
C {lab_pin.sym} 80 2910 0 1 {name=l203 lab=early}
C {lab_pin.sym} 80 2930 0 1 {name=l204 lab=late_first}
T {estimated wire loads} -40 3110 0 0 0.3 0.3 {}
C {capa.sym} 0 3220 0 0 {name=C1 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 3190 0 1 {name=l205 lab=n1}
C {lab_pin.sym} 0 3250 0 1 {name=l206 lab=vss}
C {capa.sym} 360 3220 0 0 {name=C2 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 3190 0 1 {name=l207 lab=n2}
C {lab_pin.sym} 360 3250 0 1 {name=l208 lab=vss}
C {capa.sym} 720 3220 0 0 {name=C3 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 3190 0 1 {name=l209 lab=n3}
C {lab_pin.sym} 720 3250 0 1 {name=l210 lab=vss}
C {capa.sym} 1080 3220 0 0 {name=C4 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1080 3190 0 1 {name=l211 lab=n4}
C {lab_pin.sym} 1080 3250 0 1 {name=l212 lab=vss}
C {capa.sym} 0 3420 0 0 {name=C5 m=1 value="'wire_load*4f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 3390 0 1 {name=l213 lab=fb}
C {lab_pin.sym} 0 3450 0 1 {name=l214 lab=vss}
C {capa.sym} 360 3420 0 0 {name=C6 m=1 value="'wire_load*4f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 3390 0 1 {name=l215 lab=win}
C {lab_pin.sym} 360 3450 0 1 {name=l216 lab=vss}
C {capa.sym} 720 3420 0 0 {name=C7 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 3390 0 1 {name=l217 lab=winn}
C {lab_pin.sym} 720 3450 0 1 {name=l218 lab=vss}
C {capa.sym} 1080 3420 0 0 {name=C8 m=1 value="'wire_load*3f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1080 3390 0 1 {name=l219 lab=ref}
C {lab_pin.sym} 1080 3450 0 1 {name=l220 lab=vss}
C {capa.sym} 0 3620 0 0 {name=C9 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 3590 0 1 {name=l221 lab=arm}
C {lab_pin.sym} 0 3650 0 1 {name=l222 lab=vss}
C {capa.sym} 360 3620 0 0 {name=C10 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 3590 0 1 {name=l223 lab=lgn}
C {lab_pin.sym} 360 3650 0 1 {name=l224 lab=vss}
C {capa.sym} 720 3620 0 0 {name=C11 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 720 3590 0 1 {name=l225 lab=rgn}
C {lab_pin.sym} 720 3650 0 1 {name=l226 lab=vss}
C {capa.sym} 1080 3620 0 0 {name=C12 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 1080 3590 0 1 {name=l227 lab=late}
C {lab_pin.sym} 1080 3650 0 1 {name=l228 lab=vss}
C {capa.sym} 0 3820 0 0 {name=C13 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 0 3790 0 1 {name=l229 lab=ref_g}
C {lab_pin.sym} 0 3850 0 1 {name=l230 lab=vss}
C {capa.sym} 360 3820 0 0 {name=C14 m=1 value="'wire_load*1f'" footprint=1206 device="wire estimate"}
C {lab_pin.sym} 360 3790 0 1 {name=l231 lab=fb_g}
C {lab_pin.sym} 360 3850 0 1 {name=l232 lab=vss}
C {param.sym} 720 3820 0 0 {name=s1 value="wire_load=1"}
