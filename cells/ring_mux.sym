v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -110 60 -110 60 110 -60 110 -60 -110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vdd dir=inout}
L 4 -80 -90 -60 -90 {}
T {vdd} -55 -96 0 0 0.15 0.15 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vss dir=inout}
L 4 -80 -70 -60 -70 {}
T {vss} -55 -76 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vp dir=in}
L 4 -80 -50 -60 -50 {}
T {vp} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vn dir=in}
L 4 -80 -30 -60 -30 {}
T {vn} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=fb dir=in}
L 4 -80 -10 -60 -10 {}
T {fb} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=rs dir=in}
L 4 -80 10 -60 10 {}
T {rs} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=fbd dir=in}
L 4 -80 50 -60 50 {}
T {fbd} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=win dir=in}
L 4 -80 70 -60 70 {}
T {win} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=fben dir=in}
L 4 -80 90 -60 90 {}
T {fben} -55 84 0 0 0.15 0.15 {}
B 5 77.5 -92.5 82.5 -87.5 {name=n1 dir=out}
L 4 60 -90 80 -90 {}
T {n1} 55 -96 0 1 0.15 0.15 {}
B 5 77.5 -72.5 82.5 -67.5 {name=sel dir=out}
L 4 60 -70 80 -70 {}
T {sel} 55 -76 0 1 0.15 0.15 {}
T {@name} -60 -130 0 0 0.2 0.2 {}
T {injection mux} 0 -106 0 0 0.2 0.2 {hcenter=true}
