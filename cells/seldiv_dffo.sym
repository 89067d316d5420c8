v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -80 80 -80 80 80 -80 80 -80 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 5 -77 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} 5 60 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=clk dir=in}
L 4 -100 -40 -80 -40 {}
T {clk} -75 -47 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=fb dir=in}
L 4 -100 0 -80 0 {}
T {fb} -75 -7 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=d dir=in}
L 4 -100 40 -80 40 {}
T {d} -75 33 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=q dir=out}
L 4 80 -40 100 -40 {}
T {q} 75 -47 0 1 0.2 0.2 {}
T {seldiv_dffo} -75 -110 0 0 0.3 0.3 {}
T {@name} -75 85 0 0 0.2 0.2 {}
