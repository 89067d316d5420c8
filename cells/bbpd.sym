v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 60 -60 60 -60 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inj dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=own dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=samp dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=bb dir=out}
L 4 0 -60 0 -40 {}
T {vdd} 4 -38 0 0 0.15 0.15 {}
L 4 0 60 0 80 {}
T {vss} 4 46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {inj} -55 -26 0 0 0.15 0.15 {}
L 4 -80 0 -60 0 {}
T {own} -55 -6 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {samp} -55 34 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {bb} 55 -6 0 1 0.15 0.15 {}
T {@name} 65 -60 0 0 0.2 0.2 {}
T {bbpd} -20 65 0 0 0.2 0.2 {}
