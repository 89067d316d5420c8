v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 -80 0 -60 {}
T {vdd} 5 -57 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} 5 40 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=fb dir=in}
L 4 -100 -20 -80 -20 {}
T {fb} -75 -27 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inj_en dir=in}
L 4 -100 20 -80 20 {}
T {inj_en} -75 13 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=count8 dir=out}
L 4 80 -20 100 -20 {}
T {count8} 75 -27 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=div8 dir=out}
L 4 80 20 100 20 {}
T {div8} 75 13 0 1 0.2 0.2 {}
T {seldiv} -75 -90 0 0 0.3 0.3 {}
T {@name} -75 65 0 0 0.2 0.2 {}
