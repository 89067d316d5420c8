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
B 5 -102.5 -22.5 -97.5 -17.5 {name=clk dir=in}
L 4 -100 -20 -80 -20 {}
T {clk} -75 -27 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=d dir=in}
L 4 -100 20 -80 20 {}
T {d} -75 13 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=q dir=out}
L 4 80 -20 100 -20 {}
T {q} 75 -27 0 1 0.2 0.2 {}
T {seldiv_dff} -75 -90 0 0 0.3 0.3 {}
T {@name} -75 65 0 0 0.2 0.2 {}
