v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window flags} -400 -320 0 0 0.4 0.4 {}
T {early: the armed reference (refan low) came before the fine window opened, judged on equal thresholds} -400 -280 0 0 0.22 0.22 {}
T {late_first: late set inside the fine window, moved out when it closes} -400 -250 0 0 0.22 0.22 {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 20 0 0 {name=p3 lab=count8}
C {ipin.sym} -400 100 0 0 {name=p4 lab=opening}
C {ipin.sym} -400 320 0 0 {name=p5 lab=refan}
C {ipin.sym} -400 1000 0 0 {name=p6 lab=late}
C {opin.sym} 1100 720 0 0 {name=p7 lab=early}
C {opin.sym} 1100 960 0 0 {name=p8 lab=late_first}
C {opin.sym} 1100 -20 0 0 {name=p9 lab=fwin}
C {opin.sym} 1100 60 0 0 {name=p10 lab=fwinn}
C {lab_pin.sym} -400 -200 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -400 -170 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -400 100 0 1 {name=l3 lab=opening}
T {fine window: count8 and the opening} -60 -80 0 0 0.25 0.25 {}
C {ring_not.sym} 0 0 0 0 {name=xc8n}
C {lab_pin.sym} -80 -20 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} -80 0 0 0 {name=l5 lab=vss}
N -400 20 -80 20 {lab=count8}
C {ring_nor2.sym} 300 0 0 0 {name=xopen}
C {lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 220 -10 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 220 10 0 0 {name=l8 lab=opening}
N 80 -20 140 -20 {lab=count8n}
N 140 -20 140 30 {lab=count8n}
N 140 30 220 30 {lab=count8n}
C {ring_not.sym} 600 0 0 0 {name=xfwinn}
C {lab_pin.sym} 520 -20 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 520 0 0 0 {name=l10 lab=vss}
N 380 -30 440 -30 {lab=opened}
N 440 -30 440 20 {lab=opened}
N 440 20 520 20 {lab=opened}
C {ring_not.sym} 900 0 0 0 {name=xfwin}
C {lab_pin.sym} 820 -20 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=vss}
N 680 -20 740 -20 {lab=fwinn}
N 740 -20 740 20 {lab=fwinn}
N 740 20 820 20 {lab=fwinn}
N 740 20 740 60 {lab=fwinn}
N 740 60 1100 60 {lab=fwinn}
N 980 -20 1100 -20 {lab=fwin}
T {early arbiter: first edge of refarm or openhi wins} -60 200 0 0 0.25 0.25 {}
C {ring_hi.sym} 0 300 0 0 {name=xrefhi}
C {lab_pin.sym} -80 280 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -80 300 0 0 {name=l14 lab=vss}
N -400 320 -80 320 {lab=refan}
T {matching: same threshold as the shaper's opening device} -60 370 0 0 0.2 0.2 {}
C {ring_hi.sym} 0 460 0 0 {name=xopenhi}
C {lab_pin.sym} -80 440 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -80 460 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -80 480 0 0 {name=l17 lab=opening}
C {ring_nand2.sym} 300 300 0 0 {name=xfirst}
C {lab_pin.sym} 220 270 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 220 290 0 0 {name=l19 lab=vss}
N 80 280 150 280 {lab=refarm}
N 150 280 150 310 {lab=refarm}
N 150 310 220 310 {lab=refarm}
C {ring_nand3.sym} 300 520 0 0 {name=xsecond}
C {lab_pin.sym} 220 480 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 220 500 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 220 540 0 0 {name=l22 lab=count8}
N 80 440 150 440 {lab=openhi}
N 150 440 150 520 {lab=openhi}
N 150 520 220 520 {lab=openhi}
N 380 270 420 270 {lab=first}
N 420 270 420 600 {lab=first}
N 420 600 190 600 {lab=first}
N 190 600 190 560 {lab=first}
N 190 560 220 560 {lab=first}
N 380 480 450 480 {lab=second}
N 450 480 450 380 {lab=second}
N 450 380 190 380 {lab=second}
N 190 380 190 330 {lab=second}
N 190 330 220 330 {lab=second}
T {early moves out as the fine window opens} -60 650 0 0 0.25 0.25 {}
C {ring_latch.sym} 300 760 0 0 {name=xearly}
C {lab_pin.sym} 220 720 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 220 740 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 220 780 0 0 {name=l25 lab=fwin}
C {lab_pin.sym} 220 800 0 0 {name=l26 lab=fwinn}
N 420 600 420 680 {lab=first}
N 420 680 200 680 {lab=first}
N 200 680 200 760 {lab=first}
N 200 760 220 760 {lab=first}
N 380 720 1100 720 {lab=early}
T {late_first: captured while fwin is high, moved out when it falls} -60 880 0 0 0.25 0.25 {}
C {ring_latch.sym} 300 1000 0 0 {name=xlatea}
C {lab_pin.sym} 220 960 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 220 980 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 220 1020 0 0 {name=l29 lab=fwin}
C {lab_pin.sym} 220 1040 0 0 {name=l30 lab=fwinn}
N -400 1000 220 1000 {lab=late}
C {ring_latch.sym} 600 1000 0 0 {name=xlateb}
C {lab_pin.sym} 520 960 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 520 980 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 520 1020 0 0 {name=l33 lab=fwinn}
C {lab_pin.sym} 520 1040 0 0 {name=l34 lab=fwin}
N 380 960 450 960 {lab=latenn}
N 450 960 450 1000 {lab=latenn}
N 450 1000 520 1000 {lab=latenn}
N 680 960 1100 960 {lab=late_first}
