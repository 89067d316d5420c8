v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -70 60 -70 60 70 -60 70 -60 -70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
L 4 -80 -50 -60 -50 {}
T {vdd} -55 -56 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
T {vss} -55 -36 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=vp dir=in}
L 4 -80 -10 -60 -10 {}
T {vp} -55 -16 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vn dir=in}
L 4 -80 10 -60 10 {}
T {vn} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=refan dir=in}
L 4 -80 30 -60 30 {}
T {refan} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=opening dir=in}
L 4 -80 50 -60 50 {}
T {opening} -55 44 0 0 0.15 0.15 {}
B 5 77.5 -52.5 82.5 -47.5 {name=rs dir=out}
L 4 60 -50 80 -50 {}
T {rs} 55 -56 0 1 0.15 0.15 {}
T {@name} -60 -90 0 0 0.2 0.2 {}
T {reference shaper} 0 -66 0 0 0.2 0.2 {hcenter=true}
