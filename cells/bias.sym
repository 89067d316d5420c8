v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 60 -60 60 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=bias_en dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=ibias dir=out}
B 5 77.5 17.5 82.5 22.5 {name=v_low dir=out}
L 4 -80 0 -60 0 {}
T {vdd} -55 -6 0 0 0.15 0.15 {}
L 4 -80 20 -60 20 {}
T {vss} -55 14 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {bias_en} -55 34 0 0 0.15 0.15 {}
L 4 60 0 80 0 {}
T {ibias} 55 -6 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {v_low} 55 14 0 1 0.15 0.15 {}
T {@name} -60 -40 0 0 0.2 0.2 {}
T {bias} -20 65 0 0 0.2 0.2 {}
