v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -100 80 -100 80 100 -80 100 -80 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
L 4 0 -120 0 -100 {}
T {vdd} 5 -97 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout}
L 4 0 100 0 120 {}
T {vss} 5 80 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=clk dir=in}
L 4 -100 -60 -80 -60 {}
T {clk} -75 -67 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=a dir=in}
L 4 -100 -20 -80 -20 {}
T {a} -75 -27 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=b dir=in}
L 4 -100 20 -80 20 {}
T {b} -75 13 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=c dir=in}
L 4 -100 60 -80 60 {}
T {c} -75 53 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=q dir=out}
L 4 80 -60 100 -60 {}
T {q} 75 -67 0 1 0.2 0.2 {}
T {seldiv_dffc} -75 -130 0 0 0.3 0.3 {}
T {@name} -75 105 0 0 0.2 0.2 {}
