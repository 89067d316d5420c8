v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bang-bang sampler} -160 -720 0 0 0.6 0.6 {}
T {inj and own rise at the compared edge (the inverted n1 and replica nodes).
samp is high in the window cycle only, and opens with inj and own low.
bb = 1 when inj rose first. It holds until the next window's decision.} -160 -650 0 0 0.25 0.25 {}
C {param.sym} 2300 -700 0 0 {name=s1 value="wire_load=1"}
T {arbiter} 40 -540 0 0 0.3 0.3 {}
T {metastability filter} 1240 -540 0 0 0.3 0.3 {}
T {hold latch} 1840 -540 0 0 0.3 0.3 {}
T {output} 2520 -540 0 0 0.3 0.3 {}
N -160 -460 2720 -460 {lab=vdd}
N -160 40 2720 40 {lab=vss}
C {iopin.sym} -160 -460 0 1 {name=p1 lab=vdd}
C {iopin.sym} -160 40 0 1 {name=p2 lab=vss}
C {ipin.sym} -160 -260 0 0 {name=p3 lab=own}
C {ipin.sym} -160 -150 0 0 {name=p4 lab=inj}
C {ipin.sym} -160 -40 0 0 {name=p5 lab=samp}
C {opin.sym} 2720 -220 0 0 {name=p6 lab=bb}
N -160 -260 -80 -260 {lab=own}
C {lab_pin.sym} -80 -260 0 1 {name=l1 lab=own}
N -160 -150 300 -150 {lab=inj}
N -160 -40 300 -40 {lab=samp}
C {sky130_fd_pr/pfet3_01v8.sym} 80 -390 0 0 {name=MRI body=vdd W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 60 -390 0 0 {name=l2 lab=samp}
N 100 -460 100 -420 {lab=vdd}
T {reset only: light load on race_inj} 110 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -390 0 0 {name=MPI body=vdd W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -390 0 0 {name=l3 lab=race_own}
N 320 -460 320 -420 {lab=vdd}
T {regeneration} 400 -400 0 0 0.15 0.15 {}
N 100 -360 100 -330 {lab=race_inj}
N 320 -360 320 -330 {lab=race_inj}
N 100 -330 320 -330 {lab=race_inj}
C {lab_pin.sym} 100 -330 0 0 {name=l4 lab=race_inj}
N 320 -330 320 -290 {lab=race_inj}
C {sky130_fd_pr/nfet3_01v8.sym} 300 -260 0 0 {name=MXI body=vss W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 -260 0 0 {name=l5 lab=race_own}
T {regeneration: wider only adds load} 400 -270 0 0 0.15 0.15 {}
N 320 -230 320 -180 {lab=inj_mid}
C {lab_pin.sym} 320 -205 0 1 {name=l6 lab=inj_mid}
C {sky130_fd_pr/nfet3_01v8.sym} 300 -150 0 0 {name=MNI body=vss W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {speed: resolves 0.1 ps inside the window at slow} 400 -160 0 0 0.15 0.15 {}
N 320 -120 320 -70 {lab=inj_foot}
C {lab_pin.sym} 320 -95 0 1 {name=l7 lab=inj_foot}
C {sky130_fd_pr/nfet3_01v8.sym} 300 -40 0 0 {name=MFI body=vss W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 320 -10 320 40 {lab=vss}
T {speed: little source degeneration} 400 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 840 -390 0 1 {name=MPO body=vdd W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -390 0 1 {name=l8 lab=race_inj}
N 820 -460 820 -420 {lab=vdd}
C {sky130_fd_pr/pfet3_01v8.sym} 1060 -390 0 1 {name=MRO body=vdd W=0.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1080 -390 0 1 {name=l9 lab=samp}
N 1040 -460 1040 -420 {lab=vdd}
T {as MPI and MRI: symmetry} 1060 -350 0 0 0.15 0.15 {}
N 820 -360 820 -330 {lab=race_own}
N 1040 -360 1040 -330 {lab=race_own}
N 820 -330 1040 -330 {lab=race_own}
C {lab_pin.sym} 1040 -330 0 1 {name=l10 lab=race_own}
N 820 -330 820 -290 {lab=race_own}
C {sky130_fd_pr/nfet3_01v8.sym} 840 -260 0 1 {name=MXO body=vss W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -260 0 1 {name=l11 lab=race_inj}
N 820 -230 820 -180 {lab=own_mid}
C {lab_pin.sym} 820 -205 0 0 {name=l12 lab=own_mid}
C {sky130_fd_pr/nfet3_01v8.sym} 840 -150 0 1 {name=MNO body=vss W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -150 0 1 {name=l13 lab=own}
T {as MXI, MNI and MFI: equal load on inj and own} 940 -160 0 0 0.15 0.15 {}
N 820 -120 820 -70 {lab=own_foot}
C {lab_pin.sym} 820 -95 0 0 {name=l14 lab=own_foot}
C {sky130_fd_pr/nfet3_01v8.sym} 840 -40 0 1 {name=MFO body=vss W=3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 860 -40 0 1 {name=l15 lab=samp}
N 820 -10 820 40 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -290 0 0 {name=MGPI body=vdd W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1300 -360 1300 -320 {lab=race_own}
C {lab_pin.sym} 1300 -360 0 1 {name=l16 lab=race_own}
T {grant speed} 1380 -300 0 0 0.15 0.15 {}
N 1260 -290 1260 -220 {lab=race_inj}
N 1260 -220 1260 -150 {lab=race_inj}
N 1200 -220 1260 -220 {lab=race_inj}
C {lab_pin.sym} 1200 -220 0 0 {name=l17 lab=race_inj}
N 1300 -260 1300 -220 {lab=grant_inj}
N 1300 -220 1300 -180 {lab=grant_inj}
N 1300 -220 1340 -220 {lab=grant_inj}
C {lab_pin.sym} 1340 -220 0 1 {name=l18 lab=grant_inj}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -150 0 0 {name=MGNI body=vss W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1300 -120 1300 40 {lab=vss}
T {minimum: light load on race_inj} 1380 -160 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1620 -290 0 0 {name=MGPO body=vdd W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1640 -360 1640 -320 {lab=race_inj}
C {lab_pin.sym} 1640 -360 0 1 {name=l19 lab=race_inj}
N 1600 -290 1600 -220 {lab=race_own}
N 1600 -220 1600 -150 {lab=race_own}
N 1540 -220 1600 -220 {lab=race_own}
C {lab_pin.sym} 1540 -220 0 0 {name=l20 lab=race_own}
N 1640 -260 1640 -220 {lab=grant_own}
N 1640 -220 1640 -180 {lab=grant_own}
N 1640 -220 1680 -220 {lab=grant_own}
C {lab_pin.sym} 1680 -220 0 1 {name=l21 lab=grant_own}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 -150 0 0 {name=MGNO body=vss W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 1640 -120 1640 40 {lab=vss}
T {as MGPI and MGNI} 1660 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 -150 0 0 {name=MSET body=vss W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1840 -150 0 0 {name=l22 lab=grant_inj}
N 1880 -120 1880 40 {lab=vss}
T {overpowers the keeper} 1890 -100 0 0 0.15 0.15 {}
N 1880 -180 1880 -220 {lab=qb}
N 1880 -220 2040 -220 {lab=qb}
C {lab_pin.sym} 1880 -220 0 0 {name=l23 lab=qb}
C {sky130_fd_pr/pfet3_01v8.sym} 2020 -290 0 0 {name=MKPB body=vdd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 -290 0 0 {name=l24 lab=q}
N 2040 -460 2040 -320 {lab=vdd}
T {weak keeper: the set devices win} 1960 -380 0 0 0.15 0.15 {}
N 2040 -260 2040 -220 {lab=qb}
N 2040 -220 2040 -180 {lab=qb}
C {sky130_fd_pr/nfet3_01v8.sym} 2020 -150 0 0 {name=MKNB body=vss W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2000 -150 0 0 {name=l25 lab=q}
N 2040 -120 2040 40 {lab=vss}
C {sky130_fd_pr/pfet3_01v8.sym} 2180 -290 0 0 {name=MKPQ body=vdd W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2160 -290 0 0 {name=l26 lab=qb}
N 2200 -460 2200 -320 {lab=vdd}
N 2200 -260 2200 -220 {lab=q}
N 2200 -220 2200 -180 {lab=q}
N 2200 -220 2400 -220 {lab=q}
C {lab_pin.sym} 2400 -220 0 1 {name=l27 lab=q}
C {sky130_fd_pr/nfet3_01v8.sym} 2180 -150 0 0 {name=MKNQ body=vss W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2160 -150 0 0 {name=l28 lab=qb}
N 2200 -120 2200 40 {lab=vss}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 -150 0 0 {name=MRESET body=vss W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2360 -150 0 0 {name=l29 lab=grant_own}
N 2400 -220 2400 -180 {lab=q}
N 2400 -120 2400 40 {lab=vss}
T {as MSET} 2410 -100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 -290 0 0 {name=MBP body=vdd W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2580 -460 2580 -320 {lab=vdd}
T {drive: bridge buffer and route} 2500 -380 0 0 0.15 0.15 {}
N 2540 -290 2540 -220 {lab=qb}
N 2540 -220 2540 -150 {lab=qb}
N 2480 -220 2540 -220 {lab=qb}
C {lab_pin.sym} 2480 -220 0 0 {name=l30 lab=qb}
N 2580 -260 2580 -220 {lab=bb}
N 2580 -220 2580 -180 {lab=bb}
N 2580 -220 2720 -220 {lab=bb}
C {sky130_fd_pr/nfet3_01v8.sym} 2560 -150 0 0 {name=MBN body=vss W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
N 2580 -120 2580 40 {lab=vss}
T {wire loads} -160 100 0 0 0.3 0.3 {}
C {capa.sym} 0 180 0 0 {name=CW1 m=1 value="'wire_load*0.5f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 0 150 0 0 {name=l31 lab=inj}
C {lab_pin.sym} 0 210 0 0 {name=l32 lab=vss}
C {capa.sym} 160 180 0 0 {name=CW2 m=1 value="'wire_load*0.5f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 160 150 0 0 {name=l33 lab=own}
C {lab_pin.sym} 160 210 0 0 {name=l34 lab=vss}
C {capa.sym} 320 180 0 0 {name=CW3 m=1 value="'wire_load*0.5f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 320 150 0 0 {name=l35 lab=race_inj}
C {lab_pin.sym} 320 210 0 0 {name=l36 lab=vss}
C {capa.sym} 480 180 0 0 {name=CW4 m=1 value="'wire_load*0.5f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 480 150 0 0 {name=l37 lab=race_own}
C {lab_pin.sym} 480 210 0 0 {name=l38 lab=vss}
C {capa.sym} 640 180 0 0 {name=CW5 m=1 value="'wire_load*0.3f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 640 150 0 0 {name=l39 lab=grant_inj}
C {lab_pin.sym} 640 210 0 0 {name=l40 lab=vss}
C {capa.sym} 800 180 0 0 {name=CW6 m=1 value="'wire_load*0.3f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 800 150 0 0 {name=l41 lab=grant_own}
C {lab_pin.sym} 800 210 0 0 {name=l42 lab=vss}
C {capa.sym} 960 180 0 0 {name=CW7 m=1 value="'wire_load*0.3f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 960 150 0 0 {name=l43 lab=q}
C {lab_pin.sym} 960 210 0 0 {name=l44 lab=vss}
C {capa.sym} 1120 180 0 0 {name=CW8 m=1 value="'wire_load*0.3f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 1120 150 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 1120 210 0 0 {name=l46 lab=vss}
C {capa.sym} 1280 180 0 0 {name=CW9 m=1 value="'wire_load*5f'" footprint=1206 device="wire load"}
C {lab_pin.sym} 1280 150 0 0 {name=l47 lab=bb}
C {lab_pin.sym} 1280 210 0 0 {name=l48 lab=vss}
T {route to the logic} 1250 225 0 0 0.15 0.15 {}
