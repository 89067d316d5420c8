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
B 5 -82.5 -32.5 -77.5 -27.5 {name=vdd dir=inout}
L 4 -80 -30 -60 -30 {}
T {vdd} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vss dir=inout}
L 4 -80 -10 -60 -10 {}
T {vss} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vctrl dir=in}
L 4 -80 10 -60 10 {}
T {vctrl} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=v_low dir=in}
L 4 -80 30 -60 30 {}
T {v_low} -55 24 0 0 0.15 0.15 {}
B 5 77.5 -32.5 82.5 -27.5 {name=vp dir=out}
L 4 60 -30 80 -30 {}
T {vp} 55 -36 0 1 0.15 0.15 {}
B 5 77.5 -12.5 82.5 -7.5 {name=vn dir=out}
L 4 60 -10 80 -10 {}
T {vn} 55 -16 0 1 0.15 0.15 {}
T {@name} -60 -70 0 0 0.2 0.2 {}
T {V to I} 0 -46 0 0 0.2 0.2 {hcenter=true}
