v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vdd dir=inout}
L 4 -80 -40 -60 -40 {}
T {vdd} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vss dir=inout}
L 4 -80 -20 -60 -20 {}
T {vss} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vp dir=in}
L 4 -80 0 -60 0 {}
T {vp} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vn dir=in}
L 4 -80 20 -60 20 {}
T {vn} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=in dir=in}
L 4 -80 40 -60 40 {}
T {in} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
L 4 60 -40 80 -40 {}
T {out} 55 -46 0 1 0.15 0.15 {}
T {@name} -60 -80 0 0 0.2 0.2 {}
T {slow starved inverter} 0 -56 0 0 0.2 0.2 {hcenter=true}
