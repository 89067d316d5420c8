v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Late latch} -400 -260 0 0 0.4 0.4 {}
T {Set when n1 falls inside the fine window before the shaped reference rises, held until the fine window closes} -400 -220 0 0 0.22 0.22 {}
C {iopin.sym} -400 -140 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -110 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 0 0 0 {name=p3 lab=fell}
C {ipin.sym} -400 20 0 0 {name=p4 lab=rsx}
C {ipin.sym} -400 40 0 0 {name=p5 lab=fwin}
C {opin.sym} 600 -30 0 0 {name=p6 lab=late}
C {lab_pin.sym} -400 -140 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -400 -110 0 1 {name=l2 lab=vss}
C {ring_nand3.sym} 0 0 0 0 {name=xset}
C {lab_pin.sym} -80 -40 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -80 -20 0 0 {name=l4 lab=vss}
N -400 0 -80 0 {lab=fell}
N -400 20 -80 20 {lab=rsx}
N -400 40 -80 40 {lab=fwin}
T {timing: any input low blocks the set} -60 70 0 0 0.2 0.2 {}
C {ring_nand2.sym} 300 0 0 0 {name=xq}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 220 -10 0 0 {name=l6 lab=vss}
N 80 -40 160 -40 {lab=setn}
N 160 -40 160 10 {lab=setn}
N 160 10 220 10 {lab=setn}
N 380 -30 600 -30 {lab=late}
C {ring_nand2.sym} 300 200 0 0 {name=xhold}
C {lab_pin.sym} 220 170 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 220 190 0 0 {name=l8 lab=vss}
N 480 -30 480 260 {lab=late}
N 480 260 190 260 {lab=late}
N 190 260 190 210 {lab=late}
N 190 210 220 210 {lab=late}
C {lab_pin.sym} 220 230 0 0 {name=l9 lab=fwin}
N 380 170 420 170 {lab=hold}
N 420 170 420 100 {lab=hold}
N 420 100 200 100 {lab=hold}
N 200 100 200 30 {lab=hold}
N 200 30 220 30 {lab=hold}
T {reset: fwin low clears the latch after the window} 160 290 0 0 0.2 0.2 {}
