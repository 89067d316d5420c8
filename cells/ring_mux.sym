v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -120 60 -120 60 120 -60 120 -60 -120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
L 4 -80 -100 -60 -100 {}
T {vdd} -55 -106 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=vss dir=inout}
L 4 -80 -80 -60 -80 {}
T {vss} -55 -86 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vp dir=in}
L 4 -80 -60 -60 -60 {}
T {vp} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vn dir=in}
L 4 -80 -40 -60 -40 {}
T {vn} -55 -46 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=fb dir=in}
L 4 -80 -20 -60 -20 {}
T {fb} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=opened dir=in}
L 4 -80 0 -60 0 {}
T {opened} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=win dir=in}
L 4 -80 20 -60 20 {}
T {win} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=winn dir=in}
L 4 -80 40 -60 40 {}
T {winn} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=armed dir=in}
L 4 -80 60 -60 60 {}
T {armed} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=ref dir=in}
L 4 -80 80 -60 80 {}
T {ref} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=late dir=in}
L 4 -80 100 -60 100 {}
T {late} -55 94 0 0 0.15 0.15 {}
B 5 77.5 -102.5 82.5 -97.5 {name=n1 dir=out}
L 4 60 -100 80 -100 {}
T {n1} 55 -106 0 1 0.15 0.15 {}
T {@name} -60 -140 0 0 0.2 0.2 {}
T {injection mux} 0 -116 0 0 0.2 0.2 {hcenter=true}
