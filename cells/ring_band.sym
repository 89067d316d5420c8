v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -50 60 -50 60 50 -60 50 -60 -50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
T {vss} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=bandn2 dir=in}
L 4 -80 -10 -60 -10 {}
T {bandn2} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=bandn1 dir=in}
L 4 -80 10 -60 10 {}
T {bandn1} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=bandn0 dir=in}
L 4 -80 30 -60 30 {}
T {bandn0} -55 24 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=node dir=inout}
L 4 60 -30 80 -30 {}
T {node} 55 -36 0 1 0.15 0.15 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
T {band} 0 -46 0 0 0.2 0.2 {hcenter=true}
