v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -40 80 -40 80 40 -80 40 -80 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 5 -37 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 40 0 60 {}
T {vss} 5 20 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=div8 dir=in}
L 4 -100 0 -80 0 {}
T {div8} -75 -7 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=div32 dir=out}
L 4 80 0 100 0 {}
T {div32} 75 -7 0 1 0.2 0.2 {}
T {div4} -75 -70 0 0 0.3 0.3 {}
T {@name} -75 45 0 0 0.2 0.2 {}
